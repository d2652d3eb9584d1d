import dataclasses
import math
import time

import pytest

from etalon_drift import sweep
from etalon_drift.cells import load_cell
from etalon_drift.config import load_config
from etalon_drift.errors import InputError, UnitError

from helpers import CASES, ROOT

PS = 1e-12
STEP = 0.1 * PS
BUILD = ROOT / "build"
DFRTP = "sky130_fd_sc_hd__dfrtp_1"
DLCLKP = "sky130_fd_sc_hd__dlclkp_1"
ARCS = {
    "dfrtp_1 setup rise middle": (DFRTP, "D:setup_rising:rise_constraint", (1, 1)),
    "dlclkp_1 hold rise middle": (DLCLKP, "GATE:hold_rising:rise_constraint", (1, 1)),
    "dlclkp_1 setup rise middle": (DLCLKP, "GATE:setup_rising:rise_constraint", (1, 1)),
}


# SECOND CRITERION AGAINST THE BISECTION

# Listed misses: at dlclkp_1 GATE setup rise (0.5, 0.5 ns) the sweep finds the second criterion 0.250 ps
# (plain) and 0.450 ps (extracted) below the bisection, whose value on the 1 ps lattice is within 0.05 ps of
# the 0.1 ps lattice of commit 66b0218 (164.565 and 208.241 ps in a probe). The sweep deck's relaxed delay
# is 0.12 and 0.15 ps longer than the bisection deck's, which moves its pushout deadline.
MISSES = {("tt-nominal-plain", "dlclkp_1 setup rise middle"), ("tt-nominal", "dlclkp_1 setup rise middle")}
CASES_0P2 = [pytest.param(config_name, arc, marks=pytest.mark.xfail(strict=True, reason="listed miss: the sweep lies "
                                                                     "past 0.2 ps from the bisection"))
             if (config_name, arc) in MISSES else (config_name, arc)
             for arc in ARCS for config_name in ("tt-nominal-plain", "tt-nominal")]


@pytest.mark.parametrize("config_name, arc", CASES_0P2)
def test_second_criterion_agrees_within_0p2_ps(kit, config_name, arc):
    cell, label, point = ARCS[arc]
    start = time.monotonic()
    result = sweep.second_sweep(kit, load_config(config_name, kit), cell, label, point, BUILD)
    verdict = result.verdicts["second"]
    bisection = result.bisection["second"]
    found = ", ".join(f"{entry.at / PS:.3f} ps (difference {(entry.at - bisection) / PS:+.3f} ps)"
                      for entry in verdict.transitions) or "none"
    print(f"{config_name} {arc}: bisection {bisection / PS:.3f} ps, sweep transition {found}, "
          f"{time.monotonic() - start:.1f} s\n{result.summary()}")
    assert set(result.verdicts) == {"second"}
    assert verdict.agrees, f"{config_name} {arc}: {verdict.message}"
    assert len(verdict.transitions) == 1
    assert abs(verdict.transitions[0].at - bisection) <= 0.2 * PS * (1 + 1e-9)


@pytest.mark.parametrize("bisection, words", [
    ({"second": math.nan}, "not a number"),
    ({"second": None}, "not a number"),
    ({"pass_fail": 80 * PS, "relaxed_delay": 250 * PS}, "gave no second"),
], ids=["nan", "none", "missing"])
def test_garbled_bisection_stops_the_second_sweep(kit, monkeypatch, bisection, words):
    full = {"pass_fail": 80 * PS, "second": 85 * PS, "relaxed_delay": 250 * PS, "related_slew": 0.5,
            "data_slew": 0.5, "load": 0.0017}
    full.update(bisection)
    if "second" not in bisection:
        del full["second"]
    monkeypatch.setattr(sweep, "bisection_result", lambda *arguments: full)
    monkeypatch.setattr(sweep, "run_sweep", lambda *arguments: pytest.fail("the sweep ran"))
    with pytest.raises(UnitError, match=words):
        sweep.second_sweep(kit, load_config("tt-nominal-plain", kit), DFRTP, "D:setup_rising:rise_constraint",
                           (1, 1), BUILD)


