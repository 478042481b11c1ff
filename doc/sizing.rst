..
   sizing.rst : written by benches/sizing.py --doc from the sweep records, and its chain section
   by benches/chain.py --doc; do not edit

#############
Core sizing
#############

The core of every cell was sized by a sweep of three widths: the cross-coupled keeper pfets, the
narrow (parallel) nfets of the pull-down networks and the two fingers of the output pfet. Series
nfets stay at 0.65 um, the widest that one finger of the nMOS row holds, and the output nfet stays at
0.65 um, the kit's drive-1 width. The keeper stops at 0.495 um, the widest split-gate pfet of the row
template, and no nfet is narrower than 0.42 um, where the kit's model has no bin.

Each point was simulated on the schematic at tt_027C_1v80, 122.5 ps input transition and
7.07 fF on each rail, for every input change that switches the outputs. The score is
(slowest edge + 0.5 x the largest difference between an output's rise and fall delay) x area.
Points whose worst ratio of an output's rise and fall transitions exceeds the larger of
1.2 and the committed stage's ratio (with 2% to spare) rank last. The best 6
points and the committed one ran the flip bench at the four sign-off corners. The best of those that
flipped everywhere then ran 30 mismatch samples (the kit's ``_mm`` models, seed 1,
one instance a sample) at fs_n40C_1v60 and sf_125C_1v60, where every output of every sample had to flip.
Points that meet the 600 ps flip delay goal are taken first.

All figures below come from the run make sizing (benches/sizing.py of commit ab1ad9f on the schematics of that commit) and benches/sizing.py --confirm on the extracted layouts of commit 1c6eec8, of commit ee8f2d5 for the start sizes of d2s_1, and, for the chosen sizes of and2_1 and ao21_1, of uncommitted copies of 1c6eec8 whose CDL held those widths. Widths are given as keeper / network / output nfet /
output pfet, in um.

The schematic overrates a wider network, because the layout it is drawn into may need more sites
and longer wires. Each chosen point was therefore drawn and extracted, and a cell takes it only if
its score on the extracted layout beats that of its start point. The table below gives the result
on the extracted layouts, at the typical corner.

====================  ===============================  ==========  =====  ==================  ============
cell                  committed widths                 start area  area   start slowest edge  slowest edge
====================  ===============================  ==========  =====  ==================  ============
oprix_dcvsl__and2_1   0.42 / 0.42 / 0.65 / 2 x 0.675   15.01       15.01  316.6               316.6
oprix_dcvsl__ao21_1   0.42 / 0.42 / 0.65 / 2 x 0.675   17.52       17.52  347.6               347.6
oprix_dcvsl__d2s_1    0.495 / 0.65 / 0.65 / 2 x 0.675  8.76        8.76   242.5               209.7
oprix_dcvsl__xnor2_1  0.42 / 0.65 / 0.65 / 2 x 0.675   20.02       20.02  376.3               376.3
====================  ===============================  ==========  =====  ==================  ============

1 oprix_dcvsl__and2_1
=====================

The sweep held 18 points and took 339 s. It started from 0.42 / 0.42 / 0.65 / 2 x 0.675 and chose 0.42 / 0.55 / 0.65 / 2 x 0.675.

The best points at the typical corner, and the committed one, are listed below (delays in ps).

=======================================  ============  =========  ==========  =====
widths                                   slowest edge  rise-fall  slew ratio  score
=======================================  ============  =========  ==========  =====
0.42 / 0.55 / 0.65 / 2 x 0.675 (chosen)  243.0         112.4      1.29        4493
0.42 / 0.65 / 0.65 / 2 x 0.675           247.0         127.6      1.30        4666
0.42 / 0.42 / 0.65 / 2 x 0.675 (start)   259.0         110.6      1.28        4718
0.495 / 0.55 / 0.65 / 2 x 0.6            234.3         93.8       1.49        4222
0.46 / 0.55 / 0.65 / 2 x 0.6             234.6         96.9       1.46        4250
0.42 / 0.55 / 0.65 / 2 x 0.6             236.1         101.9      1.41        4310
=======================================  ============  =========  ==========  =====

The flip bench gave the worst delays below (ps, failures in brackets).

==============================  ============  ============  ============  ============
widths                          tt_027C_1v80  ss_125C_1v60  fs_n40C_1v60  sf_125C_1v60
==============================  ============  ============  ============  ============
0.42 / 0.55 / 0.65 / 2 x 0.675  437.8 (0)     637.2 (0)     579.7 (0)     471.2 (0)
0.42 / 0.65 / 0.65 / 2 x 0.675  442.0 (0)     644.4 (0)     585.6 (0)     476.5 (0)
0.42 / 0.42 / 0.65 / 2 x 0.675  465.8 (0)     675.9 (0)     615.4 (0)     470.9 (0)
0.495 / 0.55 / 0.65 / 2 x 0.6   444.9 (0)     642.3 (0)     585.8 (0)     472.1 (0)
0.46 / 0.55 / 0.65 / 2 x 0.6    437.3 (0)     633.6 (0)     578.9 (0)     465.7 (0)
0.42 / 0.55 / 0.65 / 2 x 0.6    429.4 (0)     625.5 (0)     571.6 (0)     460.1 (0)
==============================  ============  ============  ============  ============

The mismatch runs of 30 samples gave the failures and the worst delay below.

==============================  ============  ============
widths                          fs_n40C_1v60  sf_125C_1v60
==============================  ============  ============
0.42 / 0.55 / 0.65 / 2 x 0.675  0 / 627.3 ps  0 / 525.1 ps
==============================  ============  ============

The sizes below ran on their extracted layouts (delays in ps at the typical corner, flip delays in
ps with failures in brackets, and mismatch failures with the worst delay).

=======================================  =====  ============  =========  ==========  ============  ============  ============  ============  =====================  =====================
widths                                   area   slowest edge  rise-fall  slew ratio  tt_027C_1v80  ss_125C_1v60  fs_n40C_1v60  sf_125C_1v60  fs_n40C_1v60 mismatch  sf_125C_1v60 mismatch
=======================================  =====  ============  =========  ==========  ============  ============  ============  ============  =====================  =====================
0.42 / 0.55 / 0.65 / 2 x 0.675 (chosen)  17.52  323.4         171.5      1.24        535.5 (0)     779.8 (0)     688.5 (0)     594.6 (0)     0 / 744.2              0 / 622.5
0.42 / 0.42 / 0.65 / 2 x 0.675 (start)   15.01  316.6         147.4      1.22        537.9 (0)     779.2 (0)     695.8 (0)     560.2 (0)     0 / 806.7              0 / 650.5
=======================================  =====  ============  =========  ==========  ============  ============  ============  ============  =====================  =====================

The committed schematic keeps the start point, because on the extracted layouts the chosen point scores 7166 (323.4 ps, 17.52 um2) against 5860 (316.6 ps, 15.01 um2).

2 oprix_dcvsl__ao21_1
=====================

The sweep held 18 points and took 625 s. It started from 0.42 / 0.42 / 0.65 / 2 x 0.675 and chose 0.42 / 0.55 / 0.65 / 2 x 0.675.

The best points at the typical corner, and the committed one, are listed below (delays in ps).

=======================================  ============  =========  ==========  =====
widths                                   slowest edge  rise-fall  slew ratio  score
=======================================  ============  =========  ==========  =====
0.42 / 0.55 / 0.65 / 2 x 0.675 (chosen)  279.4         125.5      1.29        5993
0.42 / 0.65 / 0.65 / 2 x 0.675           281.1         126.4      1.29        6030
0.42 / 0.42 / 0.65 / 2 x 0.675 (start)   292.6         138.0      1.31        6334
0.495 / 0.55 / 0.65 / 2 x 0.6            266.7         99.0       1.52        5539
0.495 / 0.65 / 0.65 / 2 x 0.6            268.2         99.6       1.52        5571
0.46 / 0.55 / 0.65 / 2 x 0.6             268.6         105.4      1.47        5628
=======================================  ============  =========  ==========  =====

The flip bench gave the worst delays below (ps, failures in brackets).

==============================  ============  ============  ============  ============
widths                          tt_027C_1v80  ss_125C_1v60  fs_n40C_1v60  sf_125C_1v60
==============================  ============  ============  ============  ============
0.42 / 0.55 / 0.65 / 2 x 0.675  478.7 (0)     696.9 (0)     618.1 (0)     523.1 (0)
0.42 / 0.65 / 0.65 / 2 x 0.675  480.6 (0)     700.0 (0)     620.5 (0)     525.2 (0)
0.42 / 0.42 / 0.65 / 2 x 0.675  508.5 (0)     736.5 (0)     657.0 (0)     521.7 (0)
0.495 / 0.55 / 0.65 / 2 x 0.6   481.7 (0)     695.6 (0)     620.5 (0)     517.5 (0)
0.495 / 0.65 / 0.65 / 2 x 0.6   483.4 (0)     698.3 (0)     622.5 (0)     519.3 (0)
0.46 / 0.55 / 0.65 / 2 x 0.6    475.9 (0)     689.3 (0)     615.1 (0)     513.7 (0)
==============================  ============  ============  ============  ============

The mismatch runs of 30 samples gave the failures and the worst delay below.

==============================  ============  ============
widths                          fs_n40C_1v60  sf_125C_1v60
==============================  ============  ============
0.42 / 0.55 / 0.65 / 2 x 0.675  0 / 656.4 ps  0 / 568.0 ps
==============================  ============  ============

The sizes below ran on their extracted layouts (delays in ps at the typical corner, flip delays in
ps with failures in brackets, and mismatch failures with the worst delay).

=======================================  =====  ============  =========  ==========  ============  ============  ============  ============  =====================  =====================
widths                                   area   slowest edge  rise-fall  slew ratio  tt_027C_1v80  ss_125C_1v60  fs_n40C_1v60  sf_125C_1v60  fs_n40C_1v60 mismatch  sf_125C_1v60 mismatch
=======================================  =====  ============  =========  ==========  ============  ============  ============  ============  =====================  =====================
0.42 / 0.55 / 0.65 / 2 x 0.675 (chosen)  20.02  338.9         164.1      1.23        551.7 (0)     803.7 (0)     700.7 (0)     615.7 (0)     0 / 765.3              0 / 673.6
0.42 / 0.42 / 0.65 / 2 x 0.675 (start)   17.52  347.6         173.1      1.22        574.0 (0)     831.4 (0)     732.9 (0)     615.9 (0)     0 / 1082.7             0 / 689.4
=======================================  =====  ============  =========  ==========  ============  ============  ============  ============  =====================  =====================

The committed schematic keeps the start point, because on the extracted layouts the chosen point scores 8427 (338.9 ps, 20.02 um2) against 7605 (347.6 ps, 17.52 um2).

3 oprix_dcvsl__d2s_1
====================

The sweep held 18 points and took 184 s. It started from 0.42 / 0.42 / 0.65 / 2 x 0.675 and chose 0.495 / 0.65 / 0.65 / 2 x 0.675.

The best points at the typical corner, and the committed one, are listed below (delays in ps).

========================================  ============  =========  ==========  =====
widths                                    slowest edge  rise-fall  slew ratio  score
========================================  ============  =========  ==========  =====
0.495 / 0.65 / 0.65 / 2 x 0.675 (chosen)  171.9         51.6       1.16        1732
0.46 / 0.65 / 0.65 / 2 x 0.675            173.1         55.2       1.14        1758
0.495 / 0.55 / 0.65 / 2 x 0.675           180.9         48.2       1.18        1796
0.42 / 0.65 / 0.65 / 2 x 0.675            175.6         60.4       1.11        1802
0.46 / 0.55 / 0.65 / 2 x 0.675            181.6         51.7       1.16        1817
0.42 / 0.55 / 0.65 / 2 x 0.675            183.3         56.7       1.14        1853
0.42 / 0.42 / 0.65 / 2 x 0.675 (start)    193.4         50.5       1.17        1915
========================================  ============  =========  ==========  =====

The flip bench gave the worst delays below (ps, failures in brackets).

===============================  ============  ============  ============  ============
widths                           tt_027C_1v80  ss_125C_1v60  fs_n40C_1v60  sf_125C_1v60
===============================  ============  ============  ============  ============
0.495 / 0.65 / 0.65 / 2 x 0.675  319.6 (0)     468.0 (0)     455.2 (0)     334.1 (0)
0.46 / 0.65 / 0.65 / 2 x 0.675   315.1 (0)     464.4 (0)     451.7 (0)     331.4 (0)
0.495 / 0.55 / 0.65 / 2 x 0.675  352.5 (0)     505.2 (0)     492.3 (0)     357.5 (0)
0.42 / 0.65 / 0.65 / 2 x 0.675   310.6 (0)     461.9 (0)     448.1 (0)     329.9 (0)
0.46 / 0.55 / 0.65 / 2 x 0.675   346.4 (0)     499.6 (0)     487.4 (0)     352.9 (0)
0.42 / 0.55 / 0.65 / 2 x 0.675   339.8 (0)     494.6 (0)     482.2 (0)     349.0 (0)
0.42 / 0.42 / 0.65 / 2 x 0.675   378.9 (0)     562.5 (0)     534.5 (0)     364.3 (0)
===============================  ============  ============  ============  ============

The mismatch runs of 30 samples gave the failures and the worst delay below.

===============================  ============  ============
widths                           fs_n40C_1v60  sf_125C_1v60
===============================  ============  ============
0.495 / 0.65 / 0.65 / 2 x 0.675  0 / 506.2 ps  0 / 370.6 ps
===============================  ============  ============

The sizes below ran on their extracted layouts (delays in ps at the typical corner, flip delays in
ps with failures in brackets, and mismatch failures with the worst delay).

========================================  ====  ============  =========  ==========  ============  ============  ============  ============  =====================  =====================
widths                                    area  slowest edge  rise-fall  slew ratio  tt_027C_1v80  ss_125C_1v60  fs_n40C_1v60  sf_125C_1v60  fs_n40C_1v60 mismatch  sf_125C_1v60 mismatch
========================================  ====  ============  =========  ==========  ============  ============  ============  ============  =====================  =====================
0.495 / 0.65 / 0.65 / 2 x 0.675 (chosen)  8.76  209.7         77.0       1.09        370.8 (0)     536.6 (0)     511.8 (0)     394.6 (0)     0 / 540.6              0 / 422.6
0.42 / 0.42 / 0.65 / 2 x 0.675 (start)    8.76  242.5         80.6       1.15        445.3 (0)     653.0 (0)     605.8 (0)     443.6 (0)     0 / 746.1              0 / 501.8
========================================  ====  ============  =========  ==========  ============  ============  ============  ============  =====================  =====================

The committed schematic holds the chosen point.

4 oprix_dcvsl__xnor2_1
======================

The sweep held 6 points and took 474 s. It started from 0.42 / 0.65 / 0.65 / 2 x 0.675 and chose 0.42 / 0.65 / 0.65 / 2 x 0.675.

The best points at the typical corner, and the committed one, are listed below (delays in ps).

=======================================  ============  =========  ==========  =====
widths                                   slowest edge  rise-fall  slew ratio  score
=======================================  ============  =========  ==========  =====
0.42 / 0.65 / 0.65 / 2 x 0.675 (chosen)  287.1         134.7      1.29        7096
0.495 / 0.65 / 0.65 / 2 x 0.6            272.5         106.5      1.52        6520
0.46 / 0.65 / 0.65 / 2 x 0.6             275.1         113.5      1.48        6644
0.495 / 0.65 / 0.65 / 2 x 0.675          279.1         117.5      1.40        6762
0.42 / 0.65 / 0.65 / 2 x 0.6             280.1         123.5      1.42        6843
0.46 / 0.65 / 0.65 / 2 x 0.675           281.9         124.6      1.35        6890
=======================================  ============  =========  ==========  =====

The flip bench gave the worst delays below (ps, failures in brackets).

===============================  ============  ============  ============  ============
widths                           tt_027C_1v80  ss_125C_1v60  fs_n40C_1v60  sf_125C_1v60
===============================  ============  ============  ============  ============
0.42 / 0.65 / 0.65 / 2 x 0.675   454.2 (0)     675.4 (0)     601.3 (0)     500.7 (0)
0.495 / 0.65 / 0.65 / 2 x 0.6    449.8 (0)     668.2 (0)     600.2 (0)     485.5 (0)
0.46 / 0.65 / 0.65 / 2 x 0.6     447.3 (0)     663.9 (0)     596.1 (0)     486.0 (0)
0.495 / 0.65 / 0.65 / 2 x 0.675  457.1 (0)     679.2 (0)     608.1 (0)     494.9 (0)
0.42 / 0.65 / 0.65 / 2 x 0.6     446.3 (0)     663.4 (0)     592.9 (0)     490.2 (0)
0.46 / 0.65 / 0.65 / 2 x 0.675   454.9 (0)     675.3 (0)     604.2 (0)     495.9 (0)
===============================  ============  ============  ============  ============

The mismatch runs of 30 samples gave the failures and the worst delay below.

==============================  ============  ============
widths                          fs_n40C_1v60  sf_125C_1v60
==============================  ============  ============
0.42 / 0.65 / 0.65 / 2 x 0.675  0 / 668.2 ps  0 / 568.9 ps
==============================  ============  ============

The sizes below ran on their extracted layouts (delays in ps at the typical corner, flip delays in
ps with failures in brackets, and mismatch failures with the worst delay).

=======================================  =====  ============  =========  ==========  ============  ============  ============  ============  =====================  =====================
widths                                   area   slowest edge  rise-fall  slew ratio  tt_027C_1v80  ss_125C_1v60  fs_n40C_1v60  sf_125C_1v60  fs_n40C_1v60 mismatch  sf_125C_1v60 mismatch
=======================================  =====  ============  =========  ==========  ============  ============  ============  ============  =====================  =====================
0.42 / 0.65 / 0.65 / 2 x 0.675 (chosen)  20.02  376.3         198.7      1.25        554.4 (0)     831.0 (0)     718.2 (0)     629.2 (0)     0 / 794.9              0 / 677.9
=======================================  =====  ============  =========  ==========  ============  ============  ============  ============  =====================  =====================

The committed schematic holds the chosen point.

5 Hazards
=========

When one input of a cell rises while another falls, and the falling rails of the two pairs arrive
late, both pull-down networks conduct for a while and the output rail that should hold moves.
``benches/hazard.py`` (``make hazard``) switches the rising rails of every such pair of inputs
first and the falling rails a lag later, for every state of the other inputs in which the output
holds, on the extracted netlists of the committed sizes. These figures come from the run
make hazard on the extracted layouts of commit 1c6eec8.

The table below gives the peak excursion (V) of the held output rail that moves most, against the lag of the falling rails, at tt_027C_1v80 with 122.5 ps input transitions (20% to 80%) and 5 fF on each output rail. The 10% lag is where the peak passes 0.18 V.

======= ===== ===== ====== ==== ==== ====== ====== ====== ====== ====== ====== ============== =======
cell    rises falls others rail 0 ps 100 ps 200 ps 300 ps 400 ps 500 ps 520 ps 10% lag (ps)   settles
======= ===== ===== ====== ==== ==== ====== ====== ====== ====== ====== ====== ============== =======
and2_1  A     B     none   X    0.00 0.01   1.70   1.84   1.84   1.84   1.84   117            yes
and2_1  B     A     none   X    0.00 0.01   1.57   1.84   1.84   1.84   1.84   153            yes
ao21_1  A1    A2    B1=0   X    0.00 0.01   1.66   1.83   1.84   1.84   1.84   125            yes
ao21_1  A1    A2    B1=1   X    0.00 0.00   0.00   0.00   0.00   0.00   0.00   none up to 500 yes
ao21_1  A1    B1    A2=1   X_N  0.00 0.01   1.49   1.84   1.84   1.84   1.84   154            yes
ao21_1  A2    A1    B1=0   X    0.00 0.01   1.55   1.84   1.84   1.84   1.84   153            yes
ao21_1  A2    A1    B1=1   X    0.00 0.00   0.00   0.00   0.00   0.00   0.00   none up to 500 yes
ao21_1  A2    B1    A1=1   X_N  0.00 0.01   1.48   1.84   1.84   1.84   1.84   154            yes
ao21_1  B1    A1    A2=1   X_N  0.00 0.01   1.68   1.83   1.83   1.83   1.83   120            yes
ao21_1  B1    A2    A1=1   X_N  0.00 0.01   1.69   1.83   1.83   1.83   1.83   120            yes
xnor2_1 A     B     none   Y    0.00 0.61   1.83   1.83   1.83   1.83   1.83   65             yes
xnor2_1 B     A     none   Y    0.00 0.56   1.83   1.83   1.83   1.83   1.83   66             yes
======= ===== ===== ====== ==== ==== ====== ====== ====== ====== ====== ====== ============== =======

Cells past 0.18 V at a 520 ps lag: and2_1, ao21_1, xnor2_1. d2s_1 has no pair of inputs.

The earlier probe of ao21_1 (A1 rising, B1 falling, A2=1) is set beside the X_N peak (V) of this bench at each slew below.

============= ====== ====== ======
run           100 ps 200 ps 400 ps
============= ====== ====== ======
earlier probe 0.13   1.69   1.84
30 ps slew    0.66   1.83   1.84
50 ps slew    0.21   1.81   1.84
100 ps slew   0.01   1.71   1.84
122.5 ps slew 0.01   1.49   1.84
============= ====== ====== ======

Every case that glitches passes 10% of the supply at a lag of 155 ps or less, while the rails of
the routed block's critical path lag by up to 469 ps at tt_027C_1v80 and 575 ps at ss_125C_1v60
(section 3 of ``doc/block_report.rst``), so and2_1, ao21_1 and xnor2_1 all glitch in the block.
The registered outputs are still right, because every glitch settles inside the clock period.

.. chain results start

6 Chains of a cell driving its own kind
=======================================

In a DCVSL chain the rising rail of each input pair starts the next stage, and the falling rail only
releases the opposite network. A single-cell figure at the datasheet slew and load therefore ranks
output stages the wrong way. ``benches/chain.py`` (``make chain``) joins 6 stages of each dual-rail
cell, each driving the next through the input pair that the routed comparator's critical path uses,
with one more cell as the last stage's load. The other inputs hold a state that lets the path
through, and every such state is run. Both rails of the first stage's input switch together, as
straight ramps of 122.5 ps (20% to 80%). Each rail of each stage carries a routed net capacitance of
the comparator. The arrival is the later rail's 50% crossing less the first input's, and the skew is
the falling rail's 50% crossing less the rising rail's. These figures come from the runs ``make
chain JOBS=1`` and ``python3 benches/chain.py --variants --jobs 1 --search-jobs 1 --search-cores 7
--layout-commit HEAD``, both on this checkout's build of commit 6c0207a.

The d2s_1 cell has a single-rail output and cannot drive its own kind, so it has no chain.

The loads below are the total capacitances, wire and coupling, of the 138 nets that a dual-rail
Oprix output drives in ``build/block/dcvsl/results/sky130hd/oprix_cmp16/base/6_final.spef``, which
holds no pin capacitance (PIN_CAP NONE). The pin of the next stage is that of the real cell.

=======  ================  =========
load     capacitance (fF)  net
=======  ================  =========
median   1.838             -
largest  5.374             ``p15_8``
=======  ================  =========

The table below gives the later rail's arrival and the skew at the last stage (ps), for a rising and
a falling true rail at the first input, on the extracted netlists of the committed cells.

=======  =====  ==========  ============  =======  ==========  =========  ==========  =========
cell     input  others      corner        load     rise later  rise skew  fall later  fall skew
=======  =====  ==========  ============  =======  ==========  =========  ==========  =========
and2_1   A      B=1         tt_027C_1v80  median   913.1       215.8      884.8       182.8
and2_1   A      B=1         tt_027C_1v80  largest  1041.2      153.5      1021.6      138.6
ao21_1   B1     A1=0, A2=0  tt_027C_1v80  median   1148.0      457.1      873.6       240.3
ao21_1   B1     A1=0, A2=0  tt_027C_1v80  largest  1257.2      373.7      993.1       184.8
ao21_1   B1     A1=0, A2=1  tt_027C_1v80  median   1060.4      369.6      944.9       214.0
ao21_1   B1     A1=0, A2=1  tt_027C_1v80  largest  1174.6      293.1      1077.8      166.2
ao21_1   B1     A1=1, A2=0  tt_027C_1v80  median   1081.5      337.5      1049.0      318.4
ao21_1   B1     A1=1, A2=0  tt_027C_1v80  largest  1204.0      260.3      1168.4      254.1
xnor2_1  A      B=0         tt_027C_1v80  median   1176.6      412.9      1172.9      420.1
xnor2_1  A      B=0         tt_027C_1v80  largest  1294.9      344.4      1290.7      351.1
xnor2_1  A      B=1         tt_027C_1v80  median   1182.2      420.0      1170.7      416.7
xnor2_1  A      B=1         tt_027C_1v80  largest  1299.1      350.8      1287.7      347.5
and2_1   A      B=1         ss_125C_1v60  median   1446.6      286.1      1429.0      243.1
and2_1   A      B=1         ss_125C_1v60  largest  1674.0      226.4      1669.6      207.9
ao21_1   B1     A1=0, A2=0  ss_125C_1v60  median   1744.6      574.3      1325.2      311.9
ao21_1   B1     A1=0, A2=0  ss_125C_1v60  largest  1920.4      443.2      1523.0      252.1
ao21_1   B1     A1=0, A2=1  ss_125C_1v60  median   1621.7      452.0      1524.7      289.7
ao21_1   B1     A1=0, A2=1  ss_125C_1v60  largest  1823.2      352.2      1755.5      242.0
ao21_1   B1     A1=1, A2=0  ss_125C_1v60  median   1687.9      428.7      1638.7      404.3
ao21_1   B1     A1=1, A2=0  ss_125C_1v60  largest  1919.0      336.4      1846.7      324.1
xnor2_1  A      B=0         ss_125C_1v60  median   1824.1      526.5      1813.9      538.7
xnor2_1  A      B=0         ss_125C_1v60  largest  2024.8      431.1      2012.1      441.1
xnor2_1  A      B=1         ss_125C_1v60  median   1834.9      539.7      1815.4      538.5
xnor2_1  A      B=1         ss_125C_1v60  largest  2032.0      441.4      2012.0      439.8
=======  =====  ==========  ============  =======  ==========  =========  ==========  =========

Two output stages were drawn beside the committed one for and2_1 and ao21_1, from copies of the
cells' CDL with the changed widths. One has a single 0.675 um pfet finger on each output. The other
has two 0.65 um nfet fingers on each output, the pull-down of the kit's drive-2 inverter, because
the later rail is the falling one and one finger of the nMOS row holds no more than 0.65 um. The
committed stage was drawn again by the same code, so that all three compare alike. Each was drawn by
``layout/dcvsl.py`` (the committed column order for today's stage, the best of ``layout/search.py``
for the others, layout code of commit 6c0207a) and extracted by ``signoff extract`` with a
throw-away configuration.

The table below gives the later rail's arrival at the last stage (ps), the slower of the two input
edges and of the side states, with its skew (ps) in brackets. Widths are output nfet / output pfet,
in um, and the last column counts the points at which the stage arrives earlier than today's.

======  ====================  =====  ===================  ====================  ===================  ====================  =======
cell    output stage          sites  tt_027C_1v80 median  tt_027C_1v80 largest  ss_125C_1v60 median  ss_125C_1v60 largest  earlier
======  ====================  =====  ===================  ====================  ===================  ====================  =======
and2_1  0.65 / 2 x 0.675      12     913.1 (215.8)        1041.2 (153.5)        1446.6 (286.1)       1674.0 (226.4)        -
and2_1  0.65 / 1 x 0.675      10     902.4 (86.5)         1205.3 (62.7)         1504.0 (131.1)       1971.7 (109.3)        1 of 4
and2_1  2 x 0.65 / 2 x 0.675  11     927.3 (146.7)        1083.0 (116.9)        1529.8 (222.3)       1779.9 (190.7)        0 of 4
ao21_1  0.65 / 2 x 0.675      14     1148.0 (457.1)       1257.2 (373.7)        1744.6 (574.3)       1920.4 (443.2)        -
ao21_1  0.65 / 1 x 0.675      13     1033.9 (136.8)       1330.2 (105.2)        1717.1 (212.8)       2178.9 (174.3)        2 of 4
ao21_1  2 x 0.65 / 2 x 0.675  14     1137.7 (373.6)       1226.5 (269.8)        1759.6 (457.9)       1985.9 (281.2)        2 of 4
======  ====================  =====  ===================  ====================  ===================  ====================  =======

No drawn alternative arrives earlier than today's stage at every corner and load, so the cells keep
today's output stage.

The first stage of and2_1 at tt_027C_1v80 and the median load is the event that the Liberty
describes, since both rails of its input switch together. Its delays are set below beside those of
``lib/oprix_dcvsl__tt_027C_1v80.lib``, interpolated at the input slew measured at the pin and at the
load of the rail, which is the net capacitance and the charge into the next stage's pin over the
supply. They must agree within 5%, which a swapped edge (a difference of 47% or more here) or a
factor of two cannot.

=====  ======  ====  =========  =========  ==========  ============  ==============
input  output  edge  slew (ps)  load (fF)  chain (ps)  Liberty (ps)  difference (%)
=====  ======  ====  =========  =========  ==========  ============  ==============
rise   X       rise  122.5      3.076      142.6       145.3         -1.85
rise   X_N     fall  122.5      2.780      278.9       278.8         +0.02
fall   X       fall  122.5      3.076      268.2       267.9         +0.12
fall   X_N     rise  122.5      2.780      144.3       145.6         -0.86
=====  ======  ====  =========  =========  ==========  ============  ==============

.. chain results end
