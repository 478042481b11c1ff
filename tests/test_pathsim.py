#==============================================================================
# test_pathsim.py : gate evaluation, path vectors and rail skew
#==============================================================================

import functools
import itertools
import json
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "block"))
import pathsim
import report
from characterise import CharError, run_ngspice
from pathsim import (CLOCK, SINGLE, SOURCE, START_NS, Nodes, PathError, Simulator, Stage, choose, data_inputs, deck,
                     launch_stages, liberty_function, load_cells, measure, measures, rail_plan, rail_skew, read_netlist,
                     sensitise, skew_rows, timed_as_simulated)
from logic import names
from report import ReportError
from sta import Point, StaError, TimingPath

# ra/Q -> and2 g1 (B from rb) -> ao21 g2 on B1 (A1, A2 from rc) -> ry/D
TINY = """
module tiny (CLK, Y);
 input CLK;
 output Y;
 wire a, a_n, b, b_n, c, c_n, g, g_n, y, y_n;
 sky130_fd_sc_hd__dfxbp_1 ra (.D(y), .Q(a), .Q_N(a_n), .CLK(CLK));
 sky130_fd_sc_hd__dfxbp_1 rb (.D(y), .Q(b), .Q_N(b_n), .CLK(CLK));
 sky130_fd_sc_hd__dfxbp_1 rc (.D(y), .Q(c), .Q_N(c_n), .CLK(CLK));
 oprix_dcvsl__and2_1 g1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .X(g), .X_N(g_n));
 oprix_dcvsl__ao21_1 g2 (.A1(c), .A1_N(c_n), .A2(c), .A2_N(c_n), .B1(g), .B1_N(g_n), .X(y), .X_N(y_n));
 sky130_fd_sc_hd__dfxtp_1 ry (.D(y), .Q(Y), .CLK(CLK));
endmodule
"""


def simulator_of(netlist):
    return Simulator(netlist, load_cells({cell for cell, _pins in netlist.instances.values()}))


def simulated(folder, text):
    """The netlist of a Verilog text and its simulator."""
    path = folder / "case.v"
    path.write_text(text)
    netlist = read_netlist(path)
    return netlist, simulator_of(netlist)


@pytest.fixture
def tiny(tmp_path):
    return simulated(tmp_path, TINY)


# ra/Q -> inv n -> xnor2 x (B from rb) -> and2 y (B from rc) -> and2 z (B = !ra/Q) -> ry/D
CHAIN = """
module chain (CLK, Y);
 input CLK;
 output Y;
 wire a, b, c, m, n, x, y, z;
 sky130_fd_sc_hd__dfxtp_1 ra (.D(z), .Q(a), .CLK(CLK));
 sky130_fd_sc_hd__dfxtp_1 rb (.D(z), .Q(b), .CLK(CLK));
 sky130_fd_sc_hd__dfxtp_1 rc (.D(z), .Q(c), .CLK(CLK));
 sky130_fd_sc_hd__inv_1 g1 (.A(a), .Y(n));
 sky130_fd_sc_hd__xnor2_1 g2 (.A(n), .B(b), .Y(x));
 sky130_fd_sc_hd__and2_1 g3 (.A(x), .B(c), .X(y));
 sky130_fd_sc_hd__inv_1 g4 (.A(a), .Y(m));
 sky130_fd_sc_hd__and2_1 g5 (.A(y), .B(m), .X(z));
 sky130_fd_sc_hd__dfxtp_1 ry (.D(z), .Q(Y), .CLK(CLK));
endmodule
"""
SYNTH = ROOT / "build" / "block" / "synth" / "results" / "sky130hd" / "oprix_cmp16_reference" / "base"


@pytest.fixture
def chain(tmp_path):
    return simulated(tmp_path, CHAIN)


def edges_of(simulator, before, after, nets):
    first, second = simulator.run(before), simulator.run(after)
    return [None if first[net] == second[net] else "rise" if second[net] else "fall" for net in nets]


def rails(**bits):
    values = {}
    for pin, bit in bits.items():
        values[pin], values[pin + "_N"] = bool(bit), not bit
    return values


#------------------------------------------------------------------------------
# Gate evaluation
#------------------------------------------------------------------------------

