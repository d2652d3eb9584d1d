import math

import pytest

from etalon_drift import grids
from etalon_drift.characterize import _judge_table, larger
from etalon_drift.errors import InputError
from etalon_drift.interpolate import lookup
from etalon_drift.liberty import check_grids, unseen_miss
from etalon_drift.unseen import (CREASE_ROUNDS, TARGET_NS, crease_error, crease_parts, crease_points, crease_split,
                                 judge, refine_run, refined, unseen_points)

KIT = [0.01, 0.5, 1.5]
CELL_1, CELL_2 = (0.5, 1.5), (0.5, 1.5)
RUN = "20261223T000000Z-test"
CELL = "sky130_fd_sc_hd__sdfxtp_2"
KEY = (CELL, "SCE:setup_rising", "rise_constraint")
NO_CREASES = {1: {}, 2: {}}


def corners_of(swing_1, swing_2, offset=0.0, swapped=False):
    """Two levels at the corners of one cell, in ns: one with the difference offset + swing_1 (u - 1/2) +
    swing_2 (v - 1/2) over the cell, the other flat at 0.1 ns."""
    moving = [[0.1 + offset + swing_1 * (a - 0.5) + swing_2 * (b - 0.5) for b in (0, 1)] for a in (0, 1)]
    flat = [[0.1, 0.1], [0.1, 0.1]]
    return [flat, moving] if swapped else [moving, flat]


# THE CREASE'S OWN ERROR

def test_a_crease_along_a_grid_line_errs_a_quarter_of_its_swing():
    # corners of the larger level stand 0, 0, +d/2, +d/2 over 0.1 ns, and its table reads d/4 on the crease
    corners = corners_of(0.006, 0.0)
    assert crease_error(CELL_1, CELL_2, corners, [], []) == pytest.approx(0.0015)
    assert crease_error(CELL_1, CELL_2, corners, [1.0], []) == pytest.approx(0.0, abs=1e-15)


def test_a_diagonal_crease_falls_by_half_with_both_axes_cut_at_it():
    # d (u + v - 1): the larger level's corners are 0, 0, 0, d, the crease's worst is d/4 at the middle,
    # and a node on the crease leaves d/8 in the parts beside it
    # (the crease is searched at 32 places an axis, so its worst is found to within 0.2 %)
    corners = corners_of(0.008, 0.008)
    assert crease_error(CELL_1, CELL_2, corners, [], []) == pytest.approx(0.002, rel=2e-3)
    assert crease_error(CELL_1, CELL_2, corners, [1.0], [1.0]) == pytest.approx(0.001, rel=2e-3)
    # a cut on one axis alone leaves the crease crossing that grid line between its nodes
    assert crease_error(CELL_1, CELL_2, corners, [1.0], []) == pytest.approx(0.002, rel=2e-3)


@pytest.mark.parametrize("swapped", [False, True], ids=["moving level first", "moving level second"])
def test_the_larger_level_is_read_whichever_state_holds_it(swapped):
    found = crease_error(CELL_1, CELL_2, corners_of(0.008, 0.008, swapped=swapped), [], [])
    assert found == pytest.approx(0.002, rel=2e-3)


# PARTS OF A CREASE CELL

@pytest.mark.parametrize("swing_ps, counts", [(6.0, (1, 1)), (6.02, (2, 1))], ids=["at the target", "just past"])
def test_a_crease_cell_at_the_target_takes_no_part(swing_ps, counts):
    # a quarter of the swing on a crease along a grid line: 1.5 ps holds, 1.505 ps takes one even cut onto it
    assert crease_parts(CELL_1, CELL_2, corners_of(swing_ps / 1000, 0.0), NO_CREASES) == counts


@pytest.mark.parametrize("swings, counts", [((0.012, 0.0004), (2, 1)), ((0.0004, 0.012), (1, 2))],
                         ids=["crease across axis 1", "crease across axis 2"])
