#==============================================================================
# test_study.py : energy arithmetic and the one-cycle check
#==============================================================================

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))
import study
from study import StudyError, check_outputs, net_capacitance, supply_energy, switching_energy, vectors

# A rising node of 2 fF with 1 fF of coupling to a second one, and a 3 fF node
EXTRACTED = """\
* hand-made extraction
X0 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 y vss 2f
C1 y z 1.0f $ **FLOATING
C2 z vss 0.003p
C3 w vss 0
"""


#------------------------------------------------------------------------------
# Energy arithmetic
#------------------------------------------------------------------------------

def test_capacitance_per_node():
    capacitance = {node: farads * 1e15 for node, farads in net_capacitance(EXTRACTED).items()}
    assert capacitance["y"] == pytest.approx(3.0)
    assert capacitance["z"] == pytest.approx(4.0)
    assert capacitance["w"] == 0


def test_rising_nodes_draw_c_vdd_squared():
    # 7 fF at 1.8 V draws 22.68 fJ; half of it or twice it must fail
    femtojoules = switching_energy(net_capacitance(EXTRACTED), ["y", "z"], 1.8) * 1e15
    assert femtojoules == pytest.approx(22.68)
    assert femtojoules != pytest.approx(11.34, rel=0.4)
    assert femtojoules != pytest.approx(45.36, rel=0.4)


def test_supply_charge_to_energy():
    # 32 comparisons of 0.5 pJ at 1.8 V draw 8.8889 pC, which ngspice reports as a negative current
    charge = -32 * 0.5e-12 / 1.8
    picojoules = supply_energy(charge, 1.8) / 32 * 1e12
    assert picojoules == pytest.approx(0.5)
    assert picojoules != pytest.approx(0.25, rel=0.4)
    assert supply_energy(-charge, 1.8) < 0


def test_node_without_capacitance_fails():
    with pytest.raises(StudyError, match="no capacitance on q"):
        switching_energy(net_capacitance(EXTRACTED), ["y", "q"], 1.8)


def test_unreadable_capacitance_fails():
    with pytest.raises(StudyError, match="cannot read the capacitance"):
        net_capacitance("C0 y vss 2xf\n")


#------------------------------------------------------------------------------
# Vectors and output check
#------------------------------------------------------------------------------

def test_seed_repeats_vectors():
    first = vectors(7, 32)
    assert first == vectors(7, 32)
    assert first != vectors(8, 32)
    assert len(first) == 33
    assert all(0 <= a < 1 << 16 and 0 <= b < 1 << 16 and tc in (0, 1) for a, b, tc in first)


def test_output_mismatch_is_found():
    sequence = [(3, 5, 0), (5, 5, 1)]
    levels = {(0, "OUT[0]"): 1.8, (0, "OUT[1]"): 0.0, (0, "GT"): 0.0,
              (1, "OUT[0]"): 0.0, (1, "OUT[1]"): 1.8, (1, "GT"): 0.0}
    assert check_outputs(levels, sequence, 1.8) == []
    assert "GT is 1, expected 0" in check_outputs(levels | {(1, "GT"): 1.7}, sequence, 1.8)[0]
    assert "OUT[1] at 0.900 V" in check_outputs(levels | {(1, "OUT[1]"): 0.9}, sequence, 1.8)[0]


#------------------------------------------------------------------------------
# Missing inputs
#------------------------------------------------------------------------------

def test_missing_netlist(tmp_path):
    with pytest.raises(StudyError, match="no extracted netlist"):
        study.study("dcvsl", extracted=tmp_path)
    with pytest.raises(StudyError, match="no extracted netlist"):
        study.cycle_energy("dcvsl", extracted=tmp_path, cache=tmp_path / "cycle.json")


#------------------------------------------------------------------------------
# One-cycle record
#------------------------------------------------------------------------------

def test_cycle_record_is_current():
    record = json.loads(study.RECORD.read_text())
    assert record["generator"] == "block/study.py"
    assert record["command"] == "python3 block/study.py --cycle-only"
    assert record["sources_sha256"] == study.record_digest(), \
        "the block or its cells changed since the one-cycle run; rerun python3 block/study.py --cycle-only"


def test_missing_cycle_record_fails(tmp_path):
    with pytest.raises(StudyError, match="no one-cycle record"):
        study.read_record(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["{", "[]", '{"values": {}}', '{"values": {"toggle": "x"}, "ngspice_s": 1, "sources_sha256": ""}'])
def test_garbled_cycle_record_fails(text, tmp_path):
    path = tmp_path / "record.json"
    path.write_text(text)
    with pytest.raises(StudyError, match="cannot read"):
        study.read_record(path)


def test_stale_cycle_record_fails(tmp_path):
    record = json.loads(study.RECORD.read_text())
    record["sources_sha256"] = "0" * 64
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    with pytest.raises(StudyError, match="stale"):
        study.read_record(path)


def test_record_sources_follow_a_changed_source(tmp_path):
    for pattern in study.RECORD_SOURCES:
        for path in ROOT.glob(pattern):
            copy = tmp_path / path.relative_to(ROOT)
            copy.parent.mkdir(parents=True, exist_ok=True)
            copy.write_bytes(path.read_bytes())
    before = study.record_digest(tmp_path)
    (tmp_path / "block" / "dcvsl.mk").write_text("# changed\n")
    assert study.record_digest(tmp_path) != before
    (tmp_path / "block" / "dcvsl.mk").unlink()
    with pytest.raises(StudyError, match="no file matches block/dcvsl.mk"):
        study.record_digest(tmp_path)


#------------------------------------------------------------------------------
# Hand calculation against ngspice
#------------------------------------------------------------------------------

# A listed miss (signoff/pending, brief:test:study_hand_calculation): C VDD^2 over the nets that the
# gate-level evaluator sees toggling gives 0.84 pJ against 5.38 pJ in the recorded ngspice run,
# because the cells' internal nodes, device capacitance and short-circuit current are left out.
# Strict, so a pass fails the run and the row must go.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the hand model leaves out the cells' internal energy")
def test_hand_calculation_matches_ngspice():
    # Within 40 %, so that a factor of 2 in either figure fails. The ngspice side is the
    # committed record of a run of several minutes, which test_cycle_record_is_current
    # holds to its sources.
    cycle = study.cycle_energy("dcvsl", record=study.RECORD)
    assert cycle["rising_nets"] > 0
    assert cycle["hand_pj"] == pytest.approx(cycle["ngspice_pj"], rel=0.4, abs=0)