def test_oprix_and2_and_ao21():
    cells = load_cells({"oprix_dcvsl__and2_1", "oprix_dcvsl__ao21_1"})
    for a, b in itertools.product((0, 1), repeat=2):
        assert cells["oprix_dcvsl__and2_1"].evaluate("g", rails(A=a, B=b)) == {"X": bool(a and b), "X_N": not (a and b)}
    for a1, a2, b1 in itertools.product((0, 1), repeat=3):
        value = bool((a1 and a2) or b1)
        assert cells["oprix_dcvsl__ao21_1"].evaluate("g", rails(A1=a1, A2=a2, B1=b1)) == {"X": value, "X_N": not value}


def test_oprix_rails_must_differ():
    cells = load_cells({"oprix_dcvsl__and2_1"})
    with pytest.raises(PathError, match="rails A and A_N are both 1"):
        cells["oprix_dcvsl__and2_1"].evaluate("g", rails(B=1) | {"A": True, "A_N": True})


def test_kit_function_from_liberty():
    cells = load_cells({"sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__dfxbp_1"})
    for a1, a2, b1 in itertools.product((0, 1), repeat=3):
        found = cells["sky130_fd_sc_hd__a21oi_1"].evaluate("k", {"A1": a1, "A2": a2, "B1": b1})
        assert found == {"Y": not ((a1 and a2) or b1)}
    register = cells["sky130_fd_sc_hd__dfxbp_1"]
    assert register.sequential and register.inverted == {"Q_N"}


def test_liberty_operators():
    tree = liberty_function("(A*B) + !C")
    assert pathsim.evaluate(tree, {"A": 1, "B": 1, "C": 1})
    assert not pathsim.evaluate(tree, {"A": 0, "B": 1, "C": 1})
    assert liberty_function("1") is True


@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__o41ai_1", "sky130_fd_sc_hd__ha_1", "sky130_fd_sc_hd__xnor2_1",
                                  "oprix_dcvsl__ao21_1", "oprix_dcvsl__xnor2_1"])
def test_words_agree_with_single_vectors(name):
    cell = load_cells({name})[name]
    pins = sorted({pin for tree in cell.outputs.values() if isinstance(tree, tuple | str) for pin in names(tree)})
    vectors = [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]
    vectors = [vector | {cell.complements[pin]: 1 - bit for pin, bit in vector.items() if pin in cell.complements}
               for vector in vectors]
    words = {pin: sum(vector[pin] << index for index, vector in enumerate(vectors)) for pin in vectors[0]}
    found = cell.evaluate_words("g", words, (1 << len(vectors)) - 1)
    for index, vector in enumerate(vectors):
        assert {pin: bool((word >> index) & 1) for pin, word in found.items()} == cell.evaluate("g", vector)


def test_rails_equal_in_one_vector_of_a_word_fail():
    cell = load_cells({"oprix_dcvsl__and2_1"})["oprix_dcvsl__and2_1"]
    with pytest.raises(PathError, match="rails A and A_N are equal in some vector"):
        cell.evaluate_words("g", {"A": 0b01, "A_N": 0b11, "B": 0b11, "B_N": 0b00}, 0b11)


def test_unknown_cell_fails():
    with pytest.raises(PathError, match="no function for the cells nokit_cell"):
        load_cells({"nokit_cell"})


#------------------------------------------------------------------------------
# Vector finder
#------------------------------------------------------------------------------

def test_finds_sensitising_pair(tiny):
    netlist, simulator = tiny
    assert simulator.registers == ["ra", "rb", "rc", "ry"]
    path = [("a", "rise"), ("g", "rise"), ("y", "rise")]
    before, after, as_sta = sensitise(simulator, "ra", path)
    assert as_sta
    assert (before["ra"], after["ra"]) == (0, 1)
    assert before["rb"] == after["rb"] == 1
    assert before["rc"] == after["rc"] == 0
    assert {name for name in before if before[name] != after[name]} == {"ra"}


def test_finder_is_repeatable(tiny):
    _netlist, simulator = tiny
    path = [("a_n", "fall"), ("g_n", "fall"), ("y_n", "fall")]
    assert sensitise(simulator, "ra", path, seed=7) == sensitise(simulator, "ra", path, seed=7)


def test_impossible_edges_fall_back_to_a_toggling_pair(tiny):
    _netlist, simulator = tiny
    before, after, as_sta = sensitise(simulator, "ra", [("a", "rise"), ("g", "fall")], count=64)
    assert not as_sta
    first, second = simulator.run(before), simulator.run(after)
    assert first["a"] != second["a"] and first["g"] != second["g"]


