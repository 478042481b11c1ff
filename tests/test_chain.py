#==============================================================================
# test_chain.py : chain bench loads, arithmetic, errors and Liberty check
#==============================================================================

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "layout"))
import chain
from characterise import CharError, Corner, load_corners
from kit import kit_file
from logic import load_library

CASES = ROOT / "tests" / "cases"
AND2 = "oprix_dcvsl__and2_1"
VDD = 1.8
TYPICAL = Corner("tt_027C_1v80", "tt", VDD, 27.0)


#------------------------------------------------------------------------------
# Net loads
#------------------------------------------------------------------------------

def test_spef_rails_are_the_dual_rail_outputs():
    nets = chain.read_spef(CASES / "chain_rails.spef")
    caps = chain.rail_caps(nets, [cell for cell, logic in load_library().items() if not logic.single])
    assert caps == pytest.approx({"p0": 1.2, "p0_n": 4.8, "g1": 3.1, "g1_n": 2.5})
    assert nets["gt"]["drivers"] == ["oprix_dcvsl__d2s_1"]
    assert nets["A"]["drivers"] == ["port"]


def test_picker_takes_the_median_and_largest_in_either_order():
    values = {"a": 1.0, "b": 4.0, "c": 2.0, "d": 3.0, "e": 9.5}
    for order in (sorted(values), sorted(values, reverse=True)):
        picked = chain.median_and_largest({net: values[net] for net in order})
        assert (picked["median_ff"], picked["largest_ff"], picked["largest_net"]) == (3.0, 9.5, "e")
    even = {"x": 2.0, "y": 5.0, "z": 1.0, "w": 4.0}
    assert chain.median_and_largest(even)["median_ff"] == 3.0
    assert chain.median_and_largest({"late": 5.0, "early": 5.0})["largest_net"] == "early"


def test_picker_refuses_no_nets_or_a_bad_value():
    with pytest.raises(chain.ChainError, match="no net capacitance"):
        chain.median_and_largest({})
    with pytest.raises(chain.ChainError, match="capacitance of nan"):
        chain.median_and_largest({"a": 1.0, "b": float("nan")})


@pytest.mark.parametrize("name, said", [("chain_missing.spef", "cannot read the parasitics"),
                                        ("chain_garbled_cap.spef", "cannot read the net line"),
                                        ("chain_garbled_conn.spef", "cannot read the connection"),
                                        ("chain_no_unit.spef", "before the \\*C_UNIT line")])
def test_missing_or_garbled_parasitics_fail(name, said):
    with pytest.raises(chain.ChainError, match=said):
        chain.read_spef(CASES / name)


def test_block_loads_need_wire_only_totals(tmp_path):
    library = load_library()
    picked = chain.block_loads(CASES / "chain_rails.spef", library)
    assert (picked["median_ff"], picked["largest_ff"], picked["largest_net"], picked["nets"]) == (2.8, 4.8, "p0_n", 4)
    with_pins = tmp_path / "pins.spef"
    with_pins.write_text((CASES / "chain_rails.spef").read_text().replace('"PIN_CAP NONE"', '"PIN_CAP C_ONLY"'))
    with pytest.raises(chain.ChainError, match="may hold pin capacitance"):
        chain.block_loads(with_pins, library)


def test_parasitics_without_a_dual_rail_net_fail():
    nets = chain.read_spef(CASES / "chain_rails.spef")
    with pytest.raises(chain.ChainError, match="no net of the parasitics is driven by"):
        chain.rail_caps(nets, ["oprix_dcvsl__or2_1"])


#------------------------------------------------------------------------------
# Path input
#------------------------------------------------------------------------------

def sta(*pins):
    return {"dcvsl": {"tt_027C_1v80": {"stages": [{"pin": pin, "cell": cell} for pin, cell in pins]}}}


