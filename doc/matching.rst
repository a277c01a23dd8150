===============================================
Unit capacitor matching: ratio sigma in ngspice
===============================================

1 Design question
=================

The weight of the membrane integrator is the ratio C1/C of two groups of unit MIM capacitors
(``sky130_fd_pr__cap_mim_m3_1``). For ``specs/membrane.toml`` haus draws the unit at
4.35 x 4.35 um and builds C from 8 units and C1 from 1 unit. haus predicts the relative sigma
of C1/C from the kit's mismatch coefficient (``sw_mm_cmim`` = 0.0047 um) and edge term
(``sw_cap_mim_dw`` = 0.15 um) as

.. math::

   \sigma\left(\frac{C_1}{C}\right) = \frac{A_C}{\sqrt{(W + dW)(L + dW)}}
   \sqrt{\frac{1}{n_1} + \frac{1}{n}}

which gives 0.11078 % for this unit. The study checks this prediction against the mismatch
model of the kit, sampled by ngspice, and passes when the simulated sigma lies within 20 % of
the prediction, the tolerance of the project's table of predictions.

2 Method
========

The testbench ``studies/matching/tb_ratio.spice`` holds 200 capacitive dividers in one deck,
arranged as 2 blocks of 10 banks of 10 ratio cells. Each cell contains separate instances of
the C1 units (from ``in`` to ``out``) and the C units (from ``out`` to ground), so each unit
draws a mismatch of its own. A 1 MHz AC source of 1 V drives ``in``, and the ratio of each cell
is taken as v(out)/(v(in) - v(out)). A 1e15 Ohm resistor sets the DC level of ``out``, and its
corner lies below 1 mHz.

The files of one run are listed below. Each run is placed in a folder of ``build/matching``
named after its library section.

================================  ==========================================================
File                              Contents
================================  ==========================================================
``unit.json``                     output of ``python3 -m haus unit`` for the spec
``ratio_setup.spice``             library section, seed, unit size and the units cell,
                                  written by ``studies/matching/ratio_setup.py``
``.spiceinit``                    ``ngbehavior=hsa`` and ``ng_nomodcheck`` as the kit asks
``ratios.txt``                    seed, thread count, the 200 ratios and an end line
``ngspice.log``                   log of ``ngspice -b``
================================  ==========================================================

Two runs are made with the same deck. The run with library section ``tt`` has no mismatch,
so every ratio must equal C1/C within a relative error of 1e-9, which checks the divider. The
run with ``tt_mm`` applies the AGAUSS term of the MIM model to each unit instance.
``python3 -m haus.studies.matching`` then computes the sample relative sigma (standard
deviation over mean) of the 200 ratios and compares it with
``haus.sizing.unit_capacitor.ratio_sigma``. It fails on a missing file, a line that does not
parse, a count other than 200, a NaN, an error in the ngspice log, a missing end line, a
second thread or a seed other than the one requested.

The control block sets ``num_threads=1`` before the analysis, because ngspice otherwise asks
for 2 OpenMP threads at circuit setup, and the thread count is written into the ratios file.
The seed is fixed by ``.options seed=N`` in ``ratio_setup.spice``. Note that with ngspice 45
a run without a seed, and a run with ``set rndseed`` or ``setseed`` in ``.spiceinit``, gave
different numbers each time. With the option in the deck, two runs with the same seed give
identical ratios files, and the slow test in ``tests/test_matching.py`` checks this.

The relative standard error of a sigma estimated from 200 samples is about 5 %, so the 20 %
limit lies about four standard errors from the prediction.

3 Results
=========

The table below was produced from the project's root by
``make -f studies/matching/matching.mk matching``, with ``specs/membrane.toml`` and seed 1.

=========================  =============
Quantity                   Value
=========================  =============
Unit, drawn                4.35 x 4.35 um
Units of C1 and C          1 and 8
Predicted sigma of C1/C    0.11078 %
Simulated sigma of C1/C    0.10806 %
Simulated over predicted   0.975
Samples                    200
Seed                       1
Largest tt ratio error     0.0
Result                     PASS
=========================  =============

On a shared machine each ngspice run took between 3.6 s and 8.0 s on one thread, and the whole
target between 8 s and 16 s. Most of the run time is spent loading the kit, because a deck of
6 ratio cells takes about as long.

The same target was run with other seeds by
``make -s -f studies/matching/matching.mk matching MATCHING=DIR MATCHING_SEED=N``. All six
seeds pass, and the quotient of simulated over predicted sigma is given below.

====  ========================
Seed  Simulated over predicted
====  ========================
1     0.975
2     1.016
3     0.977
4     0.960
5     0.979
6     0.942
====  ========================

With ``SPEC=specs/membrane_250k.toml`` haus draws a 5.0 x 5.0 um unit with C of 8 units and
C1 of 2 units, and the generated units cell follows. The prediction is 0.07215 % and seed 1
gives 0.07394 % (quotient 1.025, PASS).

4 Worked case of the lecture
============================

The lecture's worked case (String DAC Statistical Performance) applies the same area law to a
resistor string, where the sigma at mid-scale is the unit sigma times sqrt(N)/2. With
A_rho = 0.1 um, N = 256 resistors and A = 4.25 um2 per resistor,
``haus.sizing.unit_capacitor.string_dac_sigma(0.1, 256, 4.25)`` returns 0.388, as the lecture
gives. This case is covered by ``tests/test_unit_capacitor.py::test_string_dac_sigma``.
