.subckt lna_core in1p in1n e1p e1n tail1 sense1 d1p d1n e2p e2n tail2 d2p d2n outp outn bias rep enh vcc gnd

* STAGE 1 PAIR
* Nx=5 at 2.5 mA and Nx=6 at 3.0 mA keep both stages at 0.5 mA per Nx, where fT is
* 243 GHz against a peak of 345 GHz near 2.5 mA per Nx (device tables in doc/devices, tt)
xq1p c1p b1p e1p gnd npn13G2 Nx=5
xq1n c1n b1n e1n gnd npn13G2 Nx=5
xq3p d1p cas1 c1p gnd npn13G2 Nx=5
xq3n d1n cas1 c1n gnd npn13G2 Nx=5

* STAGE 2 PAIR
xq2p c2p b2p e2p gnd npn13G2 Nx=6
xq2n c2n b2n e2n gnd npn13G2 Nx=6
xq4p d2p cas2 c2p gnd npn13G2 Nx=6
xq4n d2n cas2 c2n gnd npn13G2 Nx=6

* INPUT COUPLING AND BASE BIAS
xcin1p in1p b1p cap_cmim w=14.1u l=14.1u
xcin1n in1n b1n cap_cmim w=14.1u l=14.1u
* Base resistors are series strings of one 230 ohm unit, 6 for stage 1 and 5 for stage 2, so that
* base current times resistance is the same in both stages at equal current density. The
* strings and the base capacitance set how fast the tails follow a kick on the bias line,
* and at 333 ohm a unit that kick still showed 0.30 of its first ns after 2 ns at ff_cold.
xrb1p1 bias rb1p1 gnd rppd w=2u l=1.54u
xrb1p2 rb1p1 rb1p2 gnd rppd w=2u l=1.54u
xrb1p3 rb1p2 rb1p3 gnd rppd w=2u l=1.54u
xrb1p4 rb1p3 rb1p4 gnd rppd w=2u l=1.54u
xrb1p5 rb1p4 rb1p5 gnd rppd w=2u l=1.54u
xrb1p6 rb1p5 b1p gnd rppd w=2u l=1.54u
xrb1n1 bias rb1n1 gnd rppd w=2u l=1.54u
xrb1n2 rb1n1 rb1n2 gnd rppd w=2u l=1.54u
xrb1n3 rb1n2 rb1n3 gnd rppd w=2u l=1.54u
xrb1n4 rb1n3 rb1n4 gnd rppd w=2u l=1.54u
xrb1n5 rb1n4 rb1n5 gnd rppd w=2u l=1.54u
xrb1n6 rb1n5 b1n gnd rppd w=2u l=1.54u
xrb2p1 bias rb2p1 gnd rppd w=2u l=1.54u
xrb2p2 rb2p1 rb2p2 gnd rppd w=2u l=1.54u
xrb2p3 rb2p2 rb2p3 gnd rppd w=2u l=1.54u
xrb2p4 rb2p3 rb2p4 gnd rppd w=2u l=1.54u
xrb2p5 rb2p4 b2p gnd rppd w=2u l=1.54u
xrb2n1 bias rb2n1 gnd rppd w=2u l=1.54u
xrb2n2 rb2n1 rb2n2 gnd rppd w=2u l=1.54u
xrb2n3 rb2n2 rb2n3 gnd rppd w=2u l=1.54u
xrb2n4 rb2n3 rb2n4 gnd rppd w=2u l=1.54u
xrb2n5 rb2n4 b2n gnd rppd w=2u l=1.54u

* TAIL RESISTORS
* One 350 ohm unit (w=4u l=5.13u), 5 in parallel for stage 1 (70 ohm) and 6 for stage 2 (58.3 ohm)
xrt1a tail1 gnd gnd rppd w=4u l=5.13u
xrt1b tail1 gnd gnd rppd w=4u l=5.13u
xrt1c tail1 gnd gnd rppd w=4u l=5.13u
xrt1d tail1 gnd gnd rppd w=4u l=5.13u
xrt1e tail1 gnd gnd rppd w=4u l=5.13u
xrt2a tail2 gnd gnd rppd w=4u l=5.13u
xrt2b tail2 gnd gnd rppd w=4u l=5.13u
xrt2c tail2 gnd gnd rppd w=4u l=5.13u
xrt2d tail2 gnd gnd rppd w=4u l=5.13u
xrt2e tail2 gnd gnd rppd w=4u l=5.13u
xrt2f tail2 gnd gnd rppd w=4u l=5.13u

* STAGE-1 TAIL SENSE
* An equal tap from each stage-1 unit's own head to sense1. The comparator draws no
* current, so sense1 is the mean of the units' tops and misses the drop in the force
* wiring that brings the coils' current to tail1. At 165 ohm a tap they add 33 ohm to
* the comparator's 1 kohm input filter.
xrs1a tail1 sense1 gnd rppd w=2u l=1u
xrs1b tail1 sense1 gnd rppd w=2u l=1u
xrs1c tail1 sense1 gnd rppd w=2u l=1u
xrs1d tail1 sense1 gnd rppd w=2u l=1u
xrs1e tail1 sense1 gnd rppd w=2u l=1u

