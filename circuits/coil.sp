* Lumped coil: Q of 15 at 61 GHz
.subckt coil a b l=100p
l1 a mid {l}
r1 mid b {6.283185307*61e9*l/15}
.ends coil

* Line as one pi section with the loss of a coil of the same inductance
.subckt line a b gnd l=100p c=40f
c1 a gnd {c/2}
l1 a mid {l}
r1 mid b {6.283185307*61e9*l/15}
c2 b gnd {c/2}
.ends line
