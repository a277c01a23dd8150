=========================================
Membrane integrator: design review table
=========================================

1 Findings of the architecture review
=====================================

The table below holds one row for each finding of the architecture review, with its failing
case, its severity, the fix in the design and the test or run that covers it. A part that is
not built yet names the part of the project that will build it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The R_on rule lets a switch shrink to 0.42 um, whose half-size dummy of 0.21 um has no
       model, so every bench run is void.
     - blocking
     - S3, S4 and S6 are at least 0.84 um wide in both devices. The spec file holds this width
       (``capacitor.switch_width``) and refuses a smaller one by name.
     - ``tests/test_spec.py::test_bad_key_is_named`` for the spec file. The sizing test with a
       dummy below the minimum and the injection bench are not built yet; they come with the
       switches cell.
   * - 2
     - A minimum transmission gate at vcm reaches 1,593 kOhm at ss, -40 C, 1.71 V, so C1 keeps
       2.7 % of its charge and the weight depends on the step order.
     - serious
     - Switches are sized at ss over -40 C to 85 C with R_on at the drawn width, S2 and S3 as
       one series path, S7 against C with high caps.
     - Not built yet: the R_on prediction against a DC bench and the slow-cold crossing of the
       weight bench come with the switches cell.
   * - 3
     - With the clock running during reset, vin is shorted to vcm through S1 and S8, and a leak
       enabled in phase 2 dumps CL times up to 0.5 V onto C.
     - serious
     - rst and leak_en are resampled at the start of phase 1, phase 1 is held during reset, S8
       is removed and every leak enable begins with a whole S5 phase.
     - ``make noc-reset`` runs ``haus noc-reset`` on the nonoverlap_clock schematic and
       extraction (``xschem/tb_noc_reset.sch``) at tt, ss and ff. It toggles rst and leak_en in
       each phase, with a 0.6 us pulse between two phase-1 starts, a pulse over a phase-1 start
       and pulses that rise in phase 2, and checks that reset is asserted soon after rst and
       only a least gap after phase 2 has opened, that it is released only at a rising clk, that
       phase 2 never rises while reset is high, that a whole phase 2 follows each release, that
       both leak gates are open during reset, and that every leak enable starts with a whole
       phi1_leak closure before phi2e_leak first closes (doc/nonoverlap_clock.rst, section 5).
       Its checks are tested in ``tests/test_clock_bench.py``. Not built yet: the
       weight_first_step row, which needs the membrane cell.
   * - 4
     - The strays_sensitive prediction at nominal capacitance puts the figure at -13.9 % at ss
       and +17.1 % at ff against a row of 5 %.
     - blocking
     - Planned: haus will predict the shift at each corner from the kit's MIM parameters and
       the drawn unit, and ``haus compare`` will set that prediction against the strays bench.
       Neither is built yet, and pending row ``haus:compare:strays_shift`` waits for the strays
       bench. The input of the prediction is built: ``haus.kit.mim`` reads the area capacitance
       and edge term of the nominal, high and low sets from the kit's model files.
     - ``tests/test_unit_capacitor.py::test_mim_units_at_each_cap_set`` for ``haus.kit.mim``
       (43.2, 50.2 and 36.9 fF for a 4.5 um unit). The shift prediction and the strays bench
       are not built yet.
   * - 5
     - Quartering an input pair that is already at 0.42 um crashes the faulty copy, and a pair in
       weak inversion hardly moves the settling error, so ota_input_quarter is not caught.
     - blocking
     - The input pair is at least 1.68 um wide with gm/ID at most 16 at ss and its gate
       capacitance counted at vg. haus predicts the faulty variant at every corner.
     - ``tests/test_ota.py::test_sizing_keeps_its_rules`` (width and gm/ID of the pair, both
       chips) and ``test_the_quarter_variant_misses_the_settling_row_at_ss`` (the sizing from
       the tables). ``make CHIP=membrane compare`` writes the variant's single-pole prediction
       at every corner: with the extracted wiring of the closed sizing it is 0.232 % at ss on
       the first chip and 0.198 % on the second (CI run of commit 9d4294d). The first chip's
       nominal OTA already fails the row at ss and ff, so a variant predicted past 0.2 % shows
       nothing yet about the fault being caught, and the finding stays open for both chips
       (doc/ota.rst, section 4). The fault's run needs the settling bench, not built yet.
   * - 6
     - The noise row needs 113 cycles at a 0.3 ns step, which is 66 to 99 minutes on one core.
     - blocking
     - The noise row has a short form of about 20 cycles with its spread printed, and the full run
       is the noise study outside CI.
     - Not built yet: the noise bench and study. The README keeps the CI time table.
   * - 7
     - The OTA's sampled noise (about 340 uV a cycle) is 9 times kT/C of the C1 path, so the
       noise row measures the OTA.
     - serious
     - The noise row uses trnoise sources on the switches alone, sized from .noise, and the OTA's
       noise is reported by the noise study.
     - Not built yet: the noise study.
   * - 8
     - Injection, weight error, w Vos and a gain of 300 add up to 6 to 8 mV against the 5 mV
       tracking budget.
     - serious
     - The model carries w, L, the offset per cycle and the finite-gain factor, and the OTA's DC
       gain is at least 60 dB over 0.4 V to 1.4 V.
     - The OTA's part: ``tests/test_ota.py::test_gain_picks_the_least_level`` and
       ``test_gain_against_the_cascode_formula`` for the sizing, and ``make CHIP=membrane
       compare``, whose ``haus ota-bench`` fails where the least DC gain over 0.4 V to 1.4 V is
       below 60 dB at any corner, on the schematic and on the extraction
       (``tests/test_ota_bench.py::test_gain_just_below_the_rule_is_a_miss``). It measured
       62.7 dB at ss extracted on the first chip and 67.2 dB on the second (CI run of commit
       9d4294d, doc/ota.rst, section 3). Not built yet: the model_tracking rows and the model's budget report (the
       Verilog-A model).
   * - 9
     - Only four of the eight phase nets were labelled in the top cell, so under a layout fault
       the gap of noc_chain_shorted can not be measured.
     - serious
     - All eight phase nets are labelled in the top cell.
     - The nonoverlap_clock cell has all eight phase nets as ports, each labelled on its metal4
       trunk at the cell's top edge, and signoff's lvs and pex checks of the cell pass with them.
       Not built yet: the labels in the membrane's top cell and the noc_chain_shorted fault,
       which come with the membrane layout.
   * - 10
     - A 5 x 5 array with one dummy ring leaves nine active places, and C and C1 fill them, so CL
       has no place.
     - minor
     - The array is sized from the unit count of C, C1 and CL, with C1 at the centroid.
     - ``tests/test_unit_capacitor.py::test_placement`` and ``test_first_chip_grid`` (5 x 7
       places for 8 + 1 + 1 units), ``haus check-layout`` on every build, and the drc, lvs and
       pex checks of cap_array in ``signoff run signoff/membrane.toml``.

