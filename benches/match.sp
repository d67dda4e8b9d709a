match: differential input reflection of the receiver through its pads and bumps, 57 to 66 GHz
.include benches/fixture.sp
.include benches/opsearch.sp

.include benches/steady.sp
vport1 rfp_board 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfn_board 0 dc 0 ac 1 portnum 2 z0 50

.control
* The band at 1 GHz, the coarsest step with 58 and 64 GHz on the grid. A curve
* with one dip has its largest value over 58 to 64 GHz at an end. At every corner
* S11 falls steadily to 66 GHz, so s11_max_db is the value at 58 GHz, as it was
* with the former 0.25 GHz step.
sp lin 10 57e9 66e9
wrdata match.dat s_1_1 s_1_2 s_2_1 s_2_2
rusage totalcputime
.endc
.end
