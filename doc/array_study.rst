================================================
Capacitor array: weight and leak with its wiring
================================================

1 Design question
=================

The weight w = C1/C and the leak L = CL/C of the membrane integrator are ratios of equal
``sky130_fd_pr__cap_mim_m3_1`` units in ``cap_array``. For ``specs/membrane.toml`` C holds 8
units, C1 one and CL one, each drawn 4.35 x 4.35 um (40.50 fF at nominal caps). The
extraction adds a wiring capacitor for each pair of ports that the routing couples, and these
move both ratios. The array must keep the shift of the weight within 0.05 % of C1/C and the
shift of the leak decay within 5 % of CL/C at the nominal, high and low cap sets.

``haus array-predict`` predicts both figures from a charge model of the array with its
wiring, and names the couplings that move them. The study checks that model against ngspice,
with the schematic and the extracted array placed in an integrator whose switches and OTA are
ideal, so that only the array differs from the model.

2 Charge model
==============

The cell's ports are ``vg vout a b l vcm vss``. Every unit is a capacitor between its two
plates (C from vg to vout, C1 from b to a, CL from l to vcm), and every wiring capacitor joins
its two ports. Dummies have both plates on vss and are left out. Voltages are taken relative
to vcm, and vcm and vss are constant.

In each phase every node is driven, held at virtual ground with vg, driven by the OTA with
vout, or floating. The roles are given in the table below.

======  =======================  =======================  ======================
Node    Phase 1                  Phase 2                  Leak off
======  =======================  =======================  ======================
vg      virtual ground           virtual ground
vout    OTA output               OTA output
a       vcm (S2)                 vin (S1)
b       vcm (S3)                 virtual ground (S4)
l       vout (S5)                virtual ground (S6)      floating in both
vcm     driven                   driven
vss     driven                   driven
======  =======================  =======================  ======================

From the end of one phase to the end of the next, charge is conserved on the group at virtual
ground and on every floating node. This gives one equation for vout and one for each floating
voltage. Starting from the end of a phase 1, one phase 2 and one phase 1 give the next output
x(n+1), read at the end of phase 1 as the architecture reads it. The two figures are

* weight = -(x(n+1) - x(n))/vin with the leak off, and
* decay = 1 - x(n+1)/x(n) with the leak on and vin at vcm.

Without wiring the model returns C1/C and CL/C exactly. A coupling from a to vg moves charge
in phase 2 and takes it back in phase 1, so it cancels at the read point to first order. A
coupling from b to vout sits across C in phase 2 only, so the weight becomes C1/(C + Cbo). A
coupling from l to vss adds to CL.

The share of one coupling is the figure with every coupling less the figure with all but that
one. Shares of the weight are given in ppm of C1/C and shares of the decay in % of CL/C.
Shares are not additive, because couplings on a common node interact.

3 Testbench
===========

``studies/array/tb_array.spice`` places the cell under test between the integrator's nodes.
``python3 -m haus.studies.array_study`` writes three files into each run folder:
``corner.spice`` with the kit's models at tt and the cap set's passives, ``clock.spice`` with
``fclk`` and ``vcm`` of the spec file, and ``cap_array.spice``. The ideal elements are listed
below, and none of them is placed in a cell.

==============  ===================================================================
Element         Model
==============  ===================================================================
S1 to S7        ``sw`` switches, 1 kOhm on and 1e15 Ohm off, driven by pulse sources
OTA             E source of gain 1e5 from vg to vout around vcm
Phases          phase 1 in the first half of each cycle, phase 2 in the second, 4 %
                of a cycle between them, early phases 1 % of a cycle before the late
Reset           S7 closed until the middle of the first phase 1
==============  ===================================================================

The run lasts 15 cycles with a maximum step of a hundredth of a phase (5 ns at 1 MHz). With
the leak off, vin - vcm is +0.2 V in cycles 1 and 2 and -0.2 V in cycles 3 to 8, so vout ends
four steps above vcm. The leak is enabled at the start of the phase 1 of cycle 10, so node l is
first sampled from vout, and the decay is read over cycles 10 to 14 with vin at vcm. For every
cycle the deck prints vin - vcm in phase 2, the leak gate and vout - vcm at 0.45 of the cycle,
which is 0.02 of a cycle before S3 opens. Note that with the default tolerances the weight of
single steps scattered by 40 ppm, about one ``vntol`` on a step of 25 mV, so the deck sets
``reltol`` = 1e-6, ``vntol`` = 1 nV and ``abstol`` = 1e-15 A, which brings the scatter to
4 ppm.

The weight is the least-squares fit of -(x(n+1) - x(n)) against vin over the steps with the
leak off, and the decay the fit of x(n+1) against x(n) over the cycles with the leak on. The
study fails on an ngspice error, a failed measurement, a log without ``haus: end``, a missing,
repeated or garbled value line, a leak gate that is neither on nor off, a clock or vcm other
than the spec file's, and a record without a rising and a falling step or with fewer than two
decay cycles. Six runs are made, the schematic and the extracted array at each cap set, two at
a time with one thread each. The simulated weight must lie within 0.02 % of the predicted
weight and the simulated decay within 2 % of the predicted decay.

4 Predicted and simulated figures
=================================

The figures of this section were produced from the project's root by ``make CHIP=NAME
array-study``, which runs ``python3 -m haus.studies.array_study specs/NAME.toml --schematic
build/NAME/cap_array/cap_array.spice --extracted build/NAME/extracted/cap_array.spice --out
build/NAME/array_study`` and writes ``build/NAME/array_study/measured.csv``. The arrays are
those of doc/cap_array.rst, with 20 couplings of 111.1 fF in total on the first chip and 21 of
160.3 fF on the second.

