.subckt level_shift in outh outl vcc vddl gnd

* INPUT INVERTER ON VDDL
xip inb in vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xin inb in gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u

* LATCH
* The pull-downs see only vddl on their gates, 1.08 V at ss, so they are about
* 80 times the cross-coupled PMOS in W/L.
xn1 a in gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2 as=2.4e-12 ad=2.4e-12 ps=14u pd=14u
xn2 b inb gnd gnd sg13_hv_nmos w=10u l=0.5u ng=2 as=2.4e-12 ad=2.4e-12 ps=14u pd=14u
xp1 a b vcc vcc sg13_hv_pmos w=0.5u l=2u as=0.2e-12 ad=0.2e-12 ps=1.8u pd=1.8u
xp2 b a vcc vcc sg13_hv_pmos w=0.5u l=2u as=0.2e-12 ad=0.2e-12 ps=1.8u pd=1.8u
* With vddl absent neither pull-down conducts, and this always-on PMOS takes the
* latch to outl high. It is twice the latch PMOS, so that it wins the latch's
* race as vcc ramps. Enabled, it draws about 25 uA through xn1.
xpk a gnd vcc vcc sg13_hv_pmos w=1u l=2u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

* OUTPUT BUFFERS ON VCC
xpo outh a vcc vcc sg13_hv_pmos w=4u l=0.5u as=1.0e-12 ad=1.0e-12 ps=6u pd=6u
xno outh a gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xpl outl outh vcc vcc sg13_hv_pmos w=4u l=0.5u as=1.0e-12 ad=1.0e-12 ps=6u pd=6u
xnl outl outh gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
.ends level_shift

.subckt standby_order en enh sbh enq sbq vcc gnd

* DELAYED COPY
* late follows a fall of en about 10 ns later through the RC, and a rise at
* once through xnr, so power-up and a wake are not held back.
xpd1 enb en vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xnd1 enb en gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
xrd enb ramp gnd rppd w=0.5u l=60u
xcd ramp gnd cap_cmim w=15u l=15u
xnr ramp en gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xpd2 late ramp vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xnd2 late ramp gnd gnd sg13_hv_nmos w=0.5u l=0.5u as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u

* STRUCTURE LINES
* enh is high while either copy is, so the dividers and gate pull-ups lag on
* the way into standby.
xps1 sbmid en vcc vcc sg13_hv_pmos w=4u l=0.5u as=1.0e-12 ad=1.0e-12 ps=6u pd=6u
xps2 sbh late sbmid vcc sg13_hv_pmos w=4u l=0.5u as=1.0e-12 ad=1.0e-12 ps=6u pd=6u
xns1 sbh en gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xns2 sbh late gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xpe enh sbh vcc vcc sg13_hv_pmos w=8u l=0.5u ng=2 as=2.0e-12 ad=2.0e-12 ps=12u pd=12u
xne enh sbh gnd gnd sg13_hv_nmos w=4u l=0.5u as=1.0e-12 ad=1.0e-12 ps=6u pd=6u

* CURRENT LINES
* enq is high only while both copies are, so the currents stop before the
* dividers open, and start a gate delay after them at a wake.
xpq1 sbq en vcc vcc sg13_hv_pmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xpq2 sbq late vcc vcc sg13_hv_pmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xnq1 sbq en nqmid gnd sg13_hv_nmos w=4u l=0.5u as=1.0e-12 ad=1.0e-12 ps=6u pd=6u
xnq2 nqmid late gnd gnd sg13_hv_nmos w=4u l=0.5u as=1.0e-12 ad=1.0e-12 ps=6u pd=6u
xpf enq sbq vcc vcc sg13_hv_pmos w=8u l=0.5u ng=2 as=2.0e-12 ad=2.0e-12 ps=12u pd=12u
xnf enq sbq gnd gnd sg13_hv_nmos w=4u l=0.5u as=1.0e-12 ad=1.0e-12 ps=6u pd=6u
.ends standby_order

.subckt bias iref trim3 trim2 trim1 trim0 lnab rep vbm vbb ready enable enh sbh enq sbq vcc vddl gnd

* STANDBY LINES
* enh and enq are vcc while enabled, and sbh and sbq their complements. Every
* path across vcc opens in standby, and every line that feeds an HBT base is
* clamped to ground. The enq pair switches the currents and the enh pair the
* dividers and the gate pull-ups, so that no divider opens while a current
* still flows under it (design note on the order of the standby switches).
xshift enable enfast sbfast vcc vddl gnd level_shift
xorder enfast enh sbh enq sbq vcc gnd standby_order

* MASTER LEG
* Diode-connected, so the whole pin current crosses the replica. The slave's base
* current, about 0.03% of iref, is the only other load on the pin.
xqm iref iref rep gnd npn13G2 Nx=1

