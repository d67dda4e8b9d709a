.subckt ifbuf inp inn outp outn vbb vcc gnd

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
xqfp vcc bfp efp gnd npn13G2 Nx=10
xqfn vcc bfn efn gnd npn13G2 Nx=10
cwefp efp gnd 3f
cwefn efn gnd 3f

* CURRENT SINKS
xqsp efp bsp esp gnd npn13G2 Nx=4
xqsn efn bsn esn gnd npn13G2 Nx=4
xrbsp vbb bsp gnd rppd w=0.5u l=1.8u
xrbsn vbb bsn gnd rppd w=0.5u l=1.8u
xresp esp gnd gnd rppd w=10u l=1.8u
xresn esn gnd gnd rppd w=10u l=1.8u

* OUTPUT COUPLING
* 10 pF a side, split in two because one cmim cell stops at 8 pF. Less
* capacitance raises the negative base resistance at low GHz.
xcop1 efp outp cap_cmim w=58u l=58u
xcop2 efp outp cap_cmim w=58u l=58u
xcon1 efn outn cap_cmim w=58u l=58u
xcon2 efn outn cap_cmim w=58u l=58u
.ends ifbuf
