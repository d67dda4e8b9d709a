.subckt mixer rfp rfn lop lon ifp ifn vbm enh vcc gnd

* RF INPUT COUPLING AND BIAS
* The RF pair's bases settle through these resistors after a kick on the IF
* nodes. At 3.6 um the settling still showed 2 to 3 ns later, so they are kept
* short (about 0.6 kohm).
xcrfp rfp brfp cap_cmim w=10u l=10u
xcrfn rfn brfn cap_cmim w=10u l=10u
xrbp vbm brfp gnd rppd w=0.5u l=1.2u
xrbn vbm brfn gnd rppd w=0.5u l=1.2u
cwrfp brfp gnd 3f
cwrfn brfn gnd 3f

* RF PAIR
* Nx=2 at 1 mA per Nx keeps fT near 300 GHz (device tables in doc/devices, tt) and halves
* the model's own 28 ohm emitter resistance of an Nx=1 device.
xq1 cmp brfp ep gnd npn13G2 Nx=2
xq2 cmn brfn en gnd npn13G2 Nx=2
xrep ep tail gnd rppd w=10u l=0.52u
xren en tail gnd rppd w=10u l=0.52u
xrtail tail gnd gnd rppd w=25.5u l=1.63u     ; 5.0 mA at tt for the output swing, 0.10 V
cwcmp cmp gnd 3f
cwcmn cmn gnd 3f

* SWITCHING QUAD
* Nx=2 so the quad emitter resistance stays low against the LO swing.
xq3 ifp blop cmp gnd npn13G2 Nx=2
xq4 ifn blon cmp gnd npn13G2 Nx=2
xq5 ifp blon cmn gnd npn13G2 Nx=2
xq6 ifn blop cmn gnd npn13G2 Nx=2

* LOADS
xrlp vcc ifp gnd rppd w=4u l=3.63u
xrln vcc ifn gnd rppd w=4u l=3.63u

* LO INPUT COUPLING AND BIAS
* The LO bias resistors are low on purpose. At 35 ohm a side they load the
* 0 dBm LO down to about 0.15 V peak on each base, which limits the forward
* base-collector bias of the quad at the LO peak. The gain is flat against LO
* level there.
xclop lop blop cap_cmim w=14u l=14u
xclon lon blon cap_cmim w=14u l=14u
xrlbp blop lobias gnd rppd w=6u l=0.56u
xrlbn blon lobias gnd rppd w=6u l=0.56u
cwlop blop gnd 4f
cwlon blon gnd 4f

* LO BIAS DIVIDER
* The quad bases sit at 0.78 of vcc and the RF pair's bases 0.13 V below the
* bias block's line, so that at ss_cold, where the stack is shortest, the pair
* and the quad are each at most 0.17 V forward base to collector at DC. Both
* keep their VCE above 0.7 V there.
* The switch opens the divider in standby, and the quad bases rise to vcc,
* where their collectors are. xrdbot is shortened by its 48 ohm at tt.
xrdtop vcc lobias gnd rppd w=0.5u l=2.33u
xrdbot lobias lobsw gnd rppd w=0.5u l=8.96u
xmlob lobsw enh gnd gnd sg13_hv_nmos w=40u l=0.5u ng=8 as=7.7e-12 ad=7.7e-12 ps=56u pd=56u
xcdec lobias gnd cap_cmim w=20u l=20u
.ends mixer
