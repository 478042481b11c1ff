#==============================================================================
# test_characterise.py : deck, ngspice log, netlist ports and cell logic
#==============================================================================

import itertools
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "layout"))
from characterise import (HOLD_NS, SETTLED, TRANSIENT_OPTIONS, CharError, Corner, corner_models, deck, entry_levels,
                          events, geometric, grid, held_nodes, history_deck, inner_nets, main, max_step_ps,
                          measure_names, parse_log, reduce, run_ngspice, subckt_ports)
from kit import kit_file
from logic import CellLogic, complement_network, evaluate, parse

AND2       = "oprix_dcvsl__and2_1"
AO21       = "oprix_dcvsl__ao21_1"
CORNER     = Corner("ss_125C_1v60", "ss", 1.6, 125.0)
KIT_SLEWS  = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
GOOD_LOG   = """\
Circuit: * oprix_dcvsl__and2_1 at tt_027C_1v80
L 0 i_vvpwr=-1.25e-12 i_vvpb=0
Note: a line that is not a measure
L 1 i_vvpwr=-2e-12 i_vvpb=3.5e-16
R 0 t_mid_x=1.2e-10 v_end_x=1.8 q_vvpwr=-4e-15
"""
NAMES      = {"L": ["i_vvpwr", "i_vvpb"], "R": ["t_mid_x", "v_end_x", "q_vvpwr"]}
GOOD_RUN   = "R 0 t_mid_x=1.2e-10 v_end_x=1.8 q_vvpwr=-4e-15"
MODELS     = """\
* models
.lib tt
.param corner_factor=1
.include typical.spice
.endl tt

.lib ss
* slow
.param corner_factor=1
.include "slow/fet.spice"
.endl ss
"""


#------------------------------------------------------------------------------
# parse_log
#------------------------------------------------------------------------------

def test_good_log_reads():
    found = parse_log(GOOD_LOG, 2, 1, NAMES)
    assert found["L"] == {0: {"i_vvpwr": -1.25e-12, "i_vvpb": 0.0}, 1: {"i_vvpwr": -2e-12, "i_vvpb": 3.5e-16}}
    assert found["R"] == {0: {"t_mid_x": 1.2e-10, "v_end_x": 1.8, "q_vvpwr": -4e-15}}


@pytest.mark.parametrize("line, message", [
    ("R x t=1",                                    r"cannot read the ngspice line 'R x t=1'"),
    ("R 0 t_mid_x 1.2e-10",                        r"cannot read 't_mid_x' in the ngspice line"),
    ("R 0 t_mid_x= v_end_x=1.8 q_vvpwr=-4e-15",    r"a measure failed: 't_mid_x='"),
    ("R 0 t_mid_x=nan v_end_x=1.8 q_vvpwr=-4e-15", r"a measure is not finite: 't_mid_x=nan'"),
    ("R 0 t_mid_x=1.2e-10 q_vvpwr=-4e-15",         r"the ngspice line R 0 has no v_end_x$"),
    ("R 0 t_mid_x=1.2e-10 v_end_x=1.8 q_vvpwr=-4e-15 t_low_x=1e-10",
                                                   r"the ngspice line R 0 has an unknown t_low_x$"),
])
def test_bad_run_line_fails(line, message):
    log = GOOD_LOG.replace(GOOD_RUN, line)
    with pytest.raises(CharError, match=message):
        parse_log(log, 2, 1, NAMES)


def test_missing_run_line_fails():
    with pytest.raises(CharError, match=r"no R line for run 1 \(of 2\)"):
        parse_log(GOOD_LOG, 2, 2, NAMES)


def test_missing_leakage_line_fails():
    log = GOOD_LOG.replace("L 1 i_vvpwr=-2e-12 i_vvpb=3.5e-16\n", "")
    with pytest.raises(CharError, match=r"no L line for run 1 \(of 2\)"):
        parse_log(log, 2, 1, NAMES)


def test_repeated_run_line_fails():
    with pytest.raises(CharError, match=r"two R lines for run 0"):
        parse_log(GOOD_LOG + GOOD_RUN + "\n", 2, 1, NAMES)


def test_run_line_past_the_last_fails():
    with pytest.raises(CharError, match=r"the line R 1, past the last run \(0\)"):
        parse_log(GOOD_LOG + GOOD_RUN.replace("R 0", "R 1") + "\n", 2, 1, NAMES)


#------------------------------------------------------------------------------
# Models
#------------------------------------------------------------------------------

