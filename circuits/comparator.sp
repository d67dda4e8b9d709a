.subckt comparator tail rep cmp enq sbq vcc vddl gnd

* INPUT FILTERS
* The tail node carries 61 GHz and its harmonics. Both inputs get the same RC so
* that their delays match.
xrft tail tailf gnd rppd w=1u l=3.8u
xcft tailf gnd cap_cmim w=7u l=7u
xrfr rep repf gnd rppd w=1u l=3.8u
xcfr repf gnd cap_cmim w=7u l=7u

* BIAS
* About 40 uA in the reference and L=1u mirrors, so that the tails are up within a
* few ns of the supply. A slow tail drags rep through the pair's gates while it moves.
xmref pb pb vcc vcc sg13_hv_pmos w=4u l=1u as=1.2e-12 ad=1.2e-12 ps=8.6u pd=8.6u
xrref pb refsw gnd rppd w=0.5u l=13.5u b=4

* STANDBY
* The reference opens and pb rises to vcc, which turns every stage off. o1 is
* then undriven, so it is clamped and the vddl stage stays off too.
xmref_off refsw enq gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 as=4.8e-12 ad=4.8e-12 ps=30u pd=30u
xmpb_off pb enq vcc vcc sg13_hv_pmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xmo1_off o1 sbq gnd gnd sg13_hv_nmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

* PREAMP
* Thin-oxide pair, 40 um2 each, whose gates never see more than the 0.4 V tail drop.
xmt1 cs1 pb vcc vcc sg13_hv_pmos w=9.6u l=1u ng=4 as=2.3e-12 ad=2.3e-12 ps=14u pd=14u
xm1 d1 tailf cs1 cs1 sg13_lv_pmos w=40u l=1u ng=8 as=9.6e-12 ad=9.6e-12 ps=50u pd=50u
xm2 d2 repf cs1 cs1 sg13_lv_pmos w=40u l=1u ng=8 as=9.6e-12 ad=9.6e-12 ps=50u pd=50u
xr1 d1 gnd gnd rppd w=2u l=60u
xr2 d2 gnd gnd rppd w=2u l=60u

* HYSTERESIS
* A fraction of a microamp is steered into the preamp output that holds the present
* decision. The switches are thick-oxide because their common source sits near vcc
* until they conduct.
xmh hs pb vcc vcc sg13_hv_pmos w=0.5u l=8u as=0.2e-12 ad=0.2e-12 ps=1.8u pd=1.8u
xsh1 d2 cmpb hs vcc sg13_hv_pmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xsh2 d1 cmpo hs vcc sg13_hv_pmos w=1u l=0.5u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

* SECOND STAGE
* 96 uA into a wide mirror, for a decision within the seven clocks that the search
* leaves after a code change (benches/blocks/cmp_trips.sp)
xmt2 cs2 pb vcc vcc sg13_hv_pmos w=9.6u l=1u ng=4 as=2.3e-12 ad=2.3e-12 ps=14u pd=14u
xm5 g1 d1 cs2 cs2 sg13_lv_pmos w=8u l=0.5u ng=2 as=1.0e-12 ad=1.0e-12 ps=6u pd=6u
xm6 o1 d2 cs2 cs2 sg13_lv_pmos w=8u l=0.5u ng=2 as=1.0e-12 ad=1.0e-12 ps=6u pd=6u
xm7 g1 g1 gnd gnd sg13_lv_nmos w=8u l=0.5u ng=2 as=1.0e-12 ad=1.0e-12 ps=6u pd=6u
xm8 o1 g1 gnd gnd sg13_lv_nmos w=8u l=0.5u ng=2 as=1.0e-12 ad=1.0e-12 ps=6u pd=6u

* GAIN STAGE ON VDDL
xm9 o2 o1 gnd gnd sg13_lv_nmos w=4u l=0.5u as=0.7e-12 ad=0.7e-12 ps=4u pd=4u
xrload vddl o2 gnd rppd w=0.5u l=42u

* OUTPUT
xip1 a o2 vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xin1 a o2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
xip2 cmpo a vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xin2 cmpo a gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
xip3 cmpb cmpo vddl vddl sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u
xin3 cmpb cmpo gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u
xip4 cmp a vddl vddl sg13_lv_pmos w=2u l=0.13u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
xin4 cmp a gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u

.ends comparator
