read_lef $::env(TRIM_PLATFORM)/lef/sg13g2_tech.lef
read_lef $::env(TRIM_PLATFORM)/lef/sg13g2_stdcell.lef
read_liberty $::env(TRIM_LIB)
read_db $::env(TRIM_RESULTS)/6_final.odb

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TRIM_PLATFORM)/rcx_patterns.rules
write_spef $::env(TRIM_RESULTS)/sta_$::env(TRIM_CORNER).spef
read_spef $::env(TRIM_RESULTS)/sta_$::env(TRIM_CORNER).spef

# CONSTRAINTS
# The committed SDC, with the 5 % derate, read with the tree built and its
# wiring known so that the port budgets follow the tree at this corner.
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)
set_propagated_clock [all_clocks]
if {[llength [all_clocks]] != 1 || [llength [all_registers]] == 0} {
  error "the SDC left no clocked register to time"
}

# REPORTS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_design_area

puts "worst_setup_ns [format %.4f [worst_slack -max]]"
puts "worst_hold_ns [format %.4f [worst_slack -min]]"
