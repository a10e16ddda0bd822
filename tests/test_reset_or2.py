import os
from pathlib import Path

import pytest

import benchrun
from benchrun import figures, limit
from studies import reset_current

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "reset_or2"
SCHEMATIC = ROOT / "cells" / "ASVHB_OR2" / "ASVHB_OR2.spice"
TYPICAL = ("tt", 25, 1.2)
COLD = ("ss", -40, 0.6)
SINGLE = ("a0b0", "a0b1", "a1b0", "a1b1", "nullt", "nullf")
CHAIN = ("up1", "up2", "down1", "down2")
POWERUP = ("short_t", "short_f", "short_late", "long_t", "long_f", "long_late")


def simulate(deck, cell, folder, point=TYPICAL, overrides="", edits=()):
    """Log of a bench on one ASVHB_OR2 netlist at one point, with the lines that make it worthless."""
    process, temperature, supply = point
    return benchrun.simulate((BENCHES / deck).read_text(), cell, folder, deck, process, temperature, supply,
                             overrides, edits, includes=("token_env.sp",))


def run(deck, cell, folder, point=TYPICAL, overrides="", edits=()):
    """Figures of a bench; any ngspice error raises."""
    log, problems = simulate(deck, cell, folder, point, overrides, edits)
    if problems:
        raise RuntimeError(f"{deck} on {cell.name}: " + " | ".join(problems[:3]))
    return figures(log)


def sources(chain, tokens):
    """Edit that gives the B source of stage 2 of one chain its number of tokens."""
    line = (f"xsb_{chain}2 lack_{chain}2 go zero env bt_{chain}2 bf_{chain}2 vb_{chain}2 token_source "
            "tokens={} rise=2n fall=2n")
    return (line.format(2), line.format(tokens))


# a correct stage

@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return run("reset_or2.sp", SCHEMATIC, tmp_path_factory.mktemp("good"))


def test_correct_stage_meets_every_limit(good):
    assert 0 < good["reset_current_ua"] < limit("reset_or2.reset_current_ua", "max")
    assert 0 < good["hold_current_ua"] < limit("reset_or2.hold_current_ua", "max")
    assert good["rails_in_reset_pct"] < limit("reset_or2.rails_in_reset_pct", "max")
    assert good["lack_in_reset_pct"] > limit("reset_or2.lack_in_reset_pct", "min")
    assert good["evaluation_errors"] == good["both_high"] == good["chain_errors"] == 0
    assert good["evaluations"] == good["evaluations_expected"] == 6
    assert good["chain_tokens"] == limit("reset_or2.chain_tokens", "min") == 2


def test_correct_stage_figures_are_the_worst_stage(good):
    assert good["reset_current_ua"] == max(good[f"reset_current_{stage}_ua"] for stage in SINGLE)
    assert good["hold_current_ua"] == max(good[f"hold_current_{stage}_ua"] for stage in SINGLE)
    stages = SINGLE + CHAIN
    assert good["rails_in_reset_pct"] == max(good[f"rails_in_reset_{stage}_pct"] for stage in stages)
    assert good["lack_in_reset_pct"] == min(good[f"lack_in_reset_{stage}_pct"] for stage in stages)


def test_operating_point_current_is_the_steady_one(good):
    # the transient at the end of the hold still carries the charging of the floating stack
    # nodes, so it lies above the operating point but within a factor of two at 25 C
    for stage in SINGLE:
        steady = good[f"reset_current_{stage}_ua"]
        assert steady < good[f"hold_current_{stage}_ua"] < 2 * steady


# each pick in both orders, with the worst case just past its limit
# rails and LACK are pulled off their level by a resistor, the current by a resistor on one
# stage's supply, and one stage of a chain gets a B source that sends one token only

