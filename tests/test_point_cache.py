import dataclasses
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from etalon_drift import decks, kit_liberty, runner
from etalon_drift.cache import Cache
from etalon_drift.cells import load_cell
from etalon_drift.characterize import assemble
from etalon_drift.errors import InputError
from etalon_drift.liberty import cell_library
from etalon_drift.runner import ngspice_version, point_key, run_units, spiceinit_text

from helpers import CASES, ideal_bench

PS = 1e-12
LOAD = 0.0005                      # pF
RELATED = [0.01, 0.5]              # ns
DATA = [0.01, 0.5]                 # ns
RESULT_FIELDS = ("pass_fail", "second", "relaxed_delay", "scale", "start", "settle", "transients", "reruns")

# what a point's key leaves out of its deck, and what the deck head adds to the key's head
LEFT_OUT = ("index", "relaxed_run", "group", "relaxed_is_end", "start", "predict_pass_fail", "predict_second")
HEAD_ONLY = ("part", "points_in_unit", "groups_in_unit")


def sampler_table(index_1, bench=None, kind="setup", data_rising=False):
    cell = load_cell("ideal_sampler", root=CASES)
    arc = next(arc for arc in cell.arcs if arc.timing_type == f"{kind}_rising")
    bench = bench or ideal_bench("ideal_sampler.spice")
    return decks.constraint_table(bench, cell, arc, index_1, DATA, LOAD, data_rising, None, arc.states[0])


def whole_unit(table, part="all"):
    points = list(table.points)
    return decks.table_unit(table, points, part, decks.predictions(table, points, {}))


def key_of(kit, table_or_unit, point):
    return point_key(table_or_unit, point, ngspice_version(), spiceinit_text(kit))


def named(table, label):
    return next(point for point in table.points if point.name == f"{table.name}.{label}")


def pattern(text, marks):
    """A regex for rendered text in which every mark may stand for anything on its line."""
    parts = re.split("\0(\\w+)\0", text)
    found = [part for number, part in enumerate(parts) if number % 2]
    assert found and set(found) <= set(marks), found
    return "".join(re.escape(part) if number % 2 == 0 else "[^\n]*" for number, part in enumerate(parts))


@pytest.fixture(scope="module")
def grid_run(kit, tmp_path_factory):
    """The 2 by 2 setup table of the sampler's falling data edge, run as one deck from an empty cache."""
    table = sampler_table(RELATED)
    unit = whole_unit(table)
    build = tmp_path_factory.mktemp("build")
    values, keys, failures = run_units([unit], kit, build)
    assert failures == []
    results = dict(zip((point.name for point in unit.meta["points"]), values[unit.name]["points"]))
    return SimpleNamespace(table=table, unit=unit, results=results, keys=keys, build=build)


# NEW ROW

def test_new_row_runs_only_its_points(kit, grid_run, monkeypatch):
    table = sampler_table([0.01, 0.2, 0.5])
    was = {"r0c0": "r0c0", "r0c1": "r0c1", "r2c0": "r1c0", "r2c1": "r1c1"}
    cache = Cache(grid_run.build / "cache")
    before = {path: path.read_bytes() for path in cache.root.rglob("*.json")}
    assert len(before) == 4

    # the old rows are found under their old keys
    known, waiting = {}, []
    for point in table.points:
        label = point.name.rsplit(".", 1)[1]
        key = key_of(kit, table, point)
        entry = cache.get(key)
        if label not in was:
            assert entry is None, point.name
            waiting.append(point)
            continue
        old = f"{grid_run.table.name}.{was[label]}"
        assert key == grid_run.keys[old], point.name
        assert entry is not None and entry["values"] == grid_run.results[old], point.name
        known[point.name] = (entry["values"]["pass_fail"], entry["values"]["second"])
    assert [point.name for point in waiting] == [f"{table.name}.r1c0", f"{table.name}.r1c1"]

    # the new row alone, started from the cached rows around it
    unit = decks.table_unit(table, waiting, "rows1-1", decks.predictions(table, waiting, known))
    assert re.findall(r"^\* POINT (\d+)$", unit.deck, re.M) == ["0", "1"]
    logs = []
    run_deck = runner.run_deck

    def logged(*args, **kwargs):
        text = run_deck(*args, **kwargs)
        logs.append(text)
        return text

    # one job keeps the deck in this process, where the log can be read
    monkeypatch.setattr(runner, "run_deck", logged)
    values, keys, failures = run_units([unit], kit, grid_run.build, jobs=1)
    assert failures == []
    assert len(logs) == 1
    points = values[unit.name]["points"]
    steps = re.findall(r"^step point=(\d+) ", logs[0], re.M)
    assert sorted(set(steps)) == ["0", "1"]
    assert len(steps) == values[unit.name]["steps"] == sum(point["transients"] for point in points)
    assert [point["start"] for point in points] == ["table", "table"]

    # old entries untouched, new ones added
    for path, data in before.items():
        assert path.read_bytes() == data, path
    for point, result in zip(waiting, points):
        assert cache.get(keys[point.name])["values"] == result


