# ----------------------------------------------------------------------
# matching.mk  Ratio mismatch study of the unit capacitor
# ----------------------------------------------------------------------

SPEC          ?= specs/membrane.toml
PYTHON        ?= python3
PDK           ?= sky130A
MATCHING      ?= build/matching
MATCHING_SEED ?= 1
MATCHING_LIB   = $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice

.PHONY: matching

# The tt run checks the divider and the tt_mm run is the mismatch sample.
# Both run again on every call, so a new spec or seed is never missed.
matching:
	rm -rf $(MATCHING)/unit.json $(MATCHING)/tt $(MATCHING)/tt_mm
	mkdir -p $(MATCHING)
	$(PYTHON) -m haus unit $(SPEC) > $(MATCHING)/unit.json
	for corner in tt tt_mm; do \
	    $(PYTHON) studies/matching/ratio_setup.py $(MATCHING)/unit.json \
	        --library $(MATCHING_LIB) --corner $$corner --seed $(MATCHING_SEED) \
	        --out $(MATCHING)/$$corner || exit 1; \
	    cp studies/matching/tb_ratio.spice $(MATCHING)/$$corner/; \
	    ( cd $(MATCHING)/$$corner && \
	      ngspice -b tb_ratio.spice > ngspice.log 2>&1 ) || \
	    { tail -n 20 $(MATCHING)/$$corner/ngspice.log; exit 1; }; \
	done
	$(PYTHON) -m haus.studies.matching $(MATCHING)/unit.json --seed $(MATCHING_SEED) \
	    --nominal $(MATCHING)/tt --mismatch $(MATCHING)/tt_mm
