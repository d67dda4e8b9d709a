.include circuits/coil.sp
.include circuits/lna.sp

.subckt cloak_rx rfp rfn lop lon ifp ifn iref trim3 trim2 trim1 trim0 cmp ready enable vcc vddl gnd

* SIGNAL PATH
xlna rfp rfn lnap lnan lnab rep tail1 sense1 enh vcc gnd lna
xlinep lnap mixrfp gnd line l=30p c=12f
xlinen lnan mixrfn gnd line l=30p c=12f
xshuntp mixrfp gnd gnd rppd w=4u l=7.45u     ; 500 ohm, sets the loaded Q at the mixer input
xshuntn mixrfn gnd gnd rppd w=4u l=7.45u
xmixer mixrfp mixrfn lop lon mixifp mixifn vbm enh vcc gnd mixer
xifbuf mixifp mixifn ifp ifn vbb enh vcc gnd ifbuf

* BIAS AND TRIM
xbias iref trim3 trim2 trim1 trim0 lnab rep vbm vbb ready enable enh sbh enq sbq vcc vddl gnd bias
xcomparator sense1 rep cmp enq sbq vcc vddl gnd comparator

* SUPPLY DECOUPLING
* The 250 pH bonds on vcc and ground resonate with the decoupling near 1 GHz.
* Half of the decoupling sits behind 3 ohm of rppd so that this resonance is damped.
xdecouple vcc gnd cap_cmim w=30u l=30u m=24
xdamped vcc damp cap_cmim w=30u l=30u m=24
xdamp damp gnd gnd rppd w=20u l=0.5u
.ends cloak_rx
