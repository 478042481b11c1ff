.. Written by char/versus_kit_doc.py from the results of benches/versus_kit.py.
.. Change the scripts and run them again rather than editing this file.

==================================
Oprix Cells Against Kit Cell Pairs
==================================

An Oprix cell takes both rails of every input and drives both rails of its output. The nearest
equivalent in the kit is a pair of sky130_fd_sc_hd cells, one for each output rail, fed from the
true input rails. This section sets every Oprix cell against such a pair for area, delay and energy.
A ratio is always the Oprix figure divided by the figure of the kit pair.

Over the cells below, an Oprix cell takes 1.43 to 3.67 times the area of its kit pair. Its slowest
output edge takes 1.44 to 1.65 times as long as the slowest edge of the pair, and it draws 2.07 to
3.28 times the energy per event. The delay and energy figures come from the comparison bench at tt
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
``oprix_dcvsl__and2_1``         18.77           10.01   1.88
``oprix_dcvsl__ao21_1``         22.52           12.51   1.80
``oprix_dcvsl__xnor2_1``        25.02           17.52   1.43
``oprix_dcvsl__d2s_1``          13.76            3.75   3.67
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
``oprix_dcvsl__and2_1``   X rise         187.8          172.9   1.09
``oprix_dcvsl__and2_1``   X fall         308.4          212.3   1.45
``oprix_dcvsl__and2_1``   X_N rise       182.9          137.9   1.33
``oprix_dcvsl__and2_1``   X_N fall       291.5           97.1   3.00
``oprix_dcvsl__ao21_1``   X rise         194.3          172.1   1.13
``oprix_dcvsl__ao21_1``   X fall         329.5          236.0   1.40
``oprix_dcvsl__ao21_1``   X_N rise       194.0          237.4   0.82
``oprix_dcvsl__ao21_1``   X_N fall       349.1          108.2   3.23
``oprix_dcvsl__xnor2_1``  Y rise         200.4          239.0   0.84
``oprix_dcvsl__xnor2_1``  Y fall         354.0          179.0   1.98
``oprix_dcvsl__xnor2_1``  Y_N rise       198.1          245.2   0.81
``oprix_dcvsl__xnor2_1``  Y_N fall       352.4          211.9   1.66
``oprix_dcvsl__d2s_1``    X rise         177.8          151.0   1.18
``oprix_dcvsl__d2s_1``    X fall         251.8          152.4   1.65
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
``oprix_dcvsl__and2_1``        4       37.93          14.54   2.61
``oprix_dcvsl__ao21_1``       10       41.33          17.72   2.33
``oprix_dcvsl__xnor2_1``       8       43.94          21.21   2.07
``oprix_dcvsl__d2s_1``         2       28.07           8.57   3.28
========================  ======  ==========  =============  =====
