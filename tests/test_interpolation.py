import math
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from etalon_drift.errors import InputError
from etalon_drift.interpolate import lookup, lookup_1d

from helpers import run_sta

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tcl" / "sta" / "lookup.tcl"
NETLIST = CASES / "lookup_top.v"
TOLERANCE = 1e-4  # ns

# Spacing differs within and between axes, and every entry and corner differs.
INDEX_1 = [0.1, 0.3, 1.0]
INDEX_2 = [0.05, 0.25, 0.75]
VALUES = [[1.0, 2.0, 4.0],
          [1.5, 3.0, 6.5],
          [2.5, 5.0, 9.0]]


# HAND ARITHMETIC
# Weights are (1 - d1)(1 - d2), d1(1 - d2), d1 d2 and (1 - d1) d2 on the corners of the cell used,
# with d1 and d2 the fractions of that cell's intervals, below 0 or above 1 outside the grid.
@pytest.mark.parametrize("x1, x2, expected", [
    pytest.param(0.2, 0.25, 0.5 * 2.0 + 0.5 * 3.0, id="index_1 only"),
    pytest.param(0.3, 0.15, 0.5 * 1.5 + 0.5 * 3.0, id="index_2 only"),
    pytest.param(0.15, 0.1, 0.75 * 0.75 * 1.0 + 0.25 * 0.75 * 1.5 + 0.25 * 0.25 * 3.0 + 0.75 * 0.25 * 2.0,
                 id="both in first cell"),
    pytest.param(0.65, 0.45, 0.5 * 0.6 * 3.0 + 0.5 * 0.6 * 5.0 + 0.5 * 0.4 * 9.0 + 0.5 * 0.4 * 6.5,
                 id="both in last intervals"),
    pytest.param(0.0, 0.05, 1.5 * 1.0 - 0.5 * 1.5, id="below index_1"),
    pytest.param(1.35, 0.75, -0.5 * 6.5 + 1.5 * 9.0, id="above index_1"),
    pytest.param(1.0, 0.0, 1.25 * 2.5 - 0.25 * 5.0, id="below index_2"),
    pytest.param(0.1, 1.0, -0.5 * 2.0 + 1.5 * 4.0, id="above index_2"),
    pytest.param(0.0, 1.0, 1.5 * -0.5 * 2.0 + -0.5 * -0.5 * 3.0 + -0.5 * 1.5 * 6.5 + 1.5 * 1.5 * 4.0,
                 id="below index_1 above index_2"),
    pytest.param(1.35, 0.0, -0.5 * 1.25 * 1.5 + 1.5 * 1.25 * 2.5 + 1.5 * -0.25 * 5.0 + -0.5 * -0.25 * 3.0,
                 id="above index_1 below index_2"),
    pytest.param(0.099, 0.05, 1.005 * 1.0 - 0.005 * 1.5, id="just below index_1"),
    pytest.param(1.007, 0.05, -0.01 * 1.5 + 1.01 * 2.5, id="just above index_1"),
    pytest.param(0.3, 0.049, 1.005 * 1.5 - 0.005 * 3.0, id="just below index_2"),
    pytest.param(0.3, 0.751, -0.002 * 3.0 + 1.002 * 6.5, id="just above index_2"),
])
def test_lookup_matches_hand_arithmetic(x1, x2, expected):
    assert lookup(INDEX_1, INDEX_2, VALUES, x1, x2) == pytest.approx(expected, rel=1e-12, abs=1e-12)


def test_grid_points_return_the_entry_exactly():
    for row, x1 in enumerate(INDEX_1):
        for column, x2 in enumerate(INDEX_2):
            assert lookup(INDEX_1, INDEX_2, VALUES, x1, x2) == VALUES[row][column]


# ONE-POINT AND ONE-AXIS TABLES
@pytest.mark.parametrize("x1", [0.0, 0.3, 5.0])
def test_one_point_index_1_is_constant_along_it(x1):
    assert lookup([0.3], INDEX_2, [[1.5, 3.0, 6.5]], x1, 0.5) == pytest.approx(0.5 * 3.0 + 0.5 * 6.5)


@pytest.mark.parametrize("x2", [0.0, 0.25, 5.0])
def test_one_point_index_2_is_constant_along_it(x2):
    assert lookup(INDEX_1, [0.25], [[2.0], [3.0], [5.0]], 0.65, x2) == pytest.approx(0.5 * 3.0 + 0.5 * 5.0)


def test_one_point_table_is_constant():
    assert [lookup([0.3], [0.25], [[7.0]], x, x) for x in (0.0, 0.3, 5.0)] == [7.0, 7.0, 7.0]


