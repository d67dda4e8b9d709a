# Search logic with standby: setup slack at the slow corner

The search closed at the slow corner (1.08 V, 125 C, 5 % derate, 50 ps of clock uncertainty) with 21.7 ps to spare before standby was added, on the path from ready_sync to decide[3] through and2 and nor2b (design note on setup slack at the slow corner, rerun on the previous RTL in this work with the same result). Adding enable to the search put a third condition into the synchronous restart, and every attempt that let enable into the restart gate lost the slack.

Every figure below is slack_slow_ns from `flow/run.sh build/flow` with NUM_CORES=2. All but the last two attempts ran on versions of rtl/trim_sar.sv that were never committed, so their figures are records that no committed file can make again. The fast corner and routing were clean in every attempt (hold at the fast corner 0.065 to 0.068 ns, no route violation).

| Attempt | Change | Slow-corner slack | Worst path |
|---|---|---|---|
| 1 | enable_sync into the restart beside ready_sync, with hold, cut and restart flags | -0.189 ns | ready_sync to phase[1] through nor2, nor2 and and2 with two buffers |
| 2 | the flags as registers, restart on ready_sync and running | -0.207 ns | ready_sync to decide[0] through nor2b, and3 and and2 |
| 3 | a registered ready_sync and running, so the search starts a clock later (51 clocks) | -0.032 ns | ready_sync to decide[3] through and3 and nor2b |
| 4 | as 3, decide outside the restart and tick gated by ready_sync | -0.005 ns | ready_sync to tick through nor2b and and4 |
| 5 | back to 50 clocks, restart on ready_sync and running | -0.165 ns | ready_sync to decide[3] through nor2b, and2 and nor2b |
| 6 | ticks stopped by enable_sync, decide outside the restart | -0.027 ns | running to phase[4] through nor2b and and2 |
| 7 | running gates the second ready flop, so the restart is ready_sync alone again | -0.068 ns | ready_sync to decide[3] through and2 and nor2b |
| 8 | as 7, with the standby logic reading ready a clock late | -0.035 ns | ready_sync to tick through and2 and and3 |
| 9 | as 8, with the second ready flop doubled (synthesis merged the copies) | -0.048 ns | ready_code to tick through and2 and and3 |
| 10 | bias held off until ready has fallen, no gate on the ready flops | -0.039 ns | ready_sync to decide[1] through and2 and and2 |
| 11 | as 10, the standby logic with a ready flop of its own | -0.036 ns | ready_sync to decide[3] through and2 and nor2b |
| 12 | RTL of 11, CORE_UTILIZATION 45 instead of 35 | +0.004 ns | ready_sync to decide[3] through and2 and nor2b |
| 13 | RTL of 11, CORE_UTILIZATION 50 | -0.013 ns | |

The committed RTL is that of attempt 11 with the utilization of attempt 12.

## Cause

From attempt 10 on, the restart is ready_sync alone again and the worst path is the same two gates as before standby. What is left is the placement: the clock tree and the load on ready_sync differ by a few tens of ps from one placement to the next, and the previous RTL closed with 22 ps.

## Fix

- Standby reaches the search through arming, which ends with enable_sync, and through ready itself. The bias stays off until ready has fallen, so every wake passes through the restart on ready that the search already had, and no new condition enters the restart gate or the trim update.
- The standby logic reads ready through a flop of its own, so ready_sync drives what it drove before.
- The core is placed at 45 % utilization. At 50 % the slack fell again, so the figure is a placement outcome and holds only with these settings.

A variant that kept the code as flags that only rise during a search, with trim and done one or two gates after their flops, closed at +0.009 ns on a branch that was not merged. Its outputs can pulse when a clear and a decision fall on the same edge, and its bias followed the enable pin itself, so a comparator turned off within a clock could reach a decision. It was not taken.

The slack of 3.9 ps is thin. Any later change to the RTL or the flow must rerun the flow bench, whose rows logic_slack_slow and logic_slack_fast gate CI.
