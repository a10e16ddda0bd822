import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from snugring import characterise as c
from snugring import liberty
from snugring import verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
TT = c.CORNERS["tt"]


def inverter():
    return c.CellInfo("INV_X1", 4, ["A"], ["Y"], {"Y": "!A"})


def c_element():
    return c.read_cell("C2_X1")


def write_cell(root, name, text):
    folder = root / "cells" / name
    folder.mkdir(parents=True)
    (folder / "cell.toml").write_text(text)
    return root


def fake_values(deck, vdd, leaks=None):
    """Results of a clean run of every grid point of a deck, with the given supply current
    in each stable state (10 pA more in each state than in the one before, unless given)."""
    states = c.stable_states(deck.cell)
    leaks = leaks or [-1e-11 * (index + 1) for index in range(len(states))]
    values = {}
    for index, (vector, _) in enumerate(states if deck.leakage else []):
        values[f"leak{index}_supply"] = leaks[index]
        for pin, level in vector.items():
            values[f"leak{index}_{pin}"] = -1e-12 * level
        if deck.cell.states:
            for k, level in enumerate(c.output_levels(deck.cell, vector, states[index][1]).values()):
                values[f"leak{index}_out{k}"] = level * vdd
    for run in deck.runs:
        values[run.key + "supply"] = -1e-15
        values[run.key + "charge"] = -4e-15 if run.into == "rise" else 4e-15
        for output, edge in run.side.moves.items():
            name = f"{run.key}o{deck.cell.outputs.index(output)}"
            values[name + "before"] = 0.0 if edge == "rise" else vdd
            values[name + "after"] = vdd if edge == "rise" else 0.0
            values[name + "delay"] = 2e-11
            values[name + "slew"] = 1e-11
    return values


def decks_of(cell, netlist=Path("x")):
    """The leakage deck and the deck of the first input that moves an output."""
    decks = c.plan_decks(cell, TT, netlist)
    return decks[0], decks[1]


# functions

@pytest.mark.parametrize("text, values, result", [
    ("!A", {"A": 0}, 1),
    ("!A", {"A": 1}, 0),
    ("A&B|C", {"A": 0, "B": 1, "C": 1}, 1),
    ("A&(B|C)", {"A": 0, "B": 1, "C": 1}, 0),
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, 1),
    ("!(A|B)", {"A": 0, "B": 0}, 1),
    ("1", {}, 1),
    ("0", {}, 0),
])
def test_functions(text, values, result):
    assert c.evaluate(text, values) == result


@pytest.mark.parametrize("text", ["A&", "(A", "A)", "A+B", "Q", "", "A B"])
def test_garbled_function_fails(text):
    with pytest.raises(ValueError):
        c.evaluate(text, {"A": 1, "B": 0})


# arcs

def test_inverter_has_one_negative_arc():
    arcs = c.find_arcs(inverter())
    assert [(arc.input, arc.output, arc.sense, arc.side_states) for arc in arcs] == \
        [("A", "Y", "negative_unate", {"rise": [{}], "fall": [{}]})]


def test_and_gate_arcs_take_the_enabling_side_state():
    cell = c.read_cell("AND2", CASES)
    arcs = c.find_arcs(cell)
    assert [(arc.input, arc.sense, arc.side_states) for arc in arcs] == \
        [("A", "positive_unate", {"rise": [{"B": 1}], "fall": [{"B": 1}]}),
         ("B", "positive_unate", {"rise": [{"A": 1}], "fall": [{"A": 1}]})]


def test_c_element_arcs_start_from_the_held_state():
    arcs = c.find_arcs(c_element())
    assert [(arc.input, arc.sense, arc.side_states) for arc in arcs] == [
        ("A", "positive_unate", {"rise": [{"B": 1, "IQ": 0}], "fall": [{"B": 0, "IQ": 1}]}),
        ("B", "positive_unate", {"rise": [{"A": 1, "IQ": 0}], "fall": [{"A": 0, "IQ": 1}]}),
    ]


def test_c_element_holds_six_states():
    cell = c_element()
    assert c.conditions(cell) == ["!A&!B&!Y", "!A&B&!Y", "!A&B&Y", "A&!B&!Y", "A&!B&Y", "A&B&Y"]
    table = c.statetable(cell)
    assert (table.inputs, table.nodes) == (["A", "B"], ["IQ"])
    assert table.rows == [(["L", "L"], ["L"]), (["L", "H"], ["N"]), (["H", "L"], ["N"]), (["H", "H"], ["H"])]


def test_c_element_runs_start_from_each_side_state():
    leak, deck = decks_of(c_element())
    assert (leak.part, leak.leakage, leak.runs) == ("leakage", True, [])
    assert deck.part == "A" and len(deck.runs) == 2 * len(c.SLEWS) * len(c.LOADS)
    first, last = deck.runs[0], deck.runs[-1]
    assert (first.into, first.side.vector, first.side.state, first.side.moves) == \
        ("rise", {"A": 0, "B": 1}, {"IQ": 0}, {"Y": "rise"})
    assert (last.into, last.side.vector, last.side.state, last.side.moves) == \
        ("fall", {"A": 1, "B": 0}, {"IQ": 1}, {"Y": "fall"})
    assert last.after == ({"A": 0, "B": 0}, {"IQ": 1})


def test_every_side_state_of_an_input_edge_is_run():
    cell = c.CellInfo("AO", 8, ["A", "B", "C"], ["Y"], {"Y": "A & (B | C)"})
    arc = c.find_arcs(cell)[0]
    assert arc.side_states["rise"] == [{"B": 0, "C": 1}, {"B": 1, "C": 0}, {"B": 1, "C": 1}]
    _, deck = decks_of(cell)
    sides = {(run.into, run.side_index, tuple(run.side.vector.values())) for run in deck.runs}
    assert sides == {("rise", 0, (0, 0, 1)), ("rise", 1, (0, 1, 0)), ("rise", 2, (0, 1, 1)),
                     ("fall", 0, (1, 0, 1)), ("fall", 1, (1, 1, 0)), ("fall", 2, (1, 1, 1))}


def set_latch():
    return c.read_cell("SETLATCH", CASES)


def test_set_latch_has_one_edge_arcs():
    arcs = c.find_arcs(set_latch())
    assert [(arc.input, arc.output, arc.sense, arc.side_states) for arc in arcs] == [
        ("S", "Q", "positive_unate", {"rise": [{"R_N": 1, "IQ": 0}], "fall": []}),
        ("R_N", "Q", "positive_unate", {"rise": [], "fall": [{"S": 0, "IQ": 1}]}),
    ]


def test_set_latch_runs_only_the_edges_that_move_its_output():
    decks = c.plan_decks(set_latch(), TT, Path("x"))
    assert [(deck.part, {(run.into, tuple(run.side.moves.items())) for run in deck.runs})
            for deck in decks] == [
        ("leakage", set()),
        ("S", {("rise", (("Q", "rise"),))}),
        ("R_N", {("fall", (("Q", "fall"),))}),
    ]


