# ----------------------------------------------------------------------
# Makefile  Build, sign-off and tests of haus
# ----------------------------------------------------------------------

CHIP     ?= membrane
SPEC      = specs/$(CHIP).toml
PYTHON   ?= python3
HAUS      = $(PYTHON) -m haus
PDK      ?= sky130A
MAGICRC   = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CHIPDIR   = build/$(CHIP)
ARRAY     = $(CHIPDIR)/cap_array
OTA       = $(CHIPDIR)/ota
BENCH     = $(CHIPDIR)/ota_bench
TABLES    = build/tables

.PHONY: all install tables emit size netlists array ota layout check-layout extract \
        ota-benches compare review-probes signoff test clean

all: install compare signoff

# ----------------------------------------------------------------------
# Python package and its dependencies
# ----------------------------------------------------------------------

install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install -q -e .
	mkdir -p build && touch $@

# ----------------------------------------------------------------------
# gm/ID tables, shared by both chips
# ----------------------------------------------------------------------

tables: $(TABLES)/.built

$(TABLES)/.built: haus/gmid.py haus/ngspice.py signoff/membrane.limits.toml | install
	$(HAUS) tables --out $(TABLES)
	touch $@

# ----------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------

emit: $(ARRAY)/cap_array.tcl

$(ARRAY)/cap_array.tcl: $(SPEC) $(wildcard haus/*.py)
	$(HAUS) emit $(SPEC) --out $(ARRAY)

# Magic exits 0 after a script error, so the log is searched as well
array: $(ARRAY)/cap_array.gds

$(ARRAY)/cap_array.gds: $(ARRAY)/cap_array.tcl
	rm -f $(ARRAY)/*.mag $@
	cd $(ARRAY) && magic -dnull -noconsole -rcfile $(MAGICRC) cap_array.tcl > magic.log 2>&1
	! grep -E "^Error|invalid command|Unrecognized layer" $(ARRAY)/magic.log
	test -s $@

check-layout: array
	$(HAUS) check-layout $(ARRAY)/cap_array.gds --spec $(SPEC)

# ----------------------------------------------------------------------
# OTA: sizing, netlists and layout
# ----------------------------------------------------------------------

size: $(CHIPDIR)/membrane.param

$(CHIPDIR)/membrane.param: $(SPEC) $(TABLES)/.built $(ARRAY)/cap_array.tcl xschem/ota.sch \
                           xschem/tb_ota_loop.sch benches/tb_ota_loop.control \
                           $(wildcard haus/*.py haus/templates/*)
	$(HAUS) size $(SPEC) --tables $(TABLES) --out $(CHIPDIR)

netlists: $(OTA)/ota_lvs.spice

$(OTA)/ota_lvs.spice: $(CHIPDIR)/membrane.param xschem/ota.sch xschem/ota.sym
	$(HAUS) netlist xschem/ota.sch --out $(OTA) --subckt --params $(CHIPDIR)/membrane.param

ota: $(OTA)/ota.gds

$(OTA)/ota.gds: mag/ota.tcl $(CHIPDIR)/membrane.param
	mkdir -p $(OTA)
	rm -f $(OTA)/*.mag $@
	cd $(OTA) && OTA_PARAMS=../membrane_params.tcl \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/mag/ota.tcl > magic.log 2>&1
	! grep -E "^Error|invalid command|Unrecognized layer" $(OTA)/magic.log
	test -s $@

layout: array ota

# ----------------------------------------------------------------------
# OTA benches on the schematic and on the extracted netlists
# ----------------------------------------------------------------------

# signoff writes every extraction to build/extracted, so each chip keeps a copy
extract: $(CHIPDIR)/extracted/ota.spice

$(CHIPDIR)/extracted/ota.spice: $(OTA)/ota.gds $(OTA)/ota_lvs.spice $(ARRAY)/cap_array.gds
	signoff extract signoff/$(CHIP).toml ota cap_array
	mkdir -p $(CHIPDIR)/extracted
	cp build/extracted/ota.spice build/extracted/cap_array.spice $(CHIPDIR)/extracted/

ota-benches: $(BENCH)/schematic/measured.csv $(BENCH)/extracted/measured.csv

$(BENCH)/schematic/measured.csv: $(OTA)/ota_lvs.spice $(wildcard benches/*) \
                                 xschem/tb_ota_dc.sch xschem/tb_ota_loop.sch
	$(HAUS) ota-bench $(SPEC) --ota $(OTA)/ota.spice --cap-array $(ARRAY)/cap_array.spice \
	    --params $(CHIPDIR)/membrane.param --out $(BENCH)/schematic

$(BENCH)/extracted/measured.csv: $(CHIPDIR)/extracted/ota.spice $(wildcard benches/*) \
                                 xschem/tb_ota_dc.sch xschem/tb_ota_loop.sch
	$(HAUS) ota-bench $(SPEC) --ota $(CHIPDIR)/extracted/ota.spice \
	    --cap-array $(CHIPDIR)/extracted/cap_array.spice \
	    --params $(CHIPDIR)/membrane.param --out $(BENCH)/extracted

compare: ota-benches
	$(HAUS) compare $(CHIPDIR)/predictions.csv $(BENCH)/schematic/measured.csv \
	    $(BENCH)/extracted/measured.csv

# ----------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------

include studies/matching/matching.mk

review-probes: array
	PYTHONPATH=. $(PYTHON) studies/review/metal5_probe.py $(ARRAY)

# ----------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------

signoff: layout netlists check-layout
	signoff run signoff/$(CHIP).toml

test: install tables
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
