slowramp: trim with vcc held just above ready's rising trip until done, then raised to the corner's supply
.include benches/fixture.sp
.include benches/search.sp

rrf_p rfp_board 0 50
rrf_n rfn_board 0 50
rlo_p lop_board 0 50
rlo_n lon_board 0 50

* SUPPLY
* vcc rises to 1.95 V in 20 ns, below every corner's trip, and then climbs at 4 mV/ns.
* Below about 2.15 V the slave sits near saturation at ss_cold, and the pin overshoot of
* a faster first rise pushes it in far enough to stop ngspice.
* hold follows the climb until ready rises and keeps that level, so the search runs
* a few mV above the rising trip. Once done is high, up rises at 0.1 V/ns and takes
* vcc to the corner's supply in 10 ns. These are bench sources, outside the IP.
* The transient starts with uic from 0 V, as in benches/powerup.sp.
.param climb_rate=4e6 start=1.95
bclimb climb 0 v = time < 20n ? {start}*time/20n : {start} + {climb_rate}*(time - 20n)
bhold 0 hold i = v(ready_out) < {vddl/2} ? 1e-3*(v(climb) - v(hold)) : 0
chold hold 0 1p
bup 0 up i = v(done) > {vddl/2} ? 1e-4 : 0
cup up 0 1p
bsupply vsupply 0 v = v(hold) + ({vdd} - v(hold))*min(max(v(up), 0), 1)
vvddl_source vddl_supply 0 {vddl}
venable_source enable_in chipgnd {vddl}

* The clock is a 1 GHz sine that the kit buffer in the search squares up. A pulse
* source puts a breakpoint on every edge, and at -20 C ngspice stops at such
* breakpoints during the supply ramp while HBTs are saturated.
vclock clock chipgnd sin({vddl/2} {vddl/2} 1G 0 0 -90)
vreset reset_n chipgnd pwl(0 0 1n 0 1.1n {vddl})
xsearch clock reset_n ready_out cmp_out enable_in trim3_in trim2_in trim1_in trim0_in done bias_enable vddl chipgnd search

.save v(trim3) v(trim2) v(trim1) v(trim0) v(done) v(vddl) v(vcc) v(ready_out) i(viref)
+ i(l.xdut.xlna.xle1p.l1) i(l.xdut.xlna.xle1n.l1) i(l.xdut.xlna.xle2p.l1) i(l.xdut.xlna.xle2n.l1)
.param tmax=100p
.tran 10p 200n 0 {tmax} uic

.control
echo "setup: ratio1 50"
echo "setup: ratio2 60"
echo "setup: raise 10e-9"
echo "setup: settle 10e-9"
echo "setup: window 4e-9"
run
let tail1 = i(l.xdut.xlna.xle1p.l1) + i(l.xdut.xlna.xle1n.l1)
let tail2 = i(l.xdut.xlna.xle2p.l1) + i(l.xdut.xlna.xle2n.l1)
let pin = i(viref)
wrdata slowramp.dat tail1 tail2 pin v(vcc) v(ready_out) v(done) v(vddl) v(trim3) v(trim2) v(trim1) v(trim0)
rusage time
.endc
.end
