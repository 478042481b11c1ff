======================
Design Review Findings
======================

These tables hold the design review findings for the oprix_dcvsl library
and its 16-bit comparator. The plan, *Oprix DCVSL Library and 16-bit Comparator:
Architecture*, was reviewed against the requirements before design work
began, and that review is recorded in *Design review of the architecture*.
Its findings R1 to R10 and M1 to M4 come first. The findings of the project
itself follow, from drawing the cells and building the blocks (P1 to P8) and from a second
review of the plan (S1 and S2). The review of the changed plan after the first
cells (D1 to D7) and the third round on the output stage, the cross-coupling
and the CI budget (F1 to F3) come last. Section numbers in the tables refer to
the architecture.

At present the library holds the four central cells, ``ao21_1``,
``and2_1``, ``xnor2_1`` and ``d2s_1``. Their layout is placed and routed by
the column placer and router of ``layout/`` from the rule table and the CDL,
their LEF is written by Magic, and they are characterised into Liberty and
Verilog at tt_027C_1v80 and ss_125C_1v60. ``signoff run signoff/oprix.toml``
runs every check on them and on the routed comparator, and the flip bench
meets its rows at the four sign-off corners. The synthesised block is routed
too, and both blocks' critical paths are timed in STA and simulated in
ngspice. The kit cells of both blocks are characterised outside CI and
signed off in CI. The PVT grid and the flip-flop are not built. A row whose covering test or run does not exist yet says "not
built yet" and names its row in the pending list.


1  Review of the plan
=====================