def test_path_input_is_the_first_stage_of_each_cell():
    library = load_library()
    found = chain.path_inputs(sta(("r/Q_N", "sky130_fd_sc_hd__dfxbp_1"), ("g/A_N", AND2), ("g/X_N", AND2),
                                  ("h/B", AND2), ("h/X", AND2), ("d/A", "oprix_dcvsl__d2s_1")),
                              "tt_027C_1v80", library)
    assert found == {AND2: "A"}
    with pytest.raises(chain.ChainError, match="no dcvsl path at ss_125C_1v60"):
        chain.path_inputs(sta(), "ss_125C_1v60", library)
    with pytest.raises(chain.ChainError, match="has no input pair C"):
        chain.path_inputs(sta(("g/C_N", AND2)), "tt_027C_1v80", library)


def test_a_cell_off_the_path_has_no_chain():
    library = load_library()
    with pytest.raises(chain.ChainError, match="not on the dcvsl critical path"):
        chain.plan_chains({AND2: ("x.spice", AND2)}, library, {"tt_027C_1v80": {}}, {"tt_027C_1v80": TYPICAL},
                          {"median": 2.0}, ROOT)


#------------------------------------------------------------------------------
# Arrival and skew on ideal sources
#------------------------------------------------------------------------------

def rail(name, node, points, vdd=VDD):
    """A PWL source through (ns, share of the supply) points."""
    return f"{name} {node} 0 pwl({' '.join(f'{ns:g}n {share * vdd:g}' for ns, share in points)})"


def edge(at, up):
    """A 100 ps ramp whose 50% crossing lies at at (ns)."""
    return [(at - 0.05, 0 if up else 1), (at + 0.05, 1 if up else 0)]


