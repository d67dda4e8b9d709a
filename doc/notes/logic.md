# Search logic

rtl/trim_sar.sv sets the 4-bit trim code of the LNA tail current at power-up from the replica comparator. It runs from the 1 GHz clock on the 1.2 V logic rail (vddl) and is built from sg13g2_stdcell. In every transient bench of the receiver it runs inside ngspice through d_cosim and Icarus.

| Port | Direction | Function |
|---|---|---|
| clk | in | 1 GHz clock |
| rst_n | in | asynchronous reset, low active |
| ready | in | bias block up, asynchronous to clk |
| cmp | in | replica comparator, high while the stage-1 tail current is above its target |
| enable | in | the IP's standby pin, low for standby, asynchronous to clk |
| trim[3:0] | out | trim code to the DAC, 1000 in reset |
| done | out | search finished, code held |
| bias_enable | out | to the bias block's level shifter, high in reset |

| Register | Bits | Function |
|---|---|---|
| ready_meta, ready_sync | 2 | synchroniser on ready |
| cmp_meta, cmp_sync | 2 | synchroniser on cmp |
| enable_meta, enable_sync | 2 | synchroniser on enable, high in reset |
| ready_last, ready_older | 2 | ready for the standby logic, held high while enable_sync is low |
| asleep | 1 | from enable_sync low until ready has been seen low |
| hold | 1 | done was high while asleep, until ready has been high for two clocks |
| free | 1 | a fall of ready may clear the code |
| bias_enable | 1 | output, enable_sync while not asleep |
| phase | 5 | Johnson counter, ten states a bit |
| armed | 1 | the eight clocks of arming are over |
| tick | 1 | state 6 of the counter once armed |
| probe | 4 | one-hot bit still to decide |
| decide | 4 | one-hot bit decided at the next edge |
| trim, done | 5 | outputs |

## Operation

While rst_n is low or ready_sync is low, the code is 1000 and done is low. Once ready has crossed its two flops, the search waits eight clocks, then decides one bit every ten clocks from the MSB down. A decision clears the bit when cmp_sync is high and sets the next bit. The cmp sample that a decision uses is taken by the first synchroniser flop on the eighth clock after the code step, so the DAC and comparator have eight clocks to settle. done rises with the last decision, 50 clocks after the first edge that sees ready high, and the code then holds until ready falls or rst_n is asserted.

If ready falls, the search returns to 1000 on the third edge and starts again when ready returns. ready reaches the search through its synchroniser, so when ready falls within two clocks of the last decision, done can still rise for one clock before the restart.

## Standby

enable passes two flops. bias_enable, which turns the bias block and the comparator off through its level shifter, falls on the third edge after enable and so a clock after enable_sync. Arming ends with enable_sync, so the last decision after a fall of enable uses a cmp sample taken on the edge where bias_enable falls, before the comparator has turned off.

bias_enable stays low until ready has fallen, even when enable returns within a clock. Every wake therefore passes through a fall and a rise of ready:

- With done high when the IP went to sleep, the code and done hold, and a fall of ready is ignored until ready has been high for two clocks after the wake. From then on a fall of ready restarts the search as before.
- With the search unfinished, the code and done hold while enable is low. On the wake the code returns to 1000 while ready is still low, and a whole search follows once ready is high.

A search whose last decision falls within the two clocks that enable takes to reach the search keeps its code, with done high, because hold is set whenever done is high while asleep.

Every register but the synchronisers has at most two gates of logic in front of it, to close at 1 GHz on the slow corner (see the note on setup slack at the slow corner).

## Testbench

tests/sar/tb_trim_sar.sv models the DAC and comparator. The tail current is the target times 1 + offset + 1.5 % per code step from 1000, and cmp is high while the current is above the target, after a transport delay of 3 ns. It also models the bias in standby: cmp goes high 1 ns after bias_enable falls, and ready falls 3 ns after bias_enable falls and returns 5 ns after it rises. tests/sar/run.sh compiles and runs it in Icarus. It is the command of the bench sar in signoff/cloak.toml and of `make sar`, and it fails when the testbench does not run to its end or prints no count.

Every search is checked for:

- done exactly 50 clocks after ready rises or rst_n is released;
- the final code, the largest code whose current is at or under the target;
- code 1000 and done low until the first decision;
- the trial code after each decision, against a reference search in the testbench;
- code and done held for 20 clocks after done.

