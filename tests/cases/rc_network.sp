rc_network: 40 ohm in series with each pin and 50 fF across the output pins, four ports of 50 ohm
vport1 in_p 0 dc 0 ac 1 portnum 1 z0 50
vport2 in_n 0 dc 0 ac 1 portnum 2 z0 50
vport3 out_p 0 dc 0 ac 1 portnum 3 z0 50
vport4 out_n 0 dc 0 ac 1 portnum 4 z0 50
rseries_p in_p out_p 40
rseries_n in_n out_n 40
cacross out_p out_n 50f

.control
sp lin 11 10e9 110e9
wrdata rc_network.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