def test_impossible_edges_keep_the_most_of_stas(chain):
    # z = y & !a cannot rise while a rises; with a falling, STA's edges hold from x on
    _netlist, simulator = chain
    path = [("a", "rise"), ("n", "fall"), ("x", "rise"), ("y", "rise"), ("z", "rise")]
    nets = [net for net, _edge in path]
    before, after, as_sta = sensitise(simulator, "ra", path, count=64)
    assert not as_sta

    def agreeing(edges):
        return sum(edge == wanted for edge, (_net, wanted) in zip(edges, path))

    best = 0
    for a, b, c in itertools.product((0, 1), repeat=3):
        state = {"ra": a, "rb": b, "rc": c, "ry": 0}
        edges = edges_of(simulator, state, state | {"ra": 1 - a}, nets)
        if None not in edges:
            best = max(best, agreeing(edges))
    assert best == 3
    assert agreeing(edges_of(simulator, before, after, nets)) == best
    assert (before["ra"], after["ra"]) == (1, 0)


@pytest.mark.parametrize("better", [0, 1])
def test_choice_takes_the_draw_with_more_agreeing_nets_in_either_order(better):
    agrees = [0b11, 1 << better]
    assert choose({0: (0b11, agrees, 0), 1: (0, [0, 0], 0)}, 2) == (better, 0, False)


@pytest.mark.parametrize("better", [0, 1])
def test_choice_takes_the_launch_edge_with_more_agreeing_nets_in_either_order(better):
    found = {bit: (0b1, [0b1, 0b1 if bit == better else 0], 0) for bit in (0, 1)}
    assert choose(found, 1) == (0, better, False)


def test_choice_takes_an_exact_pair_before_a_closer_draw():
    assert choose({0: (0b11, [0b11, 0b10], 0b10), 1: (0b01, [0b01, 0], 0)}, 2) == (1, 0, True)
    assert choose({0: (0, [0, 0], 0), 1: (0, [0, 0], 0)}, 2) is None


def test_no_vectors_fails(tiny):
    _netlist, simulator = tiny
    with pytest.raises(PathError, match="at least 1, not 0"):
        sensitise(simulator, "ra", [("a", "rise")], count=0)


def test_no_sensitising_pair(tiny):
    _netlist, simulator = tiny
    with pytest.raises(PathError, match="no vector pair in 64 seeded tries"):
        sensitise(simulator, "ra", [("a", "rise"), ("b", "rise")], count=64)


def test_launch_must_be_register(tiny):
    _netlist, simulator = tiny
    with pytest.raises(PathError, match="g1 is not a register"):
        sensitise(simulator, "g1", [("g", "rise")])


#------------------------------------------------------------------------------
# STA of the simulated edges
#------------------------------------------------------------------------------

def chain_stages():
    pins = [("ra/CLK", "rise"), ("ra/Q", "rise"), ("g1/A", "rise"), ("g1/Y", "fall"), ("g2/A", "fall"),
            ("g2/Y", "rise"), ("g3/A", "rise"), ("g3/X", "fall"), ("g5/A", "fall"), ("g5/X", "fall"), ("ry/D", "fall")]
    return [Stage(*pin.split("/"), "cell", edge, 0.1 * index, 0.05) for index, (pin, edge) in enumerate(pins)]


def test_simulated_edges_are_timed_again(chain, monkeypatch, tmp_path):
    netlist, simulator = chain
    asked = []

    def fake_edge_path(block, corner, points, folder):
        asked.append(points)
        return TimingPath("ra", "flip-flop", "ry", "flip-flop",
                          [Point(pin, "cell", edge, 0.2, 0.2 * index, 0.04, None) for index, (pin, edge) in enumerate(points)],
                          1.6, 2.0)

    monkeypatch.setattr(pathsim, "edge_path", fake_edge_path)
    settled = simulator.run({"ra": 0, "rb": 1, "rc": 1, "ry": 0})
    stages, agreeing = timed_as_simulated("chain", SimpleNamespace(name="tt_027C_1v80"), chain_stages(), 1, netlist,
                                          settled, tmp_path)
    assert asked == [[("ra/CLK", "rise"), ("ra/Q", "fall"), ("g1/A", "fall"), ("g1/Y", "rise"), ("g2/A", "rise"),
                      ("g2/Y", "rise"), ("g3/A", "rise"), ("g3/X", "rise"), ("g5/A", "rise"), ("g5/X", "rise"),
                      ("ry/D", "rise")]]
    assert agreeing == 2
    assert [each.arrival_ns for each in stages] == pytest.approx([0.2 * index for index in range(11)])