def test_one_edge_input_gets_the_capacitance_of_that_edge():
    cell = set_latch()
    decks = c.plan_decks(cell, TT, Path("x"))
    results = [(deck, fake_values(deck, 1.2)) for deck in decks]
    built = c.build_cell(cell, results)
    pins = {pin.name: pin for pin in built.pins}
    assert pins["S"].capacitance == (pytest.approx(4e-15 / 1.2 * 1e12), None)
    assert pins["R_N"].capacitance == (None, pytest.approx(4e-15 / 1.2 * 1e12))
    timings = {timing.related_pin: set(timing.tables) for timing in pins["Q"].timings}
    assert timings == {"S": {"cell_rise", "rise_transition", "rise_power"},
                       "R_N": {"cell_fall", "fall_transition", "fall_power"}}
    text = liberty.write(liberty.Library("snugring_tt", 1.2, 25, c.SLEWS, c.LOADS, [built],
                                         (50, 30, 70), "test"))
    group = liberty.parse(text).child("cell", "SETLATCH")
    assert "fall_capacitance" not in group.child("pin", "S").attributes
    assert "rise_capacitance" not in group.child("pin", "R_N").attributes


def test_illegal_input_code_is_never_a_side_state():
    cell = c.read_cell("RAILS", CASES)
    states = c.stable_states(cell)
    assert all(not (vector["A_T"] and vector["A_F"]) for vector, _ in states)
    for arc in c.find_arcs(cell):
        for sides in arc.side_states.values():
            assert all(not (side.get("A_T") and side.get("A_F")) for side in sides)
    assert [(arc.input, arc.output, len(arc.side_states["rise"]), len(arc.side_states["fall"]))
            for arc in c.find_arcs(cell)] == [("A_T", "Q_T", 1, 0), ("CLR", "Q_T", 1, 3),
                                              ("A_T", "V", 1, 0), ("CLR", "V", 1, 3)]


def test_state_that_legal_inputs_never_reach_is_left_out():
    cell = c.CellInfo("KEEP", 4, ["A", "B"], ["Y"], {"Y": "IQ"}, states={"IQ": "A & B | IQ"},
                      legal="!B")
    assert c.stable_states(cell) == []
    cell.legal = "1"
    assert len(c.stable_states(cell)) == 4


def test_legal_that_no_vector_meets_fails(tmp_path):
    text = 'sites = 4\ninputs = ["A"]\noutputs = ["Y"]\nlegal = "A & !A"\n[function]\nY = "A"\n'
    with pytest.raises(ValueError, match="no input vector meets"):
        c.read_cell("NOLEGAL", write_cell(tmp_path, "NOLEGAL", text))


@pytest.mark.parametrize("line, message", [
    ('legal = "A & Q"', "unknown pin 'Q'"),
    ('legal = "A &"', "ends early"),
    ("legal = 1", "legal must be"),
    ('legal = "!IQ"', "only inputs"),
])
def test_bad_legal_fails(tmp_path, line, message):
    text = (f'sites = 4\ninputs = ["A", "B"]\noutputs = ["Y"]\n{line}\n'
            '[state]\nIQ = "A & B | IQ & (A | B)"\n[function]\nY = "IQ"\n')
    with pytest.raises(ValueError, match=message):
        c.read_cell("BADLEGAL", write_cell(tmp_path, "BADLEGAL", text))


def test_state_that_never_settles_fails():
    cell = c.CellInfo("RING", 4, ["A"], ["Y"], {"Y": "IQ"}, states={"IQ": "A & !IQ"})
    with pytest.raises(ValueError, match="no steady state"):
        c.find_arcs(cell)


def test_state_that_power_up_leaves_unknown_is_not_a_side_state():
    cell = c.CellInfo("SET", 4, ["A"], ["Y"], {"Y": "IQ"}, states={"IQ": "A | IQ"})
    assert c.stable_states(cell) == [({"A": 0}, {"IQ": 1}), ({"A": 1}, {"IQ": 1})]
    assert c.find_arcs(cell) == []


def test_held_states_that_outputs_cannot_tell_apart_fail():
    cell = c.CellInfo("HIDDEN", 4, ["A", "B"], ["Y"], {"Y": "A"}, states={"IQ": "A & B | IQ & (A | B)"})
    with pytest.raises(ValueError, match="same inputs and outputs"):
        c.conditions(cell)


def test_node_that_follows_another_node_fails():
    cell = c.CellInfo("PAIR", 4, ["A"], ["Y"], {"Y": "P"}, states={"P": "A & Q | P", "Q": "A"})
    with pytest.raises(ValueError, match="neither a constant nor its present value"):
        c.statetable(cell)


def test_xor_is_refused():
    cell = c.CellInfo("XOR2", 5, ["A", "B"], ["Y"], {"Y": "A^B"})
    with pytest.raises(ValueError, match="not unate"):
        c.find_arcs(cell)


def test_constant_outputs_have_no_arcs():
    cell = c.CellInfo("TIE", 6, [], ["HI", "LO"], {"HI": "1", "LO": "0"})
    assert c.find_arcs(cell) == []
    decks = c.plan_decks(cell, TT, Path("TIE.spice"))
    assert [(deck.part, deck.leakage, deck.runs) for deck in decks] == [("leakage", True, [])]


def test_leakage_conditions():
    cell = c.read_cell("AND2", CASES)
    assert [c.when(vector) for vector in c.input_vectors(cell)] == ["!A&!B", "!A&B", "A&!B", "A&B"]


# metadata and netlists

def test_cell_metadata_is_read():
    cell = c.read_cell("INV_X1")
    assert (cell.inputs, cell.outputs, cell.functions) == (["A"], ["Y"], {"Y": "!A"})
    assert cell.area == pytest.approx(cell.sites * 0.48 * 5.46)


def test_missing_metadata_fails():
    with pytest.raises(FileNotFoundError):
        c.read_cell("NOCELL", CASES)


@pytest.mark.parametrize("cell, message", [("NOFUNC", "no function"), ("BADROLE", "role")])
def test_bad_metadata_fails(cell, message):
    with pytest.raises(ValueError, match=message):
        c.read_cell(cell, CASES)


def test_state_metadata_is_read():
    cell = c_element()
    assert (cell.inputs, cell.outputs, cell.functions) == (["A", "B"], ["Y"], {"Y": "IQ"})
    assert cell.states == {"IQ": "A & B | IQ & (A | B)"}


@pytest.mark.parametrize("tail, message", [
    ('[state]\nIQ = "A & B | Q"\n[function]\nY = "IQ"\n', "unknown pin 'Q'"),
    ('[state]\nA = "A & B"\n[function]\nY = "A"\n', "bad state node name"),
    ('[state]\nVDD = "A & B"\n[function]\nY = "VDD"\n', "bad state node name"),
    ('[state]\nIQ = "A & (B"\n[function]\nY = "IQ"\n', "ends early"),
    ('[state]\nIQ = 1\n[function]\nY = "IQ"\n', "next-state function"),
    ('state = "A & B"\n[function]\nY = "A"\n', "next-state function"),
    ('[function]\nY = "IQ"\n', "unknown pin 'IQ'"),
])
def test_bad_state_metadata_fails(tmp_path, tail, message):
    text = 'sites = 10\ninputs = ["A", "B"]\noutputs = ["Y"]\n' + tail
    with pytest.raises(ValueError, match=message):
        c.read_cell("C2", write_cell(tmp_path, "C2", text))


