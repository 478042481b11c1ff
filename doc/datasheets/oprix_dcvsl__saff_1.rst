.. oprix_dcvsl__saff_1.rst : written by char/datasheet.py from the Liberty, LEF, characterisation and
   temperature bench results

===================
oprix_dcvsl__saff_1
===================

``oprix_dcvsl__saff_1`` is a sense-amplifier flip-flop for the sky130A process. A differential sense
stage compares D with its complement while CLK is high and sets an output latch of two cross-coupled
NAND gates, so Q takes the level of D at the rising edge of CLK and Q_N its complement. While CLK is
low the sense nodes are precharged high and the latch holds.

1  Function
===========

The outputs change only at the rising edge of CLK, as the table below gives. The circuit does not
set a level at power-up, and both Liberty and Verilog take the stored bit as 0 (Q low, Q_N high)
until the first rising edge of CLK.

============  ===  =======  =========
CLK           D    Q after  Q_N after
============  ===  =======  =========
rise          0    0        1
rise          1    1        0
0, 1 or fall  any  Q        Q_N
============  ===  =======  =========

2  Pins
=======

The pins are listed below.

====  =========  =======================================
Pin   Direction  Function
====  =========  =======================================
CLK   input      clock, data is taken at its rising edge
D     input      data
Q     output     ``IQ``
Q_N   output     ``IQ_N``
VGND  ground     primary ground
VNB   bias       p-well bias
VPB   bias       n-well bias
VPWR  power      primary supply
====  =========  =======================================

3  Capacitance and limits
=========================

The input capacitance below is the capacitance attribute of each input pin, the mean of its rise and
fall values, in the Liberty views from characterisation at tt_027C_1v80 and at ss_125C_1v60
(``make lib``).

===  =================  =================
Pin  tt_027C_1v80 (fF)  ss_125C_1v60 (fF)
===  =================  =================
CLK  3.53               3.46
D    2.41               2.38
===  =================  =================

The limits of each output are the max_transition and max_capacitance attributes of its Liberty pin,
and equal the largest input transition and load of the Liberty tables.

======  ============  ===================  ====================
Output  Corner        Max transition (ps)  Max capacitance (fF)
======  ============  ===================  ====================
Q       tt_027C_1v80  1500                 100
Q       ss_125C_1v60  1500                 100
Q_N     tt_027C_1v80  1500                 100
Q_N     ss_125C_1v60  1500                 100
======  ============  ===================  ====================

4  Area
=======

The size below is that of the layout view (``make lef``). The width is counted in unithd sites of
0.46 um.

==========  ===========  ==========  =====
Width (um)  Height (um)  Area (um2)  Sites
==========  ===========  ==========  =====
12.880      2.720        35.0336     28
==========  ===========  ==========  =====

5  Leakage
==========

The leakage power of each held state of CLK, D and the stored bit is given below, from the
leakage_power groups of characterisation at tt_027C_1v80 and at ss_125C_1v60 (``make lib``). Each
state is an operating point that starts from the levels a transient into that state left.

===  =  =  =================  =================
CLK  D  Q  tt_027C_1v80 (nW)  ss_125C_1v60 (nW)
===  =  =  =================  =================
0    0  0  0.493              9.69
0    0  1  0.493              9.71
0    1  0  0.615              12.5
0    1  1  0.615              12.6
1    0  0  0.545              10.9
1    0  1  0.545              10.9
1    1  0  0.667              13.8
1    1  1  0.667              13.8
===  =  =  =================  =================

6  Clock to output
==================

Delays run from the 50% point of the rising CLK to the 50% point of the output at a clock transition
of 122.5 ps and a load of 7.071 fF on each output, point 4 of both Liberty table axes. Note that the
second output of the latch to move waits on the first, so its delay grows with the other output's
load as well as its own. The delays are read from the rising_edge tables of characterisation at
tt_027C_1v80 and at ss_125C_1v60 (``make lib``).

======  ====  =================  =================
Output  Edge  tt_027C_1v80 (ps)  ss_125C_1v60 (ps)
======  ====  =================  =================
Q       rise  187                293
Q       fall  304                492
Q_N     rise  196                308
Q_N     fall  293                472
======  ====  =================  =================

7  Setup and hold
=================

Setup is the least time from the 50% point of a D edge to the 50% point of the rising CLK, and hold
the least time from the clock to the next D edge, for which the clock-to-output delay grows by no
more than 10%. A negative figure lets the edge come after (setup) or before (hold) the clock. The
table gives the Liberty constraint tables of characterisation at tt_027C_1v80 and at ss_125C_1v60
(``make lib``) where the clock and data transitions are equal.

=====  ======  ================  =================  =================
Check  Edge    Transitions (ps)  tt_027C_1v80 (ps)  ss_125C_1v60 (ps)
=====  ======  ================  =================  =================
setup  D rise  10.0              -3.91              -7.81
setup  D rise  500               162                121
setup  D rise  1500              713                498
setup  D fall  10.0              31.2               35.2
setup  D fall  500               127                91.8
setup  D fall  1500              318                156
hold   D rise  10.0              56.4               98.1
hold   D rise  500               111                140
hold   D rise  1500              157                171
hold   D fall  10.0              87.2               142
hold   D fall  500               353                454
hold   D fall  1500              817                955
=====  ======  ================  =================  =================

8  Clock high time
==================

The sense nodes release the output latch when CLK falls, so CLK must stay high until both outputs
have switched. The table gives the time from the 50% point of the rising CLK until both outputs lie
within 5% of their rails, with the same load on both. Each figure is the longer of the two at the
fastest and the slowest clock transition of the tables, from characterisation at tt_027C_1v80 and at
ss_125C_1v60 (``make char``). The Liberty view states no min_pulse_width, so a clock high time below
these figures is not flagged by timing analysis.

=========  =================  =================
Load (fF)  tt_027C_1v80 (ps)  ss_125C_1v60 (ps)
=========  =================  =================
0.50       324                601
1.21       340                630
2.92       382                693
7.07       471                840
17.1       681                1170
41.4       1180               1960
100        2370               3840
=========  =================  =================

9  Energy per clock
===================

The internal energy of one clock cycle excludes the C V^2 that each rising output puts into its
load. With D held, no output moves and the cycle costs the rise_power plus the fall_power of CLK.
With D toggling, every clock stores the other level, so over two cycles each output rises and falls
once and D rises and falls once. The cycle then costs the CLK figures, half of the rise_power and
fall_power of Q and Q_N related to CLK, and half of the rise_power and fall_power of D. Every figure
is taken at the point of section 6 from characterisation at tt_027C_1v80 and at ss_125C_1v60
(``make lib``).

========  =======  =================  =================
Data      Outputs  tt_027C_1v80 (fJ)  ss_125C_1v60 (fJ)
========  =======  =================  =================
toggling  switch   60.4               49.1
held      hold     38.6               31.2
========  =======  =================  =================

10  Temperature
===============

The temperature bench (``benches/temperature.py``) repeats the delays of section 6 at -40, 27 and
125 C, with the tt models at 1.80 V and the ss models at 1.60 V. The spread is (d(125 C) - d(-40 C))
/ d(27 C), so a positive figure is a delay that grows with temperature.

======  ====  =============  =============
Output  Edge  tt 1.80 V (%)  ss 1.60 V (%)
======  ====  =============  =============
Q       rise  +5.84          -0.31
Q       fall  +10.90         +4.94
Q_N     rise  +5.71          -0.57
Q_N     fall  +10.90         +4.04
======  ====  =============  =============
