#==============================================================================
# test_block.py : comparator generator, reference and Icarus run
#==============================================================================

import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))
import testbench
from generate import BlockError, netlist
from reference import brute_force, compare

GENERATE = ROOT / "block" / "generate.py"
PATCH    = ROOT / "tests" / "faults" / "generator_swaps_gp.patch"
INSTANCE = re.compile(r"^  (\w+) +(\w+) +\((.*)\);$", re.M)
PIN      = re.compile(r"\.(\w+)\(([^()]*)\)")
WIRE     = re.compile(r"^  wire (.*);$", re.M)
PORTS    = re.compile(r"^module (\w+) \(([\w, ]+)", re.M)
SUBCKT   = re.compile(r"^\.SUBCKT (\w+) (.*)$", re.M | re.I)
SUPPLIES = {"VGND", "VNB", "VPB", "VPWR"}

# Hand count for 16 bits. saff_1: 16 A and 16 B. dfxbp_1: the s2d stand-in
# of TC. xnor2_1: 16 bit propagates and the two sign-flip xor2 stand-ins.
# and2_1: 16 bit generates, 8 + 4 + 2 group propagates, the EQ half of decode
# and the or2 stand-in of LE for bit 0. ao21_1: 8 + 4 + 2 group generates,
# the LT half of decode, LE at levels 1 to 3 and over the two top groups.
# d2s_1: LT, EQ and GT.
CMP16_CELLS = {
    "oprix_dcvsl__saff_1":      32,
    "sky130_fd_sc_hd__dfxbp_1": 1,
    "sky130_fd_sc_hd__dfxtp_1": 3,
    "oprix_dcvsl__xnor2_1":     18,
    "oprix_dcvsl__and2_1":      32,
    "oprix_dcvsl__ao21_1":      19,
    "oprix_dcvsl__d2s_1":       3,
}


def instances(text):
    return [(cell, name, dict(PIN.findall(pins))) for cell, name, pins in INSTANCE.findall(text)]


def generate(*arguments):
    return subprocess.run([sys.executable, str(GENERATE), *arguments], capture_output=True, text=True)


#------------------------------------------------------------------------------
# Generator
#------------------------------------------------------------------------------

@pytest.mark.parametrize("bits", [0, 3, 128, "sixteen"])
def test_generator_refuses_width(bits):
    with pytest.raises(BlockError, match="power of two from 4 to 64"):
        netlist(bits)

    done = generate("--bits", str(bits))
    assert done.returncode != 0
    assert "power of two from 4 to 64" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("bits", [4, 8, 16, 32, 64])
def test_generator_accepts_width(bits, tmp_path):
    out = tmp_path / f"oprix_cmp{bits}.v"
    done = generate("--bits", str(bits), "--out", str(out))
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert text == netlist(bits)
    assert f"module oprix_cmp{bits} (CLK, A, B, TC, OUT, GT);" in text
    assert f"input  [{bits - 1}:0] A;" in text and f"input  [{bits - 1}:0] B;" in text


def test_cmp16_cell_counts():
    cells = Counter(cell for cell, _, _ in instances(netlist(16)))
    assert dict(cells) == CMP16_CELLS


@pytest.mark.parametrize("bits", [4, 16, 64])
def test_names_are_plain_and_unique(bits):
    text = netlist(bits)
    assert "\\" not in text
    names = [name for _, name, _ in instances(text)]
    wires = [wire.strip() for line in WIRE.findall(text) for wire in line.split(",")]
    assert all(re.fullmatch(r"[A-Za-z_]\w*", name) for name in names + wires)
    assert len(set(names)) == len(names)
    assert len(set(wires)) == len(wires)
    assert not set(names) & set(wires)


def test_every_pin_connected_once_to_a_declared_net():
    text = netlist(16)
    wires = {wire.strip() for line in WIRE.findall(text) for wire in line.split(",")}
    ports = {"CLK", "TC", "GT", "OUT[0]", "OUT[1]"} | {f"{name}[{i}]" for name in "AB" for i in range(16)}
    # Oprix pins from the schematics, which a cell has before its model is committed
    models = {}
    for path in (ROOT / "cells").glob("*/oprix_dcvsl__*.cdl"):
        cell, pins = SUBCKT.search(path.read_text()).groups()
        models[cell] = [pin for pin in pins.split() if pin not in SUPPLIES]
    for path in (ROOT / "verilog").glob("*.v"):
        module, pins = PORTS.search(path.read_text()).groups()
        assert [pin.strip() for pin in pins.split(",") if pin.strip()] == models[module], module
    models["sky130_fd_sc_hd__dfxbp_1"] = ["CLK", "D", "Q", "Q_N"]
    models["sky130_fd_sc_hd__dfxtp_1"] = ["CLK", "D", "Q"]

    drivers = Counter()
    for cell, name, pins in instances(text):
        assert sorted(pins) == sorted(models[cell]), name
        assert set(pins.values()) <= wires | ports, name
        drivers.update(net for pin, net in pins.items() if pin in ("X", "X_N", "Y", "Y_N", "Q", "Q_N"))
    assert max(drivers.values()) == 1
    assert set(drivers) == (wires | {"OUT[0]", "OUT[1]", "GT"})