# OPTIONS AND INPUTS

@pytest.mark.parametrize("options, changes", [("method=gear", True), ("  ", False)],
                         ids=["gear integration", "blank options"])
def test_options_change_every_key(kit, grid_run, options, changes):
    bench = ideal_bench("ideal_sampler.spice")
    other = dataclasses.replace(bench, config=SimpleNamespace(**{**vars(bench.config), "options": options}))
    table = sampler_table(RELATED, bench=other)
    cache = Cache(grid_run.build / "cache")
    keys = {point.name: key_of(kit, table, point) for point in table.points}
    assert set(keys) == set(grid_run.keys)
    if changes:
        assert table.options_line == ".options method=gear"
        assert ".options method=gear\n" in whole_unit(table).deck
        assert len(set(keys.values())) == len(keys)
        for name, key in keys.items():
            assert key != grid_run.keys[name], name
            assert cache.get(key) is None, name
    else:
        assert keys == {name: grid_run.keys[name] for name in keys}


def test_missing_netlist_fails_before_any_deck_runs(kit, tmp_path):
    table = sampler_table(RELATED, bench=ideal_bench("no_such_netlist.spice"))
    with pytest.raises(InputError, match="no_such_netlist.spice does not exist"):
        run_units([whole_unit(table)], kit, tmp_path)
    assert list(tmp_path.rglob("*.json")) == []


def test_garbled_point_entry_runs_its_unit_again(kit, grid_run, tmp_path, monkeypatch):
    shutil.copytree(grid_run.build / "cache", tmp_path / "cache")
    path = Cache(tmp_path / "cache").path(grid_run.keys[f"{grid_run.table.name}.r0c1"])
    path.write_text(path.read_text()[:40])
    ran = []

    def stub(unit, *args):
        ran.append(unit.name)
        return unit.name, None, "not run"

    monkeypatch.setattr(runner, "_work", stub)
    _, _, failures = run_units([grid_run.unit], kit, tmp_path, jobs=1)
    assert ran == [grid_run.unit.name] and failures == ["not run"]


# NEIGHBOURS

