currents: supply current of the LNA, mixer and IF buffer, and the mixer's DC headroom
.include benches/blocks/rig.sp

* MIXER AND BUFFER, AS IN THE IP
rstand_in_p lnap 0 50
rstand_in_n lnan 0 50
xlinep lnap mixrfp chipgnd line l=30p c=12f
xlinen lnan mixrfn chipgnd line l=30p c=12f
xshuntp mixrfp chipgnd chipgnd rppd w=4u l=7.45u
xshuntn mixrfn chipgnd chipgnd rppd w=4u l=7.45u
vmeter_mixer vcc vcc_mixer 0
xmixer mixrfp mixrfn lop lon mixifp mixifn vbm vcc_mixer vcc_mixer chipgnd mixer
vmeter_ifbuf vcc vcc_ifbuf 0
xifbuf mixifp mixifn ifp ifn vbb vcc_ifbuf vcc_ifbuf chipgnd ifbuf

* LO PORTS, TERMINATED
xbump_lop lop_board lop coil l={lbump}
xbump_lon lon_board lon coil l={lbump}
cpad_lop lop chipgnd {cpad}
cpad_lon lon chipgnd {cpad}
rlo_p lop_board 0 50
rlo_n lon_board 0 50

.control
op
let lna_ma = 1000*i(vmeter_lna)
let mixer_ma = 1000*i(vmeter_mixer)
let ifbuf_ma = 1000*i(vmeter_ifbuf)
let total_ma = -1000*i(vsupply_source)
let ground = v(chipgnd)

* MIXER
let mixer_drop_v = v(vcc) - v(mixifp)
let lobias_v = v(xmixer.lobias) - ground
let quad_vbc_v = v(xmixer.blop) - v(mixifp)
let quad_vce_v = v(mixifp) - v(xmixer.cmp)
let rfpair_base_v = v(xmixer.brfp) - ground
let rfpair_collector_v = v(xmixer.cmp) - ground
let rfpair_vbc_v = v(xmixer.brfp) - v(xmixer.cmp)
let rfpair_vce_v = v(xmixer.cmp) - v(xmixer.ep)
let tail_v = v(xmixer.tail) - ground
echo "lna_ma = $&lna_ma"
echo "mixer_ma = $&mixer_ma"
echo "ifbuf_ma = $&ifbuf_ma"
echo "total_ma = $&total_ma"
echo "mixer_drop_v = $&mixer_drop_v"
echo "lobias_v = $&lobias_v"
echo "quad_vbc_v = $&quad_vbc_v"
echo "quad_vce_v = $&quad_vce_v"
echo "rfpair_base_v = $&rfpair_base_v"
echo "rfpair_collector_v = $&rfpair_collector_v"
echo "rfpair_vbc_v = $&rfpair_vbc_v"
echo "rfpair_vce_v = $&rfpair_vce_v"
echo "tail_v = $&tail_v"

* IF BUFFER
let follower_vce_v = v(xifbuf.cf) - v(xifbuf.efp)
let follower_vbe_v = v(mixifp) - v(xifbuf.efp)
let follower_vbc_v = v(mixifp) - v(xifbuf.cf)
let collector_drop_v = v(vcc) - v(xifbuf.cf)
let sink_vds_v = v(xifbuf.efp) - ground
let sink_vgs_v = v(xifbuf.gsp) - ground
echo "follower_vce_v = $&follower_vce_v"
echo "follower_vbe_v = $&follower_vbe_v"
echo "follower_vbc_v = $&follower_vbc_v"
echo "collector_drop_v = $&collector_drop_v"
echo "sink_vds_v = $&sink_vds_v"
echo "sink_vgs_v = $&sink_vgs_v"
.endc
.end
