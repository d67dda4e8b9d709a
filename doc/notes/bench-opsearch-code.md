# Trim code of the search over operating points in the mismatch run

The small-signal benches find the trim code with the search over operating points in benches/opsearch.sp. Each trial starts from the previous decision's comparator state, held by ±50 uA into the preamp output d2, releases it between 1 and 3 ns and reads cmp at 10 ns. The trim bench runs the real search, trim_sar.sv through d_cosim, in a transient from power-up. There a trial lasts ten clocks, the logic updates the code on the clock edge that ends it, and the cmp it acts on was sampled about three clocks earlier, counting the synchronizer and the clock that d_cosim adds at its input.

In the CI run of the README (schematic, LNA core extracted, circuits unchanged since) the two searches agree in 24 of the 30 mismatch samples at tt. In samples 11, 15, 17, 19 and 26 the search over operating points ends one LSB above the transient search, and in sample 2 one LSB below. The earlier list (2, 5, 8, 20, 24 and 27) came from tools/trim_mismatch.py on the first cut's RF chain. At ss_hot without mismatch the two also differ, 1100 from the transient search and 1011 from the other.

## Traces

Two block testbenches trace the trials:

- search_trace runs the trim bench's transient and prints, for each trial, the code, the comparator input (tailf less repf) 3.2 ns before the edge that ends the trial, and how long before that edge cmp last crossed vddl/2 (0 if it did not move in the trial).
- opsearch_trace runs the trials of benches/opsearch.sp and prints, for each, the input at the end of the release, the decision from the previous state (as the search) and the decision from the other state.

The decision that the logic took follows from the next trial's code. In the 120 trials it agrees with cmp read 3.2 ns ahead in all but one (sample 12, where cmp crossed 3.1 ns before the edge and was still taken), and sample 2 shows a crossing 3.0 ns before the edge that was missed. The logic therefore samples cmp between 3.0 and 3.1 ns before the edge.

| Sample | Disputed trial | Transient search: input | cmp crossed before the edge | Decision | Operating points: input | From the previous state | From the other state |
|---|---|---|---|---|---|---|---|
| 2 | 0111 | -2.29 mV | 3.0 ns, rising | keep | -2.14 mV | clear | clear |
| 11 | 1001 | -0.69 mV | 0.9 ns, falling | clear | -0.93 mV | keep | keep |
| 19 | 1010 | -4.68 mV | 2.4 ns, falling | clear | -4.92 mV | keep | keep |
| 26 | 1001 | +2.03 mV | did not move, high | clear | +1.63 mV | keep | keep |
| 15 | 1000 | +1.71 mV | did not move, high | clear | +1.98 mV | keep | clear |
| 17 | 1000 | +3.11 mV | did not move, high | clear | +3.36 mV | keep | clear |
| ss_hot, no mismatch | 1100 | +3.84 mV | 2.0 ns, rising | keep | +4.09 mV | clear | clear |

From `signoff sim benches/blocks/blocks.toml search_trace --corner tt -j 1 --samples 30`, the same with opsearch_trace, and both at ss_hot with `--samples 0` (schematic, LNA core extracted). The codes that both testbenches end on are those of the CI run's trim and ground benches in all 30 samples and at ss_hot. One LSB is about 4.7 mV of input at tt.

## Cause

Every disputed trial has its input within about 2.5 mV of a trip of the comparator, where the transient search's outcome is set by timing and history rather than by the static input. Three mechanisms appear:

- Late decisions (samples 2, 11, 19 and ss_hot). The comparator does flip, as the static search says it must, but 7 to 9 ns after the code step, after the logic has sampled cmp. The transient search then keeps the previous state for that trial. At small overdrive the decision takes longer, and at 1010 in sample 19 the tail also settles from a two-LSB step down.
- The tail still settling (sample 26). Read at the sampling instant, the input is 0.40 mV above the value that the search over operating points settles to after the step from 1010, and the comparator, high from the previous trial, has not fallen. Released at the settled input, it falls from either state.
- The power-up state (samples 15 and 17). At 1000 both comparator states are stable, and the power-up leaves the comparator high. The search over operating points starts its first trial from cmp low. Starting it from cmp high would mend these two and break sample 27, where 1000 is also inside the band and the power-up leaves the comparator low.

None of these is a fault of the bench in the sense of a wrong start state or release time that one setting would mend. The search over operating points has no clock, no code step and no power-up, so it finds the code that the static comparator input implies. The transient search finds the code that the circuit reaches in the clocks it is given. Making the two agree in all 30 samples would mean running the power-up and the logic's timing inside every small-signal bench, which is the trim bench itself. benches/opsearch.sp is therefore left as it is.

Both codes lie within one LSB of the trip in every disputed sample, and the transient search errs by no more than one LSB of tail current (about 1.5%) when it misses a decision. The tail error rows are judged on the transient search, and the worst mismatch sample holds 1.67% of margin in the CI run. A small-signal bench in a mismatch run can still sit one LSB from the transient search's code in these six samples.

The ss_hot case shows the decision time at the edge of the seven clocks that the comparator note expects there. The trim bench at ss_hot ends one LSB high and gives 1.67% of tail error.
