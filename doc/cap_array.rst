==========================================
Capacitor array: placement, routing, pitch
==========================================

1 Design
========

``cap_array`` holds C, C1 and CL as equal ``sky130_fd_pr__cap_mim_m3_1`` units, each its own
instance of the kit's generator, in a grid ringed by dummy units and a p+ guard ring. Its
ports are given in the table below.

=====  =============================  =====================================================
Port   Net                            Drawn as
=====  =============================  =====================================================
vg     top plates of C                metal4 bus, or the end of a metal5 lane
vout   bottom plates of C             metal2 line out of the left edge
a      bottom plate of C1             metal2 line out of the left edge
b      top plate of C1                metal4 bus, or the end of a metal5 lane
l      top plate of CL                metal4 bus, or the end of a metal5 lane
vcm    bottom plate of CL             metal2 line out of the left edge
vss    dummies, guard ring            metal2 line out of the left edge
=====  =============================  =====================================================

The bottom plates carry only driven nets (vout, a, vcm, vss), and couplings among them move
no charge onto vg. They are therefore wired below the array. Each plate drops through via2 at
the end of the plate to a metal2 line of its row, one line for each bottom net of the row, and
the lines meet metal1 buses under the first column of dummies. The top plates carry vg, b and
l, the nets whose couplings set the weight and the leak. They are wired above the array, so
that no top-plate net runs beside a bottom plate of another unit.

1.1 Placement
-------------

The grid is filled by distance from its centre in mirrored pairs, C1 first, then CL, then C.
The top and bottom inner rows are filled first, because a unit there has only the dummy ring
beyond it. An odd C1 takes the centre and the middle column above it stays free. C takes the
inner rows last, and only next to a run of C that reaches an edge row. The smallest grid in
which every unit can be led out is used. A grid that the rules below cannot route is refused
by ``haus check`` and ``haus emit``, which name the unit that has no way out.

The two chips place their units as shown below, top row first (C, 1 for C1, L for CL, a dot
for a dummy).

=====================  =====================  ===============
``specs/membrane``     ``membrane_250k``      Flips, 0 to 6
=====================  =====================  ===============
``.......``            ``.......``
``.CC.CC.``            ``.CC1.C.``
``...1...``            ``..C.C..``
``.CCLCC.``            ``.CL1CC.``
``.......``            ``.......``
(NNMMNMM)              (NNMNNMM)
=====================  =====================  ===============

1.2 Flips
---------

The generator puts capm off the centre of its unit and the bottom-plate contact, a metal4
strip, on one side. A flipped column (M) has its strip on the left. The flips are chosen by a
search over every pattern of the inner columns, so that a top plate faces the fewest plates and
strips of nets that it must not couple to: b to a and b to vout (the weight), vg to vout (the
weight), and l to vcm, vss, vout and a (the leak). A strip beside a top plate counts three
times a plate's edge, because the strip is on metal4 with the top plate. The ring's columns
keep their strips inwards.

1.3 Top plates
--------------

Every active unit carries one metal4 pad outside its capm contact, on the side where its
connection leaves, over a metal3 extension of its own bottom plate. Every C and C1 unit also
carries a 0.3 um strap over its own plate's edge on the other side. Each unit therefore has the
same metal4 over its own plate, and the fringe of its top-plate wiring follows the unit count
and cancels in the ratios. A unit leaves the array by a metal5 lane from its pad over a column
of dummies, up where the column allows, or by a metal4 bridge to a unit of its net in the same
column that has a lane. The lanes of one net meet on a metal4 bus in the margin, and a net with
lanes both ways is joined by a lane over a side column of dummies. A net of one lane has its
port on the lane's end, at the edge of the ring's plates. Dummies have their top plate joined
to their strip.

2 Pitch and rules
=================

The pitch in each direction is the largest that a rule or a track asks for. The constants of
``haus/layout/cap_array.py`` and the rules that they carry are listed below.

==============  ========  ===========================================================
Constant        um        Rule
==============  ========  ===========================================================
CAPM_METAL3     1.34      capm to unrelated metal3 (capm.11)
CAPM_VIA2       0.10      capm to via2 (capm.8)
MET3_WIDE       0.40      metal3 beside metal3 wider than 3 um (met3.3d)
MET4_WIDE       0.40      metal4 beside metal4 wider than 3 um (met4.5b)
MET5_WIDTH      1.60      met5.1
MET5_SPACE      1.60      met5.2
VIA4            1.18      via4 contact, via4.1 and twice via4.4
VIA4_MET5       0.12      metal5 past the via4 contact (met5.3)
EXTENSION       0.985     plate extension under a pad, 0.1 um past the pad
==============  ========  ===========================================================

The pitch in x is the plate's half width, capm.11 and the next unit's capm from its origin, or
two lanes and their space in a flipped pair, whichever is larger. For units of 4.35 um and
5.0 um capm.11 sets it at the unit's width and 3.0 um. The pitch in y is the unit's length,
the plate's margin, the extension and capm.11, which is larger than met3.3d between the same
plates and met4.5b from a pad to the next top plate.

