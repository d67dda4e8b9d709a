# Gain plan

The first cut spends its gain where the receiver needs linearity. At tt it gives 35.7 dB of conversion gain and compresses by 1 dB at -38.1 dBm input, 8 dB short of the stretch row. The mixer's RF pair runs out of current first, at every corner, so each dB of gain ahead of the mixer costs a dB of input compression. The gain also moves by 11 dB between ss_hot and ff_cold, and the corner with the most gain is the one that compresses first.

We therefore take about 10 dB out of the LNA, mostly by degenerating its second stage, which also reduces its spread over the corners, and we give the mixer and the IF buffer more current so that the receiver's output can swing further. The larger currents take headroom from the IF followers, the switching quad and the buffer's sinks, so the build adds a collector drop to the followers and moves the quad's LO bias. As built, with the extracted LNA core, the receiver gives 21.1 to 29.6 dB of conversion gain and compresses at -27.8 to -22.3 dBm input over the four corners. Both stretch rows hold at every corner, with 1.1 dB of margin on gain (ss_hot) and 2.2 dB on compression (ff_cold). The compression margin we carry is 0.9 dB, the figure that the cascade of the blocks' own compression points gives at ff_cold.

## Counting levels

Every level below is in dBm referred to 100 ohm differential at the node where it is taken, so a peak differential voltage V counts as V²/(2 x 100 ohm). The source level is its available power. Counted this way the block gains add up exactly to the conversion gain into both 50 ohm loads, and a block's compression point referred to the receiver input is its own input point less the gain ahead of it.

The LNA's gain in this count runs from the source to the mixer's RF input and so includes the bumps, pads, input network and the line. The mixer's input is of high impedance (two 500 ohm shunts and the RF pair's bases), so the same power gives a larger voltage there than at 100 ohm. The architecture's budget added the LNA's power gain (17 dB) to the mixer's voltage gain, which is why it expected 21.8 dB where the first cut gives 35.7 dB.

## Block testbenches

The block testbenches are in benches/blocks and are listed in blocks.toml. Each block is biased by the bias block at the trim code that the benches' own operating-point search finds at that corner (1001 at tt, 1100 at ss_hot, 1010 at ss_cold, 0111 at ff_cold).

| Testbench | Drive and load | Gives |
|---|---|---|
| receiver_levels | the whole IP in the fixture, RF from the 100 ohm source at -50 to -16 dBm, LO at 0 dBm | the LNA's own gain and 1 dB point, each block's gain in place, the receiver's 1 dB point, the smallest VCE of the quad, RF pair and sinks and the largest VCE of the followers over each level's window |
| mixer_levels | a 100 ohm stand-in for the LNA into the line and the mixer, LO at 0 dBm, into the IF buffer, pads, bumps and loads | the mixer's gain and 1 dB points |
| ifbuf_levels | the mixer's own rppd loads with a stand-in for the switching quad (a sink per side carrying the quad's 2.4 mA and the IF tone), into the pads, bumps and loads | the IF buffer's gain and 1 dB points |
| lna_band | the whole IP, small signal | the LNA's gain into the mixer input at 57, 59, 61, 63 and 66 GHz, and its first stage at 61 GHz |
| currents | operating point | each block's supply current and the DC VCE of the quad, RF pair, followers and sinks |
| kick_tail | the kick bench's last three kicks in the whole IP | the kick decay ratio of the mixer's IF nodes alone |
| ifbuf_input | the mixer sets the buffer's DC level through 1 mH, small signal | the buffer's input resistance per side, both modes |

Since the LNA core is drawn, every block testbench simulates its extracted netlist. The mixer and buffer testbenches take their bias lines and replica from the bias block and the LNA core in place, with the reference current from a bench-only 100 uA source into the pin. Tones sit on a 1 GHz grid and the window is 1 ns after 2 ns of settling. Halving the time step to 1 ps (5 ps in ifbuf_levels) moved no gain or compression point by more than 0.08 dB at tt.

## First cut

### Compression at tt

| Block | Gain (dB) | Input 1 dB point (dBm) | Output 1 dB point (dBm) | Input point referred to the receiver input (dBm) | Supply current (mA) |
|---|---|---|---|---|---|
| LNA, source to mixer input | 30.4 | -26.1 | 3.3 | -26.1 | 11.4 |
| mixer | 7.4 | -6.1 | 0.3 | -36.5 | 4.0 |
| IF buffer | -2.1 | 4.4 | 1.3 | -33.3 | 9.3 |
| receiver | 35.7 | -38.1 | -3.4 | -38.1 | 25.5 with the bias block |

