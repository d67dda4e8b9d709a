# LNA bias line offset

Both pairs run at 0.5 mA per Nx (Nx=5 at 2.5 mA, Nx=6 at 3.0 mA), five times the density of the Nx=1 master at 100 uA. Their VBE is therefore higher than the master's, and a line taken straight from the master base (master VBE plus 0.353 V across the replica) gave only 3.8 mA in stage 1 with the tail at 0.26 V (op.sp, an uncommitted block testbench of the first cut, tt).

The line must sit above the master base by the VBE difference plus the base resistor drop. In our benches an ideal follower and a bench-only offset stand in for the beta helper and the DAC, and a 12-step bisection sets the offset for 5.0 mA in stage 1.

| Corner | Offset over master base | Bias line | Stage 1 | Stage 2 |
|---|---|---|---|---|
| tt | 58 mV | 1.201 V | 5.00 mA | 6.03 mA |
| ss_cold | 58 mV | 1.285 V | 5.00 mA | 6.03 mA |
| ff_cold | 43 mV | 1.190 V | 5.00 mA | 6.03 mA |

These are first-cut figures that no committed deck makes again. The bias block must supply this offset at its nominal code, because the DAC range (-12% to +10.5% of 0.35 V) is smaller than the shortfall.