def test_parts_go_to_the_axis_that_the_crease_crosses(swings, counts):
    assert crease_parts(CELL_1, CELL_2, corners_of(*swings), NO_CREASES) == counts


def test_a_crossing_cut_alone_serves_a_crease_along_a_grid_line():
    creases = {1: {CELL_1: 1.0}, 2: {}}
    assert crease_parts(CELL_1, CELL_2, corners_of(0.012, 0.0), creases) == (1, 1)


def test_a_diagonal_crease_splits_both_axes():
    counts = crease_parts(CELL_1, CELL_2, corners_of(0.016, 0.016), NO_CREASES)
    assert min(counts) >= 2
    cuts = [crease_split(*interval, None, count) for interval, count in zip((CELL_1, CELL_2), counts)]
    assert crease_error(CELL_1, CELL_2, corners_of(0.016, 0.016), *cuts) <= TARGET_NS


def test_the_rest_of_a_measured_miss_asks_for_more():
    corners = corners_of(0.0056, 0.0)
    # the crease alone errs 1.4 ps; a miss of 3.0 ps at the middle leaves 1.6 ps, which falls with the
    # square of the narrower part once the crease's own cut has taken the crease onto a grid line
    point = {"index_1": 1.0, "index_2": 1.0, "error": -0.003}
    assert crease_parts(CELL_1, CELL_2, corners, NO_CREASES) == (1, 1)
    assert crease_parts(CELL_1, CELL_2, corners, NO_CREASES, point) == (2, 2)


def test_a_cell_past_every_part_stops_at_its_count():
    counts = crease_parts(CELL_1, CELL_2, corners_of(5.0, 5.0), NO_CREASES)
    assert sum(counts) == CREASE_ROUNDS + 2


# SPLITS

@pytest.mark.parametrize("cut, count, values", [(None, 3, [0.5 + 1 / 3, 0.5 + 2 / 3]), (0.8, 1, [0.8]),
                                                (0.8, 2, [0.8, 1.15]), (1.0, 2, [1.0])],
                         ids=["even", "crossing alone", "crossing and a part", "crossing in the middle"])
def test_a_split_keeps_its_crossing_and_no_part_wider_than_its_share(cut, count, values):
    found = crease_split(0.5, 1.5, cut, count)
    assert found == pytest.approx(values)
    edges = [0.5] + sorted(found) + [1.5]
    assert max(high - low for low, high in zip(edges, edges[1:])) <= 1.0 / count + 1e-12


# CREASE POINTS

def levels_on(index_1, index_2, planes):
    return [[[plane(x1, x2) for x2 in index_2] for x1 in index_1] for plane in planes]


def flat(x1, x2):
    return 0.1


def clipped(x1, x2, scale=0.9):
    # on the last cell its difference with flat is -12, -4, -4 and +4 ps at the corners, times scale: the
    # crease clips the corner at 1.5, 1.5 ns
    return 0.1 + scale * (-0.012 + 0.008 * (x1 - 0.5) + 0.008 * (x2 - 0.5))


def gentle(x1, x2):
    return clipped(x1, x2, 0.7)


def test_a_crease_that_clips_a_corner_gets_a_point_where_the_middle_sees_little():
    levels = levels_on(KIT, KIT, (clipped, flat))
    points = crease_points(KIT, KIT, levels)
    assert len(points) == 1
    x1, x2 = points[0]
    assert 1.2 < x1 < 1.3 and 1.2 < x2 < 1.3
    written = larger(*levels)
    at = {point: abs(lookup(KIT, KIT, written, *point) - max(clipped(*point), flat(*point)))
          for point in (points[0], (0.866, 0.866))}
    assert at[points[0]] > 0.002 and at[(0.866, 0.866)] < 0.0005