Adding the three referred points as powers gives -38.5 dBm against -38.1 dBm measured. The chain bench, with its search in the loop, gives 35.07 dB at -40 dBm, and receiver_levels gives 35.11 dB at the same level.

The LNA's first stage stays within 0.15 dB of its small-signal gain up to -16 dBm, so the LNA's own compression is in its second stage, whose pair runs class A at 3 mA a side.

The mixer is limited at its input. Its RF pair carries 1.9 mA a side behind about 48 ohm of emitter resistance (20 ohm of rppd, 14 ohm inside the Nx=2 model and 1/gm), so one side's current runs out near 90 mV of drive (a hand estimate). In a trial with the load resistors halved (not committed) the mixer's gain fell by 5.6 dB and its input point moved by 0.1 dB. Its output point therefore follows the loads' DC drop, and for a given conversion gain only a larger output swing of the mixer raises the receiver's compression point.

The IF buffer is next. Its sinks carry 4.6 mA a side into 50 ohm, and it is 1 dB compressed at 1.3 dBm out.

### Corners

| Corner | LNA (dB) | of which stage 1 (dB) | Mixer (dB) | IF buffer (dB) | Conversion gain (dB) | Receiver input 1 dB point (dBm) |
|---|---|---|---|---|---|---|
| tt | 30.4 | 14.0 | 7.3 | -2.0 | 35.7 | -38.1 |
| ss_hot | 25.7 | 11.3 | 6.0 | -2.6 | 29.1 | -33.0 |
| ss_cold | 30.0 | 13.4 | 7.3 | -2.1 | 35.2 | -37.0 |
| ff_cold | 33.3 | 15.4 | 8.3 | -1.6 | 40.0 | -42.6 |

The mixer and buffer gains in this table are taken in place. Referred to the receiver input, the blocks' own points are:

| Corner | LNA (dBm) | Mixer (dBm) | IF buffer (dBm) |
|---|---|---|---|
| tt | -26.1 | -36.5 | -33.3 |
| ss_hot | -21.2 | -31.0 | -27.7 |
| ss_cold | -25.6 | -35.4 | -32.7 |
| ff_cold | -29.9 | -40.5 | -36.9 |

The mixer limits at every corner and the buffer sits 2.7 to 3.6 dB above it, so the corners do not change which block limits. They set the plan all the same. The receiver must keep 20 dB at ss_hot, where its gain is lowest, and compress above -30 dBm at ff_cold, where its gain is highest. The input 1 dB point is the output point less the gain plus 1 dB, and the first cut's output compresses at -3.7 dBm at ff_cold, so there the gain may not exceed 27.3 dB. With 20 dB at ss_hot that leaves 7.3 dB of spread, less both margins, against the first cut's 10.9 dB. The LNA accounts for 7.6 dB of the spread, and its first stage alone for 4.2 dB. The mixer adds 2.3 dB and the buffer 1.0 dB. The plan therefore both narrows the spread and raises the output's 1 dB point.

## Changes as built

| # | Change | Cell | Reason |
|---|---|---|---|
| 1 | Stage-2 degeneration coils (xle2p, xle2n) from 8 to 50 pH | lna.sp | less gain in both LNA stages, a linear stage 2, less spread over the corners |
| 2 | Load shunts (xrp1p, xrp1n, xrp2p, xrp2n) from 500 to 250 ohm and from 320 to 160 ohm, rppd w from 4 to 8 um | lna_core | less gain, lower loaded Q, a flatter band, common-mode K above 1 at ff_cold |
| 3 | Mixer tail resistor (xrtail) w from 8 to 12 um, mixer supply current 4.0 to 5.3 mA at tt | mixer | more output swing from the same loads |
| 4 | IF buffer sinks (xqsp, xqsn) from Nx=4 to Nx=3, emitter resistors 15 um by 1.4 um, 4.6 to 6.6 mA a side at tt | ifbuf | 2.3 dB more output swing, less loss into 50 ohm |
| 5 | Follower collectors on a shared 23 ohm rppd to vcc (xrcfa, xrcfb), bypassed by 2 x 58 um MIM | ifbuf | 0.3 V less VCE on the followers |
| 6 | LO bias divider (xrdtop, xrdbot) from 0.80 to 0.70 of vcc | mixer | the quad's base-collector junction reverse at ss_cold under the larger load drop |
| 7 | RF pair bias resistors (xrbp, xrbn) from 3.6 to 1.2 um long | mixer | removes the kick tail 2 to 3 ns after a kick on the IF nodes |