* SLAVE LEG
* xqc shares the slave's emitter at the slave's current density, so vmc copies the
* master base without loading it. An error in the mirror ratio moves vmc only by
* VT times its logarithm.
xqs vp iref es gnd npn13G2 Nx=1
xqc vmc vmc es gnd npn13G2 Nx=4
* xrs is shortened by the switch's 38 ohm at tt. The master still carries iref
* in standby, so the slave starts as soon as its emitter closes.
xrs es esw gnd rppd w=2u l=22.0u
xmes esw enq gnd gnd sg13_hv_nmos w=50u l=0.5u ng=10 as=9.6e-12 ad=9.6e-12 ps=70u pd=70u
xmvp vp enh vcc vcc sg13_hv_pmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
* PMOS at L=0.5u keep the gate load on vp small, so the mirrors start within the ramp
xmp0 vp vp vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 as=4.8e-12 ad=4.8e-12 ps=30u pd=30u
xmpn vn vp vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 as=4.8e-12 ad=4.8e-12 ps=30u pd=30u
xmnd vn vn gnd gnd sg13_hv_nmos w=5u l=1u ng=5 as=2.4e-12 ad=2.4e-12 ps=16u pd=16u

* LINE
* Qa runs at about six times the current density of Qb, so the line sits a PTAT step
* above vmc, close to the VBE step between the LNA pair and the master.
* xmpt is wide so that it stays saturated with 0.25 V across it at ss_cold.
xmpt top vp vcc vcc sg13_hv_pmos w=112u l=0.5u ng=16 as=27e-12 ad=27e-12 ps=150u pd=150u
xqa top top vmc gnd npn13G2 Nx=1
xrline top tb gnd rppd w=2u l=8.6u
xqb vcch tb lnab gnd npn13G2 Nx=6
xmsb lnab vn gnd gnd sg13_hv_nmos w=16u l=1u ng=8 as=7.7e-12 ad=7.7e-12 ps=40u pd=40u
* about 0.11 V below vcc, which keeps every follower under vce_max at ff and 85 C
xrcol vcc vcch gnd rppd w=8u l=6.4u
xmtop top sbq gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xmlnab lnab sbq gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u

* MIXER LINE
* xrshift drops 0.13 V of xmsm's 0.42 mA, so the RF pair's bases sit that much
* below a plain follower for the mixer's headroom at ss_cold. The current is
* large so that vbm stays near 0.3 kohm. At 83 uA through 1.3 kohm the pair's
* bases recovered too slowly from kicks on the mixer. xqm2 is Nx=10 so that its
* VBE step against the pair offsets the master's, and the mixer current moves
* by under 4% between ss_hot and ss_cold.
xqm2 vcch top vbme gnd npn13G2 Nx=10
xrshift vbme vbm gnd rppd w=4u l=4.3u
* 1 um fingers as in xmnd. With 2 um fingers the ratio fell from 3.3 at ss_hot to
* 2.7 at ss_cold.
xmsm vbm vn gnd gnd sg13_hv_nmos w=76u l=1u ng=76 as=14.7e-12 ad=14.4e-12 ps=108u pd=105u
xmvbm vbm sbq gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u

* IF SINK GATE
* xmnq and xmpq copy about four times the slave's current into a PMOS diode of
* their own, so that the reference runs near 0.65 mA without loading vp. Its four
* 2.5 um fingers against 48 in each sink give about 7.8 mA a side at tt. At a
* quarter of this current vbb took over 1 ns to settle after a kick.
xmnq vq vn gnd gnd sg13_hv_nmos w=21u l=1u ng=21 as=4.1e-12 ad=4.1e-12 ps=30u pd=30u
xmpq vq vq vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 as=4.8e-12 ad=4.8e-12 ps=30u pd=30u
xmpb vbb vq vcc vcc sg13_hv_pmos w=110u l=0.5u ng=22 as=22.4e-12 ad=20.9e-12 ps=129u pd=118u
xmnb vbb vbb gnd gnd sg13_hv_nmos w=10u l=0.5u ng=4 as=2.7e-12 ad=1.9e-12 ps=17u pd=12u
xmvq vq enh vcc vcc sg13_hv_pmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xmvbb vbb sbq gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u

* TRIM DAC
* Each bit steers its sink between the line resistor's far end (bit low) and the top
* of Qa (bit high), so Qa keeps a constant current. xmpush feeds seven LSBs into tb,
* which centres the line on code 1000.
xmpush tb vp vcc vcc sg13_hv_pmos w=28u l=0.5u ng=4 as=6.7e-12 ad=6.7e-12 ps=40u pd=40u
xmcasu top lnab nup gnd sg13_hv_nmos w=10u l=0.5u ng=2 as=2.4e-12 ad=2.4e-12 ps=14u pd=14u
xmcasd tb lnab ndn gnd sg13_hv_nmos w=10u l=0.5u ng=2 as=2.4e-12 ad=2.4e-12 ps=14u pd=14u