@pytest.mark.parametrize("x, expected", [
    (0.2, 0.5 * 1.0 + 0.5 * 1.5),
    (0.0, 1.5 * 1.0 - 0.5 * 1.5),
    (1.35, -0.5 * 1.5 + 1.5 * 2.5),
    (1.0, 2.5),
])
def test_lookup_1d(x, expected):
    assert lookup_1d(INDEX_1, [1.0, 1.5, 2.5], x) == pytest.approx(expected, rel=1e-12)


def test_lookup_1d_one_point_is_constant():
    assert [lookup_1d([0.3], [1.5], x) for x in (0.0, 0.3, 5.0)] == [1.5, 1.5, 1.5]


# GARBLED INPUT
@pytest.mark.parametrize("index_1, index_2, values, x1, x2", [
    pytest.param([0.1, 0.1, 1.0], INDEX_2, VALUES, 0.2, 0.2, id="index_1 repeats"),
    pytest.param([1.0, 0.3, 0.1], INDEX_2, VALUES, 0.2, 0.2, id="index_1 decreasing"),
    pytest.param(INDEX_1, [0.05, 0.75, 0.25], VALUES, 0.2, 0.2, id="index_2 decreasing"),
    pytest.param([0.1, math.nan, 1.0], INDEX_2, VALUES, 0.2, 0.2, id="index_1 nan"),
    pytest.param(INDEX_1, [0.05, 0.25, math.inf], VALUES, 0.2, 0.2, id="index_2 inf"),
    pytest.param(INDEX_1, INDEX_2, VALUES[:2], 0.2, 0.2, id="row missing"),
    pytest.param(INDEX_1, INDEX_2, VALUES + [[1.0, 2.0, 3.0]], 0.2, 0.2, id="row extra"),
    pytest.param(INDEX_1, INDEX_2, [VALUES[0], [1.5, 3.0], VALUES[2]], 0.2, 0.2, id="row short"),
    pytest.param(INDEX_1, INDEX_2, [VALUES[0], [1.5, 3.0, 6.5, 7.0], VALUES[2]], 0.2, 0.2, id="row long"),
    pytest.param(INDEX_1, INDEX_2, [VALUES[0], [1.5, math.nan, 6.5], VALUES[2]], 0.2, 0.2, id="value nan"),
    pytest.param(INDEX_1, INDEX_2, [VALUES[0], [1.5, -math.inf, 6.5], VALUES[2]], 0.2, 0.2, id="value inf"),
    pytest.param(INDEX_1, INDEX_2, [VALUES[0], [1.5, None, 6.5], VALUES[2]], 0.2, 0.2, id="value none"),
    pytest.param(INDEX_1, INDEX_2, [VALUES[0], [1.5, "3.0", 6.5], VALUES[2]], 0.2, 0.2, id="value text"),
    pytest.param(INDEX_1, INDEX_2, [VALUES[0], "1.5, 3.0, 6.5", VALUES[2]], 0.2, 0.2, id="row text"),
    pytest.param([], INDEX_2, [], 0.2, 0.2, id="index_1 empty"),
    pytest.param(INDEX_1, [], [[], [], []], 0.2, 0.2, id="index_2 empty"),
    pytest.param(INDEX_1, INDEX_2, [], 0.2, 0.2, id="values empty"),
    pytest.param(INDEX_1, INDEX_2, None, 0.2, 0.2, id="values none"),
    pytest.param(INDEX_1, INDEX_2, VALUES, math.nan, 0.2, id="x1 nan"),
    pytest.param(INDEX_1, INDEX_2, VALUES, 0.2, math.inf, id="x2 inf"),
    pytest.param(INDEX_1, INDEX_2, VALUES, True, 0.2, id="x1 bool"),
])
def test_garbled_table_fails(index_1, index_2, values, x1, x2):
    with pytest.raises(InputError):
        lookup(index_1, index_2, values, x1, x2)


@pytest.mark.parametrize("index, values, x", [
    pytest.param([], [], 0.2, id="empty"),
    pytest.param([0.1, 0.3], [1.0], 0.2, id="short"),
    pytest.param([0.3, 0.1], [1.0, 1.5], 0.2, id="decreasing"),
    pytest.param([0.1, 0.3], [1.0, math.nan], 0.2, id="value nan"),
    pytest.param([0.1, 0.3], [1.0, 1.5], math.nan, id="x nan"),
])
def test_garbled_1d_table_fails(index, values, x):
    with pytest.raises(InputError):
        lookup_1d(index, values, x)


