standby: IP supply currents and device limits with enable low, at the corner and at 85 C
.include benches/fixture.sp

* SOURCES
* enable is low from the start, and vcc ramps as at power-up. The code is 1000,
* which no DAC branch carries in standby.
vsupply_source vsupply 0 dc {vdd} pwl(0 0 0.5n 0 10.5n {vdd})
vvddl_source vddl_supply 0 {vddl}
venable_source bias_enable chipgnd 0
vtrim3 trim3_in chipgnd {vddl}
vtrim2 trim2_in chipgnd 0
vtrim1 trim1_in chipgnd 0
vtrim0 trim0_in chipgnd 0
rrf_p rfp_board 0 50
rrf_n rfn_board 0 50
rlo_p lop_board 0 50
rlo_n lon_board 0 50

* The supply currents come from a transient, since an operating point that
* fails becomes a transient one without a word. The device limits come from an
* operating point, with every device current saved, so that a device carrying
* none is judged against vbc_max.
.options savecurrents
.param tmax=200p
.csparam step_max={tmax}

.control
echo "setup: window_start 110e-9"
echo "setup: window_stop 120e-9"
listing e > soa_listing.txt

save all
op
print all > standby_nodes.txt
save i(vipvcc) i(vipvddl) i(viref)
tran 10p 120n 0 $&step_max uic
wrdata standby.dat i(vipvcc) i(vipvddl) i(viref)
rusage time

* No corner pairs its supply with 85 C. Each runs again there, as in soa_hot.
reset
option temp = 85
save all
op
print all > standby_hot_nodes.txt
save i(vipvcc) i(vipvddl) i(viref)
tran 10p 120n 0 $&step_max uic
wrdata standby_hot.dat i(vipvcc) i(vipvddl) i(viref)
rusage time

* Without vddl neither pull-down of the level shifter conducts, and its
* always-on PMOS must still hold the IP in standby.
reset
alter vvddl_source dc = 0
save i(vipvcc) i(vipvddl) i(viref)
tran 10p 120n 0 $&step_max uic
wrdata standby_novddl.dat i(vipvcc) i(vipvddl) i(viref)
rusage time
.endc
.end
