=========================================
Non-overlapping clock generator
=========================================

1 Design
========

The cell ``nonoverlap_clock`` makes the two non-overlapping phases of the membrane integrator
from the master clock, with an early and a late version of each phase and every complement, and
it gates the leak and reset switches. It is the NOR latch of the paper "Non Overlapping Clocks
for Switched Capacitor Circuits" (D. V. Agrawal and M. L. Pate, section III, figure 2) with a
delay chain in each feedback path. Phase 1 is clk high and phase 2 is clk low.

The cell contains the blocks below, 182 transistors in all (91 nfet_01v8, 91 pfet_01v8).

=======================  ====================================================================
Block                    Function
=======================  ====================================================================
NOR latch                x = NOR(clk, rsti) starts phase 1 through n1 = NOR(x, l2); phase 2
                         starts at n2 = NOR(clk, l1, rsti)
Delay chains             three long-channel elements on each side (section 2): the early tap
                         (e1, e2) after two, the late tap (l1, l2) after three
Phase drivers            two inverters on each tap: phi1_b and phi1 from l1, phi1e_b and
                         phi1e from e1, and the same for phase 2
Reset catch              a NOR set latch (held), set by rst at once and cleared when rst is low
                         and the internal reset has been asserted for a whole cycle
Resampling               three rising-edge flip-flops on clk, each with a NOR gate in both
                         of its loops: rsti from held, which held also sets at once; rsti_d
                         from rsti, which rst clears at once; leak_s from leak_en, which held
                         clears at once
Leak gating              phi1_leak = l1 and leak_s; phi2e_leak = e2 and leak_g, where leak_g is
                         leak_s through a latch that is open while phi1 is high
Reset driver             reset and reset_b from NOR(rsti_b, phi1e_b), so that reset is
                         asserted only while rsti and the early phase 1 are high
=======================  ====================================================================

The ports are given in the table below, in the order of the schematic's symbol.

=================  =========  ==================================================================
Port               Direction  Function
=================  =========  ==================================================================
vdd, vss           supply     1.8 V and ground
clk                input      master clock, phase 1 while high
rst                input      reset, active high, asynchronous
leak_en            input      leak enable, active high, asynchronous
phi1, phi1_b       output     late phase 1 and its complement (S2)
phi1e, phi1e_b     output     early phase 1, one element ahead of phi1 (S3)
phi2, phi2_b       output     late phase 2 (S1)
phi2e, phi2e_b     output     early phase 2 (S4)
phi1_leak, _b      output     phi1 while the leak is enabled (S5)
phi2e_leak, _b     output     phi2e while the leak is enabled (S6)
reset, reset_b     output     internal reset (S7)
=================  =========  ==================================================================

2 Operation
===========

A rising clk pulls n2 low at once. The low travels through the phase-2 chain, and phase 2
ends when l2 falls. n1 then rises, and phase 1 begins one NOR and two elements later at the
early tap e1. A falling clk ends phase 1 the same way and starts phase 2 through n2. The gap
between the families is therefore one NOR delay and two element delays, about 5 ns at the
typical corner, and the early phase leads the late one by one element at both edges.

The delay element is the long-channel inverter pair chosen by the delay-element study
(doc/delay_element.rst): two inverters with nfet 0.42/1 and pfet 0.84/1, each output loaded by
an nfet and a pfet MOS capacitor of 1/1. Its spread over the corners and crossings is 0.73 to
1.31 times its typical delay.

rst sets the catch latch at once, so a pulse shorter than a cycle is never lost. The latch
(held) sets rsti at once and clears leak_s at once through the NOR gates in the loops of their
flip-flops, so reset and the leak gates are defined by rst alone, with the clock stopped and
at power-up. While rsti is high, x and n2 are forced low, so a phase 2 in progress ends
through its chain, phase 1 is held, and phase 2 never starts. reset is the AND of rsti and the
early phase 1, so S7 closes only once phase 1 has begun, one gap after S1 and S4 have opened,
also when rst rises during phase 2.

rsti_d, which rst keeps cleared, follows rsti at the next rising clk edge. The latch is cleared
when rsti_d is high and rst is low, so the internal reset lasts at least one whole cycle. The
next rising clk edge samples the cleared latch into rsti and releases reset. The phase 1 that
was held then runs to its normal end, and the first integration is a whole phase 2.

leak_en is sampled by the same rising edge into leak_s, before phi1 rises, so phi1_leak closes
with a whole phase 1. A reset clears leak_s, so both leak gates open when reset is asserted,
and the leak starts again at the release edge, for the rest of the held phase 1, which is a
whole phase. phi2e_leak takes leak_s only through a latch that is open during phi1, so a change
of leak_en never reaches S6 in the middle of a phase 2, and every leak enable starts with a
whole S5 phase before S6 first closes.

