SHELL   := /bin/bash
empty   :=
space   := $(empty) $(empty)
comma   := ,
CONFIG  := signoff/girnel.toml
CORNER  ?= tt
SEEDS   ?= 20
PYTHON  ?= python3
export PDK ?= ihp-sg13g2

# The three locked corners by their process letters; TEMP moves the temperature of that corner.
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
corner_tt_temp := 27
corner_ss_temp := -20
corner_ff_temp := 70
TEMP ?= $(corner_$(CORNER)_temp)

.PHONY: all cosim sim noise mc test check layout drc lvs pex rules strays mismatch-groups flow scan scan-args model-params datasheet-plots column-calibration clean args

all: cosim

include mk/cosim.mk
include mk/calstudy.mk
include mk/rtl-bench.mk
include mk/crossings.mk

# Argument checks shared by the simulation targets.
args:
	@case "$(CORNER)" in tt|ss|ff) ;; *) echo "make: CORNER must be tt, ss or ff (got '$(CORNER)')" >&2; exit 2;; esac
	@if ! [[ "$(TEMP)" =~ ^-?[0-9]+(\.[0-9]+)?$$ ]] || awk 'BEGIN{exit !($(TEMP) < -20 || $(TEMP) > 70)}'; then \
	  echo "make: TEMP must be a number from -20 to 70 C (got '$(TEMP)')" >&2; exit 2; fi
	@if ! [[ "$(SEEDS)" =~ ^[0-9]+$$ ]] || [ "$(SEEDS)" -lt 2 ]; then \
	  echo "make: SEEDS must be a whole number of 2 or more (got '$(SEEDS)')" >&2; exit 2; fi

# Every target that simulates the channel builds the drawn core's GDS first (its benches simulate
# the extraction), and those with the calibrator in d_cosim its library.
sim: args cosim layout
	signoff sim $(CONFIG) channel --corner $(corner_$(CORNER)) --at temp=$(TEMP) --samples 0 --out build/sim
	@$(PYTHON) -m girnel.sim_table build/sim/spec/channel "$(corner_$(CORNER)) at $(TEMP) C"

noise: args layout
	@for c in tt ss_cold ff_hot; do signoff sim $(CONFIG) noise --corner $$c --out build/noise/$$c || exit 1; done
	@echo "ENC above is an estimate from .noise (ngspice has no periodic noise analysis)."

mc: args cosim layout
	signoff sim $(CONFIG) channel --corner $(corner_$(CORNER)) --samples $(SEEDS) --out build/mc
	$(PYTHON) -m girnel.mc_table build/mc/spec/channel

# GAIN MISMATCH BY DEVICE GROUP
MM_CORNER ?= tt
MM_EVERY  ?= tt,ss_cold,ff_hot

mismatch-groups:
	$(PYTHON) benches/mismatch_groups.py --corner $(MM_CORNER) --every $(MM_EVERY) --samples $(SEEDS) -j 2 \
	  --out build/mm-groups

test:
	$(PYTHON) -m pytest -q tests

check: cosim layout rules test
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# The drawn core (preamp, shaper): GDS from the kit's PCells, then the sign-off's drawn checks.
# The kit's PCell library writes its preprocessed modules under TMPDIR by fixed names and removes
# them after loading, so two layouts built at once (planted faults) would take each other's files.
layout:
	tmp=$$(mktemp -d) && status=0 && \
	  { TMPDIR=$$tmp KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py || status=$$?; } && \
	  rm -rf $$tmp && exit $$status

drc lvs pex: layout
	signoff run signoff/core.toml --only $@

# Two of the kit's rule forms as they are written (space beside a wide metal line, reach of a
# substrate tie), which the sign-off's DRC reads more leniently: layout/rules.py on both cells.
rules: layout
	$(PYTHON) layout/rules.py build/layout/preamp.gds
	$(PYTHON) layout/rules.py build/layout/shaper.gds

# Cf and Cpz with the extracted wiring beside them, and the ratio they set
strays: layout
	signoff extract signoff/core.toml preamp
	$(PYTHON) -m girnel.strays build/extracted/preamp.spice

# The pixel logic, RTL to routed block, in build/flow.
flow:
	bash flow/pixel.sh

# MODEL
# model-params keeps each corner's fit for the scans and the calibrator's bench; the model bench
# in the sign-off fits afresh and keeps nothing.
MODEL_CORNERS := tt ss_cold ff_hot

model-params: layout
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j 3 --out build/model-params
	@for c in $(MODEL_CORNERS); do \
	  cp build/model-params/spec/model/$$c/model_params.svh model/params/$$c.svh || exit 1; done

# SCANS
# Untrimmed spread of each corner, sigma of pretrim_e over 20 seeds (channel bench, extracted core,
# clean-clone CI run of commit cefd404).
SCAN_SEEDS  ?= 100
SCAN_TRIALS ?= 10
scan_spread_tt      := 98
scan_spread_ss_cold := 95
scan_spread_ff_hot  := 111

# the binaries are kept between scans
.SECONDARY: $(foreach c,$(MODEL_CORNERS),build/scan/$(c)/Vscan_tb)

