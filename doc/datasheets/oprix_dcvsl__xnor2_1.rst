.. oprix_dcvsl__xnor2_1.rst : written by char/datasheet.py from the Liberty, LEF, characterisation and
   temperature bench results

====================
oprix_dcvsl__xnor2_1
====================

``oprix_dcvsl__xnor2_1`` computes ``Y = !(A ^ B)`` in differential cascode voltage switch logic
(DCVSL) for the sky130A process. It takes both rails of every input pair (A/A_N, B/B_N) and drives
both rails of its output, Y and Y_N.

1  Function
===========

The two rails of every input pair must be opposite, and a state with both rails at one level is
illegal. The table gives each output rail in the true inputs, and in both rails of every pair as the
Liberty view from characterisation at tt_027C_1v80 (``make lib``) writes it.

======  ============  =====================
Output  Function      Liberty function
======  ============  =====================
Y       ``!(A ^ B)``  ``!(A^B)&!(A_N^B_N)``
Y_N     ``A ^ B``     ``(A_N^B_N)&(A^B)``
======  ============  =====================

2  Pins
=======

The pins are listed below. Input capacitance is the mean of the rise and fall values from
characterisation at tt_027C_1v80 (``make lib``).

====  =========  ============================
Pin   Direction  Function or capacitance (fF)
====  =========  ============================
A     input      1.250
A_N   input      1.293
B     input      2.378
B_N   input      1.958
Y     output     ``!(A^B)&!(A_N^B_N)``
Y_N   output     ``(A_N^B_N)&(A^B)``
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
7.360       2.720        20.0192     16
==========  ===========  ==========  =====

4  Output swing
===============

The table gives the lowest level that reads 1 and the highest level that reads 0 on each output over
every legal input state, from the DC operating points of characterisation at tt_027C_1v80 and at
ss_125C_1v60 (``make char``). Shares are of the supply of each corner.

======  ============  =======  ============  ============  =============  =============
Output  Corner        VDD (V)  Lowest 1 (V)  Lowest 1 (%)  Highest 0 (V)  Highest 0 (%)
======  ============  =======  ============  ============  =============  =============
Y       tt_027C_1v80  1.80     1.8000        100.00        0.0000         0.00
Y       ss_125C_1v60  1.60     1.6000        100.00        0.0000         0.00
Y_N     tt_027C_1v80  1.80     1.8000        100.00        0.0000         0.00
Y_N     ss_125C_1v60  1.60     1.6000        100.00        0.0000         0.00
======  ============  =======  ============  ============  =============  =============

5  Static current
=================

The static current of each legal input state is its leakage power divided by the supply, from the DC
operating points of characterisation at tt_027C_1v80 and at ss_125C_1v60 (``make char``). A state
gives the true rail of each pair, and the complement rail sits at the opposite level.

=  =  =================  =================
A  B  tt_027C_1v80 (nA)  ss_125C_1v60 (nA)
=  =  =================  =================
0  0  0.32               6.43
0  1  0.32               6.43
1  0  0.32               6.43
1  1  0.32               6.43
=  =  =================  =================

6  Delay
========

Delays run from the 50% point of the input to the 50% point of the output at an input transition of
0.1224745 ns and a load of 0.007071068 pF on each output rail, point 4 of both Liberty table axes.
Each is the largest over the arcs to that output, from the Liberty tables of characterisation at
tt_027C_1v80 and at ss_125C_1v60 (``make lib``).

======  ====  =================  =================
Output  Edge  tt_027C_1v80 (ns)  ss_125C_1v60 (ns)
======  ====  =================  =================
Y       rise  0.1776             0.2798
Y       fall  0.3763             0.6009
Y_N     rise  0.1778             0.2798
Y_N     fall  0.3752             0.5992
======  ====  =================  =================

7  Temperature
==============

The temperature bench (``benches/temperature.py``) repeats the delays of section 6 at -40, 27 and
125 C, with the tt models at 1.80 V and the ss models at 1.60 V. The spread is (d(125 C) - d(-40 C))
/ d(27 C), so a positive figure is a delay that grows with temperature.

======  ====  =============  =============
Output  Edge  tt 1.80 V (%)  ss 1.60 V (%)
======  ====  =============  =============
Y       rise  +11.15         +8.46
Y       fall  +8.88          +4.34
Y_N     rise  +11.20         +8.53
Y_N     fall  +8.93          +4.45
======  ====  =============  =============
