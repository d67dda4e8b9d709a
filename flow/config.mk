FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_sar.sv
export SDC_FILE = $(FLOW_DIR)/trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs one corner unless both are named.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# The stock repair after the tree is replaced by post_cts.tcl, which first
# reads the SDC again. The flow no longer names the SDC at that step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export TRIM_SDC = $(SDC_FILE)

# FLOORPLAN
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
# Pins two tracks apart left the detailed router a spacing fault by clk that
# took it three minutes to clear.
export PLACE_PINS_ARGS = -min_distance 4
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# The library's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Fillers go in ahead of the detailed router, without decaps. The stock fill
# step after routing is left empty.
export FILL_CELLS =
export TRIM_FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

export OR_SEED = 7
