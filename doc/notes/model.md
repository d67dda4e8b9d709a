# System model

The system model (cloak/model.py) cascades three stages at 61 GHz: the LNA as a differential two-port from its S-parameters, the mixer and the IF buffer as gain stages with their noise and compression. Its parameters come from block simulations at the corner being judged, which cloak/model_bench.py writes from the decks in benches/model and runs in ngspice with the corner's models and cells. The model bench compares the model's conversion gain with a short transistor chain run inside the same bench (row model_agreement), and the linearity bench gives the model's input 1 dB point (stretch row input_p1db_stretch).

## Equations

Every level is referred to 100 ohm differential at the node where it is taken, as in the gain plan, so the stage gains add up to the conversion gain into both 50 ohm loads.

- LNA. The four-port from the RF board pins to the mixer input is reduced to its differential two-port (reference 100 ohm). The mixer stays connected inside it, so the model terminates port 2 in an open circuit. The voltage gain from the source's open-circuit voltage is A = (1 + ΓL) S21 (1 - ΓS) / (2 (1 - S22 ΓL)(1 - ΓS Γin)) with ΓS = 0 and ΓL = 1, and the stage gain is 4|A|².
- Mixer. The voltage conversion gain from the differential RF at its input to the 5 GHz IF at the buffer's input, at each band frequency with the LO 5 GHz below it, and at 51 GHz with the LO at 56 GHz (the image of 61 GHz).
- IF buffer. The voltage gain at 5 GHz from the mixer's IF nodes to the loads.
- Trim. The LNA gain moves with the stage-1 tail current error e as G(e) = G(e_sim) + s (e - e_sim), where s comes from the S-parameters at the found code and one LSB away. trim_gain_db is what the error after trim costs against an exact trim.
- Noise, signal band (nf_db). F = F1 + (F2 - 1)/G1 + (F3 - 1)/(G1 G2) at 61 GHz, where a stage whose input-referred noise density is e² has F = 1 + e²/(100 ohm k T0).
- Noise, single sideband (nf_ssb_db). F_SSB = F + F1' G1' G2' / (G1 G2), where F1' and G1' are the LNA's noise factor and gain at the image (51 GHz) and G2' is the mixer's conversion of the image with the LO at 56 GHz. F1' holds the source's own noise at the image. The mixer's and buffer's noise lies at the IF and is counted once. With the image converted at the signal's gain and noiseless later stages, F_SSB is twice F.
- Image rejection (image_rejection_db). G1 G2 over G1' G2' at 61 GHz.
- Compression. Each block's own input 1 dB point is referred to the receiver input and the points are added as powers, 1/P = 1/P1 + G1/P2 + G1 G2/P3.
- Ripple. The largest less the smallest of G_LNA(f) + G_mixer(f) + G_IF at 57, 59, 61, 63 and 66 GHz.

## Assumptions

- The mixer's gain depends only on the voltage at its input. Its block run drives the line and mixer from 50 ohm a side in place of the LNA's output.
- The IF buffer's gain with the quad at its balanced DC point equals its gain while the quad switches. The in-place transient of the linearity bench gives the same -1.76 dB at tt.
- The noise of the mixer and the IF buffer is an estimate. ngspice has no periodic noise analysis, so it comes from .noise at 5 GHz with the LO stopped and the quad at its balanced point, where both sides conduct, and is referred to the mixer input through the transient conversion gain. The balanced quad is noisier than a switching one, so the estimate is on the high side. The estimate is the same in both noise figures. nf_db leaves out the noise that the LNA delivers in the image band, and nf_ssb_db adds it. The LNA's own noise figure is .noise at 61 GHz and at 51 GHz with the source at 290 K.
- Block compression points add as uncorrelated powers, with no phase between the blocks' compression.
- A block that the level sweep never compresses by 1 dB is given its largest input level as its point, which is a lower bound and makes the cascade pessimistic.

## Benches

| Deck | Analysis | Gives |
|---|---|---|
| lna.sp | search over operating points (benches/opsearch.sp), then .op and .sp, from 47 to 66 GHz at the found code and from 57 to 66 GHz with the LSB set low and high | trim code, tail currents against 50 and 60 times the iref pin current, the LNA two-port written as lna.s2p, the trim slope |
| noise.sp | the same search, .noise from 51 to 62 GHz from the 290 K source to the mixer input, .noise at 5 GHz at the mixer's IF nodes and at the loads, AC at 5 GHz from a current pair on the IF nodes | LNA noise figure at 61 GHz and at the image, mixer and buffer noise estimates, IF buffer gain |
| mixer.sp | bias block at the found code (benches/blocks/rig.sp), 100 ohm source into the line, shunts and mixer, LO 0 dBm through bumps and pads, buffer, pads, bumps and loads; one transient of six 0.9 ns segments at -30 dBm, the sixth at 51 GHz with the LO at 56 GHz | mixer gain at the five band frequencies and at the image of 61 GHz |
| chain.sp | the whole receiver in benches/fixture.sp at the found code, 61 GHz at -40 dBm, LO at 0 dBm, from the operating point, step held by vpace at 280 GHz | the transistor conversion gain, measured with the chain bench's tone and gain code |
| levels.sp (linearity bench) | the same search, AC at 61 GHz, then one transient of the receiver with the RF stepping from -40 to -13 dBm in 0.9 ns segments | each block's gain against its own input level, its 1 dB point, the receiver's own 1 dB point |

