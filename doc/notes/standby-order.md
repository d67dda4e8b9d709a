# Order of the standby switches, and device limits at a wake

In standby every path across vcc opens: the slave's emitter, the reference of the comparator, the ready detector's sense resistor, the LNA's cascode divider and the mixer's LO divider. The lines that feed HBT bases (top, lnab, vbm, vbb) are clamped to ground, and the PMOS gate lines (vp, vq, pb) are pulled up to vcc. The wake bench checks every HBT's terminal voltages against the model's limits through standby and the wake, holding a device to vbc_max on its VCE while it carries less than 1 uA (row device_limits_wake).

## Attempts

Every figure below is from `signoff sim signoff/cloak.toml wake --corner tt --samples 0 -j 1` (schematic, LNA core extracted), counting a device over its limits while it carries 1 uA or more. Attempts 1 and 3 ran on versions of circuits/bias.sp that were never committed.

| Attempt | Standby lines | Devices over | Where |
|---|---|---|---|
| 1 | one pair, enh and sbh, for every switch | 9 | entering standby and at the wake |
| 2 | two pairs: the currents (enq, sbq) stop before the dividers and gate pull-ups (enh, sbh) open, about 10 ns apart, and start a gate delay after them at a wake | 9 | at the wake, and xqm2 entering standby |
| 3 | as 2, with the currents starting 10 ns after the dividers at a wake as well | 9 | at the wake, and xqm2 entering standby |

In attempt 1 the cascode and LO dividers opened while the pairs under them still carried current, so the pairs' collectors rose towards vcc with current flowing (the LNA pairs at 2.13 V). Attempt 2 is committed. On the way into standby only xqm2 remains, at up to 0.65 mA, because vbm is clamped while its base still follows top. At a wake the figures of attempts 2 and 3 are the same within 0.05 V:

| Device | Largest VCE while carrying 1 uA or more | Largest current meanwhile | Time above 1.6 V |
|---|---|---|---|
| LNA pairs xq1p, xq1n, xq2p, xq2n | 2.12 to 2.13 V | 0.25 to 0.33 mA | 1.1 to 1.6 ns |
| mixer RF pair xq1, xq2 | 1.83 V | 0.04 to 0.13 mA | 0.14 to 0.18 ns |
| slave xqs | 2.15 V | 0.12 mA | 1.0 ns |
| line followers xqb, xqm2 | 2.50 to 2.51 V | 0.6 to 1.4 mA | 1.8 to 2.3 ns |

Attempt 3 also left the receiver without gain 20 ns after enable rose (row wake_gain_20ns at -219 dB), because the currents started only once the delay had run out.

## Cause

Each of these devices sits under a node that floats up in standby: the cascode emitters to a VBE below the cascode bases at vcc, the mixer's quad emitters likewise, vp to vcc through its pull-up, and the follower collectors at vcc while their emitters are clamped to ground. At a wake that node can only come down through the device's own current, so the device carries current with nearly all of vcc across it until the node has settled. The order of the switches does not change that, since a divider settles in under 1 ns and the node above the device does not move until current flows. At power-up the same stacks come up with vcc itself. The wake bench checks its power-up the same way from 12 ns to standby and finds no device over its limits there, but the IF followers pass 1.6 V while carrying current for 0.5 ns at the end of the 10 ns ramp, before that window. A slower ramp does not avoid it (a 1 us ramp took xqb briefly past 1.6 V at ss_cold in a run outside CI that is not committed), and a power-up with vcc ahead of vddl or iref is a wake.

A wake that held every device under vce_max would need a switch in the LNA's and the mixer's supply, which is in the signal path, and power-up, where vcc ramps, passes vce_max as well. No fix is built, and row device_limits_wake stands in the pending list with these figures.
