.. Written by char/versus_kit_doc.py from the results of benches/versus_kit.py.
.. Change the scripts and run them again rather than editing this file.

==================================
Oprix Cells Against Kit Cell Pairs
==================================

An Oprix cell takes both rails of every input and drives both rails of its output. The nearest
equivalent in the kit is a pair of sky130_fd_sc_hd cells, one for each output rail, fed from the
true input rails. This section sets every Oprix cell against such a pair for area, delay, energy and
pin access. A ratio is always the Oprix figure divided by the figure of the kit pair.

Over the cells below, an Oprix cell takes 1.14 to 2.33 times the area of its kit pair. Its slowest
output edge takes 1.38 to 1.53 times as long as the slowest edge of the pair, and it draws 2.21 to
3.52 times the energy per event. The delay and energy figures come from the comparison bench at tt
1.80 V 27 C, ``benches/versus_kit.py``.

1  Pairs and bench
==================

The kit cells that stand in for each output rail are listed below. The single-rail output of d2s_1
is matched by one buffer.

========================  ======  ================================  ================================
Oprix cell                rails   true rail from                    complement rail from
========================  ======  ================================  ================================
``oprix_dcvsl__and2_1``   X, X_N  ``sky130_fd_sc_hd__and2_1`` (X)   ``sky130_fd_sc_hd__nand2_1`` (Y)
``oprix_dcvsl__ao21_1``   X, X_N  ``sky130_fd_sc_hd__a21o_1`` (X)   ``sky130_fd_sc_hd__a21oi_1`` (Y)
``oprix_dcvsl__xnor2_1``  Y, Y_N  ``sky130_fd_sc_hd__xnor2_1`` (Y)  ``sky130_fd_sc_hd__xor2_1`` (X)
``oprix_dcvsl__d2s_1``    X       ``sky130_fd_sc_hd__buf_1`` (X)    none
========================  ======  ================================  ================================

Each Oprix cell and its kit pair are simulated side by side in one ngspice run on their extracted
netlists, at process tt, 1.80 V and 27 C. Every cell has its own VPWR and VPB sources, so the energy
of each is measured apart. Both see the same input events, which are every flip of one input that
changes the output, from every legal state, one in each 10 ns window. Each event starts from the
state that the last one left, and where no such chain exists a window that is not measured moves the
inputs on. The Oprix cell sees both rails of the input pair switch together and cross at mid-supply,
and the kit cells see the true rail. Every input ramps in a straight line, taking 122.5 ps from 20%
to 80% of the supply. Each output rail of the Oprix cell and the output of each kit cell carries
7.07 fF.

2  Area
=======

The areas below are the SIZE of each cell in its LEF view, from the library's own LEF and the
sky130_fd_sc_hd LEF of the kit, with the two cells of a kit pair added together.

========================  ===========  ==============  =====
cell                      Oprix (um2)  kit pair (um2)  ratio
========================  ===========  ==============  =====
``oprix_dcvsl__and2_1``         15.01           10.01   1.50
``oprix_dcvsl__ao21_1``         17.52           12.51   1.40
``oprix_dcvsl__xnor2_1``        20.02           17.52   1.14
``oprix_dcvsl__d2s_1``           8.76            3.75   2.33
========================  ===========  ==============  =====

3  Delay
========

Delay is taken from the 50% point of the input to the 50% point of the output. The table below
gives, for each output edge, the largest delay over the events that make that edge, from the
comparison bench at tt 1.80 V 27 C, ``benches/versus_kit.py``. The kit figure of an edge is that of
the kit cell which drives the same rail.

========================  ========  ==========  =============  =====
cell                      edge      Oprix (ps)  kit pair (ps)  ratio
========================  ========  ==========  =============  =====
``oprix_dcvsl__and2_1``   X rise         169.2          172.9   0.98
``oprix_dcvsl__and2_1``   X fall         316.6          212.3   1.49
``oprix_dcvsl__and2_1``   X_N rise       168.6          137.9   1.22
``oprix_dcvsl__and2_1``   X_N fall       299.8           97.1   3.09
``oprix_dcvsl__ao21_1``   X rise         177.3          172.1   1.03
``oprix_dcvsl__ao21_1``   X fall         338.5          236.0   1.43
``oprix_dcvsl__ao21_1``   X_N rise       174.5          237.4   0.74
``oprix_dcvsl__ao21_1``   X_N fall       347.6          108.2   3.21
``oprix_dcvsl__xnor2_1``  Y rise         176.2          239.0   0.74
``oprix_dcvsl__xnor2_1``  Y fall         376.3          179.0   2.10
``oprix_dcvsl__xnor2_1``  Y_N rise       176.9          245.2   0.72
``oprix_dcvsl__xnor2_1``  Y_N fall       372.8          211.9   1.76
``oprix_dcvsl__d2s_1``    X rise         132.8          151.0   0.88
``oprix_dcvsl__d2s_1``    X fall         209.7          152.4   1.38
========================  ========  ==========  =============  =====

4  Energy
=========

