vsupply_source vsupply 0 {vdd}
vvddl_source vddl_supply 0 {vddl}
venable_source bias_enable chipgnd {vddl}
rlo_p lop_board 0 50
rlo_n lon_board 0 50
