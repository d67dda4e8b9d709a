.subckt bias iref trim3 trim2 trim1 trim0 lnab rep vbm vbb ready vcc vddl gnd

* MASTER LEG
* The helper's emitter sits about 0.2 V below the master base, across xrdrop, to keep
* the pin low enough for a PMOS source at 2.375 V. Its collector hangs on vcch.
* xcdrop is 2.4 pF because the line current that crosses xrdrop follows vm and so
* closes a positive loop. Below 2.4 pF the master loop rings for tens of ns.
xqm iref vm rep gnd npn13G2 Nx=1
xqhelp vcch iref hlp gnd npn13G2 Nx=1
xrdrop vm hlp gnd rppd w=1u l=19u
xcdrop vm hlp cap_cmim w=40u l=40u
xrsink vm gnd gnd rppd w=1u l=84u
xrsink2 hlp gnd gnd rppd w=2u l=54u
xcpin iref gnd cap_cmim w=14u l=14u

* REFERENCE FROM A SLAVE LEG
xqs vp vm es gnd npn13G2 Nx=1
xrs es gnd gnd rppd w=1u l=53.6u
xmp0 vp vp vcc vcc sg13_hv_pmos w=10u l=1u ng=2 as=2.4e-12 ad=2.4e-12 ps=14u pd=14u
xmpn vn vp vcc vcc sg13_hv_pmos w=10u l=1u ng=2 as=2.4e-12 ad=2.4e-12 ps=14u pd=14u
xmnd vn vn gnd gnd sg13_hv_nmos w=5u l=1u ng=5 as=2.4e-12 ad=2.4e-12 ps=16u pd=16u

* LINE
* Qa runs at about six times the current density of Qb, so the line sits a PTAT step
* above the master base, close to the VBE step between the LNA pair and the master.
xmpt top vp vcc vcc sg13_hv_pmos w=50u l=1u ng=10 as=12e-12 ad=12e-12 ps=60u pd=60u
xqa top top vm gnd npn13G2 Nx=1
xrline top tb gnd rppd w=2u l=8.6u
xqb vcch tb lnab gnd npn13G2 Nx=6
xmsb lnab vn gnd gnd sg13_hv_nmos w=16u l=1u ng=8 as=7.7e-12 ad=7.7e-12 ps=40u pd=40u
xrcol vcc vcch gnd rppd w=4u l=15u

* MIXER AND BUFFER LINES
xqm2 vcch top vbm gnd npn13G2 Nx=1
xqm3 vcch top vbb gnd npn13G2 Nx=1
xmsm vbm vn gnd gnd sg13_hv_nmos w=18u l=1u ng=9 as=8.6e-12 ad=8.6e-12 ps=45u pd=45u
xmsv vbb vn gnd gnd sg13_hv_nmos w=18u l=1u ng=9 as=8.6e-12 ad=8.6e-12 ps=45u pd=45u

* TRIM DAC
* Each bit steers its sink between the line resistor's far end (bit low) and the top
* of Qa (bit high), so Qa keeps a constant current. xmpush feeds seven LSBs into tb,
* which centres the line on code 1000.
xmpush tb vp vcc vcc sg13_hv_pmos w=14u l=1u ng=2 as=3.4e-12 ad=3.4e-12 ps=18u pd=18u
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
* The stack current (vcc - 2 VBE) / R is compared with a copy of iref, so the trip
* follows the 2 VBE headroom of the line and ready stays low without iref.
xrhys vcc nh gnd rppd w=1u l=38.3u
xrsense nh nx gnd rppd w=0.5u l=49.6u b=4
xqd1 nx nx ny gnd npn13G2 Nx=1
xqd2 ny ny gnd gnd npn13G2 Nx=1
xqr nr ny gnd gnd npn13G2 Nx=1
xmpr1 nr vp vcc vcc sg13_hv_pmos w=2u l=1u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xmhys nh nr vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

* level shift to vddl
xmpr2 n2 vp vcc vcc sg13_hv_pmos w=2u l=1u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xmn2 n2 nr gnd gnd sg13_hv_nmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xrpd n2 gnd gnd rppd w=0.5u l=58u b=9
* Slow rise, fast fall. xcdly holds ready low for about 25 ns after the detector
* trips, until the master loop has settled from the pin overshoot of the vcc ramp.
xcdly n2 gnd cap_cmim w=10u l=10u
xmn3 n3 n2 gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmpu n3 gnd vddl vddl sg13_lv_pmos w=0.3u l=2u as=0.1e-12 ad=0.1e-12 ps=1.3u pd=1.3u
xipr ready n3 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xinr ready n3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u

.ends bias
