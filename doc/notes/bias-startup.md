# Bias: start-up overshoot of the master loop

The line transistor Qa (xqa) is fed from a PMOS mirror and returns its current into the master base node vm. In steady state the sinks on vm and on the helper emitter take that current away, and the helper sources the rest.

## First sizing

With NMOS sinks from the common gate line vn, a vcc ramp of 5 ns (search_tt.sp and dbg.sp, an uncommitted block testbench, tt) drove vm to 1.8 V and the replica node to 0.97 V about 20 ns into the run. The master saturated, the pin fell to 0.8 V, and ngspice stopped with "timestep too small" in xqm. The vn line has about 1 pF of gate and charges from 27 uA, so the sinks lagged the PMOS sources by tens of ns, and during that time Qa pushed its whole current into vm.

## Fix

- The vm and helper-emitter sinks are now rppd resistors (xrsink, xrsink2), which conduct as soon as the nodes rise.
- Every sink on vn now uses L=1u at half the width, which cuts the gate load on vn by four.

The search deck now runs to the end, but the master loop still settles slowly. ready rises at 30.7 ns, when the line is not yet at its final value, and the first decisions are taken on a moving bias. This is still open (see the bias and comparator report).
