# Gain plan

The first cut spends its gain where the receiver needs linearity. At tt it gives 35.7 dB of conversion gain and compresses by 1 dB at -38.1 dBm input, 8 dB short of the stretch row. The mixer's RF pair runs out of current first, at every corner, so each dB of gain ahead of the mixer costs a dB of input compression. The gain also moves by 11 dB between ss_hot and ff_cold, and the corner with the most gain is the one that compresses first.

We therefore take about 10 dB out of the LNA, mostly by degenerating its second stage, which also reduces its spread over the corners, and we give the mixer and the IF buffer more current so that the receiver's output can swing further. The larger currents take headroom from the IF followers, the switching quad and the buffer's sinks, so the build adds a collector drop to the followers and moves the quad's LO bias. A later round gives the buffer thick-oxide NMOS sinks and rebalances the mixer's stack, so that no HBT of the LNA core, mixer or buffer is more than 0.2 V forward base to collector at DC. As built, with the extracted LNA core, the chain bench gives 21.6 to 29.5 dB of conversion gain, and receiver_levels puts the receiver's 1 dB point at -27.6 to -20.7 dBm input over the four corners, a figure that is optimistic at ss_hot (Budget as built). Both stretch rows hold at every corner, with 1.6 dB of margin on gain (ss_hot) and 2.4 dB on compression (ff_cold). The compression margin we carry is 0.85 dB, the figure that the cascade of the blocks' own compression points gives at ff_cold.

## Counting levels

Every level below is in dBm referred to 100 ohm differential at the node where it is taken, so a peak differential voltage V counts as V²/(2 x 100 ohm). The source level is its available power. Counted this way the block gains add up exactly to the conversion gain into both 50 ohm loads, and a block's compression point referred to the receiver input is its own input point less the gain ahead of it.

The LNA's gain in this count runs from the source to the mixer's RF input and so includes the bumps, pads, input network and the line. The mixer's input is of high impedance (two 500 ohm shunts and the RF pair's bases), so the same power gives a larger voltage there than at 100 ohm. The architecture's budget added the LNA's power gain (17 dB) to the mixer's voltage gain, which is why it expected 21.8 dB where the first cut gives 35.7 dB.

## Block testbenches

The block testbenches are in benches/blocks and are listed in blocks.toml. Each block is biased by the bias block at the trim code that the benches' own operating-point search finds at that corner. For the first cut and the budget before the headroom changes these were 1001 at tt, 1100 at ss_hot, 1010 at ss_cold and 0111 at ff_cold. The circuits as built give 1000, 1011, 1001 and 0111 (the soa bench's search), and the figures as built use those.

| Testbench | Drive and load | Gives |
|---|---|---|
| receiver_levels | the whole IP in the fixture, RF from the 100 ohm source at -50 to -16 dBm, LO at 0 dBm | the LNA's own gain and 1 dB point, each block's gain in place, the receiver's 1 dB point, the smallest VCE of the quad and RF pair, the smallest drain voltage of the sinks and the largest VCE of the followers over each level's window |
| mixer_levels | a 100 ohm stand-in for the LNA into the line and the mixer, LO at 0 dBm, into the IF buffer, pads, bumps and loads | the mixer's gain and 1 dB points |
| ifbuf_levels | the mixer's own rppd loads with a stand-in for the switching quad (a sink per side carrying the quad's 2.4 mA and the IF tone), into the pads, bumps and loads | the IF buffer's gain and 1 dB points |
| lna_band | the whole IP, small signal | the LNA's gain into the mixer input at 57, 59, 61, 63 and 66 GHz, and its first stage at 61 GHz |
| currents | operating point | each block's supply current, the DC base and collector of the RF pair, the base-collector voltage and VCE of the RF pair, quad and followers, and the sinks' drain and gate voltage |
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
| 8 | IF sinks from npn13G2 (Nx=3, emitter resistors) to thick-oxide NMOS (xmsp, xmsn, 120 um by 0.5 um), 6.7 to 7.8 mA a side at tt | ifbuf | the npn sink's base-collector junction was 0.43 V forward at DC at ss_cold |
| 9 | vbb from a diode-connected NMOS (xmnb) at 0.67 mA fed by its own PMOS mirror (xmnq, xmpq, xmpb), in place of the follower xqm3 | bias | gate bias that holds the sinks' current over the corners and settles from a kick |
| 10 | LO bias divider (xrdtop, xrdbot) from 0.70 to 0.78 of vcc | mixer | shares the stack between the quad and the RF pair |
| 11 | Mixer line lowered by 0.13 V (xqm2 at Nx=10, xrshift of 0.3 kohm, xmsm at 0.42 mA in 1 um fingers) and xrcol from 15 to 6.4 um | bias | the RF pair's base-collector junction was 0.49 V forward at DC at ss_cold |
| 12 | Mixer tail resistor (xrtail) w from 12 to 25.5 um | mixer | keeps 5.0 mA in the tail on the lower line, with 0.10 V across it |

