# Kicks through the mixer and IF sink bias lines

The kick bench strikes vbm and vbb directly, and both lines also carry what a kick on the mixer's nodes leaves on the RF pair's bases and the IF sinks' gates. Two of the new bias lines failed kick_decay at first.

| Bias as first built | kick_decay, tt | ss_hot | ss_cold | ff_cold | Worst response |
|---|---|---|---|---|---|
| shift from 83 uA through 1.3 kohm, sink reference at 0.16 mA, 1.1 kohm gate resistors | 0.778 | 0.874 | 1.136 | 0.629 | vbb to if_cm and out_cm, mixer IF kick to if_cm |
| shift from 0.42 mA through 0.3 kohm, sink reference at 0.63 mA, 1.1 kohm gate resistors | 0.233 | 0.305 | 0.310 | 0.257 | vbb to out_cm |
| as built: the same with 0.3 kohm gate resistors and the reference at 0.67 mA | 0.228 | 0.237 | 0.288 | 0.174 | mixer IF kick to if_cm |

From `signoff sim signoff/cloak.toml kick --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2` on each version (schematic, LNA core extracted). The limit is 0.3, and the circuits before this change gave 0.236, 0.193, 0.252 and 0.253.

## Causes

- vbm behind 1.5 kohm. After a differential kick on the IF nodes, vbm settled to about +0.5 mV and kept creeping for the whole 3 ns slot, where the earlier line (an emitter follower at 83 uA) came back to within 0.04 mV. The tail current followed, and if_cm showed -1.6 mV 2 to 3 ns after the kick against 1.4 mV in the first ns.
- vbb behind the reference diode alone. At 0.16 mA the diode's 1/gm of about 1.6 kohm charged the two sinks' gates with a time constant near 1.3 ns, and out_cm was still 6 mV off 2 to 3 ns after the kick on vbb.

## Fix

- The mixer line's shift takes 0.42 mA through 0.3 kohm, which puts vbm back near 0.3 kohm.
- The sinks' reference runs near 0.65 mA from a PMOS diode of its own (xmnq, xmpq), so vbb has about a quarter of the impedance.
- The gate resistors are 0.3 kohm. With 1.1 kohm the gates lagged vbb.

## What is left

In the kick bench each kick's baseline is the 1 ns before it, so a response that is still dying away from the previous kick 3 ns earlier counts in the next one's late window. The kick on vbm is still 1.5 mV off at out_cm when the kick on vbb arrives, and that sets the vbb ratio (0.20 at ss_cold). The mixer IF kick's ratio (0.288 at ss_cold) is set the same way by the ringing after the kick on the mixer's RF inputs, which the lower tail resistance of the RF pair passes more strongly (design note on the mixer stack).

Two further tries made the figure worse and were not kept: 2 pF of MIM from vbm to ground (1.48 at ss_cold, because vbm then took nanoseconds to follow the line after a kick on lnab) and 1 pF across the shift resistor (0.54 at ss_hot, and the run at ss_cold stopped on a step).