@pytest.mark.parametrize("order", [0, 1], ids=["crossing level first", "crossing level second"])
def test_crease_points_do_not_depend_on_the_order_of_the_levels(order):
    planes = (clipped, flat) if order == 0 else (flat, clipped)
    assert crease_points(KIT, KIT, levels_on(KIT, KIT, planes)) == crease_points(KIT, KIT, levels_on(
        KIT, KIT, (clipped, flat)))


def test_a_cell_whose_levels_only_touch_at_a_corner_gets_no_point():
    def touching(x1, x2):
        return 0.1 + 0.004 * (x1 - 0.5) + 0.004 * (x2 - 0.5)
    # the difference is 0 at 0.5, 0.5 ns and positive elsewhere in the last cell, negative in the first
    points = crease_points(KIT, KIT, levels_on(KIT, KIT, (touching, flat)))
    assert all(x1 < 0.5 or x2 < 0.5 for x1, x2 in points)


def test_a_missing_level_at_a_corner_fails():
    levels = levels_on(KIT, KIT, (clipped, flat))
    levels[1][2][2] = None
    with pytest.raises(InputError, match="side state 1 has no value"):
        crease_points(KIT, KIT, levels)


def test_a_crease_point_on_a_grid_line_fails():
    with pytest.raises(InputError, match="no grid cell's inside"):
        unseen_points(KIT, KIT, [(0.5, 1.2)])


# THE GATE

def per_state_on(index_1, index_2, crease, planes, table="rise_constraint"):
    states = []
    for plane in planes:
        unseen = {(x1, x2): plane(x1, x2) for x1, x2, _ in unseen_points(index_1, index_2, crease)}
        states.append({"tables": {table: [[plane(x1, x2) for x2 in index_2] for x1 in index_1]},
                       "unseen": {table: unseen}})
    record = {"tables": {table: larger(*(state["tables"][table] for state in states))}}
    return record, states


def test_a_table_that_lacks_its_crease_points_fails_the_gate():
    record, states = per_state_on(KIT, KIT, [], (clipped, flat))
    judged = _judge_table(record, states, "rise_constraint", (KIT, KIT))
    # every point it ran holds 2 ps, but the crease point its levels give was not run
    assert abs(judged["worst"]["error"]) <= 0.002 and judged["passed"] is False
    assert judged["unsampled"] == [list(point) for point in crease_points(KIT, KIT, [s["tables"]["rise_constraint"]
                                                                                     for s in states])]
    result = {"cell": CELL, "arcs": [{"pin": "SCE", "timing_type": "setup_rising", "unseen": {
        "rise_constraint": judged, "fall_constraint": judge(KIT, KIT, [[0.1] * 3] * 3, [
            (x1, x2, axis, 0.1) for x1, x2, axis in unseen_points(KIT, KIT)])}}]}
    assert unseen_miss(result, {"run_id": RUN}).startswith(
        f"unseen points: {CELL} SCE setup_rising rise_constraint has not run 1 crease point that its own levels give")


def test_a_table_that_ran_its_crease_points_is_judged_on_them():
    crease = crease_points(KIT, KIT, levels_on(KIT, KIT, (clipped, flat)))
    record, states = per_state_on(KIT, KIT, crease, (clipped, flat))
    judged = _judge_table(record, states, "rise_constraint", (KIT, KIT), crease)
    assert "unsampled" not in judged and judged["passed"] is False
    assert (judged["worst"]["index_1"], judged["worst"]["index_2"]) == crease[0]
    assert judged["worst"]["error"] < -0.002


def test_a_run_on_other_crease_points_is_refused(monkeypatch):
    from etalon_drift.cells import load_cell
    cell = load_cell(CELL)
    arcs = []
    for arc in cell.arcs:
        if arc.is_constraint:
            record = {"pin": arc.pin, "timing_type": arc.timing_type, "index_1": KIT, "index_2": KIT, "grids": {
                table: {"index_1": KIT, "index_2": KIT} for table in grids.TABLES}}
            arcs.append(record)
    arcs[-1]["grids"]["rise_constraint"]["crease_points"] = [[1.2, 1.2]]
    with pytest.raises(InputError, match="other crease points"):
        check_grids({"arcs": arcs}, {"run_id": RUN}, {}, cell, {})