The energy of an event is the supply voltage times the charge drawn from the VPWR and VPB sources of
the cell over the window of the event, less CV^2 for each output that rises. It is therefore the
internal energy, with the energy taken by the load left out and the standing leakage of the window
left in. The table below gives its mean over the events, from the comparison bench at tt 1.80 V
27 C, ``benches/versus_kit.py``.

========================  ======  ==========  =============  =====
cell                      events  Oprix (fJ)  kit pair (fJ)  ratio
========================  ======  ==========  =============  =====
``oprix_dcvsl__and2_1``        4       44.21          14.54   3.04
``oprix_dcvsl__ao21_1``       10       47.39          17.72   2.67
``oprix_dcvsl__xnor2_1``       8       46.85          21.21   2.21
``oprix_dcvsl__d2s_1``         2       30.19           8.57   3.52
========================  ======  ==========  =============  =====

5  Pin access
=============

A router reaches a signal pin on li1 through the kit's L1M1_PR via, placed on the routing grid of
the site at x = 0.23 + 0.46k um and y = 0.17 + 0.34k um. A grid point inside the cell is an access
point of a pin when the 0.17 um li1 square of the via lies wholly on the li1 shapes of the pin, and
the via's met1, in one of its two turns, keeps m1.2 from every other met1 shape of the cell. Every
signal pin of an Oprix cell must have at least one access point. Metal 1 drawn as an obstruction
blocks the met1 tracks that run over the cell. The Oprix cells still need short met1 straps to close
the cross-coupling of their core, and the pending list holds a row for them.

The table below gives, for each Oprix cell followed by the kit cells of its pair, the number of
signal pins, the fewest access points of any one pin, the total over all of them and the met1
obstruction area. The counts are made by ``layout/access.py`` on the LEF views.

============================  ===========  ============  ============  ==============
cell                          signal pins  least points  total points  met1 OBS (um2)
============================  ===========  ============  ============  ==============
``oprix_dcvsl__and2_1``                 6             1             7            1.00
``sky130_fd_sc_hd__and2_1``             3             1            10            0.00
``sky130_fd_sc_hd__nand2_1``            3             1             6            0.00
``oprix_dcvsl__ao21_1``                 8             1            12            0.96
``sky130_fd_sc_hd__a21o_1``             4             1            11            0.00
``sky130_fd_sc_hd__a21oi_1``            4             1             8            0.00
``oprix_dcvsl__xnor2_1``                6             1            10            1.35
``sky130_fd_sc_hd__xnor2_1``            3             1             7            0.00
``sky130_fd_sc_hd__xor2_1``             3             1             7            0.00
``oprix_dcvsl__d2s_1``                  3             1             3            0.60
``sky130_fd_sc_hd__buf_1``              2             1             4            0.00
``oprix_dcvsl__saff_1``                 4             1            16            2.33
``sky130_fd_sc_hd__dfxbp_1``            4             0            11            1.27
============================  ===========  ============  ============  ==============

6  Flip-flop
============

A flip-flop is set against the kit flip-flop that drives both Q and Q_N. Both run in one ngspice run
on their extracted netlists, on their own supplies, from one clock and one D, each ramping over
122.5 ps from 20% to 80%, with 7.07 fF on each output. Each 10 ns window holds one clock cycle. The
first window stores 0, and later windows store 1, 0, 0, 1, 1 and 0, so D toggles in 4 windows and is
held in 2.

Clock to output is the slowest of the Q and Q_N edges from the 50% point of the rising clock. Setup
and hold are searched at the same transition on clock and D with the 10% push-out rule of the
Liberty characterisation, and the table gives the larger setup of the two D edges plus the larger
hold, which is the time D must stay put around the clock. The energy of a clock cycle is taken over
its window as in section 4, as the mean over the windows where D toggles and where it is held. Every
figure comes from the comparison bench at tt 1.80 V 27 C, ``benches/versus_kit.py``, apart from the
area, which is taken from the LEF views.

The table below gives each figure of the Oprix flip-flop and of ``sky130_fd_sc_hd__dfxbp_1``.

=======================  =================================  ======  ======  =====
cell                     figure                             Oprix   kit     ratio
=======================  =================================  ======  ======  =====
``oprix_dcvsl__saff_1``  area (um2)                          35.03   23.77   1.47
``oprix_dcvsl__saff_1``  clock to output (ps)               306.34  448.44   0.68
``oprix_dcvsl__saff_1``  setup plus hold (ps)               209.96   86.91   2.42
``oprix_dcvsl__saff_1``  energy per clock, D toggling (fJ)   62.59   90.49   0.69
``oprix_dcvsl__saff_1``  energy per clock, D held (fJ)       39.17   41.29   0.95
=======================  =================================  ======  ======  =====

The setup and hold of each D edge are listed below, in ps.

=======================  ====  ============  ============  ===========  ===========
cell                     side  setup D rise  setup D fall  hold D rise  hold D fall
=======================  ====  ============  ============  ===========  ===========
``oprix_dcvsl__saff_1``  ours           6.8          42.0         71.3        168.0
``oprix_dcvsl__saff_1``  kit           71.3         127.0        -40.0        -51.8
=======================  ====  ============  ============  ===========  ===========