def test_sta_failure_on_the_simulated_edges_fails(chain, monkeypatch, tmp_path):
    netlist, simulator = chain

    def failing(block, corner, points, folder):
        raise StaError("sta warned on chain_tt_027C_1v80_edges")

    monkeypatch.setattr(pathsim, "edge_path", failing)
    settled = simulator.run({"ra": 0, "rb": 1, "rc": 1, "ry": 0})
    with pytest.raises(PathError, match="sta warned"):
        timed_as_simulated("chain", SimpleNamespace(name="tt_027C_1v80"), chain_stages(), 1, netlist, settled, tmp_path)


def test_synth_path_edges_follow_the_logic(tmp_path):
    # The chosen pair toggles every net of the path, and it is said to take STA's edges exactly
    # when every net moves STA's way; the re-timed path passes the same pins
    sta_result = json.loads((ROOT / "build" / "block" / "sta.json").read_text())
    stages = pathsim.critical_path(sta_result, "synth", "ss_125C_1v60")
    netlist = read_netlist(SYNTH / "6_final.v")
    simulator = simulator_of(netlist)
    path = [(netlist.instances[each.instance][1][each.pin], each.edge) for each in stages[1:]]
    before, after, as_sta = sensitise(simulator, stages[1].instance, path)
    first, second = simulator.run(before), simulator.run(after)
    assert all(first[net] != second[net] for net, _edge in path)
    assert bool(as_sta) == all(second[net] == (edge == "rise") for net, edge in path)

    timed, agreeing = timed_as_simulated("synth", SimpleNamespace(name="ss_125C_1v60"), stages, 1, netlist,
                                         second, tmp_path)
    assert [each.pin for each in timed] == [each.pin for each in stages]
    assert timed[-1].arrival_ns <= stages[-1].arrival_ns + 1e-4


#------------------------------------------------------------------------------
# Launch from the clock pin
#------------------------------------------------------------------------------

OWN    = CASES / "saff_register.lib"
SAFF   = "oprix_dcvsl__saff_1"
LAUNCH = CASES / "saff_launch.v"


@functools.cache
def launch_cells():
    used = {cell for cell, _pins in read_netlist(LAUNCH).instances.values()} | {"sky130_fd_sc_hd__inv_1"}
    return load_cells(used, own=OWN)


def launch_case(path=LAUNCH):
    netlist = read_netlist(path)
    return netlist, Simulator(netlist, launch_cells())


def launch_path(register="ra", edge="rise"):
    cell, pin = (SAFF, "A") if register == "ra" else ("sky130_fd_sc_hd__dfxbp_1", "B")
    return [Stage(register, "CLK", cell, "rise", 0.1, 0.06), Stage(register, "Q", cell, edge, 0.4, 0.05),
            Stage("g1", pin, "oprix_dcvsl__and2_1", edge, 0.4, 0.05), Stage("g1", "X", "oprix_dcvsl__and2_1", edge, 0.6, 0.05),
            Stage("ry", "D", "sky130_fd_sc_hd__dfxtp_1", edge, 0.6, 0.05)]


def edited(tmp_path, old, new):
    path = tmp_path / "edited.v"
    text = LAUNCH.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_oprix_register_from_own_liberty():
    register = launch_cells()[SAFF]
    assert register.sequential and register.inverted == {"Q_N"}
    assert register.outputs == {"Q": None, "Q_N": None}
    assert register.pairs == {"Q": ("Q", "Q_N"), "Q_N": ("Q", "Q_N")}


def test_oprix_register_without_its_liberty_fails(tmp_path):
    with pytest.raises(PathError, match="no Liberty file"):
        load_cells({SAFF}, own=tmp_path / "none.lib")
    other = tmp_path / "other.lib"
    other.write_text(OWN.read_text().replace(SAFF, "oprix_dcvsl__other_1"))
    with pytest.raises(PathError, match=f"no function for the cells {SAFF}"):
        load_cells({SAFF}, own=other)


def test_saff_path_starts_at_its_clock_pin_and_kit_path_at_its_output():
    netlist, simulator = launch_case()
    assert launch_stages(netlist, simulator, launch_path("ra"), "case") == (1, 0)
    assert launch_stages(netlist, simulator, launch_path("rb"), "case") == (1, 1)
    assert launch_stages(netlist, simulator, launch_path("rb")[1:], "case") == (0, 0)


@pytest.mark.parametrize("stages", [launch_path()[1:], [launch_path("rb")[0], *launch_path()[1:]],
                                    [launch_path()[2], *launch_path()[1:]]])
