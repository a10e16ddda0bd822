import os
from pathlib import Path

import pytest

import benchrun
from benchrun import figures, limit
from benches import handshake_or2 as bench
from snugring import characterise
from studies import asvhb_sizing as sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "handshake_or2"
SCHEMATIC = ROOT / "cells" / "ASVHB_OR2" / "ASVHB_OR2.spice"
TYPICAL = ("tt", 1.2, 25)
COLD = ("ss", 0.6, -40)

# short decks keep each run to a few seconds, because every loop of a deck takes the time steps of
# all the others, and four loops run about ten times as long as one
# the two loops of the slow sink share the state with both inputs null and the output valid
SLOW = bench.Bench([bench.Loop("a", "slow"), bench.Loop("b", "slow")], codes=((0, 0),))
FAST = bench.Bench([bench.Loop("b", "fast")])
EARLY = bench.Bench([bench.Loop("a", "fast")], codes=((0, 0),))
WEAKEST = bench.Bench([bench.Loop("a", "fast")], codes=((1, 0),))
KICKED = bench.Bench([bench.Loop("a", "fast"), bench.Loop("b", "fast")], codes=((0, 0),))


def simulate(text, cell, folder, overrides="", edits=(), point=TYPICAL):
    """Log of a bench deck on one ASVHB_OR2 netlist, with the lines that make it worthless."""
    process, supply, temperature = point
    return benchrun.simulate(text, cell, folder, "handshake_or2", process, temperature, supply, overrides,
                             edits, includes=("handshake_env.sp",), timeout=300)


def run(deck, cell, folder, overrides="", edits=(), point=TYPICAL):
    """Figures of a bench deck on one ASVHB_OR2 netlist. Any ngspice error raises."""
    log, problems = simulate(deck.deck(), cell, folder, overrides, edits, point)
    if problems:
        raise RuntimeError(f"{cell.name}: " + " | ".join(problems[:3]))
    return figures(log)


def slow_source(loop, delay):
    """An edit that gives the second source of a slow-sink loop another delay."""
    name = loop.name
    source = loop.second
    old = f"xs{source}_{name} lack_{name} go code_{source}_{name} "
    line = next(line for line in SLOW.deck().splitlines() if line.startswith(old))
    return line, line.replace("rise={middle} fall={middle}", f"rise={{{delay}}} fall={{{delay}}}")


LOOP_A, LOOP_B = SLOW.loops


@pytest.fixture(scope="module")
def correct(tmp_path_factory):
    """One loop of the fast sink through every code, on the schematic at tt, 25 C and 1.2 V."""
    return run(FAST, SCHEMATIC, tmp_path_factory.mktemp("correct"))


# the generator and the committed bench

def test_committed_bench_is_the_generated_one():
    assert bench.DECK.read_text() == bench.Bench().deck()


def test_committed_bench_holds_every_state_of_every_code_order_and_sink():
    every = set()
    for code in bench.ORDER:
        for loop in bench.Bench().loops:
            # a code met first after reset, and again after a return to null
            previous = bench.ORDER[bench.ORDER.index(code) - 1]
            every |= set(bench.Bench([loop], codes=(previous, code)).states())
    assert set(bench.Bench().states()) == every
    assert len(every) == 31
    assert {"atbn_r1_qn", "anbt_r0_qt", "atbn_r0_qt", "anbn_r1_qt"} <= every


def test_every_code_runs_with_and_without_late_validity():
    full = bench.Bench()
    for code in bench.ORDER:
        for sink in bench.SINKS:
            lateness = {loop.late(code) for loop in full.loops if loop.sink == sink}
            assert lateness == {True, False}


def test_counter_order_is_enforced():
    with pytest.raises(bench.BenchError):
        bench.Bench(codes=((0, 0), (1, 1)))
    with pytest.raises(bench.BenchError):
        bench.Bench([bench.Loop("c", "fast")])
    with pytest.raises(bench.BenchError):
        bench.Bench([bench.Loop("a", "fast")] * 2)


def test_limits_match_the_bench():
    assert limit("handshake_or2.cycles", "max") == len(bench.CODES)
    assert limit("handshake_or2.delay_ns", "max") == 50
    assert "phase=50n" in bench.DECK.read_text()
    with pytest.raises(ValueError):
        limit("handshake_or2.nokit_ns", "max")


# the correct stage

