chain: whole receiver with its trim search, 61 GHz at -40 dBm into a 5 GHz IF
.include benches/fixture.sp
.include benches/powerup.sp

* TONES
* The tones start once the search is done. Before that the run takes the coarse
* steps of the trim bench, and from then on the breakpoints of vpace hold every
* step to tstep or less, which a maximum step for the whole run would not allow.
.param prf_dbm=-40 plo_dbm=0 frf=61e9 flo=56e9 tstep=0.5p tone_on=92n
.param emf_rf={sqrt(800m*pow(10, prf_dbm/10))} emf_lo={sqrt(800m*pow(10, plo_dbm/10))}
vrf_p rf_source_p 0 sin(0 {emf_rf/2} {frf} {tone_on})
vrf_n rf_source_n 0 sin(0 {-emf_rf/2} {frf} {tone_on})
rrf_p rf_source_p rfp_board 50
rrf_n rf_source_n rfn_board 50
vlo_p lo_source_p 0 sin(0 {emf_lo/2} {flo} {tone_on})
vlo_n lo_source_n 0 sin(0 {-emf_lo/2} {flo} {tone_on})
rlo_p lo_source_p lop_board 50
rlo_n lo_source_n lon_board 50
vpace pace 0 pulse(0 1 {tone_on} {tstep} {tstep} 0 {2*tstep})
rpace pace 0 1k

.save v(ifp_load) v(ifn_load) v(vsupply) i(vsupply_source) v(done) v(vddl)
.tran 10p 95n 0 10p uic

.control
echo "setup: tone 61e9"
echo "setup: if_hz 5e9"
echo "setup: pin_dbm -40"
echo "setup: window_start 94e-9"
echo "setup: window_stop 95e-9"
echo "setup: settle 2e-9"
echo "setup: segment 0"
run
let psupply = -v(vsupply) * i(vsupply_source)
wrdata chain.dat v(ifp_load) v(ifn_load) psupply v(done) v(vddl)
rusage time
.endc
.end
