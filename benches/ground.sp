ground: LNA gain at 61 GHz with the 250 pH ground bond and with it shorted, differential and single-ended
.include benches/fixture.sp
.include benches/opsearch.sp

.include benches/steady.sp

* SOURCE
.param mag_p=0.5 mag_n=0.5
vsource_p source_p 0 dc 0 ac {mag_p}
vsource_n source_n 0 dc 0 ac {mag_n} 180
rsource_p source_p rfp_board 50
rsource_n source_n rfn_board 50

.control
* Both drives run at the deck's lgnd before it is shorted, so that a sweep of
* lgnd (signoff sim --at lgnd=...) gives the gain of each drive at each value.

* DIFFERENTIAL DRIVE, BONDED
ac lin 1 61e9 61e9
let bonded = db(v(xdut.lnap) - v(xdut.lnan))
echo "lna_gain_db = $&bonded"

* ONE SIDE, BONDED
* The same core used single-ended: rfp driven, rfn on its 50 ohm termination,
* output taken at lnap against board ground. Its signal current returns
* through the bond.
alterparam mag_p = 1
alterparam mag_n = 0
reset
ac lin 1 61e9 61e9
let single_bonded = db(v(xdut.lnap))
echo "single_gain_db = $&single_bonded"

* ONE SIDE, SHORTED
alterparam lgnd = 1e-15
reset
ac lin 1 61e9 61e9
let single_shorted = db(v(xdut.lnap))
echo "single_gain_shorted_db = $&single_shorted"
let single_shift = abs(ac2.single_bonded - single_shorted)
echo "single_shift_db = $&single_shift"

* DIFFERENTIAL DRIVE, SHORTED
alterparam mag_p = 0.5
alterparam mag_n = 0.5
reset
ac lin 1 61e9 61e9
let shorted = db(v(xdut.lnap) - v(xdut.lnan))
echo "lna_gain_shorted_db = $&shorted"
let shift = abs(ac1.bonded - shorted)
echo "ground_shift_db = $&shift"
.endc
.end