The decks are written into the run folder with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` ahead of them, so the LNA core is the extracted one and the other blocks are schematics. The model bench runs lna.sp and noise.sp side by side, then mixer.sp and chain.sp, never more than two ngspice runs at once. Any ngspice error, missing output or unreadable figure ends the bench with a non-zero exit. The mixer deck measures each segment's IF over three IF periods after 0.3 ns of settling, and the RF at the mixer input by a least-squares fit beside the LO and IF over the same 0.6 ns, which holds no whole number of RF periods. Windows of 1 ns would have needed 6.5 ns of simulated time for the five band segments in place of 4.5 ns.

## Figures at tt

From `signoff sim signoff/cloak.toml model --corner tt --samples 0` and `signoff sim signoff/cloak.toml linearity --corner tt --samples 0` at commit 546b5bd, LNA core extracted, other blocks schematic. The search found code 1000.

| Block | Gain at 61 GHz (dB) | Noise figure (dB) | Own input 1 dB point (dBm) | Point referred to the receiver input (dBm) |
|---|---|---|---|---|
| LNA, source to mixer input | 20.12 | 4.45 | -18.2 | -18.2 |
| mixer | 8.10 | 19.1 (estimate) | -3.87 | -24.0 |
| IF buffer | -1.76 | 14.7 (estimate) | 6.57 | -21.6 |
| model cascade | 26.46 | 5.58 (mixer and buffer parts estimated) | | -26.6 |
| transistors in place | 26.31 (chain) | | | -25.4 (level sweep) |

The model's gain at 57, 59, 61, 63 and 66 GHz is 26.26, 26.46, 26.46, 26.28 and 25.70 dB, a ripple of 0.76 dB. The tail currents after trim are 0.01% and -0.33% from their targets, and the LNA gain moves by 0.046 dB per percent of stage-1 tail current.

## Agreement at the corners

From `signoff sim signoff/cloak.toml model --corner C --samples 0` for each corner C, LNA core extracted, at commit 546b5bd (ss_cold at 8ec450f, whose model code is the same).

| Corner | Code | Model gain (dB) | Chain gain, transistors (dB) | gain_error_db | Model NF (dB) | Model ripple (dB) | Tail error (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 1000 | 26.46 | 26.31 | 0.15 | 5.58 | 0.76 | 0.33 | 131 |
| ss_hot | 1011 | 21.41 | 21.26 | 0.15 | 8.19 | 2.05 | 0.37 | 156 |
| ss_cold | 1001 | 26.24 | 26.05 | 0.19 | 5.68 | 1.32 | 0.62 | 161 |
| ff_cold | 0111 | 29.70 | 29.60 | 0.10 | 4.00 | 0.70 | 0.78 | 194 |

The model reads 0.10 to 0.19 dB high at every corner. The CPU time is that of every ngspice run the bench started, as it prints it (cpu_s), on a machine shared with other runs. The mixer deck takes about half of it and the chain deck a fifth.

At ss_hot the model's noise figure is 8.19 dB, of which the LNA gives 6.09 dB and the estimated mixer and buffer noise the rest. No row judges it. The LNA's own noise figure (row noise_figure) comes from the noise bench.

The table above predates the image term. The single-sideband figure, which adds the image band's noise, is 1.70 to 1.88 dB above nf_db at the four corners (design note on the image response, which gives both figures at each corner). At commit 57f2809 the model bench with the image decks gives the codes and figures of the table to its printed digits, apart from the CPU time.

## Compression at the corners

From `signoff sim signoff/cloak.toml linearity --corner C --samples 0`, LNA core extracted, at commit 546b5bd (tt) and 529c8ef (the other corners, same linearity code). Points are in dBm at the receiver input. Where the IF buffer never fell by 1 dB in the sweep, its largest input level stands as its point, marked as a bound.

| Corner | LNA | Mixer | IF buffer | Model ip1db_dbm (stretch, at least -30) | Receiver in the same sweep | CPU (s) |
|---|---|---|---|---|---|---|
| tt | -18.2 | -24.0 | -21.6 | -26.6 | -25.4 | 97 |
| ss_hot | -15.2 | -20.4 | above -18.9 (bound) | -23.4 | -21.8 | 120 |
| ss_cold | -21.5 | -23.3 | above -22.3 (bound) | -27.2 | -26.2 | 158 |
| ff_cold | -19.4 | -27.0 | -23.7 | -29.1 | -27.8 | 171 |

The model sits 1.0 to 1.6 dB below the receiver's own point at every corner, because it adds the blocks' points as powers. At ff_cold it keeps 0.9 dB to the stretch row, as the gain plan's cascade expected.

## Tail current row and its fault

The model carries the trim error into its gain, so the bench prints the tail current error at the code that its search over operating points finds (tail_error_pct, the worse of the two stages). The project's own row model_tail_current holds it to the specification's 5% for the tail current after trim. The clean design gives 0.33 to 0.78% over the four corners (table above).

With tests/faults/comparator_crossed.patch applied to a copy of commit 8ec450f, the same command at tt finds code 0000, with tail currents 9.66% and 9.96% below target, and model_tail_current fails at 9.96%. The model's gain falls by 0.54 dB against an exact trim (trim_gain_db) and its noise figure rises from 5.58 to 5.77 dB, while the agreement with the chain stays at 0.14 dB because the chain runs at the same code. The fault's second entry in signoff/cloak.toml (comparator_crossed_model) names this row.
