import shutil
import subprocess
from pathlib import Path

import pytest

import benchrun
from benchrun import figures, limit

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
FAULTS = ROOT / "tests" / "faults"
SCHEMATIC = ROOT / "cells" / "C2_X1" / "C2_X1.spice"
STATES = ("a1b0_y0", "a0b1_y1", "a0b1_y0", "a1b0_y1")
RAMPS = ("short_low", "short_high", "long_low", "long_high")
CYCLES = ("cycles1", "cycles2", "cycles")


def patched(deck, patch, folder):
    """A copy of a bench with a planted fault applied."""
    copy = folder / "patched"
    (copy / "benches").mkdir(parents=True)
    shutil.copyfile(BENCHES / deck, copy / "benches" / deck)
    done = subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(FAULTS / patch)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"{patch} does not apply: {done.stdout}{done.stderr}")
    return copy / "benches" / deck


def simulate(deck, cell, folder, overrides="", edits=()):
    """Log of a bench on one C2_X1 netlist at tt, 1.2 V and 25 C, with the lines that make it worthless."""
    path = deck if isinstance(deck, Path) else BENCHES / deck
    return benchrun.simulate(path.read_text(), cell, folder, path.name, overrides=overrides, edits=edits,
                             includes=("handshake_env.sp",), timeout=300)


def run(deck, cell, folder, overrides="", edits=()):
    """Figures of a bench on one C2_X1 netlist at tt, 1.2 V and 25 C. Any ngspice error raises."""
    log, problems = simulate(deck, cell, folder, overrides, edits)
    name = deck.name if isinstance(deck, Path) else deck
    if problems:
        raise RuntimeError(f"{name} on {cell.name}: " + " | ".join(problems[:3]))
    return figures(log)


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return run("handshake_c2.sp", SCHEMATIC, tmp_path_factory.mktemp("good"))


# a correct cell

def test_correct_cell_completes_every_cycle(good):
    assert good["cycles1"] == good["cycles2"] == good["cycles"] == 3
    assert 0 < good["delay_ns"] < 20
    assert good["stall_ns"] == pytest.approx(230, abs=0.1)


def test_correct_cell_figures_are_the_worst_state(good):
    assert good["delay_ns"] == max(good[f"delay_{state}_ns"] for state in STATES)
    assert good["stall_ns"] == min(good[f"stall_{state}_ns"] for state in STATES)
    assert good["output_pct"] == max(good[f"output_{state}_pct"] for state in STATES)
    for state in STATES:
        assert 0 < good[f"delay_{state}_ns"] < 1


def test_correct_cell_holds_every_partial_state(good):
    for state in STATES:
        assert 0 < good[f"held_{state}_pct"] <= good[f"droop_{state}_pct"] < 10
    assert good["droop_pct"] == max(good[f"droop_{state}_pct"] for state in STATES)
    assert good["held_pct"] == max(good[f"held_{state}_pct"] for state in STATES)
    assert 0 < good["output_pct"] < 10


# broken keepers

@pytest.mark.parametrize("fault", ["no_hold0", "no_hold1"])
def test_cut_hold_path_droops_past_the_limit(tmp_path, fault):
    figures = run("handshake_c2.sp", CASES / f"C2_X1_{fault}.spice", tmp_path)
    assert figures["droop_pct"] > 10
    assert figures["held_pct"] > 10


# each device serves one partial state, two from the A-first loop and two from the B-first one
@pytest.mark.parametrize("fault, state", [
    ("no_hold0_b", "a1b0_y0"),
    ("no_hold0_a", "a0b1_y0"),
    ("no_hold1_a", "a1b0_y1"),
    ("no_hold1_b", "a0b1_y1"),
])
def test_worst_droop_is_the_broken_state(tmp_path, good, fault, state):
    figures = run("handshake_c2.sp", CASES / f"C2_X1_{fault}.spice", tmp_path)
    assert figures[f"droop_{state}_pct"] > 10
    assert figures["droop_pct"] == figures[f"droop_{state}_pct"]
    assert figures["held_pct"] == figures[f"held_{state}_pct"]
    for other in STATES:
        if other != state:
            assert figures[f"droop_{other}_pct"] < 10