3 Layout
========

``mag/nonoverlap_clock.tcl`` lists the devices gate by gate in five stripes: the reset catch
with the first flip-flop and x's NOR, the other two flip-flops with n2's NOR, the phase-1 chain
with n1's NOR, the phase-2 chain, and the drivers with the leak gating and the reset driver.
The nfets and pfets of a gate share columns, so each stripe is an n row and a p row, and the
stripes alternate so that two neighbours share one supply rail and one n-well. No stripe is
padded: each is as wide as its own columns.

``mag/stripes.tcl`` places the columns and the rows and puts three taps on every rail: one at
each end and one in a slot in the middle of the widest stripe, where the vss and vdd straps
run up the cell on metal2 beside each other. With taps at both ends and in the middle, no
diffusion of the cell is more than about 7.5 um from a tap of its own well or substrate.
Every signal net is routed over the devices by a maze search on a 0.22 um grid on metal2,
metal3 and metal4, in which pins hold their places and a blocked net may rip up only the wires
of other nets. Each signal port is a label on its metal4 wire at the top edge, and vdd and vss
are labels on their metal2 straps there.

The cell is 29.43 um by 24.69 um, 730.0 um2 by signoff's area figure, against 1,000 um2 in the
architecture's floorplan and 2,889 um2 for the first layout, which placed each row in its own
guard ring and routed in channels between the rows. DRC (Magic and KLayout), LVS and
extraction are run by ``signoff run signoff/membrane.toml``.

4 Gap
=====

The gap bench ``xschem/tb_noc_gap.sch`` (control script ``benches/tb_noc_gap.control``) runs
the cell at every corner of the lock, with the gates of the switches that each output will drive
as its load, and ``haus clock-bench`` measures the gap as the architecture defines it over both
transitions and five cycles. haus predicts the gap from the study's table as one NOR rise and
two element rises. For the extracted cell it adds each path node's extracted capacitance times
the slope of the delay against load, which the study measures with 10 fF added to each node
(``long_inverter_loaded``, ``nor2_loaded``, ``nor3_loaded``).