def test_saff_path_without_its_clock_pin_fails(stages):
    netlist, simulator = launch_case()
    with pytest.raises(PathError, match="case gives no clock pin of ra"):
        launch_stages(netlist, simulator, stages, "case")


def test_path_without_a_register_output_fails():
    netlist, simulator = launch_case()
    with pytest.raises(PathError, match="case starts at no register output"):
        launch_stages(netlist, simulator, launch_path()[2:], "case")


def test_data_input_through_buffer_and_inverter(tmp_path):
    _netlist, simulator = launch_case()
    assert data_inputs(simulator, "ra", 1) == {"DIN": True}
    assert data_inputs(simulator, "ra", 0) == {"DIN": False}
    _netlist, simulator = launch_case(edited(tmp_path, "buf_1 in1 (.A(DIN), .X(d))", "inv_1 in1 (.A(DIN), .Y(d))"))
    assert data_inputs(simulator, "ra", 1) == {"DIN": False}
    assert data_inputs(simulator, "ra", 0) == {"DIN": True}


def test_data_input_through_logic_or_nothing_fails(tmp_path):
    _netlist, simulator = launch_case()
    with pytest.raises(PathError, match="rb/D is driven by g1"):
        data_inputs(simulator, "rb", 1)
    _netlist, simulator = launch_case(edited(tmp_path, ".D(d), .Q(a)", ".D(), .Q(a)"))
    with pytest.raises(PathError, match="the register ra has no D net"):
        data_inputs(simulator, "ra", 1)


def launch_deck(netlist, simulator, register, edge, clocked):
    stages = launch_path(register, edge)
    path = [(netlist.instances[each.instance][1][each.pin], each.edge) for each in stages[1:]]
    before, after, as_sta = sensitise(simulator, register, path, count=64)
    assert as_sta
    nets = {net for _cell, pins in netlist.instances.values() for net in pins.values() if net} | set(netlist.inputs)
    nodes = Nodes("vpwr", "vgnd", {net: net.lower() for net in nets})
    corner = SimpleNamespace(name="tt_027C_1v80", process="tt", temp=27.0, vdd=1.8)
    text = deck("case", corner, "flat.spice", "models.spice", nodes, netlist, simulator, before, after,
                stages[0 if clocked else 1], [("g", edge)], 0.5, clocked)
    sources = [line.split()[1] for line in text.splitlines() if line.startswith("v")]
    assert len(sources) == len(set(sources))
    return text.splitlines()


@pytest.mark.parametrize("edge, stored, data", [("rise", "v(a)=0 v(a_n)=1.8", "1.8"), ("fall", "v(a)=1.8 v(a_n)=0", "0")])
def test_saff_deck_clocks_the_register_with_d_at_the_new_value(edge, stored, data):
    lines = launch_deck(*launch_case(), "ra", edge, True)
    clock = [line for line in lines if line.startswith("vclk_")]
    assert clock == [f"vclk_clk_leaf clk_leaf 0 pwl(0 0 {START_NS * 1e-9:.9g} 0 {(START_NS + 0.1) * 1e-9:.9g} 1.8)"]
    assert f".ic {stored}" in lines
    assert f"vin_din din 0 {data}" in lines and "vin_clk clk 0 0" in lines
    assert not [line for line in lines if line.startswith(("vreg_a ", "vreg_a_n "))]
    assert "vreg_b b 0 dc 1.8" in lines or "vreg_b b 0 dc 0" in lines


def test_saff_deck_on_the_clock_port_has_one_source_there(tmp_path):
    path = edited(tmp_path, "sky130_fd_sc_hd__clkbuf_1 ck (.A(CLK), .X(clk_leaf));\n", "")
    path.write_text(path.read_text().replace(".CLK(clk_leaf)", ".CLK(CLK)"))
    lines = launch_deck(*launch_case(path), "ra", "rise", True)
    assert [line.split()[:2] for line in lines if line.split()[1:2] == ["clk"]] == [["vclk_clk", "clk"]]


def test_kit_register_deck_keeps_ideal_sources():
    lines = launch_deck(*launch_case(), "rb", "rise", False)
    assert not [line for line in lines if line.startswith((".ic", "vclk_"))]
    assert [line for line in lines if line.startswith("vreg_b b 0 pwl(0 0 2e-10 0 ")]
    assert "vin_din din 0 0" in lines