# REFINE

def two_level_result(index_1, index_2, crease, planes):
    record, states = per_state_on(index_1, index_2, crease, planes)
    judged = _judge_table(record, states, "rise_constraint", (index_1, index_2), crease)
    grid = {"index_1": index_1, "index_2": index_2}
    if crease:
        grid["crease_points"] = [list(point) for point in crease]
    arc = {"pin": "SCE", "timing_type": "setup_rising", "index_1": KIT, "index_2": KIT,
           "grids": {"rise_constraint": grid}, "unseen": {"rise_constraint": judged},
           "tables": record["tables"], "states": [{"tables": state["tables"]} for state in states]}
    return {"cell": CELL, "arcs": [arc]}


def test_refine_gives_a_table_the_crease_points_that_it_lacks():
    found = {}
    result = two_level_result(KIT, KIT, [], (gentle, flat))
    # every point it ran holds the target, so the grid stays and only the crease point is added
    assert all(abs(point["error"]) <= TARGET_NS for point in result["arcs"][0]["unseen"]["rise_constraint"]["points"])
    changes, capped = refine_run([result], RUN, found)
    assert capped == [] and [change[0] for change in changes] == [KEY] and changes[0][2] == (KIT, KIT)
    levels = levels_on(KIT, KIT, (gentle, flat))
    assert found[KEY]["crease_points"] == crease_points(KIT, KIT, levels) and len(found[KEY]["crease_points"]) == 1


def test_refine_reaches_a_fixed_point_once_its_crease_points_hold():
    def faint(x1, x2):
        return clipped(x1, x2, 0.6)
    crease = crease_points(KIT, KIT, levels_on(KIT, KIT, (faint, flat)))
    assert crease
    result = two_level_result(KIT, KIT, crease, (faint, flat))
    assert result["arcs"][0]["unseen"]["rise_constraint"]["passed"]
    assert refine_run([result], RUN, {}) == ([], [])


def test_a_crease_cell_that_misses_takes_crease_parts():
    # a diagonal crease over the last cell, d = 16 ps, misses 4 ps at its middle
    def steep(x1, x2):
        return 0.1 + 0.016 * (x1 - 1.0) + 0.016 * (x2 - 1.0)
    levels = levels_on(KIT, KIT, (steep, flat))
    direct = [(x1, x2, axis, max(steep(x1, x2), flat(x1, x2))) for x1, x2, axis in unseen_points(KIT, KIT)]
    judged = judge(KIT, KIT, larger(*levels), direct)
    new = refined(KIT, KIT, judged, KIT, KIT, shared=True, levels=levels)
    assert new is not None and len(new[0]) > 3 and len(new[1]) > 3
    inside = [[value for value in index if 0.5 < value < 1.5] for index in new]
    assert all(inside)


def test_a_smooth_cell_in_a_creased_interval_takes_joint_parts():
    # the levels cross in the last cell of axis 1 only; the cell beside it misses with no crease inside
    def across(x1, x2):
        return 0.1 + 0.02 * (x1 - 1.0)
    levels = levels_on(KIT, KIT, (across, flat))
    direct = [(x1, x2, axis, max(across(x1, x2), flat(x1, x2)) + (0.003 if (x1, x2) == (0.07071, 0.866) else 0.0))
              for x1, x2, axis in unseen_points(KIT, KIT)]
    judged = judge(KIT, KIT, larger(*levels), direct)
    creases = {1: {}, 2: {(0.5, 1.5): 1.0}}
    new = refined(KIT, KIT, judged, KIT, KIT, creases=creases, shared=True, levels=levels)
    assert any(0.01 < value < 0.5 for value in new[0])


# GRIDS FILE