def test_correct_stage_completes_every_cycle(correct):
    assert correct["cycles"] == correct["cycles_bfirst_sinkfast"] == len(bench.CODES)
    assert correct["errors"] == 0
    assert 229.9 < correct["stall_ns"] <= 230.1
    assert 0 < correct["delay_ns"] < 1
    assert correct["output_pct"] < 0.01


def test_correct_stage_figures_are_the_worst_state(correct):
    states = FAST.states()
    assert correct["stall_ns"] == min(correct[f"stall_{state}_ns"] for state in states)
    assert correct["droop_pct"] == max(correct[f"droop_{state}_pct"] for state in states)
    assert correct["held_pct"] == max(correct[f"held_{state}_pct"] for state in states)
    assert correct["output_pct"] == max(correct[f"output_{state}_pct"] for state in states)
    assert correct["delay_ns"] == correct["delay_bfirst_sinkfast_ns"]
    for state in states:
        assert 0 < correct[f"held_{state}_pct"] <= correct[f"droop_{state}_pct"]


def test_correct_stage_stays_within_the_droop_limit(correct):
    assert correct["droop_pct"] <= limit("handshake_or2.droop_pct", "max")


# broken stages

@pytest.mark.xfail(strict=True, reason="with the storage capacitors the null node of the stage without hold 0 "
                                       "sags by about 40 % in a stall at 1.2 V, which leaves its output short of "
                                       "half the supply, so no error is counted there")
def test_stage_without_hold_0_droops_and_fails_its_logic(tmp_path):
    figures = run(SLOW, CASES / "ASVHB_OR2_no_hold0.spice", tmp_path)
    assert figures["droop_pct"] > 30
    assert figures["held_pct"] > 30
    assert figures["errors"] > 0


def test_stage_without_hold_0_flips_at_low_supply(tmp_path):
    figures = run(SLOW, CASES / "ASVHB_OR2_no_hold0.spice", tmp_path, point=("tt", 0.6, 25))
    assert figures["droop_pct"] > 90
    assert figures["held_pct"] > 90
    assert figures["errors"] > 0


def test_stage_that_fires_before_its_second_input_is_an_error(tmp_path):
    figures = run(EARLY, CASES / "ASVHB_OR2_early.spice", tmp_path)
    assert figures["errors_afirst_sinkfast"] >= 1
    assert figures["errors"] == figures["errors_afirst_sinkfast"]
    assert figures["output_afbn_r1_qn_pct"] > 50


# each pick in both orders, with the first case of each just past its limit

# a resistor from a storage node to the rail that it does not hold, strong in one loop and weak in the
# other; the first case lies just past the limit
@pytest.mark.parametrize("leaks, state, low, high", [
    ("rleak1 xafirst_sinkslow.s_f vdd 56k\nrleak2 xbfirst_sinkslow.s_f vdd 100k", "anbn_r1_qf", 10, 10.2),
    ("rleak1 xafirst_sinkslow.s_f vdd 100k\nrleak2 xbfirst_sinkslow.s_f vdd 56k", "anbn_r1_qf", 9, 11),
    ("rleak1 xafirst_sinkslow.s_f vdd 100k\nrleak2 xbfirst_sinkslow.s_f 0 100k", "anbf_r1_qn", 10, 13),
])
def test_droop_is_the_worst_stall(tmp_path, leaks, state, low, high):
    figures = run(SLOW, SCHEMATIC, tmp_path, leaks)
    assert limit("handshake_or2.droop_pct", "max") == 10
    assert low < figures[f"droop_{state}_pct"] < high
    assert figures["droop_pct"] == figures[f"droop_{state}_pct"]
    assert figures["held_pct"] == figures[f"held_{state}_pct"]
    others = [figures[f"droop_{other}_pct"] for other in SLOW.states() if other != state]
    assert 5 < max(others) < figures["droop_pct"]


# a slower second source shortens the two stalls that its edges end
@pytest.mark.parametrize("delay_a, delay_b, state, other", [
    ("middle - 30.1n", "middle - 25n", "afbn_r1_qn", "anbf_r1_qn"),
    ("middle - 25n", "middle - 30.1n", "anbf_r1_qn", "afbn_r1_qn"),
])
def test_stall_is_the_shortest_state(tmp_path, delay_a, delay_b, state, other):
    edits = [slow_source(LOOP_A, delay_a), slow_source(LOOP_B, delay_b)]
    figures = run(SLOW, SCHEMATIC, tmp_path, edits=edits)
    assert limit("handshake_or2.stall_ns", "min") == 200
    assert figures[f"stall_{state}_ns"] == pytest.approx(199.9, abs=0.01)
    assert figures[f"stall_{other}_ns"] == pytest.approx(205, abs=0.01)
    assert figures["stall_ns"] == figures[f"stall_{state}_ns"]


