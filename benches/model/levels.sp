model levels: LNA, mixer and IF buffer in the receiver at 61 GHz, input from -40 to -13 dBm in steps
.include benches/fixture.sp
.include benches/opsearch.sp

vsupply_source vsupply 0 {vdd}
vvddl_source vddl_supply 0 {vddl}
venable_source bias_enable chipgnd {vddl}

* TONES
* vac_p and vac_n give the LNA's small-signal gain, against which the other
* blocks' points are referred to the input. The transient's own LNA gain is
* 0.6 dB lower at tt, because gear integration damps 61 GHz at this step.
* tones is 0 during the search over operating points and 1 after it. The RF
* steps through seven levels in 0.9 ns segments, each 0.3 ns to settle and a
* window of three IF periods.
.param tones=0 plo_dbm=0 segment=0.9n
.param emf_lo={sqrt(800m*pow(10,plo_dbm/10))}
.func emf(dbm) {sqrt(800m*pow(10,dbm/10))}
.func level(t) {t < segment ? -40 : t < 2*segment ? -28 : t < 3*segment ? -25 : t < 4*segment ? -22 : t < 5*segment ? -19 : t < 6*segment ? -16 : -13}
brf_p rf_source_p 0 v = {tones/2} * emf(level(time)) * sin(2*pi*61e9*time)
brf_n rf_source_n 0 v = {-tones/2} * emf(level(time)) * sin(2*pi*61e9*time)
vac_p rf_source_p rf_series_p dc 0 ac 0.5
vac_n rf_source_n rf_series_n dc 0 ac -0.5
rrf_p rf_series_p rfp_board 50
rrf_n rf_series_n rfn_board 50
vlo_p lo_source_p 0 sin(0 {tones*emf_lo/2} 56e9)
vlo_n lo_source_n 0 sin(0 {-tones*emf_lo/2} 56e9)
rlo_p lo_source_p lop_board 50
rlo_n lo_source_n lon_board 50

.control
ac lin 1 61e9 61e9
let lna_ac = db(v(xdut.mixrfp) - v(xdut.mixrfn)) + 6.0206
echo "setup: lna_ac_db $&lna_ac"
destroy all
alterparam tones = 1
reset
save v(xdut.mixrfp) v(xdut.mixrfn) v(xdut.mixifp) v(xdut.mixifn) v(ifp_load) v(ifn_load)
tran 1p 6.3n 0 1p
wrdata levels.dat v(xdut.mixrfp) v(xdut.mixrfn) v(xdut.mixifp) v(xdut.mixifn) v(ifp_load) v(ifn_load)
echo "setup: levels -40 -28 -25 -22 -19 -16 -13"
echo "setup: segment 0.9e-9"
rusage time
.endc
.end