@pytest.mark.parametrize("edge, partner", [("rise", ("a_n", "fall")), ("fall", ("a_n", "rise"))])
def test_saff_rails_have_a_skew_and_its_clock_pin_none(edge, partner):
    netlist, simulator = launch_case()
    stages = launch_path("ra", edge)
    path = [(netlist.instances[each.instance][1][each.pin], each.edge) for each in stages[1:]]
    before, after, _as_sta = sensitise(simulator, "ra", path, count=64)
    outputs = [stages[0], stages[1], stages[3]]
    rows, partners = rail_plan(netlist, simulator, outputs, simulator.run(before), simulator.run(after), 4, {"ra"})
    assert [row.get("note") for row in rows] == [CLOCK, None, None]
    assert partners[0] == partner and rows[1]["partner_probe"] == 4
    found = skew_rows(rows, [0.0, 0.10, 0.20, 0.25, 0.14, 0.30])
    assert (found[0]["rise_ns"], found[0]["skew_ps"]) == (0.0, None)
    assert found[1]["skew_ps"] == (40.0 if edge == "rise" else -40.0)
    assert report.skew_text(found[0]) == "clock pin"

    rows, _partners = rail_plan(netlist, simulator, outputs[1:], simulator.run(before), simulator.run(after), 3)
    assert rows[0]["note"] == SOURCE


#------------------------------------------------------------------------------
# Missing inputs
#------------------------------------------------------------------------------

def test_missing_netlist(tmp_path):
    with pytest.raises(PathError, match="no gate-level netlist"):
        read_netlist(tmp_path / "6_final.v")


def test_missing_routed_block(tmp_path, capsys):
    stages = [{"pin": "ra/Q", "cell": "sky130_fd_sc_hd__dfxbp_1", "edge": "rise", "arrival_ns": 0.4, "slew_ns": 0.05}]
    sta = tmp_path / "sta.json"
    sta.write_text(json.dumps({"nosuch": {"tt_027C_1v80": {"stages": stages}}}))
    assert pathsim.main(["--sta", str(sta), "--corners", "tt_027C_1v80", "--out", str(tmp_path / "out.json")]) == 1
    assert "nosuch" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


def test_missing_sta(tmp_path, capsys):
    assert pathsim.main(["--sta", str(tmp_path / "sta.json"), "--out", str(tmp_path / "out.json")]) == 1
    assert "no STA results" in capsys.readouterr().err


#------------------------------------------------------------------------------
# Rail skew
#------------------------------------------------------------------------------

TT = SimpleNamespace(name="tt_027C_1v80", vdd=1.8)

# ra/Q rises, g1/X rises and g1/X_N falls, g2/X and g3/X rise
RAIL_NETS = [("a", "rise"), ("g", "rise"), ("s", "rise"), ("t", "rise")]


def load_path(text=None):
    path = CASES / "rail_path.v"
    if text is not None:
        path = text
    netlist = read_netlist(path)
    return netlist, simulator_of(netlist)


def plan(netlist, simulator, and2_pin="X", and2_edge="rise"):
    before, after, as_sta = sensitise(simulator, "ra", RAIL_NETS)
    assert as_sta
    outputs = [Stage("ra", "Q", "sky130_fd_sc_hd__dfxbp_1", "rise", 0.3, 0.05),
               Stage("g1", and2_pin, "oprix_dcvsl__and2_1", and2_edge, 0.5, 0.05),
               Stage("g2", "X", "oprix_dcvsl__d2s_1", "rise", 0.7, 0.05),
               Stage("g3", "X", "sky130_fd_sc_hd__buf_1", "rise", 0.9, 0.05)]
    return rail_plan(netlist, simulator, outputs, simulator.run(before), simulator.run(after), start=5)


def test_skew_sign_in_both_orders():
    assert rail_skew(0.30, 0.47) == 170.0
    assert rail_skew(0.47, 0.30) == -170.0


# Probe times: the four stage outputs, the endpoint, then the partner rail of g1
def test_skew_of_a_pair_from_either_rail():
    netlist, simulator = load_path()
    rows, partners = plan(netlist, simulator)
    assert partners == [("g_n", "fall")] and rows[1]["partner_probe"] == 5
    late = skew_rows(rows, [0.0, 0.10, 0.40, 0.55, 0.62, 0.27])[1]
    assert (late["rising"], late["rise_ns"], late["fall_ns"], late["skew_ps"]) == ("X", 0.10, 0.27, 170.0)
    early = skew_rows(rows, [0.0, 0.27, 0.40, 0.55, 0.62, 0.10])[1]
    assert (early["rise_ns"], early["fall_ns"], early["skew_ps"]) == (0.27, 0.10, -170.0)

    # The path through the complement rail gives the same pair
    rows, partners = plan(netlist, simulator, "X_N", "fall")
    assert partners == [("g", "rise")]
    found = skew_rows(rows, [0.0, 0.27, 0.40, 0.55, 0.62, 0.10])[1]
    assert (found["pins"], found["rising"], found["skew_ps"]) == (["X", "X_N"], "X", 170.0)
    assert found["nets"] == ["g", "g_n"]