build/scan/%/Vscan_tb: model/params/%.svh rtl/pixel.sv rtl/calibrator.sv model/channel.sv model/scan_tb.sv
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	verilator --binary --timing --timescale 1ns/1ps -Wno-fatal -j 1 --top-module scan_tb -Mdir $(dir $@)obj \
	  -o ../Vscan_tb $^ > $(dir $@)verilator.log 2>&1 || { tail -20 $(dir $@)verilator.log; exit 1; }

scan-args:
	@if ! [[ "$(SCAN_SEEDS)" =~ ^[0-9]+$$ ]] || [ "$(SCAN_SEEDS)" -lt 2 ]; then \
	  echo "make: SCAN_SEEDS must be a whole number of 2 or more (got '$(SCAN_SEEDS)')" >&2; exit 2; fi
	@if ! [[ "$(SCAN_TRIALS)" =~ ^[0-9]+$$ ]] || [ "$(SCAN_TRIALS)" -lt 1 ]; then \
	  echo "make: SCAN_TRIALS must be a whole number of 1 or more (got '$(SCAN_TRIALS)')" >&2; exit 2; fi
	@if ! [[ "$(SCAN_PULSES)" =~ ^[0-9]+$$ ]] || [ "$(SCAN_PULSES)" -lt 1 ] || [ "$(SCAN_PULSES)" -gt 4095 ]; then \
	  echo "make: SCAN_PULSES must be a whole number from 1 to 4095 (got '$(SCAN_PULSES)')" >&2; exit 2; fi
	@if ! [[ "$(SCAN_SHUTTER_US)" =~ ^[0-9]+$$ ]] || [ "$(SCAN_SHUTTER_US)" -lt 10 ]; then \
	  echo "make: SCAN_SHUTTER_US must be a whole number of 10 or more (got '$(SCAN_SHUTTER_US)')" >&2; exit 2; fi

build/scan/%/scan.txt: build/scan/%/Vscan_tb scan-args
	build/scan/$*/Vscan_tb +corner=$* +spread_e=$(scan_spread_$*) +seeds=$(SCAN_SEEDS) +trials=$(SCAN_TRIALS) > $@.part
	mv $@.part $@

# The column: 256 pixels in one chain, S-curves by test pulses and count rate through the readout.
SCAN_PULSES     ?= 30
SCAN_SHUTTER_US ?= 3000

.SECONDARY: $(foreach c,$(MODEL_CORNERS),build/column-scan/$(c)/Vcolumn_scan_tb)

build/column-scan/%/Vcolumn_scan_tb: model/params/%.svh rtl/pixel.sv rtl/calibrator.sv model/channel.sv \
                                     model/column_scan_tb.sv rtl/tb/random.svh
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	verilator --binary --timing --timescale 1ns/1ps -Wno-fatal -j 1 -MAKEFLAGS OPT_FAST=-O2 --top-module column_scan_tb \
	  -Irtl/tb -Mdir $(dir $@)obj -o ../Vcolumn_scan_tb $(filter %.sv %.svh,$(filter-out rtl/tb/random.svh,$^)) \
	  > $(dir $@)verilator.log 2>&1 || { tail -20 $(dir $@)verilator.log; exit 1; }

build/column-scan/%/column.txt: build/column-scan/%/Vcolumn_scan_tb scan-args
	build/column-scan/$*/Vcolumn_scan_tb +corner=$* +spread_e=$(scan_spread_$*) +pulses=$(SCAN_PULSES) \
	  +shutter_us=$(SCAN_SHUTTER_US) +seed=1 > $@.part
	mv $@.part $@

scan: scan-args $(foreach c,$(MODEL_CORNERS),build/scan/$(c)/scan.txt build/column-scan/$(c)/column.txt)
	$(PYTHON) model/scan.py build/scan build/column-scan \
	  "make -j 2 scan SCAN_SEEDS=$(SCAN_SEEDS) SCAN_TRIALS=$(SCAN_TRIALS) SCAN_PULSES=$(SCAN_PULSES) SCAN_SHUTTER_US=$(SCAN_SHUTTER_US)"

# THE COLUMN: each of four pixels calibrating alone and then all four at once, on transistors
# with two mismatch seeds (~40 minutes of CPU a seed); CI runs the same bench with the four at
# once only
column-calibration: cosim layout
	signoff sim $(CONFIG) column --corner tt --samples 2 --at alone=1 -j 2 --out build/column-calibration

datasheet-plots: layout
	@test -d build/model-params/spec/model || { echo "make: run make model-params first" >&2; exit 2; }
	signoff sim $(CONFIG) enc_leakage --corner tt,ss_cold,ff_hot --at ileak=0,0.1n,0.2n,0.5n,1n -j 3 \
	  --out build/datasheet-enc
	signoff sim $(CONFIG) supply_step --corner tt,ss_cold,ff_hot -j 3 --out build/datasheet-supply
	signoff sim $(CONFIG) pulse_threshold --corner tt,ss_cold,ff_hot -j 3 --out build/datasheet-pt
	$(PYTHON) model/plots.py

clean:
	rm -rf build spec
