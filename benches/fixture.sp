.include circuits/cloak_rx.sp

.param lgnd=250p lsupply=250p lbump=60p cpad=40f iref_dc=100u

* IP
* The meters carry the IP's own supply currents. The user's iref mirror below
* draws from vcc outside them.
xdut rfp rfn lop lon ifp ifn iref trim3 trim2 trim1 trim0 cmp ready enable vcc_ip vddl_ip chipgnd cloak_rx
vipvcc vcc vcc_ip 0
vipvddl vddl vddl_ip 0

* BONDS
lgnd chipgnd 0 {lgnd}
lsupply vsupply vcc {lsupply}
rvddl vddl_supply vddl 1

* BUMPS AND PADS
xbump_rfp rfp_board rfp coil l={lbump}
xbump_rfn rfn_board rfn coil l={lbump}
xbump_lop lop_board lop coil l={lbump}
xbump_lon lon_board lon coil l={lbump}
xbump_ifp ifp ifp_load coil l={lbump}
xbump_ifn ifn ifn_load coil l={lbump}
cpad_rfp rfp chipgnd {cpad}
cpad_rfn rfn chipgnd {cpad}
cpad_lop lop chipgnd {cpad}
cpad_lon lon chipgnd {cpad}
cpad_ifp ifp chipgnd {cpad}
cpad_ifn ifn chipgnd {cpad}

* IF LOADS
rload_ifp ifp_load 0 50
rload_ifn ifn_load 0 50

* REFERENCE CURRENT
* A user's PMOS mirror on the same vcc feeds the pin, so a pin voltage too close
* to vcc starves it. viref meters the current that enters the pin.
ireference iref_gate chipgnd {iref_dc}
xiref_ref iref_gate iref_gate vcc vcc sg13_hv_pmos w=20u l=2u ng=4
xiref_out iref_drain iref_gate vcc vcc sg13_hv_pmos w=20u l=2u ng=4
viref iref_drain iref 0
rleak_iref iref vcc 100meg
cleak_iref iref vcc 0.5p

* LOGIC BUFFERS
xbuf_trim3 trim3 trim3_in vddl chipgnd sg13g2_buf_1
xbuf_trim2 trim2 trim2_in vddl chipgnd sg13g2_buf_1
xbuf_trim1 trim1 trim1_in vddl chipgnd sg13g2_buf_1
xbuf_trim0 trim0 trim0_in vddl chipgnd sg13g2_buf_1
xbuf_cmp cmp_out cmp vddl chipgnd sg13g2_buf_1
xbuf_ready ready_out ready vddl chipgnd sg13g2_buf_1
xbuf_enable enable bias_enable vddl chipgnd sg13g2_buf_1

