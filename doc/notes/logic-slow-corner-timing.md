# Search logic: setup slack at the slow corner

The search runs at 1 GHz on sg13g2_stdcell. At the slow corner (1.08 V, 125 C) with the 5 % derate and 50 ps of clock uncertainty, a dfrbpq flop takes about 0.35 ns from clock to Q and wants about 0.19 ns of setup, which leaves some 0.4 ns of logic between two flops, about two simple gates. The first RTL did not close there.

Every figure below is slack_slow_ns from `flow/run.sh /tmp/runs/logic/flowN` with NUM_CORES=2 (the stock flow, then OpenSTA on the routed layout with one Liberty corner loaded at a time). Attempts 2, 6 and 7 were run on versions of rtl/trim_sar.sv that were never committed, so their figures are records that no committed file can make again. The fast corner and routing were clean in every attempt (hold at the fast corner 0.072 to 0.078 ns, no route violation).

| Attempt | Change | Slow-corner slack | Worst path |
|---|---|---|---|
| 1 | RTL of the first cut: binary count, count == 9 decoded in the clock of the decision | -0.420 ns | count[2] to trim[0] through nand2b, nor3, a21oi and nor4 |
| 2 | five-flop Johnson counter for the bit time, decision flags registered a clock ahead | -0.190 ns | phase[1] to decide[3] through an inverter, nor4 and nor2b |
| 3 | decision flags made from a registered tick, trim update without a mux | -0.048 ns | trim[3] to its output port |
| 4 | port budgets from the mean clock arrival at the registers (SDC only, RTL of attempt 3) | +0.020 ns | ready_sync to decide[3] through and2 and nor2b |
| 5 | ports at least 4 um apart (PLACE_PINS_ARGS, RTL of attempt 3) | +0.022 ns | ready_sync to decide[3] through and2 and nor2b |
| 6 | decide left out of the restart, tick gated by ready_meta | -0.010 ns | ready_sync to tick through and2 and and4 |
| 7 | as 6, with a flag a clock ahead of tick | +0.018 ns | ready_sync to that flag through nor2b and and3 |

The RTL of attempt 3 was committed, with the SDC of attempt 4 and the flow settings of attempt 5. Standby changed both later (design note on setup slack with standby).

## Cause

The first RTL compared a binary count with 9 and decided the bit in the same clock, so the count decode, the cmp mux and the ready restart were stacked in front of every trim flop. Attempt 2 moved the decode a clock earlier, but the decode of the Johnson state together with armed and ready_sync still made a four-input NOR. In attempt 3 every register path was two gates long, and the worst path became an output port, because the SDC counted the 0.2 ns output budget from the clock port while the 0.31 ns of tree insertion delay was charged to the path.

## Fix

- The bit timer is a Johnson counter, whose next state is a shift, and tick (state 6 once armed) and the one-hot decide (state 7) are each registered a clock ahead of the decision.
- The trim update clears the bit under decision when cmp is high and sets the next bit. The bit under decision is always set, so no mux is needed.
- The port delays count from the mean clock arrival at the registers (at_mean_arrival of the sign-off tool's SDC helpers). The stock repair after clock tree synthesis is replaced by one that reads the SDC again with the tree built, as the sign-off tool's closing notes describe.
- The pins are kept 4 um apart. With clk and rst_n two tracks apart, the detailed router spent 198 s of attempt 4 clearing one Metal3 spacing fault beside clk. With the pins apart it finished in 18 s.

What is left is the synchronous restart. ready_sync enters every register, so each path from it is the restart gate plus one more. Attempts 6 and 7 took ready_sync off the decision flags and moved the same two gates onto the flags ahead of them, with no gain, so the simpler RTL of attempt 3 was kept. A larger margin would need the restart to clear the registers asynchronously from ready_sync, which puts logic on a reset net.

The ports, the reset code 1000 and the timing are unchanged: done still rises 50 clocks after ready (two synchroniser clocks, eight of arming and four bits of ten), and each cmp sample is taken on the eighth clock after the code step. The logic bench checks both to the clock. With the RTL of attempt 3, `signoff sim signoff/cloak.toml trim --corner tt -j 2 --samples 0` gives code 1000, done at 72.608 ns and tail_error_pct of 0.328 and 0.329 % (late_vcc 0 and 1), and `signoff sim signoff/cloak.toml chain --corner tt -j 2 --samples 0` gives 26.31 dB of conversion gain and 77.53 mW. These are the figures that the whole CI run made on the first RTL (schematic, lna_core extracted).
