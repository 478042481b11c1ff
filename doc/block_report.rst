.. block_report.rst : written by block/report.py from the flow, STA, ngspice and study results

=========================
oprix_cmp16 block report
=========================

The 16-bit comparator is built twice: from the Oprix DCVSL cells by ``block/generate.py``, and from the
kit's cells by Yosys from ``rtl/oprix_cmp_reference.v``. Both are placed and routed by
OpenROAD-flow-scripts on sky130hd with 40% core utilisation, seed 1 and a 4.0 ns clock (``make block``
and ``make synth-block``). No result is required to favour either block, and the figures are given as
measured.

1  Area
=======

The table gives the cells of each routed block, counted from its final netlist and DEF with the areas
of their LEF views, and the core area that the flow set.

=======================  =====  ===============  ====  ====  ===============
Block                    Cells  Cell area (um2)  Taps  Fill  Core area (um2)
=======================  =====  ===============  ====  ====  ===============
DCVSL (Oprix cells)      152    2497.40          67    419   4817.1
synthesised (kit cells)  149    1654.09          31    247   2829.0
=======================  =====  ===============  ====  ====  ===============

2  Critical path
================

OpenSTA times each routed block with the parasitics of its routed layout (``block/sta.py``). The kit
ships no Liberty at 27 C or 125 C, and its cells are not characterised there yet, so kit cells are
timed from its tt_025C_1v80 and ss_100C_1v60 files while the Oprix cells use their own corners. The
delay runs from the launching register's clock pin to the endpoint's D pin.

=====  ============  ==============================  =====  ==========  ==========
Block  Corner        Path                            Cells  Delay (ns)  Slack (ns)
=====  ============  ==============================  =====  ==========  ==========
dcvsl  tt_027C_1v80  in_a15 to out_gt                8      2.264       +1.644
dcvsl  ss_125C_1v60  in_a15 to out_gt                8      3.917       -0.155
synth  tt_027C_1v80  a[3]$_DFF_P_ to OUT[0]$_DFF_P_  8      1.716       +2.235
synth  ss_125C_1v60  a[3]$_DFF_P_ to OUT[0]$_DFF_P_  8      3.460       +0.420
=====  ============  ==============================  =====  ==========  ==========

The same paths are simulated in ngspice on each block's layout, extracted by Magic with the cells
flattened and capacitance only (``block/pathsim.py``). The launching register's output is driven with
a vector that makes every net of the path switch, found by evaluating the routed netlist. Where no
vector gives the edges that STA chose, the simulation's own edges are used and the table says so. The
table compares the delay from that output to the endpoint's D pin with the same segment in STA.

=====  ============  ========  ============  ==============  ===========
Block  Corner        STA (ns)  ngspice (ns)  Difference (%)  STA's edges
=====  ============  ========  ============  ==============  ===========
dcvsl  tt_027C_1v80  1.883     1.277         -32.2           yes
dcvsl  ss_125C_1v60  3.132     1.921         -38.7           yes
synth  tt_027C_1v80  1.373     1.318         -4.0            no
synth  ss_125C_1v60  2.763     2.154         -22.1           no
=====  ============  ========  ============  ==============  ===========

3  Rail skew
============

Every signal of the DCVSL block is a pair of rails, and in a chain the falling rail of a pair arrives
later than the rising one. The ngspice run of section 2 also probes both rails of each stage's output
pair and takes each rail's last 50% crossing. A rail's delay runs from the launching register's output,
and the skew is the falling rail's crossing less the rising rail's, so it is positive when the falling
rail is late. The launching register's rails are ideal sources, and d2s_1 and kit cells drive a single
rail, so their rows give no skew.

The table gives the rails of every stage of the DCVSL (Oprix cells) path in the present run (commit
5a6d2bd), and the skew that the record of commit 78699dd gives for the same output at the
same corner.

