# Girnel: self-calibrating photon-counting pixel channel on IHP SG13G2.
#   make sim CORNER=ss TEMP=-20   whole channel on transistors, calibrator in d_cosim
#   make noise                    ENC from .noise at the three corners (an estimate)
#   make mc SEEDS=20 CORNER=tt    calibration over mismatch seeds: spread before and after trim
#   make layout drc lvs pex       the drawn core (preamp, shaper) from the kit's PCells, checked
#   make calstudy                 the calibrator RTL against a noisy disc model, 10,000 seeds a case
#   make crossings                the short benches at the crossings of the ranges (outside CI)
#   make test                     the project's own tests (measurements, make arguments)
#   make check                    what CI runs: the tests, then the whole sign-off of the drawn
#                                 core and of the channel
# Simulation goes through `signoff sim`, which loads the corner's models and the cells.

SHELL   := /bin/bash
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

.PHONY: all cosim sim noise mc test check layout drc lvs pex scan clean args

all: cosim

include rtl/cosim.mk
include rtl/calstudy.mk
include crossings/crossings.mk

# Argument checks shared by the simulation targets.
args:
	@case "$(CORNER)" in tt|ss|ff) ;; *) echo "make: CORNER must be tt, ss or ff (got '$(CORNER)')" >&2; exit 2;; esac
	@if ! [[ "$(TEMP)" =~ ^-?[0-9]+(\.[0-9]+)?$$ ]] || awk 'BEGIN{exit !($(TEMP) < -20 || $(TEMP) > 70)}'; then \
	  echo "make: TEMP must be a number from -20 to 70 C (got '$(TEMP)')" >&2; exit 2; fi
	@if ! [[ "$(SEEDS)" =~ ^[0-9]+$$ ]] || [ "$(SEEDS)" -lt 2 ]; then \
	  echo "make: SEEDS must be a whole number of 2 or more (got '$(SEEDS)')" >&2; exit 2; fi

sim: args cosim
	signoff sim $(CONFIG) channel --corner $(corner_$(CORNER)) --at temp=$(TEMP) --samples 0

noise: args
	@for c in tt ss_cold ff_hot; do signoff sim $(CONFIG) noise --corner $$c || exit 1; done
	@echo "ENC above is an estimate from .noise (ngspice has no periodic noise analysis)."

mc: args cosim
	signoff sim $(CONFIG) channel --corner $(corner_$(CORNER)) --samples $(SEEDS) --out build/mc
	$(PYTHON) -m girnel.mc_table build/mc/spec/channel

test:
	$(PYTHON) -m pytest -q tests

check: cosim layout test
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# The drawn core (preamp, shaper): GDS from the kit's PCells, then the sign-off's drawn checks.
layout:
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

drc lvs pex: layout
	signoff run signoff/core.toml --only $@

scan:
	@echo "make scan: the real-number model is not built yet (it is listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build spec