@pytest.fixture
def models(tmp_path):
    (tmp_path / "slow").mkdir()
    (tmp_path / "slow" / "fet.spice").write_text("* fet\n")
    (tmp_path / "typical.spice").write_text("* fet\n")
    path = tmp_path / "models.lib.spice"
    path.write_text(MODELS)
    return path


def test_corner_section_expands_with_absolute_paths(models):
    fet = models.parent / "slow" / "fet.spice"
    assert corner_models(models, "ss") == [".param corner_factor=1", f'.include "{fet}"']


@pytest.mark.parametrize("old, new, message", [
    (".lib ss\n",                 ".lib sf\n",                  r"no complete .lib ss section"),
    (".endl ss\n",                "",                           r"no complete .lib ss section"),
    ('.include "slow/fet.spice"', ".include slow/absent.spice", r"includes slow/absent.spice, which is missing"),
    ("* slow\n",                  ".lib other.spice tt\n",      r"cannot expand the line '.lib other.spice tt'"),
    ("* slow\n",                  "+ corner_factor=1\n",        r"cannot expand the line '\+ corner_factor=1'"),
])
def test_bad_corner_section_fails(models, old, new, message):
    models.write_text(MODELS.replace(old, new))
    with pytest.raises(CharError, match=message):
        corner_models(models, "ss")


def test_missing_model_library_fails(tmp_path):
    with pytest.raises(CharError, match="cannot read the models"):
        corner_models(tmp_path / "absent.lib.spice", "ss")


@pytest.mark.parametrize("section", ["tt", "ss"])
def test_kit_sections_expand(section):
    lines = corner_models(kit_file("models"), section)
    assert any(line.endswith(f'parameters_fet_{section}.spice"') for line in lines)
    assert any(line.endswith('models_fet.spice"') for line in lines)


#------------------------------------------------------------------------------
# Netlist and main
#------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="no extracted netlist"):
        subckt_ports(tmp_path / "absent.spice", AND2)


def test_netlist_without_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt oprix_dcvsl__ao21_1 A1 A1_N A2 A2_N B1 B1_N X X_N VGND VNB VPB VPWR\n.ends\n")
    with pytest.raises(CharError, match=f"no .subckt {AND2}"):
        subckt_ports(netlist, AND2)


def test_main_without_netlist_exits(tmp_path):
    out = tmp_path / "and2.json"
    with pytest.raises(SystemExit) as failure:
        main([AND2, CORNER.name, "--netlist", str(tmp_path / "absent.spice"), "--out", str(out)])
    assert str(failure.value.code).startswith("characterise: ")
    assert "no extracted netlist" in str(failure.value.code)
    assert not out.exists()


#------------------------------------------------------------------------------
# Grid
#------------------------------------------------------------------------------

def test_slew_axis_is_the_kit_index():
    # The kit prints this index to six figures, the grid to seven.
    assert geometric(0.01, 1.5) == pytest.approx(KIT_SLEWS, rel=1e-5)


#------------------------------------------------------------------------------
# Logic
#------------------------------------------------------------------------------

def as_set(states):
    return {frozenset(state.items()) for state in states}