Only the four load shunts change inside the LNA core, and the layout script's size table follows them. DRC and LVS of the core pass with the new sizes. The sink count came out lower than the six first planned, because a larger sink lowers its own VCE at ss_cold for no gain in swing. Changes 5 to 7 are described in the design notes on the follower VCE, the mixer LO level and the kick tail. Changes 8 to 12 take every HBT of the LNA core, mixer and IF buffer to at most 0.2 V forward base to collector at DC, and are described in the design notes on the IF buffer sink junction, the mixer stack and kicks through the new bias lines.

## Budget as built

Figures at 61 GHz, -40 dBm, from receiver_levels with the extracted LNA core, on the circuits after changes 8 to 12:

| Gain (dB) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| LNA, source to mixer input | 19.4 | 15.8 | 19.5 | 21.7 |
| of which stage 1 | 10.0 | 7.6 | 9.7 | 11.7 |
| mixer | 8.2 | 6.9 | 7.9 | 9.1 |
| IF buffer | -1.9 | -2.4 | -2.0 | -1.5 |
| conversion gain | 25.7 | 20.3 | 25.4 | 29.3 |
| input 1 dB point, dBm | -24.7 | -20.7 | -25.0 | -27.6 |
| output 1 dB point, dBm | 0.0 | -1.5 | -0.6 | 0.7 |

receiver_levels steps at 2 ps, and its LNA gain reads 0.8 dB below the model bench's small-signal figure at tt and 1.4 dB below at ss_hot, because gear integration damps 61 GHz at that step, so its conversion gain reads low. Its input 1 dB point reads high by about as much, most of all at ss_hot. The chain bench, which steps at 0.25 ps with its search in the loop, gives 26.3, 21.6, 26.0 and 29.5 dB, and the stretch row on gain (20 dB) keeps 1.6 dB at ss_hot. On the circuits before changes 8 to 12 the same receiver_levels run at tt gives 25.8 dB and compresses at -25.5 dBm, so the changes cost 0.1 dB of gain there, almost all of it in the IF buffer, and move the compression point up by 0.8 dB. The spread of the conversion gain is 9.0 dB by receiver_levels and 7.9 dB by the chain bench. The mixer is still the first block to compress.

| Supply current at tt (mA) | First cut | Before changes 8 to 12 | As built |
|---|---|---|---|
| LNA | 11.4 | 11.5 | 11.3 |
| mixer | 4.0 | 5.3 | 5.4 |
| IF buffer | 9.3 | 13.3 | 15.6 |
| whole IP | 25.5 | 30.9 | 34.1 |

The whole IP draws 34.1 mA at tt in the currents testbench, with the bias block's new references. The chain bench gives 85.9 mW of supply power at tt against the 100 mW limit.

## Headroom

The smallest VCE of any quad and RF pair device, the smallest drain voltage of either sink and the largest VCE of either follower, over the window of each level in receiver_levels. The first line of each pair is at -50 dBm (LO swing only), the second at the receiver's 1 dB point, interpolated between the two levels around it. The model is valid from about 0.4 V of VCE upward and allows at most 1.6 V.

