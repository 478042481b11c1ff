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
DCVSL (Oprix cells)      152    2857.74          72    447   5641.7
synthesised (kit cells)  149    1654.09          31    247   2829.0
=======================  =====  ===============  ====  ====  ===============

2  Critical path
================

OpenSTA times each routed block with the parasitics of its routed layout (``block/sta.py``). The kit
ships no Liberty at 27 C or 125 C, so its cells are timed from ``lib/kit_cells__CORNER.lib``, which
``make kit-lib`` characterises on their extracted layouts at the same corners as the Oprix cells.
The delay runs from the launching register's clock pin to the endpoint's D pin.

=====  ============  ==============================  =====  ==========  ==========
Block  Corner        Path                            Cells  Delay (ns)  Slack (ns)
=====  ============  ==============================  =====  ==========  ==========
dcvsl  tt_027C_1v80  in_tc to out_gt                 8      2.240       +1.648
dcvsl  ss_125C_1v60  in_tc to out_gt                 8      3.679       +0.124
synth  tt_027C_1v80  a[3]$_DFF_P_ to OUT[0]$_DFF_P_  8      1.805       +2.124
synth  ss_125C_1v60  a[3]$_DFF_P_ to OUT[0]$_DFF_P_  8      2.874       +0.988
=====  ============  ==============================  =====  ==========  ==========

The same paths are simulated in ngspice on each block's layout, extracted by Magic with the cells
flattened and capacitance only (``block/pathsim.py``). The launching register is switched with a
vector that makes every net of the path switch, found by evaluating the routed netlist for seeded
random states of the other registers. A launching saff_1 is simulated itself. Its clock pin is
driven with an edge of the STA slew, its stored value is set by an initial condition and its D pin is
held at the new value, so that its delay runs from the clock pin as in STA. A launching kit register
is not simulated. Its output rails are driven as ideal sources with the STA slew, and its delay runs
from that output. The rails of every other register are ideal sources. STA does not evaluate the
logic, so its worst path can join edges that no vector gives together. Where it does, the vector
whose edges agree with STA's at the most nets is simulated, and OpenSTA times the same pins again
through the simulated edges. The table gives the pin that each delay runs from, both STA figures
from that pin, ngspice compared with the second, and the count of path nets whose edge is STA's.

=====  ============  ==============  ==============  =========================  ============  ==============  ===================
Block  Corner        From            STA worst (ns)  STA, simulated edges (ns)  ngspice (ns)  Difference (%)  Nets on STA's edges
=====  ============  ==============  ==============  =========================  ============  ==============  ===================
dcvsl  tt_027C_1v80  in_tc/Q_N       1.815           1.815                      1.245         -31.4           16 of 16
dcvsl  ss_125C_1v60  in_tc/Q_N       2.991           2.991                      1.921         -35.8           16 of 16
synth  tt_027C_1v80  a[3]$_DFF_P_/Q  1.459           1.459                      1.484         +1.7            16 of 16
synth  ss_125C_1v60  a[3]$_DFF_P_/Q  2.303           2.303                      2.356         +2.3            16 of 16
=====  ============  ==============  ==============  =========================  ============  ==============  ===================

3  Rail skew
============

Every signal of the DCVSL block is a pair of rails, and in a chain the falling rail of a pair arrives
later than the rising one. The ngspice run of section 2 also probes both rails of each stage's output
pair and takes each rail's last 50% crossing. A rail's delay runs from the pin that the path of section
2 starts at, and the skew is the falling rail's crossing less the rising rail's, so it is positive when
the falling rail is late. The clock pin of a launching saff_1 is a single rail, the rails of a launching
kit register are ideal sources, and d2s_1 and kit cells drive a single rail, so their rows give no
skew. The rails of a launching saff_1 are simulated and have a skew.

The table gives the rails of every stage of the DCVSL (Oprix cells) path in the present run (commit
0aa542b), and the skew that the record of commit 78699dd gives for the same output at the
same corner.

============  =====  ===========  =================  ================  =================  =============  ================
Corner        Stage  Cell         Output pair        Rising rail (ns)  Falling rail (ns)  Skew (ps)      Skew before (ps)
============  =====  ===========  =================  ================  =================  =============  ================
tt_027C_1v80  0      kit dfxbp_1  in_tc Q_N          0.000             none               ideal sources  not on the path
tt_027C_1v80  1      xnor2_1      flip_b15 Y, Y_N    0.111             0.255              +144.0         +215.3
tt_027C_1v80  2      and2_1       pre_g15 X, X_N     0.251             0.407              +155.5         +220.6
tt_027C_1v80  3      ao21_1       dot_g15_14 X, X_N  0.369             0.592              +222.8         +280.6
tt_027C_1v80  4      ao21_1       dot_g15_12 X, X_N  0.490             0.790              +299.6         +353.0
tt_027C_1v80  5      ao21_1       dot_g15_8 X, X_N   0.617             0.982              +365.4         +429.9
tt_027C_1v80  6      ao21_1       top_le X, X_N      0.744             1.141              +396.2         +460.3
tt_027C_1v80  7      d2s_1        d2s_gt X           none              1.245              single rail    single rail
ss_125C_1v60  0      kit dfxbp_1  in_tc Q_N          0.000             none               ideal sources  not on the path
ss_125C_1v60  1      xnor2_1      flip_b15 Y, Y_N    0.175             0.403              +227.4         +356.5
ss_125C_1v60  2      and2_1       pre_g15 X, X_N     0.407             0.655              +247.9         +340.1
ss_125C_1v60  3      ao21_1       dot_g15_14 X, X_N  0.613             0.953              +339.4         +403.0
ss_125C_1v60  4      ao21_1       dot_g15_12 X, X_N  0.823             1.256              +433.1         +484.3
ss_125C_1v60  5      ao21_1       dot_g15_8 X, X_N   1.042             1.539              +496.9         +570.5
ss_125C_1v60  6      ao21_1       top_le X, X_N      1.265             1.774              +509.3         +610.3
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

The energy per comparison comes from ``make study``, which is run outside CI and has not been run
for this report (commit 0aa542b).
