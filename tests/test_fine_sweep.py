import math
import time

import pytest

from etalon_drift import sweep
from etalon_drift.cells import load_cell
from etalon_drift.config import load_config
from etalon_drift.errors import InputError, UnitError

from helpers import CASES, ROOT

PS = 1e-12
BUILD = ROOT / "build"
DFRTP = "sky130_fd_sc_hd__dfrtp_1"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"
ARCS = {
    "dfrtp_1 setup rise middle": (DFRTP, "D:setup_rising:rise_constraint", (1, 1)),
    "dlxtp_1 hold fall first": (DLXTP, "D:hold_falling:fall_constraint", (0, 0)),
}


# BOTH ARCS AGAINST THE BISECTION

@pytest.mark.parametrize("arc", list(ARCS))
@pytest.mark.parametrize("config_name", ["tt-nominal-plain", "tt-nominal"])
def test_sweep_agrees_with_bisection(kit, config_name, arc):
    cell, label, point = ARCS[arc]
    start = time.monotonic()
    result = sweep.fine_sweep(kit, load_config(config_name, kit), cell, label, point, BUILD)
    print(f"{result.summary()}\n  {time.monotonic() - start:.1f} s")
    assert set(result.verdicts) == {"pass_fail", "second"}
    disagreeing = [f"{criterion} {verdict.message}" for criterion, verdict in result.verdicts.items()
                   if not verdict.agrees]
    assert not disagreeing, f"{config_name} {arc}: " + "; ".join(disagreeing)


def test_missing_extracted_netlist_fails(kit, tmp_path):
    config = load_config("tt-nominal", kit)
    with pytest.raises(InputError, match="no extracted netlist"):
        sweep.sweep_deck(kit, config, load_cell(DFRTP), "D:setup_rising:rise_constraint", (1, 1),
                         sweep._offsets(80 * PS), tmp_path)


def test_missing_ngspice_fails(kit, tmp_path, monkeypatch):
    config = load_config("tt-nominal-plain", kit)
    deck = sweep.sweep_deck(kit, config, load_cell(DLXTP), "D:hold_falling:fall_constraint", (0, 0),
                            sweep._offsets(-30 * PS), BUILD)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(UnitError, match="ngspice is not on PATH"):
        sweep.run_sweep(deck, kit)


# LEVELS

@pytest.mark.parametrize("cell, label, rising, expected", [
    (DFRTP, "D:setup_rising", True, (0, 0, 1, 0, 1, False, False)),
    (DFRTP, "D:hold_rising", True, (1, 0, 1, 1, 0, False, False)),
    (DLXTP, "D:hold_falling", False, (1, 1, 0, 1, 1, True, False)),
    (DLXTP, "D:setup_falling", False, (1, 1, 0, 1, 0, False, True)),
])
def test_arc_levels(cell, label, rising, expected):
    cell = load_cell(cell)
    levels = sweep.arc_levels(cell, cell.arc(label), rising)
    assert (levels.initial, levels.before, levels.after, levels.out_before, levels.out_after,
            levels.still, levels.from_data) == expected


# WINDOWS

def test_close_results_share_one_window():
    windows = sweep.plan_windows(70 * PS, 106 * PS)
    assert len(windows) == 1
    assert windows[0].criteria == ("pass_fail", "second")
    assert windows[0].centre == pytest.approx(88 * PS, abs=1e-18)
    offsets = windows[0].offsets
    assert len(offsets) == 41
    assert offsets[-1] - offsets[0] == pytest.approx(40 * PS, abs=1e-18)


@pytest.mark.parametrize("pass_fail, second", [(70 * PS, 106.01 * PS), (106.01 * PS, 70 * PS)])
def test_results_just_past_the_limit_get_a_window_each(pass_fail, second):
    windows = sweep.plan_windows(pass_fail, second)
    assert [window.criteria for window in windows] == [("pass_fail",), ("second",)]
    assert [window.centre for window in windows] == [pass_fail, second]


@pytest.mark.parametrize("value", [None, math.nan, "7e-11", True])
def test_garbled_bisection_refused_by_the_windows(value):
    with pytest.raises(UnitError, match="not a number"):
        sweep.plan_windows(value, 80 * PS)


# VERDICT

def outcomes(first_passing, start=-20 * PS, count=41, pattern=None):
    """Offsets 1 ps apart from start, failing below index first_passing unless a pattern is given."""
    flags = pattern if pattern is not None else [int(index >= first_passing) for index in range(count)]
    return [(start + index * PS, flag) for index, flag in enumerate(flags)]


