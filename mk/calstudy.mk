# STATISTICAL STUDY OF THE CALIBRATOR
ROOT           ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CALSTUDY_SEEDS ?= 10000
CALSTUDY_GAP   ?= 1
CALSTUDY_DIR   := $(ROOT)/build/calstudy
CALSTUDY_BIN   := $(CALSTUDY_DIR)/gap$(CALSTUDY_GAP)/Vcalstudy_tb
CALSTUDY_SRCS  := $(ROOT)/rtl/study/calstudy_tb.sv $(ROOT)/rtl/pixel.sv $(ROOT)/rtl/calibrator.sv $(ROOT)/rtl/study/calibrator_count.sv \
                  $(ROOT)/rtl/study/calibrator_sar.sv

# DISC
# The second-generation disc: a 30 ns pole for its first stage (16 to 43 ns over the corners; its
# neutralised pair keeps a shaped pulse's trip within 30 e of the static trip), a 150 ns decision
# delay, and a 4 mV knee past which it follows the input. +scurve=N prints its S-curve, N holds a
# point.
CALSTUDY_DISC ?= +disc_tau_ns=30 +disc_knee_mv=4 +latency_ns=150

# CASES
# name : noise at SHO (e rms, .noise at 0 or 1 nA) : untrimmed sigma (e) : trim LSB (e) : series
# share : trim LSB (mV).
# Noise from the noise bench, LSB from the disc bench (1.389 / 1.586 / 1.291 mV) over each
# corner's gain (0.371 / 0.431 / 0.301 V/fC, pulse bench), series share of the power at 0 nA
# from the channel bench's fit of the .noise density at SHO (0.69 / 0.66 / 0.71), and at 1 nA the
# same series part over the 1 nA noise; all on the extracted core, nominal runs at each corner.
# The untrimmed sigma is the channel bench's over 20 seeds (clean-clone CI run of commit cefd404).
# The parallel-only cases show what the series share is worth.
CALSTUDY_CASES := \
  tt_0na:35.6:98:23.4:0.69:1.389 \
  ss_cold_0na:30.5:95:23.0:0.66:1.586 \
  ff_hot_0na:42.5:111:26.8:0.71:1.291 \
  tt_1na:77.9:98:23.4:0.15:1.389 \
  ss_cold_1na:81.6:95:23.0:0.09:1.586 \
  ff_hot_1na:75.9:111:26.8:0.22:1.291 \
  tt_0na_parallel_only:35.6:98:23.4:0:1.389 \
  ss_cold_0na_parallel_only:30.5:95:23.0:0:1.586 \
  ff_hot_0na_parallel_only:42.5:111:26.8:0:1.291

.PHONY: calstudy calstudy-build calstudy-scurve
calstudy-build: $(CALSTUDY_BIN)

$(CALSTUDY_BIN): $(CALSTUDY_SRCS) $(ROOT)/mk/calstudy.mk
	rm -rf $(dir $@)
	mkdir -p $(dir $@)
	verilator --binary --timing --assert -Wall -j 2 --top-module calstudy_tb -GVOTE_GAP=$(CALSTUDY_GAP) \
	  -Mdir $(dir $@) -o Vcalstudy_tb $(CALSTUDY_SRCS) > $(dir $@)verilator.log 2>&1 \
	  || { tail -20 $(dir $@)verilator.log; exit 1; }

calstudy: $(CALSTUDY_BIN)
	@set -o pipefail; for entry in $(CALSTUDY_CASES); do \
	  IFS=: read -r name noise spread lsb series lsb_mv <<< "$$entry"; \
	  $(CALSTUDY_BIN) +case=$$name +noise_e=$$noise +spread_e=$$spread +lsb_e=$$lsb +series=$$series \
	    +lsb_mv=$$lsb_mv $(CALSTUDY_DISC) +seeds=$(CALSTUDY_SEEDS) | grep -v '^- ' || exit 1; \
	  echo; \
	done

calstudy-scurve: $(CALSTUDY_BIN)
	@$(CALSTUDY_BIN) +case=tt_0na_scurve +noise_e=35.6 +spread_e=98 +lsb_e=23.4 +series=0.69 +lsb_mv=1.389 \
	  $(CALSTUDY_DISC) +seeds=2 +ends=0 +scurve=400 | grep -E '^(case|scurve|disc|noise|rho)'
