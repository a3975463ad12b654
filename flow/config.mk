FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT     := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# DESIGN
export DESIGN_NAME   = pixel
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(ROOT)/rtl/pixel.sv $(ROOT)/rtl/calibrator.sv
export SDC_FILE      = $(FLOW_DIR)/pixel.sdc
# 10 MHz leaves room: smallest cells, no speed buffers
export ABC_AREA      = 1
# no stronger drive than a gate's first size
export DONT_USE_CELLS = sg13g2_a21o_2 sg13g2_a21oi_2 sg13g2_and2_2 sg13g2_and3_2 sg13g2_and4_2 \
                        sg13g2_inv_2 sg13g2_inv_4 sg13g2_inv_8 sg13g2_inv_16 sg13g2_mux2_2 \
                        sg13g2_nand2_2 sg13g2_nand2b_2 sg13g2_nor2_2 sg13g2_nor2b_2 sg13g2_nor3_2 \
                        sg13g2_nor4_2 sg13g2_or2_2 sg13g2_or3_2 sg13g2_or4_2 sg13g2_dfrbpq_2

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
# The block sits inside the pixel tile, its ports a few microns from their drivers and loads, so
# they take no buffers of their own; the SDC's drivers and loads still time them.
export DONT_BUFFER_PORTS = 1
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
