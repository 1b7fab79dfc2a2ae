# Kimro counter in the stock flow

# Project paths, absolute so the flow can run from any folder
export KIMRO_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export KIMRO_ROOT := $(abspath $(KIMRO_FLOW_DIR)/..)

export DESIGN_NAME = kimro_counter
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(KIMRO_ROOT)/rtl/kimro_counter.sv
export SDC_FILE = $(KIMRO_FLOW_DIR)/constraint.sdc

# The post-CTS hook reads the SDC through this name, because SDC_FILE is
# unset by the time it runs.
export KIMRO_SDC = $(SDC_FILE)

# Repair and time at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Small die, about 70 flops
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaves are kept to 8
# sinks and the root is buffered along its run.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree in our own hook, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KIMRO_FLOW_DIR)/post_cts.tcl

# Routing tracks on the cells' grid and a lighter layer adjustment
export MAKE_TRACKS = $(KIMRO_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(KIMRO_FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill to keep the routed layout clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
