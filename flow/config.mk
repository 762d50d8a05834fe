export DESIGN_NAME     = belfry_logic
export DESIGN_NICKNAME = belfry_logic
export PLATFORM        = ihp-sg13g2

export FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# RTL
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/belfry_logic.sdc
export BELFRY_SDC         = $(FLOW_DIR)/belfry_logic.sdc

# The half-period paths of ckdiv (its falling edge at 40 % duty) are the tightest.
export ABC_CLOCK_PERIOD_IN_PS = 3538

# Corners: setup on slow, hold on fast
export CORNERS = slow fast

# Floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.62
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

# Clock tree: the Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree, on the port budgets of the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.02
export TNS_END_PERCENT        = 100

# No second repair after global routing: the buffers it put on the half-period paths out of
# early_q left the incremental global route congested (GRT-0116), for no gain in slack.
export SKIP_INCREMENTAL_REPAIR = 1

# Fill without decaps: placed before detailed routing, these stay clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
