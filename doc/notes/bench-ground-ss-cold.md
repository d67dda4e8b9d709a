# Ground bench at ss_cold in a mismatch sample

The small-signal benches take the trim code from the search over operating points in benches/opsearch.sp and then run their own analyses from an operating point at that code. At ss_cold in mismatch sample 1 the search ended on code 1000, and every operating point after it failed: direct Newton, dynamic and true gmin stepping and source stepping all failed, and the transient operating point stopped with "Transient op failed, timestep too small". The ground bench gave no value in that sample. Sample 2 and the run without mismatch were not affected.

`signoff sim` refuses `--samples 1`, so the runs below use `--samples 2`, which runs the corner without mismatch and samples 1 and 2.

## Cause

The search releases the comparator's bench hold (iforce on the preamp output d2) to zero at the end, so the operating point at the final code has the comparator free. Its preamp, gain stages and hysteresis switches form a positive loop. In sample 1 the input at code 1000 lies just above the rising trip, and the loop settles slowly to a high state in which the gain stage's output o2 stays short of vddl, because the second stage is still in its linear range. Near that fold, ngspice's continuation methods did not converge. At -20 C every operating point of the IP already needs dynamic gmin stepping, so there was no margin left.

The trace testbench (`signoff sim benches/blocks/blocks.toml opsearch_trace --corner ss_cold -j 2 --samples 2`, schematic, LNA core extracted) shows the input of each trial in both samples:

| Trial code | Sample 1 input | Sample 2 input |
|---|---|---|
| 1000 | +1.35 mV | -3.84 mV |
| 1100 | +21.30 mV | +18.29 mV |
| 1010 | +11.64 mV | +6.00 mV |
| 1001 | +5.69 mV | +0.89 mV |

Both end on 1000. In sample 2 the input at 1000 is well below the falling trip, so the comparator settles firmly low and the operating point converges.

## Fix

benches/opsearch.sp now releases the comparator at the final code for 40 ns, starting from the last decision's state, and reads o2 at the end. A decided comparator has o2 below 15% or above 95% of vddl by then. Only where o2 lies between those levels does a new bench source (ilatch) put 10 uA into o2, on the side that o2 has reached. This opens the loop at the gain stage and leaves the preamp, which loads tail1 and rep, untouched. ilatch has a DC value for the benches' operating points and a zero PWL for transients, so the kick bench is unchanged. The parameters code3 to code0 and the "setup: trimN" lines are unchanged. The extra release runs with a 200 ps output step and adds about 4 s to each bench that includes the search (the ground bench at tt took 25 s before and 29 s after, one core).

Sample 1 now converges with dynamic gmin stepping:

| Figure, ss_cold | Sample 1 | Sample 2 |
|---|---|---|
| code | 1000 | 1000 |
| lna_gain_db | 13.496 | 13.163 |
| ground_shift_db | 0.00104 | 0.00343 |
| single_shift_db | 0.107 | 0.0363 |

From `signoff sim signoff/cloak.toml ground --corner ss_cold -j 1 --samples 2` (schematic, LNA core extracted). Before the fix the same command gave no value in sample 1.

## Figures at the corners

At tt and ss_cold without mismatch the final code is decided, ilatch stays at zero, and every printed figure of the four benches is the same before and after the change:

| Bench, figure | tt | ss_cold |
|---|---|---|
| ground, lna_gain_db | 13.221 | 13.28 |
| ground, single_gain_db | 6.5499 | 6.7352 |
| ground, single_shift_db | 0.18266 | 0.032621 |
| ground, ground_shift_db | 1.4895e-10 | 1.4813e-10 |
| match, s11_max_db | -11.252 | -11.856 |
| match, s11_at_61g_db | -12.283 | -12.882 |
| noise, nf_db | 4.454 | 4.4158 |
| stability, k_dm_min | 2544.4 | 1928.8 |
| stability, delta_dm_max | 0.74825 | 0.75723 |
| stability, k_cm_min | 1.8049 | 1.7421 |
| stability, delta_cm_max | 0.7511 | 0.7682 |

From `signoff sim signoff/cloak.toml ground match noise stability --corner tt,ss_cold -j 2 --samples 0` before and after the change (schematic, LNA core extracted). The two outputs are identical line for line. With the lower level at 10% of vddl the hold was applied at tt and moved single_shift_db in its fifth digit, which is why it sits at 15%.

## Other corners and the mismatch run

At ss_hot and ff_cold the comparator ends between the two levels, so the hold is applied there and moves the common-mode and single-ended figures in their last digits. The match, noise and soa benches print the same figures as before.

| Bench, figure | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| stability, k_cm_min | 1.7635 | 1.764 | 1.8479 | 1.8483 |
| stability, delta_cm_max | 0.77219 | 0.77219 | 0.72825 | 0.72827 |
| ground, single_gain_db | 3.5536 | 3.5534 | 8.4726 | 8.4727 |
| ground, single_shift_db | 0.0018239 | 0.0020316 | 0.23301 | 0.23297 |
| ground, ground_shift_db | 1.3695e-10 | 1.369e-10 | 1.4646e-10 | 1.4641e-10 |

From `signoff sim signoff/cloak.toml ground match noise stability soa --corner ss_hot,ff_cold -j 1 --samples 0` on the commit before the change and after it (schematic, LNA core extracted).

In the 30 mismatch samples at tt the hold is applied in 10 (samples 1, 4, 6, 7, 8, 12, 15, 17, 27 and 28). Their ground_shift_db moves by at most 0.11% and their single_shift_db by at most 1.0% (sample 4, 0.1721 to 0.17031 dB). The largest ground_shift_db, which sets the row ground_bond_mismatch, is 0.0144901 dB in sample 14 before and after (`signoff sim signoff/cloak.toml ground --corner tt -j 2 --samples 30`, against the CI run of the README).

## What was tried first

- A DC hold on d2, always applied, toward the last decision or toward the final state. Sample 1 converged, but the preamp's operating point moved, and with it the single-ended figures of the ground bench and the common-mode stability figures in their last printed digits.
- 10 uA into o2, always applied. The preamp stays put, but the single-ended ground figures still moved in their fifth digit, so the hold is now applied only where it is needed.
- A supply ramp in the transient operating point (`optran`). It converged, but to a state with the stage-1 tail far from rep, not to the bias that the search had set, so it was not kept.

These trials ran on uncommitted copies of the ground bench's deck at ss_cold, and only the outcome is recorded here.

benches/drift.sp keeps its own copy of the search, because it trims at one end of the temperature range and measures at the other. It now releases the comparator for 40 ns at the measuring temperature and applies the same hold where o2 is undecided. Its figures at tt and ss_cold are unchanged to the fifth digit (`signoff sim signoff/cloak.toml drift --corner C -j 1 --samples 0`, schematic, LNA core extracted: 0.55264 and 0.43362% at tt, 2.4154 and 2.4532% at ss_cold).
