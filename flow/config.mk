# cf_cal on ihp-sg13g2 (flow/run.tcl runs it)
CF_CAL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cf_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(CF_CAL_FLOW_DIR)/../rtl/cf_cal.sv
export SDC_FILE      = $(CF_CAL_FLOW_DIR)/cf_cal.sdc

# one thread, so that the CPU time stays that of one core
export NUM_CORES = 1

# repair at both Liberty corners, not the typical one alone
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid; global routing leaves 30% of each layer spare
export MAKE_TRACKS   = $(CF_CAL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CF_CAL_FLOW_DIR)/fastroute.tcl

# no decaps
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(CF_CAL_FLOW_DIR)/fill.tcl