CROSSED = {
    "first": dict(
        overrides="rleak1 vdd_a1b1 0 1.2meg\nrleak2 vdd_nullt 0 2.4meg\n"
                  "rrail1 qt_a0b1 env 10k\nrrail2 qf_nullf env 60k\n"
                  "rlack1 lack_up1 0 37.2k\nrlack2 lack_down2 0 135k\n",
        edits=[sources("up", 1), ("xa0b0 zero held zero held", "xa0b0 zero held new held")],
        current=("a1b1", "nullt"), rails=("a0b1", "nullf"), lack=("up1", "down2"), chain="up"),
    "second": dict(
        overrides="rleak1 vdd_nullt 0 1.2meg\nrleak2 vdd_a1b1 0 2.4meg\n"
                  "rrail1 qf_nullf env 10k\nrrail2 qt_a0b1 env 60k\n"
                  "rlack1 lack_down2 0 37.2k\nrlack2 lack_up1 0 135k\n",
        edits=[sources("down", 1), ("xnullt old new old new", "xnullt old zero old zero")],
        current=("nullt", "a1b1"), rails=("nullf", "a0b1"), lack=("down2", "up1"), chain="down"),
}


@pytest.fixture(scope="module", params=list(CROSSED))
def crossed(request, tmp_path_factory):
    case = CROSSED[request.param]
    found = run("reset_or2.sp", SCHEMATIC, tmp_path_factory.mktemp(request.param),
                overrides=case["overrides"], edits=case["edits"])
    return request.param, case, found


def test_current_is_the_worst_stage(crossed):
    _, case, found = crossed
    worst, second = case["current"]
    # each load adds 1 uA or 0.5 uA to the few nA of the stage itself
    assert 1 < found["reset_current_ua"] == found[f"reset_current_{worst}_ua"] < 1.005
    assert found["hold_current_ua"] == found[f"hold_current_{worst}_ua"] > 1
    assert 0.5 < found[f"reset_current_{second}_ua"] < 0.505
    assert sorted(found[f"reset_current_{stage}_ua"] for stage in SINGLE)[-2] == found[f"reset_current_{second}_ua"]


def test_rails_are_the_worst_stage(crossed):
    _, case, found = crossed
    worst, second = case["rails"]
    assert 10 < found["rails_in_reset_pct"] == found[f"rails_in_reset_{worst}_pct"] < 10.2
    assert 1 < found[f"rails_in_reset_{second}_pct"] < 10
    others = [found[f"rails_in_reset_{stage}_pct"] for stage in SINGLE + CHAIN if stage not in (worst, second)]
    assert max(others) < 0.1


def test_lack_is_the_worst_chain_stage(crossed):
    _, case, found = crossed
    worst, second = case["lack"]
    assert 89.8 < found["lack_in_reset_pct"] == found[f"lack_in_reset_{worst}_pct"] < 90
    assert 90 < found[f"lack_in_reset_{second}_pct"] < 99
    others = [found[f"lack_in_reset_{stage}_pct"] for stage in SINGLE + CHAIN if stage not in (worst, second)]
    assert min(others) > 99.9


def test_short_source_leaves_a_token_in_its_chain(crossed):
    _, case, found = crossed
    chain = case["chain"]
    other = "down" if chain == "up" else "up"
    assert found["chain_errors"] == found[f"chain_errors_{chain}"] == 1
    assert found["chain_tokens"] == found[f"chain_tokens_{chain}"] == 1
    assert found[f"chain_errors_{other}"] == 0 and found[f"chain_tokens_{other}"] == 2


def test_one_evaluation_too_many_or_too_few(crossed):
    name, _, found = crossed
    assert found["evaluation_errors"] == 1
    if name == "first":
        # B_T joins the held code A=0 B=0 after the release, so the true rail fires as well
        assert found["evaluation_errors_a0b0"] == 1 and found["both_high"] == 1
        assert found["evaluations"] == found["evaluations_expected"] + 1
    else:
        # the stage released with null inputs is never given its new token
        assert found["evaluation_errors_nullt"] == 1 and found["both_high"] == 0
        assert found["evaluations"] == found["evaluations_expected"] - 1


