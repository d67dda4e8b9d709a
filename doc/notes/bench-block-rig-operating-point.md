# Operating point of the block testbenches

The mixer and IF buffer testbenches (benches/blocks/rig.sp) bias their block from the bias block at a fixed trim code, with the LNA core in place for its replica resistor, but without the fixture and its hints. Without hints every operating point of these benches started with dynamic gmin stepping. In one trial on a mixer with halved load resistors, not committed, the transient that followed stopped with "Timestep too small" at 29 fs, on the ready detector's npn13G2 in the bias block.

## Cause

The bias block's master loop has more than one solution that Newton can reach from a cold start, as the fixture's own hints already record. gmin stepping settled on a state from which the first transient steps could not move.

## Fix

rig.sp sets the fixture's hints for the bias block (master base, pin, replica, line and helper nodes, and the three bias lines). With them no operating point at tt needs gmin stepping, and the same trial runs to its end. The hints hold tt values, so at ss_hot, ss_cold and ff_cold each operating point still starts with dynamic gmin stepping, which completes in every run of the block benches so far (logs of `signoff sim benches/blocks/blocks.toml mixer_levels --corner ff_cold --at code=7` and its siblings).
