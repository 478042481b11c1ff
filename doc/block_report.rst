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
DCVSL (Oprix cells)      152    2494.89          67    416   4817.1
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
dcvsl  tt_027C_1v80  in_b15 to out_gt                8      2.303       +1.597
dcvsl  ss_125C_1v60  in_b15 to out_gt                8      3.984       -0.233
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
dcvsl  tt_027C_1v80  1.908     1.275         -33.2           yes
dcvsl  ss_125C_1v60  3.183     1.980         -37.8           yes
synth  tt_027C_1v80  1.373     1.318         -4.0            no
synth  ss_125C_1v60  2.763     2.154         -22.1           no
=====  ============  ========  ============  ==============  ===========

3  Energy
=========

The energy per comparison is the supply energy of 32 seeded random comparisons in ngspice on the
extracted block at tt 1.80 V 27 C, divided by 32 (``make study``, run on the blocks of commit 3053f09).
Every output was checked against the reference model in the same run.

=======================  ==========================
Block                    Energy per comparison (pJ)
=======================  ==========================
DCVSL (Oprix cells)      7.001
synthesised (kit cells)  4.592
=======================  ==========================
