# LOGIC BENCHES OF THE PIXEL
# Only figures reach standard output; build logs and the runs' own output go to build/rtl. The
# study's binary comes from calstudy.mk, which is included first.

ROOT              ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
RTL_SEEDS         ?= 10000
RTL_COLUMN_RUNS   ?= 6
RTL_STUDY_SEEDS   ?= 10000
RTL_PARAMS        ?= $(ROOT)/model/params
RTL_CALIBRATOR    ?= $(ROOT)/rtl/calibrator.sv
RTL_PIXEL         ?= $(ROOT)/rtl/pixel.sv
RTL_LOGIC         := $(RTL_PIXEL) $(RTL_CALIBRATOR)
RTL_DIR           ?= $(ROOT)/build/rtl
RTL_OUT           := $(RTL_DIR)/out
RTL_TB_BIN        := $(RTL_DIR)/tb/Vcalibrator_tb
RTL_COLUMN_BIN    := $(RTL_DIR)/column/Vcolumn_tb
RTL_RESET_VVP     := $(RTL_DIR)/reset/reset_tb.vvp
RTL_TB_SRCS       := $(ROOT)/rtl/tb/model.vlt $(ROOT)/rtl/tb/calibrator_tb.sv $(RTL_LOGIC) \
                     $(ROOT)/model/channel.sv
RTL_COLUMN_SRCS   := $(ROOT)/rtl/tb/model.vlt $(ROOT)/rtl/tb/column_tb.sv $(RTL_LOGIC) $(ROOT)/model/channel.sv
RTL_STUDY_CASES   := tt_0na ss_cold_0na ff_hot_0na tt_1na ss_cold_1na ff_hot_1na
RTL_OUTPUTS       := $(RTL_OUT)/bench.txt $(RTL_OUT)/column.txt $(RTL_OUT)/reset.txt $(RTL_STUDY_CASES:%=$(RTL_OUT)/study_%.txt)

.PHONY: rtl-bench rtl-reset rtl-build rtl-outputs rtl-force

# BUILDS
# -O2 halves the bench's run time against Verilator's default -Os.
$(RTL_TB_BIN): $(RTL_TB_SRCS) $(ROOT)/rtl/tb/random.svh $(RTL_PARAMS)/tt.svh $(ROOT)/mk/rtl-bench.mk
	@rm -rf $(dir $@)
	@mkdir -p $(dir $@)
	@verilator --binary --timing --assert -Wall -j 2 -MAKEFLAGS OPT_FAST=-O2 --top-module calibrator_tb \
	  -I$(RTL_PARAMS) -I$(ROOT)/rtl/tb -Mdir $(dir $@) -o Vcalibrator_tb $(RTL_TB_SRCS) > $(dir $@)verilator.log 2>&1 \
	  || { tail -20 $(dir $@)verilator.log >&2; exit 1; }

$(RTL_COLUMN_BIN): $(RTL_COLUMN_SRCS) $(ROOT)/rtl/tb/random.svh $(RTL_PARAMS)/tt.svh $(ROOT)/mk/rtl-bench.mk
	@rm -rf $(dir $@)
	@mkdir -p $(dir $@)
	@verilator --binary --timing --assert -Wall -j 2 -MAKEFLAGS OPT_FAST=-O2 --top-module column_tb \
	  -I$(RTL_PARAMS) -I$(ROOT)/rtl/tb -Mdir $(dir $@) -o Vcolumn_tb $(RTL_COLUMN_SRCS) > $(dir $@)verilator.log 2>&1 \
	  || { tail -20 $(dir $@)verilator.log >&2; exit 1; }

$(RTL_RESET_VVP): $(ROOT)/rtl/tb/reset_tb.sv $(RTL_LOGIC) $(ROOT)/mk/rtl-bench.mk
	@mkdir -p $(dir $@)
	@iverilog -g2012 -o $@ $(ROOT)/rtl/tb/reset_tb.sv $(RTL_LOGIC) > $(dir $@)iverilog.log 2>&1 \
	  || { rm -f $@; cat $(dir $@)iverilog.log >&2; exit 1; }

$(RTL_PARAMS)/tt.svh:
	@echo "make: $@ is missing: make model-params writes the tt corner's fit there" >&2; exit 1