============  =====  ===========  =================  ================  =================  =============  ================
Corner        Stage  Cell         Output pair        Rising rail (ns)  Falling rail (ns)  Skew (ps)      Skew before (ps)
============  =====  ===========  =================  ================  =================  =============  ================
tt_027C_1v80  0      kit dfxbp_1  in_a15 Q_N         0.000             none               ideal sources  not on the path
tt_027C_1v80  1      xnor2_1      flip_a15 Y, Y_N    0.130             0.346              +216.2         not on the path
tt_027C_1v80  2      and2_1       pre_g15 X, X_N     0.241             0.466              +225.6         +220.6
tt_027C_1v80  3      ao21_1       dot_g15_14 X, X_N  0.350             0.645              +295.2         +280.6
tt_027C_1v80  4      ao21_1       dot_g15_12 X, X_N  0.463             0.822              +359.7         +353.0
tt_027C_1v80  5      ao21_1       dot_g15_8 X, X_N   0.593             1.014              +421.5         +429.9
tt_027C_1v80  6      ao21_1       top_le X, X_N      0.712             1.180              +468.6         +460.3
tt_027C_1v80  7      d2s_1        d2s_gt X           none              1.277              single rail    single rail
ss_125C_1v60  0      kit dfxbp_1  in_a15 Q_N         none              0.000              ideal sources  not on the path
ss_125C_1v60  1      xnor2_1      flip_a15 Y, Y_N    0.220             0.593              +372.4         not on the path
ss_125C_1v60  2      and2_1       pre_g15 X, X_N     0.414             0.771              +357.1         +340.1
ss_125C_1v60  3      ao21_1       dot_g15_14 X, X_N  0.601             1.040              +439.1         +403.0
ss_125C_1v60  4      ao21_1       dot_g15_12 X, X_N  0.790             1.304              +514.4         +484.3
ss_125C_1v60  5      ao21_1       dot_g15_8 X, X_N   1.001             1.562              +561.3         +570.5
ss_125C_1v60  6      ao21_1       top_le X, X_N      1.207             1.782              +575.0         +610.3
ss_125C_1v60  7      d2s_1        d2s_gt X           none              1.921              single rail    single rail
============  =====  ===========  =================  ================  =================  =============  ================

The record ``block/rail_skew_before.json``, made before the cores were resized, holds the table below.
It was written by a run that started at 2026-12-20 12:45 UTC on commit 78699dd, whose cells
were last changed in commit ee8f2d5, with the command::

   python3 block/pathsim.py --jobs 2 --record block/rail_skew_before.json

============  =====  ===========  =================  ================  =================  =============
Corner        Stage  Cell         Output pair        Rising rail (ns)  Falling rail (ns)  Skew (ps)
============  =====  ===========  =================  ================  =================  =============
tt_027C_1v80  0      kit dfxbp_1  in_b15 Q_N         0.000             none               ideal sources
tt_027C_1v80  1      xnor2_1      flip_b15 Y, Y_N    0.135             0.350              +215.3
tt_027C_1v80  2      and2_1       pre_g15 X, X_N     0.254             0.474              +220.6
tt_027C_1v80  3      ao21_1       dot_g15_14 X, X_N  0.364             0.645              +280.6
tt_027C_1v80  4      ao21_1       dot_g15_12 X, X_N  0.471             0.824              +353.0
tt_027C_1v80  5      ao21_1       dot_g15_8 X, X_N   0.592             1.022              +429.9
tt_027C_1v80  6      ao21_1       top_le X, X_N      0.711             1.171              +460.3
tt_027C_1v80  7      d2s_1        d2s_gt X           none              1.275              single rail
ss_125C_1v60  0      kit dfxbp_1  in_b15 Q_N         none              0.000              ideal sources
ss_125C_1v60  1      xnor2_1      flip_b15 Y, Y_N    0.217             0.574              +356.5
ss_125C_1v60  2      and2_1       pre_g15 X, X_N     0.423             0.763              +340.1
ss_125C_1v60  3      ao21_1       dot_g15_14 X, X_N  0.619             1.022              +403.0
ss_125C_1v60  4      ao21_1       dot_g15_12 X, X_N  0.807             1.292              +484.3
ss_125C_1v60  5      ao21_1       dot_g15_8 X, X_N   1.014             1.585              +570.5
ss_125C_1v60  6      ao21_1       top_le X, X_N      1.220             1.831              +610.3
ss_125C_1v60  7      d2s_1        d2s_gt X           none              1.980              single rail
============  =====  ===========  =================  ================  =================  =============

The synthesised (kit cells) path has no dual-rail stage, so it has no rail skew table.

4  Energy
=========

The energy per comparison is the supply energy of 32 seeded random comparisons in ngspice on the
extracted block at tt 1.80 V 27 C, divided by 32 (``make study``, run on the blocks of commit 5a6d2bd).
Every output was checked against the reference model in the same run.

=======================  ==========================
Block                    Energy per comparison (pJ)
=======================  ==========================
DCVSL (Oprix cells)      7.039
synthesised (kit cells)  4.592
=======================  ==========================
