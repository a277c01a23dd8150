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

The figures of sections 2 to 4 come from the CI run of commit 9d4294d (``bash .ci/run`` on a
clean clone), which makes the first three runs below for both chips. Section 5 names the
sizing or commit of each of its figures.

=====================================================  ==========================================
Command                                                What it writes or prints
=====================================================  ==========================================
``make CHIP=membrane compare``                         tables, both sizing passes, both layouts,
                                                       benches on the schematic and on the
                                                       extraction, and the two comparison tables
``make CHIP=membrane_250k compare``                    the same for the second chip
``signoff run signoff/CHIP.toml``                      drc, lvs and pex of ``ota``,
                                                       ``cap_array`` and ``nonoverlap_clock``,
                                                       their areas and wiring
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
again with one finger width, so the model's width effect does not move the tail's current (a
first try that widened those fingers, made while the closing was added at commit 0306a98,
measured 16.7 % more current than predicted at ss). The second pass is drawn, extracted,
benched and signed off.

The closed sizing of each chip in the CI run of commit 9d4294d is given below. The wiring of
the closing run is that of the first pass's OTA and of the array together. haus size does not
write the gm/ID of the input pair or its device current, so that run records neither. In their
place the table gives the input device's gm at ss from ``sizing.json``, which is the first
pass's target times the closing ratio.

===============================  ==========================  ==========================
Figure (closed sizing)           membrane (1 MHz)            membrane_250k (250 kHz)
===============================  ==========================  ==========================
phase-2 frequency needed at ss   2.574 MHz                   0.614 MHz
closing run, measured            1.442 MHz, 1104 fF wiring   0.384 MHz, 800 fF wiring
closing ratio                    2.2235                      1.8111
input pair                       W 5.64 um, L 6 um, nf 2     W 3.18 um, L 12 um, nf 2
input device gm (ss)             11.28 uS                    3.11 uS
OTA current with ibias (ss)      4.85 uA predicted,          2.27 uA predicted,
                                 4.84 uA extracted           2.35 uA extracted
layout area (signoff)            8,274.9 um2                 4,211.7 um2
===============================  ==========================  ==========================

3 Predicted and measured figures
================================

The benches are ``xschem/tb_ota_dc.sch`` (open-loop transfer curve: gain over 0.4 V to 1.4 V,
the output levels where the gain falls to 60 dB, the supply current) and
``xschem/tb_ota_loop.sch`` (loop gain of both phases' feedback networks by voltage and current
injection), with the control scripts in ``benches/``. The DC bench takes its curve on a slow
transient ramp, not a DC sweep (section 5). Both run at tt, ss and ff of the lock on the
schematic (with the schematic array) and on the RC extraction (``signoff extract``, OTA and
array). On the extraction the benches run ``build/CHIP/merged/ota.spice``, the OTA with the
pieces of vdd and vss joined by ``haus merge-supply`` (section 7).

``haus compare`` holds the schematic against the tables' predictions (``predictions.csv``) and
the extraction against the predictions with the extracted wiring (``predictions_extracted.csv``
of ``haus predict``), with the tolerances of the README, section 3.1. Each of its tables also
holds the six clock-gap figures of the clock generator (doc/nonoverlap_clock.rst), and in the
CI run of commit 9d4294d both tables of both chips have 30 of 30 figures within tolerance, the
24 OTA figures below among them.

The first chip's figures (``make CHIP=membrane compare``) are given below.

================  ======  ===========  ===========  ===========  ===========
figure            corner  predicted    schematic    predicted,   extracted
                                                    wiring
================  ======  ===========  ===========  ===========  ===========
gain, dB          tt      66.9         67.0         66.9         66.9
                  ss      62.8         63.0         62.8         62.7
                  ff      67.7         67.7         67.7         68.0
UGF 1, MHz        tt      4.981        5.030        3.139        3.167
                  ss      4.462        4.504        2.861        2.884
                  ff      5.610        5.649        3.488        3.504
PM 1, deg         tt      45.9         46.6         49.6         49.9
                  ss      48.7         49.1         51.9         52.3
                  ff      42.2         42.4         46.8         46.5
