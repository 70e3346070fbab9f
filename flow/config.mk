# The calibration logic through the stock ORFS flow for ihp-sg13g2 (run by flow/run.sh)
export DESIGN_NAME     = cal_logic
export DESIGN_NICKNAME = cal_logic
export PLATFORM        = ihp-sg13g2

export FLOW_DIR        := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES   = $(FLOW_DIR)/../rtl/cal_logic.sv $(FLOW_DIR)/../rtl/sar_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the same path under a name of our own
export CAL_SDC         = $(FLOW_DIR)/constraint.sdc

# Repair at both corners, not one (signoff help closing)
export CORNERS         = slow fast
export HOLD_SLACK_MARGIN = 0.1

# A small block: some 60 registers
export CORE_UTILIZATION = 30
export PLACE_DENSITY   = 0.65

# Tracks on the cells' grid, and a lighter layer adjustment (routing in a third of the time)
export MAKE_TRACKS     = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL   = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repaired on the built tree, with the SDC read again (port delays from the tree)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL    = $(FLOW_DIR)/post_cts.tcl

# No decap cells among the fillers
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2