# limits of the loop itself

def test_stall_just_short_of_200_ns_is_measured_so(tmp_path):
    figures = run("handshake_c2.sp", SCHEMATIC, tmp_path, ".param slow=219.9n")
    assert 199.8 < figures["stall_ns"] < 200


def test_phase_shorter_than_the_cell_loses_a_cycle(tmp_path):
    figures = run("handshake_c2.sp", SCHEMATIC, tmp_path, ".param phase=0.05n")
    assert figures["cycles"] < 3


# each pick in both orders, with the first case of each just past its limit

# a slower responder shortens the stall of the state that its edge ends
@pytest.mark.parametrize("rise1, fall2, state", [
    ("{slow - 5n}", "{slow - 2n}", "a1b0_y0"),
    ("{slow - 2n}", "{slow - 5n}", "a1b0_y1"),
])
def test_stall_is_the_shortest_state(tmp_path, rise1, fall2, state):
    edits = [
        ("xb1 y1 go b1 hs_respond rise={slow}", f"xb1 y1 go b1 hs_respond rise={rise1}"),
        ("xa2 y2 go a2 hs_respond rise={slow} fall={slow}", f"xa2 y2 go a2 hs_respond rise={{slow}} fall={fall2}"),
    ]
    figures = run("handshake_c2.sp", SCHEMATIC, tmp_path, edits=edits)
    assert figures[f"stall_{state}_ns"] == pytest.approx(225, abs=0.01)
    assert figures["stall_ns"] == figures[f"stall_{state}_ns"]
    assert sorted(figures[f"stall_{other}_ns"] for other in STATES if other != state) == pytest.approx([228, 230, 230], abs=0.01)


# load on one loop's output, with a current that slows its rise (drawn from Y) or its fall (fed into Y)
@pytest.mark.parametrize("load, state, low, high", [
    ("cslow y1 0 6p\nislow y1 0 dc 29u", "a1b0_y0", 20, 20.2),
    ("cslow y2 0 3p\nislow 0 y2 dc 60u", "a1b0_y1", 5, 20),
])
def test_delay_is_the_slowest_edge(tmp_path, load, state, low, high):
    figures = run("handshake_c2.sp", SCHEMATIC, tmp_path, load)
    assert limit("handshake_c2.delay_ns", "max") == 20
    assert figures["cycles"] == 3
    assert low < figures[f"delay_{state}_ns"] < high
    assert figures["delay_ns"] == figures[f"delay_{state}_ns"]
    assert all(figures[f"delay_{other}_ns"] < figures["delay_ns"] for other in STATES if other != state)


# a resistor to the other rail pulls Y off the level that the output stage holds
@pytest.mark.parametrize("leak, state, low, high", [
    ("rleak y1 vdd 10k", "a1b0_y0", 10, 10.1),
    ("rleak y2 0 30k", "a1b0_y1", 3, 10),
])
def test_output_is_the_worst_state(tmp_path, leak, state, low, high):
    figures = run("handshake_c2.sp", SCHEMATIC, tmp_path, leak)
    assert limit("handshake_c2.output_pct", "max") == 10
    assert low < figures[f"output_{state}_pct"] < high
    assert figures["output_pct"] == figures[f"output_{state}_pct"]
    assert all(figures[f"output_{other}_pct"] < 1 for other in STATES if other != state)


def test_stress_just_past_the_droop_limit(tmp_path):
    figures = run("handshake_c2.sp", SCHEMATIC, tmp_path, ".param stress=9.5u")
    assert limit("handshake_c2.droop_pct", "max") == 10
    assert 10 < figures["droop_pct"] < 10.1
    assert figures["droop_pct"] == max(figures[f"droop_{state}_pct"] for state in STATES)


# a heavy load makes one loop lose its last cycle, and then only the cycles are printed
@pytest.mark.parametrize("load, counts", [
    ("cslow y1 0 7.4p", (2, 3, 2)),
    ("cslow y2 0 7.4p", (3, 2, 2)),
])
def test_cycles_is_the_shorter_loop(tmp_path, load, counts):
    figures = run("handshake_c2.sp", SCHEMATIC, tmp_path, load)
    assert limit("handshake_c2.cycles", "min") == 3
    assert tuple(figures[name] for name in CYCLES) == counts
    assert set(figures) == set(CYCLES)


