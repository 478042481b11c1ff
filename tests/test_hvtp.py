#==============================================================================
# test_hvtp.py : hvtp.4 keep-out check on small layouts
#==============================================================================

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "hvtp_check.py"
TABLE = tomllib.loads((ROOT / "layout" / "rules.toml").read_text())["layer"]
LAYER = {name: tuple(entry["gds"]) for name, entry in TABLE.items()}

#------------------------------------------------------------------------------
# Template in nm
#------------------------------------------------------------------------------

WIDTH     = 2760
HEIGHT    = 2720
STRIP     = (2340, 2720)
STRADDLE  = (2530, 2910)
PDIFF     = 1485
GATE      = 150
FAR       = 1905    # pfet gate top 0.435 um below the inner strip

KIT_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"]
KIT_WIDTH = 1380


def below(distance):
    """Top of a pfet gate that distance under the inner strip."""
    return STRIP[0] - distance


#------------------------------------------------------------------------------
# Layouts
#------------------------------------------------------------------------------

def write_cell(folder, name, pfets=(), nfets=(), strip=STRIP, hvtp=(), boundary=(0, 0, WIDTH, HEIGHT), top=None,
               upside_down=False):
    """A row cell whose gates are given as (left, top) in nm, pfets from y 1.485 and nfets from y 0.235."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top or name)
    turn = db.Trans(0, True, 0, HEIGHT) if upside_down else db.Trans()

    def box(layer, *corners):
        cell.shapes(layout.layer(*LAYER[layer])).insert(db.Box(*corners).transformed(turn))

    box("nwell", -190, 1305, WIDTH + 190, 2910)
    box("psdm", 0, 1355, WIDTH, 2910)
    box("nsdm", 0, -190, WIDTH, 1015)
    if boundary:
        box("boundary", *boundary)
    if strip:
        box("hvtp", 0, strip[0], WIDTH, strip[1])
    for corners in hvtp:
        box("hvtp", *corners)
    for bottom, gates in ((PDIFF, pfets), (235, nfets)):
        for left, upper in gates:
            box("diff", left - 100, bottom, left + GATE + 100, upper)
            box("poly", left, bottom - 130, left + GATE, upper + 130)

    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def write_kit(folder, names=KIT_CELLS):
    """Cells shaped as the kit's: hvtp from 1.25 to 2.72 um across the standard-cell area."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name in names:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*LAYER["standardc"])).insert(db.Box(0, 0, KIT_WIDTH, HEIGHT))
        cell.shapes(layout.layer(*LAYER["hvtp"])).insert(db.Box(0, 1250, KIT_WIDTH, HEIGHT))
    path = folder / "kit.gds"
    layout.write(str(path))
    return path


def run(*args, env=None, script=CHECK):
    return subprocess.run([sys.executable, str(script), *map(str, args)], capture_output=True, text=True,
                          env=env if env is not None else dict(os.environ))


def check(folder, *cells):
    return run("--gds", folder, "--kit", write_kit(folder), *cells)


def reported(result):
    return [line for line in result.stdout.splitlines() if line.startswith("  ")]


def family(result, title):
    return next(line for line in result.stdout.splitlines() if line.startswith(title))


