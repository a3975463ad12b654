# STATISTICAL STUDY OF THE CALIBRATOR
ROOT           ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CALSTUDY_SEEDS ?= 10000
CALSTUDY_GAP   ?= 1
CALSTUDY_DIR   := $(ROOT)/build/calstudy
CALSTUDY_BIN   := $(CALSTUDY_DIR)/gap$(CALSTUDY_GAP)/Vcalstudy_tb
CALSTUDY_SRCS  := $(ROOT)/rtl/study/calstudy_tb.sv $(ROOT)/rtl/calibrator.sv $(ROOT)/rtl/study/calibrator_count.sv \
                  $(ROOT)/rtl/study/calibrator_sar.sv

# DISC
# The fitted disc: a 250 ns pole that averages the fast series noise (the S-curve's width,
# ~0.6 of the noise at SHO) and a 4 mV knee past which it follows the input (brief, large
# excursions pass as short HIT pulses). +scurve=N prints its S-curve, N holds a point.
CALSTUDY_DISC ?= +disc_tau_ns=250 +disc_knee_mv=4 +latency_ns=200

# CASES
# name : noise at SHO (e rms, .noise at 0 or 1 nA) : untrimmed sigma (e) : trim LSB (e) : series
# share : trim LSB (mV).
# The LSB in electrons is each corner's DAC LSB (1.037 / 1.078 / 1.047 mV, trim DAC block deck)
# over its gain (0.353 / 0.392 / 0.294 V/fC). The series share of the noise power at 0 nA is the
# channel bench's fit of the .noise density at SHO (0.72 / 0.67 / 0.75); at 1 nA the same series
# part over the 1 nA noise. The parallel-only cases show what the share is worth.
# tt_0na_lsb1p2 takes the 1.2 mV LSB that the whole channel shows at the trip (21.2 e).
CALSTUDY_CASES := \
  tt_0na:35.7:111:18.3:0.72:1.037 \
  ss_cold_0na:30.4:107:17.2:0.67:1.078 \
  ff_hot_0na:43.0:131:22.2:0.75:1.047 \
  tt_1na:69.8:111:18.3:0.19:1.037 \
  ss_cold_1na:73.7:107:17.2:0.11:1.078 \
  ff_hot_1na:68.7:131:22.2:0.30:1.047 \
  tt_0na_lsb1p2:35.7:111:21.2:0.72:1.2 \
  tt_0na_parallel_only:35.7:111:18.3:0:1.037 \
  ss_cold_0na_parallel_only:30.4:107:17.2:0:1.078 \
  ff_hot_0na_parallel_only:43.0:131:22.2:0:1.047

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
	@$(CALSTUDY_BIN) +case=tt_0na_scurve +noise_e=35.7 +spread_e=111 +lsb_e=18.3 +series=0.72 +lsb_mv=1.037 \
	  $(CALSTUDY_DISC) +seeds=2 +ends=0 +scurve=400 | grep -E '^(case|scurve|disc|noise|rho)'
