model chain: whole receiver at the code of the operating-point search, 61 GHz at -40 dBm into a 5 GHz IF
.include benches/fixture.sp

* SUPPLIES AND TRIM CODE
* code is the trim code as a number, held with no search in the loop
.param code=8
vsupply_source vsupply 0 {vdd}
vvddl_source vddl_supply 0 {vddl}
venable_source bias_enable chipgnd {vddl}
vtrim3 trim3_in chipgnd {floor(code/8)*vddl}
vtrim2 trim2_in chipgnd {(floor(code/4)-2*floor(code/8))*vddl}
vtrim1 trim1_in chipgnd {(floor(code/2)-2*floor(code/4))*vddl}
vtrim0 trim0_in chipgnd {(code-2*floor(code/2))*vddl}

* TONES
* The tones start from the operating point. The IF settles in 0.3 ns and is
* measured over three IF periods, with the step held by vpace as in the chain bench.
.param prf_dbm=-40 plo_dbm=0 frf=61e9 flo=56e9 pace_hz=280G
.param emf_rf={sqrt(800m*pow(10,prf_dbm/10))} emf_lo={sqrt(800m*pow(10,plo_dbm/10))}
vrf_p rf_source_p 0 sin(0 {emf_rf/2} {frf})
vrf_n rf_source_n 0 sin(0 {-emf_rf/2} {frf})
rrf_p rf_source_p rfp_board 50
rrf_n rf_source_n rfn_board 50
vlo_p lo_source_p 0 sin(0 {emf_lo/2} {flo})
vlo_n lo_source_n 0 sin(0 {-emf_lo/2} {flo})
rlo_p lo_source_p lop_board 50
rlo_n lo_source_n lon_board 50
vpace pace 0 sin(0 1 {pace_hz})
cpace pace 0 1p

.save v(ifp_load) v(ifn_load) v(vsupply) i(vsupply_source)
.tran 1p 0.9n 0 1p

.control
run
let psupply = -v(vsupply) * i(vsupply_source)
wrdata chain.dat v(ifp_load) v(ifn_load) psupply
rusage time
.endc
.end