# WINDOW

def test_window_steps_0p1_ps_around_the_bisection():
    window = sweep.second_window(83.47 * PS)
    offsets = window.offsets
    assert window.criteria == ("second",)
    assert len(offsets) == 41
    assert offsets[20] == pytest.approx(83.47 * PS, abs=1e-20)
    assert offsets[0] == pytest.approx(81.47 * PS, abs=1e-20)
    assert offsets[-1] == pytest.approx(85.47 * PS, abs=1e-20)
    assert all(abs(second - first - STEP) < 1e-20 for first, second in zip(offsets, offsets[1:]))


@pytest.mark.parametrize("value", [None, math.nan, math.inf, "8e-11", True])
def test_garbled_bisection_refused_by_the_window(value):
    with pytest.raises(UnitError, match="not a number"):
        sweep.second_window(value)


# VERDICT AT 0.1 PS

def outcomes(pattern, start=-2 * PS, step=STEP):
    return [(start + index * step, flag) for index, flag in enumerate(pattern)]


def second_judge(found, bisection):
    return sweep.judge(found, bisection, step=STEP, agreement=0.2 * PS, single=True)


FLIP = [0] * 21 + [1] * 20                # transition at 0.05 ps


@pytest.mark.parametrize("bisection", [-0.1499 * PS, 0.2499 * PS], ids=["0.1999 ps above", "0.1999 ps below"])
def test_transition_just_inside_0p2_ps_agrees(bisection):
    verdict = second_judge(outcomes(FLIP), bisection)
    assert verdict.agrees, verdict.message
    assert [entry.at for entry in verdict.transitions] == [pytest.approx(0.05 * PS, abs=1e-20)]


@pytest.mark.parametrize("bisection", [-0.1501 * PS, 0.2501 * PS], ids=["0.2001 ps above", "0.2001 ps below"])
def test_transition_just_past_0p2_ps_disagrees(bisection):
    verdict = second_judge(outcomes(FLIP), bisection)
    assert not verdict.agrees
    assert "fine sweep disagrees" in verdict.message and "from the bisection, past 0.2 ps" in verdict.message


def test_two_close_transitions_disagree():
    # fail to -0.05 ps, pass at 0.0 ps, fail at 0.1 ps, pass from 0.2 ps, all within 0.2 ps of 0.05 ps
    verdict = second_judge(outcomes([0] * 20 + [1, 0] + [1] * 19), 0.05 * PS)
    assert not verdict.agrees
    assert "3 transitions where exactly one is allowed" in verdict.message


def test_the_same_close_transitions_pass_without_single():
    verdict = sweep.judge(outcomes([0] * 20 + [1, 0] + [1] * 19), 0.05 * PS, step=STEP, agreement=0.2 * PS)
    assert verdict.agrees, verdict.message


@pytest.mark.parametrize("pattern, words", [([0] * 41, "every offset fails"), ([1] * 41, "every offset passes")])
def test_no_transition_disagrees(pattern, words):
    verdict = second_judge(outcomes(pattern), 0.0)
    assert not verdict.agrees and words in verdict.message


@pytest.mark.parametrize("found", [
    outcomes(FLIP, step=1 * PS),
    outcomes(FLIP)[:10] + outcomes(FLIP)[11:],
    outcomes(FLIP, step=STEP + 2e-15),
    outcomes(FLIP, step=STEP - 2e-15),
], ids=["1 ps apart", "missing offset", "2 fs wide", "2 fs narrow"])
def test_offsets_not_0p1_ps_apart_fail(found):
    with pytest.raises(UnitError, match="not 0.1 ps apart"):
        second_judge(found, 0.0)


def test_offsets_within_the_slack_pass():
    verdict = second_judge(outcomes(FLIP, step=STEP + 0.5e-15), 0.05 * PS)
    assert verdict.agrees, verdict.message


# PRINTED OFFSETS

def step_deck():
    offsets = (2.1666666666666666e-09,) + sweep._offsets(83.47 * PS, STEP)
    return sweep.SweepDeck(name="printed", deck="", offsets=offsets, t_stop=8.6e-09, criterion="glitch",
                           v_threshold=0.9, high_end=False, rail=0.0, vdd=1.8, point={})


