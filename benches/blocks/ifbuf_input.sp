ifbuf_input: real part of the IF buffer's input impedance per side, 1 to 110 GHz, differential and common-mode drive
.include benches/blocks/rig.sp

* MIXER FOR THE DC LEVEL
* The mixer runs without LO or RF and sets the level of its load nodes. It biases
* the buffer through 1 mH, whose reactance (6 Mohm at 1 GHz) hides the mixer from
* the measurement.
rstand_in_p lnap 0 50
rstand_in_n lnan 0 50
xlinep lnap mixrfp chipgnd line l=30p c=12f
xlinen lnan mixrfn chipgnd line l=30p c=12f
xshuntp mixrfp chipgnd chipgnd rppd w=4u l=7.45u
xshuntn mixrfn chipgnd chipgnd rppd w=4u l=7.45u
xmixer mixrfp mixrfn lop lon mixifp mixifn vbm vcc vcc chipgnd mixer
xbump_lop lop_board lop coil l={lbump}
xbump_lon lon_board lon coil l={lbump}
cpad_lop lop chipgnd {cpad}
cpad_lon lon chipgnd {cpad}
rlo_p lop_board 0 50
rlo_n lon_board 0 50
lfeed_p mixifp bufinp 1m
lfeed_n mixifn bufinn 1m

* BUFFER AND DRIVE
.param mag_n=-1
xifbuf bufinp bufinn ifp ifn vbb vcc vcc chipgnd ifbuf
idrive_p chipgnd bufinp dc 0 ac 1
idrive_n chipgnd bufinn dc 0 ac {mag_n}

.control
* Impedance per side. The smallest real part over the sweep, its frequency, and
* the value at 61 GHz.
let pass = 0
foreach mode dm cm
  if pass eq 1
    alterparam mag_n = 1
    reset
  end
  ac lin 219 1e9 110e9
  let rside = real(v(bufinp))
  let rin_min = vecmin(rside)
  let rin_61g = rside[120]
  let where_ghz = 1
  let index = 0
  while index lt length(rside)
    if rside[index] eq rin_min
      let where_ghz = 1e-9*frequency[index]
    end
    let index = index + 1
  end
  echo "rin_{$mode}_min_ohm = $&rin_min"
  echo "rin_{$mode}_min_ghz = $&where_ghz"
  echo "rin_{$mode}_61g_ohm = $&rin_61g"
  let pass = pass + 1
end
.endc
.end