The figures below were measured by ``make CHIP=membrane compare`` (``haus clock-bench`` on
``build/membrane/nonoverlap_clock/nonoverlap_clock.spice``, netlisted from the schematic, and on
signoff's RC extraction of the layout, section 7), and predicted by ``haus size`` and
``haus predict`` from ``build/delay_element/delays.csv``, in the CI run of commit d780d76.
Each switch device of the load is 2 um wide until the switches are sized, and the bench holds a
2 ns maximum step with ``trtol`` = 1, which keeps the gaps within 0.1 % of a run at a 0.1 ns
step.

======  ===========  ===========  ===========  ===========  ===========  ===========
Corner  Predicted,   Schematic    Predicted,   Extracted    Margin to    Margin to
        schematic    (ns)         extracted    (ns)         gap_min      gap_max
        (ns)                      (ns)                      (ns)         (ns)
======  ===========  ===========  ===========  ===========  ===========  ===========
tt      4.74 - 4.74  4.73 - 4.84  5.81 - 5.95  6.37 - 6.43  +2.73        +8.57
ss      6.17 - 6.18  6.21 - 6.33  7.57 - 7.78  8.30 - 8.41  +4.21        +6.59
ff      3.49 - 3.50  3.47 - 3.57  4.30 - 4.38  4.73 - 4.74  +1.47        +10.26
======  ===========  ===========  ===========  ===========  ===========  ===========

Each pair is the least and the greatest gap over both transitions and five cycles. The margins
are the least gap less ``gap_min`` (2 ns) and ``gap_max`` (15 ns) less the greatest gap, taken
over the schematic and the extracted cell together. Every figure is within 10.0 % of its
prediction, against the tolerance of 30 %. The wiring of the layout, 3.7 fF to 6.0 fF on the
inner nodes of the chains and 7.8 fF to 12.4 fF on x, n2 and the four taps (capacitance-only
extraction), lengthens the gap by about a third, and the prediction of the extracted cell
counts it.

5 Reset and leak gating
=======================

``make CHIP=membrane noc-reset`` runs ``haus noc-reset`` on the schematic and on the extracted
cell (signoff's RC netlist) at every corner. Its first testbench, ``xschem/tb_noc_reset.sch``
(control script ``benches/tb_noc_reset.control``), runs 37 cycles. rst is asserted for the
first cycle, then given a 0.6 us pulse between two phase-1 starts (3.6 us to 4.2 us), a pulse
over a phase-1 start (8.3 us to 8.7 us), rising edges in phase 1 and in phase 2, a pulse while
the leak is on, and a pulse that rises 3 ns after a clk rise, while phase 2 is still closing.
leak_en rises and falls once in each phase. The results at tt are summarised below, on the
schematic and on the extracted cell of the first chip (``make CHIP=membrane noc-reset`` at
commit d780d76).

==========================================  =========================  =========================
Check                                       Schematic                  Extracted
==========================================  =========================  =========================
the operating point draws leakage alone     4.153 nA                   4.153 nA
reset rises soon after rst in phase 1       0.47 ns after rst          1.31 ns after rst
reset rises in phase 2 only a least gap     4.77 ns to 4.81 ns after   6.38 ns to 6.74 ns after
(2 ns) after phi2 and phi2e open            they open                  they open
every rst pulse is caught                   all seven                  all seven
no phase 2 while reset is high              none in seven intervals    none in seven intervals
reset held at least a cycle                 1.8995 us or more          1.8992 us or more
release at a rising clk                     0.36 ns to 0.37 ns after   0.88 ns to 0.99 ns after
then a whole phase 2                        phi2 closes 14.2 ns to     phi2 closes 19.6 ns to
                                            14.4 ns after the clk      19.8 ns after the clk
                                            fall and opens 6.9 ns to   fall and opens 9.1 ns to
                                            7.1 ns after the rise      9.2 ns after the rise
both leak gates open during reset           in every interval          in every interval
leak enable starts with a whole S5 phase    for enables in phase 1     for enables in phase 1
                                            and phase 2                and phase 2
no gate after a leak disable                neither gate closes        neither gate closes
no glitch on a leak gate                    shortest 0.1934 us         shortest 0.1912 us
==========================================  =========================  =========================

The shortest closure of phi2e_leak is a phase 2 that a reset entry cut short, with the leak
on. A closure of phi1_leak that ends with a reset entry (within 5 ns of the rise of reset) is
not counted as a glitch, because rst is asynchronous and may arrive at any time in a phase 1.

The second testbench, ``xschem/tb_noc_powerup.sch`` (control script
``benches/tb_noc_powerup.control``), ramps vdd, vcm and rst together from 0 V in 1 us and in
20 us, with clk held low or ramped with the supply (stopped high), and leak_en low. 100 ns
after the ramp and at the end of the record, 1 us after the ramp, reset must be asserted and
reset_b low, both leak gates open
with their complements high, phi2 and phi2e low and phi1 and phi1e high, every level within
10 % of a rail, and the cell must draw no more than 1 uA from vdd at the end. Each of the four
cases passed at every corner on both netlists, and the current at the end was 3.4 nA to 4.4 nA
at tt, 9.2 nA to 11.8 nA at ss and 0.80 nA to 1.06 nA at ff. The internal reset ends at the
second rising clk edge after rst falls, whether the rest of the membrane is ready or not, so
after power-up rst must be held until the OTA's bias has settled, or the membrane starts off
vcm after the release.

Every corner passed all 68 of its checks (56 of the reset testbench, 12 of the power-up
cases) on both netlists. On the extraction, reset rose 1.00 ns (ff) to 1.66 ns (ss) after rst
in phase 1, and 4.89 ns (ff) to 8.81 ns (ss) after phase 2 opened. The reset testbench took
21.1 s to 24.4 s a corner on the schematic and 126.6 s to 158.4 s on the extraction, and each
power-up case 1.1 s to 4.0 s and 4.9 s to 16.0 s, four cores shared by the runs.

The same checks were run on the schematic of commit d559376, the design before rst acted
without a clock. They missed 13 of the 56 checks of the reset testbench and 6 of the 12
power-up checks at tt. Among them, its operating point drew 21.5 uA, reset rose at the clk
rise while phi2 and phi2e were still high after six of the seven pulses, three pulses rising
in phase 1 were not caught within 50 ns, phi1_leak closed during two resets, and reset did not
come up with the clock stopped high, nor phi1_leak stay open with the clock stopped low after
a 20 us ramp.

``haus noc-reset specs/membrane_250k.toml`` runs the same testbenches at the second chip's
clock. On the schematic netlist, which both chips share, it passed all 68 checks at every
corner at commit 34f210d, at 68.3 s to 95.9 s a corner for the reset testbench. CI runs ``noc-reset`` on the
first chip only, because the cell is the same and only the clock period differs. The checks
of ``haus noc-reset`` have their own tests in ``tests/test_clock_bench.py``, with synthetic
edges that meet each rule and that just miss it.

6 Limits of the design
======================

The points below are known and not changed in this release.

1. rst asserts reset without a clock, but its release and leak_en pass through one flip-flop
   each (xf1 and xf3). A falling rst that clears the latch just before a rising clk, or a
   leak_en edge there, can leave the flip-flop slow to resolve, so the release or the leak
   enable may come a cycle late. A second flip-flop would make this unlikely at the cost of one
   more cycle of delay, and no bench here places an rst or leak_en edge on the clk edge.
2. With rst low, a static operating point can settle at the balance point of a flip-flop's
   loop, as in any latch (about 31 uA flowed from vdd there before rsti_d had its clear). With
   rst high every flip-flop is forced, so every bench of the cell asserts rst at its operating
   point. ``haus clock-bench`` refuses a run whose operating point draws more than 1 uA from
   vdd, and ``haus noc-reset`` counts one as a miss.

7 Extraction with resistance
============================

Every cell is extracted with ``parasitics = "rc"``, and signoff's RC extraction keeps every
contact node. The compact cell extracts to 1,246 resistors, 664 of them on vdd and vss,
against 6,621 (6,088) for the first layout, because its taps sit on shared rails rather than
in a ring for each row. Every bench of the cell sets ``.options klu``: ngspice's KLU solver
gave the same gaps to the last printed digit as the default SPARSE solver on all three
netlists of the first compact layout, and is several times faster on the RC netlists. The
table below gives the gap bench at tt on three netlists of the cell of the first chip, each on
one thread (commit d780d76, netlists by ``signoff extract`` with and without
``parasitics = "rc"``, and ``haus merge-supply`` for the supply-joined one).

=======================  ===========  ===============  ==========  ==========
Netlist                  Resistors    Gap (ns)         KLU, s      SPARSE, s
=======================  ===========  ===============  ==========  ==========
capacitance only         0            6.19 - 6.25      8.1 - 8.5   10.1
RC, supply joined        582          6.25 - 6.30      24.0        118.6
RC, full                 1,246        6.37 - 6.43      36.3 - 41.9 376.0
=======================  ===========  ===============  ==========  ==========

The full RC netlist costs 4.3 and 4.7 times the capacitance-only one in two pairs of runs back
to back on one core, and 5.05 times in a run beside other jobs. With SPARSE for both, the
full RC run costs 37 times the capacitance-only one, so the cost target is met by the solver
together with the layout, not by the layout alone. A variant of the layout in which every
stripe has its own rails and every p row its own n-well, so that no two rows share a supply,
substrate or well network, measured 3.2 times with KLU and 17.7 times with SPARSE at 814 um2.
It was not taken, for its 84 um2 more area. CI benches the full RC netlist of the clock
generator (gap, reset and power-up testbenches at every corner) and no longer joins its supply
pieces. The joined netlist read the gap 0.13 ns (2 %) shorter than the full one.

8 Crossings
===========

``make CHIP=membrane noc-crossings`` runs the gap bench (``haus clock-bench --crossings``) on
the schematic and on the extracted cell at the crossings of the supply and temperature ranges
and at the architecture's crossings of passives against transistors, with the lock's fclk,
vcm and cload. The figures below were measured at commit d780d76.

========  =======  =====  ======  =========  =============  =============  ==========  ==========
Crossing  Process  vdd,   temp,   Passives   Schematic      Extracted      Margin to   Margin to
                   V      C                  (ns)           (ns)           gap_min     gap_max
                                                                           (ns)        (ns)
========  =======  =====  ======  =========  =============  =============  ==========  ==========
ss_cold   ss       1.71   -40     typical    5.51 - 5.68    7.66 - 7.70    +3.51       +7.30
ff_hot    ff       1.71   85      typical    5.02 - 5.13    6.70 - 6.76    +3.02       +8.24
sf_cold   sf       1.71   -40     typical    5.26 - 5.42    7.32 - 7.35    +3.26       +7.65
sf_hot    sf       1.71   85      typical    5.70 - 5.82    7.65 - 7.72    +3.70       +7.28
fs_cold   fs       1.71   -40     typical    4.68 - 4.83    6.45 - 6.49    +2.68       +8.51
fs_hot    fs       1.71   85      typical    5.46 - 5.57    7.27 - 7.37    +3.46       +7.63
ss_low    ss       1.71   85      low        6.21 - 6.33    8.30 - 8.41    +4.21       +6.59
ff_high   ff       1.89   -40     high       3.47 - 3.57    4.73 - 4.74    +1.47       +10.26
========  =======  =====  ======  =========  =============  =============  ==========  ==========

Each pair is the least and the greatest gap over both transitions and five cycles, and the
margins are taken over both netlists. Every crossing lies inside the span of the lock's
corners (3.47 ns at ff to 8.41 ns at ss). ss_low and ff_high read exactly the ss and ff
corners, because the passive corners move only resistors and capacitors of the kit, which the
cell does not use, and its wiring is extracted as fixed capacitance.