def step_line(offset):
    return (f"sweep index=7 offset={offset} tlast=8.6E-09 tstop=8.6E-09 defined=1 pass=1 second=1 qstart=1E-07 "
            "qend=2E-07 measured=0 delay=0 excursion=0.01")


def test_six_digit_offset_parses_at_0p1_ps():
    step = sweep._step(step_deck(), step_line("8.207E-11"))
    assert step.offset == pytest.approx(82.07 * PS, abs=1e-20)


@pytest.mark.parametrize("printed", ["8.197E-11", "8.217E-11"], ids=["a step below", "a step above"])
def test_neighbouring_offset_refused(printed):
    with pytest.raises(UnitError, match="ran offset"):
        sweep._step(step_deck(), step_line(printed))


# CLOCK GATE LEVELS

@pytest.mark.parametrize("label, rising, expected", [
    ("GATE:setup_rising", True, (0, 0, 1, 0, 1, False)),
    ("GATE:setup_rising", False, (1, 1, 0, 0, 0, True)),
    ("GATE:hold_rising", True, (0, 0, 1, 0, 0, True)),
    ("GATE:hold_rising", False, (1, 1, 0, 0, 1, False)),
], ids=["setup rise edge", "setup fall still", "hold rise still", "hold fall edge"])
def test_clock_gate_levels(label, rising, expected):
    cell = load_cell(DLCLKP)
    levels = sweep.arc_levels(cell, cell.arc(label), rising)
    assert (levels.initial, levels.before, levels.after, levels.out_before, levels.out_after,
            levels.still) == expected
    assert levels.clock_rising and not levels.from_data


@pytest.mark.parametrize("label, rising", [
    ("GATE:setup_rising", True), ("GATE:setup_rising", False), ("GATE:hold_rising", True), ("GATE:hold_rising", False),
])
def test_clock_gate_event_against_the_statetable(label, rising):
    cell = load_cell(DLCLKP)
    arc = cell.arc(label)
    edge = "rise" if rising else "fall"
    flipped = {**arc.event, edge: "still" if arc.event[edge] == "edge" else "edge"}
    with pytest.raises(InputError, match=f"{cell.path}.*gives the other"):
        sweep.arc_levels(cell, dataclasses.replace(arc, event=flipped), rising)


def test_gate_without_latch_posedge_refused():
    cell = load_cell("nokit_gate_negedge", CASES)
    with pytest.raises(InputError, match=f"{cell.path}.*latch_posedge, this one is latch_negedge"):
        sweep.arc_levels(cell, cell.arc("GATE:setup_falling"), True)


def test_statetable_without_gating_attribute_refused():
    cell = dataclasses.replace(load_cell(DLCLKP), attributes={})
    with pytest.raises(InputError, match=f"{cell.path}.*this one is no clock gate"):
        sweep.arc_levels(cell, cell.arc("GATE:setup_rising"), True)


@pytest.mark.parametrize("table, words", [
    ("L - : - : N, H - : - : N", "does not pass GATE"),
    ("L L : - : L, L H : - : H, H - : - : L", "does not hold M0=1"),
    ("L L : - : L, L H : - : H", "does not hold M0"),
], ids=["opaque while low", "cleared while high", "no row while high"])
def test_statetable_that_is_no_posedge_latch_refused(table, words):
    cell = load_cell(DLCLKP)
    cell = dataclasses.replace(cell, storage_group={**cell.storage_group, "table": table})
    with pytest.raises(InputError, match=f"{cell.path}.*{words}"):
        sweep.arc_levels(cell, cell.arc("GATE:setup_rising"), True)


def test_gate_timed_on_the_falling_clock_refused():
    cell = load_cell(DLCLKP)
    arc = dataclasses.replace(cell.arc("GATE:setup_rising"), timing_type="setup_falling")
    with pytest.raises(InputError, match=f"{cell.path}.*rising edge of CLK"):
        sweep.arc_levels(cell, arc, True)
