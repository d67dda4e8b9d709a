# IF followers in standby

In standby the IF sinks' gate line vbb is clamped to ground, so the sinks carry nothing, and the mixer loads pull both follower bases up to vcc. The first cut left the follower emitters with no path of their own. Each emitter then kept charging its 10 pF output capacitor, and the load behind it, through its own base-emitter junction. That current falls only as C VT / t, because each step the emitter takes towards the base costs a factor e in current.

The first standby bench (a supply ramp with enable low, the IP's vcc current averaged from 30 to 40 ns) gave 400 uA at tt, of which 375 uA was the cascode divider, whose switch was not yet drawn, and about 25 uA these two followers. The current at 20 ns was 452 uA and still falling at 40 ns, about 17 uA a side, which is close to 10 pF times 26 mV over 30 ns. It would take some 100 ns to fall under 10 uA with nothing else on vcc.

## Fix

A thick-oxide PMOS on each emitter (xmpup, xmpun, w=20u l=0.5u), gated by enh, takes the emitter to vcc in standby, where the base already is, so each follower sits at zero VBE. Its 0.37 kohm charges the output capacitor with a time constant near 4 ns. Enabled, its gate is at vcc, and its drain adds about 20 fF to an output node that already carries the sink's 120 um drain.

With the pull-ups, and the divider still unswitched, the same bench gave 375.4 uA at tt, which is the divider alone. The bench's window was moved to 60 to 70 ns so that the output capacitors have charged after the ramp. Figures are from `signoff sim signoff/cloak.toml standby --corner tt --samples 0 -j 1` (schematic, LNA core extracted).
