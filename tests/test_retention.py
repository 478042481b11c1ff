#==============================================================================
# test_retention.py : saff_1 retention bench on the schematic
#==============================================================================

import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "layout"))
from characterise import Corner, run_ngspice
from flip import corner_header

SAFF = "oprix_dcvsl__saff_1"
DECK = ROOT / "benches" / "retention.sp"
FF_HOT = Corner("ff_125C_1v95", "ff", 1.95, 125.0)
FS_HOT = Corner("fs_125C_1v95", "fs", 1.95, 125.0)
FIGURES = re.compile(r"^(fails|margin_v) = (\S+)$", re.M)


def retention(tmp_path, corner, keeper=True):
    cdl = (ROOT / "cells" / "saff" / f"{SAFF}.cdl").read_text()
    if not keeper:
        cdl, count = re.subn(r"^XNK\d .*\n", "", cdl, flags=re.M)
        assert count == 2
    title, body = DECK.read_text().split("\n", 1)
    text = "\n".join([title, *corner_header(corner), ".include cell.cdl", body])
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "cell.cdl").write_text(cdl)
    log = run_ngspice(text, tmp_path)
    found = {name: float(value) for name, value in FIGURES.findall(log)}
    assert set(found) == {"fails", "margin_v"}, log[-2000:]
    return found


# The plan found the lost state at ff 125 C, which sign-off has no corner for
def test_flip_flop_holds_for_a_microsecond_at_ff_hot(tmp_path):
    found = retention(tmp_path, FF_HOT)
    assert found["fails"] == 0
    assert found["margin_v"] > 0


@pytest.mark.parametrize("corner", [FF_HOT, FS_HOT], ids=lambda corner: corner.process)
def test_flip_flop_without_the_always_on_device_loses_its_state(corner, tmp_path):
    assert retention(tmp_path, corner, keeper=False)["fails"] >= 1


def test_row_runs_at_the_highest_supply_and_hottest_corner():
    config = tomllib.loads((ROOT / "signoff" / "oprix.toml").read_text())
    row = next(entry for entry in config["spec"] if entry["name"] == "retention")
    assert row["figure"] == "retention.fails" and row["max"] == 0
    assert row["at"] == {"vdd": 1.95, "temp": 125}
    bench = next(entry for entry in config["bench"] if entry["name"] == "retention")
    assert bench["deck"] == "benches/retention.sp"
