chain: whole receiver with its trim search, 61 GHz at -40 dBm into a 5 GHz IF
.include benches/fixture.sp
.include benches/powerup.sp

* TONES
* Both tones run from the start: ngspice holds one maximum step over the whole run.
.param prf_dbm=-40 plo_dbm=0 frf=61e9 flo=56e9 tstep=0.5p
.param emf_rf={sqrt(800m*pow(10, prf_dbm/10))} emf_lo={sqrt(800m*pow(10, plo_dbm/10))}
vrf_p rf_source_p 0 sin(0 {emf_rf/2} {frf})
vrf_n rf_source_n 0 sin(0 {-emf_rf/2} {frf})
rrf_p rf_source_p rfp_board 50
rrf_n rf_source_n rfn_board 50
vlo_p lo_source_p 0 sin(0 {emf_lo/2} {flo})
vlo_n lo_source_n 0 sin(0 {-emf_lo/2} {flo})
rlo_p lo_source_p lop_board 50
rlo_n lo_source_n lon_board 50

.save v(ifp_load) v(ifn_load) v(vsupply) i(vsupply_source) v(done) v(vddl)
.tran {tstep} 88n 0 {tstep}

.control
echo "setup: tone 61e9"
echo "setup: if_hz 5e9"
echo "setup: pin_dbm -40"
echo "setup: window_start 87e-9"
echo "setup: window_stop 88e-9"
echo "setup: settle 2e-9"
echo "setup: segment 0"
run
let psupply = -v(vsupply) * i(vsupply_source)
wrdata chain.dat v(ifp_load) v(ifn_load) psupply v(done) v(vddl)
.endc
.end