UGF 2, MHz        tt      4.344        4.384        2.808        2.832
                  ss      3.822        3.856        2.524        2.544
                  ff      4.983        5.019        3.162        3.178
PM 2, deg         tt      51.3         51.9         53.6         53.9
                  ss      54.4         54.8         56.1         56.6
                  ff      47.2         47.4         50.5         50.2
swing low, V      tt      0.283        0.288        0.283        0.288
                  ss      0.321        0.328        0.321        0.330
                  ff      0.242        0.244        0.242        0.243
swing high, V     tt      1.538        1.539        1.538        1.539
                  ss      1.429        1.429        1.429        1.428
                  ff      1.659        1.657        1.659        1.658
current, uA       tt      4.81         4.79         4.81         4.79
                  ss      4.85         4.83         4.85         4.84
                  ff      4.72         4.70         4.72         4.68
================  ======  ===========  ===========  ===========  ===========

The second chip's figures (``make CHIP=membrane_250k compare``) follow.

================  ======  ===========  ===========  ===========  ===========
figure            corner  predicted    schematic    predicted,   extracted
                                                    wiring
================  ======  ===========  ===========  ===========  ===========
gain, dB          tt      72.1         70.9         72.1         70.7
                  ss      68.6         67.9         68.6         67.2
                  ff      71.1         69.8         71.1         70.6
UGF 1, MHz        tt      1.555        1.547        0.976        0.967
                  ss      1.354        1.347        0.862        0.866
                  ff      1.822        1.807        1.133        1.096
PM 1, deg         tt      55.9         56.3         61.1         61.4
                  ss      56.8         57.2         61.4         63.2
                  ff      55.2         55.3         61.6         59.5
UGF 2, MHz        tt      1.128        1.121        0.743        0.736
                  ss      0.951        0.944        0.641        0.642
                  ff      1.367        1.354        0.883        0.856
PM 2, deg         tt      65.1         65.4         67.9         68.2
                  ss      66.6         66.9         68.6         70.1
                  ff      63.8         63.8         67.8         66.0
swing low, V      tt      0.269        0.282        0.269        0.282
                  ss      0.295        0.314        0.295        0.324
                  ff      0.240        0.248        0.240        0.238
swing high, V     tt      1.561        1.562        1.561        1.562
                  ss      1.454        1.457        1.454        1.455
                  ff      1.678        1.675        1.678        1.678
current, uA       tt      2.35         2.35         2.35         2.35
                  ss      2.27         2.26         2.27         2.35
                  ff      2.46         2.45         2.46         2.33
================  ======  ===========  ===========  ===========  ===========

4 Settling and the ota_input_quarter variant
============================================

haus predicts the settling error of phase 2 as exp(-t/tau) after slewing, tau the inverse of
2 pi times the loop's unity-gain frequency, over the row's step, and the same for the
ota_input_quarter variant (the input pair a quarter as wide, its current kept). These figures
are predictions only: the settling bench, which the row and the fault need, is not built. The
table gives both, in %, from the tables alone (``predictions.csv``) and with the extracted
wiring of the closed sizing (``predictions_extracted.csv``; for the variant, the full pair's
wiring), in the CI run of commit 9d4294d.

==========  =======  ==================  ==================  ==================  ==================
chip        corner   OTA, tables         OTA, wiring         variant, tables     variant, wiring
==========  =======  ==================  ==================  ==================  ==================
membrane    tt       0.0003              0.0251              0.0011              0.1032
            ss       0.0013              0.0579              0.0058              0.2323
            ff       0.0000              0.0088              0.0001              0.0328
250k        tt       0.0001              0.0101              0.0007              0.0681
            ss       0.0008              0.0358              0.0056              0.1985
            ff       0.0000              0.0018              0.0000              0.0135
==========  =======  ==================  ==================  ==================  ==================

The closed membrane OTA is predicted at 0.058 % at ss with its wiring, above the sizing's
target of 0.05 %. The closing ratio held the first pass's wiring, and the closed OTA has
1154 fF against the first pass's 992 fF (the closing run's 1104 fF of OTA and array, less the
array's 111 fF).

