import json
import re

import pytest

from etalon_drift import decks
from etalon_drift.cells import load_cell
from etalon_drift.characterize import prior_reader, prior_tables
from etalon_drift.interpolate import lookup

from helpers import CASES, ideal_bench

NS = 1e-9
INDEX_1 = [0.01, 0.5, 1.5]
INDEX_2 = [0.02, 0.4, 1.2]
SECOND = [[0.101, 0.112, 0.126], [0.137, 0.149, 0.164], [0.178, 0.195, 0.213]]   # every entry differs
PASS_FAIL = [[0.091, 0.100, 0.111], [0.125, 0.134, 0.147], [0.160, 0.175, 0.190]]
# an earlier run's table, apart from the grid results by far more than the checks' tolerance
PRIOR_SECOND = [[value + 0.050 for value in row] for row in SECOND]
PRIOR_PASS_FAIL = [[value + 0.040 for value in row] for row in PASS_FAIL]
UNSEEN = [(1.0, 0.9), (0.2, 0.1), (1.0, 1.3)]
# a prediction is deck text, with weights to 12 digits and cached results to 10, so it is checked to
# 1e-6 ps, still a millionth of the lattice
PRINTED = 1e-18                    # seconds
WEIGHT_PRINTED = 1e-11
TERM = re.compile(r"\(([^()]+)\) \* \(([^()]+)\)")
REFERENCE = re.compile(r"res_(pf|sc)\[(\d+)\]")


def sampler_table(cell_name="ideal_sampler", rising=True, unseen=UNSEEN):
    cell = load_cell(cell_name, root=CASES)
    arc = next(arc for arc in cell.arcs if arc.timing_type == "setup_rising")
    return decks.constraint_table(ideal_bench("ideal_sampler.spice"), cell, arc, INDEX_1, INDEX_2, 0.0005,
                                  rising, None, arc.states[0], unseen=unseen)


def point(table, label):
    return next(found for found in table.points if found.name == f"{table.name}.{label}")


def unseen_point(table, x1, x2):
    return next(found for found in table.points
                if found.row is None and (found.related_slew, found.data_slew) == (x1, x2))


def grid_result(label, pass_fail=PASS_FAIL, second=SECOND):
    row, column = map(int, re.fullmatch(r"r(\d)c(\d)", label).groups())
    return pass_fail[row][column] * NS, second[row][column] * NS


def evaluate(expression, order, results):
    """Value of a prediction, with each res_pf[k] or res_sc[k] read from the result of order[k]."""
    total = 0.0
    terms = expression.split(" + ")
    for term in terms:
        found = TERM.fullmatch(term)
        assert found, f"unparsed term {term!r} in {expression!r}"
        weight, operand = float(found.group(1)), found.group(2)
        reference = REFERENCE.fullmatch(operand)
        if reference:
            kind, index = reference.group(1), int(reference.group(2))
            value = results[order[index].name][0 if kind == "pf" else 1]
        else:
            value = float(operand)
        total += weight * value
    return total


def predicted(table, order, known=None, prior=None, results=None):
    """Start and predicted (pass-fail, second) of every point of the order, deck results from the grid's."""
    results = results or {found.name: grid_result(found.name.rsplit(".", 1)[1])
                          for found in table.points if found.row is not None}
    found = decks.predictions(table, order, known or {}, prior)
    return {name.rsplit(".", 1)[1]: (start, None if pass_fail == "0" else evaluate(pass_fail, order, results),
                                     None if second == "0" else evaluate(second, order, results))
            for name, (start, pass_fail, second) in found.items()}


def prior_file(tmp_path, second=PRIOR_SECOND, pass_fail=PRIOR_PASS_FAIL):
    arc = {"pin": "D", "timing_type": "setup_rising", "grids": {"rise_constraint": {"index_1": INDEX_1,
                                                                                     "index_2": INDEX_2}},
           "tables": {"rise_constraint": second}, "pass_fail": {"rise_constraint": pass_fail}}
    (tmp_path / "ideal_sampler.json").write_text(json.dumps({"cell": "ideal_sampler", "arcs": [arc]}))
    return tmp_path


def line(x, x_near, x_far, near, far):
    return near + (far - near) * (x - x_near) / (x_far - x_near)


def both(function):
    """Pass-fail and second-criterion values of a function of the result field (0 or 1)."""
    return tuple(function(k) for k in (0, 1))


def assert_values(found, expected):
    assert found[1] == pytest.approx(expected[0], rel=0, abs=PRINTED)
    assert found[2] == pytest.approx(expected[1], rel=0, abs=PRINTED)


# GRID POINTS IN A DECK