@pytest.mark.parametrize("bisection", [-0.499 * PS, 1.499 * PS], ids=["0.999 ps above", "0.999 ps below"])
def test_transition_just_inside_agrees(bisection):
    verdict = sweep.judge(outcomes(21), bisection)
    assert verdict.agrees, verdict.message
    assert [found.at for found in verdict.transitions] == [pytest.approx(0.5 * PS, abs=1e-18)]


@pytest.mark.parametrize("bisection", [-0.501 * PS, 1.501 * PS], ids=["1.001 ps above", "1.001 ps below"])
def test_transition_just_past_disagrees(bisection):
    verdict = sweep.judge(outcomes(21), bisection)
    assert not verdict.agrees
    assert "fine sweep disagrees" in verdict.message
    assert "0.500 ps (fail to pass)" in verdict.message and "1.001 ps from the bisection" in verdict.message


@pytest.mark.parametrize("first_passing, words", [(0, "every offset passes"), (41, "every offset fails")])
def test_no_transition_disagrees(first_passing, words):
    verdict = sweep.judge(outcomes(first_passing), 0.0)
    assert not verdict.agrees
    assert "fine sweep disagrees" in verdict.message and words in verdict.message


def test_two_transitions_are_reported_and_disagree():
    verdict = sweep.judge(outcomes(None, pattern=[0] * 20 + [1] * 10 + [0] * 11), 0.0)
    assert not verdict.agrees
    assert "-0.500 ps (fail to pass), 9.500 ps (pass to fail)" in verdict.message
    assert "fine sweep disagrees" in verdict.message and "+9.500 ps from the bisection" in verdict.message


def test_one_far_transition_among_three_disagrees():
    verdict = sweep.judge(outcomes(None, pattern=[0] * 15 + [1] + [0] * 5 + [1] * 20), 0.5 * PS)
    assert not verdict.agrees
    assert len(verdict.transitions) == 3
    assert "-6.000 ps, -5.000 ps from the bisection" in verdict.message


def test_transitions_that_all_agree_pass():
    # offsets -21 to 19 ps: fail up to -2 ps, pass at -1 ps, fail at 0 ps, pass from 1 ps on
    pattern = [0] * 20 + [1, 0] + [1] * 19
    verdict = sweep.judge(outcomes(None, start=-21 * PS, pattern=pattern), -0.5 * PS)
    assert verdict.agrees, verdict.message
    assert [found.rising for found in verdict.transitions] == [True, False, True]


def test_window_from_pass_to_fail_disagrees():
    verdict = sweep.judge([(offset, 1 - flag) for offset, flag in outcomes(20)], 0.5 * PS)
    assert not verdict.agrees
    assert "does not run from fail to pass" in verdict.message


@pytest.mark.parametrize("changed, words", [
    (lambda found: found[:1], "two offsets or more"),
    (lambda found: [], "two offsets or more"),
    (lambda found: found[:10] + found[11:], "not 1 ps apart"),
    (lambda found: found[::-1], "not 1 ps apart"),
    (lambda found: found[:5] + [(found[5][0], 2)] + found[6:], "neither 0 nor 1"),
    (lambda found: found[:5] + [(found[5][0], None)] + found[6:], "neither 0 nor 1"),
    (lambda found: found[:5] + [(found[5][0], 0.5)] + found[6:], "neither 0 nor 1"),
    (lambda found: found[:5] + [(math.nan, 0)] + found[6:], "not a number"),
    (lambda found: found[:5] + [(found[5][0],)] + found[6:], "not an \\(offset, outcome\\) pair"),
], ids=["one offset", "empty", "missing offset", "reversed", "outcome 2", "outcome None", "outcome 0.5",
        "offset nan", "short pair"])
def test_garbled_outcomes_fail(changed, words):
    with pytest.raises(UnitError, match=words):
        sweep.judge(changed(outcomes(20)), 0.0)


@pytest.mark.parametrize("bisection", [None, math.nan, "0"])
def test_garbled_bisection_fails(bisection):
    with pytest.raises(UnitError, match="not a number"):
        sweep.judge(outcomes(20), bisection)


# LOGS

def logged_deck(name):
    """The deck behind a log of tests/cases, from the offsets and stop time it ran."""
    if name == "dfrtp":
        return sweep.SweepDeck(name="dfrtp", deck="", offsets=(2.1666666666666666e-09,) + sweep._offsets(76.8 * PS),
                               t_stop=8.6e-09, criterion="pushout", v_threshold=0.9, high_end=True, rail=0.0,
                               vdd=1.8, point={})
    return sweep.SweepDeck(name="dlxtp", deck="", offsets=(5.333333333333335e-10,) + sweep._offsets(-31.7 * PS),
                           t_stop=6.21e-09, criterion="glitch", v_threshold=0.9, high_end=True, rail=1.8, vdd=1.8,
                           point={})


def log_text(name):
    return (CASES / f"sweep_{name}_1_plain.txt").read_text()


