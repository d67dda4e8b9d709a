# Gain plan

The first cut spends its gain where the receiver needs linearity. At tt it gives 35.7 dB of conversion gain and compresses by 1 dB at -38.1 dBm input, 8 dB short of the stretch row. The mixer's RF pair runs out of current first, at every corner, so each dB of gain ahead of the mixer costs a dB of input compression. The gain also moves by 11 dB between ss_hot and ff_cold, and the corner with the most gain is the one that compresses first.

We therefore take about 10 dB out of the LNA, mostly by degenerating its second stage, which also reduces its spread over the corners, and we give the mixer and the IF buffer more current so that the receiver's output can swing further. In a trial of these changes on an uncommitted copy of the circuits, the receiver gives 21.4 to 29.4 dB of conversion gain and compresses at -22.9 to -27.8 dBm input over the four corners. Both stretch rows then hold at every corner, with 1.4 dB of margin on gain (ss_hot) and 2.2 dB on compression (ff_cold).

## Counting levels

Every level below is in dBm referred to 100 ohm differential at the node where it is taken, so a peak differential voltage V counts as V²/(2 x 100 ohm). The source level is its available power. Counted this way the block gains add up exactly to the conversion gain into both 50 ohm loads, and a block's compression point referred to the receiver input is its own input point less the gain ahead of it.

The LNA's gain in this count runs from the source to the mixer's RF input and so includes the bumps, pads, input network and the line. The mixer's input is of high impedance (two 500 ohm shunts and the RF pair's bases), so the same power gives a larger voltage there than at 100 ohm. The architecture's budget added the LNA's power gain (17 dB) to the mixer's voltage gain, which is why it expected 21.8 dB where the first cut gives 35.7 dB.

## Block testbenches

The block testbenches are in benches/blocks and are listed in blocks.toml. Each block is biased by the bias block at the trim code that the benches' own operating-point search finds at that corner (1001 at tt, 1100 at ss_hot, 1010 at ss_cold, 0111 at ff_cold).

| Testbench | Drive and load | Gives |
|---|---|---|
| receiver_levels | the whole IP in the fixture, RF from the 100 ohm source at -50 to -16 dBm, LO at 0 dBm | the LNA's own gain and 1 dB point, each block's gain in place, the receiver's 1 dB point |
| mixer_levels | a 100 ohm stand-in for the LNA into the line and the mixer, LO at 0 dBm, into the IF buffer, pads, bumps and loads | the mixer's gain and 1 dB points |
| ifbuf_levels | the mixer's own rppd loads with a stand-in for the switching quad (a sink per side carrying the quad's 1.9 mA and the IF tone), into the pads, bumps and loads | the IF buffer's gain and 1 dB points |
| lna_band | the whole IP, small signal | the LNA's gain into the mixer input at 57, 59, 61, 63 and 66 GHz, and its first stage at 61 GHz |
| currents | operating point | each block's supply current and the mixer's DC headroom |

The mixer and buffer testbenches take their bias lines and replica from the bias block and the LNA core in place, with the reference current from a bench-only 100 uA source into the pin. Tones sit on a 1 GHz grid and the window is 1 ns after 2 ns of settling. Halving the time step to 1 ps (5 ps in ifbuf_levels) moved no gain or compression point by more than 0.08 dB at tt.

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

## Changes

| # | Change | Cell | Inside lna_core | Reason |
|---|---|---|---|---|
| 1 | Stage-2 degeneration coils (xle2p, xle2n) from 8 to 50 pH | lna.sp | no, coils | less gain in both LNA stages, a linear stage 2, less spread over the corners |
| 2 | Load shunts of stage 1 (xrp1p, xrp1n) from 500 to 250 ohm and of stage 2 (xrp2p, xrp2n) from 320 to 160 ohm, rppd w from 4 to 8 um at the same length | lna_core | yes, rppd | less gain, lower loaded Q, a flatter band |
| 3 | Mixer tail resistor (xrtail) w from 8 to 12 um, mixer supply current from 4.0 to 5.2 mA at tt | mixer | no | more output swing from the same loads |
| 4 | IF buffer sinks (xqsp, xqsn) from Nx=4 to Nx=6 and their emitter resistors from 10 to 15 um wide (53 to 35 ohm), sink current from 4.6 to 6.8 mA a side at tt | ifbuf | no | 2.3 dB more output swing, less loss into 50 ohm |

Only the four load shunts change inside the LNA core. Its transistors, tail resistors, replica, base and cascode bias and coupling MIMs stay as in the first cut, and so do the stage-1 input network and the line with its shunts. The trial kept the tanks' coils and MIMs, and the band stays flat without retuning.

Change 3 raises the DC drop on the mixer loads from 0.47 to 0.61 V at tt. At ss_cold the quad's base-collector junction then sits 0.16 V forward before any LO or IF swing, where the first cut has 0.01 V. The trial's receiver still compresses later at ss_cold than at tt, so the quad keeps switching there.

The degeneration coil is the fine adjustment of the budget, since it lies outside the core. Between trials at 30 and 50 pH the LNA's gain fell by about 0.12 dB per pH at tt (estimate).

## Budget after the changes

These figures come from the committed testbenches run on a copy of the circuits with changes 1 to 4, which is not committed. They are estimates until the changes land.

