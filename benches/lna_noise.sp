lna_noise: LNA core and coils alone, noise figure at 61 GHz with pads, bumps and the mixer as load
.include circuits/coil.sp
.include circuits/lna.sp
.include circuits/mixer.sp
.include circuits/bias.sp
.include circuits/comparator.sp

.param lgnd=250p lsupply=250p lbump=60p cpad=40f iref_dc=100u

.subckt lna_alone rfp rfn lop lon lnap lnan iref trim3 trim2 trim1 trim0 cmp vcc vddl chipgnd

* LNA AND ITS LOAD
* The line, shunts and mixer are the receiver's, so the LNA drives the load it has there.
* The mixer's IF nodes keep only its own load resistors, which the LNA output does not see.
xlna rfp rfn lnap lnan lnab rep tail1 sense1 enh vcc chipgnd lna
xlinep lnap mixrfp chipgnd line l=30p c=12f
xlinen lnan mixrfn chipgnd line l=30p c=12f
xshuntp mixrfp chipgnd chipgnd rppd w=4u l=7.45u
xshuntn mixrfn chipgnd chipgnd rppd w=4u l=7.45u
xmixer mixrfp mixrfn lop lon mixifp mixifn vbm enh vcc chipgnd mixer

* BIAS AND TRIM AS IN THE RECEIVER
xbias iref trim3 trim2 trim1 trim0 lnab rep vbm vbb ready vddl enh sbh enq sbq vcc vddl chipgnd bias
xcomparator sense1 rep cmp enq sbq vcc vddl chipgnd comparator

* SUPPLY DECOUPLING AS IN THE RECEIVER
xdecouple vcc chipgnd cap_cmim w=30u l=30u m=24
xdamped vcc damp cap_cmim w=30u l=30u m=24
xdamp damp chipgnd chipgnd rppd w=20u l=0.5u
.ends lna_alone

* The instance name matches the receiver's, so the shared operating-point search
* reaches the comparator.
xdut rfp rfn lop lon lnap lnan iref trim3 trim2 trim1 trim0 cmp vcc vddl chipgnd lna_alone

* BONDS, BUMPS AND PADS
lgnd chipgnd 0 {lgnd}
lsupply vsupply vcc {lsupply}
rvddl vddl_supply vddl 1
xbump_rfp rfp_board rfp coil l={lbump}
xbump_rfn rfn_board rfn coil l={lbump}
xbump_lop lop_board lop coil l={lbump}
xbump_lon lon_board lon coil l={lbump}
cpad_rfp rfp chipgnd {cpad}
cpad_rfn rfn chipgnd {cpad}
cpad_lop lop chipgnd {cpad}
cpad_lon lon chipgnd {cpad}

* REFERENCE CURRENT
ireference iref_gate chipgnd {iref_dc}
xiref_ref iref_gate iref_gate vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=4.8e-12 ad=4.8e-12 ps=28u pd=28u
xiref_out iref_drain iref_gate vcc vcc sg13_hv_pmos w=20u l=2u ng=4 as=4.8e-12 ad=4.8e-12 ps=28u pd=28u
viref iref_drain iref 0
rleak_iref iref vcc 100meg
cleak_iref iref vcc 0.5p

* LOGIC BUFFERS
xbuf_trim3 trim3 trim3_in vddl chipgnd sg13g2_buf_1
xbuf_trim2 trim2 trim2_in vddl chipgnd sg13g2_buf_1
xbuf_trim1 trim1 trim1_in vddl chipgnd sg13g2_buf_1
xbuf_trim0 trim0 trim0_in vddl chipgnd sg13g2_buf_1
xbuf_cmp cmp_out cmp vddl chipgnd sg13g2_buf_1

.include benches/opsearch.sp
.include benches/steady.sp

* The standby level shifter is a latch, and gmin stepping at ss_hot found no
* operating point from the middle of its two states. The hints start it
* enabled, as enable holds it.
.nodeset v(xdut.xbias.xshift.a)=0 v(xdut.xbias.xshift.b)={vdd} v(xdut.xbias.xorder.ramp)=0

* SOURCE AT 290 K
vsource source_p source_n dc 0 ac 1
rsource_p source_p rfp_board 50 temp=16.85
rsource_n source_n rfn_board 50 temp=16.85
rfloat_p source_p 0 1g noisy=0
rfloat_n source_n 0 1g noisy=0

.control
echo "setup: frequency 61e9"
noise v(lnap, lnan) vsource lin 3 60e9 62e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
