# Oprix DCVSL cells for SKY130

Oprix is a library of differential cascode voltage switch logic (DCVSL) standard cells for the sky130A process. Every cell takes both rails of each input and drives both rails of its output, so inversion costs nothing. The cells sit on the kit's `unithd` site and abut `sky130_fd_sc_hd` cells, sharing their rails, taps and routing grid. The library will carry the single-cycle 16-bit magnitude comparator `oprix_cmp16`.

## 1 Cells

Each cell is a DCVSL core (two nMOS pull-down networks and two cross-coupled pMOS pull-ups) with a static inverter on each output rail. The cells below are drawn and pass DRC, abutment, LVS, extraction, LEF and originality in `signoff run signoff/oprix.toml`.

| cell | function | sites | area (um2) |
|---|---|---|---|
| `oprix_dcvsl__and2_1` | X = A & B, X_N = !X | 15 | 18.77 |
| `oprix_dcvsl__ao21_1` | X = (A1 & A2) \| B1, X_N = !X | 18 | 22.52 |
| `oprix_dcvsl__xnor2_1` | Y = !(A ^ B), Y_N = !Y | 20 | 25.02 |
| `oprix_dcvsl__d2s_1` | X = A (single-rail output) | 11 | 13.76 |

The areas are those of the lvs check of `signoff run signoff/oprix.toml`. For comparison, the kit's `and2_1` with `nand2_1` takes 10.01 um2 and `a21o_1` with `a21oi_1` takes 12.51 um2. The cells are characterised at tt_027C_1v80 and ss_125C_1v60, their Liberty and Verilog models pass the logic, liberty and arcs checks, and the flip bench meets the contention rows at the four sign-off corners. Each cell has a datasheet in `doc/datasheets/`, and `doc/cells_vs_kit.rst` sets each cell beside its kit pair; the Oprix cells are larger, slower on falling outputs and use more energy per event than the kit pairs. Every item that is not built or not met stands in `signoff/pending`.

## 2 Set-up

Two commands do all the set-up on a fresh machine, from the root of a clone:

```
make        # every view under build/: GDS, LEF, netlists, Liberty, Verilog, datasheets
make test   # pytest, then signoff run signoff/oprix.toml
```

`make test` fails when sign-off ends in FAIL or ERROR. `make views` copies the built LEF, Liberty, Verilog, datasheets and kit comparison into `lef/`, `lib/`, `verilog/` and `doc/`, which are committed; CI never runs it, so a source change committed without its views fails sign-off's rebuilt check. `make` runs two jobs at once (`JOBS=N` sets the count). CI (`.ci/run`) installs the Python packages of `requirements.txt`, runs both commands, prints each step's time against its budget and prints `signoff/pending`.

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

`layout/rules.toml` is the one rule table. Each entry names the kit rule it encodes. `layout/draw.py` holds the drawing primitives (klayout.db, no PCells), and `layout/dcvsl.py` draws the core and the input networks. Each family in `cells/` has its CDL netlists and a short `layout.py` that orders its input devices. Device sizes are read from the CDL, so the schematic and the layout share them.

Kit cells cover their pMOS row with hvtp up to the row edge. Oprix cells use standard-threshold pfets, so each draws a 0.38 um hvtp strip along its upper edge to keep hvtp.1 and hvtp.2 where rows of mixed cells meet, and its pMOS fingers stay 0.36 um below the strip.

## 5 Characterisation

`char/characterise.py` characterises one cell at one corner on the netlist that `signoff extract` writes to `build/extracted/`, with the kit's combined models. Each cell and corner is one ngspice process with one thread and its own folder under `build/char/`. Every input pair switches both rails together with a straight ramp, and one transient of each pair event (input pair, side state, edge, slew and load) gives all four timing groups of that pair. Tables are 7 by 7, from 0.01 to 1.5 ns and from 0.5 to 100 fF, with a maximum step of 2 ps. The internal energy of an event is the supply energy less leakage and less the CV^2 of the rising output rail, split equally between the two output groups that name the same related pin. `char/write_liberty.py` writes `build/lib/oprix_dcvsl__CORNER.lib` through a jinja2 template and reads it back with liberty-parser, and `char/verilog.py` writes the models with specify delays from the ss_125C_1v60 tables at the smallest slew and load.

Block energy must be taken from ngspice, never from Liberty, because a power tool that toggles both rails of an input counts each event twice.

## 6 Comparator block

`block/generate.py --bits N` writes the structural Verilog of the comparator `oprix_cmpN` for N a power of two from 4 to 64: input registers, a bitwise pre-encoder (xnor2 for P, and2 for G), radix-2 DOT levels of ao21 and and2, the decode of LT and EQ, the less-or-equal chain that gives GT, and output registers. Cells that are not built yet stand in as Boolean equivalents from one table: kit `dfxbp_1` registers give both rails of each input in place of s2d_1, and or2_1, xor2_1, decode_1 and the drive-2 cells are built from the cells that exist. `block/reference.py` computes the expected outputs, and `make icarus` runs every operand pair for N = 4 and 2108 seeded vectors for N = 16 in Icarus Verilog with the cells' models.

`make block` places and routes `oprix_cmp16` with OpenROAD-flow-scripts on sky130hd (`block/dcvsl.mk`, 40% core utilisation, a 4.0 ns clock, seed 1, pins on the top and bottom edges) into `build/block/dcvsl/`. The routed block is the `[routed]` block of `signoff/oprix.toml`, whose routed check runs DRC and LVS on it. `make synth-block` routes the same function from `rtl/oprix_cmp_reference.v`, synthesised by Yosys into the kit's cells, with the same settings.

`block/sta.py` times both routed blocks in OpenSTA with their routed parasitics at tt_027C_1v80 and ss_125C_1v60. The kit ships no Liberty at 27 C or 125 C, so kit cells are timed from its tt_025C_1v80 and ss_100C_1v60 files until they are characterised. `block/extract.py` extracts each routed GDS with Magic, cells flattened, and `block/pathsim.py` simulates each STA critical path in ngspice with a sensitising vector found from the routed netlist. `block/report.py` writes `doc/block_report.rst` (`make report`), and `make study` adds the energy per comparison of 32 seeded random vectors, outside CI.