def test_row_major_deck_starts_each_point_from_the_points_before_it():
    table = sampler_table()
    order = [found for found in table.points if found.row is not None]
    found = predicted(table, order)
    entry = {label: grid_result(label) for label in (f"r{r}c{c}" for r in range(3) for c in range(3))}

    assert found["r0c0"] == (decks.START_WIDE, None, None)

    # the row: one point before it, else the line through two
    assert found["r0c1"][0] == decks.START_ROW
    assert_values(found["r0c1"], entry["r0c0"])
    assert found["r0c2"][0] == decks.START_ROW
    assert_values(found["r0c2"], both(lambda k: line(INDEX_2[2], INDEX_2[1], INDEX_2[0], entry["r0c1"][k],
                                                     entry["r0c0"][k])))

    # later rows: the point before, moved as the row above moved
    for row in (1, 2):
        for column in (1, 2):
            label = f"r{row}c{column}"
            assert found[label][0] == decks.START_ROW, label
            moved = both(lambda k: entry[f"r{row}c{column - 1}"][k] + entry[f"r{row - 1}c{column}"][k]
                         - entry[f"r{row - 1}c{column - 1}"][k])
            assert_values(found[label], moved)


def test_first_point_of_a_row_starts_from_the_column():
    table = sampler_table()
    order = [found for found in table.points if found.row is not None]
    found = predicted(table, order)
    entry = {label: grid_result(label) for label in ("r0c0", "r1c0")}
    assert found["r1c0"][0] == decks.START_COLUMN
    assert_values(found["r1c0"], entry["r0c0"])
    assert found["r2c0"][0] == decks.START_COLUMN
    assert_values(found["r2c0"], both(lambda k: line(INDEX_1[2], INDEX_1[1], INDEX_1[0], entry["r1c0"][k],
                                                     entry["r0c0"][k])))


@pytest.mark.parametrize("neighbours, axis", [
    (("r0c1", "r2c1"), 1), (("r1c0", "r1c2"), 2), (("r2c1", "r0c1"), 1),
], ids=["rows above and below", "columns before and after", "rows below and above"])
@pytest.mark.parametrize("where", ["cached", "in the deck"])
def test_point_between_two_neighbours_interpolates(neighbours, axis, where):
    table = sampler_table()
    target = point(table, "r1c1")
    if where == "cached":
        order, known = [target], {point(table, label).name: grid_result(label) for label in neighbours}
    else:
        order, known = [point(table, label) for label in neighbours] + [target], {}
    start, pass_fail, second = predicted(table, order, known)["r1c1"]
    index = INDEX_1 if axis == 1 else INDEX_2
    low, high = sorted(neighbours)
    expected = both(lambda k: line(index[1], index[0], index[2], grid_result(low)[k], grid_result(high)[k]))
    assert start == decks.START_TABLE
    assert_values((start, pass_fail, second), expected)


def test_cached_and_deck_neighbours_mix_in_one_line():
    table = sampler_table()
    order = [point(table, "r0c1"), point(table, "r1c1")]
    known = {point(table, "r2c1").name: grid_result("r2c1")}
    start, pass_fail, _ = decks.predictions(table, order, known)[point(table, "r1c1").name]
    assert start == decks.START_TABLE
    assert "res_pf[0]" in pass_fail and f"{grid_result('r2c1')[0]:.9e}" in pass_fail, pass_fail
    found = predicted(table, order, known)["r1c1"]
    assert_values(found, both(lambda k: line(INDEX_1[1], INDEX_1[0], INDEX_1[2], grid_result("r0c1")[k],
                                             grid_result("r2c1")[k])))


def test_point_later_in_the_deck_is_no_neighbour():
    table = sampler_table()
    order = [point(table, "r0c1"), point(table, "r0c0")]
    assert predicted(table, order)["r0c1"] == (decks.START_WIDE, None, None)


def test_grid_point_without_neighbours_reads_the_prior_else_starts_wide(tmp_path):
    table = sampler_table()
    target = point(table, "r1c2")
    reader = prior_reader(prior_tables(prior_file(tmp_path), "ideal_sampler"), table)
    assert predicted(table, [target])["r1c2"] == (decks.START_WIDE, None, None)
    found = predicted(table, [target], prior=reader)["r1c2"]
    assert found[0] == decks.START_TABLE
    assert_values(found, grid_result("r1c2", PRIOR_PASS_FAIL, PRIOR_SECOND))


# UNSEEN POINTS

def corner_weights(x1, x2):
    """Weight of every grid entry in OpenSTA's value at (x1, x2), one entry at a time."""
    weights = {}
    for row in range(3):
        for column in range(3):
            values = [[1.0 if (i, j) == (row, column) else 0.0 for j in range(3)] for i in range(3)]
            weights[f"r{row}c{column}"] = lookup(INDEX_1, INDEX_2, values, x1, x2)
    return weights


@pytest.mark.parametrize("x1, x2", UNSEEN, ids=["off the grid in both axes", "first intervals",
                                                 "last interval and past it"])
