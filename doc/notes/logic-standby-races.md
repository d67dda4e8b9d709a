# Search logic: standby on the last clocks of a search

Two races showed up in the logic bench's cases that put enable low for one clock at each clock of a search, once the testbench's comparator went high 1 ns after the bias turned off.

- **A finished code wiped.** With enable low at clock 46 or 47, the last decision landed on the edge after enable_sync fell, done rose, and the clear that restarts a cut search came a clock later and returned the code to 1000 with done low. The testbench saw done fall once (`make sar` on an uncommitted RTL: failures in the cases at clocks 46 and 47).
- **A stale decision on a restarted search.** With enable low for one clock at clock 25, 34 or 35, a decision flag made before the restart was applied to the code of the new search on the clock after the restart, and the search ended one to three LSB off (failures at clocks 25, 34 and 35 in other uncommitted versions).

## Cause

The synchronised enable, the restart and the decision pipeline (tick, decide, the code) each take a clock, and a restart that arrives on a different clock from the stop of the pipeline leaves one of them behind.

## Fix

- Arming ends with enable_sync, so no tick and then no decision follows a fall of enable_sync by more than two clocks. The bias turns off a clock after enable_sync falls, so the last decision uses a cmp sample taken before the comparator turns off.
- The bias stays off until ready has fallen. A wake therefore always passes through a fall and a rise of ready, and the search restarts through the restart on ready that it always had, with its whole pipeline cleared together.
- A code finished in standby is kept: hold is set whenever done is high while asleep, and free, which lets a fall of ready clear the code, stays low until ready has been high for two clocks.
- Once done, arming never ends, so a search state cleared by a fall of ready in standby decides nothing.

The testbench counts every fall of done in the standby cases and checks the final code against a search left alone, and each of the fixes above fails it when left out (the testbench in Icarus on copies of the RTL with one change each: 3, 7, 17, 22 and 79 failed checks for bias_enable taken from enable_meta, arming not ended by enable_sync, arming not stopped by done, the bias not held off until ready falls, and hold without its own term).