3 Results
=========

The figures below were measured by ``make CHIP=NAME array check-layout`` and ``signoff
extract`` (``make CHIP=NAME build/NAME/extracted/cap_array.spice``), with the weight shift and
the leak decay from ``make CHIP=NAME array-study array-predict`` (doc/array_study.rst). Both
arrays pass drc, lvs and pex in ``signoff run signoff/NAME.toml --only drc,lvs,pex``.

=========================  =====================  =====================
Figure                     membrane               membrane_250k
=========================  =====================  =====================
Unit, nominal              4.35 um, 40.50 fF      5.0 um, 53.05 fF
Pitch in x                 7.35 um, capm.11       8.00 um, capm.11
Pitch in y                 6.875 um, capm.11      7.525 um, capm.11
Guard ring, outer          53.91 x 38.13 um       58.46 x 44.54 um
Area                       2,056 um2              2,604 um2
Capacitance per um2        0.69 fF                0.71 fF
capm per area              32 %                   34 %
b to vout                  0.047 fF               0.055 fF
l to vss, to vg            1.63 fF, 0.85 fF       1.91 fF, 0.33 fF
vg to vss                  36.2 fF                34.7 fF
=========================  =====================  =====================

The shifts that the wiring gives are listed below, predicted by the charge model against the
ratios without wiring, and simulated in the study as the extracted array's figure against the
schematic array's in the same testbench (doc/array_study.rst, section 4). The targets are
0.05 % (500 ppm) on the weight and 5 % of L on the decay.

==============  =====  ===================  ===================  ==================
Chip            Caps   Weight, ppm          Decay, % of L        Target met
                       predicted/simulated  predicted/simulated
==============  =====  ===================  ===================  ==================
membrane        nom    -389 / -390          +5.39 / +5.39        weight only
membrane        high   -337 / -338          +4.68 / +4.68        both
membrane        low    -452 / -453          +6.26 / +6.26        weight only
membrane_250k   nom    -333 / -335          +3.83 / +3.83        both
membrane_250k   high   -291 / -292          +3.34 / +3.34        both
membrane_250k   low    -385 / -387          +4.43 / +4.43        both
==============  =====  ===================  ===================  ==================

Note that vg couples 36 fF to vss through the lanes of C over the dummy ring. This moves no
charge, but it loads the summing node, and the sizing's closing run counts it because the
closing runs on the extracted array.

4 Attempts on the wiring
========================

The array that was first signed off (channels between the rows carrying every net) moved the
weight by -1,700 ppm and the decay by +25.3 % of L on the first chip (doc/array_study.rst,
section 5). The main versions of the redraw are listed below. Each was extracted by
``signoff extract``, and the figures of the last four come from ``haus array-predict`` at nominal caps.
The first two were estimated to first order from the extracted couplings, with the weight as
(C1 + Cab)/(C + Cgv + Cbv) and CL as CL plus its couplings to vss, vcm, vg and a. The
intermediate versions of the generator were not kept in the repository.

==  ===========================================================  ==========  ===========
#   Version                                                      Weight      Decay
==  ===========================================================  ==========  ===========
1   lanes over the columns of the units, pads in the row gap     -2,200 ppm  +10.6 % L
2   pads over extended plates, lanes over dummy columns only     -940 ppm    +6.3 % L
3   flips searched, so that no top plate faces C's plates        -387 ppm    +6.30 % L
4   the same strap over every plate's edge                       -386 ppm    +6.16 % L
5   a port on the end of a one-lane net, without a bus           -389 ppm    +5.63 % L
6   the lane's end at the ring's strips, clear of the vg bus     -389 ppm    +5.39 % L
==  ===========================================================  ==========  ===========

A version with CL at the end of a row instead of below C1 gave +5.32 % of L with -681 ppm on
the weight, and was not kept. The first chip's leak stays above 5 % at nominal and low caps.
Without its lane, CL's top plate couples 0.36 fF to vss and 0.27 fF to vg; the lane over the
ring dummy below it adds about 1.3 fF to vss, 3 % of L, and every way out of the array crosses
one ring dummy. The miss stands in ``signoff/pending`` with these figures.

5 Checks
========

``haus check-layout`` reads the GDS and fails on a unit off the drawn grid, a missing unit, a
unit whose plates are not the nets of the kind that the placement puts at its place, a missing
port label, and a guard ring that is open or not tied to the vss port. Nets are traced with
KLayout from the tap to metal5, with the via3 cuts inside capm joining the top plate to metal4.
The planted faults of ``signoff/membrane.toml`` that it catches are given below.

=====================  ======================================================================
Fault                  Change
=====================  ======================================================================
dummy_missing          the ring dummy at row 0, col 3 is not placed
guard_ring_open        the ring's right side is not drawn
c1_off_centroid        C1 is wired at the place of the C unit nearest it, and that C at C1's
guard_ring_untied      the metal1 from the vss bus to the ring is not drawn
=====================  ======================================================================

LVS and extraction pass on the last two, because the netlist keeps its devices and nets and
extraction ties a floating substrate to ground.