# OPENSTA COMPARISON
def sta_report(library, clock_slew, data_slew, tmp_path):
    return run_sta(SCRIPT, {"ETALON_LIBERTY": str(library), "ETALON_NETLIST": str(NETLIST),
                            "ETALON_CLOCK_SLEW": repr(clock_slew), "ETALON_DATA_SLEW": repr(data_slew)}, tmp_path)


def setup_times(text):
    """Library setup time of the rising-data path, then of the falling-data path."""
    paths = text.split("Startpoint:")[1:]
    assert len(paths) == 2, text
    found = []
    for path, edge in zip(paths, "^v"):
        assert re.search(rf"^\s+\S+\s+\S+ {re.escape(edge)} flop/D \(lookup_dff\)$", path, re.M), path
        checks = re.findall(r"^\s+(-?\d+\.\d+)\s+-?\d+\.\d+\s+library setup time$", path, re.M)
        assert len(checks) == 1, path
        found.append(-float(checks[0]))
    return found


def library_tables(library):
    cell = parse_liberty(library.read_text()).get_group("cell", "lookup_dff")
    pin = next(group for group in cell.get_groups("pin") if group.args[0].value == "D")
    timings = [timing for timing in pin.get_groups("timing") if timing["timing_type"] == "setup_rising"]
    assert len(timings) == 1
    return [timings[0].get_group(name) for name in ("rise_constraint", "fall_constraint")]


def table_lookup(table, related_slew, constrained_slew):
    """Our lookup of one constraint table, related pin on index_1 and constrained pin on index_2."""
    index_1 = table.get_array("index_1")[0].tolist()
    values = table.get_array("values").tolist()
    if table.get("index_2") is None:
        return lookup_1d(index_1, values[0], related_slew)
    return lookup(index_1, table.get_array("index_2")[0].tolist(), values, related_slew, constrained_slew)


# The clock port also gets the data slew from set_input_transition, so a match shows that the check
# read the clock slew instead.
@pytest.mark.parametrize("library, clock_slew, data_slew", [
    pytest.param("lookup_dff.lib", 0.5, 0.7, id="inside"),
    pytest.param("lookup_dff.lib", 1.6, 0.01, id="above index_1 below index_2"),
    pytest.param("lookup_dff.lib", 0.01, 1.3, id="below index_1 above index_2"),
    pytest.param("lookup_dff_1d.lib", 1.6, 0.7, id="one axis"),
])
def test_lookup_agrees_with_opensta(library, clock_slew, data_slew, tmp_path):
    reported = setup_times(sta_report(CASES / library, clock_slew, data_slew, tmp_path))
    ours = [table_lookup(table, clock_slew, data_slew) for table in library_tables(CASES / library)]
    assert ours == pytest.approx(reported, abs=TOLERANCE, rel=0)


@pytest.mark.parametrize("clock_slew, data_slew", [(0.5, 0.7), (1.6, 0.01)])
def test_comparison_catches_a_wrong_lookup(clock_slew, data_slew, tmp_path):
    reported = setup_times(sta_report(CASES / "lookup_dff.lib", clock_slew, data_slew, tmp_path))
    tables = library_tables(CASES / "lookup_dff.lib")
    wrong = {
        "axes swapped": [table_lookup(table, data_slew, clock_slew) for table in tables],
        "clock port slew": [table_lookup(table, data_slew, data_slew) for table in tables],
        "rise and fall swapped": [table_lookup(table, clock_slew, data_slew) for table in reversed(tables)],
    }
    for name, values in wrong.items():
        assert all(abs(value - sta) > TOLERANCE for value, sta in zip(values, reported)), name


def test_clamping_is_caught(tmp_path):
    reported = setup_times(sta_report(CASES / "lookup_dff.lib", 1.6, 0.01, tmp_path))
    clamped = [table_lookup(table, 1.2, 0.05) for table in library_tables(CASES / "lookup_dff.lib")]
    assert all(abs(value - sta) > TOLERANCE for value, sta in zip(clamped, reported))


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AssertionError, match="not on PATH"):
        sta_report(CASES / "lookup_dff.lib", 0.5, 0.7, tmp_path)


def test_missing_library_fails(tmp_path):
    with pytest.raises(AssertionError):
        sta_report(tmp_path / "nokit.lib", 0.5, 0.7, tmp_path)


def test_report_without_setup_line_fails(tmp_path):
    text = sta_report(CASES / "lookup_dff.lib", 0.5, 0.7, tmp_path)
    with pytest.raises(AssertionError):
        setup_times(text.replace("library setup time", "library time"))
