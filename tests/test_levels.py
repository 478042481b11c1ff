#==============================================================================
# test_levels.py : a swing limit on every output pin
#==============================================================================

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PIN = re.compile(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", re.M | re.S)


def outputs(text):
    return [name for name, body in PIN.findall(text) if re.search(r"DIRECTION OUTPUT", body)]


def test_reader_finds_outputs():
    text = "PIN A\n DIRECTION INPUT ;\nEND A\nPIN X\n DIRECTION OUTPUT ;\nEND X\n"
    assert outputs(text) == ["X"]


@pytest.mark.parametrize("lef", sorted((ROOT / "lef").glob("*.lef")), ids=lambda path: path.stem)
def test_every_output_has_levels(lef):
    levels = tomllib.loads((ROOT / "signoff" / "oprix.limits.toml").read_text())["library"]["levels"]
    found = outputs(lef.read_text())
    assert found, f"{lef.name} has no output pin"
    assert not [pin for pin in found if pin not in levels]
