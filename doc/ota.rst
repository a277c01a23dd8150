==============================================
Folded-cascode OTA: sizing, layout and checks
==============================================

1 Scope and how to run it
=========================

The OTA of the membrane integrator is the single-ended folded cascode of architecture section
1.4: an NMOS input pair, PMOS folding sources, a wide-swing PMOS cascode over a wide-swing NMOS
cascode mirror at the output, and every bias mirrored from ``ibias`` = 1 uA. haus sizes it from
gm/ID tables of the kit, the schematic takes its sizes from the ``.param`` include, and the
Magic Tcl layout ``mag/ota.tcl`` reads the same sizes from the Magic parameter file.

Every figure of this report comes from the runs below, made on this project's machine from the
sources of the change that added this report, one chip at a time.

=====================================================  ==========================================
Command                                                What it writes or prints
=====================================================  ==========================================
``make CHIP=membrane compare``                         tables, both sizing passes, both layouts,
                                                       benches on the schematic and on the
                                                       extraction, and the two comparison tables
``make CHIP=membrane_250k compare``                    the same for the second chip
``signoff run signoff/membrane.toml``                  drc, lvs and pex of ``ota`` and
                                                       ``cap_array``, their areas and wiring
``python3 studies/ota/phase_margin.py SPEC``           the phase-margin attempts of section 5
=====================================================  ==========================================

2 Sizing
========

The sizing follows architecture section 3.2 in two passes.

First pass (``haus size SPEC --first``). The input pair's gm comes from the settling time
constant at ss in phase 2: a target error of 0.05 % (``ota.settling_error``), beta =
C/(C + C1 + CL + C_vg) with the pair's own gate capacitance at vg, and the phase-2 load. The pair
takes the shortest grid length at which its width at gm/ID 16 (at ss) reaches 1.68 um. The four
devices at the output are at gm/ID of 18.3 at ss, and the lengths of the NMOS and PMOS sides
are those with the most slack, in units of each comparison's tolerance, on a gain of 62 dB (60
dB and the spec file's margin of 2 dB) over 0.4 V to 1.4 V and a phase margin of 50 degrees at
every corner, judged by haus's small-signal network from the tables. The first pass is drawn
and extracted.

Second pass (``haus size SPEC --ota-netlist ... --array ...``). The closing run is the loop
bench at ss in phase 2 on the first pass's extracted OTA and the extracted array, so the wiring
of both layouts is in it. The currents are scaled by one ratio: the table model, corrected by
the run's measured over predicted frequency and holding the first pass's wiring, gives the
ratio at which the phase-2 unity-gain frequency is the one needed. Fingers widen by the ratio,
except in the mirror of ``ibias``: its reference keeps its width and the three members are drawn
again with one finger width, so the model's width effect does not move the tail's current (the
first try, which widened those fingers, measured 16.7 % more current than predicted at ss). The
second pass is drawn, extracted, benched and signed off.

===============================  ==========================  ==========================
Figure (closed sizing)           membrane (1 MHz)            membrane_250k (250 kHz)
===============================  ==========================  ==========================
phase-2 frequency needed at ss   2.574 MHz                   0.614 MHz
closing run, measured            1.468 MHz, 1118 fF wiring   0.406 MHz, 793 fF wiring
closing ratio                    2.3277                      1.6556
input pair                       W 5.92 um, L 6 um, nf 2     W 2.92 um, L 12 um, nf 2
input pair gm/ID (tt, ss, ff)    18.29, 16.08, 21.44 /V      18.13, 16.00, 21.17 /V
input device current (ss)        0.717 uA                    0.176 uA
OTA current with ibias (ss)      4.85 uA predicted,          2.14 uA predicted,
                                 4.84 uA extracted           2.23 uA extracted
layout area (signoff)            8423.1 um2                  4100.2 um2
===============================  ==========================  ==========================

3 Predicted and measured figures
================================