| Case | Searches |
|---|---|
| every final code from 0000 to 1111, with the crossing a tenth, half and nine tenths of a step above the code, offsets from -9 to +9 % | 48 |
| current above and below the DAC range at every code | 2 |
| cmp settling 1 ps before the sampling edge (right code), 1 ps after it (every decision on the previous trial code) and on the edge itself (any mix of the two) | 18 |
| cmp flipping on every rising edge (done on time, code known) | 1 |
| code held after done while the current moves by -10 and +10 % | 1 |
| ready low for one clock from each of clocks 0 to 59 of a search, and for four clocks from four of them | 64 |
| rst_n asserted 0.3 ns after an edge in each of clocks 0 to 59, held for two clocks or released before the next edge | 60 |
| enable low for one clock from each of clocks 0 to 59 of a search, and for twelve clocks from every third (code held in standby, the final code that of a search left alone, done never falls) | 60 |
| standby after done, ready low 0, 1, 2, 5 and 20 clocks after the wake, with and without one clock of ready high before it settles, done never falls, and a fall of ready after every fourth wake | 20 |
| enable falling and rising 1 ps before, on and 1 ps after a clock edge, after done and in a search | 6 |
| bias_enable against enable, and its wait for ready after a standby of one clock | 1 |

Each failed check prints a line that names its case, and the testbench ends with checks, failures and unknown_outputs. A run takes under a second.

## Reset test

The testbench starts with rst_n, ready, cmp and enable unknown, asserts rst_n at 2.3 ns and defines ready, cmp and enable while reset holds. From the first rising edge after rst_n falls, every rising and falling edge of clk counts an X or Z on trim, done or bias_enable into unknown_outputs, to the end of the run.

## Planted fault

tests/faults/search_polarity.patch makes the search clear a bit when cmp is 0. The [[fault]] entry expects it to fail logic_bench. On a patched copy, tests/sar/run.sh prints 561 failures. The clean copy prints 0.

## OpenROAD flow

flow/run.sh runs the stock ORFS flow ($FLOW_HOME, platform ihp-sg13g2) on rtl/trim_sar.sv in its work folder ($SIGNOFF_DIR/flow for the bench flow, build/flow for `make flow`), with NUM_CORES from the environment (2 if unset). It then reads the routed layout into OpenSTA once with the slow Liberty (1.08 V, 125 C) and once with the fast one (1.32 V, -40 C), extracts the wiring with the platform's OpenRCX rules, reads flow/trim_sar.sdc with the tree built, and prints the worse of setup and hold at each corner. The script fails when the flow fails or a figure can't be read.

| Setting | Value |
|---|---|
| CORNERS | slow fast, the platform's SLOW_LIB_FILES and FAST_LIB_FILES |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.05 ns, 0.02 ns |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl (SDC read again with the tree, then repair) |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.60 |
| PLACE_PINS_ARGS | -min_distance 4 |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um |
| MAKE_TRACKS | 0.48 um across, 0.42 um up on Metal1 to Metal5 |
| FASTROUTE_TCL | layer adjustment 0.3 |
| fill | sg13g2_fill_1 and fill_2 before detailed routing, no decaps |
| SYNTH_HDL_FRONTEND | slang |
| OR_SEED | 7 |

The SDC has a 1 ns clock with 50 ps of uncertainty and the 5 % derate (late 1.05, early 0.95). Every port has 0.2 ns of budget counted from the mean clock arrival at the registers, inputs are driven by sg13g2_buf_4 and outputs load 10 fF. ready and cmp are asynchronous, but each enters a two-flop synchroniser, so any arrival is safe. They take the same plain budget as the other ports, which keeps the wire to the first flop short, and need no exception. rst_n is released while ready_sync is still low, so no search can start on a clock that only some flops see leave reset.

| Figure | Value |
|---|---|
| route violations | 0 |
| slack, slow corner (setup) | 0.0217 ns |
| slack, fast corner (hold) | 0.0756 ns |
| setup slack, fast corner | 0.481 ns |
| hold slack, slow corner | 0.248 ns |
| standard cells (fillers left out) | 87 |
| cell area | 1744 um2 |
| wall time on 2 cores | 110 s for the flow, 112 s for the command |

From `NUM_CORES=2 signoff sim signoff/cloak.toml sar flow -j 2`, which also printed 0 failures and 0 unknown outputs for the logic bench. The worst paths are ready_sync to decide[3] at the slow corner and cmp_meta to cmp_sync at the fast one.