# a load on Q_F with a current that slows its rise (drawn from it) or its fall (fed into it)
@pytest.mark.parametrize("load, slow, fast, low, high", [
    ("cslow q_f_afirst_sinkslow 0 8.3p\nislow q_f_afirst_sinkslow 0 dc 100u\n"
     "cless q_f_bfirst_sinkslow 0 3p", "afirst_sinkslow", "bfirst_sinkslow", 50, 50.6),
    ("cslow q_f_bfirst_sinkslow 0 5p\nislow 0 q_f_bfirst_sinkslow dc 100u\n"
     "cless q_f_afirst_sinkslow 0 3p", "bfirst_sinkslow", "afirst_sinkslow", 15, 50),
])
def test_delay_is_the_slowest_transition(tmp_path, load, slow, fast, low, high):
    figures = run(SLOW, SCHEMATIC, tmp_path, load)
    assert limit("handshake_or2.delay_ns", "max") == 50
    assert figures["cycles"] == 1
    assert low < figures[f"delay_{slow}_ns"] < high
    assert 2 < figures[f"delay_{fast}_ns"] < figures[f"delay_{slow}_ns"]
    assert figures["delay_ns"] == figures[f"delay_{slow}_ns"]


# a resistor from Q_T to VDD lifts it in every stall of its loop, in which the output holds Q_T low
@pytest.mark.parametrize("leaks, state, other, low, high", [
    ("rleak1 q_t_afirst_sinkslow vdd 9.9k\nrleak2 q_t_bfirst_sinkslow vdd 50k", "afbn_r1_qn", "anbf_r1_qn", 10, 10.2),
    ("rleak1 q_t_afirst_sinkslow vdd 50k\nrleak2 q_t_bfirst_sinkslow vdd 20k", "anbf_r1_qn", "afbn_r1_qn", 4, 10),
])
def test_output_is_the_worst_stall(tmp_path, leaks, state, other, low, high):
    figures = run(SLOW, SCHEMATIC, tmp_path, leaks)
    assert limit("handshake_or2.output_pct", "max") == 10
    assert low < figures[f"output_{state}_pct"] < high
    assert 1 < figures[f"output_{other}_pct"] < figures[f"output_{state}_pct"]
    assert figures["output_pct"] == pytest.approx(figures[f"output_{state}_pct"], rel=1e-3)
    assert figures["errors"] == 0


# a current that Q_F cannot overcome makes one loop lose its only cycle, and a kick that flips S_T
# before the first code arrives gives one loop a cycle more; either way only the cycles are printed
@pytest.mark.parametrize("deck, load, counts", [
    (SLOW, "cslow q_f_afirst_sinkslow 0 10p\nislow q_f_afirst_sinkslow 0 dc 200u", (0, 1, 0)),
    (SLOW, "cslow q_f_bfirst_sinkslow 0 10p\nislow q_f_bfirst_sinkslow 0 dc 200u", (1, 0, 0)),
    (KICKED, "ikick xafirst_sinkfast.s_t 0 pwl(0 0 50n 0 51n 50u 61n 50u 62n 0)", (2, 1, 2)),
    (KICKED, "ikick xbfirst_sinkfast.s_t 0 pwl(0 0 50n 0 51n 50u 61n 50u 62n 0)", (1, 2, 2)),
])
def test_cycles_is_the_loop_farthest_from_the_plan(tmp_path, deck, load, counts):
    log, problems = simulate(deck.deck(), SCHEMATIC, tmp_path, load)
    assert not problems
    names = [f"cycles_{loop.name}" for loop in deck.loops] + ["cycles"]
    assert limit("handshake_or2.cycles", "min") == limit("handshake_or2.cycles", "max") == len(bench.CODES)
    assert tuple(figures(log)[name] for name in names) == counts
    assert set(figures(log)) == set(names)
    assert "a loop ran other than 1 cycles" in log


# missing measures and inputs

def test_failed_measure_withholds_every_figure(tmp_path):
    line = next(line for line in SLOW.deck().splitlines() if line.startswith("let at1w2 = "))
    log, problems = simulate(SLOW.deck(), SCHEMATIC, tmp_path, edits=[(line, line.replace(" - 10n", " + 1u"))])
    assert sum("failed!" in problem for problem in problems) == 1
    assert "1 measures failed" in log
    assert figures(log) == {"cycles_afirst_sinkslow": 1, "cycles_bfirst_sinkslow": 1, "cycles": 1}


