kick_tail: the kick bench's common-mode kick at the LNA output followed by its differential kick at the mixer's IF nodes
.include benches/fixture.sp
.include benches/steady.sp
rrf_p rfp_board 0 50
rrf_n rfn_board 0 50

* TRIM CODE
* code is the trim code as a number, held with no search in the loop
.param code=8
vtrim3 trim3_in chipgnd {floor(code/8)*vddl}
vtrim2 trim2_in chipgnd {(floor(code/4)-2*floor(code/8))*vddl}
vtrim1 trim1_in chipgnd {(floor(code/2)-2*floor(code/4))*vddl}
vtrim0 trim0_in chipgnd {(code-2*floor(code/2))*vddl}

* PULSES
* The same pulses and slots as slots 6 to 8 of the kick bench, whose post-processing
* reads this deck's output.
.param slot=3n first=3n width=20p signal_current=1m
.param tstep=2p
.csparam step_value={tstep}
ilna2_cp chipgnd xdut.lnap pulse(0 {signal_current} {first} 5p 5p {width} 1)
ilna2_cn chipgnd xdut.lnan pulse(0 {signal_current} {first} 5p 5p {width} 1)
imix_dp chipgnd xdut.mixifp pulse(0 {signal_current} {first+slot} 5p 5p {width} 1)
imix_dn xdut.mixifn chipgnd pulse(0 {signal_current} {first+slot} 5p 5p {width} 1)
imix_cp chipgnd xdut.mixifp pulse(0 {signal_current} {first+2*slot} 5p 5p {width} 1)
imix_cn chipgnd xdut.mixifn pulse(0 {signal_current} {first+2*slot} 5p 5p {width} 1)

.control
echo "setup: slot 3e-9"
echo "setup: quiet 1e-9"
echo "setup: threshold 5e-4"
echo "setup: pulses 3e-9 6e-9 9e-9"
echo "setup: probes supply ground lna1_dm lna1_cm lna_dm lna_cm if_dm if_cm out_dm out_cm lnab"
tran $&step_value 12n 0 $&step_value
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
