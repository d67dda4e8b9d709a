ground: LNA differential gain at 61 GHz with the 250 pH ground bond and with it shorted
.include benches/fixture.sp
.include benches/opsearch.sp

.include benches/steady.sp

* DIFFERENTIAL SOURCE
vsource_p source_p 0 dc 0 ac 0.5
vsource_n source_n 0 dc 0 ac -0.5
rsource_p source_p rfp_board 50
rsource_n source_n rfn_board 50

.control
ac lin 1 61e9 61e9
let bonded = db(v(xdut.lnap) - v(xdut.lnan))
echo "lna_gain_db = $&bonded"
alterparam lgnd = 1e-15
reset
ac lin 1 61e9 61e9
let shorted = db(v(xdut.lnap) - v(xdut.lnan))
echo "lna_gain_shorted_db = $&shorted"
let shift = abs(ac1.bonded - shorted)
echo "ground_shift_db = $&shift"
.endc
.end