@pytest.mark.parametrize("where", ["cached", "in the deck"])
def test_unseen_point_reads_the_grid_around_it_as_opensta(x1, x2, where):
    table = sampler_table()
    grid = [found for found in table.points if found.row is not None]
    target = unseen_point(table, x1, x2)
    label = target.name.rsplit(".", 1)[1]
    if where == "cached":
        order, known = [target], {found.name: grid_result(found.name.rsplit(".", 1)[1]) for found in grid}
    else:
        order, known = grid + [target], {}
    found = predicted(table, order, known)[label]
    assert found[0] == decks.START_TABLE
    assert_values(found, both(lambda k: lookup(INDEX_1, INDEX_2, (PASS_FAIL, SECOND)[k], x1, x2) * NS))

    # each corner's own weight, with one entry set at a time
    for corner, weight in corner_weights(x1, x2).items():
        results = {found.name: (0.0, 0.0) for found in grid}
        results[point(table, corner).name] = (1.0, 1.0)
        each_known = {name: results[name] for name in known}
        one = predicted(table, order, each_known, results=results)[label]
        assert one[1] == pytest.approx(weight, rel=0, abs=WEIGHT_PRINTED), corner


def test_unseen_point_with_a_missing_corner_reads_the_prior_else_its_corners_else_starts_wide(tmp_path):
    table = sampler_table()
    x1, x2 = UNSEEN[0]
    target = unseen_point(table, x1, x2)
    label = target.name.rsplit(".", 1)[1]
    weights = {corner: weight for corner, weight in corner_weights(x1, x2).items() if weight}
    assert len(weights) == 4
    missing = "r2c2"
    known = {point(table, corner).name: grid_result(corner) for corner in weights if corner != missing}
    reader = prior_reader(prior_tables(prior_file(tmp_path), "ideal_sampler"), table)

    found = predicted(table, [target], known, prior=reader)[label]
    assert found[0] == decks.START_TABLE
    assert_values(found, both(lambda k: lookup(INDEX_1, INDEX_2, (PRIOR_PASS_FAIL, PRIOR_SECOND)[k], x1, x2) * NS))

    # without a prior, the corners at hand with their weights scaled to a sum of one
    total = sum(weight for corner, weight in weights.items() if corner != missing)
    expected = both(lambda k: sum(weight * grid_result(corner)[k] for corner, weight in weights.items()
                                  if corner != missing) / total)
    for prior in (None, lambda a, b: None):
        found = predicted(table, [target], known, prior=prior)[label]
        assert found[0] == decks.START_TABLE
        assert_values(found, expected)

    # with no corner at all
    assert predicted(table, [target])[label] == (decks.START_WIDE, None, None)
    found = predicted(table, [target], prior=reader)[label]
    assert found[0] == decks.START_TABLE
    assert_values(found, both(lambda k: lookup(INDEX_1, INDEX_2, (PRIOR_PASS_FAIL, PRIOR_SECOND)[k], x1, x2) * NS))


# PRIOR TABLES

@pytest.mark.parametrize("related, data", [
    (0.01, 0.02), (1.0, 0.9), (1.0, 1.3), (0.2, 1.0),
], ids=["grid point", "off the grid in both axes", "last interval and past it", "first row interval"])
def test_prior_is_read_as_opensta(tmp_path, related, data):
    read = prior_reader(prior_tables(prior_file(tmp_path), "ideal_sampler"), sampler_table())
    found = read(related, data)
    assert found[0] == pytest.approx(lookup(INDEX_1, INDEX_2, PRIOR_PASS_FAIL, related, data) * NS, rel=1e-12)
    assert found[1] == pytest.approx(lookup(INDEX_1, INDEX_2, PRIOR_SECOND, related, data) * NS, rel=1e-12)


def test_prior_at_a_grid_point_is_its_entry(tmp_path):
    read = prior_reader(prior_tables(prior_file(tmp_path), "ideal_sampler"), sampler_table())
    assert read(1.5, 1.2) == pytest.approx((0.230 * NS, 0.263 * NS))


@pytest.mark.parametrize("text", ["", "{not json", json.dumps({"cell": "ideal_sampler", "arcs": []})],
                         ids=["empty", "garbled", "no arcs"])
def test_unreadable_prior_gives_no_reader(tmp_path, text):
    (tmp_path / "ideal_sampler.json").write_text(text)
    assert prior_reader(prior_tables(tmp_path, "ideal_sampler"), sampler_table()) is None


def test_missing_prior_gives_no_reader(tmp_path):
    assert prior_tables(tmp_path, "ideal_sampler") == {}
    assert prior_tables(None, "ideal_sampler") == {}
    assert prior_reader({}, sampler_table()) is None


def test_table_with_a_hole_gives_no_reader(tmp_path):
    holed = [row[:] for row in PRIOR_SECOND]
    holed[1][2] = None
    assert prior_reader(prior_tables(prior_file(tmp_path, second=holed), "ideal_sampler"), sampler_table()) is None


def test_other_cell_or_edge_gives_no_reader(tmp_path):
    tables = prior_tables(prior_file(tmp_path), "ideal_sampler")
    assert prior_reader(tables, sampler_table()) is not None
    assert prior_reader(tables, sampler_table(cell_name="ideal_sampler_still")) is None
    assert prior_reader(tables, sampler_table(rising=False)) is None