@pytest.mark.parametrize("inputs", [["A1", "A2", "B1"], ["B1", "A2", "A1"]])
def test_ao21_side_states_of_b1(inputs):
    logic = CellLogic("oprix_dcvsl__ao21_1", inputs, "X", "(A1 & A2) | B1")
    expected = [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert len(logic.side_states("B1")) == 3
    assert as_set(logic.side_states("B1")) == as_set(expected)


@pytest.mark.parametrize("inputs", [["A", "B"], ["B", "A"]])
def test_and2_side_states_of_a(inputs):
    logic = CellLogic(AND2, inputs, "X", "A & B")
    assert logic.side_states("A") == [{"B": 1}]


def test_complement_of_and_is_or():
    assert complement_network(parse("A & B")) == ("|", "A_N", "B_N")


def test_complement_of_xnor_by_truth_table():
    tree = parse("!(A ^ B)")
    dual = complement_network(tree)
    for a, b in itertools.product((0, 1), repeat=2):
        rails = {"A": a, "B": b, "A_N": 1 - a, "B_N": 1 - b}
        assert evaluate(dual, rails) == (not evaluate(tree, rails))


#------------------------------------------------------------------------------
# reduce
#------------------------------------------------------------------------------

def test_unsettled_output_fails():
    logic = CellLogic(AND2, ["A", "B"], "X", "A & B")
    event = events(logic)[0]
    assert event.after["X"] == 1
    leakage = {k: {"i_vvpwr": 0.0, "i_vvpb": 0.0, "v_x": 0.0, "v_x_n": 0.0} for k in range(4)}
    measured = {"L": leakage, "R": {0: {"v_end_x": 0.5 * CORNER.vdd, "v_end_x_n": 0.0}}}
    with pytest.raises(CharError, match="X has not settled by"):
        reduce(AND2, logic, CORNER, [{"event": event, "slew": 0, "load": 0}], ["vvpwr", "vvpb"], measured)


@pytest.mark.parametrize("charges", [(2e-15, 5e-15, 3e-15), (5e-15, 3e-15, 2e-15), (3e-15, 2e-15, 5e-15)])
def test_pin_capacitance_is_the_greatest_over_side_states(charges):
    logic = CellLogic(AO21, ["A1", "A2", "B1"], "X", "(A1 & A2) | B1")
    axes = {"slews_ns": [0.05], "loads_pf": [0.0005]}
    sources = ["vvpwr", "vvpb", *(f"v{pin.lower()}" for true in logic.inputs for pin in (true, true + "_N"))]
    leakage = {k: {**{f"i_{name}": 0.0 for name in sources}, "v_x": 0.0, "v_x_n": 0.0} for k in range(8)}
    runs, measured, rising = [], {"L": leakage, "R": {}}, iter(charges)
    for k, event in enumerate(events(logic)):
        values = {f"q_{name}": -1e-15 for name in sources}
        for pin in ("X", "X_N"):
            tag = pin.lower()
            values |= {f"t_mid_{tag}": 2e-10, f"t_low_{tag}": 1.9e-10, f"t_high_{tag}": 2.1e-10,
                       f"v_end_{tag}": event.after[pin] * CORNER.vdd}
        if (event.pin, event.edge) == ("B1", "rise"):
            values["q_vb1"] = -next(rising)
        runs.append({"event": event, "slew": 0, "load": 0})
        measured["R"][k] = values
    result = reduce(AO21, logic, CORNER, runs, sources, measured, axes)
    assert result["capacitance_pf"]["B1"]["rise"] == pytest.approx(5e-15 * 1e12 / CORNER.vdd)
    assert result["capacitance_pf"]["B1"]["fall"] == pytest.approx(1e-15 * 1e12 / CORNER.vdd)


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

AND2_NETLIST = f"""\
.subckt {AND2} A A_N B B_N VGND VNB VPB VPWR X X_N
X0 fn A mid VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15
X1 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 cn fn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 X fn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw0 A fn 3e-17
Cw1 cn VGND 1e-16
.ends
"""


def and2_history(logic):
    """Levels an event as a history run would leave them, each a little apart so that they can be told."""
    return [{"x": event.before["X"] * CORNER.vdd, "x_n": event.before["X_N"] * CORNER.vdd,
             "xdut.fn": 0.1 * k, "xdut.mid": 0.5 + 0.01 * k} for k, event in enumerate(events(logic))]


@pytest.fixture
def and2_netlist(tmp_path):
    netlist = tmp_path / "and2.spice"
    netlist.write_text(AND2_NETLIST)
    return netlist


@pytest.fixture
def and2_deck(and2_netlist, models):
    logic = CellLogic(AND2, ["A", "B"], "X", "A & B")
    text, runs, sources = deck(AND2, logic, CORNER, and2_netlist, models, and2_history(logic))
    return text.splitlines(), runs, sources, measure_names(logic)


@pytest.mark.parametrize("load_pf, step_ps", [
    (0.0005, 10.0),
    (0.0249, 10.0),
    (0.025,  10.0),
    (0.0251, 10.04),
    (0.1,    40.0),
])
def test_max_step_is_the_greater_of_floor_and_load_share(load_pf, step_ps):
    assert max_step_ps(load_pf) == pytest.approx(step_ps)


def test_deck_has_one_transient_a_run_with_its_load_step(and2_deck):
    lines, runs, _, _ = and2_deck
    transients = [line for line in lines if line.startswith("tran ")]
    assert len(transients) == len(runs) == 4 * 49
    load, steps = None, []
    for line in lines:
        if line.startswith("alter cx ="):
            load = float(line.split("=")[1]) * 1e12
        elif line.startswith("tran "):
            steps.append((load, float(line.split()[4]) * 1e12))
    assert sorted({load for load, _ in steps}) == pytest.approx(grid()["loads_pf"], rel=1e-5)
    assert {step for _, step in steps} > {10.0}
    for load, step in steps:
        assert step == pytest.approx(max_step_ps(load), rel=1e-5)


def test_deck_saves_every_measured_vector(and2_deck):
    lines, _, _, _ = and2_deck
    saves = [line for line in lines if line.startswith("save ")]
    assert len(saves) == 1 + 4 and len(set(saves)) == 1
    saved = set(saves[0].split()[1:])
    used = set()
    for line in lines:
        if line.startswith(("meas ", "let ")):
            used |= {name.lower() for name in re.findall(r"\bv\((\w+)\)", line)}
            used |= {f"{name.lower()}#branch" for name in re.findall(r"\bi\((\w+)\)", line)}
    assert used and used <= saved


def test_deck_echoes_exactly_the_names_it_expects(and2_deck):
    lines, runs, _, names = and2_deck
    for kind, count in (("L", 4), ("R", len(runs))):
        echoes = [line for line in lines if line.startswith(f"echo {kind} ")]
        assert len(echoes) == count
        for line in echoes:
            assert [word.split("=")[0] for word in line.split()[3:]] == names[kind]


def test_deck_measures_every_echoed_name_of_its_run(and2_deck):
    lines, _, _, names = and2_deck
    measured, checked = [], 0
    for line in lines:
        if line.startswith("tran "):
            measured = []
        elif line.startswith("meas tran "):
            measured.append(line.split()[2])
        elif line.startswith("echo R "):
            assert measured == names["R"]
            checked += 1
    assert checked == 4 * 49


def test_transient_options_follow_the_leakage_points(and2_deck):
    lines, _, _, _ = and2_deck
    last_op = max(k for k, line in enumerate(lines) if line == "op")
    first_tran = next(k for k, line in enumerate(lines) if line.startswith("tran "))
    assert lines.index(f"option {TRANSIENT_OPTIONS}") in range(last_op, first_tran)


def test_run_ngspice_writes_the_seed_only_when_given(tmp_path):
    deck = "* title\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    run_ngspice(deck, tmp_path / "plain")
    run_ngspice(deck, tmp_path / "seeded", seed=7)
    assert (tmp_path / "plain" / "deck.sp").read_text() == deck
    assert (tmp_path / "seeded" / "deck.sp").read_text() == deck.replace("* title\n", "* title\n.option seed=7\n")


def test_seed_repeats_the_gaussian_draws(tmp_path):
    deck = ("* draws\n.param x = agauss(0, 1, 1)\nr1 a 0 {1k * (1 + 0.1 * x)}\nv1 a 0 1\n.control\nop\n"
            "let current = -i(v1)\necho \"current = $&current\"\nquit\n.endc\n.end\n")
    current = {}
    for name, seed in (("first", 7), ("again", 7), ("other", 8)):
        log = run_ngspice(deck, tmp_path / name, seed=seed)
        current[name] = float(re.search(r"^current = (\S+)$", log, re.M).group(1))
    assert current["first"] == current["again"]
    assert current["first"] != current["other"]


#------------------------------------------------------------------------------
# History of each event
#------------------------------------------------------------------------------

def test_inner_nets_leave_out_the_ports(and2_netlist):
    assert inner_nets(and2_netlist, AND2) == ["fn", "mid", "cn"]


@pytest.mark.parametrize("old, new, message", [
    ("Cw1 cn VGND 1e-16", "L1 cn VGND 1n",                            r"cannot read the line 'L1 cn VGND 1n'"),
    ("Cw1 cn VGND 1e-16", "Cw1 cn 1e-16",                             r"cannot read the line 'Cw1 cn 1e-16'"),
    ("X2 cn fn VPWR VPB sky130_fd_pr__pfet_01v8", "X2 sky130_fd_pr__pfet_01v8", r"'X2 sky130_fd_pr__pfet_01v8 w=0.42"),
    (".ends\n",                    "",                                  r"no complete .subckt"),
])
def test_unreadable_netlist_fails(and2_netlist, old, new, message):
    and2_netlist.write_text(AND2_NETLIST.replace(old, new))
    with pytest.raises(CharError, match=message):
        inner_nets(and2_netlist, AND2)


def test_inner_nets_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(CharError, match="cannot read the netlist"):
        inner_nets(tmp_path / "absent.spice", AND2)


def test_held_nodes_are_the_outputs_and_the_inner_nets(and2_netlist):
    logic = CellLogic(AND2, ["A", "B"], "X", "A & B")
    assert held_nodes(AND2, logic, and2_netlist) == ["x", "x_n", "xdut.fn", "xdut.mid", "xdut.cn"]


def test_history_enters_the_state_before_each_event(and2_netlist, models):
    logic = CellLogic(AND2, ["A", "B"], "X", "A & B")
    text, nodes = history_deck(AND2, logic, CORNER, and2_netlist, models)
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("tran ")] == [f"tran 1e-12 {HOLD_NS * 1e-9:.9g} 0 1e-10"] * 4
    sources = [line for line in lines if line.startswith("alter @v")]
    for k, event in enumerate(events(logic)):
        pair = sources[4 * k:4 * k + 4]
        for pin, line in zip(("A", "A_N", "B", "B_N"), pair):
            levels = [float(word) for word in line.split("= [")[1].rstrip(" ]").split()[1::2]]
            if pin in (event.pin, event.pin + "_N"):
                assert levels[0] == event.after[pin] * CORNER.vdd and levels[-1] == event.before[pin] * CORNER.vdd
            else:
                assert set(levels) == {event.before[pin] * CORNER.vdd}
    echoes = [line for line in lines if line.startswith("echo R ")]
    assert len(echoes) == 4
    assert all(len(line.split()) == 3 + len(nodes) for line in echoes)


