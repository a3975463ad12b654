FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT     := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# DESIGN
export DESIGN_NAME   = calibrator
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(ROOT)/rtl/calibrator.sv
export SDC_FILE      = $(FLOW_DIR)/calibrator.sdc
# 10 MHz leaves room: smallest cells, no speed buffers
export ABC_AREA      = 1

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
# The power ring needs a core of 100 um or more, 20 um inside the die. Core edges lie
# on the 0.48 um columns and the 3.78 um rows: 210 columns, 27 rows.
export DIE_AREA   = 0 0 141.12 147.42
export CORE_AREA  = 20.16 22.68 120.96 124.74
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 20
# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