def test_crease_points_round_trip_through_the_grids_file(tmp_path):
    found = {KEY: {"index_1": KIT, "index_2": KIT, "runs": [RUN], "crease_points": [(0.7, 1.2), (1.25, 1.25)]}}
    grids.save("tt-nominal", found, tmp_path)
    assert "\ncrease_points = [[0.7, 1.2], [1.25, 1.25]]\n" in grids.path_of("tt-nominal", tmp_path).read_text()
    assert grids.load("tt-nominal", tmp_path) == found


@pytest.mark.parametrize("points", ["[]", "[0.7, 1.2]", "[[0.7]]", "[[0.5, 1.2]]", "[[1.6, 1.2]]",
                                    "[[1.25, 1.25], [0.7, 1.2]]", '[["0.7", 1.2]]'],
                         ids=["empty", "not pairs", "one value", "on a grid line", "outside", "decreasing", "text"])
def test_garbled_crease_points_fail(tmp_path, points):
    (tmp_path / "grids").mkdir()
    path = tmp_path / "grids" / "tt-nominal.toml"
    path.write_text(f'[[table]]\ncell = "{CELL}"\narc = "SCE:setup_rising"\ntable = "rise_constraint"\n'
                    f'index_1 = [0.01, 0.5, 1.5]\nindex_2 = [0.01, 0.5, 1.5]\ncrease_points = {points}\n'
                    'runs = ["a"]\n')
    with pytest.raises(InputError, match=f"{path} table 1"):
        grids.load("tt-nominal", tmp_path)


def test_crease_points_on_an_arc_of_one_side_state_fail():
    from etalon_drift.cells import load_cell
    cell = load_cell(CELL)
    arc = cell.arc("D:setup_rising")
    found = {(CELL, "D:setup_rising", "rise_constraint"): {"index_1": KIT, "index_2": KIT, "runs": ["a"],
                                                            "crease_points": [(1.2, 1.2)]}}
    with pytest.raises(InputError, match="crease points on an arc of 1 side state"):
        grids.table_crease_points(found, cell, arc, "rise_constraint")


def test_math_of_the_clipped_cell():
    values = [round((clipped(x1, x2, 1.0) - 0.1) * 1000, 9) for x1 in (0.5, 1.5) for x2 in (0.5, 1.5)]
    assert values == [-12.0, -4.0, -4.0, 4.0] and math.isclose(sum(values), -16.0)


def test_crease_points_follow_their_grid_within_a_corner_only(kit, tmp_path):
    from etalon_drift.config import load_config
    gear, nominal = load_config("tt-gear", kit), load_config("tt-nominal", kit)
    (tmp_path / "grids").mkdir()
    grids.save("tt-nominal", {KEY: {"index_1": KIT, "index_2": KIT, "runs": [RUN], "crease_points": [(1.25, 1.25)]}},
               tmp_path)
    grids.seed(gear, nominal, tmp_path)
    assert grids.load("tt-gear", tmp_path)[KEY]["crease_points"] == [(1.25, 1.25)]
    # a grid of tt-gear's own that holds another value reads other levels, so it takes none
    own = grids.load("tt-gear", tmp_path)
    own[KEY]["index_1"] = [0.01, 0.3, 0.5, 1.5]
    grids.save("tt-gear", own, tmp_path)
    grids.seed(gear, nominal, tmp_path)
    assert "crease_points" not in grids.load("tt-gear", tmp_path)[KEY]


def test_a_saddle_cell_takes_parts():
    # differences of -6, +6, +6 and -6 ps at the corners cancel in any mean across an edge, but the
    # table of the larger level still stands 3 ps above it in the middle
    saddle = [[[0.1 - 0.006, 0.1 + 0.006], [0.1 + 0.006, 0.1 - 0.006]], [[0.1, 0.1], [0.1, 0.1]]]
    assert crease_error(CELL_1, CELL_2, saddle, [], []) == pytest.approx(0.003, rel=2e-2)
    counts = crease_parts(CELL_1, CELL_2, saddle, NO_CREASES)
    assert counts != (1, 1)
    cuts = [crease_split(*interval, None, count) for interval, count in zip((CELL_1, CELL_2), counts)]
    assert crease_error(CELL_1, CELL_2, saddle, *cuts) <= TARGET_NS


