# PIXEL LOGIC AS D_COSIM LIBRARIES
# calibrator_cosim is one pixel's logic with its counter idle (the channel bench); column_cosim is
# four pixels' logic as one chain.
# vlnggen names its output after the first source ending in ".v"; with .sv sources it
# finds none and writes ".so" and "_obj_dir" in the working folder, so the rule renames
# the library. It also refuses to run where an inputs.h lies, hence its own folder.

ROOT        ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
COSIM_DIR        := $(ROOT)/build/cosim
COSIM_LIB        := $(COSIM_DIR)/calibrator_cosim.so
COSIM_SRCS       := $(ROOT)/rtl/calibrator_cosim.sv $(ROOT)/rtl/pixel.sv $(ROOT)/rtl/calibrator.sv
COSIM_COLUMN_DIR := $(ROOT)/build/cosim-column
COSIM_COLUMN_LIB := $(COSIM_COLUMN_DIR)/column_cosim.so
COSIM_COLUMN_SRCS := $(ROOT)/rtl/column_cosim.sv $(ROOT)/rtl/pixel.sv $(ROOT)/rtl/calibrator.sv
VERILATOR_OPTS   ?= -Wall

.PHONY: cosim cosim-clean
cosim: $(COSIM_LIB) $(COSIM_COLUMN_LIB)

$(COSIM_LIB): $(COSIM_SRCS) $(ROOT)/mk/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module calibrator_cosim $(VERILATOR_OPTS) $(COSIM_SRCS) > vlnggen.log 2>&1
	test -f $(COSIM_DIR)/.so || { tail -20 $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@

$(COSIM_COLUMN_LIB): $(COSIM_COLUMN_SRCS) $(ROOT)/mk/cosim.mk
	rm -rf $(COSIM_COLUMN_DIR)
	mkdir -p $(COSIM_COLUMN_DIR)
	cd $(COSIM_COLUMN_DIR) && ngspice vlnggen -- --top-module column_cosim $(VERILATOR_OPTS) $(COSIM_COLUMN_SRCS) \
	  > vlnggen.log 2>&1
	test -f $(COSIM_COLUMN_DIR)/.so || { tail -20 $(COSIM_COLUMN_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_COLUMN_DIR)/.so $@

cosim-clean:
	rm -rf $(COSIM_DIR) $(COSIM_COLUMN_DIR)
