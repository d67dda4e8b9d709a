match: differential input reflection of the receiver through its pads and bumps
.include benches/fixture.sp
.include benches/opsearch.sp

.include benches/steady.sp
vport1 rfp_board 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfn_board 0 dc 0 ac 1 portnum 2 z0 50

.control
sp lin 25 58e9 64e9
wrdata match.dat s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