* REPLICA OF STAGE-1 TAIL
* Ten units in series give 50 times the stage-1 tail. The 13 parallel units at the bottom add
* 1/13 of a unit, which puts the replica 0.77% high (half a DAC step).
xrr01 rep rr01 gnd rppd w=4u l=5.13u
xrr02 rr01 rr02 gnd rppd w=4u l=5.13u
xrr03 rr02 rr03 gnd rppd w=4u l=5.13u
xrr04 rr03 rr04 gnd rppd w=4u l=5.13u
xrr05 rr04 rr05 gnd rppd w=4u l=5.13u
xrr06 rr05 rr06 gnd rppd w=4u l=5.13u
xrr07 rr06 rr07 gnd rppd w=4u l=5.13u
xrr08 rr07 rr08 gnd rppd w=4u l=5.13u
xrr09 rr08 rr09 gnd rppd w=4u l=5.13u
xrr10 rr09 rr10 gnd rppd w=4u l=5.13u
xrr11 rr10 gnd gnd rppd w=4u l=5.13u
xrr12 rr10 gnd gnd rppd w=4u l=5.13u
xrr13 rr10 gnd gnd rppd w=4u l=5.13u
xrr14 rr10 gnd gnd rppd w=4u l=5.13u
xrr15 rr10 gnd gnd rppd w=4u l=5.13u
xrr16 rr10 gnd gnd rppd w=4u l=5.13u
xrr17 rr10 gnd gnd rppd w=4u l=5.13u
xrr18 rr10 gnd gnd rppd w=4u l=5.13u
xrr19 rr10 gnd gnd rppd w=4u l=5.13u
xrr20 rr10 gnd gnd rppd w=4u l=5.13u
xrr21 rr10 gnd gnd rppd w=4u l=5.13u
xrr22 rr10 gnd gnd rppd w=4u l=5.13u
xrr23 rr10 gnd gnd rppd w=4u l=5.13u

* CASCODE BASE BIAS
* Divider of 333 ohm units, one above and 19 below, holds the cascode bases at 0.95 vcc so
* that both VCE follow the rail. In standby enh is low, the switch at the bottom opens and
* the divider floats up to vcc.
xrc01 vcc vcas gnd rppd w=2u l=2.31u
xrc02 vcas rc02 gnd rppd w=2u l=2.31u
xrc03 rc02 rc03 gnd rppd w=2u l=2.31u
xrc04 rc03 rc04 gnd rppd w=2u l=2.31u
xrc05 rc04 rc05 gnd rppd w=2u l=2.31u
xrc06 rc05 rc06 gnd rppd w=2u l=2.31u
xrc07 rc06 rc07 gnd rppd w=2u l=2.31u
xrc08 rc07 rc08 gnd rppd w=2u l=2.31u
xrc09 rc08 rc09 gnd rppd w=2u l=2.31u
xrc10 rc09 rc10 gnd rppd w=2u l=2.31u
xrc11 rc10 rc11 gnd rppd w=2u l=2.31u
xrc12 rc11 rc12 gnd rppd w=2u l=2.31u
xrc13 rc12 rc13 gnd rppd w=2u l=2.31u
xrc14 rc13 rc14 gnd rppd w=2u l=2.31u
xrc15 rc14 rc15 gnd rppd w=2u l=2.31u
xrc16 rc15 rc16 gnd rppd w=2u l=2.31u
xrc17 rc16 rc17 gnd rppd w=2u l=2.31u
xrc18 rc17 rc18 gnd rppd w=2u l=2.31u
xrc19 rc18 rc19 gnd rppd w=2u l=2.31u
xrc20 rc19 rc20 gnd rppd w=2u l=2.31u
* At w=20u the switch is 94 ohm on at tt and 131 ohm at ss_hot against 6.3 kohm below the
* tap, which lifts the tap by 2 mV. At w=10u it was 271 ohm at ss_hot.
xmdiv rc20 enh gnd gnd sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8e-12 ad=3.8e-12 ps=41.36u pd=20.76u
xrcas1 vcas cas1 gnd rppd w=2u l=2.31u
xrcas2 vcas cas2 gnd rppd w=2u l=2.31u
xccas1 cas1 gnd cap_cmim w=25.8u l=25.8u
xccas2 cas2 gnd cap_cmim w=25.8u l=25.8u

* LOAD SHUNTS
* 250 and 160 ohm across the load coils hold both tanks at a loaded Q near 2. The LNA
* gives up gain that the mixer could not handle, and the band is flatter.
xrp1p d1p vcc gnd rppd w=8u l=7.45u
xrp1n d1n vcc gnd rppd w=8u l=7.45u
xrp2p d2p vcc gnd rppd w=8u l=4.67u
xrp2n d2n vcc gnd rppd w=8u l=4.67u

* INTERSTAGE AND OUTPUT COUPLING
xcis1p d1p b2p cap_cmim w=16.3u l=16.3u
xcis1n d1n b2n cap_cmim w=16.3u l=16.3u
xcoutp d2p outp cap_cmim w=14.1u l=14.1u
xcoutn d2n outn cap_cmim w=14.1u l=14.1u

* SUPPLY DECOUPLING
* The 3 ohm in series damps the supply bond against this capacitor, which
* otherwise holds common-mode K near 1 with the 250 pH ground bond.
xcvcc vcc vdamp cap_cmim w=36.5u l=36.5u
xrvcc vdamp gnd gnd rsil w=10u l=3u

.ends lna_core