@pytest.mark.parametrize("tail, message", [
    ('storage = ["Z", "W"]\n', "2 storage nodes for 1 state nodes"),
    ('storage = "Z"\n', "storage must be a list"),
    ('storage = ["Z-1"]\n', "storage must be a list"),
    ('[index]\nY = "data"\n', "needs an input pin"),
    ('[index]\nA = "nokind"\n', "needs an input pin"),
    ('index = "data"\n', "index must give"),
])
def test_bad_storage_or_index_metadata_fails(tmp_path, tail, message):
    table = tail.startswith("[")
    text = ('sites = 10\ninputs = ["A", "B"]\noutputs = ["Y"]\n' + ("" if table else tail) +
            '[state]\nIQ = "A & B | IQ & (A | B)"\n[function]\nY = "IQ"\n' + (tail if table else ""))
    with pytest.raises(ValueError, match=message):
        c.read_cell("C2", write_cell(tmp_path, "C2", text))


def test_pin_takes_the_index_its_metadata_names():
    stage = c.read_cell("ASVHB_OR2")
    assert c.pin_index(stage, "A_T") == c.INDICES["data"]
    assert c.pin_index(stage, "RST_N") == c.INDICES["control"]
    assert c.pin_index(inverter(), "A") == (c.SLEWS, c.LOADS)
    for kind, (slews, loads) in c.INDICES.items():
        assert verilog.DELAY_SLEW in slews and verilog.DELAY_LOAD in loads, kind
        assert min(slews) < verilog.DELAY_SLEW and min(loads) < verilog.DELAY_LOAD, kind


def test_runs_of_a_pin_cover_its_own_index_only():
    cell = c.read_cell("ASVHB_OR2")
    cell.index = {"RACK": "control"}
    decks = {deck.part: deck for deck in c.plan_decks(cell, TT, Path("x"))}
    slews, loads = c.INDICES["control"]
    points = {(run.slew, run.load) for run in decks["RACK"].runs}
    assert points == {(slew, load) for slew in slews for load in loads}
    assert {(run.slew, run.load) for run in decks["LVALA"].runs} == \
        {(slew, load) for slew in c.SLEWS for load in c.LOADS}
    screen = {deck.part: deck for deck in c.screen_decks(cell, TT, Path("x"))}
    assert {(run.slew, run.load) for run in screen["RACK.screen"].runs} == {(slews[1], loads[1])}


def test_index_point_off_the_grid_fails(monkeypatch):
    monkeypatch.setitem(c.INDICES, "control", ((0.12, 0.3), (0.013, 0.04)))
    with pytest.raises(ValueError, match=r"points \[0.3\] off the grid"):
        c.pin_index(c.read_cell("ASVHB_OR2"), "RST_N")


def test_timing_of_a_pin_with_its_own_index():
    cell = c.read_cell("ASVHB_OR2")
    arc = next(arc for arc in c.find_arcs(cell) if (arc.input, arc.output) == ("RST_N", "Q_T"))
    slews, loads = c.INDICES["control"]
    edges = {("RST_N", "Q_T", direction, i, j): [c.Edge(0.1 + i, 0.05 + j, 1.0)]
             for direction in ("rise", "fall") for i in range(len(slews)) for j in range(len(loads))}
    timing = c.timing(arc, edges, (slews, loads))
    assert timing.index == (slews, loads)
    assert timing.tables["cell_fall"] == [[0.1, 0.1], [1.1, 1.1]]
    with pytest.raises(ValueError, match="at slew 0.24 ns, load 0.05 pF"):
        del edges[("RST_N", "Q_T", "fall", 1, 1)]
        c.timing(arc, edges, (slews, loads))