rtl-build: $(RTL_TB_BIN) $(RTL_COLUMN_BIN) $(RTL_RESET_VVP) $(CALSTUDY_BIN)

# RUNS
# Each run writes its file whole or not at all; two run at a time.
$(RTL_OUT)/bench.txt: $(RTL_TB_BIN) rtl-force
	@mkdir -p $(dir $@)
	@rm -f $@
	@$(RTL_TB_BIN) +seeds=$(RTL_SEEDS) > $@.part
	@mv $@.part $@

$(RTL_OUT)/column.txt: $(RTL_COLUMN_BIN) rtl-force
	@mkdir -p $(dir $@)
	@rm -f $@
	@$(RTL_COLUMN_BIN) +runs=$(RTL_COLUMN_RUNS) > $@.part
	@mv $@.part $@

$(RTL_OUT)/reset.txt: $(RTL_RESET_VVP) rtl-force
	@mkdir -p $(dir $@)
	@rm -f $@
	@vvp -n $(RTL_RESET_VVP) > $@.part
	@mv $@.part $@

$(RTL_OUT)/study_%.txt: $(CALSTUDY_BIN) rtl-force
	@mkdir -p $(dir $@)
	@rm -f $@
	@entry='$(filter $*:%,$(CALSTUDY_CASES))'; \
	  [ -n "$$entry" ] || { echo "make: no study case $*" >&2; exit 1; }; \
	  IFS=: read -r name noise spread lsb series lsb_mv <<< "$$entry"; \
	  $(CALSTUDY_BIN) +case=$$name +noise_e=$$noise +spread_e=$$spread +lsb_e=$$lsb +series=$$series \
	    +lsb_mv=$$lsb_mv $(CALSTUDY_DISC) +seeds=$(RTL_STUDY_SEEDS) > $@.part
	@mv $@.part $@

rtl-outputs: $(RTL_OUTPUTS)

rtl-force:

# FIGURES
# A failed check is a figure; a run that fails or leaves a figure out stops with an error. The
# failures figure adds the calibrator bench's and the column bench's.
rtl-bench:
	@mkdir -p $(RTL_DIR)
	@$(MAKE) --no-print-directory rtl-build > $(RTL_DIR)/build.log 2>&1 \
	  || { tail -30 $(RTL_DIR)/build.log >&2; echo "make: the logic benches did not build" >&2; exit 1; }
	@$(MAKE) --no-print-directory -j 2 rtl-outputs > $(RTL_DIR)/run.log \
	  || { cat $(RTL_DIR)/run.log >&2; echo "make: a logic simulation failed" >&2; exit 1; }
	@grep -E '^[a-z_]+ = -?[0-9]+$$' $(RTL_OUT)/bench.txt | sed 's/^failures = /calibrator_failures = /'
	@grep -E '^column_[a-z_]+ = -?[0-9]+$$' $(RTL_OUT)/column.txt
	@calibrator=$$(sed -n -E 's/^failures = ([0-9]+)$$/\1/p' $(RTL_OUT)/bench.txt); \
	  column=$$(sed -n -E 's/^column_failures = ([0-9]+)$$/\1/p' $(RTL_OUT)/column.txt); \
	  [ -n "$$calibrator" ] || { echo "make: the calibrator bench printed no failures figure" >&2; exit 1; }; \
	  [ -n "$$column" ] || { echo "make: the column bench printed no failures figure" >&2; exit 1; }; \
	  echo "failures = $$((calibrator + column))"
	@grep -E '^reset_x = [0-9]+$$' $(RTL_OUT)/reset.txt \
	  || { echo "make: the reset test printed no reset_x figure" >&2; exit 1; }
	@for name in $(RTL_STUDY_CASES); do \
	  sigma=$$(sed -n -E 's/^sigma_e = ([0-9.]+)$$/\1/p' $(RTL_OUT)/study_$$name.txt); \
	  [ -n "$$sigma" ] || { echo "make: study case $$name printed no sigma" >&2; exit 1; }; \
	  echo "sigma_$${name}_e = $$sigma"; \
	done

rtl-reset:
	@$(MAKE) --no-print-directory $(RTL_RESET_VVP) > /dev/null
	@vvp -n $(RTL_RESET_VVP) | grep -E '^reset_x = [0-9]+$$' \
	  || { echo "make: the reset test printed no reset_x figure" >&2; exit 1; }