def test_single_rail_stages_have_no_skew():
    netlist, simulator = load_path()
    rows, _partners = plan(netlist, simulator)
    found = skew_rows(rows, [0.0, 0.10, 0.40, 0.55, 0.62, 0.27])
    assert [row["skew_ps"] for row in found] == [None, 170.0, None, None]
    assert [row.get("note") for row in found] == [SOURCE, None, SINGLE, SINGLE]
    assert (found[2]["cell"], found[2]["rise_ns"], "fall_ns" in found[2]) == ("oprix_dcvsl__d2s_1", 0.40, False)
    assert found[3]["cell"] == "sky130_fd_sc_hd__buf_1"


def test_unconnected_partner_fails(tmp_path):
    text = (CASES / "rail_path.v").read_text().replace(".X_N(g_n)", ".X_N()").replace(".A_N(g_n)", ".A_N()")
    path = tmp_path / "open.v"
    path.write_text(text)
    netlist, simulator = load_path(path)
    with pytest.raises(PathError, match="g1/X_N is not connected"):
        plan(netlist, simulator)


def test_rail_that_never_crosses_fails(tmp_path):
    probes = [("a", "rise"), ("b", "fall")]
    text = "\n".join(["* one rail held low", "va a 0 pwl(0 0 0.1n 0 0.2n 1.8)", "vb b 0 dc 0", ".control",
                      "tran 1e-12 1n", *measures(probes, 0.9, 1.0), "quit", ".endc", ".end"]) + "\n"
    with pytest.raises(CharError):
        run_ngspice(text, tmp_path / "run")
    log = (tmp_path / "run" / "ngspice.log").read_text()
    with pytest.raises(PathError, match="could not measure the fall of b"):
        measure(log, TT, probes)


def test_measure_line_reads():
    probes = [("a", "rise"), ("b", "fall")]
    times = measure("R t_0=2.5e-10 v_0=1.8 t_1=4.2e-10 v_1=0.001\n", TT, probes)
    assert times == pytest.approx([0.0, 0.17])


@pytest.mark.parametrize("log, message", [
    ("ngspice-45 done\n",                                   "0 measurement lines"),
    ("R t_0=1e-10 v_0=1.8\nR t_0=1e-10 v_0=1.8\n",           "2 measurement lines"),
    ("R t_0=1e-10 v_0\n",                                   "cannot read 'v_0'"),
    ("R t_0=1e-10 w_0=1.8\n",                               "cannot read 'w_0=1.8'"),
    ("R t_0=1e-10 t_0=2e-10 v_0=1.8\n",                     "cannot read 't_0=2e-10'"),
    ("R t_0=1e-1O v_0=1.8\n",                               "could not measure the rise of a"),
    ("R t_0=1e-10\n",                                       "could not measure the rise of a"),
])
def test_garbled_or_missing_measure_line_fails(log, message):
    with pytest.raises(PathError, match=message):
        measure(log, TT, [("a", "rise")])


#------------------------------------------------------------------------------
# Skew record and report
#------------------------------------------------------------------------------

def git(root, *words):
    subprocess.run(["git", "-c", "user.name=pathsim", "-c", "user.email=pathsim@example.invalid", *words],
                   cwd=root, check=True, capture_output=True)