def ideal_deck(rails):
    lines = ["* ideal chain", chain.ramp_source("vin_t", "in_t", 0, VDD)]
    lines += [rail(f"v{node}", node, points) for node, points in rails.items()]
    plan = chain.windows(load_library()[AND2], "A", {"B": 1}, 2)
    lines += [".control", "tran 1p 12n 0 5p", *chain.measures(plan, VDD, 2, probes=False), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", plan


# The input's 50% lies half a ramp after its start, 0.2 ns into each 6 ns window
MIDDLE = chain.EDGE_AT_NS + chain.SLEW_NS / 0.6 / 2
GOOD = {
    "s1_t": [(0, 0), *edge(0.45, True), *edge(6.50, False), (12, 0)],
    "s1_n": [(0, 1), *edge(0.60, False), *edge(6.40, True), (12, 1)],
    # a glitch through half the supply ahead of the settled edge
    "s2_t": [(0, 0), *edge(0.50, True), *edge(0.55, False), *edge(0.80, True), *edge(6.90, False), (12, 0)],
    "s2_n": [(0, 1), *edge(0.70, False), *edge(6.65, True), (12, 1)],
}


def test_arrival_and_skew_of_ideal_rails(tmp_path):
    text, plan = ideal_deck(GOOD)
    found = chain.simulate(text, plan, load_library()[AND2], VDD, 2, 0.0, tmp_path, probes=False)
    rise, fall = found["rise"]["stages"], found["fall"]["stages"]

    # Falling rail later, then rising rail later
    assert rise[0]["later_ns"] == pytest.approx(0.60 - MIDDLE, abs=2e-4)
    assert rise[0]["skew_ps"] == pytest.approx(150.0, abs=0.2)
    assert rise[1]["later_ns"] == pytest.approx(0.80 - MIDDLE, abs=2e-4)
    assert rise[1]["skew_ps"] == pytest.approx(-100.0, abs=0.2)
    assert rise[1]["rising"] == "X"

    # The true rail falls: X_N rises
    assert fall[0]["rising"] == "X_N"
    assert fall[0]["later_ns"] == pytest.approx(6.50 - 6 - MIDDLE, abs=2e-4)
    assert fall[0]["skew_ps"] == pytest.approx(100.0, abs=0.2)
    assert fall[1]["later_ns"] == pytest.approx(6.90 - 6 - MIDDLE, abs=2e-4)
    assert fall[1]["skew_ps"] == pytest.approx(250.0, abs=0.2)
    assert found["rise"]["input_slew_ns"] == pytest.approx(chain.SLEW_NS, abs=1e-4)


def test_a_rail_that_never_crosses_fails_by_name(tmp_path):
    stuck = GOOD | {"s2_n": [(0, 1), (12, 1)]}
    text, plan = ideal_deck(stuck)
    with pytest.raises(chain.ChainError, match="stage 2 X_N after the input's rise"):
        chain.simulate(text, plan, load_library()[AND2], VDD, 2, 0.0, tmp_path, probes=False)


def test_a_rail_that_stops_short_fails(tmp_path):
    short = GOOD | {"s1_t": [(0, 0), (0.40, 0), (0.50, 0.7), (6.40, 0.7), *edge(6.50, False), (12, 0)]}
    text, plan = ideal_deck(short)
    with pytest.raises(chain.ChainError, match="stage 1 X ends at 1.260 V after the input's rise"):
        chain.simulate(text, plan, load_library()[AND2], VDD, 2, 0.0, tmp_path, probes=False)


def measured(end_share, before_share=0.0):
    """Measures of a one-stage chain whose X ends at end_share and starts at before_share of the supply."""
    values = {"in_mid": 1e-9, "in_low": 0.9e-9, "in_high": 1.1e-9, "q_t": 0.0, "q_n": 0.0,
              "c_1t": 1.1e-9, "b_1t": before_share * VDD, "e_1t": end_share * VDD,
              "c_1n": 1.3e-9, "b_1n": VDD, "e_1n": 0.0}
    fall = values | {"b_1t": VDD, "e_1t": 0.0, "b_1n": 0.0, "e_1n": VDD}
    return {"L": {}, "R": {0: values, 1: fall}}


def test_settle_limit_just_inside_and_past():
    logic = load_library()[AND2]
    plan = chain.windows(logic, "A", {"B": 1}, 1)
    inside = 1 - chain.SETTLED + 0.001
    found = chain.reduce(measured(inside), plan, logic, VDD, 1, 0.0)
    assert found["rise"]["stages"][0]["skew_ps"] == pytest.approx(200.0)
    with pytest.raises(chain.ChainError, match="stage 1 X ends at"):
        chain.reduce(measured(1 - chain.SETTLED - 0.001), plan, logic, VDD, 1, 0.0)
    chain.reduce(measured(1.0, chain.SETTLED - 0.001), plan, logic, VDD, 1, 0.0)
    with pytest.raises(chain.ChainError, match="stage 1 X sits at"):
        chain.reduce(measured(1.0, chain.SETTLED + 0.001), plan, logic, VDD, 1, 0.0)


#------------------------------------------------------------------------------
# Missing cell
#------------------------------------------------------------------------------

def test_a_missing_cell_or_netlist_fails(tmp_path):
    library = load_library()
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A B\n.ends\n")
    lost = chain.Chain(AND2, library[AND2], "A", {"B": 1}, TYPICAL, 2e-15, netlist)
    with pytest.raises(CharError, match=f"no .subckt {AND2}"):
        chain.deck(lost, kit_file("models"))
    with pytest.raises(CharError, match="no extracted netlist"):
        chain.deck(chain.Chain(AND2, library[AND2], "A", {"B": 1}, TYPICAL, 2e-15, tmp_path / "none.spice"),
                   kit_file("models"))
    with pytest.raises(SystemExit, match="oprix_dcvsl__nand9_1 is not a cell"):
        chain.main(["oprix_dcvsl__nand9_1"])
    with pytest.raises(SystemExit, match="single-rail output"):
        chain.main(["oprix_dcvsl__d2s_1"])


#------------------------------------------------------------------------------
# Liberty
#------------------------------------------------------------------------------

TABLE = ([0.1, 0.2], [0.001, 0.003], [[0.10, 0.14], [0.12, 0.18]])


def test_interpolation_inside_the_grid_only():
    assert chain.interpolate(TABLE, 0.1, 0.001) == pytest.approx(0.10)
    assert chain.interpolate(TABLE, 0.2, 0.003) == pytest.approx(0.18)
    assert chain.interpolate(TABLE, 0.15, 0.002) == pytest.approx((0.10 + 0.14 + 0.12 + 0.18) / 4)
    with pytest.raises(chain.ChainError, match="outside the table"):
        chain.interpolate(TABLE, 0.25, 0.002)
    with pytest.raises(chain.ChainError, match="outside the table"):
        chain.interpolate(TABLE, 0.15, 0.0005)


def row(difference):
    return {"input_edge": "rise", "output": "X", "output_edge": "rise", "chain_ps": 100.0,
            "liberty_ps": 100.0, "difference": difference}


def test_liberty_bound_just_inside_and_past_both_ways():
    bound = chain.LIBERTY_BOUND
    chain.check_liberty([row(bound - 1e-4), row(-bound + 1e-4)])
    for difference in (bound + 1e-4, -bound - 1e-4):
        with pytest.raises(chain.ChainError, match="differs from the Liberty"):
            chain.check_liberty([row(0.0), row(difference)])
    with pytest.raises(chain.ChainError, match="no first-stage delay"):
        chain.check_liberty([])


def test_first_stage_matches_the_liberty(tmp_path):
    """The first stage of an and2_1 chain at the median routed load against the committed Liberty."""
    library = load_library()
    cell, corner, load = chain.LIBERTY_POINT
    loads = chain.block_loads(chain.SPEF, library)
    one = chain.Chain(cell, library[cell], "A", {"B": 1}, load_corners()[corner], loads[f"{load}_ff"] * 1e-15,
                      chain.NETLISTS / f"{cell}.spice", stages=1, tags={"load": load})
    run = chain.run_chain(one, tmp_path, kit_file("models"))
    rows = chain.liberty_rows(run, chain.liberty_arcs(chain.LIBERTY, cell), library[cell])
    assert {(entry["input_edge"], entry["output"], entry["output_edge"]) for entry in rows} == {
        ("rise", "X", "rise"), ("rise", "X_N", "fall"), ("fall", "X", "fall"), ("fall", "X_N", "rise")}
    chain.check_liberty(rows)

    # The bound catches a swapped edge (each rail against its other table) and a factor of two
    tables = {(entry["output"], entry["output_edge"]): entry["liberty_ps"] for entry in rows}
    other = {"rise": "fall", "fall": "rise"}
    for entry in rows:
        swapped = entry["chain_ps"] / tables[entry["output"], other[entry["output_edge"]]] - 1
        with pytest.raises(chain.ChainError):
            chain.check_liberty([dict(entry, difference=swapped)])
    with pytest.raises(chain.ChainError):
        chain.check_liberty([dict(entry, difference=2 * entry["chain_ps"] / entry["liberty_ps"] - 1) for entry in rows])


#------------------------------------------------------------------------------
# Picks, document and variants
#------------------------------------------------------------------------------

def fake_run(name, rise_ns, fall_ns):
    stages = lambda later: {"stages": [{"later_ns": later / 2, "skew_ps": 1.0}, {"later_ns": later, "skew_ps": 2.0}]}
    return {"cell": name, "edges": {"rise": stages(rise_ns), "fall": stages(fall_ns)}}


def test_slowest_run_in_either_order():
    fast, slow = fake_run("fast", 0.9, 0.8), fake_run("slow", 0.7, 1.1)
    assert chain.slowest([fast, slow])["cell"] == "slow"
    assert chain.slowest([slow, fast])["cell"] == "slow"
    assert chain.slowest([fake_run("first", 1.0, 0.5), fake_run("second", 0.5, 1.0)])["cell"] == "first"
    with pytest.raises(chain.ChainError, match="no chain"):
        chain.slowest([])


BLOCK = f"{chain.START_MARK}\n\n@ {chain.SECTION_TITLE}\n\nFigures.\n\n{chain.END_MARK}\n"
SIZING = "..\n   header\n\n1 a\n===\n\nText.\n\n2 Hazards\n=========\n\nMore.\n"


def test_section_is_appended_then_replaced_alone():
    title = f"3 {chain.SECTION_TITLE}"
    first = chain.place_section(SIZING, BLOCK)
    assert first.startswith(SIZING) and f"{title}\n{'=' * len(title)}\n" in first
    second = chain.place_section(first + "\nAfter.\n", BLOCK.replace("Figures.", "New figures."))
    assert "New figures." in second and "Figures.\n" not in second.replace("New figures.", "")
    assert second.startswith(SIZING) and second.endswith(f"{chain.END_MARK}\n\nAfter.\n")
    assert second.count(chain.START_MARK) == 1


def test_unpaired_markers_fail():
    with pytest.raises(chain.ChainError, match="1 start and 0 end markers"):
        chain.place_section(SIZING + chain.START_MARK + "\n", BLOCK)
    with pytest.raises(chain.ChainError, match="2 start and 2 end markers"):
        chain.place_section(SIZING + BLOCK + BLOCK, BLOCK)


def test_sizing_rewrite_keeps_the_section():
    old = chain.place_section(SIZING, BLOCK)
    rewritten = SIZING.replace("2 Hazards\n=========\n\nMore.\n", "")
    kept = chain.kept_section(rewritten, old)
    assert kept.startswith(rewritten) and "Figures." in kept
    assert f"2 {chain.SECTION_TITLE}" in kept
    assert chain.kept_section(SIZING, SIZING) == SIZING


def test_sizing_doc_keeps_the_section(tmp_path):
    import sizing
    document = tmp_path / "sizing.rst"
    document.write_text(chain.place_section(SIZING, BLOCK))
    sizing.write_doc(SIZING.replace("More.", "Rewritten."), document)
    text = document.read_text()
    assert "Rewritten." in text and "Figures." in text and text.count(chain.START_MARK) == 1
    document.write_text(SIZING + chain.START_MARK + "\n")
    with pytest.raises(sizing.SizingError, match="no end marker"):
        sizing.write_doc(SIZING, document)


def test_committed_document_holds_one_section():
    text = (ROOT / "doc" / "sizing.rst").read_text()
    assert text.count(chain.START_MARK + "\n") == 1 and text.count(chain.END_MARK + "\n") == 1
    assert "benches/chain.py" in text.split("\n\n", 1)[0]


def test_variant_schematic_changes_only_the_output_fingers():
    schematic = (ROOT / "cells" / "and2" / f"{AND2}.cdl").read_text()
    text = chain.variant_cdl(schematic, AND2, "chain_and2_1_wide_nfet", chain.OUTPUT_STAGES["wide_nfet"])
    changed = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert ".SUBCKT chain_and2_1_wide_nfet A A_N B B_N" in text
    assert changed["XNX"].endswith("w=0.65 l=0.15 m=2") and changed["XPX"].endswith("w=0.675 l=0.15 m=2")
    assert changed["XNA"].endswith("w=0.65 l=0.15")
    one = chain.variant_cdl(schematic, AND2, "chain_and2_1_one_pfet", chain.OUTPUT_STAGES["one_pfet"])
    assert [line for line in one.splitlines() if line.startswith("XPXN")] == [
        "XPXN X_N cn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.675 l=0.15"]
    with pytest.raises(chain.ChainError, match="not oprix_dcvsl__ao21_1"):
        chain.variant_cdl(schematic, "oprix_dcvsl__ao21_1", "x", chain.OUTPUT_STAGES["today"])
