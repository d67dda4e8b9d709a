current_design trim_sar

# CLOCK
set clk_period 1.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {rst_n ready cmp enable}]
set_load 0.01 [get_ports {trim[*] done bias_enable}]

# Port budgets count from the mean clock arrival at the registers, as the
# host sees them once its own clock tree is balanced against this one. Before
# the tree is built this is the plain clock.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set port_delay [expr {0.2 * $clk_period}]

# ready, cmp and enable are asynchronous to clk and each enters a two-flop synchroniser,
# so any arrival is safe and no exception is needed. They get the same plain
# budget as the other ports, which keeps the wire to the first flop short.
# rst_n is released while ready_sync is still low, so the search cannot start
# on a clock that only some flops see leave reset.
set_input_delay {*}$outside $port_delay [get_ports {rst_n ready cmp enable}]
set_output_delay {*}$outside $port_delay [get_ports {trim[*] done bias_enable}]