Only the four load shunts change inside the LNA core, and the layout script's size table follows them. DRC and LVS of the core pass with the new sizes. The sink count came out lower than the six first planned, because a larger sink lowers its own VCE at ss_cold for no gain in swing. Changes 5 to 7 are described in the design notes on the follower VCE, the mixer LO level and the kick tail.

## Budget as built

Figures at 61 GHz, -40 dBm, from receiver_levels with the extracted LNA core:

| Gain (dB) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| LNA, source to mixer input | 20.0 | 16.7 | 20.0 | 22.0 |
| of which stage 1 | 10.3 | 8.1 | 10.0 | 11.9 |
| mixer | 8.1 | 6.8 | 7.9 | 9.0 |
| IF buffer | -1.8 | -2.3 | -1.9 | -1.4 |
| conversion gain (stretch 20, limit 15) | 26.3 | 21.1 | 25.9 | 29.6 |
| input 1 dB point, dBm (stretch -30) | -25.4 | -22.3 | -24.9 | -27.8 |
| output 1 dB point, dBm | -0.1 | -2.2 | 0.0 | 0.9 |

The spread of the conversion gain is 8.5 dB, against 10.9 dB in the first cut. The mixer is still the first block to compress.

| Supply current at tt (mA) | First cut | As built |
|---|---|---|
| LNA | 11.4 | 11.4 |
| mixer | 4.0 | 5.3 |
| IF buffer | 9.3 | 13.2 |
| whole IP | 25.5 | 30.6 |

The whole IP draws 30.6 mA at tt in the currents testbench. The chain bench gives 76.2 mW of supply power against the 100 mW limit.

## Headroom

The smallest VCE of any quad, RF pair or sink device and the largest VCE of either follower, over the window of each level in receiver_levels. The first line of each pair is at -50 dBm (LO swing only), the second at the receiver's 1 dB point. The model is valid from about 0.4 V of VCE upward and allows at most 1.6 V.

| VCE (V) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| quad, smallest, -50 dBm | 0.81 | 0.74 | 0.76 | 0.90 |
| quad, smallest, 1 dB point | 0.43 | 0.43 | 0.38 | 0.50 |
| RF pair, smallest, -50 dBm | 0.62 | 0.56 | 0.46 | 0.69 |
| RF pair, smallest, 1 dB point | 0.54 | 0.48 | 0.39 | 0.61 |
| sink, smallest, -50 dBm | 0.82 | 0.72 | 0.58 | 0.94 |
| sink, smallest, 1 dB point | 0.61 | 0.56 | 0.38 | 0.70 |
| follower, largest, -50 dBm | 1.10 | 1.10 | 1.18 | 1.10 |
| follower, largest, 1 dB point | 1.32 | 1.27 | 1.39 | 1.34 |

The follower's base sits on the mixer load, so without change 5 its VCE at DC alone is 1.47 V at tt and 1.59 V at ss_cold (currents testbench, collectors on vcc). With the drop the largest value at the 1 dB point is 1.39 V. The soa bench finds no device beyond vbe_max, vbc_max or vce_max at any corner.

Changes 3 and 6 share out one fixed headroom between the quad and the RF pair. The divider is set so that at ss_cold, at the receiver's 1 dB point, the quad and the pair keep about the same smallest VCE (0.38 and 0.39 V), at the lower edge of the model's valid range. At the other corners both stay at 0.43 V or more. At DC the RF pair then has 0.46 V at ss_cold, less than the 0.6 V we would like, and the quad 0.95 V with its base-collector junction 0.05 V reverse. More for both would need less mixer current, which the gain margin at ss_hot cannot spare, or a lower vbm.

The sink's collector-base voltage is set by vbb against the follower's emitter, and its emitter resistor does not enter. At ss_cold its base-collector junction is 0.42 V forward at DC and its VCE 0.57 V, falling to 0.38 V at the 1 dB point. Its size therefore cannot buy that headroom back, and the gain plan carries it as measured, since receiver_levels simulates the sink as it is and ss_cold still compresses 5.1 dB above the stretch row. A lower vbb from the bias block would raise the sink's headroom at every corner.

## Compression margin

The stretch row on compression is judged on the Python model, which cascades each block's own compression point, not on the simulated receiver. At ff_cold, the corner with the least margin, the blocks' own input points referred to the receiver input are:

| Block | Own input 1 dB point referred to the receiver input (dBm) |
|---|---|
| LNA | -19.6 |
| mixer | -26.8 |
| IF buffer | above -23.7 (not compressed by 1 dB at the largest swing a quad can give) |

