mixer_levels: mixer gain and 1 dB compression, 61 GHz RF from a 100 ohm stand-in for the LNA, 0 dBm LO
.include benches/blocks/rig.sp

* RF STAND-IN FOR THE LNA
* 50 ohm a side in place of the LNA's output, at the node where the LNA meets
* the line. Its level is available power into 100 ohm differential.
.param pin_dbm=-36 plo_dbm=0 frf=61e9 flo=56e9
.param emf_rf={sqrt(800m*pow(10,pin_dbm/10))} emf_lo={sqrt(800m*pow(10,plo_dbm/10))}
vrf_p stand_in_p 0 sin(0 {emf_rf/2} {frf})
vrf_n stand_in_n 0 sin(0 {-emf_rf/2} {frf})
rstand_in_p stand_in_p lnap 50
rstand_in_n stand_in_n lnan 50

* LINE AND MIXER, AS IN THE IP
xlinep lnap mixrfp chipgnd line l=30p c=12f
xlinen lnan mixrfn chipgnd line l=30p c=12f
xshuntp mixrfp chipgnd chipgnd rppd w=4u l=7.45u
xshuntn mixrfn chipgnd chipgnd rppd w=4u l=7.45u
xmixer mixrfp mixrfn lop lon mixifp mixifn vbm vcc vcc chipgnd mixer
xifbuf mixifp mixifn ifp ifn vbb vcc vcc chipgnd ifbuf

* LO THROUGH BUMPS AND PADS
vlo_p lo_source_p 0 sin(0 {emf_lo/2} {flo})
vlo_n lo_source_n 0 sin(0 {-emf_lo/2} {flo})
rlo_p lo_source_p lop_board 50
rlo_n lo_source_n lon_board 50
xbump_lop lop_board lop coil l={lbump}
xbump_lon lon_board lon coil l={lbump}
cpad_lop lop chipgnd {cpad}
cpad_lon lon chipgnd {cpad}

.param tstep=2p settle=2n window=1n
.csparam step_value={tstep} settle_value={settle} window_value={window}
.csparam rf_value={frf} if_value={frf-flo}

.save v(mixrfp) v(mixrfn) v(mixifp) v(mixifn) v(ifp_load) v(ifn_load)
.save v(xmixer.cmp) v(xmixer.cmn) v(xmixer.ep) v(xmixer.en)

.control
* LEVELS
compose levels values (-36) (-26) (-22) (-19) (-16) (-13) (-10) (-7) (-4) (-1)
let count = length(levels)
let at_input = vector(count)
let mixer = vector(count)
let ifbuf = vector(count)
let quad_vce = vector(count)
let rfpair_vce = vector(count)
let stop_value = settle_value + window_value

* SWEEP
* Node levels are in dBm referred to 100 ohm differential.
let index = 0
while index lt count
  let level = const.levels[const.index]
  alterparam pin_dbm = $&level
  reset
  tran $&step_value $&stop_value $&settle_value $&step_value
  linearize v(mixrfp) v(mixrfn) v(mixifp) v(mixifn) v(ifp_load) v(ifn_load) v(xmixer.cmp) v(xmixer.cmn) v(xmixer.ep) v(xmixer.en)
  let last = length(time) - 2
  let t = time[0,last]
  let rf_phase = 2*pi*const.rf_value*t
  let if_phase = 2*pi*const.if_value*t
  let wave = v(mixrfp)[0,last] - v(mixrfn)[0,last]
  let amplitude = 2*sqrt(mean(wave*cos(rf_phase))^2 + mean(wave*sin(rf_phase))^2)
  let at_mixer = 10*log10(amplitude^2/0.2)
  let wave = v(mixifp)[0,last] - v(mixifn)[0,last]
  let amplitude = 2*sqrt(mean(wave*cos(if_phase))^2 + mean(wave*sin(if_phase))^2)
  let at_ifbuf = 10*log10(amplitude^2/0.2)
  let wave = v(ifp_load)[0,last] - v(ifn_load)[0,last]
  let amplitude = 2*sqrt(mean(wave*cos(if_phase))^2 + mean(wave*sin(if_phase))^2)
  let at_load = 10*log10(amplitude^2/0.2)
  let const.at_input[const.index] = at_mixer
  let const.mixer[const.index] = at_ifbuf - at_mixer
  let const.ifbuf[const.index] = at_load - at_ifbuf

  * HEADROOM
  * Smallest VCE over the window of any quad and RF pair device
  let vce = v(mixifp) - v(xmixer.cmp)
  let lowest = vecmin(vce)
  let vce = v(mixifn) - v(xmixer.cmp)
  let lowest = min(lowest, vecmin(vce))
  let vce = v(mixifp) - v(xmixer.cmn)
  let lowest = min(lowest, vecmin(vce))
  let vce = v(mixifn) - v(xmixer.cmn)
  let const.quad_vce[const.index] = min(lowest, vecmin(vce))
  let vce = v(xmixer.cmp) - v(xmixer.ep)
  let lowest = vecmin(vce)
  let vce = v(xmixer.cmn) - v(xmixer.en)
  let const.rfpair_vce[const.index] = min(lowest, vecmin(vce))
  destroy all
  setplot const
  let index = index + 1
end

* TABLE
echo "levels (dBm), gains (dB) and VCE (V): stand-in, mixer input, mixer, ifbuf, quad min, rf pair min"
let index = 0
while index lt count
  let row = vector(6)
  let row[0] = levels[index]
  let row[1] = at_input[index]
  let row[2] = mixer[index]
  let row[3] = ifbuf[index]
  let row[4] = quad_vce[index]
  let row[5] = rfpair_vce[index]
  echo "level: $&row"
  let index = index + 1
end

let mixer_gain_db = mixer[0]
echo "mixer_gain_db = $&mixer_gain_db"

* 1 DB COMPRESSION
* Interpolated on the level at the mixer input, between the two levels around
* a 1 dB drop. No figure is printed if the sweep never reaches it.
let drop = mixer[0] - mixer
let index = 1
let found = 0
while index lt count
  if found eq 0
    if drop[index] ge 1
      let below = index - 1
      let ip1db = at_input[below] + (1 - drop[below])*(at_input[index] - at_input[below])/(drop[index] - drop[below])
      let op1db = ip1db + mixer[0] - 1
      echo "mixer_ip1db_dbm = $&ip1db"
      echo "mixer_op1db_dbm = $&op1db"
      let found = 1
    end
  end
  let index = index + 1
end
.endc
.end