The table's single-pole figures are not borne out. The prediction leaves out the second pole
of the OTA's loop, at the folding node. Stepped in a transistor-level integrator (the extracted
OTA and array wired as in architecture table 1.3, with transmission-gate switches driven by the
extracted clock generator, each step read at the end of phase 2 at 1 MHz against the same step
at 100 kHz), the first chip's OTA rings after each phase-2 step and fails the settling row at
ss and ff: the error at the end of phase 2 is past 0.2 % there. That run's deck is not kept in
the repository, the second chip's OTA has not been stepped, and the membrane's settling bench,
which will measure the row, is not built yet (pending row ``membrane*:spec:settling``).

The quarter variant of the membrane chip is predicted at 0.232 % at ss, past the row's 0.2 %,
and that of the 250 kHz chip at 0.198 %, inside it. On the first chip the nominal OTA already
fails the row at ss and ff, so a variant predicted past 0.2 % shows nothing yet about the
ota_input_quarter fault being caught; on the second chip the variant's figure is a single-pole
prediction too. Design review finding 5 is therefore open for both chips, and it stands in
``signoff/pending`` under the fault's row.

5 Findings of the sizing
========================

Wiring. In the CI run of commit 9d4294d the first pass's layouts cost 40 % of the membrane
OTA's phase-2 unity-gain frequency at ss (2.39 MHz from the tables without wiring, 1.442 MHz
measured on the extraction). Before commit 0306a98 added the closing on the extraction, the
sizing was closed on the schematic alone. On the extraction of that sizing, at tt in phase 1,
keeping only the wiring capacitors of one node lowered the frequency by 15 % (the output
node), 17 % (the folding nodes f1 and f2) and 9 % (the inverting input), and the extracted
array with the schematic OTA lowered it by 26 % (24 fF from vg to vss, 37 fF on vout in phase
2). That sizing was predicted at 0.96 % settling error at ss with its extracted wiring, against
the row's 0.2 %, hence the closing on the extraction. The array's own wiring is given in
doc/cap_array.rst. The sizing of commit 55a4ad1, before the array was redrawn at commit
01b079b, closed at a ratio of 2.3277. In the CI run of commit 9d4294d, with the redrawn array
and the RC extraction, the closing scaled the currents by 2.2235.

Wiring against width. Two extractions of the membrane OTA whose fingers differed by 8.5 % in
width differed by 1.3 % in wiring (made while the closing was added at commit 0306a98), so the
closing holds the wiring fixed. In the CI run of commit 9d4294d the OTA's wiring grew with the
ratio as section 4 gives, and the extracted phase-2 frequency at ss ended at 2.544 MHz against
the 2.574 MHz needed (1.2 % short).

Phase margin. The spec file asks for 50 degrees in both phases at every corner
(``ota.phase_margin_min``). In the CI run of commit 9d4294d the first pass holds it by the
tables (54.3 degrees or more), and the closed membrane OTA does not: 42.4 degrees on the
schematic and 46.5 degrees extracted at ff in phase 1. The 250 kHz chip holds it in that run
(55.3 degrees or more on the schematic and the extraction). Three attempts on the sizing of
commit 55a4ad1 (closing ratio 2.3277), printed by ``python3 studies/ota/phase_margin.py
specs/membrane.toml`` with the first pass's wiring in the network, are kept below as a record.

==========  ===================================  ==================  ===========================
attempt     sizing                               ss UGF 2, MHz       least phase margin, deg
==========  ===================================  ==================  ===========================
1           first pass, from the tables          1.477               55.1 (ff, phase 1)
2           closed, widths scaled by 2.3277      2.584               47.3 (ff, phase 1)
3           sized anew at 2.3277 times the gm    refused             no lengths hold 62 dB and
                                                                     50 degrees (judged without
                                                                     wiring)
==========  ===================================  ==================  ===========================

