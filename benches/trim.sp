trim: LNA tail currents against 50 and 60 times the iref pin current, before and after the search
.include benches/fixture.sp
.include benches/powerup.sp

rrf_p rfp_board 0 50
rrf_n rfn_board 0 50
rlo_p lop_board 0 50
rlo_n lon_board 0 50

.save v(trim3) v(trim2) v(trim1) v(trim0) v(done) v(vddl) v(vcc) v(iref) i(viref)
+ i(l.xdut.xlna.xle1p.l1) i(l.xdut.xlna.xle1n.l1) i(l.xdut.xlna.xle2p.l1) i(l.xdut.xlna.xle2n.l1)
.param tmax=100p
.tran 10p 93n 0 {tmax} uic

.control
echo "setup: ratio1 50"
echo "setup: ratio2 60"
echo "setup: window_start 90e-9"
echo "setup: window_stop 93e-9"
echo "setup: search_after 4e-9"
echo "setup: untrimmed_span 2e-9"
run
let tail1 = i(l.xdut.xlna.xle1p.l1) + i(l.xdut.xlna.xle1n.l1)
let tail2 = i(l.xdut.xlna.xle2p.l1) + i(l.xdut.xlna.xle2n.l1)
let pin = i(viref)
let headroom = v(vcc) - v(iref)
wrdata trim.dat tail1 tail2 pin v(trim3) v(trim2) v(trim1) v(trim0) v(done) v(vddl) headroom
rusage time
.endc
.end
