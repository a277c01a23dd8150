# haus

haus (Hand Analysis Up to Silicon) sizes switched-capacitor cells on the SKY130 1.8 V devices
from one spec file and writes their schematics, layouts and hand-over views. Its first block is
the membrane integrator of an SC neuron. This release builds three cells of the membrane from
`specs/membrane.toml` and signs them off in DRC, LVS and extraction with wire resistance: the common-centroid MIM
capacitor array (`cap_array`), the folded-cascode OTA (`ota`), sized from gm/ID tables of the
kit, and the non-overlapping clock generator (`nonoverlap_clock`), whose delay element was
chosen by a study. The OTA and the clock generator are checked against haus's predictions on
the schematic and on the extracted netlist, and the array's weight and leak with its extracted
wiring against haus's charge model (doc/cap_array.rst, doc/array_study.rst). The other cells
stand in `signoff/pending` with their reasons.

## 1 Use

Two commands on a fresh machine, from the repository's root:

    make          # build everything from specs/membrane.toml and sign it off
    make test     # the tests

`make` installs the package (`pip install -e .`), builds the gm/ID tables, runs the
delay-element study, writes and draws the array, sizes the OTA in two passes (the second closes
the sizing on the first layout's extraction), draws it and the clock generator, runs the OTA
benches and the clock generator's gap bench on the schematics and on the extractions, compares
them with haus's predictions, and then runs `signoff run signoff/membrane.toml`. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed is
listed in `signoff/pending`, and nothing is signed off while that list holds a row.
`make CHIP=membrane_250k` does the same for the second chip. signoff writes its verdict,
figures and checks to `build/signoff/NAME/report.json` (NAME is `membrane` or
`membrane_250k`).

The verdict today is `SIGNOFF OPEN` for both chips: drc, lvs, pex and the planted faults pass
for the array, the OTA and the clock generator, and the spec rows stay open because the
membrane cell and its benches are not built (CI run of commit 9d4294d, section 5). The first
chip's OTA already fails the settling row at ss and ff: stepped in a transistor-level
integrator, its phase-2 step rings, and the error at the end of phase 2 is past 0.2 %
(doc/ota.rst, section 4).

Every cell is extracted with resistance (`parasitics = "rc"`). signoff keeps every contact
node, which leaves tens of thousands of resistors on the OTA's vdd and vss, so the OTA's
benches run on its RC netlist with the pieces of vdd and vss joined (`haus merge-supply`, in
`build/CHIP/merged/`). `make full-rc` runs them at tt on the full RC netlist, outside CI, and
the OTA stands in `signoff/pending` as a `tool:` row with its costs (doc/ota.rst, section 7).
The clock generator, drawn compact with its RC netlist in view, is benched on its full RC
netlist (doc/nonoverlap_clock.rst, section 7).

`make` runs fewer steps than `.ci/run`. CI also runs the second chip, the reset bench of the
clock generator, the array study and the array's wiring check, and the matching study, which
are run by hand with

    make CHIP=membrane noc-reset array-study array-predict ARRAY_GATE=weight
    make CHIP=membrane_250k layout check-layout compare array-study array-predict
    make matching

where `ARRAY_GATE=weight` leaves the first chip's leak decay target, which is not met
(`haus:array:leak_wiring`), printed but not gating.

### 1.1 What signoff does not judge here

A `SIGNOFF PASS` or `SIGNOFF OPEN` says nothing about the points below, as `signoff help drawn`,
`signoff help spec` and `signoff help checks` describe them.

- Antenna rules are not run. The drc check of a drawn layout judges the kit's rules with
  antennas left aside.
- Density is judged only on a cell marked as a finished tile (`density = true` in its entry),
  and no cell of `signoff/membrane.toml` or `signoff/membrane_250k.toml` is so marked.
- Mismatch is simulated only for a row that asks for samples (`samples = N`), on that row's
  bench. The one such row, `weight_mismatch` (40 samples, 3 sigma), has no bench yet (pending
  row `membrane*:spec:weight_mismatch`), so no mismatch run is made in signoff. The matching
  study (`make matching`) runs the kit's mismatch on the unit's ratio outside signoff.

## 2 Tools

The project needs the tools below on the PATH, with the sky130A kit under `$PDK_ROOT`.

| tool | use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction, benches, faults and the locked limits |
| magic | layouts from Tcl, with the kit's device generators, and extraction in signoff |
| netgen | LVS in signoff |
| ngspice | gm/ID tables, the OTA and clock benches, the closing run of the sizing, the matching and delay-element studies |
| xschem | netlists of the OTA and clock schematics and of their testbenches (it wants a `~/.xschem` folder, which `haus netlist` makes in a fresh HOME) |
| python3 with klayout | the haus package and `haus check-layout` |

## 3 Commands

The `haus` command reads the spec file and refuses a missing, misspelt, repeated or
out-of-range key by name before it writes anything. `haus check` refuses whatever `haus emit`
would refuse for the same file: a weight or leak that needs more than 64 units of C, a leak of
0 (the array always holds CL, and `leak_en` switches the leak off), and an array larger than
`budget.area`. Every command exits with status 0 on a pass, 1 on a finding of a check, and 2 on
a refused input or any other error, which is reported on one line without a traceback.

| command | result |
|---|---|
| `haus check SPEC` | loads and checks the spec file, and sizes and places the array without writing it |
| `haus unit SPEC` | the unit capacitor, the area that each rule asks for and the one that set it |
| `haus emit SPEC --out DIR` | the array's Magic Tcl, SPICE netlist and placement |
| `haus check-layout GDS --spec SPEC` | fails (status 1) when a unit is off the drawn grid, a dummy of the ring is missing, a unit's plates are not the nets of the kind that the placement puts there (C1 at the centroid of C, CL where the generator put it), a port label is missing, or the guard ring is open or not tied to the vss port; refuses (status 2) a file that is not a readable GDS |
| `haus tables --out DIR` | gm/ID tables of nfet_01v8 and pfet_01v8 at every corner and crossing of the lock |
| `haus size SPEC --first --out DIR` | the OTA sized from the tables alone |
| `haus size SPEC --ota-netlist X --array Y --delays D --out DIR` | the sizing closed by one loop-bench run at ss on the netlists X and Y, their wiring counted; writes `membrane.param`, `membrane_params.tcl`, `sizing.json` and `predictions.csv`, with the clock gap predicted from the delay table D |
| `haus predict SPEC --sizing J --ota-netlist X --array Y --clock-netlist N --delays D --out CSV` | the predictions of a drawn sizing with the wiring of its extraction, the clock gap with the wiring of the extracted clock generator N |
| `haus netlist SCH --out DIR` | an xschem netlist, with the `.param` include substituted for LVS |
| `haus ota-bench SPEC --ota X --cap-array Y --out DIR` | open-loop transfer curve (on a slow ramp, doc/ota.rst, section 5) and loop-gain benches of the OTA at every corner; writes `measured.csv` |
| `haus clock-bench SPEC --noc N --out DIR [--crossings]` | the clock generator's least and greatest gap at every corner (or at the crossings of the supply and temperature ranges); writes `measured.csv` and fails where a gap row is missed or a run starts from a state that draws more than leakage |
| `haus noc-reset SPEC --noc N --out DIR` | rst and leak_en toggled in each phase, and the supply ramped with rst high and the clock stopped low and high, at every corner; fails where reset, the phase-1 hold or the leak gating acts out of turn, or a run starts from a state that draws more than leakage |
| `haus merge-supply NETLIST --out FILE` | an RC extraction with the pieces of vdd and vss joined into one node each, and the resistors between them dropped; refuses a netlist with no resistor on them |
| `haus compare PREDICTIONS LABEL=MEASURED[,MEASURED]...` | each figure against its prediction with the tolerances of section 3.1; fails on any miss |
| `python3 -m haus.studies.delay_element --out DIR` | the delay-element study: delays, levels and current of each element at every corner and crossing, and the element chosen |
| `haus array-predict SPEC --array NETLIST --out CSV [--gate FIGURE]` | weight and leak decay of the array with its wiring at the nominal, high and low cap sets, and each coupling's share; fails (status 1) when the wiring moves the weight by more than 0.05 % or the decay by more than 5 % of L, for the figures given by `--gate` (`weight`, `decay`; both by default) |
| `python3 -m haus.studies.array_study SPEC --schematic X --extracted Y --out DIR` | the array study: both netlists in an ideal integrator in ngspice against `haus array-predict`; writes `measured.csv` |
| `python3 -m haus.studies.matching UNIT --seed N --nominal X --mismatch Y` | the matching study: the ratio sigma of the unit `UNIT` (the output of `haus unit`) against the 200 ratios of the mismatch run folder Y, with the nominal run X checking the divider |

The make targets run the steps one by one, for the chip that `CHIP` names (`membrane` by
default, or `membrane_250k`): `tables`, `delay-element`, `emit`, `array`, `check-layout`,
`first` (first sizing, drawn and extracted), `size`, `netlists`, `ota`, `clock`, `layout`,
`extract`, `merged` (the RC netlists with their supply pieces joined), `predictions`,
`ota-benches`, `clock-benches`, `full-rc` (the OTA's benches at tt on its full RC netlist),
`noc-reset` (schematic and extraction), `noc-crossings` (the gap bench at the crossings, outside CI), `compare`, `matching`,
`array-predict` (with `ARRAY_GATE`, the figures that set its status), `array-study`, `signoff`
and `pending` (the open rows of signoff/pending).

`make metal5-coupling` (`studies/metal5_coupling/metal5_coupling.py`) is a record of the first
array, the one signed off before the redraw of commit 01b079b, and not a working command. It
paints a metal5 wire across the middle row of the array, and a metal5 shield over the whole
array, and extracts their coupling to each net. The current array leads vg, b and l out on metal5 lanes of its own,
which such a wire would join, so the script refuses any array whose Magic files draw metal5 and
stops with `already draws metal5, so a probe wire would join its lanes` (exit status 1). The
figures of the first array, recorded at commit 5b9d470, are given in doc/design_review.rst,
section 2.

### 3.1 Comparison tolerances

`haus compare` reads files of four columns (`figure,corner,value,unit`): the predictions
(`predictions.csv` of `haus size`, `predictions_extracted.csv` of `haus predict`) and the
`measured.csv` files of the benches. Every predicted figure must be measured at the same corner
in the same unit, and a figure that is measured but never predicted is refused. The deviation
is the measured value less the predicted one, in the figure's unit for an absolute tolerance
and as a fraction of the prediction for a relative one. The largest deviation over the measured
netlists must lie within the tolerance on either side, as given in the table below (the
`TOLERANCES` of `haus/predictions/compare.py`).

| figure | unit | tolerance |
|---|---|---|
| `ota.gain_db` | dB | 3 dB |
| `ota.ugf1_hz`, `ota.ugf2_hz` | Hz | 25 % of the prediction |
| `ota.pm1_deg`, `ota.pm2_deg` | deg | 10 deg |
| `ota.swing_low_v`, `ota.swing_high_v` | V | 0.05 V |
| `ota.current_ua` | uA | 15 % of the prediction |
| `clock.gap_min_ns`, `clock.gap_max_ns` | ns | 30 % of the prediction |

`ota.settling_pct` and `ota_input_quarter.settling_pct` are predicted only, because no bench that
`haus compare` reads measures them. They are listed as prediction only, and a measured file that
holds them is refused.

## 4 Layout of the repository

| folder | contents |
|---|---|
| haus/ | the Python package, in sub-packages that follow the flow (section 4.1) |
| specs/ | `membrane.toml` (1 MHz, weight 1/8) and `membrane_250k.toml` (250 kHz, weight 1/4) |
| signoff/ | sign-off configuration, the locked limits files and `pending` |
| xschem/ | schematics and symbols of the OTA and the clock generator (its gates are the `noc_*` cells), the array's symbol, and the testbenches |
| mag/ | Magic Tcl layouts of the OTA (parametric) and the clock generator, and `rows.tcl`, the device rows and channel routing that both use |
| benches/ | ngspice control scripts of the testbenches, which `haus/benches/` runs |
| studies/ | decks, make fragments and scripts of the studies, whose Python modules are in `haus/studies/`: delay element, matching, the array's weight and leak with its wiring, OTA phase margin and metal5 coupling over the array |
| tests/ | pytest, with `cases/` (own inputs, a folder a module), `faults/` (planted bugs) and `fixtures/` (files taken from elsewhere, none yet) |
| doc/ | design review, the array's, the OTA's and the clock generator's design reports, and study reports |
| build/ | everything made, never committed |

The limits files in `signoff/` are copies of the locked specification and are never edited;
`signoff lock` compares them with the lock.

### 4.1 The package

The modules of `haus/` are listed below in the order of the flow, each with the command or make
target that runs it. The top level holds the command and what every step uses.

| module | contents | run by |
|---|---|---|
| `cli.py` | the `haus` command, its exit statuses and one-line refusals | `haus` |
| `spec.py` | loading and checking of the spec file | every command |
| `kit.py` | paths and parameters read from the process kit | every command |
| `ngspice.py` | batch runs of ngspice on one thread each, corner headers of the lock | every simulation |
| `netlist.py` | xschem netlists and their LVS form | `haus netlist`, the benches |
| `sizing/gmid.py` | gm/ID tables of nfet_01v8 and pfet_01v8 | `haus tables` |
| `sizing/unit_capacitor.py` | unit counts, the unit capacitor and the mismatch of its ratios | `haus unit` |
| `sizing/ota.py` | sizing and small-signal predictions of the folded-cascode OTA | `haus size`, `haus predict` |
| `sizing/size.py` | the sizing step: conditions of each corner, the closing run, predictions and the files written | `haus size`, `haus predict` |
| `sizing/equivalent_resistor.py` | resistor against switched capacitor | the tests (pending row `haus:compare:sc_resistor`) |
| `layout/cap_array.py` | placement, Magic Tcl and netlist of the array | `haus emit` |
| `layout/emit.py` | the array's views, refused over the area budget | `haus check`, `haus emit` |
| `layout/check_layout.py` | units, their nets and the guard ring in the array's GDS | `haus check-layout` |
| `benches/common.py` | helpers of every bench: data files, run folders, corners and `measured.csv` | the benches |
| `benches/ota_bench.py` | DC and loop-gain benches of the OTA | `haus ota-bench`, the closing run of `haus size` |
| `benches/clock_bench.py` | gap bench of the clock generator, and its testbench and run folders | `haus clock-bench` |
| `benches/noc_reset.py` | reset and leak gating of the clock generator | `haus noc-reset` |
| `benches/supply_merge.py` | the supply pieces of an RC extraction joined | `haus merge-supply` |
| `predictions/clock_gap.py` | the clock gap from the element delays | `haus size`, `haus predict` |
| `predictions/extracted_wiring.py` | wiring capacitances of extracted netlists on haus's nodes | `haus size`, `haus predict`, `haus array-predict` |
| `predictions/array_predict.py` | weight and leak decay of the wired array | `haus array-predict` |
| `predictions/compare.py` | predictions against measured figures | `haus compare` |
| `studies/delay_element.py` | the delay-element study | `make delay-element` |
| `studies/array_study.py` | the array in an ideal integrator against its charge model | `make array-study` |
| `studies/matching.py` | the ratio sigma against a mismatch run | `make matching` |
| `views/parameter_files.py` | the `.param` include and the Magic parameter file, from `views/templates/` | `haus size` |

### 4.2 Results

Every result is written under `build/`, in the places given in the table below, where CHIP is
the chip that `CHIP` names and NAME the signoff configuration's name (`membrane` or
`membrane_250k`).

| path | make target | contents |
|---|---|---|
| `build/tables/` | `tables` | gm/ID tables of both devices at every corner and crossing of the lock (`*.npz`) and their runs in `runs/`, for both chips |
| `build/delay_element/` | `delay-element` | `delays.csv`, which the sizing and the predictions read, `choice.txt` and one run folder for each corner and crossing |
| `build/CHIP/cap_array/` | `emit`, `array` | the array's Magic Tcl, netlist and placement (`cap_array.json`), and `cap_array.gds` with its `magic.log` |
| `build/CHIP/first/` | `first` | the first sizing pass (`membrane.param`, `sizing.json`, `predictions.csv`), its OTA in `ota/` and the extraction in `extracted/ota.spice` |
| `build/CHIP/` | `size` | the closed sizing: `membrane.param`, `membrane_params.tcl`, `sizing.json` and `predictions.csv`, with the closing run in `closing/` |
| `build/CHIP/ota/`, `build/CHIP/nonoverlap_clock/` | `netlists`, `ota`, `clock` | netlists (`ota_lvs.spice`, `nonoverlap_clock.spice`) and layouts (`ota.gds`, `nonoverlap_clock.gds`) |
| `build/CHIP/extracted/` | `extract` | `cap_array.spice`, `ota.spice` and `nonoverlap_clock.spice`, the RC extractions written by `signoff extract` |
| `build/CHIP/merged/`, `build/CHIP/first/merged/` | `merged`, `size` | `ota.spice` with the supply pieces joined, which the OTA's extracted benches and the closing run use |
| `build/extraction/CHIP/` | `extract`, `first` | signoff's logs of each extraction, in `cap_array/`, `first/`, `ota/` and `nonoverlap_clock/` |
| `build/CHIP/predictions_extracted.csv` | `predictions` | the predictions of `haus predict`, with the extracted wiring |
| `build/CHIP/ota_bench/{schematic,extracted}/measured.csv` | `ota-benches` | the OTA's figures, beside the testbenches and one run folder for each corner |
| `build/CHIP/clock_bench/{schematic,extracted}/measured.csv` | `clock-benches` | the clock gap, beside the testbench and one run folder for each corner |
| `build/CHIP/ota_bench/full_rc/measured.csv` | `full-rc` | the OTA's benches at tt on its full RC netlist |
| `build/CHIP/noc_reset/{schematic,extracted}/` | `noc-reset` | the reset and power-up testbenches and one run folder for each corner and case (the checks are printed only) |
| `build/CHIP/clock_bench/crossings/{schematic,extracted}/` | `noc-crossings` | the gap at each crossing, beside one run folder for each |
| `build/CHIP/array_study/measured.csv` | `array-study` | the array study's figures, with a run folder for each netlist and cap set |
| `build/CHIP/array_study/predicted.csv` | `array-predict` | the charge model's figures and every coupling's share |
| `build/matching/` | `matching` | `unit.json` and the `tt` and `tt_mm` run folders |
| `build/signoff/NAME/report.json` | `signoff` | the verdict, figures and checks with their items, beside each tool's script, command line and log; every run empties the folder first |

## 5 CI time

CI must end within 60 minutes on two cores, so every ngspice run has one thread and the benches
run two at a time on two cores. The table below gives the steps, as printed by `bash .ci/run`
on a clean clone of commit d780d76 with an empty HOME, held to two cores by `taskset -c 0,1`
(20 min 1 s in all). The membrane benches are not built yet, and their short forms of both
chips must fit in what is left.

| step | wall time, s |
|---|---|
| gm/ID tables and `make test` (773 tests and one expected failure) | 91 |
| delay-element study, five corners and crossings | 126 |
| membrane_250k: array, both sizing passes, layouts, RC extractions, OTA and clock benches, compare, array study | 353 |
| membrane: the same, and the reset and power-up benches of the clock generator at every corner on its schematic and extraction | 585 |
| matching study | 8 |
| `signoff run` of membrane_250k, faults included | 14 |
| package install, tool versions and `signoff run` of membrane, faults included | 24 |
| total | 1,201 |

The OTA's extracted benches run on its RC netlist with the supply pieces joined, and the clock
generator's on its full RC netlist. They cost as in the next table, in CPU s a corner on one
thread, from the same run, in which other jobs shared the machine's remaining cores.

| bench | membrane | membrane_250k |
|---|---|---|
| OTA transfer curve, extracted | 3.4 to 3.7 | 1.9 |
| OTA loop gain, extracted | 12.2 to 22.0 | 4.5 to 6.0 |
| clock gap, schematic | 7.2 to 7.8 | 15.9 to 16.3 |
| clock gap, extracted | 34.3 to 39.7 | 94.2 to 130.4 |
| clock reset, schematic | 20.0 to 26.3 | not run |
| clock reset, extracted | 129.4 to 145.4 | not run |
| clock power-up, four cases, schematic | 1.1 to 1.8 each | not run |
| clock power-up, four cases, extracted | 3.5 to 10.5 each | not run |

The second chip's clock period is four times as long at the same 2 ns maximum step. The table
below gives each extracted cell's resistors and the cost of one of its benches at tt on the
three netlists of the first chip (doc/ota.rst and doc/nonoverlap_clock.rst, section 7 of
each). The OTA's full RC netlist is benched only by `make full-rc`. The clock generator's
benches use ngspice's KLU solver, and its figures are from the compact layout of commit
d780d76.

| cell | resistors (on vdd and vss) | bench | capacitance only, s | RC, supply joined, s | RC, full, s |
|---|---|---|---|---|---|
| ota | 64,171 (62,663) | transfer curve and loop gain | 6.7 | 9.9 | 1,906.6 |
| nonoverlap_clock | 1,246 (664) | clock gap | 8.1 to 8.5 | 24.0 | 36.3 to 41.9 |
| cap_array | 155 (121 on vss) | array study, six runs | 1.4 | used in full | 1.7 |

The OTA's transfer curve was a DC sweep until commit 9d4294d, where ngspice fell back to gmin
stepping at every point, 107.5 s to 163.4 s a corner extracted on the first chip. On a clean
clone of commit d65b604 CI took 1,000 s, and 508 s with only the transfer curve moved onto a
slow ramp (doc/ota.rst, section 5), both with capacitance-only extraction. The RC extraction
and the reset bench at every corner then added 483 s (991 s at commit 9d4294d), mostly in the
extracted clock gap bench on the supply-joined netlist. At commit d780d76 the reset and
power-up benches on the extracted clock generator added about 250 s of wall time (from the CPU
times above), and the gap bench on its full RC netlist with KLU took about half the time of
the joined one with SPARSE.

`make` alone on a fresh clone with an empty HOME, held to four cores by `taskset -c 2-5`, took
290 s for the first chip, from the tables to `signoff run` (commit 9d4294d).