def test_neighbours_never_enter_a_key(kit, grid_run, monkeypatch):
    table = grid_run.table
    results = grid_run.results
    first = grid_run.unit
    r0c0, r0c1, r1c0, r1c1 = (named(table, label) for label in ("r0c0", "r0c1", "r1c0", "r1c1"))

    # r1c1 first in a deck and predicted from a cached neighbour, r0c1 alone
    cached = {point.name: (results[point.name]["pass_fail"], results[point.name]["second"]) for point in (r0c0, r1c0)}
    reordered = decks.table_unit(table, [r1c1, r0c1], "reordered", decks.predictions(table, [r1c1, r0c1], cached))
    hinted = decks.with_hints(first, {1: None, 3: (5 * PS, 6 * PS)})
    alone = decks.table_unit(table, [r0c1], "alone")
    rebuilt = whole_unit(sampler_table(RELATED), "rebuilt")
    units = [first, reordered, hinted, alone, rebuilt]

    def block(unit, point):
        index = [other.name for other in unit.meta["points"]].index(point.name)
        start = unit.deck.index(f"\n* POINT {index}\n")
        end = unit.deck.find("\n* POINT ", start + 1)
        return unit.deck[start:end if end > 0 else unit.deck.index("\n.endc\n")]

    # the decks do differ where a neighbour's result or the deck's history enters
    predicted = [re.search(r"^let ppf = (.*)$", block(unit, r1c1), re.M).group(1)
                 for unit in (first, reordered, hinted)]
    assert "res_pf[" in predicted[0] and len(set(predicted)) == 3, predicted
    assert "let relaxed_run = 0\n" in block(first, r1c1)
    assert "let relaxed_run = 1\n" in block(reordered, r1c1)
    assert "let relaxed_run = 0\n" in block(first, r0c1)
    assert "let relaxed_run = 1\n" in block(alone, r0c1)

    # every key is the key of the first run
    for unit in units:
        for point in unit.meta["points"]:
            assert key_of(kit, unit, point) == grid_run.keys[point.name], (unit.name, point.name)
    assert len({grid_run.keys[point.name] for point in table.points}) == 4

    # and covers the whole deck but the fields it leaves out
    marks = {name: f"\0{name}\0" for name in LEFT_OUT + HEAD_ONLY + ("points",)}
    head, tail = decks.render("constraint.sp", {**table.head, **marks}).split(marks["points"])
    head, tail = pattern(head, HEAD_ONLY), re.escape(tail)
    for unit in units:
        blocks = [pattern(decks.render("constraint_point.sp", {**point.values, **marks}), LEFT_OUT)
                  for point in unit.meta["points"]]
        assert re.fullmatch(head + "".join(blocks) + tail, unit.deck), unit.name
        for point, block_pattern in zip(unit.meta["points"], blocks):
            assert re.fullmatch(head + tail + block_pattern, point.key_text), (unit.name, point.name)

    # so none of the other decks runs
    def no_ngspice(*args, **kwargs):
        raise AssertionError("a deck of cached points ran")

    monkeypatch.setattr(runner, "_work", no_ngspice)
    values, keys, failures = run_units(units[1:], kit, grid_run.build, jobs=1)
    assert failures == []
    for unit in units[1:]:
        assert values[unit.name]["cached"] is True
        assert values[unit.name]["points"] == [results[point.name] for point in unit.meta["points"]]
    assert keys == {name: grid_run.keys[name] for name in keys}


# FAILED STEP

# Deliberate test faults, applied to a copy of the deck text right after the first step line of one point:
# the deck's own error line and quit, or a line ngspice rejects before the deck carries on to its end.
FAULTS = {
    "error and quit": ('  echo "error point={index} deliberate test fault t=$&t"\n  quit\n', "deliberate test fault"),
    "ngspice error": ("  let fault = no_such_vector\n", "no_such_vector"),
}


@pytest.mark.parametrize("fault, failing", [("error and quit", 0), ("error and quit", 1), ("error and quit", 3),
                                            ("ngspice error", 1)])
def test_failed_step_keeps_the_points_before_it(kit, grid_run, tmp_path, fault, failing):
    unit = grid_run.unit
    points = unit.meta["points"]
    step_line = f'  echo "step point={failing} '
    assert unit.deck.count(step_line) == 1
    at = unit.deck.index("\n", unit.deck.index(step_line)) + 1
    line, words = FAULTS[fault]
    planted = dataclasses.replace(unit, deck=unit.deck[:at] + line.format(index=failing) + unit.deck[at:])

    values, keys, failures = run_units([planted], kit, tmp_path, jobs=1)
    assert unit.name not in values
    assert len(failures) == 1 and words in failures[0], failures

    # the ngspice error lets every point finish in the log, and the cache must still stop at the fault
    log = (Path(re.search(r"\(deck and log in (.+)\)$", failures[0]).group(1)) / "ngspice.log").read_text()
    assert re.search(rf"^step point={failing} ", log, re.M)
    reported = [int(index) for index in re.findall(r"^point index=(\d+) ", log, re.M)]
    assert reported == list(range(len(points) if fault == "ngspice error" else failing))

    cache = Cache(tmp_path / "cache")
    assert keys == {point.name: grid_run.keys[point.name] for point in points}
    for point in points[:failing]:
        entry = cache.get(keys[point.name])
        assert entry is not None, point.name
        expected = grid_run.results[point.name]
        assert {field: entry["values"][field] for field in RESULT_FIELDS} == \
            {field: expected[field] for field in RESULT_FIELDS}, point.name
    for point in points[failing:]:
        assert cache.get(keys[point.name]) is None, point.name


# PARTLY CACHED RUN

