.subckt lna rfp rfn outp outn bias rep tail1 sense1 enh vcc gnd
xcore in1p in1n e1p e1n tail1 sense1 d1p d1n e2p e2n tail2 d2p d2n outp outn bias rep enh vcc gnd lna_core

* INPUT BASE COILS
* Base and degeneration coils together match the pads and bumps to 100 ohm differential
xlb1p rfp in1p coil l=165p
xlb1n rfn in1n coil l=165p

* DEGENERATION
* 50 pH in stage 2 takes about 10 dB out of the LNA, keeps stage 2 linear and narrows
* the gain spread over the corners. Its base then loads the stage-1 tank, which
* runs at a low Q anyway.
xle1p e1p tail1 coil l=37p
xle1n e1n tail1 coil l=37p
xle2p e2p tail2 coil l=50p
xle2n e2n tail2 coil l=50p

* LOADS
xld1p d1p vcc coil l=87p
xld1n d1n vcc coil l=87p
xld2p d2p vcc coil l=130p
xld2n d2n vcc coil l=130p
.ends lna
