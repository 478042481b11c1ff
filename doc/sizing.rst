..
   sizing.rst : written by benches/sizing.py --doc from the sweep records; do not edit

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