def test_ports_run_on():
    assert c.subckt_ports(CASES / "continued.spice", "AND2") == ["A", "B", "Y", "VDD", "VSS"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        c.subckt_ports(tmp_path / "INV_X1.spice", "INV_X1")


def test_netlist_without_the_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        c.subckt_ports(CASES / "continued.spice", "INV_X1")


def test_deck_with_a_foreign_port_fails():
    cell = c.CellInfo("AND2", 5, ["A"], ["Y"], {"Y": "A"})
    deck = c.plan_decks(cell, TT, CASES / "continued.spice")[0]
    with pytest.raises(ValueError, match="not in the cell metadata"):
        c.write_deck(deck, "/pdk")


def test_deck_holds_every_grid_point():
    leak, deck = decks_of(inverter(), ROOT / "cells" / "INV_X1" / "INV_X1.spice")
    text = c.write_deck(deck, "/pdk")
    assert text.startswith("* generated by snugring/characterise.py")
    assert "set num_threads=1" in text
    assert text.count("\ntran ") == 2 * len(c.SLEWS) * len(c.LOADS)
    assert "\nop\n" not in text
    assert c.write_deck(leak, "/pdk").count("\nop\n") == 2
    assert '.lib "/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt' in text


def test_every_output_is_loaded_and_measured_in_one_run():
    cell = c.read_cell("RAILS", CASES)
    deck = c.plan_decks(cell, TT, CASES / "rails.spice")[1]
    text = c.write_deck(deck, "/pdk")
    assert "Cload_Q_T Q_T 0 {load}" in text and "Cload_V V 0 {load}" in text
    first = text[:text.index("destroy all", text.index("\ntran "))]
    assert "meas tran r0o0delay" in first and "meas tran r0o1delay" in first


def test_c_element_deck_steers_each_held_state():
    leak, deck = decks_of(c_element(), ROOT / "cells" / "C2_X1" / "C2_X1.spice")
    text = c.write_deck(deck, "/pdk")
    assert ".nodeset v(Y)={ns_Y}" in text
    assert text.count("\ntran ") == 2 * len(c.SLEWS) * len(c.LOADS)
    last = text[text.rindex("alterparam ramp"):]
    assert "alterparam dc_A=1.2\nalterparam v1_A=0\nalterparam dc_B=0\n" in last
    assert "alterparam ns_Y=1.2\n" in last
    held = c.write_deck(leak, "/pdk").split("reset\nop")[2]
    assert "alterparam dc_B=1.2\nalterparam ns_Y=1.2\n" in held


def test_storage_node_is_steered_to_the_complement_of_its_state():
    leak, deck = decks_of(c_element(), ROOT / "cells" / "C2_X1" / "C2_X1.spice")
    text = c.write_deck(deck, "/pdk")
    assert ".nodeset v(xdut.Z)={ns_s0}" in text and ".ic v(xdut.Z)={ns_s0}" in text
    last = text[text.rindex("alterparam ramp"):]
    assert "alterparam ns_Y=1.2\nalterparam ns_s0=0\n" in last
    leakage = c.write_deck(leak, "/pdk")
    assert ".ic " not in leakage
    states = c.stable_states(c_element())
    for index, (vector, state) in enumerate(states):
        block = leakage.split("reset\nop")[index]
        assert f"alterparam ns_s0={1.2 * (1 - state['IQ']):g}\n" in block


def test_time_step_follows_the_faster_edge(monkeypatch):
    runs = decks_of(inverter())[1].runs
    fastest, slowest_run = runs[0], runs[len(c.SLEWS) * len(c.LOADS) - 1]
    assert fastest.ramp == pytest.approx(c.SLEWS[0] * 1e-9 / 0.4, rel=1e-9, abs=0)
    edge = (c.EDGE_BASE_PS + c.EDGE_PS_PER_PF * c.LOADS[0]) * 1e-12
    assert fastest.max_step == pytest.approx(edge / c.STEPS_PER_EDGE, rel=1e-9, abs=0)
    assert slowest_run.max_step == pytest.approx(c.MAX_STEP_PS * 1e-12, rel=1e-9, abs=0)
    monkeypatch.setattr(c, "MIN_STEP_PS", 1.0)
    assert fastest.max_step == pytest.approx(1e-12, rel=1e-9, abs=0)


# result parsing

# The logs of these cases are real ngspice output, written by
# PYTHONPATH=. python3 tests/cases/characterise/make_logs.py

def small_deck(monkeypatch):
    monkeypatch.setattr(c, "SLEWS", (0.035,))
    monkeypatch.setattr(c, "LOADS", (0.004,))
    return c.plan_decks(inverter(), TT, ROOT / "cells" / "INV_X1" / "INV_X1.spice")[1]


def test_log_is_read():
    values = c.parse_log((CASES / "run.log").read_text())
    assert len(values) == 12
    assert values["r0supply"] == 1.0362e-15 and values["r1charge"] == 4.49923e-15
    assert values["r0o0delay"] == 3.97474e-11 and values["r1o0delay"] == 4.25062e-11
    assert values["r1o0after"] == 1.2


def test_log_names_are_those_the_deck_writes_now(monkeypatch):
    deck = small_deck(monkeypatch)
    names = set(re.findall(r'echo "result (\w+) ', c.write_deck(deck, "nokit")))
    assert set(c.parse_log((CASES / "run.log").read_text())) | {"done"} == names


def test_failed_measure_fails():
    with pytest.raises(RuntimeError, match="r1o0delay .*out of interval"):
        c.parse_log((CASES / "failed_measure.log").read_text())


def test_unfinished_run_fails():
    with pytest.raises(RuntimeError, match="did not finish"):
        c.parse_log((CASES / "unfinished.log").read_text())


@pytest.mark.parametrize("line", ["result x", "result x 1.0 2.0", "result x abc", "result x nan",
                                  "result r0supply 1.0"])
def test_garbled_result_fails(line):
    text = (CASES / "run.log").read_text().replace("result done 1", f"{line}\nresult done 1")
    with pytest.raises(RuntimeError):
        c.parse_log(text)


# results

def test_leakage_counts_every_source():
    deck = decks_of(inverter())[0]
    powers = c.leakage(deck, fake_values(deck, 1.2))
    assert powers[0] == pytest.approx((1.2e-11, 1.2e-11), rel=1e-9, abs=0)
    assert powers[1] == pytest.approx((2.4e-11 + 1.2e-12, 2.4e-11), rel=1e-9, abs=0)


def test_leakage_of_every_held_state():
    deck = decks_of(c_element())[0]
    powers = c.leakage(deck, fake_values(deck, 1.2))
    assert len(powers) == 6
    assert powers[2] == pytest.approx((3.6e-11 + 1.2e-12, 3.6e-11), rel=1e-9, abs=0)


def test_missing_leakage_state_fails():
    deck = decks_of(c_element())[0]
    values = fake_values(deck, 1.2)
    del values["leak5_supply"]
    with pytest.raises(RuntimeError, match="no result leak5_supply"):
        c.leakage(deck, values)


@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True)])
def test_leakage_in_the_other_held_state_fails(share, fails):
    deck = decks_of(c_element())[0]
    values = fake_values(deck, 1.2)
    values["leak2_out0"] = 1.2 * (1 - share)
    if fails:
        with pytest.raises(RuntimeError, match="Y is at 1.188 V in state !A&B&Y"):
            c.leakage(deck, values)
    else:
        c.leakage(deck, values)


def test_negative_leakage_fails():
    deck = decks_of(inverter())[0]
    values = fake_values(deck, 1.2)
    values["leak0_supply"] = 1e-18
    with pytest.raises(RuntimeError, match="takes power"):
        c.leakage(deck, values)


@pytest.mark.parametrize("limit, grouped", [(4, False), (3, True)])
def test_leakage_is_grouped_by_the_outputs_past_a_number_of_states(monkeypatch, limit, grouped):
    cell = set_latch()
    assert len(c.stable_states(cell)) == 4
    monkeypatch.setattr(c, "LEAKAGE_STATES", limit)
    groups = c.leakage_groups(cell)
    if grouped:
        assert groups == [("!Q", [0, 1]), ("Q", [2, 3])]
    else:
        assert groups == [("!S&!R_N&!Q", [0]), ("!S&R_N&!Q", [1]), ("!S&R_N&Q", [2]), ("S&R_N&Q", [3])]


@pytest.mark.parametrize("leaks, means", [((1, 3, 5, 9), (24.6, 85.8)), ((3, 1, 9, 5), (24.6, 85.8))])
def test_grouped_leakage_is_the_mean_of_its_states(monkeypatch, leaks, means):
    monkeypatch.setattr(c, "LEAKAGE_STATES", 3)
    cell = set_latch()
    decks = c.plan_decks(cell, TT, Path("x"))
    results = [(deck, fake_values(deck, 1.2, [-1e-11 * leak for leak in leaks])) for deck in decks]
    built = c.build_cell(cell, results)
    assert [text for text, _ in built.leakage] == ["!Q", "Q"]
    assert [value for _, value in built.leakage] == pytest.approx(means, rel=1e-9, abs=0)


def test_energy_leaves_out_leakage_and_the_load():
    leak, deck = decks_of(inverter())
    values = {**fake_values(leak, 1.2), **fake_values(deck, 1.2)}
    powers = c.leakage(leak, values)
    edges, charges = c.measure_edges(deck, values, powers)
    run = deck.runs[len(c.SLEWS) * len(c.LOADS) + len(c.SLEWS) * len(c.LOADS) - 1]
    assert run.into == "fall"
    rising = edges[("A", "Y", "rise", len(c.SLEWS) - 1, len(c.LOADS) - 1)]
    assert len(rising) == 1
    window = run.stop - run.begin
    expected = 1.2e-15 - powers[0][1] * window - c.LOADS[-1] * 1e-12 * 1.2 ** 2
    assert rising[0].energy == pytest.approx(expected * 1e12, rel=1e-9, abs=0)
    assert (rising[0].delay, rising[0].slew) == pytest.approx((0.02, 0.01))
    assert {round(value, 9) for _, _, value in charges} == {round(4e-15 / 1.2 * 1e12, 9)}


