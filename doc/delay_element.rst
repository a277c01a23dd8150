=====================================================
Delay element of the non-overlapping clock generator
=====================================================

1 Design question
=================

The non-overlapping clock generator of the membrane integrator is a NOR latch with a delay
chain in each feedback path. A nor2 gate starts the phase-1 chain and a nor3 gate (with the
internal reset as its third input) starts the phase-2 chain. Each chain has an early tap after k
elements and a late tap one element later, and the late tap closes the latch. The gap between
the late phase of one side falling and the early phase of the other side rising is therefore
set by one NOR gate and k delay elements. The locked limits of the membrane require this gap to
be at least 2 ns (``gap_min``) and at most 15 ns (``gap_max``) at every corner.

The paper "Non Overlapping Clocks for Switched Capacitor Circuits" (D. V. Agrawal and
M. L. Pate, section IV, Table I) compares two delay elements of four transistors each in 90 nm:
cascaded inverters with a delay of 153 ps and an inverter followed by an inverted inverter with
a delay of 5.111 ns. The study repeats this comparison in sky130, adds the long-channel element
of the architecture, and asks which element holds both gap rows at every corner and crossing
with the least chain current.

The elements and gates below are those of the reference design, with every device of the 1.8 V
kit (``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``).

=====================  ==============================================================  ====  ========
Part                   Devices (W/L in um)                                             FETs  MOS caps
=====================  ==============================================================  ====  ========
``inverter_pair``      two inverters, nfet 0.42/0.15, pfet 0.84/0.15                   4     0
``inverted_inverter``  inverter as above, then an inverted inverter: nfet 0.42/0.15    4     0
                       from vdd to the output, pfet 0.84/0.15 from vss to the output
``long_inverter``      two inverters, nfet 0.42/1, pfet 0.84/1, each output loaded     4     4
                       by an nfet (to vss) and a pfet (to vdd) MOS capacitor of 1/1
``nor2``               pfets 0.84/0.15 in series, nfets 0.42/0.15 in parallel          4     0
``nor3``               pfets 1.26/0.15 in series, nfets 0.42/0.15 in parallel          6     0
=====================  ==============================================================  ====  ========

Note that the inverted inverter is a pair of source followers, so it passes its input without
inversion, and the element of an inverter and an inverted inverter inverts. The inverter pair
and the long element do not invert.

2 Method
========

The testbench ``studies/delay_element/tb_delay.spice`` holds all parts side by side in one
deck, so the kit is loaded once per corner. ``python3 -m haus.studies.delay_element`` writes
the corner's models, ``.temp`` and ``.param vdd`` into ``corner.spice`` of a run folder named
after the corner, runs ngspice on one thread and reads the ``haus:`` lines of the log.

Each element is measured in a chain of five elements, driven by a minimum inverter (nfet
0.42/0.15, pfet 0.84/0.15) from a 1 MHz clock of 50 % duty with 0.2 ns edges, so element 3
sees the slope of a real element at its input and the load of a real element at its output. The
delay of element 3 is taken from 50 % of vdd at its input to 50 % of vdd at its output, and is
named after the direction of the input edge. The high and low levels are sampled 400 ns after
each clock edge at all five element outputs, and the lowest high and the highest low are
reported. Each chain has a supply of its own, and the mean current of that supply over one whole
period, divided by five, is the current of one element at 1 MHz. The clock drivers have a
separate supply.

The NOR gates are measured on the input that the delay chain drives in the latch. That input is
driven by a long element, the other inputs are held low, and one long element is the load. The
delay of the rising output is reported as the rise, and the current is that of the gate alone.

The transient runs to 1010 ns with a maximum step of 20 ps, ``reltol`` = 1e-4 and ``trtol`` = 1.
The inverter pair switches in about 45 ps, so its delay sets the step. Two copies of the deck
were run by ``ngspice -b`` at tt to check it. Without the ``.options`` line the pair read
50.06 ps, 9 % long, and without it but with ``tran 2p 1010n 0 5p`` it read 45.75 ps. The deck
itself gives 45.70 ps.

The corners are the three of ``signoff/membrane.limits.toml`` in its order and two crossings
of process and temperature at the low supply.

=========  =======  =======  ========  ========
Corner     Process  vdd (V)  Temp (C)  Passives
=========  =======  =======  ========  ========
tt         tt       1.80     27        nom
ss         ss       1.71     85        high
ff         ff       1.89     -40       low
ss_cold    ss       1.71     -40       nom
ff_hot     ff       1.71     85        nom
=========  =======  =======  ========  ========

