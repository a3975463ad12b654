# CROSSINGS OF THE RANGES
# Outside CI; the table lands in build/crossings/spec/table.md.

CROSSINGS_CONFIG  := crossings/crossings.toml
CROSSINGS_BENCHES := pulse undershoot baseline loops power startup pulse_threshold disc
CROSSINGS_CORNERS := ff_hot_low,ss_cold_bcs,ff_hot_wcs,ss_cold_high,ss_hot_low,ff_cold_high
CROSSINGS_JOBS    ?= 2

.PHONY: crossings
crossings: layout
	signoff validate $(CROSSINGS_CONFIG)
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) \
	  -j $(CROSSINGS_JOBS) --out build/crossings