2 Cases of the second review of the architecture
================================================

The cases below were raised by reading the architecture. Each was checked by the shortest run
that could show it, or by reasoning where the part is not built yet, and each open one stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 50

   * - No.
     - Case
     - State
     - Finding and rule
   * - 1
     - No row or bench measures the leak, so a dead leak or a wrong leak rate passes every
       binding row.
     - not built yet
     - The case holds for the architecture. Every stray on node l adds to CL, and the extraction
       of the current array alone shows 1.63 fF from l to vss on the first chip (4.0 % of the
       40.50 fF unit), by ``make CHIP=membrane build/membrane/extracted/cap_array.spice`` as
       recorded at commit 01b079b (doc/cap_array.rst, section 3). The array first signed off had
       2.33 fF there (doc/array_study.rst, section 5). The leak bench
       must start vout above and below vcm with vin at vcm, and compare the decay per cycle
       on the extracted netlist with haus's L (strays of node l included) at every corner and
       with the Verilog-A model. Pending row ``haus:bench:leak``.
   * - 2
     - The LEF lets the chip's router run metal5 over the summing node.
     - not built yet
     - The case holds. ``make metal5-coupling`` (``studies/metal5_coupling/metal5_coupling.py``)
       extracted a 1.6 um metal5 wire across the middle row of the array first signed off: 2.2 fF
       to vg and 1.2 fF to b, so one 1.8 V edge moves vout by about 12 mV. A metal5 shield on
       vss over the whole array would add 5.5 fF to node l (13 % more leak) and 21.6 fF to vg.
       The redrawn array leads vg, b and l out on metal5 lanes of its own (doc/cap_array.rst),
       so the probe now refuses to run, and the membrane's LEF must carry the whole array as
       a metal5 obstruction. Pending row ``haus:view:lef_metal5``.
   * - 3
     - A reset pulse that falls between two phase-1 starts is never sampled, so the membrane is
       not reset.
     - partly built
     - The case holds for the architecture as written. nonoverlap_clock catches rst in a set
       latch that asserts reset at once and is cleared only after the internal reset has held
       for a whole cycle. ``make noc-reset`` applies a pulse of 0.6 us between two phase-1
       starts to the cell's schematic and extraction and finds reset asserted 0.47 ns after rst
       rises and held for 1.9 us (doc/nonoverlap_clock.rst, section 5). The reset bench on the
       membrane, which must show C cleared, is not built yet. Pending row
       ``haus:cell:reset_catch``.
   * - 4
     - The CI budget has no room for the second chip's binding rows.
     - not built yet
     - The case holds for the architecture's CI time table. The second chip is now built and signed off
       in CI as far as the first: ``specs/membrane_250k.toml`` gives its array (5.0 um units set
       by noise, C1 of 2 units), and ``signoff run signoff/membrane_250k.toml`` passes its drc,
       lvs and pex. Its benches do not exist yet, so the CI table in the README must count both
       chips' bench short forms, which must shrink until both fit in 60 minutes on two cores.
       Pending row ``haus:ci:second_chip``.
   * - 5
     - A Verilog-A model of the membrane that uses ``@(cross)`` events compiles with OpenVAF,
       but ngspice evaluates the compiled model at every time step.
     - not built yet
     - The case holds for the model's form. No deck or log that shows the behaviour is kept in
       the repository. The model is therefore written in continuous time, without
       ``@(cross)``. The model itself is not built yet (pending row ``haus:view:verilog_a``),
       and the model_tracking rows wait for it (pending row ``membrane*:spec:model_tracking``).

