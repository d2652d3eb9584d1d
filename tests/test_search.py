import re

import pytest

from etalon_drift import decks, parse
from etalon_drift.cache import Cache
from etalon_drift.cells import load_cell
from etalon_drift.characterize import build_units
from etalon_drift.config import load_config
from etalon_drift.runner import ngspice_version, point_key, run_deck, run_units, spiceinit_text

from helpers import CASES, ROOT, ideal_bench

PS = 1e-12
RELATED = [0.01, 0.5]
# no data edge is a multiple of 0.3 ns, because there the sampler's rising-data setup lies exactly on the
# 1 ps lattice (-490 ps at 1.5 ns) and that lattice point leaves the output at half the supply for good
DATA = [0.01, 0.5, 1.0, 1.4]
DFRTP = "sky130_fd_sc_hd__dfrtp_1"


def sampler_unit(cell_name="ideal_sampler", netlist="ideal_sampler.spice", data=DATA, kind="setup", rising=True):
    cell = load_cell(cell_name, root=CASES)
    bench = ideal_bench(netlist)
    arc = next(arc for arc in cell.arcs if arc.timing_type.startswith(kind))
    return decks.constraint_units(bench, cell, arc, RELATED, data, load=0.0005, rows={0}, data_edges=(rising,))[0]


def table_unit(cell_name="ideal_sampler", related=RELATED, data=DATA):
    """One deck over a whole setup table of rising data, a row for each clock transition."""
    cell = load_cell(cell_name, root=CASES)
    arc = next(arc for arc in cell.arcs if arc.timing_type == "setup_rising")
    table = decks.constraint_table(ideal_bench("ideal_sampler.spice"), cell, arc, related, data, 0.0005, True,
                                   None, arc.states[0])
    return decks.table_unit(table, table.points, "all", decks.predictions(table, table.points, {}))


def results(unit, text):
    points, _ = parse.parse_constraint(unit.name, text, len(unit.meta["points"]), unit.meta["wide"],
                                       edge=unit.meta["criterion"] == "pushout")
    return points


def phases(text, phase):
    return len(re.findall(rf"^step point=\d+ phase={phase} ", text, re.M))


def relaxed_steps(text):
    """Point, data offset and pass flag of every relaxed run."""
    return [(int(point), float(t), int(passed)) for point, t, passed
            in re.findall(r"^step point=(\d+) phase=0 t=(\S+) .* pass=([01]) ", text, re.M)]


def block(deck, index):
    start = deck.index(f"\n* POINT {index}\n")
    end = deck.find("\n* POINT ", start + 1)
    return deck[start:end if end > 0 else deck.index("\n.endc\n")]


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
    assert unit.name.endswith(".all") and len(unit.meta["points"]) == 1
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
    assert all(Cache(tmp_path / "cache").get(keys[point.name]) is None for point in unit.meta["points"])


def test_edge_arc_whose_output_never_switches_fails(kit, tmp_path):
    unit = sampler_unit("ideal_sampler", "ideal_sampler_stuck.spice", data=[0.01])
    text = run_deck(unit, tmp_path / "run", spiceinit_text(kit))
    assert re.search(r"^error point=0 relaxed run t=\S+ fails$", text, re.M), text[-2000:]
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

def test_relaxed_delay_runs_once_a_clock_transition_from_the_clock(kit, tmp_path):
    edge = table_unit(data=DATA[:2])
    text = run_deck(edge, tmp_path / "edge", spiceinit_text(kit))
    firsts = [index for index, point in enumerate(edge.meta["points"]) if point.column == 0]
    assert len(firsts) == len(RELATED)
    assert [(point, passed) for point, _, passed in relaxed_steps(text)] == [(index, 1) for index in firsts]
    assert all(t > 0 for _, t, _ in relaxed_steps(text))
    delays = [point["relaxed_delay"] for point in results(edge, text)]
    assert min(delays) > 0
    for row in range(len(RELATED)):
        assert len({delay for point, delay in zip(edge.meta["points"], delays) if point.row == row}) == 1


def test_still_arc_runs_its_relaxed_delay_at_the_tight_end(kit, tmp_path):
    # the output must switch there, and the delay scales the window but is not a result
    still = table_unit("ideal_sampler_still", data=DATA[:2])
    text = run_deck(still, tmp_path / "still", spiceinit_text(kit))
    firsts = [index for index, point in enumerate(still.meta["points"]) if point.column == 0]
    assert [(point, passed) for point, _, passed in relaxed_steps(text)] == [(index, 0) for index in firsts]
    assert all(t < 0 for _, t, _ in relaxed_steps(text))
    points = results(still, text)
    assert all(point["relaxed_delay"] == 0 and point["scale"] > 0 for point in points)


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

def test_hints_stay_out_of_the_key(kit):
    unit = sampler_unit()
    hinted = decks.with_hints(unit, {0: (1e-11, 2e-11), 2: None})
    assert "let start = 2\nlet ppf = 1.000000000e-11\nlet psc = 2.000000000e-11\n" in block(hinted.deck, 0)
    assert "let start = 0\nlet ppf = 0\nlet psc = 0\n" in block(hinted.deck, 2)
    assert "let start = 1\nlet ppf = " in block(unit.deck, 2)
    for index in (1, 3):
        assert block(hinted.deck, index) == block(unit.deck, index)
    assert len(re.findall(r"^let start = ", hinted.deck, re.M)) == len(re.findall(r"^let start = ", unit.deck, re.M))
    assert decks.without_hints(hinted.deck) == decks.without_hints(unit.deck)
    assert not re.search(r"^let (start|ppf|psc) = ", decks.without_hints(hinted.deck), re.M)

    # a point's key is that of its own search, wherever the search starts and whichever deck holds it
    whole = table_unit()
    version, spiceinit = ngspice_version(), spiceinit_text(kit)
    for point in hinted.meta["points"]:
        assert "let start = S\nlet ppf = P\nlet psc = Q\n" in point.key_text
        same = next(other for other in whole.meta["points"] if other.name == point.name)
        assert point_key(hinted, point, version, spiceinit) == point_key(whole, same, version, spiceinit)
    assert len({point_key(hinted, point, version, spiceinit) for point in hinted.meta["points"]}) == len(DATA)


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
