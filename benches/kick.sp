kick: short current pulses into the supply, the ground and each block's nodes, every response dying away
.include benches/fixture.sp
.include benches/opsearch.sp

.include benches/steady.sp
rrf_p rfp_board 0 50
rrf_n rfn_board 0 50

* PULSES
* One pulse every 3 ns: the bonds get 1 pC and signal nodes 20 fC. Differential
* pulses leave one side and enter the other.
.param slot=3n first=3n width=20p
.param supply_current=10m signal_current=1m
.param tstep=4p
.csparam step_value={tstep}
iground 0 chipgnd pulse(0 {supply_current} {first} 10p 10p {width*5} 1)
ivcc chipgnd vcc pulse(0 {supply_current} {first+slot} 10p 10p {width*5} 1)
ilna1_dp chipgnd xdut.xlna.d1p pulse(0 {signal_current} {first+2*slot} 5p 5p {width} 1)
ilna1_dn xdut.xlna.d1n chipgnd pulse(0 {signal_current} {first+2*slot} 5p 5p {width} 1)
ilna1_cp chipgnd xdut.xlna.d1p pulse(0 {signal_current} {first+3*slot} 5p 5p {width} 1)
ilna1_cn chipgnd xdut.xlna.d1n pulse(0 {signal_current} {first+3*slot} 5p 5p {width} 1)
ilna2_dp chipgnd xdut.lnap pulse(0 {signal_current} {first+4*slot} 5p 5p {width} 1)
ilna2_dn xdut.lnan chipgnd pulse(0 {signal_current} {first+4*slot} 5p 5p {width} 1)
ilna2_cp chipgnd xdut.lnap pulse(0 {signal_current} {first+5*slot} 5p 5p {width} 1)
ilna2_cn chipgnd xdut.lnan pulse(0 {signal_current} {first+5*slot} 5p 5p {width} 1)
imix_dp chipgnd xdut.mixifp pulse(0 {signal_current} {first+6*slot} 5p 5p {width} 1)
imix_dn xdut.mixifn chipgnd pulse(0 {signal_current} {first+6*slot} 5p 5p {width} 1)
imix_cp chipgnd xdut.mixifp pulse(0 {signal_current} {first+7*slot} 5p 5p {width} 1)
imix_cn chipgnd xdut.mixifn pulse(0 {signal_current} {first+7*slot} 5p 5p {width} 1)
ilo_dp chipgnd lop pulse(0 {signal_current} {first+8*slot} 5p 5p {width} 1)
ilo_dn lon chipgnd pulse(0 {signal_current} {first+8*slot} 5p 5p {width} 1)
iif_dp chipgnd ifp pulse(0 {signal_current} {first+9*slot} 5p 5p {width} 1)
iif_dn ifn chipgnd pulse(0 {signal_current} {first+9*slot} 5p 5p {width} 1)
iif_cp chipgnd ifp pulse(0 {signal_current} {first+10*slot} 5p 5p {width} 1)
iif_cn chipgnd ifn pulse(0 {signal_current} {first+10*slot} 5p 5p {width} 1)
ilnab chipgnd xdut.lnab pulse(0 {signal_current} {first+11*slot} 5p 5p {width} 1)
ivbm chipgnd xdut.vbm pulse(0 {signal_current} {first+12*slot} 5p 5p {width} 1)
ivbb chipgnd xdut.vbb pulse(0 {signal_current} {first+13*slot} 5p 5p {width} 1)

.control
echo "setup: slot 3e-9"
echo "setup: quiet 1e-9"
echo "setup: threshold 5e-4"
echo "setup: pulses 3e-9 6e-9 9e-9 12e-9 15e-9 18e-9 21e-9 24e-9 27e-9 30e-9 33e-9 36e-9 39e-9 42e-9"
echo "setup: probes supply ground lna1_dm lna1_cm lna_dm lna_cm if_dm if_cm out_dm out_cm lnab"
tran $&step_value 45n 0 $&step_value
let supply = v(vcc) - v(chipgnd)
let ground = v(chipgnd)
let lna1_dm = v(xdut.xlna.d1p) - v(xdut.xlna.d1n)
let lna1_cm = (v(xdut.xlna.d1p) + v(xdut.xlna.d1n)) / 2 - v(chipgnd)
let lna_dm = v(xdut.lnap) - v(xdut.lnan)
let lna_cm = (v(xdut.lnap) + v(xdut.lnan)) / 2 - v(chipgnd)
let if_dm = v(xdut.mixifp) - v(xdut.mixifn)
let if_cm = (v(xdut.mixifp) + v(xdut.mixifn)) / 2 - v(chipgnd)
let out_dm = v(ifp_load) - v(ifn_load)
let out_cm = (v(ifp_load) + v(ifn_load)) / 2
let lnab = v(xdut.lnab) - v(chipgnd)
wrdata kick.dat supply ground lna1_dm lna1_cm lna_dm lna_cm if_dm if_cm out_dm out_cm lnab
.endc
.end
