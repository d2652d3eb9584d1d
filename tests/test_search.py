import re

import pytest

from etalon_drift import decks, parse
from etalon_drift.cache import Cache
from etalon_drift.cells import load_cell
from etalon_drift.characterize import build_units
from etalon_drift.config import load_config
from etalon_drift.runner import run_deck, run_units, spiceinit_text

from helpers import CASES, ROOT, ideal_bench

PS = 1e-12
RELATED = [0.01, 0.5]
DATA = [0.01, 0.5, 1.0, 1.5]
DFRTP = "sky130_fd_sc_hd__dfrtp_1"


def sampler_unit(cell_name="ideal_sampler", netlist="ideal_sampler.spice", data=DATA, kind="setup", rising=True):
    cell = load_cell(cell_name, root=CASES)
    bench = ideal_bench(netlist)
    arc = next(arc for arc in cell.arcs if arc.timing_type.startswith(kind))
    return decks.constraint_units(bench, cell, arc, RELATED, data, load=0.0005, rows={0}, data_edges=(rising,))[0]


def results(unit, text):
    points, _ = parse.parse_constraint(unit.name, text, len(unit.meta["columns"]), unit.meta["wide"],
                                       edge=unit.meta["criterion"] == "pushout")
    return points


def phases(text, phase):
    return len(re.findall(rf"^step point=\d+ phase={phase} ", text, re.M))


# STARTING BRACKETS

def test_row_that_jumps_past_its_prediction_gives_the_wide_values(kit, tmp_path):
    row = sampler_unit()
    wide = decks.with_hints(row, {index: None for index in range(len(DATA))})
    from_row = results(row, run_deck(row, tmp_path / "row", spiceinit_text(kit)))
    from_wide = results(wide, run_deck(wide, tmp_path / "wide", spiceinit_text(kit)))

    # the second point moves far from the first, and the line through the first two misses the third by
    # more than the 2 ps of the predicted bracket
    ramps = [slew / 0.6 for slew in DATA]
    first, second, third = (point["pass_fail"] for point in from_row[:3])
    line = second + (second - first) * (ramps[2] - ramps[1]) / (ramps[1] - ramps[0])
    assert abs(second - first) > 100 * PS
    assert abs(line - third) > 2 * PS

    assert [point["start"] for point in from_row] == ["wide", "row", "row", "row"]
    assert [point["start"] for point in from_wide] == ["wide"] * 4
    for row_point, wide_point in zip(from_row, from_wide):
        assert row_point["pass_fail"] == wide_point["pass_fail"]
        assert row_point["second"] == wide_point["second"]


def test_one_point_from_three_starting_brackets(kit, tmp_path):
    config = load_config("tt-nominal-plain", kit)
    units, _, _ = build_units(kit, config, load_cell(DFRTP), ROOT / "build", arc_label="D:setup_rising:rise_constraint",
                              point=(1, 1))
    assert len(units) == 1
    unit = units[0]
    values, _, failures = run_units([unit], kit, tmp_path / "wide", use_cache=False)
    assert failures == []
    wide = values[unit.name]["points"][0]
    assert wide["start"] == "wide"

    gap = wide["second"] - wide["pass_fail"]
    starts = {"below": -7 * PS, "above": 9 * PS, "far off": 400 * PS}
    counts = {wide["transients"]}
    for name, shift in starts.items():
        hinted = decks.with_hints(unit, {0: (wide["pass_fail"] + shift, wide["pass_fail"] + shift + gap)})
        values, _, failures = run_units([hinted], kit, tmp_path / name.replace(" ", "_"), use_cache=False)
        assert failures == []
        point = values[unit.name]["points"][0]
        assert point["start"] == "table"
        assert point["pass_fail"] == wide["pass_fail"], name
        assert point["second"] == wide["second"], name
        counts.add(point["transients"])
    assert len(counts) > 1, "every start took the same path"


# ERROR PATHS

@pytest.mark.parametrize("rising, words", [
    (True, r"error point=0 relaxed end t=\S+ fails"),
    (False, r"error point=0 tight end t=\S+ passes"),
], ids=["output held below its high rail", "output always at its low rail"])
def test_relaxed_end_that_fails_and_tight_end_that_passes(kit, tmp_path, rising, words):
    unit = sampler_unit("ideal_sampler_still", "ideal_sampler_stuck.spice", data=[0.01], rising=rising)
    text = run_deck(unit, tmp_path / "run", spiceinit_text(kit))
    assert re.search(words, text), text[-2000:]
    values, keys, failures = run_units([unit], kit, tmp_path)
    assert values == {} and len(failures) == 1
    assert Cache(tmp_path / "cache").get(keys[unit.name]) is None


def test_edge_arc_whose_output_never_switches_fails(kit, tmp_path):
    unit = sampler_unit("ideal_sampler", "ideal_sampler_stuck.spice", data=[0.01])
    values, _, failures = run_units([unit], kit, tmp_path, use_cache=False)
    assert values == {} and len(failures) == 1