@pytest.mark.parametrize("steeper", [0, 1], ids=["lower cell steeper", "upper cell steeper"])
def test_two_crease_cells_of_one_interval_take_the_larger_ask(steeper):
    # along index_1 the difference runs from -a to +3a over 0.5 to 1.5 ns, with a of 4 and 1 ps at the
    # grid lines of the column's two cells, in either order
    node = [0.004, 0.004, 0.001] if steeper == 0 else [0.001, 0.004, 0.004]
    moving = [[0.0] * 3, [0.1 - n for n in node], [0.1 + 3 * n for n in node]]
    levels = [moving, [[0.1] * 3] * 3]
    written = larger(*levels)
    middles = [(0.866, 0.07071), (0.866, 0.866)]
    direct = [(x1, x2, axis, lookup(KIT, KIT, written, x1, x2) - (0.003 if (x1, x2) in middles else 0.0))
              for x1, x2, axis in unseen_points(KIT, KIT)]
    judged = judge(KIT, KIT, written, direct)
    asks = []
    for k, (x1, x2) in enumerate(middles):
        corners = [[[level[i][k + b] for b in (0, 1)] for i in (1, 2)] for level in levels]
        asks.append(crease_parts(CELL_1, (KIT[k], KIT[k + 1]), corners, NO_CREASES,
                                 {"index_1": x1, "index_2": x2, "error": -0.003})[0])
    assert asks[0] != asks[1]
    new = refined(KIT, KIT, judged, KIT, KIT, shared=True, levels=levels)
    assert len([value for value in new[0] if 0.5 < value < 1.5]) == max(asks) - 1


def test_crease_points_of_a_diagonal_come_in_the_grids_file_order(tmp_path):
    index = [0.01, 0.3, 0.5, 0.9, 1.5]

    def falling(x1, x2):
        return 0.1 + 0.01 * (x1 - 0.8) + 0.006 * (x2 - 0.7)
    points = crease_points(index, index, levels_on(index, index, (falling, flat)))
    assert len(points) > 2 and points == sorted(points)
    found = {KEY: {"index_1": index, "index_2": index, "runs": [RUN], "crease_points": points}}
    grids.save("tt-nominal", found, tmp_path)
    assert grids.load("tt-nominal", tmp_path) == found


def test_refine_twice_on_one_run_writes_the_same_grids_file(tmp_path):
    for attempt in range(2):
        (tmp_path / str(attempt) / "grids").mkdir(parents=True)
    def steep(x1, x2):
        return 0.1 + 0.016 * (x1 - 1.0) + 0.016 * (x2 - 1.0)
    texts = []
    for attempt in range(2):
        found = {}
        refine_run([two_level_result(KIT, KIT, [], (steep, flat))], RUN, found)
        grids.save("tt-nominal", found, tmp_path / str(attempt))
        texts.append(grids.path_of("tt-nominal", tmp_path / str(attempt)).read_bytes())
    assert texts[0] == texts[1] and b"crease_points" in texts[0]


def test_a_table_that_fails_within_its_bound_for_no_stated_reason_is_still_a_miss():
    judged = judge(KIT, KIT, [[0.1] * 3] * 3, [(x1, x2, axis, 0.1) for x1, x2, axis in unseen_points(KIT, KIT)])
    garbled = dict(judged, passed=False)
    result = {"cell": CELL, "arcs": [{"pin": "SCE", "timing_type": "setup_rising",
                                      "unseen": {"rise_constraint": garbled, "fall_constraint": judged}}]}
    assert unseen_miss(result, {"run_id": RUN}).startswith(f"unseen points: {CELL} SCE setup_rising rise_constraint")
