# Trim error in the mismatch run, by device family

After trim, the stage-1 tail is left below the comparator's trip by up to one LSB (1.5%), and the replica sits half an LSB high to centre that residue. What remains is the error of the sense chain (where the comparator trips against the true target) and the error of stage 2 against stage 1, which the search does not see.

- Sense chain: the comparator's offset against the 0.35 V tail drop, the ratio of the replica to 50 times the stage-1 tail resistor, and the share of the pin current that misses the master and so the replica.
- Stage 2 against stage 1: the VBE of the two pairs (every npn13G2 instance draws its own 10% area), the tail resistors and the base strings.

## First cut

In the first cut's 30-sample run at tt (`signoff sim signoff/cloak.toml trim --corner tt --samples 30`), 20 samples gave a value, the worst at 4.45%. Five of them ended on code 1100 and none on 1010 or 1011, and in three the error after trim was larger than before it. In sample 23 the stage-1 tail was 3.0% low at code 1000 and 3.0% high at 1100, and the comparator still kept bit 2, which put its trip about 3.5% above the target. Part of that was the decision that the search lost at the large step to 1100: the comparator and the 1 ns default delay of the bridges took longer than the clocks left after the code step (see "Comparator: hysteresis and decision time"), so the search kept bits that it should have cleared.

## Breakdown

tools/trim_mismatch.py runs the search over operating points of benches/opsearch.sp on the whole IP at tt, with the kit's mismatch libraries for one device family and the plain libraries for the rest, for the same 30 seeds as signoff's samples. At the final code it measures the comparator's trips by sweeping a bench current into the replica node, and it reads the replica ratio, the master current and both tails from the operating point. All figures are in percent of their targets, as mean and standard deviation over the samples, from the schematic.

| Mismatch in | Runs | Untrimmed error | Comparator offset | Replica ratio | Pin to master | Stage 2 against 1 | Worst error after trim |
|---|---|---|---|---|---|---|---|
| every family | 30 | 2.04 / 1.44 | -0.22 / 0.45 | 0.02 / 0.22 | -0.02 / 0.00 | 0.86 / 0.98 | 3.73 |
| HBT | 30 | 2.10 / 1.35 | -0.15 / 0.00 | 0.00 / 0.00 | -0.02 / 0.00 | 0.82 / 1.01 | 2.97 |
| resistors | 30 | 0.52 / 0.16 | -0.12 / 0.04 | 0.00 / 0.19 | -0.02 / 0.00 | 0.49 / 0.22 | 0.86 |
| MOS | 30 | 0.78 / 0.42 | -0.20 / 0.44 | 0.00 / 0.00 | -0.02 / 0.00 | 0.47 / 0.00 | 1.63 |
| capacitors | 30 | 0.50 / 0.00 | -0.15 / 0.00 | 0.00 / 0.00 | -0.02 / 0.00 | 0.47 / 0.00 | 0.50 |

From `python3 tools/trim_mismatch.py --samples 30 --jobs 2` (schematic). The untrimmed error is the larger of the two stages' errors at code 1000. In 4 of the 150 runs the sweep of the comparator's trips stopped where the comparator jumps, so the offset column leaves those samples out.

- The HBTs carry most of the error. Each npn13G2 instance draws its own area, and stage 2 against stage 1 spreads by 1.0% at one sigma, which the search cannot see because it senses stage 1 only.
- The sense chain adds little: 0.45% at one sigma from the comparator's MOS pair and 0.22% from the replica resistors. The pin current reaches the master to within 0.02%.
- The worst of the 30 samples has 1.27% of margin against 5%, so the design is left as it is. Lowering the spread of stage 2 against stage 1 would need larger or more finely matched devices in the LNA core.

The search over operating points ends on the same code as the transient search in 24 of the 30 samples, and one LSB higher in the other 6 (samples 2, 5, 8, 20, 24 and 27). These six have not been traced yet. The transient search's comparator also sees the tail move during each code step, which the search over operating points leaves out. The small-signal benches in a mismatch run can therefore sit one LSB (1.5%) away from the transient search's code in some samples.

## Transient mismatch run

| Figure | Value |
|---|---|
| samples that gave a value | 30 of 30 |
| worst error after trim | 3.73% (sample 28, code 1100) |
| error after trim, mean and sigma | 1.33%, 0.88% |
| untrimmed error, mean and sigma | 2.04%, 1.44% |
| final codes | 0110 once, 0111 six times, 1000 twelve times, 1001 eight times, 1100 three times |

From `signoff sim signoff/cloak.toml trim --corner tt --samples 30` (schematic). The same run with the 10 ps step of the earlier benches gave the same worst sample and figure. These runs had the first cut's RF chain and base strings. The CI run of the README, with the gain plan's RF chain and the shorter base-string units, gives 3.33% in its worst sample, 1.67% of margin.

The worst samples are set by stage 2. In sample 28 stage 1 ends 0.87% high and stage 2 3.73% high. Sample 25 ends on code 1000, with stage 1 1.31% low and stage 2 3.10% low. No sample ends worse than before trim by more than 0.01%, and those that come close end on code 1000, where the trim leaves the tails as they were.