| VCE or VDS (V) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| quad, smallest, -50 dBm | 0.58 | 0.52 | 0.55 | 0.67 |
| quad, smallest, 1 dB point | 0.23 | 0.22 | 0.24 | 0.28 |
| RF pair, smallest, -50 dBm | 0.94 | 0.87 | 0.78 | 1.02 |
| RF pair, smallest, 1 dB point | 0.85 | 0.78 | 0.70 | 0.94 |
| sink drain, smallest, -50 dBm | 0.98 | 0.86 | 0.76 | 1.11 |
| sink drain, smallest, 1 dB point | 0.75 | 0.67 | 0.55 | 0.87 |
| follower, largest, -50 dBm | 1.05 | 1.04 | 1.14 | 1.05 |
| follower, largest, 1 dB point | 1.28 | 1.23 | 1.34 | 1.30 |

At DC every HBT of the LNA core, the mixer and the IF buffer is at most 0.16 V forward base to collector at every corner (soa bench, row forward_junction at most 0.2 V). The stack of the mixer is shared so that the quad and the RF pair reach that figure together at ss_cold (0.161 and 0.159 V), which leaves the pair 0.78 V of VCE at DC there and the quad 0.74 V (design note on the mixer stack). Under signal the quad now runs out first: its smallest VCE at the 1 dB point is 0.22 to 0.28 V, below the model's valid range, where the RF pair keeps 0.70 V or more. The receiver compresses 0.8 dB later at tt than before all the same, with the RF pair now far from saturation on the RF peaks. The sinks' saturation voltage is about 0.41 V at ss_cold, under the smallest drain voltage at the 1 dB point (0.55 V). The soa bench finds no device beyond vbe_max, vbc_max or vce_max at any corner, and soa_hot none at 85 C.

## Compression margin

The stretch row on compression is judged on the Python model, which cascades each block's own compression point, not on the simulated receiver. At ff_cold, the corner with the least margin, the blocks' own input points referred to the receiver input are:

| Block | Own input 1 dB point referred to the receiver input (dBm) |
|---|---|
| LNA | -18.9 |
| mixer | -26.6 |
| IF buffer | above -24.6 (not compressed by 1 dB at the largest swing the mixer gives) |

Adding these as powers, with the buffer at its bound, gives -29.15 dBm, against -29.14 dBm before changes 8 to 12, so we carry 0.85 dB of margin on the stretch row at ff_cold. The NMOS sinks compress about 0.8 dB earlier than npn sinks of the same current, and the sinks' extra 1 mA at tt buys that back. On their own, with a stand-in for the quad (ifbuf_levels), the buffer's output 1 dB point is 4.9, 4.0 and 4.3 dBm at tt, ss_hot and ss_cold and lies beyond the sweep at ff_cold. The mixer's own input 1 dB point (mixer_levels) is -3.1, -3.2, -2.9 and -3.8 dBm at tt, ss_hot, ss_cold and ff_cold.

## Rows at the four corners

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| conversion gain, chain bench with its search | at least 15 dB, stretch 20 dB | 26.3 | 21.6 | 26.0 | 29.5 |
| gain ripple, 57 to 66 GHz | at most 3 dB | 0.85 | 2.02 | 1.36 | 0.64 |
| supply power | at most 100 mW at tt | 85.9 | | | |
| input 1 dB point, model | stretch -30 dBm | -26.7 | -23.7 | -26.8 | -29.2 |
| model agreement | at most 1.5 dB | 0.15 | 0.22 | 0.22 | 0.10 |
| input match, 58 to 64 GHz | at most -7 dB | -11.3 | -12.4 | -11.9 | -10.1 |
| noise figure at 61 GHz | at most 8 dB | 4.45 | 6.08 | 4.41 | 3.29 |
| K, differential | above 1 | 2504 | 2363 | 1867 | 3000 |
| delta, differential | below 1 | 0.748 | 0.757 | 0.757 | 0.736 |
| K, common mode | above 1 | 1.80 | 1.77 | 1.76 | 1.84 |
| delta, common mode | below 1 | 0.753 | 0.777 | 0.774 | 0.726 |
| tail current after trim, both late_vcc | at most 5% | 0.35 | 1.64 | 0.64 | 0.77 |
| kick_decay | at most 0.3 | 0.228 | 0.237 | 0.288 | 0.174 |
| kick_idle, mV | at most 1 mV | 0.0000007 | 0.0000005 | 0.0000005 | 0.0000008 |
| device_limits and device_limits_hot | 0 | 0 | 0 | 0 | 0 |
| forward_junction, V | at most 0.2 V | 0.079 | 0.134 | 0.160 | 0.005 |
| ground_bond_insensitive | at most 0.5 dB | below 0.001 | below 0.001 | below 0.001 | below 0.001 |

