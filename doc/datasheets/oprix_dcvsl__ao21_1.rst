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

The pins are listed below.

====  =========  ====================================
Pin   Direction  Function
====  =========  ====================================
A1    input      true rail of input A1
A1_N  input      complement rail of input A1
A2    input      true rail of input A2
A2_N  input      complement rail of input A2
B1    input      true rail of input B1
B1_N  input      complement rail of input B1
X     output     ``((A1&A2)|B1)&!((A1_N|A2_N)&B1_N)``
X_N   output     ``((A1_N|A2_N)&B1_N)&!((A1&A2)|B1)``
VGND  ground     primary ground
VNB   bias       p-well bias
VPB   bias       n-well bias
VPWR  power      primary supply
====  =========  ====================================

3  Capacitance and limits
=========================

The input capacitance below is the capacitance attribute of each input pin, the mean of its rise and
fall values, in the Liberty views from characterisation at tt_027C_1v80 and at ss_125C_1v60
(``make lib``).

====  =================  =================
Pin   tt_027C_1v80 (fF)  ss_125C_1v60 (fF)
====  =================  =================
A1    1.30               1.27
A1_N  1.25               1.22
A2    1.14               1.10
A2_N  1.23               1.20
B1    0.929              0.904
B1_N  1.11               1.08
====  =================  =================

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
6.440       2.720        17.5168     14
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

==  ==  ==  =================  =================
A1  A2  B1  tt_027C_1v80 (nA)  ss_125C_1v60 (nA)
==  ==  ==  =================  =================
0   0   0   0.315              6.39
0   0   1   0.32               6.42
0   1   0   0.316              6.40
0   1   1   0.32               6.42
1   0   0   0.318              6.40
1   0   1   0.32               6.42
1   1   0   0.316              6.41
1   1   1   0.315              6.40
==  ==  ==  =================  =================

7  Delay
========

Delays run from the 50% point of the input to the 50% point of the output at an input transition of
122.5 ps and a load of 7.071 fF on each output rail, point 4 of both Liberty table axes. Each is the
largest over the arcs to that output, from the Liberty tables of characterisation at tt_027C_1v80
and at ss_125C_1v60 (``make lib``).

======  ====  =================  =================
Output  Edge  tt_027C_1v80 (ps)  ss_125C_1v60 (ps)
======  ====  =================  =================
X       rise  178                269
X       fall  338                530
X_N     rise  175                266
X_N     fall  348                544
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

More than one state of the other inputs lets B1 move the output. At each point the table of each
output rail holds the event that is slowest to that rail, so a figure can combine the halves of two
such events.

=======  ================  =================  =================
Input    Output edges      tt_027C_1v80 (fJ)  ss_125C_1v60 (fJ)
=======  ================  =================  =================
A1/A1_N  X rise, X_N fall  46.1               39.8
A1/A1_N  X fall, X_N rise  45.0               39.0
A2/A2_N  X rise, X_N fall  45.1               39.4
A2/A2_N  X fall, X_N rise  48.8               41.8
B1/B1_N  X rise, X_N fall  52.6               44.6
B1/B1_N  X fall, X_N rise  45.0               38.8
=======  ================  =================  =================

9  Temperature
==============

The temperature bench (``benches/temperature.py``) repeats the delays of section 7 at -40, 27 and
125 C, with the tt models at 1.80 V and the ss models at 1.60 V. The spread is (d(125 C) - d(-40 C))
/ d(27 C), so a positive figure is a delay that grows with temperature.

======  ====  =============  =============
Output  Edge  tt 1.80 V (%)  ss 1.60 V (%)
======  ====  =============  =============
X       rise  +7.17          +3.45
X       fall  +8.82          +4.50
X_N     rise  +10.32         +7.91
X_N     fall  +4.03          +1.50
======  ====  =============  =============
