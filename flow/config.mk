# Calibration logic on ihp-sg13g2

TVFC_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = tvfc_cal
export DESIGN_NICKNAME = tvfc_cal

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(TVFC_FLOW)/../rtl/tvfc_cal.sv
export SDC_FILE = $(TVFC_FLOW)/tvfc_cal.sdc

# The flow unsets SDC_FILE before its own hooks run, so they read this name.
export TVFC_SDC = $(TVFC_FLOW)/tvfc_cal.sdc

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(TVFC_FLOW)/make_tracks.tcl

# Repair both Liberty corners, not the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# The Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Small buffers for the tree
# At 32 MHz the tree has slack to spare, and the big buffers that it takes by
# default draw a third of the logic's power.
export CTS_BUF_LIST = sg13g2_buf_2

# Repair timing once the tree is built, against the propagated clock
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TVFC_FLOW)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(TVFC_FLOW)/fastroute.tcl

# Decap cells are left out of the fill, so the routed fill stays clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
