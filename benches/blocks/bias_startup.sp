bias_startup: settling of the master and the line after the bench's 10 ns supply ramp, code 1000
.include benches/fixture.sp

.param code3=1 code2=0 code1=0 code0=0
vtrim3 trim3_in chipgnd {code3*vddl}
vtrim2 trim2_in chipgnd {code2*vddl}
vtrim1 trim1_in chipgnd {code1*vddl}
vtrim0 trim0_in chipgnd {code0*vddl}
vvddl_source vddl_supply 0 {vddl}
venable_source bias_enable chipgnd {vddl}
rrf_p rfp_board 0 50
rrf_n rfn_board 0 50
rlo_p lop_board 0 50
rlo_n lon_board 0 50
vsupply_source vsupply 0 pwl(0 0 0.5n 0 10.5n {vdd})

.save v(xdut.rep) v(ready_out) v(vddl) i(l.xdut.xlna.xle1p.l1) i(l.xdut.xlna.xle1n.l1)
.tran 10p 60n 0 10p uic

.control
run
* the replica against its value at 60 ns, and the stage-1 tail against 50 times the pin current
let rep_error_pct = 100 * (v(xdut.rep) / v(xdut.rep)[length(v(xdut.rep)) - 1] - 1)
let tail1 = i(l.xdut.xlna.xle1p.l1) + i(l.xdut.xlna.xle1n.l1)
let tail_drift_pct = 100 * (tail1 / tail1[length(tail1) - 1] - 1)
meas tran rep_peak_pct max rep_error_pct
meas tran rep_at_20n_pct find rep_error_pct at=20n
meas tran rep_at_25n_pct find rep_error_pct at=25n
meas tran rep_at_30n_pct find rep_error_pct at=30n
meas tran tail_at_25n_pct find tail_drift_pct at=25n
meas tran tail_at_30n_pct find tail_drift_pct at=30n
meas tran ready_ns when v(ready_out)=v(vddl)/2 rise=1 td=5n
let ready_ns = ready_ns * 1e9
echo "ready_rise_ns = $&ready_ns"
.endc
.end
