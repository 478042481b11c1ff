.. oprix_dcvsl__ao21_1.rst : written by char/datasheet.py from the Liberty, LEF, characterisation and
   temperature bench results

===================
oprix_dcvsl__ao21_1
===================

``oprix_dcvsl__ao21_1`` computes ``X = (A1 & A2) | B1`` in differential cascode voltage switch logic
(DCVSL) for the sky130A process. It takes both rails of every input pair (A1/A1_N, A2/A2_N, B1/B1_N)
and drives both rails of its output, X and X_N.

1  Function
===========

The two rails of every input pair must be opposite, and a state with both rails at one level is
illegal. The table gives each output rail in the true inputs, and in both rails of every pair as the
Liberty view from characterisation at tt_027C_1v80 (``make lib``) writes it.

======  =====================  ====================================
Output  Function               Liberty function
======  =====================  ====================================
X       ``(A1 & A2) | B1``     ``((A1&A2)|B1)&!((A1_N|A2_N)&B1_N)``
X_N     ``!((A1 & A2) | B1)``  ``((A1_N|A2_N)&B1_N)&!((A1&A2)|B1)``
======  =====================  ====================================

2  Pins
=======

The pins are listed below. Input capacitance is the mean of the rise and fall values from
characterisation at tt_027C_1v80 (``make lib``).

====  =========  ====================================
Pin   Direction  Function or capacitance (fF)
====  =========  ====================================
A1    input      1.300
A1_N  input      1.253
A2    input      1.142
A2_N  input      1.229
B1    input      0.929
B1_N  input      1.118
X     output     ``((A1&A2)|B1)&!((A1_N|A2_N)&B1_N)``
X_N   output     ``((A1_N|A2_N)&B1_N)&!((A1&A2)|B1)``
VGND  ground     primary ground
VNB   bias       p-well bias
VPB   bias       n-well bias
VPWR  power      primary supply
====  =========  ====================================

3  Area
=======

The size below is that of the layout view (``make lef``). The width is counted in unithd sites of
0.46 um.

==========  ===========  ==========  =====
Width (um)  Height (um)  Area (um2)  Sites
==========  ===========  ==========  =====
6.440       2.720        17.5168     14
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
X_N     tt_027C_1v80  1.80     1.8000        100.00        0.0000         0.00
X_N     ss_125C_1v60  1.60     1.6000        100.00        0.0000         0.00
======  ============  =======  ============  ============  =============  =============

5  Static current
=================

The static current of each legal input state is its leakage power divided by the supply, from the DC
operating points of characterisation at tt_027C_1v80 and at ss_125C_1v60 (``make char``). A state
gives the true rail of each pair, and the complement rail sits at the opposite level.

==  ==  ==  =================  =================
A1  A2  B1  tt_027C_1v80 (nA)  ss_125C_1v60 (nA)
==  ==  ==  =================  =================
0   0   0   0.315              6.39
0   0   1   0.32               6.42
0   1   0   0.316              6.4
0   1   1   0.32               6.42
1   0   0   0.318              6.4
1   0   1   0.32               6.42
1   1   0   0.316              6.41
1   1   1   0.315              6.4
==  ==  ==  =================  =================

6  Delay
========

Delays run from the 50% point of the input to the 50% point of the output at an input transition of
0.1224745 ns and a load of 0.007071068 pF on each output rail, point 4 of both Liberty table axes.
Each is the largest over the arcs to that output, from the Liberty tables of characterisation at
tt_027C_1v80 and at ss_125C_1v60 (``make lib``).

======  ====  =================  =================
Output  Edge  tt_027C_1v80 (ns)  ss_125C_1v60 (ns)
======  ====  =================  =================
X       rise  0.1785             0.2705
X       fall  0.3385             0.5313
X_N     rise  0.1745             0.2673
X_N     fall  0.3476             0.5458
======  ====  =================  =================

7  Temperature
==============

The temperature bench (``benches/temperature.py``) repeats the delays of section 6 at -40, 27 and
125 C, with the tt models at 1.80 V and the ss models at 1.60 V. The spread is (d(125 C) - d(-40 C))
/ d(27 C), so a positive figure is a delay that grows with temperature.

======  ====  =============  =============
Output  Edge  tt 1.80 V (%)  ss 1.60 V (%)
======  ====  =============  =============
X       rise  +6.80          +3.57
X       fall  +8.82          +4.69
X_N     rise  +10.32         +8.05
X_N     fall  +4.24          +1.86
======  ====  =============  =============
