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
| every family | | | | | | | |
| HBT | | | | | | | |
| resistors | | | | | | | |
| MOS | | | | | | | |
| capacitors | | | | | | | |

`python3 tools/trim_mismatch.py --samples 30 --jobs 2`

## Transient mismatch run

| Figure | Value |
|---|---|
| samples that gave a value | |
| worst error after trim | |
| untrimmed error, mean and 3 sigma | |

From `signoff sim signoff/cloak.toml trim --corner tt --samples 30` (schematic).