@pytest.mark.parametrize("cell_name, constant, value", [
    ("ideal_sampler", "PUSHOUT_RATIO", 0.5),
    ("ideal_sampler_still", "GLITCH_SHARE", -0.01),
], ids=["pushout deadline before any output", "glitch bound below zero"])
def test_second_criterion_of_one_sign_fails(kit, tmp_path, monkeypatch, cell_name, constant, value):
    monkeypatch.setattr(decks, constant, value)
    unit = sampler_unit(cell_name, data=[0.01])
    text = run_deck(unit, tmp_path / "run", spiceinit_text(kit))
    assert re.search(r"error point=0 second criterion fails at the relaxed end", text), text[-2000:]
    _, _, failures = run_units([unit], kit, tmp_path, use_cache=False)
    assert len(failures) == 1


@pytest.mark.parametrize("cell_name", ["ideal_sampler", "ideal_sampler_still"])
def test_root_search_one_step_past_its_bound_fails(kit, tmp_path, monkeypatch, cell_name):
    unit = sampler_unit(cell_name, data=[0.5])
    text = run_deck(unit, tmp_path / "free", spiceinit_text(kit))
    needed = phases(text, 5)
    assert needed >= 1, text[-2000:]
    written = results(unit, text)[0]["second"]

    monkeypatch.setattr(decks, "ROOT_STEPS", needed)
    enough = sampler_unit(cell_name, data=[0.5])
    assert results(enough, run_deck(enough, tmp_path / "enough", spiceinit_text(kit)))[0]["second"] == written

    monkeypatch.setattr(decks, "ROOT_STEPS", needed - 1)
    short = sampler_unit(cell_name, data=[0.5])
    text = run_deck(short, tmp_path / "short", spiceinit_text(kit))
    assert f"second-criterion root past its step bound of {needed - 1}" in text
    _, _, failures = run_units([short], kit, tmp_path, use_cache=False)
    assert len(failures) == 1


# RELAXED DELAY

def test_relaxed_delay_runs_once_a_deck_from_the_clock(kit, tmp_path):
    edge = sampler_unit()
    text = run_deck(edge, tmp_path / "edge", spiceinit_text(kit))
    assert phases(text, 0) == 1
    delays = {point["relaxed_delay"] for point in results(edge, text)}
    assert len(delays) == 1 and delays.pop() > 0

    still = sampler_unit("ideal_sampler_still")
    assert phases(run_deck(still, tmp_path / "still", spiceinit_text(kit)), 0) == 0


def test_latch_setup_runs_its_relaxed_delay_at_every_point(kit, tmp_path):
    import dataclasses
    from test_ideal_sampler import LATCH_PORTS
    cell = load_cell("ideal_latch", root=CASES)
    bench = dataclasses.replace(ideal_bench("ideal_latch.spice"), ports=LATCH_PORTS)
    arc = next(arc for arc in cell.arcs if arc.timing_type == "setup_falling")
    unit = decks.constraint_units(bench, cell, arc, RELATED, [0.01, 0.5], load=0.0005, rows={0},
                                  data_edges=(True,))[0]
    text = run_deck(unit, tmp_path / "latch", spiceinit_text(kit))
    assert phases(text, 0) == 2
    delays = [point["relaxed_delay"] for point in results(unit, text)]
    assert min(delays) > 0 and abs(delays[1] - delays[0]) > 10 * PS


# HINTS

def test_hints_stay_out_of_the_key():
    unit = sampler_unit()
    hinted = decks.with_hints(unit, {0: (1e-11, 2e-11), 2: None})
    assert hinted.deck != unit.deck
    assert "let hint = 1\nlet hint_pf = 1.000000000e-11\nlet hint_sc = 2.000000000e-11\n" in hinted.deck
    assert "let hint = -1\n" in hinted.deck
    assert decks.without_hints(hinted.deck) == decks.without_hints(unit.deck)


def test_hint_for_a_point_the_deck_lacks_fails():
    with pytest.raises(ValueError):
        decks.with_hints(sampler_unit(data=[0.01]), {3: (1e-11, 2e-11)})


def test_relaxed_run_takes_the_fastest_data_edge_of_the_table():
    # clock axis starting at 0.05 ns and data axis at 0.01 ns, so a swapped axis shows in the ramp
    cell = load_cell("ideal_sampler", root=CASES)
    arc = next(arc for arc in cell.arcs if arc.timing_type == "setup_rising")
    bench = ideal_bench("ideal_sampler.spice")
    row = decks.constraint_units(bench, cell, arc, [0.05, 0.5], [0.01, 0.5], load=0.0005, rows={1},
                                 data_edges=(True,))[0]
    unseen = decks.unseen_units(bench, cell, arc, [0.05, 0.5], 0.0005, True, [(0.5, 0.25)], data_index=[0.01, 0.5])[0]
    expected = decks.spice_number(bench.levels.ramp(0.01, True))
    for unit in (row, unseen):
        assert f"let ramp = {expected}\n" in unit.deck, unit.name
