stability: mixed-mode K and delta of the LNA from 1 to 110 GHz with both 250 pH bonds
.include benches/fixture.sp
.include benches/opsearch.sp

.include benches/steady.sp

* PORTS
* Ports 3 and 4 sit on the LNA output, ahead of the line into the mixer, through
* 1 nF bench blocks so that the bias stays as it is.
vport1 rfp_board 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfn_board 0 dc 0 ac 1 portnum 2 z0 50
vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
vport4 port4 0 dc 0 ac 1 portnum 4 z0 50
cblock3 port3 xdut.lnap 1n
cblock4 port4 xdut.lnan 1n

.control
sp lin 219 1e9 110e9
wrdata stability.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