The study fails with an error naming the file on an ngspice error (a failed
measurement included), a log without ``haus: end``, a missing, repeated or garbled value line, a
supply other than the corner's, and a delay or current that is not positive. The table it reads
back must hold every part at every corner exactly once under the expected header.

3 Measured delays, levels and current
=====================================

Every figure of sections 3 and 4 was produced from the project's root by ``make delay-element``,
which runs ``python3 -m haus.studies.delay_element --out build/delay_element`` and writes
``build/delay_element/delays.csv`` and ``build/delay_element/choice.txt``.

The table below gives one element or gate at each corner and crossing. For the NOR gates the
levels are those of the gate's output.

=====================  ========  =======  =======  ======  ======  ==========
Part                   Corner    Rise     Fall     High    Low     Current
                                 (ns)     (ns)     (V)     (V)     (uA)
=====================  ========  =======  =======  ======  ======  ==========
``inverter_pair``      tt        0.0457   0.0457   1.800   0.000   0.0080
``inverter_pair``      ss        0.0624   0.0624   1.710   0.000   0.0081
``inverter_pair``      ff        0.0352   0.0352   1.890   0.000   0.0081
``inverter_pair``      ss_cold   0.0616   0.0616   1.710   0.000   0.0070
``inverter_pair``      ff_hot    0.0415   0.0415   1.710   0.000   0.0305
``inverted_inverter``  tt        0.456    0.760    1.261   0.392   0.447
``inverted_inverter``  ss        1.898    0.958    1.163   0.316   0.594
``inverted_inverter``  ff        0.256    1.078    1.326   0.511   0.537
``inverted_inverter``  ss_cold   8.277    38.214   1.013   0.644   0.106
``inverted_inverter``  ff_hot    0.202    0.235    1.319   0.172   1.257
``long_inverter``      tt        2.235    2.235    1.800   0.000   0.0714
``long_inverter``      ss        2.919    2.919    1.710   0.000   0.0680
``long_inverter``      ff        1.640    1.640    1.890   0.000   0.0746
``long_inverter``      ss_cold   2.583    2.583    1.710   0.000   0.0634
``long_inverter``      ff_hot    2.382    2.382    1.710   0.000   0.0691
``nor2``               tt        0.267    0.158    1.800   0.000   0.0153
``nor2``               ss        0.339    0.279    1.710   0.000   0.0147
``nor2``               ff        0.208    0.079    1.890   0.000   0.0159
``nor2``               ss_cold   0.371    0.286    1.710   0.000   0.0124
``nor2``               ff_hot    0.221    0.136    1.710   0.000   0.0306
``nor3``               tt        0.272    0.201    1.800   0.000   0.0181
``nor3``               ss        0.334    0.341    1.710   0.000   0.0175
``nor3``               ff        0.221    0.107    1.890   0.000   0.0185
``nor3``               ss_cold   0.397    0.333    1.710   0.000   0.0151
``nor3``               ff_hot    0.218    0.181    1.710   0.000   0.0303
=====================  ========  =======  =======  ======  ======  ==========

The inverter pair and the long element swing rail to rail. The inverted inverter settles a
threshold or more short of each rail, and at ss_cold its output only spans 0.644 V to 1.013 V.
The following inverter then switches slowly and conducts between the rails, so this element
draws 0.447 uA at tt, about 56 times the inverter pair. The inverter pair's current at ff_hot
is mostly leakage.

The paper's figures are set beside the sky130 elements in the next table. The paper does not
give the load, input slope or corner of its figures, and its Table I names them the delay of
the clock generator, so the comparison shows the trend and not a like-for-like value.

=============================  =========  =====================  ======================
Element                        Paper,     sky130, tt             sky130, all corners
                               90 nm
=============================  =========  =====================  ======================
Cascaded inverters             153 ps     45.7 ps                35.2 ps to 62.4 ps
Inverter and inverted          5.111 ns   0.456 ns rise,         0.202 ns to 38.2 ns
inverter                                  0.760 ns fall
Ratio of the two               33         10 (rise), 17 (fall)
=============================  =========  =====================  ======================

The inverted inverter is slower than the inverter pair in sky130 as well, but by less than in
the paper at tt, and its delay spreads over more than two decades between the corners.

4 Gap and choice
================

The gap is predicted from the table of section 3 as the delay of k elements for a rising chain
input plus the rise delay of nor3:

.. math::

   t_{gap} = k \, t_{rise} + t_{rise,nor3}

