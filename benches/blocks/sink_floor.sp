sink_floor: VBE of the IF buffer's sink device at its own current, with no emitter drop, against the follower's emitter
.include benches/blocks/rig.sp

* MIXER AND BUFFER, AS IN THE IP
rstand_in_p lnap 0 50
rstand_in_n lnan 0 50
xlinep lnap mixrfp chipgnd line l=30p c=12f
xlinen lnan mixrfn chipgnd line l=30p c=12f
xshuntp mixrfp chipgnd chipgnd rppd w=4u l=7.45u
xshuntn mixrfn chipgnd chipgnd rppd w=4u l=7.45u
vmeter_mixer vcc vcc_mixer 0
xmixer mixrfp mixrfn lop lon mixifp mixifn vbm vcc_mixer chipgnd mixer
vmeter_ifbuf vcc vcc_ifbuf 0
xifbuf mixifp mixifn ifp ifn vbb vcc_ifbuf chipgnd ifbuf

* LO PORTS, TERMINATED
xbump_lop lop_board lop coil l={lbump}
xbump_lon lon_board lon coil l={lbump}
cpad_lop lop chipgnd {cpad}
cpad_lon lon chipgnd {cpad}
rlo_p lop_board 0 50
rlo_n lon_board 0 50

* SINK DEVICES ALONE
* Diode-connected copies of the sink at Nx=3 and at Nx=8, each fed the sink's own
* current from a bench source. Their VBE is the lowest base voltage that a sink of
* that size can run from, which is what a lower vbb with no emitter resistor gives.
.param isink=6.6m
isink3 0 diode3 {isink}
xsink3 diode3 diode3 0 0 npn13G2 Nx=3
isink8 0 diode8 {isink}
xsink8 diode8 diode8 0 0 npn13G2 Nx=8

.control
op
let current = i(vmeter_ifbuf) / 2
set current = "$&current"
alterparam isink = $current
reset
op
let follower_emitter_v = v(xifbuf.efp) - v(chipgnd)
let sink_ma = 1000 * i(vmeter_ifbuf) / 2
let floor_nx3_vbc_v = v(diode3) - follower_emitter_v
let floor_nx8_vbc_v = v(diode8) - follower_emitter_v
let nx3_vbe_v = v(diode3)
let nx8_vbe_v = v(diode8)
echo "sink_ma = $&sink_ma"
echo "follower_emitter_v = $&follower_emitter_v"
echo "nx3_vbe_v = $&nx3_vbe_v"
echo "nx8_vbe_v = $&nx8_vbe_v"
echo "floor_nx3_vbc_v = $&floor_nx3_vbc_v"
echo "floor_nx8_vbc_v = $&floor_nx8_vbc_v"
.endc
.end