3 Cases of the array review
===========================

The array first signed off was placed in an integrator with ideal switches and OTA, and 20
random layout mutations were run against ``haus check-layout`` and ``signoff run``. The cases
below came out of that review. The array was redrawn for them (doc/cap_array.rst), and each
row names the run or test that covers it. The figures of the Case column are a record of the
array first signed off, and those of the last column belong to the current array.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 50

   * - No.
     - Case
     - State
     - Fix and coverage
   * - 1
     - The wiring moves the weight by -0.17 % at tt: b couples 0.49 fF to vout, across C in
       phase 2.
     - built
     - Top-plate nets run above the array on metal5 lanes over dummy columns, bottom-plate nets
       below it on metal2, the column flips keep every top plate off the plates and strips of
       nets that it must not face, and every unit carries the same metal over its own plate.
       ``make CHIP=NAME array-predict`` gates the weight at 500 ppm on both chips in CI and
       ``make CHIP=NAME array-study`` checks the model against ngspice. The shift is -389 ppm
       (nominal), -337 ppm (high) and -452 ppm (low caps) on the first chip, and -333, -291 and
       -385 ppm on the second, with b to vout at 0.047 fF (doc/array_study.rst, section 5).
   * - 2
     - In the array first signed off, the wiring moved the leak decay by +25 % of L, with l
       coupled 9.9 fF to vg, 2.3 fF to vss and 2.2 fF to vcm.
     - partly built
     - In the current array, node l has its own lane and no track beside vg, and couples
       0.85 fF to vg and 1.63 fF to vss on the first chip (``make CHIP=membrane array-predict``
       as recorded at commit 01b079b, doc/array_study.rst, section 5). The decay moves by
       +3.83 %, +3.34 % and +4.43 % of L on the second chip, which CI gates at 5 %, and by
       +5.39 %, +4.68 % and +6.26 % on the first, whose l lane crosses the ring dummy below CL
       for about 3 % of L (doc/cap_array.rst, section 4). Pending row
       ``haus:array:leak_wiring``.
   * - 3
     - C1 swapped with a C unit, 15.6 um off the centroid of C, passes the layout check, LVS
       and extraction.
     - built
     - ``haus check-layout`` traces each unit's plates to the port labels and compares its kind
       with the placement. The fault ``c1_off_centroid`` of ``signoff/membrane.toml`` is caught
       with ``c1 expected at row 2, col 3, found c``
       (``tests/test_check_layout.py::test_planted_fault``).
   * - 4
     - CL moved into the dummy ring passes the layout check, LVS and extraction.
     - built
     - The same check of kinds at their places catches it
       (``tests/test_check_layout.py::test_kind_at_place``, case ``cl_in_ring``).
   * - 5
     - The guard ring's tie to vss cut leaves the substrate under the array floating, and
       extraction ties the floating node to ground.
     - built
     - ``haus check-layout`` traces the ring to the vss port. The fault ``guard_ring_untied`` is
       caught with ``guard ring not tied to the vss port``
       (``tests/test_check_layout.py::test_planted_fault``).
   * - 6
     - capm fills 18 % of the array (0.385 fF/um2), because every channel carries every net.
     - built
     - The pitches are set by capm.11 alone. The first chip's array takes 2,056 um2 (0.69 fF
       per um2, capm 32 %) against the estimate of 2,300 um2, and the second chip's 2,604 um2
       (0.71 fF per um2) (``tests/test_cap_array.py``, doc/cap_array.rst, section 3).