The figures of these findings come from ngspice probes of the schematic and2
of section 2.1, not of any layout. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 49-point sweep for every timing group needs about 22,000 transients
       at two corners (0.14 s each at tt and 0.25 s at ss with a 2 ps step).
       Characterisation would take about 54 min on two cores and CI about
       79 min against its 60 min budget.
     - serious
     - One transient per pair event writes all four timing groups, the
       maximum step is 2 ps, and the block energy study moves to
       ``make study`` (architecture sections 2.3, 5, 7.4 and 9.5). Built in
       ``char/characterise.py`` and ``block/study.py``.
     - ``.ci/run`` prints each step's time against the budget table, and
       ``make`` prints the characterisation time of each cell and corner.
       On the first two cells a cell and corner took 34 to 172 s on one
       core (196 transients for and2_1, 490 for ao21_1).
   * - R2
     - Specify delays taken from tt at the smallest slew and load fall below
       the ss_125C_1v60 table minimum (and2 A to X is 45.1 ps rising against
       75.9 ps, and 112.5 ps falling against 196.5 ps). The liberty check
       then fails at ss for every cell.
     - serious
     - Delays are taken from the slow corner's smallest table entry
       (``char/verilog.py``).
     - ``tests/test_models.py`` holds every specify delay inside the table
       range of each shipped corner, and the liberty check of ``signoff
       run`` covers both Liberty corners.
   * - R3
     - One pair event (A rising while A_N falls) is written to four arcs.
       With the whole event energy on each arc, pin A reads twice the 20 to
       24 fJ of one ngspice event, beyond the allowed factor of 1.35, and an
       arc whose output rail falls has no CV^2 taken off (88.7 fJ at 20 fF).
     - serious
     - One measurement per event, less leakage and the CV^2 of the rising
       rail, is split equally between the two output groups of the same
       related pin (``char/write_liberty.py``).
     - ``signoff run --only arcs`` was run on both cells and its energy items
       read: the sum of one output's rise and fall power for a related pin
       is half of what the supplies give for the two events, which sign-off
       accepts. ``tests/test_energy.py`` sums pin A's groups of and2_1 at one
       grid point and compares them with a separate ngspice deck of one
       event, within 10%.
   * - R4
     - The kit ships no Liberty at 27 C or 125 C. At ss_125C_1v60 OpenSTA
       cannot link ``dfxtp_1``, and the kit's ss_100C_1v60 file used in its
       place times kit cells 25 C too cool (dfxtp_1 clock to Q is about 6%
       fast at heavy load).
     - serious
     - The kit cells that either block uses are characterised at
       tt_027C_1v80, ss_125C_1v60 and tt_025C_1v80 by ``make kit-lib``
       (``char/kit_cells.py`` and ``char/kit_liberty.py``) into the
       committed ``lib/kit_cells__CORNER.lib``, and ``block/sta.py`` times
       the kit cells of both blocks from those files at the CI corners.
     - ``signoff run signoff/kit_cells.toml`` (run by ``make test``), whose
       arcs check simulates every table again and whose reference check
       holds the tt_025C_1v80 tables to the kit's own, and
       ``tests/test_kit_cells.py``, which fails when the characteriser's
       sources changed since the files were written.
   * - R5
     - While ``make`` wrote views straight into the committed folders, the
       rebuilt check compared each new file with itself. An nfet widened in
       the layout script and CDL without recharacterising would have passed.
     - serious
     - Every view is built under ``build/``, ``make views`` copies the LEF,
       Liberty, Verilog, datasheets and kit comparison into the committed
       folders, and a rebuilt entry pairs each with its twin.
     - The rebuilt check of ``signoff run signoff/oprix.toml``, and the
       fault ``and2_widened_views_stale``, which widens an nfet of and2_1
       in its schematic without renewing the views and must fail
       rebuilt.
   * - R6
     - With the cross-coupled pfet widened to 1.68 um, the core node stops
       at 1.37 V and the output does not flip. The flip bench's crossing
       measures then fail, and a failed measure voids the run, which
       signoff counts as a crash rather than a catch.
     - serious
     - Each flip is decided from the settled level at the end of its
       window, the crossing measures run only for outputs that flipped,
       and the fault is named ``spec:flip_fails``. A flip also needs the
       output on the other side of half the supply before the edge,
       because after a failed flip the output may already sit at its next
       level, where the crossing measure would fail.
     - The fault ``and2_keep_pfet_wide`` (four fingers of the fn pull-up of
       and2_1), and ``tests/test_flip.py``, which runs the bench on the
       widened schematic at fs 1.60 V -40 C and expects ``fails`` of at
       least 1 with exit status 0.
   * - R7
     - The temperature spread in the datasheet had no source. Between the
       two Liberty corners and2 X rise goes from 394 to 536 ps (+36%), while
       temperature alone at ss 1.60 V moves it by -2% (548 to 536 ps). A
       spread taken between the corners would be 10 to 20 times too large
       and of the wrong sign.
     - serious
     - A bench gives each cell's delay per edge at tt 1.80 V and ss 1.60 V,
       each at -40, 27 and 125 C (``benches/temperature.py``).
     - ``tests/test_datasheet.py`` holds the bench's tt 27 C value to the tt
       Liberty at the same slew and load, within 5%.
   * - R8
     - With only the four central cells, the block generator still emits
       s2d, xor2, or2 and decode. ORFS cannot find those masters, ``make``
       fails, and the routed block cannot be built first.
     - serious
     - Each missing cell is replaced by a Boolean stand-in until it exists,
       from one table in ``block/generate.py``.
     - ``block/testbench.py`` (``make icarus``), exhaustive for N = 4 and
       2108 seeded vectors for N = 16, and the routed check of ``signoff
       run``, which finds every row cell in the routed block.
   * - R9
     - ``make corners`` failed on every pending row with no grid miss under
       it, including ``brief:cell:oprix_dcvsl__or2_1``, so CI would fail on
       every change.
     - serious
     - Grid rows carry their own prefix (``corners:``), and the runner
       judges only those rows. In the plan (architecture section 8), not
       built yet.
     - Not built yet. Tests that an unlisted miss fails, that a listed row
       with no miss fails, that a foreign row is ignored, and that a missing
       or garbled pending file fails.
   * - R10
     - The locked levels left out LT and EQ of decode_1. An EQ that settles
       at 0.12 V (7.5% of 1.60 V) would pass signoff's default of 10%
       although 5% is specified.
     - serious
     - LT and EQ are in the locked levels, and the pending list holds a row
       under ``logic:levels`` until decode_1 exists (architecture sections
       6.2 and 9.4).
     - The logic check of ``signoff run``, and ``tests/test_levels.py``,
       which finds a levels entry for every output pin of every LEF.
   * - M1
     - A 1.68 um pfet does not fit in one finger of the 2.72 um row (the
       kit's largest pfet finger is 1.0 um). The flip fault as first
       written, and the drive-2 inverters, would break extraction.
     - minor
     - Wide devices are drawn as fingers and written with m in the CDL. The
       1.35 um output pfets are two fingers (m=2), and the placer gives every
       finger of any device a column of its own. The drive-2 cells are not
       built yet.
     - The lvs check of ``signoff run signoff/oprix.toml`` for the
       two-finger pfets, and the fault ``and2_keep_pfet_wide``, whose
       four-finger pull-up is drawn and extracted before the flip bench
       catches it. LVS of the drive-2 cells is not built yet.
   * - M2
     - The flip is hardest at ss 27 C and fs -40 C, not at sf 125 C. A
       series pfet of 1.14 um stops it at ss 27 C, against 1.56 um at
       sf 125 C.
     - minor
     - Stated in architecture section 6.1. The sign-off corner fs_n40C_1v60
       and ss at 27 C in the PVT grid carry the hardest cases. The PVT grid
       is not built yet.
     - The flip bench at the four sign-off corners (worst flip delay
       883.65 ps at ss_125C_1v60 in ``signoff sim``). The PVT grid is not
       built yet.
   * - M3
     - TC was not stated to be registered, and no test changed TC between
       vectors, so a mode change that slipped by one cycle would go unseen.
     - minor
     - TC is registered on the same edge as the operands (in a kit
       dfxbp_1 until s2d_1 exists, while the operands are in saff_1), and
       the vectors change TC.
     - ``block/testbench.py``: the N = 16 run changes TC between random
       vectors and toggles TC with the operands held at 0x8000 and
       0x7FFF.
   * - M4
     - The stated depth was wrong, because GT is eight cells from TC or
       bit 15. Also, 41 nets with a fanout above one are driven by s2d and
       xnor2, which have no drive-2 version.
     - minor
     - The depth is corrected and the drive-2 rule is limited to ao21 and
       and2 (``block/generate.py``; the drive-2 cells stand in as drive 1
       until they exist).
     - Not built yet. The block's STA report, which lists every stage of
       the critical path.


2  Findings from the cells and blocks
=====================================

Drawing the cells and building the two blocks gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Kit cells carry hvtp (78/44) over their full width from y = 1.25 um
       to the row edge at 2.72 um, and these cells had none. Where rows of
       mixed cells meet at a row edge, the hvtp shapes of the two rows touch
       over short lengths and break hvtp.1 (width 0.38 um) and hvtp.2
       (spacing 0.38 um), as the abutment check of sign-off showed.
     - serious
     - Each cell draws an hvtp strip 0.38 um tall along its upper row edge
       over its full width. The strip covers no diffusion, and the devices
       remain ``pfet_01v8``. The keep-out below it is D2. A strip drawn
       0.19 um either side of the row edge, as the n-well is, was tried and
       fails hvtp.1 in the drc check beside a kit cell whose hvtp stops at
       the row edge, so the strip stays inside the cell.
     - The abutment and drc checks of ``signoff run signoff/oprix.toml``.
   * - P2
     - The li1 of diffusion contacts near the rails, and near the gate
       contacts in the poly contact band, came closer than li.3 (0.17 um) in
       Magic's DRC.
     - minor
     - Diffusion contacts are placed at least li.3 from the rail li1 and
       from the li1 of the band.
     - The drc check of ``signoff run signoff/oprix.toml``.
   * - P3
     - The first cells were large, slow on falling outputs and costly in
       energy against the kit pairs (and2_1 with nand2_1, a21o_1 with
       a21oi_1, xnor2_1 with xor2_1, buf_1). Their input networks sat beside
       the core and left the pMOS row above them empty, and the complement
       rail falls only after the cross-coupled pull-up has flipped the core.
     - minor, open
     - The cells are now drawn by a column placer (D2, D5), which shares
       each column between an nMOS and a pMOS gate. The remaining ratios are
       those of ``doc/cells_vs_kit.rst``, and every area above its goal has
       a row in the pending list.
     - ``doc/cells_vs_kit.rst``, generated by ``benches/versus_kit.py`` and
       ``char/versus_kit_doc.py``, and the goals check of ``signoff run``.
   * - P4
     - The DCVSL block misses its 4.0 ns clock at ss_125C_1v60 in STA (slack
       -0.28 ns on the GT path, with the kit cells timed from ss_100C_1v60).
       The plan took 4.0 ns to be long enough for both blocks at that corner.
       The flow times at tt only, so it never sees the miss.
     - serious, open
     - No fix yet. The pending list holds the miss.
     - ``block/sta.py`` and the block report.
   * - P5
     - With the synthesised block's small die, the router could not separate
       I/O pins on met3 at the right edge from the power grid, and detailed
       routing ran 21 iterations (about 9 minutes) and ended with two met3
       spacing violations.
     - minor
     - Both flows place their pins on the top and bottom edges only, with
       the same setting, so the blocks still share their flow settings.
     - The routed check of ``signoff run`` for the DCVSL block, and the flow
       log of the synthesised block.
   * - P6
     - On the DCVSL block's critical path, ngspice on the extracted layout
       is 31% (tt) and 40% (ss) faster than STA, while the synthesised
       block's path agrees within 4% to 22%. Inside a block the two rails of
       a signal do not switch together, while characterisation switches them
       together, and STA takes the later of the two rails at every stage.
       The cause is not confirmed.
     - minor, open
     - No fix yet.
     - ``block/pathsim.py`` and the block report.
   * - P7
     - The energy of one comparison cycle of the DCVSL block, summed as
       C VDD^2 over the nets that the gate-level evaluator sees rising
       (0.80 pJ), is 6.4 times below ngspice on the extracted block
       (5.16 pJ). The sum leaves out the cells' internal nodes, device
       capacitance and short-circuit current, and the synthesised block
       shows the same gap.
     - minor, open
     - No fix yet. The test stays as a listed miss in the pending list.
     - ``tests/test_study.py``.
   * - P8
     - xnor2_1 B-fall tables from the operating point were 6% fast 3 ns
       after a change, as a floating tree foot keeps its last level.
     - minor
     - Each event enters its state through its pair's edge 50 ns before.
     - Row ``liberty_after_change``.


3  Second review of the plan
============================

A second review of the plan, raised as an issue, gave the findings below.
The issue assigns them no severity, so the grades here are the project's.
Both have a row in the pending list, which keeps a release from being cut
until they are built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The library has no sequential cell, and the work is ordered as
       central cells, routed block, then sequential cells with Liberty arcs.
       A release could be cut with no flip-flop and no levels for Q and Q_N.
     - serious
     - A dual-rail flip-flop with setup, hold and clock-to-output arcs is
       added to the plan after the central cells, and Q and Q_N must have
       levels. Not built yet.
     - Not built yet.
   * - S2
     - Nothing compares the area, delay and energy of each cell with those
       of its kit counterpart in the same bench.
     - minor
     - A generated comparison names the kit pair of each cell and measures
       both in one ngspice run (``benches/versus_kit.py``).
     - The comparison document, and ``tests/test_versus_kit.py``.


4  Review of the changed plan
=============================

After the first cells, the plan was changed and reviewed again against the
requirements and the changed plan. Its findings are recorded in section 3 of
*Design review of the architecture*, and the project's account of them is
below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A clocked device between the sources of the sense-amplifier
       flip-flop's input pair does nothing, since they share the tail. With
       no static path an evaluated node can lose its state while the clock
       stays high, at ff 125 C after about 170 ns, which neither the
       logic check's short vectors nor the hot sign-off corners show.
     - serious
     - An always-on path between the drains of the input pair, and a
       retention bench (1 us with the clock high, D changed after the edge)
       run with the supply at 1.95 V at the 125 C corners (architecture
       section 2.4). The path is two nfets in series, because a single one
       as strong as the cross-coupled nfets let mismatch pick the wrong side
       in 7 or 8 of 30 schematic samples at fs_n40C_1v60 and sf_125C_1v60.
     - The spec row ``retention`` of ``signoff/oprix.toml``
       (``benches/retention.sp``, every process corner at 125 C and 1.95 V),
       and the fault ``saff_always_on_removed``, which fails it at
       fs 125 C. ``tests/test_retention.py`` runs the bench on the schematic
       at ff 125 C, which sign-off has no corner for, with and without the
       path. The flip bench's mismatch row holds the sense decision.
   * - D2
     - A 0.38 um hvtp strip with a 0.36 um keep-out leaves pfet fingers of
       0.495 um at most, so a drive-1 output pfet needs three fingers, and
       nothing in sign-off bounds the keep-out, because its DRC deck checks
       only hvtp.1 and hvtp.2.
     - serious
     - The keep-out is the kit's hvtp.4, 0.18 um, as the entry
       ``pgate_hvtp_space`` of the rule table, and the pMOS fingers hang
       from it, so they reach 0.675 um. The project checks the keep-out
       itself on every cell alone, on every pair of cells side by side and
       across shared rails, and beside kit cells.
     - ``layout/hvtp_check.py`` (``make hvtp-check``, run by ``make test``),
       ``tests/test_hvtp.py``, and the fault ``hvtp_keepout_below_rule``,
       which lowers the entry to 0.16 um and must fail the check.
   * - D3
     - Characterising the kit cells of both blocks in CI (about 90 cell and
       corner runs, 12 to 50 min on two cores) would break the 60 min budget.
     - serious
     - ``make kit-lib`` outside CI, committed Liberty with the hash of its
       characteriser in the header, and ``signoff/kit_cells.toml`` to sign
       the files off in CI (architecture section 5.2).
     - ``signoff run signoff/kit_cells.toml`` in CI, and the staleness test
       of ``tests/test_kit_cells.py``. ``.ci/run`` prints its time.
   * - D4
     - With the Python code installed as a package, a fault planted in
       sign-off's copy of the project would run the original code, so a
       rule-table fault would rebuild clean cells.
     - serious
     - One package folder at the project root, run as ``python3 -m``, with
       nothing installed (architecture section 10). Until it lands, every
       tool runs from the project's own files, so a planted fault runs.
     - Not built yet, listed as ``brief:code:package``. The faults check of
       ``signoff run`` builds each fault in its copy today.
   * - D5
     - A pin rule on the met1 x grid (0.17 + 0.34 k um) cannot hold, because
       a cell placed one site over moves it by 0.12 um.
     - minor
     - Every signal pin holds at least one landing of the kit's L1M1 via at
       x = 0.23 + 0.46 k um and y = 0.17 + 0.34 k um, which the router
       of ``layout/`` takes as a terminal of every pin.
     - ``layout/access.py`` with ``tests/test_access.py``, whose test of the
       committed LEF requires a landing on every signal pin, and the pin
       access table of ``doc/cells_vs_kit.rst``.
   * - D6
     - The flip-flop's output latch with both inputs high settles at
       Q = Q_N = 0.86 V, so its power-up state is undefined.
     - minor
     - A ``start`` value for one latch node (architecture section 2.4).
     - ``start = {Q_N = "vdd"}`` in ``signoff/oprix.toml``, from which the
       logic check of ``signoff run`` starts, and the fault
       ``saff_latch_uncoupled``, which must fail that check.
   * - D7
     - A sense-amplifier flip-flop may not be drawable without met1.
     - minor
     - met1 with an obstruction is allowed in saff_1 only. The
       combinational cells need met1 too: the cross-coupling of fn and cn
       and the outputs cannot all be joined in li1 and poly at this density,
       so the router closes what they cannot with short met1 straps, which
       the LEF lists as obstructions.
     - The lef check of ``signoff run``, and the met1 obstruction column of
       the pin access table in ``doc/cells_vs_kit.rst``. saff_1 is drawn
       with 2.33 um2 of met1 obstruction. The met1 left in the combinational
       cells is listed as ``brief:layout:met1``.


5  Third round: output stage, cross-coupling and CI budget
==========================================================

After the column placer and the core sizing, three changes to the plan were
reviewed: an output inverter with one pfet finger, gate contacts beside the
gates with no met1, and a smaller CI budget per cell. Two were withdrawn. The
findings are recorded in section 4 of *Design review of the architecture*,
and the project's account of them is below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - In a chain of DCVSL stages the rising rail of each input pair starts
       the next stage, so a weaker output pull-up slows every later stage.
       Schematic chains of six and2_1 stages put the later rail at 715 ps at
       tt with two 0.675 um pfet fingers and at 825 ps or more with one,
       while a single-cell figure at 7.07 fF ranks the one-finger stage
       first.
     - serious
     - The output stage keeps its 0.65 um nfet and two 0.675 um pfet
       fingers, and an output width changes only where a chain at the
       routed loads shows a gain (architecture section 2.1).
     - ``make chain`` (``benches/chain.py``, ``tests/test_chain.py``) runs
       six stages of each dual-rail cell at the median and largest routed
       net of the comparator, at tt_027C_1v80 and ss_125C_1v60, and
       section 6 of ``doc/sizing.rst`` gives its figures. Drawn and
       extracted, the one-finger stage arrives later at the largest load at
       both corners (and2_1 by 16% to 18%, ao21_1 by 6% to 13%) but earlier
       at the median load for ao21_1 (114 ps at tt, 28 ps at ss) and for
       and2_1 at tt (11 ps). No alternative is earlier at every point, so
       the cells keep their stage, and F1 holds on the layout at the
       largest load only.
   * - F2
     - With one flip deck for every cell, the deck's length followed the
       cell with the most 10 ns windows, and ``tran 5p`` capped its step.
       decode_1 alone would have added about 30 minutes to CI.
     - serious
     - One flip deck per cell under the one ``flip`` bench, each window the
       input edge, half the ramp and twice the cell's slowest settle time
       under mismatch, a 20 ps step cap, committed records for the long
       runs that tests read, and a CI table of fixed and per-cell parts
       (architecture section 9.5).
     - ``tests/test_flip.py`` (every window exceeds the recorded settle
       time by the margin, an output that settles after its window fails,
       the settle record is current), ``tests/test_study.py`` (the
       one-cycle record is current), and the component table that
       ``.ci/run`` prints through ``.ci/budget.py``
       (``tests/test_budget.py``), with its clean-clone figures in section
       10 of the README.
   * - F3
     - The gate contact band holds one row of poly pads 0.48 um apart, and
       the li1 track above the pMOS row is cut by every VPWR strap, so the
       cross-coupling of fn and cn cannot always close in li1 and poly. A
       met1-free and2_1 routed at 14 sites against 12 with met1.
     - serious
     - The cross-coupling of a combinational cell may use met1 where a
       met1-free drawing is wider, as an obstruction that leaves every
       pin's access point free. The area goals stay as goals (architecture
       sections 2.2 and 3.3).
     - ``layout/search.py --no-met1`` with the drawing option ``met1`` of
       ``layout/dcvsl.py`` (``tests/test_met1.py``). Its narrowest
       met1-free drawings were and2_1 at 18 sites against 12, ao21_1 at 21
       against 14 and d2s_1 at 10 against 7, and no met1-free xnor2_1
       routed in 180 orders up to 25 sites against 16. The searches were
       bounded by a count of orders, and they found no met1-free and2_1 at
       the review's 14 sites. Every cell keeps met1, listed as
       ``brief:layout:met1``, and the lef check, the routed block and
       ``tests/test_access.py`` cover the obstructions and pin access.
