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

The pins are listed below.

====  =========  ==========================
Pin   Direction  Function
====  =========  ==========================
A     input      true rail of input A
A_N   input      complement rail of input A
B     input      true rail of input B
B_N   input      complement rail of input B
X     output     ``(A&B)&!(A_N|B_N)``
X_N   output     ``(A_N|B_N)&!(A&B)``
VGND  ground     primary ground
VNB   bias       p-well bias
VPB   bias       n-well bias
VPWR  power      primary supply
====  =========  ==========================

3  Capacitance and limits
=========================

The input capacitance below is the capacitance attribute of each input pin, the mean of its rise and
fall values, in the Liberty views from characterisation at tt_027C_1v80 and at ss_125C_1v60
(``make lib``).

===  =================  =================
Pin  tt_027C_1v80 (fF)  ss_125C_1v60 (fF)
===  =================  =================
A    1.24               1.20
A_N  0.942              0.917
B    1.15               1.12
B_N  0.998              0.974
===  =================  =================

The limits of each output are the max_transition and max_capacitance attributes of its Liberty pin.
They equal the largest input transition and load of the Liberty tables (1500 ps and 100 fF), so
every net within them is timed without extrapolation.

======  ============  ===================  ====================
Output  Corner        Max transition (ps)  Max capacitance (fF)
======  ============  ===================  ====================
X       tt_027C_1v80  1500                 100
X       ss_125C_1v60  1500                 100
X_N     tt_027C_1v80  1500                 100
X_N     ss_125C_1v60  1500                 100
======  ============  ===================  ====================

4  Area
=======

The size below is that of the layout view (``make lef``). The width is counted in unithd sites of
0.46 um.

==========  ===========  ==========  =====
Width (um)  Height (um)  Area (um2)  Sites
==========  ===========  ==========  =====
5.520       2.720        15.0144     12
==========  ===========  ==========  =====

5  Output swing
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

6  Static current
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

7  Delay
========

Delays run from the 50% point of the input to the 50% point of the output at an input transition of
122.5 ps and a load of 7.071 fF on each output rail, point 4 of both Liberty table axes. Each is the
largest over the arcs to that output, from the Liberty tables of characterisation at tt_027C_1v80
and at ss_125C_1v60 (``make lib``).

======  ====  =================  =================
Output  Edge  tt_027C_1v80 (ps)  ss_125C_1v60 (ps)
======  ====  =================  =================
X       rise  169                257
X       fall  317                490
X_N     rise  169                254
X_N     fall  300                470
======  ====  =================  =================

8  Energy
=========

The internal energy of one event of an input pair is the energy drawn from VPWR and VPB while both
rails of the pair switch, less the leakage of the states before and after it and less the C V^2 of
the output rail that rises into its load. The energy stored in the load is therefore excluded. The
figures are taken at the point of section 7 from the internal_power tables of characterisation at
tt_027C_1v80 and at ss_125C_1v60 (``make lib``).

The Liberty shares each event equally between the internal_power groups of X and X_N that name the
same input rail, so each figure is the rise_power of the rising rail plus the fall_power of the
falling rail, both related to the true rail of the pair. The groups related to the complement rail
hold the same event.

=====  ================  =================  =================
Input  Output edges      tt_027C_1v80 (fJ)  ss_125C_1v60 (fJ)
=====  ================  =================  =================
A/A_N  X rise, X_N fall  44.2               37.6
A/A_N  X fall, X_N rise  42.1               35.8
B/B_N  X rise, X_N fall  42.9               36.9
B/B_N  X fall, X_N rise  47.3               40.1
=====  ================  =================  =================

9  Temperature
==============

The temperature bench (``benches/temperature.py``) repeats the delays of section 7 at -40, 27 and
125 C, with the tt models at 1.80 V and the ss models at 1.60 V. The spread is (d(125 C) - d(-40 C))
/ d(27 C), so a positive figure is a delay that grows with temperature.

======  ====  =============  =============
Output  Edge  tt 1.80 V (%)  ss 1.60 V (%)
======  ====  =============  =============
X       rise  +9.90          +7.45
X       fall  +4.45          +1.54
X_N     rise  +3.94          +3.26
X_N     fall  +9.35          +5.69
======  ====  =============  =============
