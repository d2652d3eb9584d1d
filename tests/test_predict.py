import json

import pytest

from etalon_drift import decks
from etalon_drift.cells import load_cell
from etalon_drift.characterize import grid_tables, hinted, predict, prior_tables
from etalon_drift.interpolate import lookup

from helpers import CASES, ideal_bench

NS = 1e-9
INDEX_1 = [0.01, 0.5, 1.5]
INDEX_2 = [0.02, 0.4, 1.2]
SECOND = [[0.101, 0.112, 0.126], [0.137, 0.149, 0.164], [0.178, 0.195, 0.213]]   # every entry differs
PASS_FAIL = [[0.091, 0.100, 0.111], [0.125, 0.134, 0.147], [0.160, 0.175, 0.190]]


def units(related, data, cell_name="ideal_sampler", rising=True):
    """Row decks of the table's own related slews, or one deck at a point off them."""
    cell = load_cell(cell_name, root=CASES)
    arc = next(arc for arc in cell.arcs if arc.timing_type == "setup_rising")
    bench = ideal_bench("ideal_sampler.spice")
    if related == INDEX_1:
        return decks.constraint_units(bench, cell, arc, related, data, load=0.0005, data_edges=(rising,))
    return decks.unseen_units(bench, cell, arc, INDEX_1, 0.0005, rising, [(related[0], x2) for x2 in data])


def prior_file(tmp_path, second=SECOND, pass_fail=PASS_FAIL):
    arc = {"pin": "D", "timing_type": "setup_rising", "grids": {"rise_constraint": {"index_1": INDEX_1,
                                                                                     "index_2": INDEX_2}},
           "tables": {"rise_constraint": second}, "pass_fail": {"rise_constraint": pass_fail}}
    (tmp_path / "ideal_sampler.json").write_text(json.dumps({"cell": "ideal_sampler", "arcs": [arc]}))
    return tmp_path


@pytest.mark.parametrize("related, data", [
    (0.01, 0.02), (1.0, 0.9), (1.0, 1.3), (0.2, 1.0),
], ids=["grid point", "off the grid in both axes", "last interval and past it", "first row interval"])
def test_prediction_reads_the_prior_table_as_opensta(tmp_path, related, data):
    tables = prior_tables(prior_file(tmp_path), "ideal_sampler")
    unit = units([related], [data])[0]
    found = predict(tables, unit, data)
    assert found[0] == pytest.approx(lookup(INDEX_1, INDEX_2, PASS_FAIL, related, data) * NS, rel=1e-12)
    assert found[1] == pytest.approx(lookup(INDEX_1, INDEX_2, SECOND, related, data) * NS, rel=1e-12)


def test_prediction_of_a_grid_point_is_its_entry(tmp_path):
    tables = prior_tables(prior_file(tmp_path), "ideal_sampler")
    assert predict(tables, units([1.5], [1.2])[0], 1.2) == pytest.approx((0.190 * NS, 0.213 * NS))


@pytest.mark.parametrize("text", ["", "{not json", json.dumps({"cell": "ideal_sampler", "arcs": []})],
                         ids=["empty", "garbled", "no arcs"])
def test_unreadable_prior_gives_no_prediction(tmp_path, text):
    (tmp_path / "ideal_sampler.json").write_text(text)
    tables = prior_tables(tmp_path, "ideal_sampler")
    assert predict(tables, units([0.01], [0.02])[0], 0.02) is None


def test_missing_prior_gives_no_prediction(tmp_path):
    assert prior_tables(tmp_path, "ideal_sampler") == {}
    assert prior_tables(None, "ideal_sampler") == {}


def test_table_with_a_hole_gives_no_prediction(tmp_path):
    holed = [row[:] for row in SECOND]
    holed[1][2] = None
    tables = prior_tables(prior_file(tmp_path, second=holed), "ideal_sampler")
    assert predict(tables, units([0.01], [0.02])[0], 0.02) is None


def test_other_cell_or_edge_gives_no_prediction(tmp_path):
    tables = prior_tables(prior_file(tmp_path), "ideal_sampler")
    assert predict(tables, units([0.01], [0.02], cell_name="ideal_sampler_still")[0], 0.02) is None
    assert predict(tables, units([0.01], [0.02], rising=False)[0], 0.02) is None


def test_grid_results_make_the_table_for_unseen_points():
    rows = units(INDEX_1, INDEX_2)
    values = {unit.name: {"points": [{"pass_fail": PASS_FAIL[i][j] * NS, "second": SECOND[i][j] * NS}
                                     for j in range(3)]}
              for i, unit in enumerate(rows)}
    tables = grid_tables(rows, values)
    unseen = units([1.0], [0.9])[0]
    found = predict(tables, unseen, 0.9)
    assert found[1] == pytest.approx(lookup(INDEX_1, INDEX_2, SECOND, 1.0, 0.9) * NS, rel=1e-12)


def test_first_only_hints_the_first_point(tmp_path):
    tables = prior_tables(prior_file(tmp_path), "ideal_sampler")
    row = units([0.5], INDEX_2)[0]
    first = hinted([row], tables, first_only=True)[0]
    every = hinted([row], tables, first_only=False)[0]
    assert first.deck.count("let hint = 1\n") == 1
    assert every.deck.count("let hint = 1\n") == 3
    assert decks.without_hints(first.deck) == decks.without_hints(row.deck) == decks.without_hints(every.deck)
