.. oprix_dcvsl__and2_1.rst : written by char/datasheet.py from the Liberty, LEF, characterisation and
   temperature bench results

===================
oprix_dcvsl__and2_1
===================

``oprix_dcvsl__and2_1`` computes ``X = A & B`` in differential cascode voltage switch logic (DCVSL)
for the sky130A process. It takes both rails of every input pair (A/A_N, B/B_N) and drives both
rails of its output, X and X_N.

1  Function
===========

The two rails of every input pair must be opposite, and a state with both rails at one level is
illegal. The table gives each output rail in the true inputs, and in both rails of every pair as the
Liberty view from characterisation at tt_027C_1v80 (``make lib``) writes it.

======  ============  ====================
Output  Function      Liberty function
======  ============  ====================
X       ``A & B``     ``(A&B)&!(A_N|B_N)``
X_N     ``!(A & B)``  ``(A_N|B_N)&!(A&B)``
======  ============  ====================

2  Pins
=======

The pins are listed below. Input capacitance is the mean of the rise and fall values from
characterisation at tt_027C_1v80 (``make lib``).

====  =========  ============================
Pin   Direction  Function or capacitance (fF)
====  =========  ============================
A     input      1.238
A_N   input      0.942
B     input      1.161
B_N   input      0.998
X     output     ``(A&B)&!(A_N|B_N)``
X_N   output     ``(A_N|B_N)&!(A&B)``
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
5.520       2.720        15.0144     12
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

=  =  =================  =================
A  B  tt_027C_1v80 (nA)  ss_125C_1v60 (nA)
=  =  =================  =================
0  0  0.314              6.39
0  1  0.314              6.39
1  0  0.316              6.41
1  1  0.315              6.39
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
X       rise  0.1692             0.2579
X       fall  0.3166             0.4904
X_N     rise  0.1686             0.2537
X_N     fall  0.2998             0.4706
======  ====  =================  =================

7  Temperature
==============

The temperature bench (``benches/temperature.py``) repeats the delays of section 6 at -40, 27 and
125 C, with the tt models at 1.80 V and the ss models at 1.60 V. The spread is (d(125 C) - d(-40 C))
/ d(27 C), so a positive figure is a delay that grows with temperature.

======  ====  =============  =============
Output  Edge  tt 1.80 V (%)  ss 1.60 V (%)
======  ====  =============  =============
X       rise  +9.90          +7.51
X       fall  +4.44          +1.54
X_N     rise  +3.94          +3.26
X_N     fall  +9.35          +5.73
======  ====  =============  =============
