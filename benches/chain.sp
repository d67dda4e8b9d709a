chain: whole receiver with its trim search, 61 GHz at -40 dBm into a 5 GHz IF
.include benches/fixture.sp
.include benches/powerup.sp

* TONES
* The tones start once the search is done, so the search takes the coarse steps
* of the trim bench. From then on vpace, a sine across a bench capacitor, holds
* the step to about 0.07/pace_hz through its truncation error. Left to the circuit
* alone the step grows to 0.75 ps, where gear integration loses 0.7 dB of gain.
.param prf_dbm=-40 plo_dbm=0 frf=61e9 flo=56e9 tone_on=89n pace_hz=280G
.param emf_rf={sqrt(800m*pow(10,prf_dbm/10))} emf_lo={sqrt(800m*pow(10,plo_dbm/10))}
.csparam pin_value={prf_dbm}
vrf_p rf_source_p 0 sin(0 {emf_rf/2} {frf} {tone_on})
vrf_n rf_source_n 0 sin(0 {-emf_rf/2} {frf} {tone_on})
rrf_p rf_source_p rfp_board 50
rrf_n rf_source_n rfn_board 50
vlo_p lo_source_p 0 sin(0 {emf_lo/2} {flo} {tone_on})
vlo_n lo_source_n 0 sin(0 {-emf_lo/2} {flo} {tone_on})
rlo_p lo_source_p lop_board 50
rlo_n lo_source_n lon_board 50
vpace pace 0 sin(0 1 {pace_hz} {tone_on})
cpace pace 0 1p

.save v(ifp_load) v(ifn_load) v(vsupply) i(vsupply_source) v(done) v(vddl)
.param tmax=100p
.tran 10p 89.9n 0 {tmax} uic

.control
echo "setup: tone 61e9"
echo "setup: if_hz 5e9"
echo "setup: pin_dbm $&pin_value"
echo "setup: window_start 89.3e-9"
echo "setup: window_stop 89.9e-9"
echo "setup: settle 0.3e-9"
echo "setup: segment 0"
run
let psupply = -v(vsupply) * i(vsupply_source)
wrdata chain.dat v(ifp_load) v(ifn_load) psupply v(done) v(vddl)
rusage time
.endc
.end