Adding these as powers, with the buffer at its bound, gives -29.1 dBm against -27.8 dBm from the receiver in place, so we carry 0.9 dB of margin on the stretch row at ff_cold and not the larger figure.

## Rows at the four corners

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| conversion gain, -40 dBm (receiver_levels) | at least 15 dB | 26.3 | 21.1 | 25.9 | 29.6 |
| conversion gain, chain bench with its search | at least 15 dB | 26.3 | | | |
| gain ripple, 57 to 66 GHz | at most 3 dB | 0.83 | | | |
| supply power | at most 100 mW | 76.2 | | | |
| input match, 58 to 64 GHz | at most -7 dB | -11.1 | -12.3 | -11.7 | -9.9 |
| noise figure at 61 GHz | at most 8 dB | 4.41 | 6.05 | 4.39 | 3.26 |
| K, differential | above 1 | 2491 | 2440 | 1907 | 2962 |
| delta, differential | below 1 | 0.757 | 0.765 | 0.767 | 0.745 |
| K, common mode | above 1 | 1.71 | 1.68 | 1.69 | 1.75 |
| delta, common mode | below 1 | 0.761 | 0.783 | 0.780 | 0.738 |
| kick_decay | at most 0.3 | 0.122 | 0.135 | 0.171 | 0.161 |
| kick_idle, mV | at most 1 mV | 0.00009 | 0.00015 | 0.00003 | 0.00006 |
| device_limits | 0 | 0 | 0 | 0 | 0 |
| ground_bond_insensitive | at most 0.5 dB | below 0.001 | below 0.001 | below 0.001 | below 0.001 |

When this table was made, the chain and ripple benches gave no value away from tt because their trim search ended too late, so the conversion gain row was taken from receiver_levels at the benches' trim codes. The figures in this table come from the circuits before the changed bias block was merged and before the LNA's base strings were shortened. With both, the README's CI run gives conversion gains of 26.3, 21.3, 26.0 and 29.6 dB, ripple of 0.89, 2.15, 1.44 and 0.61 dB, and kick_decay of 0.24, 0.19, 0.25 and 0.25 at tt, ss_hot, ss_cold and ff_cold. The LNA's own gain varies by at most 1.8 dB over 57, 59, 61, 63 and 66 GHz at any corner (1.81 dB at ss_hot, 0.69 dB at tt, lna_band), and the mixer and LO add under 0.5 dB by the architecture's budget, so we expect the receiver's ripple to stay under 2.3 dB at every corner (estimate). At tt the chain bench agrees with receiver_levels within 0.01 dB.

## Open points

- The gain margin at ss_hot is 1.1 dB. A further dB needs less spread, and most of what remains is in the first stage, whose gain the matched input ties to fT.
- The RF pair's DC VCE at ss_cold is 0.46 V and the sink's 0.57 V. Both blocks still work there (the receiver compresses at -24.9 dBm at ss_cold), but neither has room for more mixer current.
- The codes come from the benches' operating-point search of the first cut. The chain and ripple benches now end their search ahead of the tones at every corner and confirm the gains within 0.2 dB.

## Runs

Every figure above comes from the extracted LNA core with the mixer, buffer and bias block as schematics.

| Figures | Command |
|---|---|
| first cut, receiver in place | `signoff sim benches/blocks/blocks.toml receiver_levels --corner C -j 1 --at code=K` on the first cut, with C and K as tt 9, ss_hot 12, ss_cold 10, ff_cold 7 |
| as built, gains, compression and headroom | `signoff sim benches/blocks/blocks.toml receiver_levels --corner C -j 1 --samples 0 --at code=K`, the same codes |
| blocks' own points at ff_cold | the same with mixer_levels and ifbuf_levels at ff_cold, code 7 |
| supply currents and DC headroom | the same with currents |
| LNA over the band | `signoff sim benches/blocks/blocks.toml lna_band --corner tt,ss_hot,ss_cold,ff_cold -j 2 --samples 0` |
| match, noise, stability, ground and soa | `signoff sim signoff/cloak.toml match noise stability ground soa --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2` |
| kick | `signoff sim signoff/cloak.toml kick --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2` |
| chain and ripple at tt | `signoff sim signoff/cloak.toml chain ripple --corner tt --samples 0 -j 2` |
| DRC, LVS and noise figure of the drawn core | `signoff run signoff/lna_core.toml -j 2` (pass, noise figure 3.26 to 6.05 dB) |
| first cut, kick at ss_cold | `signoff sim signoff/cloak.toml kick --corner ss_cold --samples 0 -j 1` on the first cut |
