model mixer: mixer conversion gain at 57, 59, 61, 63 and 66 GHz and at the image of 61 GHz from a 100 ohm source, into the IF buffer
.include benches/blocks/rig.sp

* RF SOURCE
* 50 ohm a side at the node where the LNA meets the line. The RF steps through
* the five band frequencies in 0.9 ns segments with its phase running on, and
* the LO follows 5 GHz below it. Each segment settles for 0.3 ns and is then
* measured over three IF periods. A sixth segment puts the RF at 51 GHz, the
* image of 61 GHz, with the LO at 56 GHz, 5 GHz above it.
.param prf_dbm=-30 plo_dbm=0 segment=0.9n pace_hz=200G
.param emf_rf={sqrt(800m*pow(10,prf_dbm/10))} emf_lo={sqrt(800m*pow(10,plo_dbm/10))}
.func rf_phase(t) {t < segment ? 57e9*t : t < 2*segment ? 57e9*segment + 59e9*(t-segment) : t < 3*segment ? 116e9*segment + 61e9*(t-2*segment) : t < 4*segment ? 177e9*segment + 63e9*(t-3*segment) : t < 5*segment ? 240e9*segment + 66e9*(t-4*segment) : 306e9*segment + 51e9*(t-5*segment)}
.func lo_offset(t) {t < 5*segment ? -5e9*t : 5e9*(t-10*segment)}
brf_p rf_source_p 0 v = {emf_rf/2} * sin(2*pi*rf_phase(time))
brf_n rf_source_n 0 v = {-emf_rf/2} * sin(2*pi*rf_phase(time))
rsource_p rf_source_p lnap 50
rsource_n rf_source_n lnan 50

* LINE, MIXER AND BUFFER, AS IN THE IP
xlinep lnap mixrfp chipgnd line l=30p c=12f
xlinen lnan mixrfn chipgnd line l=30p c=12f
xshuntp mixrfp chipgnd chipgnd rppd w=4u l=7.45u
xshuntn mixrfn chipgnd chipgnd rppd w=4u l=7.45u
xmixer mixrfp mixrfn lop lon mixifp mixifn vbm vcc vcc chipgnd mixer
xifbuf mixifp mixifn ifp ifn vbb vcc vcc chipgnd ifbuf

* LO THROUGH BUMPS AND PADS
blo_p lo_source_p 0 v = {emf_lo/2} * sin(2*pi*(rf_phase(time) + lo_offset(time)))
blo_n lo_source_n 0 v = {-emf_lo/2} * sin(2*pi*(rf_phase(time) + lo_offset(time)))
rlo_p lo_source_p lop_board 50
rlo_n lo_source_n lon_board 50
xbump_lop lop_board lop coil l={lbump}
xbump_lon lon_board lon coil l={lbump}
cpad_lop lop chipgnd {cpad}
cpad_lon lon chipgnd {cpad}

* STEP
* As in the chain bench, vpace holds the step near 0.07/pace_hz. 200 GHz in
* place of the chain's 280 GHz saves a third of the points.
vpace pace 0 sin(0 1 {pace_hz})
cpace pace 0 1p

.save v(mixrfp) v(mixrfn) v(mixifp) v(mixifn) v(ifp_load) v(ifn_load)
.tran 1p 5.4n 0 1p

.control
run
wrdata mixer.dat v(mixrfp) v(mixrfn) v(mixifp) v(mixifn) v(ifp_load) v(ifn_load)
rusage time
.endc
.end
