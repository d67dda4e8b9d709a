* tails, sense taps and replica of lna_core in the form of the extracted netlist, other devices left out
.subckt lna_core in1p in1n e1p e1n tail1 sense1 d1p d1n e2p e2n tail2 d2p d2n outp outn bias rep vcc gnd
X0 gnd tail1 gnd rppd l=5.13u w=4u b=0
X1 gnd tail1 gnd rppd l=5.13u w=4u b=0
X2 gnd tail1 gnd rppd l=5.13u w=4u b=0
X3 gnd tail1 gnd rppd l=5.13u w=4u b=0
X4 gnd tail1 gnd rppd l=5.13u w=4u b=0
X5 tail1 sense1 gnd rppd l=1u w=2u b=0
X6 tail1 sense1 gnd rppd l=1u w=2u b=0
X7 tail1 sense1 gnd rppd l=1u w=2u b=0
X8 tail1 sense1 gnd rppd l=1u w=2u b=0
X9 tail1 sense1 gnd rppd l=1u w=2u b=0
X10 tail2 gnd gnd rppd l=5.13u w=4u b=0
X11 tail2 gnd gnd rppd l=5.13u w=4u b=0
X12 tail2 gnd gnd rppd l=5.13u w=4u b=0
X13 tail2 gnd gnd rppd l=5.13u w=4u b=0
X14 tail2 gnd gnd rppd l=5.13u w=4u b=0
X15 tail2 gnd gnd rppd l=5.13u w=4u b=0
X16 net_1 rep gnd rppd l=5.13u w=4u b=0
X17 net_2 net_1 gnd rppd l=5.13u w=4u b=0
X18 net_3 net_2 gnd rppd l=5.13u w=4u b=0
X19 net_4 net_3 gnd rppd l=5.13u w=4u b=0
X20 net_5 net_4 gnd rppd l=5.13u w=4u b=0
X21 net_6 net_5 gnd rppd l=5.13u w=4u b=0
X22 net_7 net_6 gnd rppd l=5.13u w=4u b=0
X23 net_8 net_7 gnd rppd l=5.13u w=4u b=0
X24 net_9 net_8 gnd rppd l=5.13u w=4u b=0
X25 shunt_top net_9 gnd rppd l=5.13u w=4u b=0
X26 gnd shunt_top gnd rppd l=5.13u w=4u b=0
X27 gnd shunt_top gnd rppd l=5.13u w=4u b=0
X28 gnd shunt_top gnd rppd l=5.13u w=4u b=0
X29 gnd shunt_top gnd rppd l=5.13u w=4u b=0
X30 gnd shunt_top gnd rppd l=5.13u w=4u b=0
X31 gnd shunt_top gnd rppd l=5.13u w=4u b=0
X32 gnd shunt_top gnd rppd l=5.13u w=4u b=0
X33 gnd shunt_top gnd rppd l=5.13u w=4u b=0
X34 gnd shunt_top gnd rppd l=5.13u w=4u b=0
X35 gnd shunt_top gnd rppd l=5.13u w=4u b=0
X36 gnd shunt_top gnd rppd l=5.13u w=4u b=0
X37 gnd shunt_top gnd rppd l=5.13u w=4u b=0
X99 gnd shunt_top gnd rppd l=5.13u
+ w=4u b=0
X38 gnd gnd gnd rppd l=5.13u w=4u b=0
X39 gnd gnd gnd rppd l=5.13u w=4u b=0
X40 gnd gnd gnd rppd l=5.13u w=4u b=0
X41 bias net_b1 gnd rppd l=1.54u w=2u b=0
.ends lna_core
