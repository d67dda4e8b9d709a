.include circuits/coil.sp
.include circuits/lna.sp

.param lgnd=250p lsupply=250p lbump=60p cpad=40f iref_dc=100u

* SUPPLIES AND BONDS
vsupply_source vsupply 0 {vdd}
lsupply vsupply vcc {lsupply}
lgnd chipgnd 0 {lgnd}
vvddl_source vddl 0 {vddl}

* DECOUPLING OF THE IP
xdecouple vcc chipgnd cap_cmim w=30u l=30u m=24
xdamped vcc damp cap_cmim w=30u l=30u m=24
xdamp damp chipgnd chipgnd rppd w=20u l=0.5u

* BIAS
* code is the trim code as a number, 8 (1000) at the centre of the DAC
.param code=8
ireference vcc iref {iref_dc}
vtrim3 trim3 chipgnd {floor(code/8)*vddl}
vtrim2 trim2 chipgnd {(floor(code/4)-2*floor(code/8))*vddl}
vtrim1 trim1 chipgnd {(floor(code/2)-2*floor(code/4))*vddl}
vtrim0 trim0 chipgnd {(code-2*floor(code/2))*vddl}
xbias iref trim3 trim2 trim1 trim0 lnab rep vbm vbb ready vddl enh sbh enq sbq vcc vddl chipgnd bias

* QUIET LNA
* The bias block's master leg runs through the replica resistor inside the LNA
* core, so the LNA is biased here with its input terminated and its output open.
vmeter_lna vcc vcc_lna 0
xlna rfp rfn lna_outp lna_outn lnab rep tail1 sense1 vcc_lna vcc_lna chipgnd lna
xbump_rfp rfp_board rfp coil l={lbump}
xbump_rfn rfn_board rfn coil l={lbump}
cpad_rfp rfp chipgnd {cpad}
cpad_rfn rfn chipgnd {cpad}
rrf_p rfp_board 0 50
rrf_n rfn_board 0 50

* IF PADS, BUMPS AND LOADS
xbump_ifp ifp ifp_load coil l={lbump}
xbump_ifn ifn ifn_load coil l={lbump}
cpad_ifp ifp chipgnd {cpad}
cpad_ifn ifn chipgnd {cpad}
rload_ifp ifp_load 0 50
rload_ifn ifn_load 0 50
