# Oprix DCVSL cells for SKY130

Oprix is a library of differential cascode voltage switch logic (DCVSL) standard cells for the sky130A process. Every cell takes both rails of each input and drives both rails of its output, so inversion costs nothing. The cells sit on the kit's `unithd` site and abut `sky130_fd_sc_hd` cells, sharing their rails, taps and routing grid. The library will carry the single-cycle 16-bit magnitude comparator `oprix_cmp16`.

## 1 Cells

Each cell is a DCVSL core (two nMOS pull-down networks and two cross-coupled pMOS pull-ups) with a static inverter on each output rail. The output inverters match the kit's drive-1 cells: a 0.65 um nfet and a pfet of two 0.675 um fingers. The cells below are drawn and pass DRC, abutment, LVS, extraction, LEF and originality in `signoff run signoff/oprix.toml`.

| cell | function | sites | area (um2) |
|---|---|---|---|
| `oprix_dcvsl__and2_1` | X = A & B, X_N = !X | 12 | 15.01 |
| `oprix_dcvsl__ao21_1` | X = (A1 & A2) \| B1, X_N = !X | 14 | 17.52 |
| `oprix_dcvsl__xnor2_1` | Y = !(A ^ B), Y_N = !Y | 16 | 20.02 |
| `oprix_dcvsl__d2s_1` | X = A (single-rail output) | 7 | 8.76 |
| `oprix_dcvsl__saff_1` | Q = D, Q_N = !D at the rising edge of CLK | 28 | 35.03 |

The areas are those of the lvs check of `signoff run signoff/oprix.toml`. The xnor2 networks form a differential tree, whose feet on A and A_N serve both rails. saff_1 is a sense-amplifier flip-flop: a StrongARM stage precharged while CLK is low, two always-on nfets in series between the drains of its input pair, and a cross-coupled NAND latch that drives Q and Q_N. D is single-rail, and an inverter inside the cell makes its complement. The always-on path keeps the low node of the stage held for as long as CLK stays high, whatever D does. One always-on nfet as strong as the cross-coupled nfets let mismatch pick the wrong side in 7 or 8 of 30 schematic samples at fs_n40C_1v60 and sf_125C_1v60; two in series held every one of 90 samples at both corners. The cells are characterised at tt_027C_1v80 and ss_125C_1v60, their Liberty and Verilog models pass the logic, liberty and arcs checks, and the flip bench meets the contention rows at the four sign-off corners. Each cell has a datasheet in `doc/datasheets/`, and `doc/cells_vs_kit.rst` sets each cell beside the kit cells that give the same rails, for area, delay, energy and pin access. The Oprix cells are larger than the kit pairs, slower on falling outputs and use more energy per event. Every item that is not built or not met stands in `signoff/pending`.

## 2 Set-up

Two commands do all the set-up on a fresh machine, from the root of a clone:

```
make        # every view under build/: GDS, LEF, netlists, Liberty, Verilog, datasheets
make test   # pytest, the hvtp keep-out check, the Icarus runs, then signoff run on signoff/kit_cells.toml and signoff/oprix.toml
```

`make test` fails when sign-off ends in FAIL or ERROR. `make views` copies the built LEF, Liberty, Verilog, datasheets and kit comparison into `lef/`, `lib/`, `verilog/` and `doc/`, which are committed; CI never runs it, so a source change committed without its views fails sign-off's rebuilt check. `make` runs two jobs at once (`JOBS=N` sets the count). CI (`.ci/run`) installs the Python packages of `requirements.txt`, runs both commands, prints the component table of section 10 and prints `signoff/pending`.

## 3 Tools

The tools below must be on PATH, with `PDK_ROOT` naming the folder that holds `sky130A`.

| tool | use |
|---|---|
| Python 3.11 (`python3`) with the packages of `requirements.txt` | layout, characterisation, Liberty and tests |
| Magic 8.3 | LEF abstracts; DRC and extraction through `signoff` |
| Netgen 1.5, KLayout 0.30 | LVS and DRC through `signoff` |
| ngspice 45 | simulation through `signoff` |
| `signoff` | the project's sign-off |

`signoff` judges what the project builds. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, and no release is cut while that file holds a row.

## 4 Layout

`layout/rules.toml` is the one rule table. Each entry names the kit rule it encodes, and every entry is read by the drawing code. `layout/draw.py` holds the rule loader and the row template, `layout/place.py` the column placer, `layout/route.py` the router, and `layout/dcvsl.py` puts a cell together from its CDL. Device sizes are read from the CDL, so the schematic and the layout share them. A width or size is halved upwards onto the 5 nm grid, so a wire of an odd number of grid steps is drawn one step wider than its entry, and a changed entry gives either a drawn cell or an error that names it (`tests/test_rule_probe.py` lowers entries by one grid step).

