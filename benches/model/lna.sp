model lna: differential S-parameters from the RF board pins to the mixer input, 47 to 66 GHz, and the LNA tail currents
.include benches/fixture.sp
.include benches/opsearch.sp

.include benches/steady.sp

* PORTS
* Ports 3 and 4 sit on the mixer input, behind the line, through 1 nF bench
* blocks. The mixer stays connected, so the two-port carries its real load and
* the model terminates port 2 in an open circuit.
vport1 rfp_board 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfn_board 0 dc 0 ac 1 portnum 2 z0 50
vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
vport4 port4 0 dc 0 ac 1 portnum 4 z0 50
cblock3 port3 xdut.mixrfp 1n
cblock4 port4 xdut.mixrfn 1n

.control
* TRIMMED CODE
op
let tail1 = i(l.xdut.xlna.xle1p.l1) + i(l.xdut.xlna.xle1n.l1)
let tail2 = i(l.xdut.xlna.xle2p.l1) + i(l.xdut.xlna.xle2n.l1)
let pin = i(viref)
echo "tails: found $&tail1 $&tail2 $&pin"
* from 47 GHz, so that the image of 61 GHz (51 GHz) is on the grid
sp lin 20 47e9 66e9
wrdata lna_found.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
destroy all

* ONE LSB AWAY
* The LSB is set low and then high with the upper bits as found, so one of
* these two runs repeats the found code and the other lies one LSB from it.
alterparam code0 = 0
reset
op
let tail1 = i(l.xdut.xlna.xle1p.l1) + i(l.xdut.xlna.xle1n.l1)
let tail2 = i(l.xdut.xlna.xle2p.l1) + i(l.xdut.xlna.xle2n.l1)
let pin = i(viref)
echo "tails: lsb0 $&tail1 $&tail2 $&pin"
sp lin 10 57e9 66e9
wrdata lna_lsb0.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
destroy all

alterparam code0 = 1
reset
op
let tail1 = i(l.xdut.xlna.xle1p.l1) + i(l.xdut.xlna.xle1n.l1)
let tail2 = i(l.xdut.xlna.xle2p.l1) + i(l.xdut.xlna.xle2n.l1)
let pin = i(viref)
echo "tails: lsb1 $&tail1 $&tail2 $&pin"
sp lin 10 57e9 66e9
wrdata lna_lsb1.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
destroy all
rusage time
.endc
.end
