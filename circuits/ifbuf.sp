.subckt ifbuf inp inn outp outn vbb enh vcc gnd

* BASE STOPPERS
* Above the follower's beta corner its base shows negative resistance against
* the capacitive part of its load, worst near 1 to 3 GHz at ff_cold behind the
* output capacitor and a few tens of ohms up to 110 GHz behind the pad. The
* 250 ohm stopper covers both. A larger stopper costs IF gain.
xrsp inp bfp gnd rppd w=1u l=0.71u
xrsn inn bfn gnd rppd w=1u l=0.71u

* FOLLOWERS
* Nx=10 because the model's emitter resistance (7.1 ohm times 4/Nx) adds to
* 1/gm in the output resistance that drives 50 ohm.
xqfp cf bfp efp gnd npn13G2 Nx=10
xqfn cf bfn efn gnd npn13G2 Nx=10

* COLLECTOR DROP
* The follower's base sits on the mixer load, so its VCE is the load drop plus a
* VBE plus the output swing, above vce_max at the 1 dB point. The two bars, about
* 30 ohm in parallel with their contacts, drop 0.40 V at tt and 0.44 V at ss_cold,
* and the MIM holds the node at IF. Both followers share it because their signal
* currents cancel there.
xrcfa vcc cf gnd rppd w=20u l=4.35u
xrcfb vcc cf gnd rppd w=20u l=4.35u
xccfa cf gnd cap_cmim w=58u l=58u
xccfb cf gnd cap_cmim w=58u l=58u
cwefp efp gnd 3f
cwefn efn gnd 3f

* CURRENT SINKS
* Thick-oxide NMOS, 7.2 to 8.5 mA a side over the corners. The follower's emitter
* needs only the sink's saturation voltage, where an npn sink needed a VBE and its
* emitter drop and saturated at ss_cold. The drain capacitance on the output costs
* IF gain and compression against an npn sink of the same current, so the sinks
* run about 1 mA above the npn sinks' current at tt. The gate resistors are small
* because at 1.1 kohm the gates lagged vbb after a kick.
xmsp efp gsp gnd gnd sg13_hv_nmos w=120u l=0.5u ng=48 as=23.6e-12 ad=22.8e-12 ps=144u pd=138u
xmsn efn gsn gnd gnd sg13_hv_nmos w=120u l=0.5u ng=48 as=23.6e-12 ad=22.8e-12 ps=144u pd=138u
xrgsp vbb gsp gnd rppd w=1u l=0.8u
xrgsn vbb gsn gnd rppd w=1u l=0.8u

* STANDBY PULL-UPS
* With the sinks off the followers would keep charging the output capacitors
* through their own VBE, a current that dies away only as 1/t, about 17 uA a
* side 30 ns into standby. The pull-ups take each emitter to vcc, where the
* base is, in a few ns.
xmpup efp enh vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 as=4.8e-12 ad=4.8e-12 ps=30u pd=30u
xmpun efn enh vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 as=4.8e-12 ad=4.8e-12 ps=30u pd=30u

* OUTPUT COUPLING
* 10 pF a side, split in two because one cmim cell stops at 8 pF. Less
* capacitance raises the negative base resistance at low GHz.
xcop1 efp outp cap_cmim w=58u l=58u
xcop2 efp outp cap_cmim w=58u l=58u
xcon1 efn outn cap_cmim w=58u l=58u
xcon2 efn outn cap_cmim w=58u l=58u
.ends ifbuf