xmd0 s0 vn gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xmd1 s1 vn gnd gnd sg13_hv_nmos w=2u l=1u ng=2 as=0.96e-12 ad=0.96e-12 ps=6u pd=6u
xmd2 s2 vn gnd gnd sg13_hv_nmos w=4u l=1u ng=4 as=1.9e-12 ad=1.9e-12 ps=10u pd=10u
xmd3 s3 vn gnd gnd sg13_hv_nmos w=8u l=1u ng=8 as=3.8e-12 ad=3.8e-12 ps=20u pd=20u

xmu0 nup trim0 s0 gnd sg13_lv_nmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmu1 nup trim1 s1 gnd sg13_lv_nmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmu2 nup trim2 s2 gnd sg13_lv_nmos w=2u l=0.13u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xmu3 nup trim3 s3 gnd sg13_lv_nmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.7u pd=8.7u
xmn0 ndn trimb0 s0 gnd sg13_lv_nmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmn1 ndn trimb1 s1 gnd sg13_lv_nmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmn2 ndn trimb2 s2 gnd sg13_lv_nmos w=2u l=0.13u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xmn3 ndn trimb3 s3 gnd sg13_lv_nmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.7u pd=8.7u

* trim inverters
xip0 trimb0 trim0 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xin0 trimb0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
xip1 trimb1 trim1 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xin1 trimb1 trim1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
xip2 trimb2 trim2 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xin2 trimb2 trim2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
xip3 trimb3 trim3 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xin3 trimb3 trim3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u

* READY DETECTOR
* A copy of the slave current crosses xrsense from vcc, and whatever the stack of two
* diodes takes beyond it is compared with an eighth of that copy. The detector trips
* once vcc exceeds 2 VBE plus the copy times R, which follows the headroom of the line
* and the LNA stack. The stack current at the trip is small against the copy, so the
* 10% area draw of each npn13G2 moves the trip far less than when the whole stack
* current was mirrored and compared. Without iref, ready stays low.
* xrsense is shortened by its switch's 0.37 kohm at tt
xmsense vsense sbq vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 as=4.8e-12 ad=4.8e-12 ps=30u pd=30u
xrsense vsense nx gnd rppd w=1u l=35.6u b=1
xmnx nx sbq gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xmcs nx vn gnd gnd sg13_hv_nmos w=5u l=1u ng=5 as=2.4e-12 ad=2.4e-12 ps=16u pd=16u
xqd1 nx nx ny gnd npn13G2 Nx=1
xqd2 ny ny gnd gnd npn13G2 Nx=1
xmpr1 nr vp vcc vcc sg13_hv_pmos w=2.5u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u

* stack current to nr
* xqr works into a PMOS diode and the current reaches nr through MOS mirrors, so
* no HBT saturates when nr is pulled low. The cascode holds the collector of xqr
* near nx less a VGS, under vce_max at the fast corner.
xqr qrc ny gnd gnd npn13G2 Nx=1
xmcq nq nx qrc gnd sg13_hv_nmos w=10u l=0.5u ng=2 as=2.4e-12 ad=2.4e-12 ps=14u pd=14u
xmq0 nq nq vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 as=4.8e-12 ad=4.8e-12 ps=30u pd=30u
xmq1 nd nq vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 as=4.8e-12 ad=4.8e-12 ps=30u pd=30u
xmd nd nd gnd gnd sg13_hv_nmos w=5u l=1u ng=5 as=2.4e-12 ad=2.4e-12 ps=16u pd=16u
xmr nr nd gnd gnd sg13_hv_nmos w=5u l=1u ng=5 as=2.4e-12 ad=2.4e-12 ps=16u pd=16u
xmnr nr sbq gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

* hysteresis
* Once tripped, xmhw adds half of the reference on nr to its sink, so the falling
* trip lies 60 to 75 mV below the rising one.
xmhs hsn vn gnd gnd sg13_hv_nmos w=1u l=3.2u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmhw nr n2 hsn gnd sg13_hv_nmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

* level shift to vddl
xmpr2 n2 vp vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2 as=2.4e-12 ad=2.4e-12 ps=15u pd=15u
xmlv n2 nr gnd gnd sg13_hv_nmos w=2u l=0.5u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xrpd n2 gnd gnd rppd w=0.5u l=58u b=9
xmlo n3 n2 gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmpu n3 gnd vddl vddl sg13_lv_pmos w=0.3u l=2u as=0.1e-12 ad=0.1e-12 ps=1.3u pd=1.3u
xipr ready n3 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xinr ready n3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u

.ends bias