@pytest.fixture(scope="module")
def partly_cached(kit, tmp_path_factory):
    """The sampler's hold tables from an empty cache, then again with r1c1 and r0c0 of each cleared."""
    build = tmp_path_factory.mktemp("build")
    cell = load_cell("ideal_sampler", root=CASES)
    tables = [sampler_table(RELATED, kind="hold", data_rising=rising) for rising in (True, False)]
    arc = next(arc for arc in cell.arcs if arc.label == tables[0].meta["arc"])
    cache = Cache(build / "cache")

    # every point from an empty cache
    units = [whole_unit(table) for table in tables]
    ran, keys, failures = run_units(units, kit, build)
    assert failures == []
    first = {point.name: result for unit in units
             for point, result in zip(unit.meta["points"], ran[unit.name]["points"])}

    # the cleared points in reverse order: r1c1 first in its deck and predicted from its cached left neighbour,
    # r0c0 from an earlier table 7 ps off
    values, known, rerun = {}, {}, []
    for table in tables:
        order = [named(table, "r1c1"), named(table, "r0c0")]
        for point in order:
            cache.path(keys[point.name]).unlink()
        for point in table.points:
            entry = cache.get(key_of(kit, table, point))
            if entry is not None:
                values[point.name] = entry["values"]
                known[point.name] = (entry["values"]["pass_fail"], entry["values"]["second"])

        def prior(x1, x2, table=table):
            result = first[named(table, f"r{RELATED.index(x1)}c{DATA.index(x2)}").name]
            return result["pass_fail"] + 7 * PS, result["second"] + 7 * PS

        rerun.append(decks.table_unit(table, order, "rows0-1", decks.predictions(table, order, known, prior)))
    ran, more_keys, failures = run_units(rerun, kit, build)
    assert failures == []
    assert more_keys == {name: keys[name] for name in more_keys}
    for unit in rerun:
        assert ran[unit.name]["steps"] == sum(point["transients"] for point in ran[unit.name]["points"])
        for point, result in zip(unit.meta["points"], ran[unit.name]["points"]):
            values[point.name] = result
    moved = [point.name for unit in rerun for point in unit.meta["points"]]

    # assembled as characterize does, from the units that list every point
    whole = [decks.table_unit(table, list(table.points), "all") for table in tables]
    grids = {arc.label: (RELATED, DATA)}
    records = [assemble(cell, whole, results, grids, keys) for results in (first, values)]
    return SimpleNamespace(cell=cell, first=first, values=values, moved=moved, records=records)


def test_partly_cached_run_takes_another_path(partly_cached):
    first, values, moved = partly_cached.first, partly_cached.values, partly_cached.moved
    assert set(values) == set(first)
    for name in set(first) - set(moved):
        assert values[name] == first[name], name
    assert [first[name]["start"] for name in moved] == ["row", "wide", "row", "wide"]
    assert [values[name]["start"] for name in moved] == ["row", "table", "row", "table"]
    assert [first[name]["transients"] for name in moved] != [values[name]["transients"] for name in moved]


def test_partly_cached_run_assembles_the_same_tables(partly_cached):
    before, after = (record["arcs"][0] for record in partly_cached.records)
    assert before["timing_type"] == "hold_rising"
    assert set(before["tables"]) == {"rise_constraint", "fall_constraint"}
    for name in ("tables", "pass_fail", "relaxed_delay", "reruns", "criterion", "grids"):
        assert after[name] == before[name], name
    assert partly_cached.records[1]["unit_keys"] == partly_cached.records[0]["unit_keys"]


def test_partly_cached_run_writes_the_same_liberty(partly_cached, typical):
    # the ideal cell has no LEF and its clock draws no charge, so both records take the same made-up area and
    # pin capacitance, which only the writer reads
    pins = {pin: {"rise_capacitance": 0.001, "fall_capacitance": 0.001} for pin in ("CLK", "D")}
    header = kit_liberty.header(typical)
    config = SimpleNamespace(name="ideal", vdd=1.8)
    run = {"run_id": "partly-cached"}
    written = [cell_library({**record, "pins": pins}, run, header, config, partly_cached.cell, 1.0)
               for record in partly_cached.records]
    assert "timing_type : hold_rising;" in written[0]
    assert written[1] == written[0]


@pytest.mark.xfail(strict=True, reason="settle is the largest over every step the search ran: hold_rising "
                                       "fall_constraint 2.69868 from an empty cache, 2.71702 partly cached "
                                       "(point r0c0, same pass-fail and second)")
def test_partly_cached_run_keeps_the_settling_figure(partly_cached):
    before, after = (record["arcs"][0] for record in partly_cached.records)
    assert after["settle"] == before["settle"]
