ifbuf_levels: IF buffer gain and 1 dB compression at 5 GHz, driven through the mixer's load resistors
.include benches/blocks/rig.sp

* STAND-IN FOR THE SWITCHING QUAD
* The quad is a current source into the mixer's load resistors, so each side
* here is the same rppd load from vcc and a sink that carries the quad's DC
* current (2.4 mA at tt) and the IF tone.
.param drive_db=-30 iquad=2.4m fif=5e9
.param idrive={1m*pow(10,drive_db/20)}
xloadp vcc mixifp chipgnd rppd w=4u l=3.63u
xloadn vcc mixifn chipgnd rppd w=4u l=3.63u
iquad_p mixifp chipgnd sin({iquad} {idrive/2} {fif})
iquad_n mixifn chipgnd sin({iquad} {-idrive/2} {fif})
cwire_p mixifp chipgnd 3f
cwire_n mixifn chipgnd 3f

xifbuf mixifp mixifn ifp ifn vbb vcc vcc chipgnd ifbuf

.param tstep=10p settle=2n window=1n
.csparam step_value={tstep} settle_value={settle} window_value={window}
.csparam if_value={fif}

.save v(mixifp) v(mixifn) v(ifp_load) v(ifn_load)

.control
* LEVELS
* Differential drive current in dB relative to 1 mA peak. The top level swings
* each sink from zero to twice its DC current, as far as a quad can.
compose levels values (-30) (-8) (-2) (2) (5) (7) (9) (11) (12.5) (13.5)
let count = length(levels)
let at_input = vector(count)
let ifbuf = vector(count)
let stop_value = settle_value + window_value

* SWEEP
* Node levels are in dBm referred to 100 ohm differential.
let index = 0
while index lt count
  let level = const.levels[const.index]
  alterparam drive_db = $&level
  reset
  tran $&step_value $&stop_value $&settle_value $&step_value
  linearize v(mixifp) v(mixifn) v(ifp_load) v(ifn_load)
  let last = length(time) - 2
  let t = time[0,last]
  let if_phase = 2*pi*const.if_value*t
  let wave = v(mixifp)[0,last] - v(mixifn)[0,last]
  let amplitude = 2*sqrt(mean(wave*cos(if_phase))^2 + mean(wave*sin(if_phase))^2)
  let at_ifbuf = 10*log10(amplitude^2/0.2)
  let wave = v(ifp_load)[0,last] - v(ifn_load)[0,last]
  let amplitude = 2*sqrt(mean(wave*cos(if_phase))^2 + mean(wave*sin(if_phase))^2)
  let at_load = 10*log10(amplitude^2/0.2)
  let const.at_input[const.index] = at_ifbuf
  let const.ifbuf[const.index] = at_load - at_ifbuf
  destroy all
  setplot const
  let index = index + 1
end

* TABLE
echo "levels (dB, dBm) and gain (dB): drive, buffer input, ifbuf"
let index = 0
while index lt count
  let row = vector(3)
  let row[0] = levels[index]
  let row[1] = at_input[index]
  let row[2] = ifbuf[index]
  echo "level: $&row"
  let index = index + 1
end

let ifbuf_gain_db = ifbuf[0]
echo "ifbuf_gain_db = $&ifbuf_gain_db"

* 1 DB COMPRESSION
* Interpolated on the level at the buffer input, between the two levels around
* a 1 dB drop. No figure is printed if the sweep never reaches it.
let drop = ifbuf[0] - ifbuf
let index = 1
let found = 0
while index lt count
  if found eq 0
    if drop[index] ge 1
      let below = index - 1
      let ip1db = at_input[below] + (1 - drop[below])*(at_input[index] - at_input[below])/(drop[index] - drop[below])
      let op1db = ip1db + ifbuf[0] - 1
      echo "ifbuf_ip1db_dbm = $&ip1db"
      echo "ifbuf_op1db_dbm = $&op1db"
      let found = 1
    end
  end
  let index = index + 1
end
.endc
.end
