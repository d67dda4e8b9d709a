# Bias: power-up in ngspice

Every transient bench with the search (trim, chain, ripple, slowramp) starts with `uic` from every node at 0 V, ramps vcc to the corner's supply in 10 ns (slowramp climbs slowly instead), clocks the search with a 1 GHz sine through the kit buffer, and runs at reltol 5e-4. Each of these mends one way in which the power-up stopped in ngspice with "Timestep too small".

## Stage-2 pair in a 2 ns ramp

In the first cut vcc rose in 2 ns. `signoff sim signoff/cloak.toml trim --corner tt --samples 30` left 10 of 30 samples without a value, and every ff_cold run with vcc ramping before reset stopped between 1.6 and 2.0 ns in xq2p. In sample 2 at tt (first-cut schematic) the stage-1 collectors follow vcc through their load coils, the 0.4 pF interstage capacitors drive about 0.5 mA into the 1.67 kohm stage-2 base strings, and the stage-2 bases reach 0.92 V while the line is at 0.66 V and the cascode base is still at 0.54 V. xq2p is then forward biased at both junctions and its self-heating model stalls.

The supply now ramps in 10 ns (parameter `ramp` in benches/powerup.sp), which cuts that current five times. A regulator on the board ramps in microseconds, so 10 ns is still the harder case, and it keeps the chain bench short.

## Operating point at vcc = 0 V

The operating point at the start of the transient, with vcc at 0 V and every HBT at zero current, did not converge at ss_cold and ff_cold: dynamic and true gmin stepping, source stepping and the transient operating point all failed. The first cut passed there only because its fixture carried `.nodeset` hints. The benches now start from `uic`, which is the state of an unpowered chip. Logic levels inside the IP start at 0 V too, so ready is high for the first 2 ns or so until the weak pull-up on n3 has charged it. With late_vcc 1 the logic is already out of reset then, and it returns to reset when ready falls, as it must.

## Clock edges during the ramp

A pulse source puts an ngspice breakpoint on each clock edge. At those breakpoints, during the ramp and mostly at -20 C, runs stopped on HBTs that the ramp drives into saturation: the mixer's RF pair (its LO bias lags vcc through its decoupling while the mixer line is already up), the line follower Qb, and the slave. The same runs pass with the kit's self-heating switched off, which the benches do not do. In the 30-sample run at tt on the pulse clock, samples 1, 10, 14 and 18 stopped between 9.1 and 12.6 ns (`signoff sim signoff/cloak.toml trim --corner tt --samples 30` at the commit before the sine clock). The clock is now a sine into the kit buffer in the search, which squares it up without breakpoints, and those four samples then run to the end.

Two other changes were tried and left out. A 1 kohm and 1.9 pF filter on the mixer line kept the RF pair out of saturation, but it slowed the line's recovery after a kick (kick_decay 1.11 at tt). A 20 ns ramp avoided the stops as well, but it delayed done by about 8 ns.

Every bench runs at reltol 5e-4 (the [spice] options of signoff/cloak.toml). With the pulse clock, reltol 1e-4 stopped at the clock edges described above, and at 1e-3 one run at ss_cold stopped on a DAC step in mid-search instead. At 1e-4 the kick bench at ss_cold also stopped on its first step after the operating point (`signoff sim signoff/cloak.toml kick --corner ss_cold`, schematic), and at 5e-4 it runs.

## Results

| Corner | done, late_vcc 0 / 1 | Code | Error after trim, late_vcc 0 / 1 | CPU time of one trim run |
|---|---|---|---|---|
| tt | 73.6 / 75.6 ns | 1000 | 0.50 / 0.50% | 24 s |
| ss_hot | 75.7 / 77.6 ns | 1100 | 0.81 / 0.81% | 22 s |
| ss_cold | 84.7 / 86.6 ns | 1001 | 0.90 / 0.90% | 22 s |
| ff_cold | 71.6 / 73.5 ns | 0111 | 1.14 / 1.14% | 38 s |

From `signoff sim signoff/cloak.toml trim --corner C --samples 0` (schematic), with the 100 ps maximum step and trtol 7 of "Run time of the transient benches". The CPU time is ngspice's total analysis time of the run with late_vcc 0. In the first cut done rose at 95.7 ns at tt, and a trim run took about 2.5 minutes. These runs had the first cut's RF chain and 24 kohm in ready's detector. With the gain plan's RF chain and 21.7 kohm, the CI run of the README gives done at 70.5 to 80.7 ns and tail errors of 0.33 to 1.67% over the four corners.
