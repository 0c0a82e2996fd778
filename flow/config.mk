FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = column_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# clock tree
# the Liberty fanout limit of 8 holds for the tree too: clusters stay at 8,
# and the short buffer distance adds a level below the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export POST_CTS_TCL = $(FLOW_DIR)/tree_names.tcl

# routing
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