#------------------------------------------------------------------------------
# Reference
#------------------------------------------------------------------------------

def test_reference_matches_python_integers():
    assert brute_force(4) == []


@pytest.mark.parametrize("a, b, tc, expected", [
    (0x8000, 0x7FFF, 0, (0b00, 1)),
    (0x8000, 0x7FFF, 1, (0b01, 0)),
    (0x1234, 0x1234, 1, (0b10, 0)),
    (0xFFFF, 0x0000, 1, (0b01, 0)),
])
def test_reference_sign_boundary(a, b, tc, expected):
    assert compare(a, b, tc, 16) == expected


def test_reference_refuses_wide_operand():
    with pytest.raises(ValueError, match="does not fit a 4-bit comparator"):
        compare(16, 0, 0, 4)


#------------------------------------------------------------------------------
# Vectors and Icarus
#------------------------------------------------------------------------------

def test_seeded_vectors_cover_directed_cases():
    vectors = testbench.seeded(16)
    assert vectors == testbench.seeded(16)
    assert len(vectors) > testbench.RANDOM_PAIRS
    assert sum(a == b for a, b, _ in vectors[-testbench.RANDOM_PAIRS:]) > 0
    for position in range(16):
        for mode in (0, 1):
            assert any(a ^ b == 1 << position and tc == mode for a, b, tc in vectors)
    held = [(a, b, tc) for a, b, tc in vectors if {a, b} == {0x8000, 0x7FFF}]
    assert [tc for _, _, tc in held[:4]] == [0, 1, 0, 1]
    changes = sum(first[2] != second[2] for first, second in zip(vectors, vectors[1:]))
    assert changes > len(vectors) // 4


def test_exhaustive_vectors_hold_every_pair_in_both_modes():
    assert set(testbench.exhaustive(4)) == {(a, b, tc) for a in range(16) for b in range(16) for tc in (0, 1)}


def test_icarus_cmp4(tmp_path):
    outcome = testbench.run(4, folder=tmp_path)
    assert outcome.first_mismatch == ""
    assert (outcome.passed, outcome.failed) == (1024, 0)


@pytest.mark.parametrize("variable, value, message", [
    ("PDK_ROOT", None,    "PDK_ROOT is not set"),
    ("PDK",      "nokit", "'nokit' is not supported"),
    ("PATH",     "",      "iverilog is not on PATH"),
])
def test_icarus_run_fails_without_its_tools(variable, value, message, monkeypatch, tmp_path):
    if value is None:
        monkeypatch.delenv(variable, raising=False)
    else:
        monkeypatch.setenv(variable, value or str(tmp_path))
    with pytest.raises(testbench.BenchError, match=message):
        testbench.run(4, folder=tmp_path)


def test_missing_cell_model_fails(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    for path in (ROOT / "verilog").glob("oprix_dcvsl__*.v"):
        if "saff_1" not in path.name:
            (models / path.name).write_text(path.read_text())
    with pytest.raises(testbench.BenchError, match="no model of oprix_dcvsl__saff_1 in"):
        testbench.run(4, folder=tmp_path, models=models)

    with pytest.raises(testbench.BenchError, match="no cell models in"):
        testbench.run(4, folder=tmp_path, models=tmp_path / "none")


def test_unread_simulator_line_fails():
    with pytest.raises(testbench.BenchError, match="cannot read the simulator line"):
        testbench.judged("oprix_cmp4", 4, [(0, 0, 0)], "0 10 0\nERROR: $readmemh: Unable to open\n")


def test_missing_result_counts_as_failed():
    outcome = testbench.judged("oprix_cmp4", 4, [(0, 0, 0), (1, 0, 0)], "0 10 0\n")
    assert (outcome.passed, outcome.failed) == (1, 1)
    assert "vector 1 (A=0x1 B=0x0 TC=0)" in outcome.first_mismatch


def test_fault_patch_is_marked():
    assert PATCH.read_text().startswith("Deliberate test bug")