def test_stage_without_its_storage_node_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run(SLOW, CASES / "ASVHB_OR2_no_storage.spice", tmp_path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run(SLOW, CASES / "ASVHB_OR2_absent.spice", tmp_path)


def test_edit_that_matches_nothing_fails(tmp_path):
    with pytest.raises(ValueError):
        run(SLOW, SCHEMATIC, tmp_path, edits=[("xsa_nokit", "xsa_afirst_sinkslow")])


# the list of stalls of a run

def stall_log(droops):
    edges, stalls, _ = WEAKEST.plan()
    lines = [f"{name} = {k * 1e-7:e}" for k, name in enumerate(edges.values(), 1)]
    for (_, tag, _, opening, _), (true, false) in zip(stalls, droops):
        start = float(lines[list(edges.values()).index(opening)].split(" = ")[1])
        lines += [f"droop_t{tag}            =  {true:e} at=  {start + 2e-9:e}",
                  f"droop_f{tag}            =  {false:e} at=  {start + 3e-9:e}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("droops, node, state", [
    (((0.001, 0.002), (0.06, 0.003), (0.002, 0.05), (0.001, 0.001)), "S_T", "atbn_r1_qn"),
    (((0.001, 0.002), (0.05, 0.003), (0.002, 0.06), (0.001, 0.001)), "S_F", "atbf_r0_qt"),
])
def test_stall_list_puts_the_worst_first(droops, node, state):
    rows = bench.stall_report(".param vdd=0.6\n", stall_log(droops), WEAKEST)
    droop, worst_node, worst_state, loop, cycle, _, _, peak = rows[0]
    assert (worst_node, worst_state, loop, cycle) == (node, state, "afirst_sinkfast", 1)
    assert droop == pytest.approx(10)
    assert peak == pytest.approx(2 if node == "S_T" else 3)
    assert [row[0] for row in rows] == sorted((row[0] for row in rows), reverse=True)


def test_stall_list_of_an_incomplete_log_fails():
    text = stall_log(((0.001, 0.002),) * 4)
    with pytest.raises(bench.BenchError):
        bench.stall_report(".param vdd=0.6\n", text.replace("droop_t1w3", "droop_t1w9"), WEAKEST)
    with pytest.raises(bench.BenchError):
        bench.stall_report("* no supply\n", text, WEAKEST)


# the droop of the weakest keeper state against the keeper bench, at ss, -40 C and 0.6 V

OPERATING = """* ASVHB_OR2 at its operating point in the stall with A_T valid, B null and RACK high
.csparam vsupply={vdd}
VDD vdd 0 {vdd}
VHIGH high 0 {vdd}
x1 high 0 0 0 high 0 high high q_t q_f lack rvalq vdd 0 ASVHB_OR2
istress x1.s_t 0 dc 10n
.nodeset v(x1.s_t)={vdd} v(x1.s_f)={vdd}
.control
op
let droop_pct = (vsupply - v(x1.s_t)) / vsupply * 100
print droop_pct
.endc
.end
"""


def test_weakest_stall_droop_agrees_with_the_keeper_bench(tmp_path):
    (tmp_path / "stall").mkdir()
    (tmp_path / "point").mkdir()
    (tmp_path / "keeper").mkdir()
    held = run(WEAKEST, SCHEMATIC, tmp_path / "stall", point=COLD)["held_atbn_r1_qn_pct"]
    log, problems = simulate(OPERATING, SCHEMATIC, tmp_path / "point", point=COLD)
    assert not problems
    operating = figures(log)["droop_pct"]

    cell = characterise.read_cell(sizing.CELL, ROOT)
    groups = [group for group in sizing.keeper_groups(cell, sizing.read_devices(SCHEMATIC))
              if group[0].label == "t0_atbn_v11_r1"]
    log = sizing.keeper_run(SCHEMATIC, COLD, tmp_path / "keeper", os.environ["PDK_ROOT"], sizing.write_deck(groups))
    critical, _, _ = sizing.keeper_figures(log)

    # the stack conducts less than in proportion as the droop grows, so the droop under 10 nA lies
    # below 10 % of the supply scaled by 10 nA over the critical current, by a factor of 1.7 to 1.8 here
    estimate = 10 * 10 / critical
    assert held == pytest.approx(operating, rel=0.1)
    assert 0.5 < held / estimate < 1
