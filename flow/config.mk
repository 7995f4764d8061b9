# Trim loop logic on the IHP SG13G2 cells
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trimloop
export PLATFORM = ihp-sg13g2

# design
RTL ?= $(FLOW_DIR)/../rtl/trimloop.sv
export VERILOG_FILES = $(abspath $(RTL))
export SDC_FILE = $(FLOW_DIR)/trimloop.sdc
export SYNTH_HDL_FRONTEND = slang

# corners repaired by the flow
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# The platform puts the horizontal tracks 0.48 um apart, off the cells' 0.42 um pin
# grid, so we lay our own.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The Liberty fanout limit of 8 applies to the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers, no decap cells
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
