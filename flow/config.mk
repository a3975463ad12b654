FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT     := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# DESIGN
export DESIGN_NAME   = pixel
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(ROOT)/rtl/pixel.sv $(ROOT)/rtl/calibrator.sv
export SDC_FILE      = $(FLOW_DIR)/pixel.sdc
# 10 MHz leaves room: smallest cells, no speed buffers
export ABC_AREA      = 1

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# Followpin rails only, so the core reaches to the pins' margin.
export CORE_UTILIZATION  = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PDN_TCL           = $(FLOW_DIR)/pdn.tcl
export MAKE_TRACKS       = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 20
# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