The benches are ``xschem/tb_ota_dc.sch`` (open-loop DC sweep: gain over 0.4 V to 1.4 V, the
output levels where the gain falls to 60 dB, the supply current) and ``xschem/tb_ota_loop.sch``
(loop gain of both phases' feedback networks by voltage and current injection), with the control
scripts in ``benches/``. They run at tt, ss and ff of the lock on the schematic (with the
schematic array) and on the extraction (``signoff extract``, OTA and array).

``haus compare`` holds the schematic against the tables' predictions (``predictions.csv``) and
the extraction against the predictions with the extracted wiring (``predictions_extracted.csv``
of ``haus predict``), with the tolerances of architecture table 3.3: 3 dB, 25 %, 10 degrees,
50 mV on the swing and 15 % on the current. Both chips pass all 24 figures in both tables.

membrane, ``make CHIP=membrane compare``:

================  ======  ===========  ===========  ===========  ===========
figure            corner  predicted    schematic    predicted,   extracted
                                                    wiring
================  ======  ===========  ===========  ===========  ===========
gain, dB          tt      66.9         67.0         66.9         67.0
                  ss      62.9         63.0         62.9         62.8
                  ff      67.7         67.8         67.7         68.1
UGF 1, MHz        tt      4.873        4.925        3.113        3.145
                  ss      4.369        4.412        2.836        2.863
                  ff      5.477        5.521        3.456        3.478
PM 1, deg         tt      45.4         46.1         48.9         49.3
                  ss      48.1         48.6         51.2         51.6
                  ff      41.7         41.9         46.0         45.7
UGF 2, MHz        tt      4.269        4.313        2.811        2.840
                  ss      3.760        3.796        2.528        2.552
                  ff      4.886        4.927        3.161        3.182
PM 2, deg         tt      50.7         51.3         52.5         52.9
                  ss      53.7         54.2         55.1         55.6
                  ff      46.6         46.8         49.4         49.1
swing low, V      tt      0.280        0.284        0.280        0.284
                  ss      0.317        0.323        0.317        0.324
                  ff      0.239        0.241        0.239        0.240
swing high, V     tt      1.538        1.540        1.538        1.540
                  ss      1.430        1.430        1.430        1.429
                  ff      1.660        1.657        1.660        1.658
current, uA       tt      4.82         4.79         4.82         4.79
                  ss      4.85         4.83         4.85         4.84
                  ff      4.72         4.71         4.72         4.69
================  ======  ===========  ===========  ===========  ===========

membrane_250k, ``make CHIP=membrane_250k compare``:

================  ======  ===========  ===========  ===========  ===========
figure            corner  predicted    schematic    predicted,   extracted
                                                    wiring
================  ======  ===========  ===========  ===========  ===========
gain, dB          tt      72.1         70.6         72.1         70.5
                  ss      68.7         68.1         68.7         67.4
                  ff      71.0         69.5         71.0         70.3
UGF 1, MHz        tt      1.489        1.478        0.947        0.936
                  ss      1.292        1.283        0.832        0.836
                  ff      1.753        1.735        1.106        1.064
PM 1, deg         tt      57.1         57.2         61.3         61.4
                  ss      57.9         58.1         61.5         63.4
                  ff      56.6         56.5         62.0         59.5
UGF 2, MHz        tt      1.064        1.054        0.733        0.723
                  ss      0.893        0.885        0.628        0.629
                  ff      1.295        1.280        0.876        0.846
PM 2, deg         tt      66.4         66.5         67.7         67.8
                  ss      67.7         67.9         68.4         69.9
                  ff      65.2         65.1         67.7         65.7
swing low, V      tt      0.268        0.282        0.268        0.282
                  ss      0.293        0.313        0.293        0.324
                  ff      0.241        0.250        0.241        0.238
swing high, V     tt      1.562        1.563        1.562        1.563
                  ss      1.454        1.458        1.454        1.456
                  ff      1.678        1.677        1.678        1.679
current, uA       tt      2.23         2.22         2.23         2.22
                  ss      2.14         2.14         2.14         2.23
                  ff      2.34         2.33         2.34         2.21
================  ======  ===========  ===========  ===========  ===========

4 Settling and the ota_input_quarter variant
============================================

haus predicts the settling error of phase 2 as exp(-t/tau) after slewing, tau the inverse of
2 pi times the loop's unity-gain frequency, over the row's step, and the same for the
ota_input_quarter variant (the input pair a quarter as wide, its current kept). These figures
are predictions only: the settling bench, which the row and the fault need, is not built. The
table gives both, in %, from the tables alone and with the extracted wiring of the closed
sizing (for the variant, the full pair's wiring).

==========  =======  ==================  ==================  ==================  ==================
chip        corner   OTA, tables         OTA, wiring         variant, tables     variant, wiring
==========  =======  ==================  ==================  ==================  ==================
membrane    tt       0.0003              0.0248              0.0011              0.0861
            ss       0.0015              0.0572              0.0055              0.1972
            ff       0.0001              0.0088              0.0001              0.0270
250k        tt       0.0002              0.0115              0.0017              0.0772
            ss       0.0016              0.0421              0.0116              0.2291
            ff       0.0000              0.0019              0.0001              0.0147
==========  =======  ==================  ==================  ==================  ==================

Two findings stand here. The closed membrane OTA is predicted at 0.057 % at ss with its wiring,
above the sizing's target of 0.05 % (the closing ratio held the first pass's wiring, and the
final OTA has 1172 fF against the first pass's 992 fF) and well inside the row's 0.2 %. And
its quarter variant is predicted at 0.197 % at ss, inside the row's 0.2 %, so by this
prediction the ota_input_quarter fault of the membrane chip would not fail spec:settling; on
the 250 kHz chip it would (0.229 %). Design review finding 5 is therefore not closed for the
first chip; it stands in ``signoff/pending`` under the fault's row.

The prediction is single-pole. By reasoning on a loop of two poles (not a run), a phase margin
of 45 to 55 degrees gives a step response whose envelope decays at about half to three
quarters of the unity-gain frequency, so the error at the end of phase 2 may be larger than
exp(-t/tau) says. The settling bench will measure it; architecture table 3.3 allows a factor of
1.5 on this comparison.

5 Findings of the sizing
========================

Wiring. The first pass's layouts cost 38 % of the phase-2 unity-gain frequency at ss (2.39 MHz
from the tables without wiring, 1.468 MHz measured on the extraction; membrane). On the
extraction of an earlier sizing (closed on the schematic alone), at tt in phase 1, keeping only
the wiring capacitors of one node lowered the frequency by 15 % (the output node), 17 % (the
folding nodes f1 and f2) and 9 % (the inverting input), and the extracted array with the
schematic OTA lowered it by 26 % (24 fF from vg to vss, 37 fF on vout in phase 2). That sizing
was predicted at 0.96 % settling error at ss with its extracted wiring, against the row's
0.2 %; hence the closing on the extraction. The array's own wiring is given in
doc/cap_array.rst. With the array redrawn at commit 01b079b, the closing scaled the
currents by 2.22, and the least phase margin was 42.4 degrees on the schematic and 46.5
degrees extracted at ff in phase 1.

Wiring against width. Two extractions of the membrane OTA whose fingers differed by 8.5 % in
width differed by 1.3 % in wiring, so the closing holds the wiring fixed. At the closing ratio of
2.33 the OTA's wiring grew from 992 fF to 1172 fF, and the extracted phase-2 frequency at ss
ended at 2.552 MHz against the 2.574 MHz needed (0.9 % short).

Phase margin. The spec file asks for 50 degrees in both phases at every corner
(``ota.phase_margin_min``), which the first pass holds. The closed membrane OTA does not: 41.9
degrees on the schematic and 45.7 degrees extracted at ff in phase 1. The 250 kHz chip holds it
(56.5 degrees or more). Three attempts, printed by ``python3 studies/ota/phase_margin.py
specs/membrane.toml`` with the first pass's wiring in the network:

==========  ===================================  ==================  ===========================
attempt     sizing                               ss UGF 2, MHz       least phase margin, deg
==========  ===================================  ==================  ===========================
1           first pass, from the tables          1.477               55.1 (ff, phase 1)
2           closed, widths scaled by 2.3277      2.584               47.3 (ff, phase 1)
3           sized anew at 2.3277 times the gm    refused             no lengths hold 62 dB and
                                                                     50 degrees (judged without
                                                                     wiring)
==========  ===================================  ==================  ===========================

Without any wiring the closed sizing has 41.7 degrees at ff in phase 1 at 5.5 MHz, so the
devices alone put the second pole near the crossover that the frequency needed under 1.1 pF of
wiring asks for. In haus's network (tables, ff, phase 1, no wiring), taking one device's
capacitances down to 1 % raised the margin by 10.8 degrees for the mirror side's PMOS cascode
(MP3), 6.5 degrees for the output side's (MP4), 5.0 and 7.1 degrees for the folding sources
(MP1, MP2) and 5.0 degrees for the input device MN1, and changed it by 1.5 degrees or less for
any other but MN2, whose gate capacitance at vg sets beta (without it the crossover moved to
9.0 MHz and the margin fell to 25.2 degrees): the wide PMOS devices at gm/ID 18 or more, which
the output range asks for, set it. The row stays open as
``haus:ota:phase_margin`` with its best figure; the levers left are the wiring of the array and
of the OTA's row layout, which lower the ratio that the closing needs.

Convergence of the extracted DC bench. In the kit's hsa mode ngspice falls back to gmin
stepping at every point of a DC sweep of the extracted OTA; raising itl2 to 200 or 1000, gmin
to 1e-9, rshunt to 1e12, abstol to 1e-9 or vntol to 1e-4 did not stop it, nor did a start from
a point 1 uV away or a DC servo that holds the output. The sweep took 107.5 s, 150.3 s and
163.4 s at tt, ss and ff on one thread (``make CHIP=membrane compare`` before this change).
``tb_ota_dc`` therefore takes the transfer curve on a slow transient ramp of inn (20 s, 600
steps over the transition after a coarse ramp over +-30 mV), where each time point starts from
the last one's solution. On the extracted OTA each corner now takes 1.7 s to 1.8 s. The table
below gives the largest change of each figure over the three corners between the DC sweep and
the ramp, on the same netlists of the first chip (``haus ota-bench --bench dc``).

==================  ==========================  ==========================
figure              schematic                   extracted
==================  ==========================  ==========================
ota.gain_db         +0.012 dB (ss)              +0.006 dB (ss)
ota.swing_low_v     -0.04 mV (tt)               -0.03 mV (tt)
ota.swing_high_v    +0.04 mV (tt)               -0.09 mV (ss)
ota.current_ua      below 0.01 nA               below 0.01 nA
==================  ==========================  ==========================

A ramp of 2 s in place of 20 s read the gain 0.0007 dB lower at tt, so the ramp is static.

6 Layout
========

``mag/ota.tcl`` draws the OTA in rows from the Magic parameter file: the input pair
interleaved as ABBA with a dummy at each end of its rows, the members of each mirror side by side
in a row of their own and swapping places in every second row where a row is split, every row in
a guard ring, and the ports (vdd, vss, ibias, inp, inn, out) labelled on metal in the top
cell. ``signoff run signoff/membrane.toml`` passes drc, lvs and pex
of ``ota`` and ``cap_array`` (ota 8423.1 um2 and 1172.3 fF of wiring; cap_array 3678.4 um2 and
126.0 fF). The 250 kHz chip's ota is 4100.2 um2.