An inverting element is counted in pairs, so that both taps keep the polarity of the chain, and
its gap is (k/2)(t_rise + t_fall) + t_rise,nor3 with k even. The stage count k is the one that
brings the gap at tt closest to 5 ns, the smaller on a tie. The two chains hold 2(k + 1)
elements (2(k + 2) for an inverting element), and the chain current is the current of all these
elements, taken at the corner where it is greatest. The element chosen is the one that holds
``gap_min`` and ``gap_max`` at every corner and crossing with the least chain current.

The gaps of each element at its k are listed below. The margins are the least gap less 2 ns and
15 ns less the greatest gap.

=====================  ===  =====  ======  =====  =======  ======  =======  ========  ========  ==============  =======
Element                k    tt     ss      ff     ss_cold  ff_hot  Margin   Margin    Elements  FETs and        Current
                            (ns)   (ns)    (ns)   (ns)     (ns)    to min   to max              MOS caps        (uA)
=====================  ===  =====  ======  =====  =======  ======  =======  ========  ========  ==============  =======
``inverter_pair``      103  4.979  6.759   3.843  6.737    4.498   +1.843   +8.241    208       832 and 0       6.351
``inverted_inverter``  8    5.135  11.760  5.557  186.358  1.962   -0.038   -171.358  20        80 and 0        25.139
``long_inverter``      2    4.742  6.171   3.500  5.562    4.982   +1.500   +8.829    6         24 and 24       0.448
=====================  ===  =====  ======  =====  =======  ======  =======  ========  ========  ==============  =======

The long element is chosen with k = 2, an early tap after two elements and a late tap after
three, as in the reference design. Its gap runs from 3.500 ns (ff) to 6.171 ns (ss), with
margins of 1.500 ns to ``gap_min`` and 8.829 ns to ``gap_max``, and both chains draw at most
0.448 uA (at ff). The reasons are as follows.

1. The inverted inverter misses both rows. At ss_cold the collapsed swing stretches a pair of
   elements to 46.5 ns against 0.44 ns at ff_hot, so the gap reaches 186 ns at ss_cold and
   falls to 1.962 ns at ff_hot. No stage count can hold a spread of about 107. Its chains would
   also draw 25 uA at ff_hot, most of the membrane's 40 uA budget.
2. The inverter pair holds both rows (3.843 ns to 6.759 ns), but it needs 103 elements before
   the early tap, 832 transistors in the two chains, and 6.351 uA at ff_hot, about 14 times the
   long element's current.
3. The long element holds both rows with 6 elements, and its delay moves by less than a factor
   of 1.8 between the corners.

The other gap of the latch passes through nor2 instead of nor3. The rise delays of the two
gates differ by at most 0.025 ns (ss_cold), so that gap lies within 0.025 ns of the one above
and the choice does not change.

5 Slope against wiring
=====================

The gap of the drawn cell also carries the wiring on each node of its path, so the deck measures
the long element again with 10 fF added to both of its nodes (``long_inverter_loaded``) and each
NOR with 10 fF added to its output (``nor2_loaded``, ``nor3_loaded``). haus divides the added
rise delay by the added capacitance and multiplies the slope by the extracted capacitance on
each node when it predicts the gap of the extracted cell. The slopes of the same run are listed
below.

=========  ==============================  ===================  ===================
Corner     Long element, each node         nor2 output          nor3 output
           (ps/fF)                         (ps/fF)              (ps/fF)
=========  ==============================  ===================  ===================
tt         42.5                            17.1                 16.5
ss         56.0                            22.4                 21.0
ff         31.2                            13.4                 13.6
ss_cold    51.5                            22.8                 22.2
ff_hot     44.7                            15.9                 15.4
=========  ==============================  ===================  ===================

The long element's node carries about 50 fF of its own at tt (2.235 ns over two nodes at
42.5 ps/fF), so 9 fF of wiring on a node lengthens its stage by about a fifth.

6 Run time
==========

``make delay-element`` was called twice with the deck of sections 3 and 4 and gave identical
tables. The five runs took between 26.7 s and 31.0 s each on one thread, three at a time on a
shared machine, and the whole target took 55.4 s and 61.7 s. The loaded parts of section 5 were
then added to the deck, and ``python3 -m haus.studies.delay_element --out build/delay_element``
took 1 min 53 s on the same machine with other simulations running. It gave the tables of
sections 3 and 4 again to the last printed digit, apart from the inverted inverter's gap at
ss_cold (186.358 ns against 186.361 ns before).

7 What was not run
==================

The gap is predicted from the delays of single elements and gates, and the latch itself was not
simulated in this study (the cell's gap bench does that, doc/nonoverlap_clock.rst). The phase
drivers on the taps, device mismatch and clock rates other than 1 MHz are not included. The paper's 90 nm circuits were not
simulated, so its figures are quoted and not reproduced.
