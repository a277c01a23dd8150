# ----------------------------------------------------------------------
# array.mk  Weight and leak decay of the array against its charge model
# ----------------------------------------------------------------------

PYTHON          ?= python3
ARRAY_STUDY     ?= build/$(CHIP)/array_study
ARRAY_PREDICTED  = $(ARRAY_STUDY)/predicted.csv
ARRAY_GATE      ?= weight decay

.PHONY: array-predict array-study

# the wiring of the extraction against the targets, at every cap set; a target
# left out of ARRAY_GATE is printed but does not set the exit status
array-predict: $(EXTRACTED)/cap_array.spice
	$(PYTHON) -m haus array-predict $(SPEC) --array $(EXTRACTED)/cap_array.spice \
	    --out $(ARRAY_PREDICTED) $(foreach figure,$(ARRAY_GATE),--gate $(figure))

# six runs, two at a time, on every call
array-study: $(ARRAY)/cap_array.tcl $(EXTRACTED)/cap_array.spice
	$(PYTHON) -m haus.studies.array_study $(SPEC) --schematic $(ARRAY)/cap_array.spice \
	    --extracted $(EXTRACTED)/cap_array.spice --out $(ARRAY_STUDY)