# missing edges

def test_output_that_never_falls_prints_only_the_cycles(tmp_path):
    figures = run("handshake_c2.sp", CASES / "C2_X1_no_fall.spice", tmp_path)
    assert figures == {"cycles1": 0, "cycles2": 0, "cycles": 0}


def test_failed_measure_withholds_every_figure(tmp_path):
    deck = patched("handshake_c2.sp", "lost_sag.patch", tmp_path)
    log, problems = simulate(deck, SCHEMATIC, tmp_path)
    assert sum("failed!" in problem for problem in problems) == 2
    assert "2 edges had a measure that failed" in log
    assert figures(log) == {"cycles1": 3, "cycles2": 3, "cycles": 3}


def test_limits_are_read_from_the_spec_rows():
    with pytest.raises(ValueError):
        limit("handshake_c2.nokit_ns", "max")
    with pytest.raises(ValueError):
        limit("handshake_c2.delay_ns", "min")


# missing or garbled input

def test_cell_without_storage_node_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run("handshake_c2.sp", CASES / "C2_X1_no_z.spice", tmp_path)


def test_edit_that_matches_nothing_fails(tmp_path):
    with pytest.raises(ValueError):
        run("handshake_c2.sp", SCHEMATIC, tmp_path, edits=[("xb1 y1 go nokit", "xb1 y1 go b1")])


def test_missing_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run("handshake_c2.sp", CASES / "C2_X1_absent.spice", tmp_path)


# power-up

def test_powerup_settles_to_the_inputs(tmp_path):
    figures = run("powerup_c2.sp", SCHEMATIC, tmp_path)
    parts = ["error_short_low_pct", "error_short_high_pct", "error_long_low_pct", "error_long_high_pct"]
    assert figures["settle_ns"] == 20
    assert figures["error_pct"] == max(figures[name] for name in parts) < 10


def test_powerup_with_no_set_path_fails_the_limit(tmp_path):
    figures = run("powerup_c2.sp", CASES / "C2_X1_no_set.spice", tmp_path)
    assert figures["error_short_low_pct"] > 10 and figures["error_long_low_pct"] > 10
    assert figures["error_pct"] > 10


# a resistor from one output to the other rail, strong on one cell and weak on another
# the first case lies just past the limit
@pytest.mark.parametrize("leaks, worst, second, high", [
    ("rleak1 ys0 vs 10k\nrleak2 yl1 0 30k", "short_low", "long_high", 10.1),
    ("rleak1 ys1 0 10k\nrleak2 ys0 vs 30k", "short_high", "short_low", 20),
    ("rleak1 yl0 vl 10k\nrleak2 ys1 0 30k", "long_low", "short_high", 20),
    ("rleak1 yl1 0 10k\nrleak2 yl0 vl 30k", "long_high", "long_low", 20),
])
def test_powerup_error_is_the_worst_cell(tmp_path, leaks, worst, second, high):
    figures = run("powerup_c2.sp", SCHEMATIC, tmp_path, leaks)
    assert limit("powerup_c2.error_pct", "max") == 10
    assert 10 < figures["error_pct"] == figures[f"error_{worst}_pct"] < high
    assert 1 < figures[f"error_{second}_pct"] < figures["error_pct"]
    for other in RAMPS:
        if other not in (worst, second):
            assert figures[f"error_{other}_pct"] < 0.01


def test_powerup_failed_measure_withholds_every_figure(tmp_path):
    deck = patched("powerup_c2.sp", "short_run.patch", tmp_path)
    log, problems = simulate(deck, SCHEMATIC, tmp_path)
    assert sum("failed!" in problem for problem in problems) == 2
    assert "a measure failed" in log
    assert figures(log) == {}


def test_patch_that_does_not_apply_fails(tmp_path):
    with pytest.raises(RuntimeError):
        patched("handshake_c2.sp", "short_run.patch", tmp_path)