Every row of the sign-off configuration that these changes can move was run at the four corners, and the trim bench's 30 mismatch samples at tt, after the last circuit change. The table names the rows closest to the plan, and the runs below list them all. These runs used the previous drawing of the LNA core and abstol of 10 pA. The README's CI run of 8631d89, with the core redrawn for tail sensing (design note on tail sensing) and abstol of 100 pA, gives the same conversion gains, ripple, match and noise figures to the printed digits, kick_decay of 0.289 at ss_cold, common-mode K of 1.80 to 1.86, and tail_current_mismatch of 2.61% (README, Results).

## Open points

- The gain margin at ss_hot is 1.6 dB on the chain bench. A further dB needs less spread, and most of what remains is in the first stage, whose gain the matched input ties to fT.
- kick_decay at ss_cold is 0.288 against 0.3. The late window there holds the ringing left by the previous kick, which the RF pair's lower tail resistance passes more strongly than before (design note on kicks through the new bias lines).
- The quad's smallest VCE at the 1 dB point is below 0.4 V at every corner. The compression figures come from simulating the quad as it is, so they include it.
- A transient from the operating point needed abstol of 10 pA to start at every corner, and 100 pA once the LNA core was redrawn (design note on transients that stop on their first step).

## Runs

Every figure above comes from the extracted LNA core with the mixer, buffer and bias block as schematics.

| Figures | Command |
|---|---|
| first cut, receiver in place | `signoff sim benches/blocks/blocks.toml receiver_levels --corner C -j 1 --at code=K` on the first cut, with C and K as tt 9, ss_hot 12, ss_cold 10, ff_cold 7 |
| as built, gains, compression and headroom | `signoff sim benches/blocks/blocks.toml receiver_levels --corner C -j 1 --samples 0 --at code=K`, with C and K as tt 8, ss_hot 11, ss_cold 9, ff_cold 7 |
| blocks' own points | the same with mixer_levels and ifbuf_levels |
| supply currents and DC junctions | the same with currents |
| before changes 8 to 12 | the same with receiver_levels at tt, code 8, and currents at codes 9, 12, 10 and 7, on the circuits before those changes |
| rows at the four corners | `signoff sim signoff/cloak.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2` with BENCH as kick, chain, ripple, trim, slowramp, drift, match, noise, stability, ground, soa and soa_hot one at a time, and model and linearity with -j 1 |
| compression before changes 8 to 12 | `signoff sim signoff/cloak.toml linearity --corner ff_cold --samples 0 -j 1` on the earlier circuits |
| mismatch run | `signoff sim signoff/cloak.toml trim --corner tt --samples 30 -j 2` |
| crossed corners | `signoff sim benches/blocks/crossed.toml BENCH --corner C -j 1 --samples 0 --at code=K` with BENCH as receiver_levels, mixer_levels, ifbuf_levels and currents, and C and K as ss_cold_high 8, ff_hot_low 7, slow_passives 8, fast_passives 9, the codes of the soa bench there |
| LNA over the band | `signoff sim benches/blocks/blocks.toml lna_band --corner tt,ss_hot,ss_cold,ff_cold -j 2 --samples 0` (first cut, not run again) |
| DRC, LVS and noise figure of the drawn core | `signoff run signoff/lna_core.toml -j 2` (pass, noise figure 3.26 to 6.05 dB) on the previous drawing of the core; the redrawn core in the README's CI run of 8631d89 (pass, noise figure 3.29 to 6.08 dB) |
| first cut, kick at ss_cold | `signoff sim signoff/cloak.toml kick --corner ss_cold --samples 0 -j 1` on the first cut |