def clean(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert "violated" not in result.stdout
    assert "hvtp.4 keep-out held" in result.stdout


def violated(result):
    assert result.returncode == 1, result.stdout + result.stderr
    assert "hvtp.4 keep-out violated" in result.stdout


def refused(result, message):
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.startswith("hvtp_check: ")
    assert message in result.stderr


#------------------------------------------------------------------------------
# Keep-out under the strip
#------------------------------------------------------------------------------

def test_gate_at_keepout_passes(tmp_path):
    write_cell(tmp_path, "edge", pfets=[(900, below(180))])
    clean(check(tmp_path, "edge"))


def test_gate_inside_keepout_fails(tmp_path):
    write_cell(tmp_path, "near", pfets=[(900, below(175))])
    result = check(tmp_path, "near")
    violated(result)
    assert reported(result) == ["  near: pfet gate of near at (0.975, 1.825) um in the cell is 0.175 um from hvtp"]


@pytest.mark.parametrize("top, hvtp", [(2400, []), (FAR, [(600, 1400, 1400, 2000)])])
def test_gate_under_hvtp_fails(tmp_path, top, hvtp):
    write_cell(tmp_path, "under", pfets=[(900, top)], hvtp=hvtp)
    result = check(tmp_path, "under")
    violated(result)
    assert any("under hvtp" in line for line in reported(result))


def test_straddling_strip(tmp_path):
    write_cell(tmp_path, "high", pfets=[(900, STRADDLE[0] - 180)], strip=STRADDLE)
    write_cell(tmp_path, "low", pfets=[(900, STRADDLE[0] - 175)], strip=STRADDLE)
    clean(check(tmp_path, "high"))

    # The strip of a flipped cell above lies over the same gate, which is reported once
    result = check(tmp_path, "low")
    violated(result)
    assert reported(result) == ["  low: pfet gate of low at (0.975, 1.920) um in the cell is 0.175 um from hvtp"]


@pytest.mark.parametrize("order", [[(600, below(200)), (1400, below(175))], [(600, below(175)), (1400, below(200))]])
def test_nearest_gate_of_two(tmp_path, order):
    write_cell(tmp_path, "pair", pfets=order)
    result = check(tmp_path, "pair")
    violated(result)
    left = next(left for left, upper in order if upper == below(175))
    assert reported(result) == [f"  pair: pfet gate of pair at ({(left + GATE / 2) / 1000:.3f}, 1.825) um in the cell is 0.175 um from hvtp"]


@pytest.mark.parametrize("strip, block", [(175, 178), (178, 175)])
def test_nearest_of_two_hvtp_edges(tmp_path, strip, block):
    write_cell(tmp_path, "corner", pfets=[(900, below(strip))], hvtp=[(1050 + block, PDIFF, 1500 + block, 1900)])
    result = check(tmp_path, "corner")
    violated(result)
    assert [line.split(" is ")[-1] for line in reported(result)] == ["0.175 um from hvtp"]


@pytest.mark.parametrize("names", [["edge", "near"], ["near", "edge"]])
def test_failing_cell_found_in_either_order(tmp_path, names):
    write_cell(tmp_path, "edge", pfets=[(900, below(180))])
    write_cell(tmp_path, "near", pfets=[(900, below(175))])
    result = check(tmp_path, *names)
    violated(result)
    assert "  near: pfet gate of near" in result.stdout
    assert "pfet gate of edge" not in result.stdout


def test_nfet_beside_hvtp_not_flagged(tmp_path):
    write_cell(tmp_path, "nfet", pfets=[(900, FAR)], nfets=[(900, 885)], hvtp=[(600, 700, 1400, 1100)])
    clean(check(tmp_path, "nfet"))


#------------------------------------------------------------------------------
# Neighbours
#------------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("distance", [180, 175])
def test_kit_neighbour(tmp_path, side, distance):
    left = distance if side == "left" else WIDTH - distance - GATE
    write_cell(tmp_path, "side", pfets=[(left, FAR)])
    result = check(tmp_path, "side")
    if distance == 180:
        clean(result)
        return
    violated(result)
    beside = "sky130_fd_sc_hd__inv_1 R0 | side R0" if side == "left" else "side R0 | sky130_fd_sc_hd__inv_1 R0"
    assert any(line.startswith(f"  {beside}: ") and line.endswith("is 0.175 um from hvtp") for line in reported(result))
    assert family(result, "cells alone").endswith("clean")


@pytest.mark.parametrize("names", [["side", "block"], ["block", "side"]])
def test_flipped_row_neighbours(tmp_path, names):
    # Only a mirrored neighbour brings the block beside the gate
    write_cell(tmp_path, "side", pfets=[(175, FAR)])
    write_cell(tmp_path, "block", pfets=[(1400, FAR)], hvtp=[(0, 1250, 380, HEIGHT)])
    result = check(tmp_path, *names)
    violated(result)
    assert family(result, "cells alone").endswith("clean")
    crowded = {line.split(":")[0].strip() for line in reported(result) if "pfet gate of side" in line}
    assert {"side MY | block R0", "block MY | side R0"} <= crowded
    assert not any(name.startswith(("side R0 | block", "block R0 | side")) for name in crowded)


@pytest.mark.parametrize("names", [["bare", "tall"], ["tall", "bare"]])
def test_strip_of_row_above(tmp_path, names):
    # No strip of its own, so only a neighbour's hvtp comes near the gate
    write_cell(tmp_path, "bare", pfets=[(900, 2600)], strip=None)
    write_cell(tmp_path, "tall", pfets=[(900, FAR)], strip=STRADDLE)
    result = check(tmp_path, *names)
    violated(result)
    assert family(result, "cells alone").endswith("clean")
    assert not family(result, "shared rails").endswith("clean")
    assert not family(result, "kit above").endswith("clean")
    assert "  bare R0 under tall MX at x = 0.00: pfet gate of bare" in result.stdout


@pytest.mark.parametrize("names", [["bare", "tall"], ["tall", "bare"]])
def test_strip_of_row_below(tmp_path, names):
    # Upside-down cells put the gate and the strip at the VGND rail
    write_cell(tmp_path, "bare", pfets=[(900, 2600)], strip=None, upside_down=True)
    write_cell(tmp_path, "tall", pfets=[(900, FAR)], strip=STRADDLE, upside_down=True)
    result = check(tmp_path, *names)
    violated(result)
    assert family(result, "kit above").endswith("clean")
    assert "  bare R0 over tall MX at x = 0.00: pfet gate of bare" in result.stdout


def test_kit_cells_read(tmp_path):
    write_cell(tmp_path, "edge", pfets=[(180, FAR)])
    write_cell(tmp_path, "near", pfets=[(175, FAR)])
    clean(run("--gds", tmp_path, "edge"))

    result = run("--gds", tmp_path, "near")
    violated(result)
    for name in KIT_CELLS:
        assert f"  {name} R0 | near R0: pfet gate of near" in result.stdout


def test_default_cells_from_signoff(tmp_path):
    names = tomllib.loads((ROOT / "signoff" / "oprix.toml").read_text())["library"]["cells"]
    for name in names:
        write_cell(tmp_path, name, pfets=[(900, FAR)])
    result = check(tmp_path)
    clean(result)
    assert family(result, "cells alone").split()[2] == str(len(names))


#------------------------------------------------------------------------------
# Inputs that must be refused
#------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    refused(check(tmp_path, "absent"), "absent.gds: no such GDS")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "garbled.gds").write_text("not a stream file\n")
    refused(check(tmp_path, "garbled"), "not readable")


def test_gds_without_top_cell_fails(tmp_path):
    write_cell(tmp_path, "orphan", pfets=[(900, FAR)], top="other")
    refused(check(tmp_path, "orphan"), "no top cell orphan")


def test_cell_without_boundary_fails(tmp_path):
    write_cell(tmp_path, "open", pfets=[(900, FAR)], boundary=None)
    refused(check(tmp_path, "open"), "open has no prBoundary")


def test_boundary_off_row_fails(tmp_path):
    write_cell(tmp_path, "short", pfets=[(900, FAR)], boundary=(0, 0, WIDTH, 2500))
    refused(check(tmp_path, "short"), "not one 2.72 um row")


def test_cell_without_pfet_fails(tmp_path):
    write_cell(tmp_path, "nmos", nfets=[(900, 885)])
    refused(check(tmp_path, "nmos"), "nmos has no pfet gate")


def test_unset_pdk_root_fails(tmp_path):
    write_cell(tmp_path, "edge", pfets=[(900, FAR)])
    environment = dict(os.environ)
    environment.pop("PDK_ROOT", None)
    refused(run("--gds", tmp_path, "edge", env=environment), "PDK_ROOT is not set")


def test_kit_without_gds_fails(tmp_path):
    write_cell(tmp_path, "edge", pfets=[(900, FAR)])
    environment = dict(os.environ, PDK_ROOT=str(tmp_path))
    refused(run("--gds", tmp_path, "edge", env=environment), "is missing from the kit")


def test_wrong_kit_name_fails(tmp_path):
    write_cell(tmp_path, "edge", pfets=[(900, FAR)])
    environment = dict(os.environ, PDK="nokit")
    refused(run("--gds", tmp_path, "edge", env=environment), "'nokit' is not supported")


def test_kit_without_cell_fails(tmp_path):
    write_cell(tmp_path, "edge", pfets=[(900, FAR)])
    kit = write_kit(tmp_path, KIT_CELLS[:2])
    refused(run("--gds", tmp_path, "--kit", kit, "edge"), "no cell sky130_fd_sc_hd__tapvpwrvgnd_1")


def test_missing_kit_file_fails(tmp_path):
    write_cell(tmp_path, "edge", pfets=[(900, FAR)])
    refused(run("--gds", tmp_path, "--kit", tmp_path / "none.gds", "edge"), "none.gds: no such GDS")


def test_layer_table_without_hvtp_fails(tmp_path):
    layout = tmp_path / "layout"
    layout.mkdir()
    for name in ("hvtp_check.py", "kit.py", "draw.py"):
        shutil.copy(ROOT / "layout" / name, layout)
    lines = (ROOT / "layout" / "rules.toml").read_text().splitlines()
    (layout / "rules.toml").write_text("\n".join(line for line in lines if not line.startswith("hvtp ")) + "\n")
    write_cell(tmp_path, "edge", pfets=[(900, FAR)])
    refused(run("--gds", tmp_path, "--kit", write_kit(tmp_path), "edge", script=layout / "hvtp_check.py"), "layer.hvtp")


#------------------------------------------------------------------------------
# Row height and site width from the rule table
#------------------------------------------------------------------------------

def rule_table(folder, **values):
    """A copy of layout/rules.toml with some template values changed, or left out where None."""
    lines, found = [], set()
    for line in (ROOT / "layout" / "rules.toml").read_text().splitlines():
        name = line.split("=")[0].strip()
        if name in values:
            found.add(name)
            if values[name] is None:
                continue
            line = re.sub(r"value = [-0-9.]+", f"value = {values[name]}", line)
        lines.append(line)
    assert found == set(values), f"{sorted(set(values) - found)} not in layout/rules.toml"
    path = folder / "rules.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("site, rails, above", [(None, 104, 120), ("0.69", 72, 84)])
def test_site_width_sets_the_offsets(tmp_path, site, rails, above):
    # A 2.76 um cell over itself and over the 1.38 um kit cells, in two flips below and two above
    write_cell(tmp_path, "edge", pfets=[(900, below(180))])
    options = [] if site is None else ["--rules", rule_table(tmp_path, site_width=site)]
    result = check(tmp_path, *options, "edge")
    clean(result)
    assert family(result, "shared rails").split()[2] == str(rails)
    assert family(result, "kit above").split()[2] == str(above)


@pytest.mark.parametrize("site, message", [
    ("0.5",  "edge is 2.76 um wide, not a whole number of 0.5 um sites"),
    ("0.92", "sky130_fd_sc_hd__inv_1 is 1.38 um wide, not a whole number of 0.92 um sites"),
])
def test_site_width_off_the_cell_fails(tmp_path, site, message):
    write_cell(tmp_path, "edge", pfets=[(900, below(180))])
    refused(check(tmp_path, "--rules", rule_table(tmp_path, site_width=site), "edge"), message)


def test_row_height_from_the_table(tmp_path):
    write_cell(tmp_path, "edge", pfets=[(900, below(180))])
    write_cell(tmp_path, "tall", pfets=[(900, below(180))], boundary=(0, 0, WIDTH, 2750))
    table = rule_table(tmp_path, row_height="2.75")
    refused(check(tmp_path, "--rules", table, "edge"), "not one 2.75 um row")
    clean(check(tmp_path, "--rules", table, "tall"))
    refused(check(tmp_path, "tall"), "not one 2.72 um row")


@pytest.mark.parametrize("values, message", [
    ({"site_width": None}, "entry template.site_width is missing"),
    ({"row_height": None}, "entry template.row_height is missing"),
    ({"site_width": "0.0"}, "must be above zero"),
])
def test_broken_template_fails(tmp_path, values, message):
    write_cell(tmp_path, "edge", pfets=[(900, below(180))])
    refused(check(tmp_path, "--rules", rule_table(tmp_path, **values), "edge"), message)


def test_missing_rule_table_fails(tmp_path):
    write_cell(tmp_path, "edge", pfets=[(900, below(180))])
    refused(check(tmp_path, "--rules", tmp_path / "none.toml", "edge"), "none.toml: no such rule table")
