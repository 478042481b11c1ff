#==============================================================================
# test_lef.py : cell size from a LEF abstract
#==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
from lef import LefError, cell_size, macro_size

TEXT = "MACRO cell_a\n  SIZE 2.300 BY 2.720 ;\nEND cell_a\nMACRO cell_b\n  SIZE 0.460 BY 2.720 ;\nEND cell_b\n"


def test_each_macro_has_its_own_size():
    assert macro_size(TEXT, "cell_b", "case") == (0.46, 2.72)
    assert macro_size(TEXT, "cell_a", "case") == (2.3, 2.72)


def test_committed_and2_is_whole_sites_one_row_high():
    width, height = cell_size(ROOT / "lef" / "oprix_dcvsl__and2_1.lef", "oprix_dcvsl__and2_1")
    assert round(width / 0.46) * 0.46 == pytest.approx(width) and height == 2.72


@pytest.mark.parametrize("text, message", [
    (TEXT, "no MACRO cell_c"),
    ("MACRO cell_c\nEND cell_c\n", "no SIZE line"),
    ("MACRO cell_c\n  SIZE 2.3x BY 2.720 ;\nEND cell_c\n", "cannot read the size"),
])
def test_unreadable_size_fails(text, message):
    with pytest.raises(LefError, match=message):
        macro_size(text, "cell_c", "case")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LefError, match="no LEF of cell_c"):
        cell_size(tmp_path / "cell_c.lef", "cell_c")


# Magic takes each pin's direction from the schematic's PININFO line
@pytest.mark.parametrize("cdl", sorted(ROOT.glob("cells/*/oprix_dcvsl__*.cdl")), ids=lambda path: path.stem)
def test_committed_pin_directions_follow_the_schematic(cdl):
    import re
    info = next(line for line in cdl.read_text().splitlines() if line.startswith("*.PININFO"))
    wanted = {pin: "OUTPUT" if kind == "O" else "INPUT" for pin, kind in (item.split(":") for item in info.split()[1:])}
    text = (ROOT / "lef" / f"{cdl.stem}.lef").read_text()
    found = dict(re.findall(r"^\s*PIN (\S+)\s*\n\s*DIRECTION (\w+) ;", text, re.M))
    signals = {pin: kind for pin, kind in wanted.items() if pin not in ("VPWR", "VGND", "VPB", "VNB")}
    assert {pin: found.get(pin) for pin in signals} == signals
    assert "OUTPUT" in signals.values()