The placer puts every nfet finger in the lower row and every pfet finger in the upper row, in diffusion strips whose neighbours share a net (Euler paths of each row's diffusion graph), and pairs the gates of the two rows into columns. Where both gates of a column carry one net, one poly runs the full height. Otherwise the poly is split in the gate contact band, and the pMOS finger must be narrow enough to sit above the nMOS gate contact. Column pitches follow from the rule table, so a change of a spacing entry moves the geometry.

The router joins the nets on li1 and poly, with gate contacts in the band as the vias between them. A poly bar above the pMOS row joins pMOS gates of one net. The cross-coupling of fn and cn cannot always be closed in li1 and poly at this density, so the router may use met1 at a high cost, and Magic writes those straps as obstructions in the LEF. `build(..., met1=False)`, or `"met1": False` in an order, offers the router no met1 but the rails. No cell drew as narrow that way: `layout/search.py --no-met1` found and2_1 at 18 sites against 12, ao21_1 at 21 against 14, d2s_1 at 10 against 7, and no routed xnor2_1 in 180 orders up to 25 sites, so every cell keeps its straps. Every signal pin holds a via landing of the kit's L1M1 via at x = 0.23 + 0.46 k um and y = 0.17 + 0.34 k um, kept clear of the cell's own met1. Shapes of one net that come closer than their spacing rule are joined, and the result is checked for width, spacing and area before it is written.

Each family in `cells/` has its CDL netlists and a `layout.py` that holds the column order of each cell, which the placer checks against the CDL before it draws. `python3 layout/search.py CDL` searches the orders of a cell, narrowest first, routes the most promising in parallel and prints the best order in the form that `layout.py` takes. `--no-met1` searches without met1, `--slack` widens every column pitch, and `--tries` bounds the orders routed.

Kit cells cover their pMOS row with hvtp up to the row edge. Oprix cells use standard-threshold pfets, so each draws a 0.38 um hvtp strip along its upper edge to keep hvtp.1 and hvtp.2 where rows of mixed cells meet. Its pMOS fingers hang from a line 0.18 um (hvtp.4) below the strip. The sign-off DRC deck does not check that keep-out, so `layout/hvtp_check.py` (`make hvtp-check`, part of `make test`) checks it on every cell, on every pair of cells side by side or across a shared rail, and beside kit cells, with the row height and site width of the rule table. `layout/access.py FILE.lef` counts the via landings of every signal pin and the met1 obstruction area of a LEF. It reads RECT, POLYGON, PATH and VIA shapes, the last from the via definitions of the same LEF or of the kit's technology LEF.

## 5 Characterisation

`char/characterise.py` characterises one cell at one corner on the netlist that `signoff extract` writes to `build/extracted/`, with the kit's combined models. Each cell and corner has its own folder under `build/char/` and runs two ngspice processes one after the other, each with one thread. Every input pair switches both rails together with a straight ramp, and one transient of each pair event (input pair, side state, edge, slew and load) gives all four timing groups of that pair. Tables are 7 by 7, from 0.01 to 1.5 ns and from 0.5 to 100 fF. Transients use trapezoidal integration with a tight step-error tolerance (trtol 0.25) and a maximum step of 10 ps, which grows to 40 ps at the 100 fF load. Each deck holds the corner's section of the kit's combined library as its `.param` and `.include` lines, which ngspice reads in under a second against about ten for the `.lib` line. The internal energy of an event is the supply energy less leakage and less the CV^2 of the rising output rail, split equally between the two output groups that name the same related pin. The single-rail d2s_1 has one output group, which carries the whole event. `char/write_liberty.py` writes `build/lib/oprix_dcvsl__CORNER.lib` through a jinja2 template and reads it back with liberty-parser, and `char/verilog.py` writes the models with specify delays from the ss_125C_1v60 tables at the smallest slew and load.

Each event starts from the state before it as its own input pair left that state 50 ns earlier. The first ngspice process switches the pair from the state after the event into the state before it and holds it for 50 ns, and every transient of the event starts from an operating point that holds the outputs and the inner nets at the levels where that run ended. A net that the state leaves floating keeps the level that the last edge gave it, and leakage brings it to the level of a DC operating point only over microseconds. Each foot of the xnor2 tree floats while its own A rail is low, so the B-fall delays of xnor2_1 depend on how long ago B changed. `python3 benches/history.py --corner ss_125C_1v60` gives 338.2 ps for B to Y falling 3 ns after B rose and 317.8 ps from the operating point (0.01 ns, 0.5 fF), and the table holds 328.6 ps. That bench is the spec row `liberty_after_change` of `signoff/oprix.toml`, which holds every B and B_N fall table of Y and Y_N to both events within 5% or 2 ps at the two Liberty corners.

The flip-flop is described in `[register.NAME]` tables of `char/library.toml` and characterised by `char/register.py`, which drives the register code of `char/kit_cells.py` (section 8) on the library's own 7 by 7 grid, with setup and hold on a 3 by 3 grid of clock and data slews (0.01, 0.5 and 1.5 ns).

Block energy must be taken from ngspice, never from Liberty, because a power tool that toggles both rails of an input counts each event twice.

## 6 Comparator block

`block/generate.py --bits N` writes the structural Verilog of the comparator `oprix_cmpN` for N a power of two from 4 to 64: input registers, a bitwise pre-encoder (xnor2 for P, and2 for G), radix-2 DOT levels of ao21 and and2, the decode of LT and EQ, the less-or-equal chain that gives GT, and output registers. Every operand bit is registered in saff_1, which gives both rails. Cells that are not built yet stand in as Boolean equivalents from one table: a kit `dfxbp_1` registers TC and gives both its rails in place of the kit `dfxtp_1` and s2d_1, and or2_1, xor2_1, decode_1 and the drive-2 cells are built from the cells that exist. `block/reference.py` computes the expected outputs, and `make icarus` runs every operand pair for N = 4 and 2108 seeded vectors for N = 16 in Icarus Verilog with the cells' models.

`make block` places and routes `oprix_cmp16` with OpenROAD-flow-scripts on sky130hd (`block/dcvsl.mk`, 40% core utilisation, a 4.0 ns clock, seed 1, pins on the top and bottom edges) into `build/block/dcvsl/`. The routed block is the `[routed]` block of `signoff/oprix.toml`, whose routed check runs DRC and LVS on it. `make synth-block` routes the same function from `rtl/oprix_cmp_reference.v`, synthesised by Yosys into the kit's cells, with the same settings.

`block/sta.py` times both routed blocks in OpenSTA with their routed parasitics at tt_027C_1v80 and ss_125C_1v60. The kit ships no Liberty at 27 C or 125 C, so its cells are timed from the committed `lib/kit_cells__CORNER.lib` (section 8). `block/extract.py` extracts each routed GDS with Magic, cells flattened, and `block/pathsim.py` simulates each STA critical path in ngspice with a sensitising vector found from the routed netlist. `block/report.py` writes `doc/block_report.rst` (`make report`), and `make study` adds the energy per comparison of 32 seeded random vectors, outside CI.

`tests/test_study.py` holds a hand calculation (C VDD^2 of the nets that rise) against ngspice for one clock cycle of the DCVSL block. The ngspice run takes about four minutes, so the test reads its values from `block/cycle_energy.json`, which `make cycle-record` (`python3 block/study.py --cycle-only`) writes. The record names its generator, its command and a sha256 digest of its sources (the cells, the layout code, the committed LEF and Liberty, the block's flow settings and the simulating code), and the test fails when they have changed since.

The report also gives the rail skew at each dual-rail stage of the DCVSL critical path: the time by which the falling rail of a pair crosses half the supply after the rising one. `block/rail_skew_before.json`, written by `block/pathsim.py --record`, holds the skew of the cells before the core resizing, and the report sets it beside the present run.

## 7 Core sizing and hazards

`benches/sizing.py` (`make sizing`, outside CI) sizes the core of each cell on its schematic. It sweeps the keeper pfets, the narrow nfets of the pull-down networks and the output pfet, scores each point by its slowest edge and its largest rise-fall difference at 122.5 ps and 7.07 fF at tt, times the area, and runs the best points through the flip bench at the four sign-off corners and through 30 mismatch samples (the kit's `_mm` models) at fs_n40C_1v60 and sf_125C_1v60. The sweep starts from the committed CDL. `make sizing-confirm` runs the committed sizes on the extracted layout, and `python3 benches/sizing.py --doc RUN --hazard build/bench/hazard.json --hazard-run RUN` writes `doc/sizing.rst`. Sign-off repeats the mismatch part in its `flip_fails_mismatch` row, 30 seeded samples at each of the two corners. A mismatch run sets its seed as the netlist's `.option seed`, as sign-off does. The sweeps behind `doc/sizing.rst` set only ngspice's `rndseed`, under which the draws of the `_mm` models did not repeat from run to run, so those mismatch results cannot be reproduced sample by sample.

`benches/chain.py` (`make chain`, outside CI, about two minutes on one core) judges an output stage the way the comparator uses it. It joins six stages of each dual-rail cell through the input pair of the routed block's critical path, with the median (1.84 fF) and the largest (5.37 fF) routed net of the block on each rail, at tt_027C_1v80 and ss_125C_1v60, and gives the later rail's arrival and the rail skew at every stage. `--variants` draws and extracts other output stages of and2_1 and ao21_1 and runs them too, and `--doc RUN` writes section 6 of `doc/sizing.rst`. Neither a single 0.675 um output pfet nor two 0.65 um output nfets arrived earlier at every corner and load, so the cells keep their stage.

`benches/hazard.py` (`make hazard`, outside CI) measures the glitch on an output rail that should hold when one input rises and another falls and the falling rails lag the rising ones by 0 to 500 ps. and2_1, ao21_1 and xnor2_1 each glitch past 10% of the supply at the lag of the routed block, and d2s_1 has one input pair and no such case (`doc/sizing.rst`).

## 8 Kit cells at the CI corners

The kit ships Liberty at tt_025C_1v80 and ss_100C_1v60, but the library is signed off at 27 C and 125 C. Every kit cell that the two routed blocks contain is therefore characterised here, on the netlist that `signoff extract signoff/kit_cells.toml CELL` writes for its layout (capacitance only, as the sign-off simulates it), at tt_027C_1v80, ss_125C_1v60 and tt_025C_1v80. The last corner is the kit's own, so that sign-off can hold the tables to the kit's.

`make kit-lib` runs `char/kit_cells.py` for each cell and corner, and `char/kit_liberty.py` writes `lib/kit_cells__CORNER.lib`. It runs outside CI, and the three files are committed. Each file's second line names a sha256 digest of the characteriser's sources, and `tests/test_kit_cells.py` fails when the sources have changed since, or when the blocks use a kit cell that `signoff/kit_cells.toml` does not list. The cell list and the corners stand in that file, which `make test` signs off with `signoff run signoff/kit_cells.toml` (kind `models`).

The function of each cell and its table grids come from the kit's tt_025C_1v80 Liberty. Each grid gains the middle of its last slew and load interval, where the tables bend most. A combinational arc is simulated in every state of the other inputs that lets the input through, with only the measured output loaded, and each table entry is the slowest state's delay with that state's transition. Its internal energy is the whole event's, less the CV^2 of a rising output. An input's own energy comes from edges that move no output, averaged over such states. Leakage is one operating point with every input state as its own copy of the cell, at gmin 1e-15.

The registers (dfxtp_1, dfxbp_1) store a level with a first clock pulse, and the measured clock edge comes once the outputs have settled under their load. Setup and hold are found by bisection, all 36 searches of a cell together in one ngspice run a step, as the offset of D's 50% from the clock's at which clock-to-output grows by 10% over its value far from the edge. The clock arcs' energy leaves out the clock pin's own, which is shared by the outputs. No minimum pulse width is given.

## 9 Flip bench

The flip bench checks that every output changes against its cross-coupled pull-up. From each held input state, every input pair whose change moves the output is switched once, in a window of its own, with a 0.5 ns input transition and 20 fF on each output rail. A flip passes when the output stood on the far side of half the supply before the edge and lies beyond 0.05 or 0.95 of the supply at the end of its window. An output that flips late or never adds one to `fails`, and the run still completes. `delay_max_ps` is the longest delay, input 50% to output 50%, of the outputs that flipped.

The flip-flop's deck clocks 0, then 1, then 0 into the cell, with the clock rising at each window's edge and falling, and D taking the next level, in the last two input ramps of the window. Each output must then cross its own latch, and the delay runs from the clock's 50%. A register's window is longer than a logic cell's by those two ramps.

Each cell has its own deck, `benches/flip/CELL.sp`, written by `python3 benches/flip.py` (`make flip-decks`). The deck's length is its number of windows times its window, so a cell adds only its own deck. A window holds the input edge at 0.2 ns, half the input ramp and twice the cell's slowest settle time, rounded up to 0.5 ns. The settle time runs from the input's 50% to the output's last crossing of 0.05 or 0.95 of the supply. `python3 benches/flip.py --settle` (`make flip-settle`, about a minute on eight cores) measures it in 10 ns windows at the four sign-off corners and the thirteen corners of the PVT grid, then in 30 mismatch samples (seeds 1 to 30, as sign-off draws them) at the slowest of those corners and at fs_n40C_1v60 and sf_125C_1v60. It writes `benches/flip_settle.json`, which names a sha256 digest of the cells' sources, and `tests/test_flip.py` fails when they have changed since. Every deck caps the time step at 20 ps, and `tests/test_flip.py` holds the delay of d2s_1 at tt to that of a 5 ps cap within 1 ps.

Sign-off runs the decks through one command bench, `flip` (`python3 benches/flip.py --signoff`), at every corner and mismatch sample. It runs each cell's deck on the netlist and models that sign-off gives, one after another on one thread, and prints the sum of `fails` and the longest `delay_max_ps`. The windows of the present record are given below. Before, one deck held every cell in 10 ns windows, 170 ns long, with a 5 ps step cap.

| cell | windows | slowest settle (ps) | where | window (ns) | deck (ns) |
|---|---|---|---|---|---|
| `oprix_dcvsl__and2_1` | 7 | 1075.9 | ss_125C_1v60, mismatch | 3 | 21 |
| `oprix_dcvsl__ao21_1` | 17 | 1145.0 | ss_125C_1v60, mismatch | 3 | 51 |
| `oprix_dcvsl__xnor2_1` | 14 | 1075.0 | ss_125C_1v60, mismatch | 3 | 42 |
| `oprix_dcvsl__d2s_1` | 3 | 765.4 | ss_n40C_1v60, mismatch | 2.5 | 7.5 |
| `oprix_dcvsl__saff_1` | 3 | 1230.7 | ss_125C_1v60, mismatch | 5 | 15 |

## 10 CI budget

`.ci/run` prints a table of its components, each split into a fixed part and a part that grows with the number of cells, and projects the total at eleven cells. `.ci/budget.py` makes it from the run itself: the step times of `.ci/run`, the times that `make test` prints, the check times in the report of `signoff run signoff/oprix.toml`, and the run times that the `flip` and `versus_kit` benches print in each of their runs. signoff runs its checks side by side, so the check times add up to more than its wall time, and each check's parts are scaled by the wall time over that sum. The spec check's time is shared between its two benches by their run times. Layout, characterisation, the hvtp check, the flip and kit comparison benches, arcs, logic and the per-cell drawn checks count per cell, and the rest is fixed.

The table below was printed by `.ci/run` on a clean clone of commit b55208b, with five cells, an empty HOME and two cores (`taskset -c 0,1`), which took 40.4 min in all. The four-cell column is the clean-clone run of commit 739d800, which took 24.2 min.

| component | four cells (s) | five cells (s) | fixed (s) | per cell (s) | budget (min) |
|---|---|---|---|---|---|
| install, GDS, LEF and extraction | 28 | 90 | 3 | 17.4 | 3 |
| characterisation and views | 120 | 397 | 0 | 79.4 | 14 |
| place and route, block extraction | 225 | 253 | 253 | 0 | 8 |
| STA and ngspice critical paths | 100 | 95 | 95 | 0 | 3 |
| pytest | 157 | 162 | 162 | 0 | 3 |
| Icarus runs and hvtp keep-out check | 5 | 6 | 2 | 0.8 | - |
| signoff run of kit_cells.toml | 253 | 259 | 259 | 0 | 8 |
| signoff run of the library (wall) | 559 | 1158 | 374 | 156.8 | 12 |
| of which flip and mismatch runs | 145 | 198 | 0 | 24.8 | - |
| of which kit comparison bench | 126 | 440 | 0 | 55.3 | - |
| of which arcs | 91 | 190 | 0 | 23.8 | - |
| of which logic | 84 | 161 | 0 | 20.3 | - |
| of which faults | 285 | 517 | 324 | 0 | - |
| of which routed block | 45 | 79 | 50 | 0 | - |
| of which drc, abutment, lvs, pex, lef, original, liberty, rebuilt | 107 | 260 | 0 | 32.6 | - |
| make corners | not built | not built | - | - | 5 |

The fixed part comes to 1150 s against the 1320 s (22 min) of the plan, and the part per cell to 254 s against 180 s, which must also hold each cell's runs of the PVT grid once `make corners` exists. At eleven cells the projection is 3948 s (65.8 min), above both the 55 min of the plan and the 60 min limit, so the plan must change before more cells are added (`brief:ci:per_cell` in `signoff/pending`). The split shares each per-cell part equally among the cells, but most of the growth is saff_1's own: its characterisation takes about 2.5 minutes a corner on a quiet core and over four in this run (settle runs, 196 clock-to-output runs and 13 steps of the setup and hold search), the kit comparison simulates saff_1 and dfxbp_1 at every sign-off corner, and its flip deck, retention runs and two faults that redraw it (57 s a drawing) come on top. The signoff parts of the table are scaled by 0.63 (1845 s of checks in 1158 s of wall time). Faults count as fixed, although the two faults in the rule table redraw every cell.
