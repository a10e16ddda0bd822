from pathlib import Path

import pytest

import benchrun
from benchrun import figures, limit

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "powerup_tie_or2.sp"
CELLS = [ROOT / "cells" / name / f"{name}.spice" for name in ("TIE", "C2_X1", "ASVHB_OR2")]
TYPICAL = ("tt", 25, 1.2)
COLD = ("ss", -40, 0.6)
HOLD = "hold=150u"


def simulate(folder, point=TYPICAL, overrides="", edits=(), cells=CELLS):
    process, temperature, supply = point
    return benchrun.simulate(DECK.read_text(), cells, folder, DECK.name, process, temperature, supply,
                             overrides, edits)


def run(folder, point=TYPICAL, overrides="", hold=None):
    """Figures of the bench, with RST_N released hold after the ramp where hold is given."""
    edits = [(HOLD, f"hold={hold}")] if hold else []
    log, problems = simulate(folder, point, overrides, edits)
    if problems:
        raise RuntimeError(f"{DECK.name}: " + " | ".join(problems[:3]))
    return figures(log)


def test_limits_are_those_of_the_rows():
    assert limit("powerup_tie_or2.tie_at_release_pct", "max") == 10
    assert limit("powerup_tie_or2.evaluation_errors", "max") == 0


def test_release_20ns_after_the_ramp_fails_when_cold(tmp_path):
    # HI and LO are still near mid-supply; on the schematic neither stage raises a rail within
    # the run, while the extracted stages raise the wrong one
    found = run(tmp_path, COLD, hold="20n")
    assert found["tie_at_release_pct"] > 10
    assert found["evaluation_errors_b0"] > 0 and found["evaluation_errors_b1"] > 0
    assert "tie_settle_us" not in found


def test_hold_of_the_deck_passes_when_cold(tmp_path):
    found = run(tmp_path, COLD)
    assert found["tie_at_release_pct"] < 0.01
    assert found["evaluation_errors"] == 0
    assert 5 < found["tie_settle_us"] < 100


def test_settle_time_agrees_with_releases_on_either_side(tmp_path):
    for name in ("long", "early", "late"):
        (tmp_path / name).mkdir()
    settle = run(tmp_path / "long", COLD)["tie_settle_us"]
    early = run(tmp_path / "early", COLD, hold=f"{settle * 0.93:.3f}u")
    late = run(tmp_path / "late", COLD, hold=f"{settle * 1.07:.3f}u")
    assert early["tie_at_release_pct"] > 10 and "tie_settle_us" not in early
    assert late["tie_at_release_pct"] <= 10
    assert late["tie_settle_us"] == pytest.approx(settle, rel=0.01)


def test_correct_library_passes_at_typical(tmp_path):
    found = run(tmp_path)
    assert found["tie_at_release_pct"] < 0.01 and found["evaluation_errors"] == 0


# resistors load HI towards VSS and LO towards VDD; the heavier one sets the figure, just past 10 %
@pytest.mark.parametrize("loads, worst, other", [
    ("rhi hi 0 27k\nrlo lo vs 35k", "hi_low_pct", "lo_high_pct"),
    ("rlo lo vs 16k\nrhi hi 0 60k", "lo_high_pct", "hi_low_pct"),
])
def test_tie_figure_is_the_output_farthest_from_its_rail(tmp_path, loads, worst, other):
    found = run(tmp_path, overrides=loads)
    assert 10 < found["tie_at_release_pct"] == found[worst] < 10.3
    assert 3 < found[other] < 6
    assert found["evaluation_errors"] == 0


# a current pulse after the evaluation pulls the right rail low once, or lifts the wrong rail,
# which then latches through its hold 1
@pytest.mark.parametrize("kick, stage, errors, wrong", [
    ("ikick qf_b0 0 pulse(0 1m {release+200n} 1n 1n 50n)", "b0", 1, 0),
    ("ikick qt_b1 0 pulse(0 1m {release+200n} 1n 1n 50n)", "b1", 1, 0),
    ("ikick vs qt_b0 pulse(0 1m {release+200n} 1n 1n 50n)", "b0", 2, 1),
])
def test_errors_are_counted_on_the_stage_that_makes_them(tmp_path, kick, stage, errors, wrong):
    found = run(tmp_path, overrides=kick)
    other = "b1" if stage == "b0" else "b0"
    assert found[f"evaluation_errors_{stage}"] == found["evaluation_errors"] == errors
    assert found[f"wrong_rail_{stage}"] == wrong
    assert found[f"evaluation_errors_{other}"] == found[f"wrong_rail_{other}"] == 0


def test_failed_measure_withholds_every_figure(tmp_path):
    edits = [("meas tran lo_at find v(lo) at=$&release", "meas tran lo_at find v(lo) at=1")]
    log, problems = simulate(tmp_path, edits=edits)
    assert any("failed!" in problem for problem in problems)
    assert "1 measures failed" in log
    assert "evaluation_errors" not in figures(log)


def test_missing_tie_fails(tmp_path):
    log, problems = simulate(tmp_path, cells=CELLS[1:])
    assert problems
    assert "tie_at_release_pct" not in figures(log)


def test_absent_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        simulate(tmp_path, cells=CELLS + [ROOT / "tests" / "cases" / "reset_or2" / "ASVHB_OR2_absent.spice"])