| Gain at 61 GHz (dB) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| LNA, source to mixer input | 20.1 | 17.2 | 20.2 | 21.8 |
| of which stage 1 | 9.7 | 7.7 | 9.5 | 11.1 |
| mixer | 8.1 | 6.7 | 7.9 | 9.1 |
| IF buffer | -1.9 | -2.5 | -2.0 | -1.5 |
| conversion gain (stretch 20, limit 15) | 26.3 | 21.4 | 26.1 | 29.4 |
| input 1 dB point (stretch -30 dBm) | -25.9 | -22.9 | -25.5 | -27.8 |
| output 1 dB point | -0.6 | -2.5 | -0.4 | 0.6 |

| Block's own input 1 dB point referred to the receiver input (dBm) | tt | ss_hot | ff_cold |
|---|---|---|---|
| LNA | above -18 | above -18 | -19.5 |
| mixer | -24.2 | -21.2 | -26.6 |
| IF buffer | -21.7 | -18.0 | -23.9 |

Change 3 raises the mixer's own output 1 dB point from 0.3 to 3.0 dBm at tt, and change 4 the buffer's from 1.3 to 3.6 dBm. In the trial the buffer's stand-in for the quad carries the mixer's new 2.4 mA a side.

The spread of the conversion gain falls from 10.9 to 8.0 dB. The mixer is still the first block to compress. Where the receiver is 1 dB down, the mixer accounts for about 0.7 dB of it and the buffer and the LNA for under 0.2 dB each.

| Supply current at tt (mA) | First cut | Plan |
|---|---|---|
| LNA | 11.4 | 11.4 |
| mixer | 4.0 | 5.2 |
| IF buffer | 9.3 | 13.6 |
| whole IP | 25.5 | 30.9 |
| supply power, chain bench | 63.5 mW | 76.8 mW |

## Binding rows

| Row | Limit | First cut, worst corner | Plan, worst corner |
|---|---|---|---|
| conversion gain, -40 dBm | at least 15 dB | 29.1 dB (ss_hot) | 21.4 dB (ss_hot) |
| gain ripple, 57 to 66 GHz | at most 3 dB | 1.14 dB at tt, LNA alone 2.9 dB (ff_cold) | 0.44 dB at tt, LNA alone 1.1 dB (ss_hot) |
| input match, 58 to 64 GHz | at most -7 dB | -9.4 dB (ff_cold) | -9.5 dB (ff_cold) |
| noise figure at 61 GHz | at most 8 dB | 5.67 dB (ss_hot) | 6.0 dB (ss_hot) |
| K and delta, differential | above 1, below 1 | K 948, delta 0.788 | K 2349, delta 0.787 |
| K and delta, common mode | above 1, below 1 | K 0.956 (ff_cold), delta 0.769 | K 1.57 (ff_cold), delta 0.762 |
| supply power at tt | at most 100 mW | 63.5 mW | 76.8 mW |

The plan's column comes from the trial. The ripple bench gives no value yet at the other corners, because its search ends too late. The LNA's own spread over the five frequencies is at most 1.1 dB at every corner in the trial, and the mixer and LO add under 0.5 dB by the architecture's budget, so we expect the receiver's ripple to stay under 1.6 dB at every corner (estimate). Lowering the loaded Q also lifts the common-mode K at ff_cold above 1 in the trial, which would close that pending row.

## Open points

- The stretch margins are 1.4 dB on gain and 2.2 dB on compression. A further dB of either needs less spread, and most of what remains is in the first stage, whose gain the matched input ties to fT.
- The trial used the first cut's trim codes. The replica, tails and DAC are unchanged, so the codes should hold, and the chain and ripple benches will confirm it once their search ends in time at every corner.
- The kick bench's worst case, already pending at ss_cold in the first cut (0.40 against 0.3), is a differential kick on the mixer's IF nodes seen in their common mode. Its tail 2 to 3 ns after the kick is 0.60 mV in the first cut and in every trial, while the first ns falls from 1.50 to 0.98 mV once the buffer carries more current (change 4 alone). The ratio therefore rises to 0.61 at ss_cold, and to 0.45 at tt and 0.69 at ss_cold with all four changes. The tail's source must be found and removed with that pending row, and the buffer's input resistance at ff_cold checked again after change 4.
- Change 3 brings the quad nearer saturation at ss_cold than the mixer's LO-level note allows. The soa bench and a transient check of the quad's base-collector voltage at ss_cold must confirm it, or part of the increase goes to smaller loads.

## Runs

All figures are from the schematic (no block is drawn yet).

| Figures | Command |
|---|---|
| first cut, receiver in place | `signoff sim benches/blocks/blocks.toml receiver_levels --corner C -j 1 --at code=K`, with C and K as tt 9, ss_hot 12, ss_cold 10, ff_cold 7 |
| first cut, mixer alone, buffer alone, currents | the same with mixer_levels, ifbuf_levels and currents |
| first cut, LNA over the band | `signoff sim benches/blocks/blocks.toml lna_band --corner tt,ss_hot,ss_cold,ff_cold -j 1` |
| time-step check | the tt runs above with `--at tstep=1p` (`--at tstep=5p` for ifbuf_levels) |
| chain with its search, 35.07 dB at -40 dBm and 63.5 mW | `signoff sim signoff/cloak.toml chain --corner tt --samples 0 -j 2` |
| first cut, binding rows | the README's results of the first cut |
| first cut, kick at ss_cold, worst pulse and probe read from the run's kick.dat | `signoff sim signoff/cloak.toml kick --corner ss_cold --samples 0 -j 1` |
| trials | the commands above, and chain and ripple at tt and match, noise, stability and kick at every corner from signoff/cloak.toml, on uncommitted copies of the circuits with changes 1 to 4, with changes 1, 2 and 4, and with change 4 alone |