# broken stages and failed measures

def test_stage_without_reset_pmos_prints_no_figure(tmp_path):
    # S_T keeps the token through the reset, so LACK never rises and the stages of a true code
    # never evaluate again after the release
    log, problems = simulate("reset_or2.sp", CASES / "ASVHB_OR2_no_reset_t.spice", tmp_path)
    assert sum("failed!" in problem for problem in problems) == 3
    assert "3 measures failed" in log
    assert figures(log) == {}


def test_failed_measure_withholds_every_figure(tmp_path):
    edits = [("let settled = release - 1n", "let settled = tstop + 1n")]
    log, problems = simulate("reset_or2.sp", SCHEMATIC, tmp_path, edits=edits)
    assert sum("failed!" in problem for problem in problems) == 6
    assert "6 measures failed" in log
    assert figures(log) == {}


def test_missing_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run("reset_or2.sp", CASES / "ASVHB_OR2_absent.spice", tmp_path)


def test_netlist_without_the_stage_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run("reset_or2.sp", ROOT / "cells" / "C2_X1" / "C2_X1.spice", tmp_path)


def test_edit_that_matches_nothing_fails(tmp_path):
    with pytest.raises(ValueError):
        run("reset_or2.sp", SCHEMATIC, tmp_path, edits=[("xnokit zero held", "xa0b0 zero held")])


def test_limits_are_read_from_the_spec_rows():
    with pytest.raises(ValueError):
        limit("reset_or2.nokit_ua", "max")
    with pytest.raises(ValueError):
        limit("reset_or2.reset_current_ua", "min")


# power-up

def test_powerup_correct_stage_passes(tmp_path):
    found = run("powerup_or2.sp", SCHEMATIC, tmp_path)
    assert found["rails_after_reset_pct"] == max(found[f"rails_after_reset_{stage}_pct"] for stage in POWERUP)
    assert found["lack_after_reset_pct"] == min(found[f"lack_after_reset_{stage}_pct"] for stage in POWERUP)
    assert found["rails_after_reset_pct"] < 0.01 and found["lack_after_reset_pct"] > 99.99
    assert found["handshake_errors"] == found["both_high"] == 0


# the resistors load stages of the short ramp only: on the long ramp, 37.2 kOhm on LACK of long_t
# or 10 kOhm on Q_F of long_f or long_late left that stage with no evaluation after the release
@pytest.mark.parametrize("leaks, rails, lack", [
    ("rrail1 qt_short_t vs 10k\nrrail2 qf_short_late vs 60k\nrlack1 lack_short_f 0 37.2k\nrlack2 lack_short_t 0 135k",
     ("short_t", "short_late"), ("short_f", "short_t")),
    ("rrail1 qf_short_late vs 10k\nrrail2 qt_short_t vs 60k\nrlack1 lack_short_t 0 37.2k\nrlack2 lack_short_f 0 135k",
     ("short_late", "short_t"), ("short_t", "short_f")),
])
def test_powerup_picks_the_worst_stage(tmp_path, leaks, rails, lack):
    found = run("powerup_or2.sp", SCHEMATIC, tmp_path, overrides=leaks)
    assert limit("powerup_or2.rails_after_reset_pct", "max") == 10
    assert limit("powerup_or2.lack_after_reset_pct", "min") == 90
    assert 10 < found["rails_after_reset_pct"] == found[f"rails_after_reset_{rails[0]}_pct"] < 10.2
    assert 1 < found[f"rails_after_reset_{rails[1]}_pct"] < 10
    assert 89.8 < found["lack_after_reset_pct"] == found[f"lack_after_reset_{lack[0]}_pct"] < 90
    assert 90 < found[f"lack_after_reset_{lack[1]}_pct"] < 99
    assert found["handshake_errors"] == 0


