lna_band: LNA small-signal gain into the mixer input at the five ripple frequencies
.include benches/fixture.sp
.include benches/opsearch.sp

.include benches/steady.sp

* DIFFERENTIAL SOURCE
vsource_p source_p 0 dc 0 ac 0.5
vsource_n source_n 0 dc 0 ac -0.5
rsource_p source_p rfp_board 50
rsource_n source_n rfn_board 50

.control
* Levels are referred to 100 ohm differential at each node, as in receiver_levels,
* so 6.02 dB is added to the ratio against the source's open-circuit voltage.
ac lin 10 57e9 66e9
let lna = db(v(xdut.mixrfp) - v(xdut.mixrfn)) + 6.0206
let stage1 = db(v(xdut.xlna.d1p) - v(xdut.xlna.d1n)) + 6.0206
let gain_57g_db = lna[0]
let gain_59g_db = lna[2]
let gain_61g_db = lna[4]
let gain_63g_db = lna[6]
let gain_66g_db = lna[9]
let gains = vector(5)
let gains[0] = gain_57g_db
let gains[1] = gain_59g_db
let gains[2] = gain_61g_db
let gains[3] = gain_63g_db
let gains[4] = gain_66g_db
let stage1_61g_db = stage1[4]
let spread_db = vecmax(gains) - vecmin(gains)
echo "gain_57g_db = $&gain_57g_db"
echo "gain_59g_db = $&gain_59g_db"
echo "gain_61g_db = $&gain_61g_db"
echo "gain_63g_db = $&gain_63g_db"
echo "gain_66g_db = $&gain_66g_db"
echo "stage1_61g_db = $&stage1_61g_db"
echo "spread_db = $&spread_db"
.endc
.end