def test_pushout_log_parses():
    deck = logged_deck("dfrtp")
    relaxed, steps = sweep.parse_sweep(deck, log_text("dfrtp"))
    assert relaxed.delay == pytest.approx(249.302 * PS, abs=1e-18)
    assert len(steps) == 41
    found = {criterion: sweep.judge([(step.offset, getattr(step, field)) for step in steps], 0.0).transitions
             for criterion, field in (("pass_fail", "passed"), ("second", "second"))}
    assert [entry.at for entry in found["pass_fail"]] == [pytest.approx(73.3 * PS, abs=1e-18)]
    assert [entry.at for entry in found["second"]] == [pytest.approx(80.3 * PS, abs=1e-18)]


def test_glitch_log_parses():
    relaxed, steps = sweep.parse_sweep(logged_deck("dlxtp"), log_text("dlxtp"))
    assert relaxed.excursion == pytest.approx(0.00251271)
    assert [step.second for step in steps] == [0] * 21 + [1] * 20


def replace_in_step(text, index, old, new):
    lines = text.splitlines()
    number = next(row for row, line in enumerate(lines) if line.startswith(f"sweep index={index} "))
    assert old in lines[number]
    lines[number] = lines[number].replace(old, new)
    return "\n".join(lines)


def drop_step(text, index):
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"sweep index={index} "))


def double_step(text, index):
    lines = text.splitlines()
    return "\n".join(lines + [line for line in lines if line.startswith(f"sweep index={index} ")])


@pytest.mark.parametrize("name, change, words", [
    ("dfrtp", lambda text: "Error: measure  qcross  when(WHEN) : out of interval\n" + text, "ngspice reported"),
    ("dfrtp", lambda text: text + "\nsimulation aborted", "ngspice reported"),
    ("dfrtp", lambda text: replace_in_step(text, 7, "tlast=8.6E-09", "tlast=8.59E-09"), "short of"),
    ("dfrtp", lambda text: replace_in_step(text, 7, " qend=", " qlate="), "qend missing"),
    ("dfrtp", lambda text: replace_in_step(text, 30, "delay=", "delay=abc"), "delay='abc.*' is not a number"),
    ("dfrtp", lambda text: replace_in_step(text, 30, "qend=1.8", "qend=nan"), "not finite"),
    ("dfrtp", lambda text: drop_step(text, 20), "no step for offset 75.800 ps"),
    ("dfrtp", lambda text: double_step(text, 20), "step 20 reported twice"),
    ("dfrtp", lambda text: double_step(text, 41).replace("sweep index=41", "sweep index=42", 1), "unexpected step 42"),
    ("dfrtp", lambda text: replace_in_step(text, 7, "defined=1", "defined=0"), "undefined"),
    ("dfrtp", lambda text: replace_in_step(text, 7, "pass=0", "pass=0.5"), "not a flag"),
    ("dfrtp", lambda text: replace_in_step(text, 7, "offset=6.28E-11", "offset=6.38E-11"), "ran offset"),
    ("dfrtp", lambda text: replace_in_step(text, 7, "qstart=-3.76034E-07", "qstart=0.3"), "not at its rail"),
    ("dfrtp", lambda text: replace_in_step(text, 7, "second=0", "second=1"), "fails pass-fail"),
    ("dfrtp", lambda text: replace_in_step(text, 30, "qend=1.8", "qend=0.2"), "does not fit qend"),
    ("dfrtp", lambda text: replace_in_step(text, 30, "measured=1", "measured=0"), "measured=0 with pass=1"),
    ("dfrtp", lambda text: replace_in_step(text, 25, "second=1", "second=0"), "does not fit delay"),
    ("dlxtp", lambda text: replace_in_step(text, 30, "second=1", "second=0"), "does not fit excursion"),
    ("dlxtp", lambda text: replace_in_step(text, 0, "excursion=0.00251271", "excursion=0.5")
     .replace("index=0 offset=5.33333E-10 tlast=6.21E-09 tstop=6.21E-09 defined=1 pass=1 second=1",
              "index=0 offset=5.33333E-10 tlast=6.21E-09 tstop=6.21E-09 defined=1 pass=1 second=0"),
     "relaxed run at 533.3 ps fails"),
], ids=["error line", "abort line", "short step", "missing field", "not a number", "nan", "missing offset",
        "doubled step", "extra step", "undefined", "garbled flag", "wrong offset", "output off its rail",
        "second without pass", "pass against qend", "delay not measured", "second against delay",
        "second against excursion", "relaxed run fails"])
def test_bad_log_fails(name, change, words):
    with pytest.raises(UnitError, match=words):
        sweep.parse_sweep(logged_deck(name), change(log_text(name)))