Without any wiring the sizing of commit 55a4ad1 had 41.7 degrees at ff in phase 1 at 5.5 MHz,
so the devices alone put the second pole near the crossover that the frequency needed under
1.1 pF of wiring asks for. The closed sizing of the CI run of commit 9d4294d has 42.2 degrees
there at 5.6 MHz. In haus's network for the sizing of commit 55a4ad1 (tables, ff,
phase 1, no wiring), taking one device's capacitances down to 1 % raised the margin by 10.8
degrees for the mirror side's PMOS cascode (MP3), 6.5 degrees for the output side's (MP4), 5.0
and 7.1 degrees for the folding sources
(MP1, MP2) and 5.0 degrees for the input device MN1, and changed it by 1.5 degrees or less for
any other but MN2, whose gate capacitance at vg sets beta (without it the crossover moved to
9.0 MHz and the margin fell to 25.2 degrees): the wide PMOS devices at gm/ID 18 or more, which
the output range asks for, set it. The row stays open as ``haus:ota:phase_margin`` with its
best figure. The levers left are the wiring of the array and of the OTA's row layout, which
lower the ratio that the closing needs.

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
cell. ``signoff run signoff/membrane.toml`` passes drc, lvs and pex of ``ota``, with 8,274.9 um2
and 1,154.3 fF of wiring, and ``signoff run signoff/membrane_250k.toml`` of the 250 kHz chip's,
with 4,211.7 um2 and 682.7 fF (both in the CI run of commit 9d4294d).

7 Extraction with resistance
============================

Every cell is extracted with ``parasitics = "rc"``. signoff's RC extraction keeps every contact
node, so in the CI run of commit 9d4294d the OTA extracts to 64,161 resistors on the first chip
(62,663 of them on vdd and vss) and 47,683 on the second (46,657), beside 266 devices and
about 300 capacitors on the first. ``haus merge-supply`` joins the pieces of vdd and vss into
one node each and keeps the others (1,498 and 1,026). The closing run of the sizing and the
OTA benches of CI use that netlist, and ``make CHIP=membrane full-rc`` runs the benches at tt
on the full netlist outside CI. The array extracts to 155 and 161 resistors (121 of the first
chip's on vss) and is used in full, at no cost that matters (the six runs of the array study
took 1.7 CPU s on its RC netlist and 1.4 CPU s on the capacitance-only one). The table below
gives the cost of the DC and loop benches at tt on one thread, on the first chip's sizing
closed on the capacitance-only extraction (ratio 2.2220), whose OTA extracts to 64,171
resistors and keeps 1,508 when joined.

=======================  ===========  ==========  ==========  ==========
Netlist                  Resistors    DC (s)      Loop (s)    Total (s)
=======================  ===========  ==========  ==========  ==========
capacitance only         0            1.8         4.9         6.7
RC, supply joined        1,508        2.6         7.3         9.9
RC, full                 64,171       403.5       1,503.1     1,906.6
=======================  ===========  ==========  ==========  ==========

The figures of the joined netlist lie within 0.003 dB, 0.04 mV, 0.005 % of the unity-gain
frequencies and 0.005 degrees of those of the full one, as the next table shows.

================  ====================  ====================
Figure at tt      RC, supply joined     RC, full
================  ====================  ====================
ota.gain_db       66.9218 dB            66.9246 dB
ota.swing_low_v   0.288266 V            0.288304 V
ota.swing_high_v  1.53879 V             1.53877 V
ota.current_ua    4.78969 uA            4.78971 uA
ota.ugf1_hz       3.16716 MHz           3.16701 MHz
ota.pm1_deg       49.9629 deg           49.9578 deg
ota.ugf2_hz       2.83209 MHz           2.83197 MHz
ota.pm2_deg       53.9215 deg           53.9169 deg
================  ====================  ====================

The full netlist costs about 190 times the joined one, so the OTA stands in signoff/pending as
``haus:rc:ota``. The closing ratio moved from 2.2220 on the capacitance-only extraction of the
first pass to 2.2235 on its joined RC netlist. The compact layout of the OTA is to be drawn
with its RC netlist in view, because nearly all of its resistors are on the supply nets.