def test_outputs_that_move_together_share_the_energy():
    cell = c.read_cell("RAILS", CASES)
    leak, deck = c.plan_decks(cell, TT, Path("x"))[:2]
    values = {**fake_values(leak, 1.2, [0.0] * len(c.stable_states(cell))), **fake_values(deck, 1.2)}
    edges, _ = c.measure_edges(deck, values, c.leakage(leak, values))
    shares = [edges[("A_T", output, "rise", 0, 0)][0].energy for output in ("Q_T", "V")]
    whole = 1.2e-15 - 2 * c.LOADS[0] * 1e-12 * 1.2 ** 2
    assert shares == pytest.approx([whole / 2 * 1e12] * 2, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [(1, 5), (5, 1)])
def test_energy_leaves_out_the_leakage_of_the_state_reached(order):
    leak, deck = decks_of(c_element())
    leaks = [-1e-11] * 6
    leaks[0], leaks[5] = (-value * 1e-11 for value in order)
    values = {**fake_values(leak, 1.2, leaks), **fake_values(deck, 1.2)}
    powers = c.leakage(leak, values)
    edges, _ = c.measure_edges(deck, values, powers)
    run = deck.runs[0]
    window = run.stop - run.begin
    for edge, current in (("rise", order[1]), ("fall", order[0])):
        expected = 1.2e-15 - 1.2 * current * 1e-11 * window
        if edge == "rise":
            expected -= c.LOADS[0] * 1e-12 * 1.2 ** 2
        assert edges[("A", "Y", edge, 0, 0)][0].energy == pytest.approx(expected * 1e12, rel=1e-9, abs=0)


@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True)])
def test_unsettled_output_fails(share, fails):
    leak, deck = decks_of(inverter())
    values = {**fake_values(leak, 1.2), **fake_values(deck, 1.2)}
    values[deck.runs[3].key + "o0after"] = 1.2 * share
    powers = c.leakage(leak, values)
    if fails:
        with pytest.raises(RuntimeError, match="not at 0 V"):
            c.measure_edges(deck, values, powers)
    else:
        c.measure_edges(deck, values, powers)


@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True)])
def test_held_output_that_droops_before_its_edge_fails(share, fails):
    leak, deck = decks_of(c_element())
    values = {**fake_values(leak, 1.2), **fake_values(deck, 1.2)}
    values[deck.runs[-1].key + "o0before"] = 1.2 * (1 - share)
    powers = c.leakage(leak, values)
    if fails:
        with pytest.raises(RuntimeError, match="before the falling edge of A"):
            c.measure_edges(deck, values, powers)
    else:
        c.measure_edges(deck, values, powers)


def test_missing_result_fails():
    leak, deck = decks_of(inverter())
    values = {**fake_values(leak, 1.2), **fake_values(deck, 1.2)}
    del values[deck.runs[7].key + "o0slew"]
    with pytest.raises(RuntimeError, match="no result"):
        c.measure_edges(deck, values, c.leakage(leak, values))


@pytest.mark.parametrize("delays", [(0.03, 0.05), (0.05, 0.03)])
def test_slowest_side_state_wins(delays):
    edges = [c.Edge(delay, delay / 2, 1.0) for delay in delays]
    assert c.slowest(edges).delay == 0.05
    assert c.slowest(edges).slew == 0.025


@pytest.mark.parametrize("rises, falls", [((0.03, 0.05), (0.04, 0.02)), ((0.05, 0.03), (0.02, 0.04))])
def test_each_edge_takes_its_own_slowest_side_state(rises, falls):
    arc = c.Arc("Y", "A", "positive_unate", {"rise": [{"B": 0}, {"B": 1}], "fall": [{"B": 0}, {"B": 1}]})
    edges = {}
    for direction, delays in (("rise", rises), ("fall", falls)):
        for i in range(len(c.SLEWS)):
            for j in range(len(c.LOADS)):
                edges[("A", "Y", direction, i, j)] = [c.Edge(delay, delay / 2, delay * 10) for delay in delays]
    tables = c.timing(arc, edges).tables
    assert tables["cell_rise"][0][0] == 0.05 and tables["rise_transition"][0][0] == 0.025
    assert tables["cell_fall"][4][4] == 0.04 and tables["fall_power"][4][4] == 0.4


def test_one_edge_arc_has_the_tables_of_that_edge():
    arc = c.Arc("Y", "A", "positive_unate", {"rise": [{"B": 1}], "fall": []})
    edges = {("A", "Y", "rise", i, j): [c.Edge(0.03, 0.01, 0.1)]
             for i in range(len(c.SLEWS)) for j in range(len(c.LOADS))}
    assert set(c.timing(arc, edges).tables) == {"cell_rise", "rise_transition", "rise_power"}
    del edges[("A", "Y", "rise", 1, 2)]
    with pytest.raises(ValueError, match="no rise of Y from A"):
        c.timing(arc, edges)


def screened(delays):
    """Screening results of the RAILS deck of CLR, with the given delay of each output in each
    side state of a rising CLR, as ((Q_T, V) of side 0, of side 1, of side 2)."""
    cell = c.read_cell("RAILS", CASES)
    deck = [deck for deck in c.screen_decks(cell, TT, Path("x")) if deck.part == "CLR.screen"][0]
    values = fake_values(deck, 1.2)
    for run in deck.runs:
        if run.into == "rise":
            for k, delay in enumerate(delays[run.side_index]):
                values[f"{run.key}o{k}delay"] = delay
    return [(deck, values)]


@pytest.mark.parametrize("delays, chosen", [
    (((1, 1), (2, 2), (3, 3)), [2]),
    (((3, 3), (2, 2), (1, 1)), [0]),
    (((1, 3), (3, 1), (2, 2)), [0, 1]),
    (((2, 2), (2, 2), (2, 2)), [0]),
])
def test_screening_keeps_the_slowest_side_state_of_each_output(delays, chosen):
    assert c.choose_sides(screened(delays)) == {("CLR", "rise"): chosen}


