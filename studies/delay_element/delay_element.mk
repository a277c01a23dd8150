# ----------------------------------------------------------------------
# delay_element.mk  Delay elements of the non-overlapping clock
# ----------------------------------------------------------------------

PYTHON        ?= python3
DELAY_ELEMENT ?= build/delay_element
DELAY_LIMITS  ?= signoff/membrane.limits.toml
DELAY_INPUTS   = studies/delay_element/tb_delay.spice haus/studies/delay_element.py \
                 haus/ngspice.py haus/kit.py $(DELAY_LIMITS)
DELAY_STUDY    = $(PYTHON) -m haus.studies.delay_element --out $(DELAY_ELEMENT) \
                 --limits $(DELAY_LIMITS)

.PHONY: delay-element

# one run per corner and crossing, at most three at a time, on every call
delay-element:
	$(DELAY_STUDY)

# the table that the sizing and the predictions read, run again when an input changes
$(DELAY_ELEMENT)/delays.csv: $(DELAY_INPUTS)
	$(DELAY_STUDY)