@pytest.mark.parametrize("share, settled", [(0.99, True), (1.01, False)])
def test_history_output_must_stand_at_its_level(share, settled):
    logic = CellLogic(AND2, ["A", "B"], "X", "A & B")
    nodes = ["x", "x_n", "xdut.fn"]
    measured = {"R": {}}
    inward = share * SETTLED * CORNER.vdd
    for k, event in enumerate(events(logic)):
        x = CORNER.vdd - inward if event.before["X"] else inward
        measured["R"][k] = {"h_0": x, "h_1": event.before["X_N"] * CORNER.vdd, "h_2": 0.3}
    if settled:
        assert [levels["xdut.fn"] for levels in entry_levels(AND2, logic, CORNER, nodes, measured)] == [0.3] * 4
    else:
        with pytest.raises(CharError, match=f"X stands at .* V {HOLD_NS:g} ns after"):
            entry_levels(AND2, logic, CORNER, nodes, measured)


def test_each_event_runs_from_its_own_history(and2_deck):
    lines, runs, _, _ = and2_deck
    logic = CellLogic(AND2, ["A", "B"], "X", "A & B")
    history = and2_history(logic)
    ic = next(line for line in lines if line.startswith(".ic "))
    assert ic.split()[1:] == [f"v({name})={{hold_{n}}}" for n, name in enumerate(history[0])]
    resets = [k for k, line in enumerate(lines) if line == "reset"]
    assert len(resets) == 4
    assert max(k for k, line in enumerate(lines) if line == "op") < resets[0]
    for event_number, at in enumerate(resets):
        assert lines[at - len(history[0]):at] == [f"alterparam hold_{n}={value:.9g}" for n, value in enumerate(history[event_number].values())]
        assert lines[at + 1] == f"option {TRANSIENT_OPTIONS}" and lines[at + 2].startswith("save ")
        following = resets[event_number + 1] if event_number + 1 < len(resets) else len(lines)
        assert sum(line.startswith("tran ") for line in lines[at:following]) == 49
    assert [run["event"] for run in runs[::49]] == events(logic)