The table below sets the simulated figures of the first chip beside the model's.

=========  ====  ========  =========  =========  =========
Netlist    Caps  Figure    Predicted  Simulated  Deviation
=========  ====  ========  =========  =========  =========
schematic  nom   weight    0.125000   0.124999   -0.0012 %
schematic  nom   decay     0.125000   0.125001   +0.0007 %
schematic  high  weight    0.125000   0.124999   -0.0012 %
schematic  high  decay     0.125000   0.125001   +0.0008 %
schematic  low   weight    0.125000   0.124999   -0.0012 %
schematic  low   decay     0.125000   0.125001   +0.0008 %
extracted  nom   weight    0.124951   0.124950   -0.0013 %
extracted  nom   decay     0.131741   0.131741   +0.0007 %
extracted  high  weight    0.124958   0.124956   -0.0013 %
extracted  high  decay     0.130846   0.130847   +0.0006 %
extracted  low   weight    0.124944   0.124942   -0.0013 %
extracted  low   decay     0.132824   0.132825   +0.0007 %
=========  ====  ========  =========  =========  =========

The second chip's figures (fclk 250 kHz, C1 of 2 units of 5.0 x 5.0 um) are given below.

=========  ====  ========  =========  =========  =========
Netlist    Caps  Figure    Predicted  Simulated  Deviation
=========  ====  ========  =========  =========  =========
schematic  nom   weight    0.250000   0.249997   -0.0014 %
schematic  nom   decay     0.125000   0.125002   +0.0016 %
schematic  high  weight    0.250000   0.249997   -0.0014 %
schematic  high  decay     0.125000   0.125002   +0.0016 %
schematic  low   weight    0.250000   0.249997   -0.0014 %
schematic  low   decay     0.125000   0.125002   +0.0016 %
extracted  nom   weight    0.249917   0.249913   -0.0015 %
extracted  nom   decay     0.129786   0.129789   +0.0018 %
extracted  high  weight    0.249927   0.249924   -0.0015 %
extracted  high  decay     0.129170   0.129172   +0.0018 %
extracted  low   weight    0.249904   0.249900   -0.0016 %
extracted  low   decay     0.130532   0.130534   +0.0020 %
=========  ====  ========  =========  =========  =========

Every figure lies within 0.002 % of its prediction, against limits of 0.02 % and 2 %. The
simulated weight sits 12 ppm to 16 ppm below the model and the decay 6 ppm to 20 ppm above it,
because the OTA's gain is 1e5 and the model's is infinite. With a gain of 1e4 the schematic at
nominal caps gave -119 ppm and +75 ppm, and with 1e6 it gave -1 ppm and +2 ppm.

The array first signed off, with channels between its rows that carried every net, was run in
the same way at commit 9234ba0 (20 couplings of 126.0 fF). Its extracted figures are listed
below for comparison.

====  ===================  ===================
Caps  Weight, pred / sim   Decay, pred / sim
====  ===================  ===================
nom   0.124788 / 0.124786  0.156634 / 0.156635
high  0.124815 / 0.124814  0.152523 / 0.152524
low   0.124754 / 0.124752  0.161581 / 0.161582
====  ===================  ===================

5 Shares of the wiring
======================

The figures of this section were produced by ``make CHIP=NAME array-predict``, which runs
``haus array-predict specs/NAME.toml --array build/NAME/extracted/cap_array.spice --out
build/NAME/array_study/predicted.csv``. The command prints every figure and the three largest
shares of each, writes all shares to the CSV file, and exits with status 1 when a target that
``--gate`` names is missed. CI gates the weight on both chips and the decay on the second.

The shifts against the figures without wiring are given in the table below.

=============  ====  ======  ============  ============
Chip           Caps  C (fF)  Weight (ppm)  Decay (% L)
=============  ====  ======  ============  ============
membrane       nom   324.00  -389          +5.39
membrane       high  376.67  -337          +4.68
membrane       low   276.31  -452          +6.26
membrane_250k  nom   424.36  -333          +3.83
membrane_250k  high  490.78  -291          +3.34
membrane_250k  low   363.88  -385          +4.43
=============  ====  ======  ============  ============

The weight holds its target of 500 ppm on both chips at every cap set, and the decay its 5 %
on the second chip. The first chip's decay misses at nominal and low caps. The shares of the
first chip at nominal caps are given in the next table, largest first within each figure.

===========  ==================  ===========  ================
Coupling     Weight (ppm)        Coupling     Decay (% of L)
===========  ==================  ===========  ================
vg-vout      -60155              vg-vout      -6.33
a-b          +56511              l-vcm        +5.50
b-vout       -137                l-vss        +3.77
l-vout       -1                  l-vg         +1.72
l-vg         -1                  l-vout       +0.05
===========  ==================  ===========  ================

The fringes of a-b (2.43 fF) and vg-vout (19.50 fF, 2.44 fF a unit of C) follow the unit
count, because every unit carries the same metal over its own plate, and together they move
the weight by about -260 ppm to first order. Most of the rest comes from b-vout (0.047 fF,
about -140 ppm). The decay is moved by
l-vss (1.63 fF), most of it from the lane of l over the ring dummy below CL, and by
l-vg (0.85 fF). For the array first signed off the same figures were -1,700 ppm and +25.3 %
of L, with b-vout at 0.49 fF, l-vg at 9.91 fF and l-vss at 2.33 fF.
