.. oprix_dcvsl__d2s_1.rst : written by char/datasheet.py from the Liberty, LEF, characterisation and
   temperature bench results

==================
oprix_dcvsl__d2s_1
==================

``oprix_dcvsl__d2s_1`` computes ``X = A`` in differential cascode voltage switch logic (DCVSL) for
the sky130A process. It takes both rails of every input pair (A/A_N) and drives the single rail X,
where dual-rail logic meets single-rail logic.

1  Function
===========

The two rails of every input pair must be opposite, and a state with both rails at one level is
illegal. The table gives each output rail in the true inputs, and in both rails of every pair as the
Liberty view from characterisation at tt_027C_1v80 (``make lib``) writes it.

======  ========  ================
Output  Function  Liberty function
======  ========  ================
X       ``A``     ``A&!A_N``
======  ========  ================

2  Pins
=======

The pins are listed below. Input capacitance is the mean of the rise and fall values from
characterisation at tt_027C_1v80 (``make lib``).

====  =========  ============================
Pin   Direction  Function or capacitance (fF)
====  =========  ============================
A     input      0.912
A_N   input      0.959
X     output     ``A&!A_N``
VGND  ground     primary ground
VNB   bias       p-well bias
VPB   bias       n-well bias
VPWR  power      primary supply
====  =========  ============================

3  Area
=======

The size below is that of the layout view (``make lef``). The width is counted in unithd sites of
0.46 um.

==========  ===========  ==========  =====
Width (um)  Height (um)  Area (um2)  Sites
==========  ===========  ==========  =====
3.220       2.720        8.7584      7
==========  ===========  ==========  =====

4  Output swing
===============

The table gives the lowest level that reads 1 and the highest level that reads 0 on each output over
every legal input state, from the DC operating points of characterisation at tt_027C_1v80 and at
ss_125C_1v60 (``make char``). Shares are of the supply of each corner.

======  ============  =======  ============  ============  =============  =============
Output  Corner        VDD (V)  Lowest 1 (V)  Lowest 1 (%)  Highest 0 (V)  Highest 0 (%)
======  ============  =======  ============  ============  =============  =============
X       tt_027C_1v80  1.80     1.8000        100.00        0.0000         0.00
X       ss_125C_1v60  1.60     1.6000        100.00        0.0000         0.00
======  ============  =======  ============  ============  =============  =============

5  Static current
=================

The static current of each legal input state is its leakage power divided by the supply, from the DC
operating points of characterisation at tt_027C_1v80 and at ss_125C_1v60 (``make char``). A state
gives the true rail of each pair, and the complement rail sits at the opposite level.

=  =================  =================
A  tt_027C_1v80 (nA)  ss_125C_1v60 (nA)
=  =================  =================
0  0.312              6.36
1  0.0201             0.466
=  =================  =================

6  Delay
========

Delays run from the 50% point of the input to the 50% point of the output at an input transition of
0.1224745 ns and a load of 0.007071068 pF on each output rail, point 4 of both Liberty table axes.
Each is the largest over the arcs to that output, from the Liberty tables of characterisation at
tt_027C_1v80 and at ss_125C_1v60 (``make lib``).

======  ====  =================  =================
Output  Edge  tt_027C_1v80 (ns)  ss_125C_1v60 (ns)
======  ====  =================  =================
X       rise  0.1619             0.2447
X       fall  0.2425             0.3627
======  ====  =================  =================

7  Temperature
==============

The temperature bench (``benches/temperature.py``) repeats the delays of section 6 at -40, 27 and
125 C, with the tt models at 1.80 V and the ss models at 1.60 V. The spread is (d(125 C) - d(-40 C))
/ d(27 C), so a positive figure is a delay that grows with temperature.

======  ====  =============  =============
Output  Edge  tt 1.80 V (%)  ss 1.60 V (%)
======  ====  =============  =============
X       rise  +2.13          +1.73
X       fall  +3.02          -1.12
======  ====  =============  =============
