receiver_levels: gain of the LNA, mixer and IF buffer inside the whole receiver against RF input level
.include benches/fixture.sp

* SUPPLIES AND TRIM CODE
* code is the trim code as a number, held with no search in the loop. 8 (1000)
* is the centre of the DAC.
.param code=8
vsupply_source vsupply 0 {vdd}
vvddl_source vddl_supply 0 {vddl}
venable_source bias_enable chipgnd {vddl}
vtrim3 trim3_in chipgnd {floor(code/8)*vddl}
vtrim2 trim2_in chipgnd {(floor(code/4)-2*floor(code/8))*vddl}
vtrim1 trim1_in chipgnd {(floor(code/2)-2*floor(code/4))*vddl}
vtrim0 trim0_in chipgnd {(code-2*floor(code/2))*vddl}

* TONES
* Both tones start at zero from the operating point. The window holds whole
* periods of 61, 56 and 5 GHz.
.param pin_dbm=-50 plo_dbm=0 frf=61e9 flo=56e9
.param emf_rf={sqrt(800m*pow(10,pin_dbm/10))} emf_lo={sqrt(800m*pow(10,plo_dbm/10))}
vrf_p rf_source_p 0 sin(0 {emf_rf/2} {frf})
vrf_n rf_source_n 0 sin(0 {-emf_rf/2} {frf})
rrf_p rf_source_p rfp_board 50
rrf_n rf_source_n rfn_board 50
vlo_p lo_source_p 0 sin(0 {emf_lo/2} {flo})
vlo_n lo_source_n 0 sin(0 {-emf_lo/2} {flo})
rlo_p lo_source_p lop_board 50
rlo_n lo_source_n lon_board 50

.param tstep=2p settle=2n window=1n
.csparam step_value={tstep} settle_value={settle} window_value={window}
.csparam rf_value={frf} if_value={frf-flo}

.save v(xdut.xlna.d1p) v(xdut.xlna.d1n) v(xdut.mixrfp) v(xdut.mixrfn) v(xdut.mixifp) v(xdut.mixifn) v(ifp_load) v(ifn_load)
.save v(xdut.xmixer.cmp) v(xdut.xmixer.cmn) v(xdut.xmixer.ep) v(xdut.xmixer.en)
.save v(xdut.xifbuf.cf) v(xdut.xifbuf.efp) v(xdut.xifbuf.efn) v(chipgnd)

.control
* LEVELS
* Levels are available power from the 100 ohm source. The first one is the
* small-signal reference.
compose levels values (-50) (-40) (-37) (-34) (-31) (-28) (-25) (-22) (-19) (-16)
let count = length(levels)
let stage1 = vector(count)
let lna = vector(count)
let mixer = vector(count)
let ifbuf = vector(count)
let chain = vector(count)
let quad_vce = vector(count)
let rfpair_vce = vector(count)
let follower_vce = vector(count)
let sink_vds = vector(count)
let stop_value = settle_value + window_value

