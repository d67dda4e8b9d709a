wake: 61 GHz gain 100 and 150 ns after enable rises, with the code of one search
.include benches/fixture.sp
.include benches/powerup.sp

* STANDBY
* enable falls at 91 ns, after the search at every corner, and rises 100 ns
* later. The clock stops from 19 ns after enable falls, once bias_enable is
* low, to 5 ns before it rises, so the quiet standby takes long steps.
.param sleep=91n wake=191n clock_stop=110n clock_start=186n

* TONE BURSTS
* The tones run for 1 ns in each of two bursts, 99.7 and 149.7 ns after enable
* rises. Each window of three IF periods follows 0.3 ns of settling, as in the
* chain bench. A burst holds whole periods of the RF, the LO and vpace, so every
* source ends at zero. vpace starts 0.2 ns ahead of the tones. The bursts take
* most of the bench's steps, so there are no more of them.
.param prf_dbm=-40 plo_dbm=0 frf=61e9 flo=56e9 pace_hz=280G burst=1n lead=0.2n
.param first={wake+99.7n} second={wake+149.7n}
.param emf_rf={sqrt(800m*pow(10,prf_dbm/10))} emf_lo={sqrt(800m*pow(10,plo_dbm/10))}
.csparam pin_value={prf_dbm}
.csparam window_one={first+0.3n}
.csparam window_two={second+0.3n}
.csparam sleep_value={sleep}
.csparam wake_value={wake}
.func start_of(t) {t >= second - lead ? second : first}
.func on(t) {t >= start_of(t) && t < start_of(t) + burst ? 1 : 0}
.func paced(t) {t >= start_of(t) - lead && t < start_of(t) + burst ? 1 : 0}
brf_p rf_source_p 0 v = {emf_rf/2} * on(time) * sin(2*pi*{frf}*(time - start_of(time)))
brf_n rf_source_n 0 v = {-emf_rf/2} * on(time) * sin(2*pi*{frf}*(time - start_of(time)))
rrf_p rf_source_p rfp_board 50
rrf_n rf_source_n rfn_board 50
blo_p lo_source_p 0 v = {emf_lo/2} * on(time) * sin(2*pi*{flo}*(time - start_of(time)))
blo_n lo_source_n 0 v = {-emf_lo/2} * on(time) * sin(2*pi*{flo}*(time - start_of(time)))
rlo_p lo_source_p lop_board 50
rlo_n lo_source_n lon_board 50
bpace pace 0 v = paced(time) * sin(2*pi*{pace_hz}*(time - start_of(time) + lead))
cpace pace 0 1p

* The bursts' edges are breakpoints, so no step runs across one.
vmark mark 0 pwl(0 0 {first-lead} 0 {first} 0 {first+burst} 0 {second-lead} 0 {second} 0
+ {second+burst} 0)
rmark mark 0 1

.param tmax=100p
.tran 10p {second+burst} 0 {tmax} uic

.control
* Every HBT's terminals and collector current, for its limits through standby
* and the wake. A device that carries no current is held to vbc_max.
set limits = ( v(xdut.xbias.top) v(xdut.xbias.vmc) v(xdut.xbias.vcch) v(xdut.xbias.tb) v(xdut.lnab)
+ v(xdut.xbias.es) v(xdut.xbias.nx) v(xdut.xbias.ny) v(iref) v(xdut.rep) v(xdut.xbias.vbme)
+ v(xdut.xbias.qrc) v(xdut.xbias.vp) v(xdut.xifbuf.cf) v(xdut.xifbuf.bfn) v(xdut.xifbuf.efn)
+ v(xdut.xifbuf.bfp) v(xdut.xifbuf.efp) v(xdut.xlna.xcore.c1n) v(xdut.xlna.xcore.b1n)
+ v(xdut.xlna.e1n) v(xdut.xlna.xcore.c1p) v(xdut.xlna.xcore.b1p) v(xdut.xlna.e1p)
+ v(xdut.xlna.xcore.c2n) v(xdut.xlna.xcore.b2n) v(xdut.xlna.e2n) v(xdut.xlna.xcore.c2p)
+ v(xdut.xlna.xcore.b2p) v(xdut.xlna.e2p) v(xdut.xlna.d1n) v(xdut.xlna.xcore.cas1)
+ v(xdut.xlna.d1p) v(xdut.xlna.d2n) v(xdut.xlna.xcore.cas2) v(xdut.xlna.d2p) v(xdut.xmixer.cmp)
+ v(xdut.xmixer.brfp) v(xdut.xmixer.ep) v(xdut.xmixer.cmn) v(xdut.xmixer.brfn) v(xdut.xmixer.en)
+ v(xdut.mixifp) v(xdut.xmixer.blop) v(xdut.mixifn) v(xdut.xmixer.blon) v(chipgnd)
+ @q.xdut.xbias.xqa.qnpn13g2[ic] @q.xdut.xbias.xqb.qnpn13g2[ic] @q.xdut.xbias.xqc.qnpn13g2[ic]
+ @q.xdut.xbias.xqd1.qnpn13g2[ic] @q.xdut.xbias.xqd2.qnpn13g2[ic] @q.xdut.xbias.xqm.qnpn13g2[ic]
+ @q.xdut.xbias.xqm2.qnpn13g2[ic] @q.xdut.xbias.xqr.qnpn13g2[ic] @q.xdut.xbias.xqs.qnpn13g2[ic]
+ @q.xdut.xifbuf.xqfn.qnpn13g2[ic] @q.xdut.xifbuf.xqfp.qnpn13g2[ic]
+ @q.xdut.xlna.xcore.xq1n.qnpn13g2[ic] @q.xdut.xlna.xcore.xq1p.qnpn13g2[ic]
+ @q.xdut.xlna.xcore.xq2n.qnpn13g2[ic] @q.xdut.xlna.xcore.xq2p.qnpn13g2[ic]
+ @q.xdut.xlna.xcore.xq3n.qnpn13g2[ic] @q.xdut.xlna.xcore.xq3p.qnpn13g2[ic]
+ @q.xdut.xlna.xcore.xq4n.qnpn13g2[ic] @q.xdut.xlna.xcore.xq4p.qnpn13g2[ic]
+ @q.xdut.xmixer.xq1.qnpn13g2[ic] @q.xdut.xmixer.xq2.qnpn13g2[ic] @q.xdut.xmixer.xq3.qnpn13g2[ic]
+ @q.xdut.xmixer.xq4.qnpn13g2[ic] @q.xdut.xmixer.xq5.qnpn13g2[ic] @q.xdut.xmixer.xq6.qnpn13g2[ic] )
save v(ifp_load) v(ifn_load) v(done) v(vddl) v(enable_in) v(trim3) v(trim2) v(trim1) v(trim0)
+ i(vipvcc) $limits
listing e > soa_listing.txt
echo "setup: if_hz 5e9"
echo "setup: pin_dbm $&pin_value"
echo "setup: window_start $&window_one $&window_two"
echo "setup: window_length 0.6e-9"
echo "setup: sleep $&sleep_value"
echo "setup: wake $&wake_value"
echo setup: limit_vectors $limits
run
wrdata wake.dat v(ifp_load) v(ifn_load) v(done) v(vddl) v(enable_in) v(trim3) v(trim2) v(trim1) v(trim0)
+ i(vipvcc)
wrdata wake_limits.dat $limits
rusage time
.endc
.end