@pytest.mark.parametrize("change", ["one short", "other nodes"])
def test_histories_that_do_not_fit_fail(and2_netlist, models, change):
    logic = CellLogic(AND2, ["A", "B"], "X", "A & B")
    history = and2_history(logic)
    if change == "one short":
        history, message = history[:-1], "3 histories for 4 events"
    else:
        history[2] = {**history[2], "xdut.cn": 1.0}
        message = "the histories hold different nodes"
    with pytest.raises(CharError, match=message):
        deck(AND2, logic, CORNER, and2_netlist, models, history)


def test_reset_takes_the_held_level_and_the_operating_point_ignores_it(tmp_path):
    deck = ("* floating node\n.param hold_0=0\nr1 f 0 1e15\nc1 f 0 1f\n.ic v(f)={hold_0}\n.control\nop\n"
            "let free = v(f)\necho \"free = $&free\"\ndestroy all\nalterparam hold_0=0.7\nreset\n"
            "option trtol=0.25\ntran 1p 10p\nlet held = v(f)[0]\necho \"held = $&held\"\nquit\n.endc\n.end\n")
    log = run_ngspice(deck, tmp_path)
    assert float(re.search(r"^free = (\S+)$", log, re.M).group(1)) == pytest.approx(0, abs=1e-9)
    assert float(re.search(r"^held = (\S+)$", log, re.M).group(1)) == pytest.approx(0.7)
