FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sar_logic.sdc

# Repair at both Liberty corners, not only the typical one. No setup margin is set,
# since the latch that borrows ends with a slack of exactly zero and repair would
# chase it.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# small die without pads; the margin leaves room for the platform's core ring
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7

# Liberty's fanout limit of 8 also binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid, and less derating of the routing layers
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