def test_screening_runs_only_edges_with_several_side_states():
    decks = c.screen_decks(c.read_cell("RAILS", CASES), TT, Path("x"))
    assert [(deck.part, {(run.into, run.slew_index, run.load_index) for run in deck.runs}) for deck in decks] == \
        [("CLR.screen", {("rise", len(c.SLEWS) // 2, len(c.LOADS) // 2)})]
    assert len(decks[0].runs) == 3
    assert c.screen_decks(c_element(), TT, Path("x")) == []


def test_screening_runs_take_a_coarser_step():
    screen = c.screen_decks(c.read_cell("RAILS", CASES), TT, Path("x"))[0].runs[0]
    fine = c.Run("r0", screen.input, screen.into, 0, screen.side, screen.slew, screen.load,
                 screen.slew_index, screen.load_index)
    assert screen.max_step == pytest.approx(c.SCREEN_STEP_FACTOR * fine.max_step, rel=1e-12)
    assert fine.max_step <= c.MAX_STEP_PS * 1e-12


def test_side_states_are_screened_at_the_first_corner_only(tmp_path, monkeypatch):
    planned, screened_at = [], []

    def run(deck, work, pdk_root):
        (screened_at if deck.part.endswith(".screen") else planned).append(deck.corner.name)
        if deck.part.endswith(".screen"):
            return {f"{run.key}o{deck.cell.outputs.index(output)}delay": 1e-10 * (run.side_index + 1)
                    for run in deck.runs for output in run.side.moves}
        raise RuntimeError("stop after planning")

    monkeypatch.setattr(c, "run_deck", run)
    folder = tmp_path / "cells" / "RAILS"
    folder.mkdir(parents=True)
    (folder / "cell.toml").write_text((CASES / "cells" / "RAILS" / "cell.toml").read_text())
    (folder / "RAILS.spice").write_text("")
    kit = tmp_path / "kit" / c.KIT / c.CORNER_LIBRARY
    kit.parent.mkdir(parents=True)
    kit.write_text("")
    with pytest.raises(RuntimeError, match="stop after planning"):
        c.characterise(["RAILS"], ["ss", "tt"], netlist="cells/{cell}/{cell}.spice", work=tmp_path,
                       out=tmp_path, root=tmp_path, pdk_root=tmp_path / "kit")
    assert set(screened_at) == {"ss"} and set(planned) == {"ss", "tt"}


def test_missing_screening_result_fails():
    results = screened(((1, 1), (2, 2), (3, 3)))
    del results[0][1][results[0][0].runs[1].key + "o1delay"]
    with pytest.raises(RuntimeError, match="no result"):
        c.choose_sides(results)


def test_chosen_side_states_alone_are_run_over_the_grid():
    cell = c.read_cell("RAILS", CASES)
    decks = c.plan_decks(cell, TT, Path("x"), {("CLR", "rise"): [2]})
    runs = [run for run in decks[2].runs if run.into == "rise"]
    assert decks[2].part == "CLR" and {run.side_index for run in runs} == {2}
    assert len(runs) == len(c.SLEWS) * len(c.LOADS)


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError):
        c.slowest([])


# whole runs

def test_missing_netlist_stops_the_run(tmp_path):
    with pytest.raises(FileNotFoundError, match="no netlist"):
        c.characterise(["INV_X1"], ["tt"], netlist=str(tmp_path / "{cell}.spice"), work=tmp_path,
                       out=tmp_path)


def test_missing_kit_stops_the_run(tmp_path):
    with pytest.raises(FileNotFoundError, match="corner library"):
        c.characterise(["INV_X1"], ["tt"], netlist="cells/{cell}/{cell}.spice", work=tmp_path,
                       out=tmp_path, pdk_root=tmp_path / "nokit")


@pytest.mark.parametrize("corners, jobs", [(["nokit"], 1), (["tt"], 0), ([], 1)])
def test_bad_arguments_stop_the_run(tmp_path, corners, jobs):
    with pytest.raises(ValueError):
        c.characterise(["INV_X1"], corners, work=tmp_path, out=tmp_path, jobs=jobs)


def test_small_grid_in_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(c, "SLEWS", (0.02, 0.2))
    monkeypatch.setattr(c, "LOADS", (0.002, 0.02))
    texts = []
    for attempt in ("first", "second"):
        written, decks = c.characterise(["INV_X1", "TIE", "TAP", "C2_X1"], ["tt"],
                                        netlist="cells/{cell}/{cell}.spice",
                                        work=tmp_path / attempt, out=tmp_path / attempt, jobs=2)
        texts.append(written[0].read_text())
    assert texts[0] == texts[1]
    assert [deck.name for deck in decks] == ["INV_X1.tt.leakage", "INV_X1.tt.A", "TIE.tt.leakage",
                                             "TAP.tt.leakage", "C2_X1.tt.leakage", "C2_X1.tt.A", "C2_X1.tt.B"]
    assert texts[0].startswith("/* generated by snugring/characterise.py from cells/{cell}/{cell}.spice */")

    library = liberty.parse(texts[0])
    inverter_pin = library.child("cell", "INV_X1").child("pin", "Y")
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = liberty.table_values(inverter_pin.children("timing")[0].children(kind)[0])
        assert all(value > 0 for row in table for value in row)
        assert all(row[1] > row[0] for row in table)
    assert library.child("cell", "TAP").attributes["cell_leakage_power"] == "0"
    assert float(library.child("cell", "TIE").attributes["cell_leakage_power"]) > 0
    capacitance = float(library.child("cell", "INV_X1").child("pin", "A").attributes["capacitance"])
    assert 0.001 < capacitance < 0.01

    element = library.child("cell", "C2_X1")
    assert element.children("statetable")[0].args == ["A B", "IQ"]
    assert element.child("pin", "Y").attributes["state_function"] == "IQ"
    assert len(element.children("leakage_power")) == 6
    for timing in element.child("pin", "Y").children("timing"):
        assert timing.attributes["timing_sense"] == "positive_unate"
        rise = liberty.table_values(timing.children("cell_rise")[0])
        inverter_rise = liberty.table_values(inverter_pin.children("timing")[0].children("cell_rise")[0])
        assert rise[0][0] > inverter_rise[0][0]


def bracket(values, point):
    i = max(k for k, value in enumerate(values) if value < point)
    if point >= values[i + 1]:
        raise ValueError(f"{point} is not between grid points")
    return values[i], values[i + 1]


@pytest.mark.parametrize("values, point, fails", [((0.1, 0.2, 0.3), 0.15, False), ((0.1, 0.2, 0.3), 0.2, True)])
def test_bracket_needs_a_point_between_grid_points(values, point, fails):
    if fails:
        with pytest.raises(ValueError):
            bracket(values, point)
    else:
        assert bracket(values, point) == (0.1, 0.2)


def test_interpolation_between_grid_points_in_ngspice(tmp_path, monkeypatch):
    # INV_X1 at the grid points around 0.2 ns and 0.06 pF and at that point itself, on the
    # schematic netlist so that the test needs no layout
    slew, load = 0.2, 0.06
    slews, loads = bracket(c.SLEWS, slew), bracket(c.LOADS, load)
    u = (slew - slews[0]) / (slews[1] - slews[0])
    v = (load - loads[0]) / (loads[1] - loads[0])
    monkeypatch.setattr(c, "SLEWS", (slews[0], slew, slews[1]))
    monkeypatch.setattr(c, "LOADS", (loads[0], load, loads[1]))
    netlist = ROOT / "cells" / "INV_X1" / "INV_X1.spice"
    decks = [c.plan_decks(inverter(), corner, netlist) for corner in c.CORNERS.values()]
    with ThreadPoolExecutor(max_workers=2) as pool:
        outcomes = list(pool.map(lambda pair: [c.run_deck(deck, tmp_path, os.environ["PDK_ROOT"]) for deck in pair],
                                 decks))

    for (leaking, deck), (leaks, values) in zip(decks, outcomes):
        edges, _ = c.measure_edges(deck, values, c.leakage(leaking, leaks))
        for direction in ("rise", "fall"):
            for quantity in ("delay", "slew"):
                figure = {(i, j): getattr(edges[("A", "Y", direction, i, j)][0], quantity)
                          for i in range(3) for j in range(3)}
                estimate = ((1 - u) * (1 - v) * figure[0, 0] + u * (1 - v) * figure[2, 0]
                            + (1 - u) * v * figure[0, 2] + u * v * figure[2, 2])
                error = abs(estimate / figure[1, 1] - 1)
                assert error <= 0.02, f"{deck.name} {direction} {quantity}: {error:.2%}"


def hanging_tool(folder, name):
    """A stand-in for a tool that never returns."""
    folder.mkdir(exist_ok=True)
    tool = folder / name
    tool.write_text("#!/bin/sh\nexec sleep infinity\n")
    tool.chmod(0o755)
    return folder


def stand_in_kit(root):
    kit = root / c.KIT
    for name in (c.CORNER_LIBRARY, c.SPICEINIT):
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        (kit / name).write_text("* stand-in\n")
    return root


def test_hung_ngspice_stops_the_run(tmp_path, monkeypatch, capsys):
    tools = hanging_tool(tmp_path / "bin", "ngspice")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(stand_in_kit(tmp_path / "pdk")))
    monkeypatch.setattr(c, "NGSPICE_LIMIT_S", 1)
    start = time.monotonic()
    status = c.main(["--cells", "INV_X1", "--corners", "tt", "--netlist", "cells/{cell}/{cell}.spice",
                     "--work", str(tmp_path / "work"), "--out", str(tmp_path / "out"), "-j", "1"])
    assert status == 1
    assert time.monotonic() - start < 30
    assert "INV_X1.tt.leakage: ngspice did not finish within 1 s" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_ngspice_stops_the_run(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    deck = small_deck(monkeypatch)
    with pytest.raises(RuntimeError, match="ngspice is not installed"):
        c.run_deck(deck, tmp_path / "work", stand_in_kit(tmp_path / "pdk"))


def test_large_leakage_groups_are_measured_in_an_even_sample(monkeypatch):
    monkeypatch.setattr(c, "LEAKAGE_STATES", 3)
    monkeypatch.setattr(c, "LEAKAGE_SAMPLE", 1)
    cell = set_latch()
    assert c.leakage_states(cell) == [0, 2]
    deck = [deck for deck in c.plan_decks(cell, TT, CASES / "setlatch.spice") if deck.leakage][0]
    text = c.write_deck(deck, "/pdk")
    assert "leak0_supply" in text and "leak2_supply" in text
    assert "leak1_supply" not in text and "leak3_supply" not in text


def test_sample_of_one_group_spreads_over_it(monkeypatch):
    monkeypatch.setattr(c, "LEAKAGE_STATES", 3)
    monkeypatch.setattr(c, "LEAKAGE_SAMPLE", 2)
    assert c.leakage_states(set_latch()) == [0, 1, 2, 3]
    monkeypatch.setattr(c, "LEAKAGE_SAMPLE", 16)
    assert c.leakage_states(set_latch()) == [0, 1, 2, 3]


@pytest.mark.parametrize("leaks", [(1, 3, 5, 9), (5, 3, 1, 9)])
def test_unmeasured_states_take_their_group_mean(monkeypatch, leaks):
    monkeypatch.setattr(c, "LEAKAGE_STATES", 3)
    monkeypatch.setattr(c, "LEAKAGE_SAMPLE", 1)
    cell = set_latch()
    deck = [deck for deck in c.plan_decks(cell, TT, Path("x")) if deck.leakage][0]
    values = fake_values(deck, 1.2, [-1e-11 * leak for leak in leaks])
    for index in (1, 3):
        for key in [key for key in values if key.startswith(f"leak{index}_")]:
            del values[key]
    powers = c.leakage(deck, values)
    assert len(powers) == 4
    assert powers[1] == powers[0] and powers[3] == powers[2]
    assert powers[0][1] == pytest.approx(leaks[0] * 1e-11 * 1.2, rel=1e-9)
    assert powers[2][1] == pytest.approx(leaks[2] * 1e-11 * 1.2, rel=1e-9)


# recovery and removal

def rails(related="A_T", edge="fall", root=None, tmp_path=None):
    text = (CASES / "cells" / "RAILS" / "cell.toml").read_text()
    text += f'\n[recovery]\nCLR = {{ related = "{related}", edge = "{edge}" }}\n'
    return c.read_cell("RAILS", write_cell(tmp_path, "RAILS", text))


def test_stage_releases_reset_against_the_falling_rack():
    stage = c.read_cell("ASVHB_OR2")
    assert stage.recovery == {"RST_N": ("RACK", "fall")}
    sides = c.release_sides(stage, "RST_N", "RACK", "fall")
    # four codes, each held by LVALA, LVALB or both once RACK falls
    assert len(sides) == 12
    assert all(side.vector["RST_N"] == 0 and side.vector["RACK"] == 1 for side in sides)
    assert all(side.vector["LVALA"] or side.vector["LVALB"] for side in sides)
    false_rail = [side for side in sides if side.vector["A_F"] and side.vector["B_F"]]
    assert len(false_rail) == 3
    assert all(side.moves == {"Q_F": "rise", "LACK": "fall", "RVALQ": "rise"} for side in false_rail)


def test_clear_released_on_its_falling_edge(tmp_path):
    cell = rails(tmp_path=tmp_path)
    sides = c.release_sides(cell, "CLR", "A_T", "fall")
    assert [(side.vector, side.moves) for side in sides] == [
        ({"A_T": 1, "A_F": 0, "CLR": 1}, {"Q_T": "rise", "V": "rise"})]
    deck = c.release_decks(cell, TT, Path("x"))[0]
    values = {"b0low": 2e-10, "b0high": 2.1e-10, "b0moved": 1, "b0stood": 1}
    values.update({f"b{k}{name}": value for k in range(1, len(deck.releases))
                   for name, value in (("low", 2e-10), ("high", 2.1e-10), ("moved", 1), ("stood", 1))})
    recovery, removal = c.release_constraints(deck, values)
    assert (recovery.edge, recovery.timing_type, removal.timing_type) == ("fall", "recovery_falling",
                                                                          "removal_falling")


def test_pin_that_never_races_its_related_pin_fails(tmp_path):
    cell = rails(related="A_F", tmp_path=tmp_path)
    assert c.release_sides(cell, "CLR", "A_F", "fall") == []
    with pytest.raises(ValueError, match="no side state"):
        c.release_decks(cell, TT, Path("x"))


@pytest.mark.parametrize("entry", [
    '{ related = "A_T" }',
    '{ related = "A_T", edge = "up" }',
    '{ related = "CLR", edge = "fall" }',
    '{ related = "Q_T", edge = "fall" }',
    '{ related = "A_T", edge = "fall", extra = 1 }',
    '"A_T"',
])
def test_bad_recovery_metadata_fails(tmp_path, entry):
    text = (CASES / "cells" / "RAILS" / "cell.toml").read_text() + f"\n[recovery]\nCLR = {entry}\n"
    with pytest.raises(ValueError, match="recovery CLR needs"):
        c.read_cell("RAILS", write_cell(tmp_path, "RAILS", text))


def test_release_screen_runs_every_side_state_at_one_point():
    stage = c.read_cell("ASVHB_OR2")
    deck = c.release_decks(stage, TT, Path("x"), screen=True)[0]
    assert deck.name == "ASVHB_OR2.tt.RST_N.release.screen"
    assert len(deck.releases) == 12
    assert {(release.related_slew, release.slew) for release in deck.releases} == {(0.24, 0.24)}
    full = c.release_decks(stage, TT, Path("x"), {"RST_N": [0, 7]})[0]
    assert [(release.side_index, release.related_slew, release.slew) for release in full.releases] == [
        (side, related, slew) for side in (0, 7) for related in (0.01, 0.24) for slew in (0.01, 0.24)]


def test_release_deck_bisects_from_each_side_state():
    stage = c.read_cell("ASVHB_OR2")
    deck = c.release_decks(stage, TT, ROOT / "cells" / "ASVHB_OR2" / "ASVHB_OR2.spice", {"RST_N": [0]})[0]
    text = c.write_release_deck(deck, "/kit")
    assert text.count(f"repeat {c.RELEASE_STEPS}\n") == 4
    assert text.count("alterparam t1_RST_N = $&begin") == 4
    assert "meas tran peak0 max v(Q_F)" in text and "meas tran peak1 min v(LACK)" in text
    assert "let moved = (peak0 gt 0.6) or (peak1 lt 0.6) or (peak2 gt 0.6)" in text
    assert ".nodeset v(xdut.S_T)={ns_s0}" in text
    release = deck.releases[0]
    # the related edge lies after the earliest release of the bracket, and the run past the latest
    assert release.edge_time - release.ramp(release.slew) / 2 - c.RELEASE_BRACKET_NS[1] * 1e-9 >= \
        c.START_NS * 1e-9 - 1e-15
    assert release.stop > release.edge_time - c.RELEASE_BRACKET_NS[0] * 1e-9 + c.SETTLE_BASE_NS * 1e-9


def release_values(deck, brackets):
    values = {}
    for release, (low, high) in zip(deck.releases, brackets):
        values.update({release.key + "low": low * 1e-9, release.key + "high": high * 1e-9,
                       release.key + "moved": 1, release.key + "stood": 1})
    return values


@pytest.mark.parametrize("seen, message", [("moved", "never moved"), ("stood", "never stood")])
def test_offset_outside_the_bracket_fails(seen, message):
    deck = c.release_decks(c.read_cell("ASVHB_OR2"), TT, Path("x"), screen=True)[0]
    values = release_values(deck, [(0.3, 0.304)] * 12)
    values["b3" + seen] = 0
    with pytest.raises(RuntimeError, match=message):
        c.release_offsets(deck, values)


def test_missing_or_empty_bracket_fails():
    deck = c.release_decks(c.read_cell("ASVHB_OR2"), TT, Path("x"), screen=True)[0]
    values = release_values(deck, [(0.3, 0.304)] * 12)
    del values["b2high"]
    with pytest.raises(RuntimeError, match="no result b2high"):
        c.release_offsets(deck, values)
    values = release_values(deck, [(0.3, 0.304)] * 11 + [(0.3, 0.3)])
    with pytest.raises(RuntimeError, match="empty"):
        c.release_offsets(deck, values)


@pytest.mark.parametrize("brackets, chosen", [
    ([(0.30, 0.31), (0.34, 0.35), (0.28, 0.29)], [1, 2]),
    ([(0.28, 0.29), (0.34, 0.35), (0.30, 0.31)], [0, 1]),
    ([(0.34, 0.35), (0.28, 0.29), (0.30, 0.31)], [0, 1]),
    ([(0.30, 0.31), (0.30, 0.31), (0.30, 0.31)], [0]),
])
def test_screen_keeps_the_latest_move_and_the_earliest_stand(brackets, chosen):
    deck = c.release_decks(c.read_cell("ASVHB_OR2"), TT, Path("x"), screen=True)[0]
    deck.releases = deck.releases[:3]
    assert c.choose_releases([(deck, release_values(deck, brackets))]) == {"RST_N": chosen}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_entry_takes_the_worst_side_state_with_its_guard(order):
    deck = c.release_decks(c.read_cell("ASVHB_OR2"), TT, Path("x"), {"RST_N": [0, 7]})[0]
    brackets = [[(0.20, 0.21), (0.25, 0.26), (0.30, 0.31), (0.35, 0.36)],
                [(0.18, 0.19), (0.27, 0.28), (0.29, 0.30), (0.40, 0.41)]]
    values = release_values(deck, brackets[order[0]] + brackets[order[1]])
    recovery, removal = c.release_constraints(deck, values)
    guard = c.RELEASE_GUARD_PS * 1e-3
    assert sum(recovery.values, []) == pytest.approx([0.21 + guard, 0.28 + guard, 0.31 + guard, 0.41 + guard])
    assert sum(removal.values, []) == pytest.approx([guard - 0.18, guard - 0.25, guard - 0.29, guard - 0.35])
    assert (recovery.related_pin, recovery.timing_type, recovery.edge) == ("RACK", "recovery_falling", "rise")
    assert recovery.index == (c.INDICES["control"][0], c.INDICES["control"][0])


def test_stage_without_its_release_run_fails():
    stage = c.read_cell("ASVHB_OR2")
    with pytest.raises(ValueError, match="release of RST_N was not run"):
        c.build_cell(stage, [])


def test_release_bisection_in_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(c, "RELEASE_STEPS", 4)
    stage = c.read_cell("ASVHB_OR2")
    deck = c.release_decks(stage, TT, ROOT / "cells" / "ASVHB_OR2" / "ASVHB_OR2.spice", {"RST_N": [7]})[0]
    deck.releases = deck.releases[:1]
    values = c.run_deck(deck, tmp_path, os.environ["PDK_ROOT"])
    low, high = c.release_offsets(deck, values)["b0"]
    # a quarter of the bracket after four steps, around the 0.26 ns of the extracted stage
    assert high - low == pytest.approx((c.RELEASE_BRACKET_NS[1] - c.RELEASE_BRACKET_NS[0]) / 16)
    assert 0.1 < low < 0.4