def test_powerup_with_the_foot_on_fails_the_handshake(tmp_path):
    # reset no longer holds the stage, so it takes the held token while reset is still low and
    # has nothing left to evaluate after the release
    found = run("powerup_or2.sp", CASES / "ASVHB_OR2_foot_on_t.spice", tmp_path)
    assert found["handshake_errors_short_t"] > 0 and found["handshake_errors_long_t"] > 0
    assert found["handshake_errors"] == found["handshake_errors_short_t"] + found["handshake_errors_long_t"]


def test_powerup_without_reset_pmos_fails_when_cold(tmp_path):
    found = run("powerup_or2.sp", CASES / "ASVHB_OR2_no_reset_t.spice", tmp_path, point=COLD)
    assert found["rails_after_reset_pct"] > 10
    assert found["handshake_errors"] > 0


@pytest.mark.xfail(strict=True, reason="at tt, 25 C and 1.2 V the floating S_T rises far enough before "
                   "the release that Q_T stays at 4.9 % of VDD, so a stage without its reset PMOS passes "
                   "the power-up bench; the reset bench catches it")
def test_powerup_without_reset_pmos_fails_at_typical(tmp_path):
    found = run("powerup_or2.sp", CASES / "ASVHB_OR2_no_reset_t.spice", tmp_path)
    assert found["rails_after_reset_pct"] > 10 or found["handshake_errors"] > 0


def test_powerup_failed_measure_withholds_every_figure(tmp_path):
    edits = [("meas tran l find lack at=$&release", "meas tran l find lack at=1")]
    log, problems = simulate("powerup_or2.sp", SCHEMATIC, tmp_path, edits=edits)
    assert sum("failed!" in problem for problem in problems) == 6
    assert "6 measures failed" in log
    assert figures(log) == {}


def test_powerup_missing_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run("powerup_or2.sp", CASES / "ASVHB_OR2_absent.spice", tmp_path)


# reset current against the devices alone

@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    pdk_root = os.environ["PDK_ROOT"]
    return reset_current.check(SCHEMATIC, ("tt", 25), "a1b1", tmp_path_factory.mktemp("devices"), pdk_root)


def test_devices_alone_add_up_to_the_stage(currents):
    stage, rows, hand = currents
    assert stage > 0
    assert sum(drawn for _, _, drawn, _ in rows) == pytest.approx(stage, rel=1e-4)
    assert sum(current for _, _, current in hand) == pytest.approx(stage, rel=0.2)


def test_gate_current_of_the_storage_capacitors_leads_at_typical(currents):
    stage, rows, _ = currents
    parts = reset_current.states(rows)
    assert sum(parts.values()) == pytest.approx(stage, rel=1e-4)
    assert 0.6 < parts["on nmos"] / stage < 0.9
    assert 0.03 < parts["on pmos"] / stage < 0.15
    capacitors = sum(drawn for device, _, drawn, _ in rows if device.name in ("XNT13", "XNF10"))
    assert 0.6 < capacitors / stage < 0.85


def test_unreadable_device_line_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    ports = " ".join(reset_current.PORTS)
    broken.write_text(f".subckt ASVHB_OR2 {ports}\nR1 A_T A_F 1k\n.ends ASVHB_OR2\n")
    with pytest.raises(reset_current.CurrentError):
        reset_current.read_devices(broken)


def test_ports_in_another_order_fail(tmp_path):
    text = SCHEMATIC.read_text()
    swapped = text.replace(".subckt ASVHB_OR2 A_T A_F", ".subckt ASVHB_OR2 A_F A_T")
    assert swapped != text
    (tmp_path / "swapped.spice").write_text(swapped)
    with pytest.raises(reset_current.CurrentError):
        reset_current.read_devices(tmp_path / "swapped.spice")


def test_missing_netlist_fails():
    with pytest.raises(FileNotFoundError):
        reset_current.read_devices(CASES / "ASVHB_OR2_absent.spice")