def test_record_names_its_commit(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "a.cdl").write_text("* a\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "cells")
    header = pathsim.provenance(["--record", "skew.json"], root=tmp_path)
    assert header["commit"] == header["cells_commit"] != ""
    assert header["command"] == "python3 block/pathsim.py --record skew.json"

    (tmp_path / "cells" / "a.cdl").write_text("* a, resized\n")
    with pytest.raises(PathError, match="uncommitted changes"):
        pathsim.provenance([], root=tmp_path)


SKEW = [{"stage": 0, "pin": "ra/Q", "cell": "sky130_fd_sc_hd__dfxbp_1", "pins": ["Q"], "rise_ns": 0.0,
         "skew_ps": None, "note": SOURCE},
        {"stage": 1, "pin": "g1/X", "cell": "oprix_dcvsl__and2_1", "pins": ["X", "X_N"], "rising": "X",
         "rise_ns": 0.1, "fall_ns": 0.27, "skew_ps": 170.0},
        {"stage": 2, "pin": "g2/X", "cell": "oprix_dcvsl__d2s_1", "pins": ["X"], "rise_ns": 0.4,
         "skew_ps": None, "note": SINGLE}]
RECORD = {"generator": "block/pathsim.py", "command": "python3 block/pathsim.py --record skew.json",
          "commit": "0000000", "cells_commit": "0000000", "run_utc": "run time",
          "blocks": {"dcvsl": {"tt_027C_1v80": {"rail_skew": SKEW[:2]}}}}


def test_report_shows_both_tables():
    present, recorded = report.skew_tables({"dcvsl": {"tt_027C_1v80": {"rail_skew": SKEW}}}, RECORD)
    text = "\n".join(report.skew_section(present, recorded, RECORD, "1111111"))
    assert "g1 X, X_N" in text and "+170.0" in text
    assert "ideal sources" in text and "single rail" in text and "not on the path" in text
    assert "record of commit 0000000" in text


@pytest.mark.parametrize("field", ["commit", "cells_commit", "blocks"])
def test_record_without_a_field_fails(field):
    record = {key: value for key, value in RECORD.items() if key != field}
    with pytest.raises(ReportError, match=f"no {field} field"):
        report.skew_tables({"dcvsl": {"tt_027C_1v80": {"rail_skew": SKEW}}}, record)


def test_garbled_skew_row_fails():
    rows = [{key: value for key, value in SKEW[1].items() if key != "fall_ns"}]
    with pytest.raises(ReportError, match="g1/X lacks rise_ns or fall_ns"):
        report.skew_tables({"dcvsl": {"tt_027C_1v80": {"rail_skew": rows}}}, RECORD)
    with pytest.raises(ReportError, match="cannot read the rail skew row"):
        report.skew_tables({"dcvsl": {"tt_027C_1v80": {"rail_skew": ["g1/X +170"]}}}, RECORD)


def test_path_result_without_skew_fails():
    with pytest.raises(ReportError, match="no rail skew"):
        report.skew_tables({"dcvsl": {"tt_027C_1v80": {"spice_delay_ns": 1.2}}}, RECORD)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ReportError, match="no rail skew record"):
        report.load(tmp_path / "rail_skew_before.json", "rail skew record")


ARRIVALS = [{"pin": "r/Q", "cell": "sky130_fd_sc_hd__dfxtp_1", "edge": "fall", "sta_ns": 0.0, "spice_ns": 0.0,
             "worst_edge": "rise", "worst_sta_ns": 0.0},
            {"pin": "g/Y", "cell": "sky130_fd_sc_hd__o41ai_1", "edge": "rise", "sta_ns": 0.8, "spice_ns": 0.72,
             "worst_edge": "rise", "worst_sta_ns": 0.9},
            {"pin": "s/D", "cell": "sky130_fd_sc_hd__dfxtp_1", "edge": "rise", "sta_ns": 0.8, "spice_ns": 0.72,
             "worst_edge": "rise", "worst_sta_ns": 0.9}]


def test_stage_table_for_a_path_off_stas_edges():
    paths = {"dcvsl": {"tt_027C_1v80": {"edges_as_sta": True, "arrivals": []}},
             "synth": {"ss_125C_1v60": {"edges_as_sta": False, "arrivals": ARRIVALS}}}
    text = "\n".join(report.stage_section(paths))
    row = next(line for line in text.splitlines() if line.startswith("synth"))
    assert row.split() == ["synth", "ss_125C_1v60", "g/Y", "kit", "o41ai_1", "rise", "0.900", "rise", "0.800", "0.720",
                           "-10.0"]
    assert "s/D" not in text and "dcvsl" not in text
    assert report.stage_section({"dcvsl": paths["dcvsl"], "synth": {}}) == []


def test_stage_without_its_edges_fails():
    arrivals = [ARRIVALS[0], {key: value for key, value in ARRIVALS[1].items() if key != "worst_edge"}]
    with pytest.raises(ReportError, match="g/Y lacks its edges"):
        report.stage_section({"dcvsl": {}, "synth": {"ss_125C_1v60": {"edges_as_sta": False, "arrivals": arrivals}}})


def test_path_result_from_an_older_pathsim_fails():
    with pytest.raises(ReportError, match="synth at ss_125C_1v60 has no nets_as_sta"):
        report.path_field({"sta_delay_ns": 2.6}, "nets_as_sta", "synth", "ss_125C_1v60")
