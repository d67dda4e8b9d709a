# Chip ground in the block benches

ngspice renames every node called `gnd` to the global node 0 while it reads the deck, also inside subcircuits and on `.subckt` port lists. Every block uses `gnd` as its ground port, so in a bench whose chip ground sits behind the 250 pH bond the devices still return straight to board ground, and the bond carries nothing. Our first buffer bench failed its operating point with a singular matrix on the bond inductor, because both of its ends had become node 0. The transient fallback then returned wrong node voltages (vcc at 2.5008 V, the input 0.38 V off its source).

## Fix

`set no_auto_gnd` turns the renaming off. The sign-off configuration puts it into the `.spiceinit` of every run (`[spice] init`), and the fixture names chip ground `chipgnd` at the top level.