* SWEEP
* A node's level is in dBm referred to 100 ohm differential, so the three block
* gains add up to the conversion gain into both 50 ohm loads.
let index = 0
while index lt count
  let level = const.levels[const.index]
  alterparam pin_dbm = $&level
  reset
  tran $&step_value $&stop_value $&settle_value $&step_value
  linearize v(xdut.xlna.d1p) v(xdut.xlna.d1n) v(xdut.mixrfp) v(xdut.mixrfn) v(xdut.mixifp) v(xdut.mixifn) v(ifp_load) v(ifn_load) v(xdut.xmixer.cmp) v(xdut.xmixer.cmn) v(xdut.xmixer.ep) v(xdut.xmixer.en) v(xdut.xifbuf.cf) v(xdut.xifbuf.efp) v(xdut.xifbuf.efn) v(chipgnd)
  let last = length(time) - 2
  let t = time[0,last]
  let rf_phase = 2*pi*const.rf_value*t
  let if_phase = 2*pi*const.if_value*t
  let wave = v(xdut.xlna.d1p)[0,last] - v(xdut.xlna.d1n)[0,last]
  let amplitude = 2*sqrt(mean(wave*cos(rf_phase))^2 + mean(wave*sin(rf_phase))^2)
  let at_stage1 = 10*log10(amplitude^2/0.2)
  let wave = v(xdut.mixrfp)[0,last] - v(xdut.mixrfn)[0,last]
  let amplitude = 2*sqrt(mean(wave*cos(rf_phase))^2 + mean(wave*sin(rf_phase))^2)
  let at_mixer = 10*log10(amplitude^2/0.2)
  let wave = v(xdut.mixifp)[0,last] - v(xdut.mixifn)[0,last]
  let amplitude = 2*sqrt(mean(wave*cos(if_phase))^2 + mean(wave*sin(if_phase))^2)
  let at_ifbuf = 10*log10(amplitude^2/0.2)
  let wave = v(ifp_load)[0,last] - v(ifn_load)[0,last]
  let amplitude = 2*sqrt(mean(wave*cos(if_phase))^2 + mean(wave*sin(if_phase))^2)
  let at_load = 10*log10(amplitude^2/0.2)
  let const.stage1[const.index] = at_stage1 - level
  let const.lna[const.index] = at_mixer - level
  let const.mixer[const.index] = at_ifbuf - at_mixer
  let const.ifbuf[const.index] = at_load - at_ifbuf
  let const.chain[const.index] = at_load - level

  * HEADROOM
  * Smallest VCE over the window of any quad and RF pair device, smallest drain
  * voltage of either sink, and the largest VCE of either follower.
  let vce = v(xdut.mixifp) - v(xdut.xmixer.cmp)
  let lowest = vecmin(vce)
  let vce = v(xdut.mixifn) - v(xdut.xmixer.cmp)
  let lowest = min(lowest, vecmin(vce))
  let vce = v(xdut.mixifp) - v(xdut.xmixer.cmn)
  let lowest = min(lowest, vecmin(vce))
  let vce = v(xdut.mixifn) - v(xdut.xmixer.cmn)
  let const.quad_vce[const.index] = min(lowest, vecmin(vce))
  let vce = v(xdut.xmixer.cmp) - v(xdut.xmixer.ep)
  let lowest = vecmin(vce)
  let vce = v(xdut.xmixer.cmn) - v(xdut.xmixer.en)
  let const.rfpair_vce[const.index] = min(lowest, vecmin(vce))
  let vds = v(xdut.xifbuf.efp) - v(chipgnd)
  let lowest = vecmin(vds)
  let vds = v(xdut.xifbuf.efn) - v(chipgnd)
  let const.sink_vds[const.index] = min(lowest, vecmin(vds))
  let vce = v(xdut.xifbuf.cf) - v(xdut.xifbuf.efp)
  let highest = vecmax(vce)
  let vce = v(xdut.xifbuf.cf) - v(xdut.xifbuf.efn)
  let const.follower_vce[const.index] = max(highest, vecmax(vce))
  destroy all
  setplot const
  let index = index + 1
end

* TABLE
echo "levels (dBm), gains (dB) and VCE or VDS (V): input, lna, mixer, ifbuf, chain, lna stage 1, quad min, rf pair min, sink VDS min, follower max"
let index = 0
while index lt count
  let row = vector(10)
  let row[0] = levels[index]
  let row[1] = lna[index]
  let row[2] = mixer[index]
  let row[3] = ifbuf[index]
  let row[4] = chain[index]
  let row[5] = stage1[index]
  let row[6] = quad_vce[index]
  let row[7] = rfpair_vce[index]
  let row[8] = sink_vds[index]
  let row[9] = follower_vce[index]
  echo "level: $&row"
  let index = index + 1
end

* SMALL-SIGNAL GAINS
let stage1_gain_db = stage1[0]
let lna_gain_db = lna[0]
let mixer_gain_db = mixer[0]
let ifbuf_gain_db = ifbuf[0]
let chain_gain_db = chain[0]
echo "stage1_gain_db = $&stage1_gain_db"
echo "lna_gain_db = $&lna_gain_db"
echo "mixer_gain_db = $&mixer_gain_db"
echo "ifbuf_gain_db = $&ifbuf_gain_db"
echo "chain_gain_db = $&chain_gain_db"

* 1 DB COMPRESSION
* Linear interpolation between the two levels around a 1 dB drop from the
* small-signal gain. No figure is printed if the sweep never reaches it.
let drop = lna[0] - lna
let index = 1
let found = 0
while index lt count
  if found eq 0
    if drop[index] ge 1
      let below = index - 1
      let ip1db = levels[below] + (1 - drop[below])*(levels[index] - levels[below])/(drop[index] - drop[below])
      let op1db = ip1db + lna[0] - 1
      echo "lna_ip1db_dbm = $&ip1db"
      echo "lna_op1db_dbm = $&op1db"
      let found = 1
    end
  end
  let index = index + 1
end

let drop = chain[0] - chain
let index = 1
let found = 0
while index lt count
  if found eq 0
    if drop[index] ge 1
      let below = index - 1
      let ip1db = levels[below] + (1 - drop[below])*(levels[index] - levels[below])/(drop[index] - drop[below])
      let op1db = ip1db + chain[0] - 1
      echo "chain_ip1db_dbm = $&ip1db"
      echo "chain_op1db_dbm = $&op1db"
      let found = 1
    end
  end
  let index = index + 1
end
.endc
.end
