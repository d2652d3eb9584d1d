import dataclasses
import json

import pytest

from etalon_drift import decks, grids
from etalon_drift.cells import load_cell
from etalon_drift.characterize import assemble
from etalon_drift.cli import main
from etalon_drift.errors import InputError
from etalon_drift.liberty import check_grids, unseen_miss
from etalon_drift.report import unseen_report
from etalon_drift.unseen import MAX_POINTS, axis_shares, judge, parts_for, refine_run, refined, unseen_points

from helpers import ideal_bench

KIT = [0.01, 0.5, 1.5]
RUN = {"run_id": "20261220T000000Z-test"}


def plane(x1, x2):
    """A table that bilinear lookup reproduces exactly, in ns."""
    return 0.1 + 0.02 * x1 - 0.03 * x2


PLANE = [[plane(x1, x2) for x2 in KIT] for x1 in KIT]


def direct_at(errors_ps):
    """Direct runs on the plane at the 3x3 unseen points, each off by its error in ps."""
    points = unseen_points(KIT, KIT)
    return [(x1, x2, axis, plane(x1, x2) + errors_ps.get((x1, x2), 0.0) / 1000) for x1, x2, axis in points]


# PLACEMENT

def test_points_of_a_three_by_three_grid():
    assert unseen_points(KIT, KIT) == [
        (0.01, 0.255, 2), (0.01, 1.0, 2), (1.5, 0.255, 2), (1.5, 1.0, 2),
        (0.255, 0.01, 1), (1.0, 0.01, 1), (0.255, 1.5, 1), (1.0, 1.5, 1),
        (0.07071, 0.07071, 0), (0.07071, 0.866, 0), (0.866, 0.07071, 0), (0.866, 0.866, 0)]


def test_every_grid_cell_holds_its_geometric_middle():
    index_1, index_2 = [0.01, 0.1, 0.5, 1.5], [0.01, 0.7, 1.5]
    inside = [(x1, x2) for x1, x2, axis in unseen_points(index_1, index_2) if axis == 0]
    middles = [[float(f"{(low * high) ** 0.5:.4g}") for low, high in zip(index, index[1:])]
               for index in (index_1, index_2)]
    assert inside == [(x1, x2) for x1 in middles[0] for x2 in middles[1]] and len(inside) == 6


def test_a_refined_axis_keeps_its_middle_intervals():
    found = unseen_points(KIT, [0.01, 0.5, 1.0, 1.5])
    assert [(x1, x2) for x1, x2, axis in found if axis == 2 and x1 == 0.01] == [(0.01, 0.255), (0.01, 0.75),
                                                                                  (0.01, 1.25)]


@pytest.mark.parametrize("index", [[], [0.5, 0.5, 1.5], [1.5, 0.5], [0.01, float("nan")]])
def test_garbled_index_fails(index):
    with pytest.raises(InputError):
        unseen_points(index, KIT)


# GATE

@pytest.mark.parametrize("error_ps, passed", [(1.999, True), (2.001, False), (-1.999, True), (-2.001, False)])
def test_bound_is_two_ps(error_ps, passed):
    judged = judge(KIT, KIT, PLANE, direct_at({(0.01, 1.0): error_ps}))
    assert judged["passed"] is passed
    assert judged["worst"]["error"] == pytest.approx(error_ps / 1000)


@pytest.mark.parametrize("first, second", [(1.5, -2.5), (-2.5, 1.5), (2.5, 1.5), (1.5, 2.5)])
def test_worst_is_the_largest_magnitude_in_either_order(first, second):
    judged = judge(KIT, KIT, PLANE, direct_at({(0.01, 0.255): first, (1.5, 1.0): second}))
    larger = first if abs(first) > abs(second) else second
    assert judged["worst"]["error"] == pytest.approx(larger / 1000)
    assert judged["passed"] is False


def test_a_missing_direct_run_fails_the_gate():
    direct = direct_at({})
    direct[3] = direct[3][:3] + (None,)
    judged = judge(KIT, KIT, PLANE, direct)
    assert judged["missing"] == 1 and judged["passed"] is False


def test_a_garbled_direct_value_counts_as_missing():
    direct = direct_at({})
    direct[0] = direct[0][:3] + (float("nan"),)
    assert judge(KIT, KIT, PLANE, direct)["passed"] is False


def test_no_direct_run_at_all_fails():
    with pytest.raises(InputError):
        judge(KIT, KIT, PLANE, [])


# REFINEMENT

@pytest.mark.parametrize("error_ns", [0.001499, 0.0015, 0.0015000000000000013, -0.0015000000000000013])
def test_a_table_within_the_target_gains_no_points(error_ns):
    direct = [(x1, x2, axis, plane(x1, x2) + (error_ns if (x1, x2) == (0.01, 1.0) else 0.0))
              for x1, x2, axis in unseen_points(KIT, KIT)]
    judged = judge(KIT, KIT, PLANE, direct)
    assert abs(judged["worst"]["error"]) >= 0.0014989
    assert refined(KIT, KIT, judged) is None


def test_a_miss_just_past_the_target_splits_its_interval_on_its_own_axis():
    judged = judge(KIT, KIT, PLANE, direct_at({(1.5, 1.0): 1.501}))
    assert judged["passed"] is True
    index_1, index_2 = refined(KIT, KIT, judged, KIT, KIT)
    assert index_1 == KIT and len(index_2) == 4 and 0.5 < index_2[2] < 1.5


@pytest.mark.parametrize("error_ps, parts", [(6.0, 2), (6.001, 3), (13.5, 3), (13.501, 4)])
def test_parts_grow_with_the_square_root_of_the_miss(error_ps, parts):
    assert parts_for(error_ps / 1000) == parts
    judged = judge(KIT, KIT, PLANE, direct_at({(1.5, 1.0): error_ps}))
    assert len(refined(KIT, KIT, judged, KIT, KIT)[1]) == len(KIT) + parts - 1


def test_kit_values_come_before_our_own_points():
    judged = judge(KIT, KIT, PLANE, direct_at({(1.5, 1.0): 15.0}))
    assert refined(KIT, KIT, judged, KIT, [0.01, 0.5, 0.8, 1.5]) == (KIT, [0.01, 0.5, 0.8, 1.5])


@pytest.mark.parametrize("first, second", [(6.0, 14.0), (14.0, 6.0)])
def test_each_interval_is_split_by_its_own_miss(first, second):
    judged = judge(KIT, KIT, PLANE, direct_at({(0.01, 0.255): first, (0.01, 1.0): second}))
    index_2 = refined(KIT, KIT, judged, KIT, KIT)[1]
    inside = [len([x for x in index_2 if low < x < high]) for low, high in ((0.01, 0.5), (0.5, 1.5))]
    assert inside == [parts_for(first / 1000) - 1, parts_for(second / 1000) - 1]


EVEN = [0.01, 0.75, 1.49]


@pytest.mark.parametrize("first, second", [(12.0, 3.0), (3.0, 12.0)])
def test_parts_are_shortened_toward_the_greater_bend(first, second):
    values = [[plane(x1, x2) for x2 in EVEN] for x1 in EVEN]
    misses = {(0.01, 0.38): first, (0.01, 1.12): second}
    direct = [(x1, x2, axis, plane(x1, x2) + misses.get((x1, x2), 0.0) / 1000)
              for x1, x2, axis in unseen_points(EVEN, EVEN)]
    index_2 = refined(EVEN, EVEN, judge(EVEN, EVEN, values, direct))[1]
    for (low, high), miss in (((0.01, 0.75), first), ((0.75, 1.49), second)):
        ends = [low] + [x for x in index_2 if low < x < high] + [high]
        widths = [b - a for a, b in zip(ends, ends[1:])]
        assert len(widths) == parts_for(miss / 1000)
        # every part is shorter than the one beside it on the side that bends less
        pairs = list(zip(widths, widths[1:]))
        assert all(near < far for near, far in pairs) if first > second else all(near > far for near, far in pairs)


def test_an_axis_of_one_interval_is_split_evenly():
    index = [0.01, 1.5]
    values = [[plane(x1, x2) for x2 in index] for x1 in index]
    direct = [(x1, x2, axis, plane(x1, x2) + (0.006 if (x1, axis) == (0.01, 2) else 0.0))
              for x1, x2, axis in unseen_points(index, index)]
    assert refined(index, index, judge(index, index, values, direct)) == (index, [0.01, 0.755, 1.5])


def test_a_miss_inside_a_cell_splits_both_axes_of_a_table_that_does_not_bend():
    judged = judge(KIT, KIT, PLANE, direct_at({(0.866, 0.866): 3.0}))
    assert refined(KIT, KIT, judged, KIT, KIT) == ([0.01, 0.5, 1.0, 1.5], [0.01, 0.5, 1.0, 1.5])
    assert refined(KIT, KIT, judged, KIT, KIT, shared=True) == ([0.01, 0.5, 1.0, 1.5], [0.01, 0.5, 1.0, 1.5])


FINE = [0.01, 0.5, 1.0, 1.5]
FINE_VALUES = [[plane(x1, x2) for x2 in FINE] for x1 in FINE]


def fine_judged(misses_ps, edges_ps=None):
    """The plane judged at FINE's unseen points, each off by its miss in ps; edges_ps gives a miss to every
    point off one axis in an interval, {(axis, low): ps}."""
    edges_ps = edges_ps or {}
    direct = []
    for x1, x2, axis in unseen_points(FINE, FINE):
        error = misses_ps.get((x1, x2), 0.0)
        if axis:
            x = (x1, x2)[axis - 1]
            error += next((ps for (on, low), ps in edges_ps.items()
                           if on == axis and low < x < FINE[FINE.index(low) + 1]), 0.0)
        direct.append((x1, x2, axis, plane(x1, x2) + error / 1000))
    return judge(FINE, FINE, FINE_VALUES, direct)


@pytest.mark.parametrize("bent", [1, 2], ids=["axis 1 bends", "axis 2 bends"])
def test_a_miss_inside_a_cell_splits_the_axis_whose_edges_bend(bent):
    # 1.2 ps along the bending axis and 0.2 ps along the other, both under the target on their own
    edges = {(bent, 0.5): 1.2, (3 - bent, 0.5): 0.2}
    judged = fine_judged({(0.7071, 0.7071): 2.8}, edges)
    shares = axis_shares(FINE, FINE, judged["points"], judged["worst"])
    assert shares[bent - 1] == pytest.approx(6 / 7) and shares[2 - bent] == pytest.approx(1 / 7)
    new = refined(FINE, FINE, judged, shared=True)
    added = [value for value in new[bent - 1] if value not in FINE]
    assert len(added) == 1 and 0.5 < added[0] < 1.0 and new[2 - bent] == FINE


def test_a_row_of_missing_cells_shares_one_split():
    # each cell of the first row of axis 2 misses 2.0 ps, half of it from each axis: one extra part of the
    # shared axis 2 interval brings all three to 1.25 ps, where splitting axis 1 would take three values
    edges = {(1, 0.01): 0.9, (1, 0.5): 0.9, (1, 1.0): 0.9, (2, 0.01): 0.9}
    misses = {(x1, 0.07071): 2.0 for x1 in (0.07071, 0.7071, 1.225)}
    new = refined(FINE, FINE, fine_judged(misses, edges), shared=True)
    added = [value for value in new[1] if value not in FINE]
    assert new[0] == FINE and len(added) == 1 and 0.01 < added[0] < 0.5


@pytest.mark.parametrize("edge_ps, shares", [(0.11, (1.0, 0.0)), (0.09, (0.5, 0.5))], ids=["just past", "just under"])
def test_edges_under_a_tenth_of_a_ps_share_a_miss_evenly(edge_ps, shares):
    judged = fine_judged({(0.7071, 0.7071): 3.0}, {(1, 0.5): edge_ps})
    assert axis_shares(FINE, FINE, judged["points"], judged["worst"]) == pytest.approx(shares)


@pytest.mark.parametrize("creased", [1, 2], ids=["crease on axis 1", "crease on axis 2"])
def test_a_cell_in_a_creased_interval_shares_its_miss(creased):
    # with no levels to show a crease inside the cell, its miss is shared between the axes as any other,
    # and the creased interval takes its crossing as the cut that gives it two parts
    edges = {(1, 0.5): 1.0, (2, 0.5): 1.0}
    creases = {creased: {(0.5, 1.0): 0.75}, 3 - creased: {}}
    new = refined(FINE, FINE, fine_judged({(0.7071, 0.7071): 3.0}, edges), creases=creases, shared=True)
    assert new[creased - 1] == [0.01, 0.5, 0.75, 1.0, 1.5]
    added = [value for value in new[2 - creased] if value not in FINE]
    assert len(added) == 1 and 0.5 < added[0] < 1.0


def test_a_cell_without_its_edge_points_cannot_be_shared():
    judged = fine_judged({(0.7071, 0.7071): 3.0})
    judged["points"] = [point for point in judged["points"] if (point["index_1"], point["axis"]) != (1.5, 2)]
    with pytest.raises(InputError, match="cannot be shared"):
        refined(FINE, FINE, judged, shared=True)


def test_refinement_needs_every_direct_run():
    direct = direct_at({(1.5, 1.0): 3.0})
    direct[0] = direct[0][:3] + (None,)
    with pytest.raises(InputError):
        refined(KIT, KIT, judge(KIT, KIT, PLANE, direct))


def result_with(judged, index):
    return {"cell": "sky130_fd_sc_hd__dfrtp_1", "arcs": [{
        "pin": "D", "timing_type": "setup_rising", "index_1": KIT, "index_2": KIT,
        "grids": {"rise_constraint": {"index_1": index, "index_2": KIT}},
        "tables": {"rise_constraint": [[plane(x1, x2) for x2 in KIT] for x1 in index]},
        "unseen": {"rise_constraint": judged}}]}


@pytest.mark.parametrize("error_ns, row", [(0.01, True), (0.0019, False)], ids=["misses", "holds the gate"])
def test_a_grid_at_its_cap_keeps_its_grid_and_gives_its_pending_row(error_ns, row):
    index = [0.01 + 0.1 * n for n in range(MAX_POINTS - 1)] + [1.5]
    judged = judge(index, KIT, [[plane(x1, x2) for x2 in KIT] for x1 in index], [
        (x1, x2, axis, plane(x1, x2) + (error_ns if axis == 1 else 0.0)) for x1, x2, axis in unseen_points(index, KIT)])
    found = {}
    result = result_with(judged, index)
    result["arcs"][0]["grids"]["fall_constraint"] = {"index_1": KIT, "index_2": KIT}
    result["arcs"][0]["tables"]["fall_constraint"] = PLANE
    result["arcs"][0]["unseen"]["fall_constraint"] = judge(KIT, KIT, PLANE, direct_at({}))
    changes, capped = refine_run([result], RUN["run_id"], found)
    assert changes == [] and found == {} and len(capped) == 1
    assert capped[0][2] == (unseen_miss(result, RUN) if row else None)
    if row:
        assert capped[0][2].startswith("unseen points: sky130_fd_sc_hd__dfrtp_1 D setup_rising rise_constraint")


def test_a_grid_just_under_its_cap_is_refined():
    index = [0.01 + 0.1 * n for n in range(MAX_POINTS - 2)] + [1.5]
    judged = judge(index, KIT, [[plane(x1, x2) for x2 in KIT] for x1 in index], [
        (x1, x2, axis, plane(x1, x2) + (0.002 if (axis, x2) == (1, 1.5) and x1 > 0.9 else 0.0))
        for x1, x2, axis in unseen_points(index, KIT)])
    changes, capped = refine_run([result_with(judged, index)], RUN["run_id"], {})
    assert capped == [] and len(changes[0][2][0]) == MAX_POINTS


@pytest.mark.parametrize("garble", ["none", "no points", "no error", "text index", "no direct run", "bad axis",
                                    "no grid"])
def test_a_missing_or_garbled_unseen_result_stops_refine(garble):
    judged = judge(KIT, KIT, PLANE, direct_at({(1.5, 1.0): 3.0}))
    result = result_with(judged, KIT)
    point = judged["points"][0]
    if garble == "none":
        result["arcs"][0]["unseen"]["rise_constraint"] = None
    elif garble == "no points":
        judged["points"] = []
    elif garble == "no error":
        del point["error"]
    elif garble == "text index":
        point["index_1"] = "0.01"
    elif garble == "no direct run":
        point["direct"] = None
    elif garble == "bad axis":
        point["axis"] = 3
    else:
        del result["arcs"][0]["grids"]["rise_constraint"]
    with pytest.raises(InputError):
        refine_run([result], RUN["run_id"], {})


@pytest.mark.parametrize("garble", ["missing", "not JSON", "another cell"])
def test_refine_exits_2_on_a_missing_or_garbled_result(tmp_path, capsys, garble):
    name = "sky130_fd_sc_hd__dfrtp_1"
    folder = tmp_path / "results" / "tt-nominal-plain" / RUN["run_id"]
    folder.mkdir(parents=True)
    (folder / "run.json").write_text(json.dumps({"run_id": RUN["run_id"], "partial": False, "cells": [name]}))
    (tmp_path / "results" / "tt-nominal-plain" / "latest").symlink_to(folder.name)
    if garble == "not JSON":
        (folder / f"{name}.json").write_text('{"cell": ')
    elif garble == "another cell":
        (folder / f"{name}.json").write_text(json.dumps({"cell": "sky130_fd_sc_hd__dlclkp_1", "arcs": []}))
    assert main(["--build", str(tmp_path), "refine", "--config", "tt-nominal-plain"]) == 2
    assert name in capsys.readouterr().err


def test_refine_records_the_run_that_showed_the_need():
    found = {}
    judged = judge(KIT, KIT, PLANE, direct_at({(0.866, 0.866): 3.0}))
    changes, capped = refine_run([result_with(judged, KIT)], RUN["run_id"], found)
    assert capped == [] and len(changes) == 1
    assert found == {("sky130_fd_sc_hd__dfrtp_1", "D:setup_rising", "rise_constraint"):
                     {"index_1": [0.01, 0.5, 1.0, 1.5], "index_2": [0.01, 0.5, 1.0, 1.5], "runs": [RUN["run_id"]]}}


# GRIDS FILE

def test_grids_file_round_trip(tmp_path):
    found = {("sky130_fd_sc_hd__dfrtp_1", "D:setup_rising", "rise_constraint"):
             {"index_1": [0.01, 0.255, 0.5, 1.5], "index_2": KIT, "runs": ["a", "b"]}}
    grids.save("tt-nominal-plain", found, tmp_path)
    assert grids.load("tt-nominal-plain", tmp_path) == found
    assert grids.load("nokit-config", tmp_path) == {}


@pytest.mark.parametrize("text", [
    '[[table]]\ncell = "c"\narc = "D:setup_rising"\ntable = "rise_constraint"\nindex_1 = [0.5, 0.01]\n'
    'index_2 = [0.01]\nruns = ["a"]\n',
    '[[table]]\ncell = "c"\narc = "D:setup_rising"\ntable = "cell_rise"\nindex_1 = [0.01]\n'
    'index_2 = [0.01]\nruns = ["a"]\n',
    '[[table]]\ncell = "c"\narc = "D:setup_rising"\ntable = "rise_constraint"\nindex_1 = [0.01]\n'
    'index_2 = [0.01]\nruns = []\n',
    '[[table]]\ncell = "c"\n',
    'index_1 = [0.01',
], ids=["decreasing", "not a constraint table", "no run", "keys missing", "not TOML"])
def test_garbled_grids_file_fails(tmp_path, text):
    (tmp_path / "grids").mkdir()
    (tmp_path / "grids" / "tt-nominal-plain.toml").write_text(text)
    with pytest.raises(InputError):
        grids.load("tt-nominal-plain", tmp_path)


def test_a_refined_grid_must_hold_the_kit_points():
    cell = load_cell("sky130_fd_sc_hd__dfrtp_1")
    arc = cell.arc("D:setup_rising")
    found = {(cell.name, arc.label, "rise_constraint"): {"index_1": [0.01, 1.5], "index_2": KIT, "runs": ["a"]}}
    with pytest.raises(InputError, match="lacks the kit's 0.5"):
        grids.table_grid(found, cell, arc, "rise_constraint", KIT, KIT)


def test_liberty_refuses_a_run_on_a_stale_grid():
    cell = load_cell("sky130_fd_sc_hd__dfrtp_1")
    result = result_with(None, KIT)
    result["arcs"][0]["grids"]["fall_constraint"] = {"index_1": KIT, "index_2": KIT}
    result["arcs"][0]["tables"]["fall_constraint"] = PLANE
    found = {(cell.name, "D:setup_rising", "rise_constraint"):
             {"index_1": [0.01, 0.255, 0.5, 1.5], "index_2": KIT, "runs": ["a"]}}
    with pytest.raises(InputError, match="another grid"):
        check_grids(result, RUN, found, cell, {})
    check_grids(result, RUN, {}, cell, {})


def test_liberty_refuses_a_run_on_another_delay_grid():
    cell = load_cell("sky130_fd_sc_hd__dfrtp_1")
    result = result_with(None, KIT)
    result["arcs"][0]["grids"]["fall_constraint"] = {"index_1": KIT, "index_2": KIT}
    result["arcs"][0]["tables"]["fall_constraint"] = PLANE
    thinned = ([0.01, 0.2236, 5.0], [0.0005, 0.0138, 0.347])
    seven = ([0.01, 0.0282, 0.0794, 0.2236, 0.63, 1.775, 5.0], [0.0005, 0.0016, 0.0047, 0.0138, 0.0404, 0.1184, 0.347])
    result["arcs"].insert(0, {"pin": "Q", "timing_type": "rising_edge", "index_1": thinned[0], "index_2": thinned[1]})
    check_grids(result, RUN, {}, cell, {"Q:rising_edge": thinned})
    for expected in (seven, (thinned[0], seven[1]), (seven[0], thinned[1])):
        with pytest.raises(InputError, match="another delay grid"):
            check_grids(result, RUN, {}, cell, {"Q:rising_edge": expected})
    with pytest.raises(InputError, match="no delay arc"):
        check_grids(result, RUN, {}, cell, {})


# LIBERTY GATE

def delay_holds():
    """A delay arc's one table whose unseen points hold."""
    return {"cell_rise": judge(KIT, KIT, PLANE, direct_at({}), share=0.05)}


def gated(rise, fall, delay=None):
    return {"cell": "sky130_fd_sc_hd__dfrtp_1", "arcs": [
        {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "index_1": KIT, "index_2": KIT,
         "tables": {"cell_rise": PLANE},
         "unseen": delay_holds() if delay is None else delay},
        {"pin": "D", "timing_type": "setup_rising", "unseen": {"rise_constraint": rise, "fall_constraint": fall}}]}


def test_a_cell_whose_points_hold_is_written():
    holds = judge(KIT, KIT, PLANE, direct_at({(0.01, 1.0): 1.0}))
    assert unseen_miss(gated(holds, holds), RUN) is None


@pytest.mark.parametrize("order", [0, 1])
def test_a_miss_names_the_worst_table(order):
    small = judge(KIT, KIT, PLANE, direct_at({(0.01, 1.0): 2.5}))
    large = judge(KIT, KIT, PLANE, direct_at({(1.5, 0.255): -4.25}))
    tables = (small, large) if order == 0 else (large, small)
    miss = unseen_miss(gated(*tables), RUN)
    worst_table = "fall_constraint" if order == 0 else "rise_constraint"
    assert miss.startswith(f"unseen points: sky130_fd_sc_hd__dfrtp_1 D setup_rising {worst_table} is 4.25 ps "
                           "off a direct run at 1.5 ns, 0.255 ns")


@pytest.mark.parametrize("judged", [None, {"missing": 1, "worst": None, "passed": False}])
def test_a_table_without_its_runs_stops_the_library(judged):
    holds = judge(KIT, KIT, PLANE, direct_at({}))
    with pytest.raises(InputError, match="no complete set"):
        unseen_miss(gated(holds, judged), RUN)


# SIDE STATES

@pytest.mark.parametrize("first, second", [(3.0, 1.0), (1.0, 3.0), (-5.0, -3.0), (-3.0, -5.0), (1.5, -3.0),
                                           (-3.0, 1.5)])
def test_the_direct_value_of_two_states_is_the_larger(first, second):
    cell = load_cell("sky130_fd_sc_hd__edfxtp_1")
    arc = cell.arc("DE:setup_rising")
    ports = tuple(cell.inputs) + ("VGND", "VNB", "VPB", "VPWR") + tuple(cell.outputs)
    bench = dataclasses.replace(ideal_bench("ideal_sampler.spice"), ports=ports)
    located = unseen_points(KIT, KIT)
    units, values = [], {}
    for number, extra in enumerate((first, second)):
        table = decks.constraint_table(bench, cell, arc, KIT, KIT, 0.0005, True, number, arc.states[number],
                                       unseen=[(x1, x2) for x1, x2, _ in located])
        unit = decks.table_unit(table, table.points, "all")
        units.append(unit)
        for point in unit.meta["points"]:
            value = plane(point.related_slew, point.data_slew)
            # each state runs off the plane by its own amount at the first unseen point only
            if point.row is None and (point.related_slew, point.data_slew) == located[0][:2]:
                value += extra / 1000
            values[point.name] = {"second": value * 1e-9, "pass_fail": 0.0, "relaxed_delay": 3e-10,
                                  "transients": 8, "start": "row", "settle": 1.0, "reruns": 0, "cpu_seconds": 2.0,
                                  "load_seconds": 0.1}
    assert sum(point.row is None for unit in units for point in unit.meta["points"]) == 2 * len(located)
    record = assemble(cell, units, values, {arc.label: (KIT, KIT)}, {name: "k" for name in values})["arcs"][0]
    judged = record["unseen"]["rise_constraint"]
    assert judged["points"][0]["error"] * 1000 == pytest.approx(max(first, second))
    assert judged["points"][1]["error"] * 1000 == pytest.approx(0.0, abs=1e-9)
    assert judged["passed"] is (abs(max(first, second)) <= 2.0)
    assert json.dumps(record)


def test_unseen_decks_group_points_by_related_transition():
    cell = load_cell("sky130_fd_sc_hd__dfxtp_4")
    bench = ideal_bench("ideal_sampler.spice")
    located = [(x1, x2) for x1, x2, _ in unseen_points(KIT, KIT)]
    units = decks.unseen_units(bench, cell, cell.arc("D:setup_rising"), KIT, 0.0005, True, located)
    assert [(unit.meta["related_slew"], unit.meta["data_slews"]) for unit in units] == [
        (0.01, [0.255, 1.0]), (0.07071, [0.07071, 0.866]), (0.255, [0.01, 1.5]), (0.866, [0.07071, 0.866]),
        (1.0, [0.01, 1.5]), (1.5, [0.255, 1.0])]
    assert all(unit.meta["unseen"] and unit.name.endswith(f".unseen{n}") for n, unit in enumerate(units))
    assert len({unit.name for unit in units}) == 6


# REPORT

def report_build(tmp_path, cells):
    folder = tmp_path / "results" / "tt-nominal" / "20261220T000000Z-test"
    folder.mkdir(parents=True)
    (folder / "run.json").write_text(json.dumps({"run_id": "20261220T000000Z-test", "partial": False}))
    for name, result in cells.items():
        (folder / f"{name}.json").write_text(json.dumps(result))
    (tmp_path / "results" / "tt-nominal" / "latest").symlink_to(folder.name)
    return tmp_path


def reported(judged_rise, judged_fall, cell="sky130_fd_sc_hd__dfrtp_1", settle=3.5):
    result = gated(judged_rise, judged_fall)
    result["cell"] = cell
    for arc in result["arcs"]:
        if arc["timing_type"] != "rising_edge":
            arc["grids"] = {table: {"index_1": KIT, "index_2": KIT} for table in ("rise_constraint", "fall_constraint")}
            arc["transients"] = {"rise_constraint": [[[21, 14, 15]] * 3], "fall_constraint": [[[None] * 3] * 3]}
            arc["starts"] = {"rise_constraint": [[["wide", "row", "row"]] * 3],
                             "fall_constraint": [[[None] * 3] * 3]}
            arc["unseen_transients"] = {"rise_constraint": [[[6, "table"], [9, "table"]]]}
            arc["cpu_seconds"] = {"rise_constraint": 120.0, "fall_constraint": 80.0}
            arc["load_seconds"] = {"rise_constraint": 6.0, "fall_constraint": 4.0}
            arc["settle"] = {"rise_constraint": settle, "fall_constraint": 1.25}
            arc["reruns"] = {"rise_constraint": 1, "fall_constraint": 0}
            arc["retries"] = {"rise_constraint": 0, "fall_constraint": 2}
    return result


def test_report_gives_each_verdict_and_the_transients(tmp_path):
    holds = judge(KIT, KIT, PLANE, direct_at({(0.01, 1.0): 1.0}))
    misses = judge(KIT, KIT, PLANE, direct_at({(1.5, 0.255): -4.25}))
    build = report_build(tmp_path, {"sky130_fd_sc_hd__dfrtp_1": reported(holds, holds),
                                    "sky130_fd_sc_hd__dlclkp_1": reported(holds, misses, "sky130_fd_sc_hd__dlclkp_1")})
    text = unseen_report(build, "tt-nominal", ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dlclkp_1"], "cmd")
    lines = text.splitlines()
    assert "| sky130_fd_sc_hd__dfrtp_1 | written |" in lines
    assert ("| sky130_fd_sc_hd__dlclkp_1 | left out: " + unseen_miss(reported(holds, misses, "sky130_fd_sc_hd__dlclkp_1"),
                                                                     {"run_id": "20261220T000000Z-test"}) + " |") in lines
    # the rows of 21, 14 and 15 transients are counted, the uncounted table is left out
    assert "| grid | wide bracket | 6 | 21.0 | 21 |" in lines
    assert "| grid | row | 12 | 14.5 | 15 |" in lines
    assert "| unseen | table | 4 | 7.5 | 9 |" in lines
    assert "| all | | 22 | 15.0 | 21 |" in lines
    assert "Grid points a table: 4 tables, mean 9.0, largest 9." in lines
    assert any("4 tables, mean 100 s, largest 120 s" in line for line in lines)
    # 400 s over 2 x (3 x 50 + 15) transients, 20 s of loading in 400 s
    assert any("1.212 s a transient" in line for line in lines)
    assert any("20 s, 5.0 % of the constraint decks' CPU" in line for line in lines)


@pytest.mark.parametrize("first, second, where", [(3.5, 4.25, "sky130_fd_sc_hd__dlclkp_1"),
                                                  (4.25, 3.5, "sky130_fd_sc_hd__dfrtp_1")],
                         ids=["second larger", "first larger"])
def test_report_names_the_longest_settling(tmp_path, first, second, where):
    holds = judge(KIT, KIT, PLANE, direct_at({(0.01, 1.0): 1.0}))
    build = report_build(tmp_path, {"sky130_fd_sc_hd__dfrtp_1": reported(holds, holds, settle=first),
                                    "sky130_fd_sc_hd__dlclkp_1": reported(holds, holds, "sky130_fd_sc_hd__dlclkp_1",
                                                                          settle=second)})
    text = unseen_report(build, "tt-nominal", ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dlclkp_1"], "cmd")
    line = next(line for line in text.splitlines() if line.startswith("Largest settling"))
    assert line.startswith("Largest settling past the ramps in a judged step: 4.25 relaxed delays (" + where)
    assert line.endswith("Steps rerun with the long window: 2. Transients that ngspice aborted and that ran again "
                         "1 ps later: 4.")


@pytest.mark.parametrize("cells", [{}, {"sky130_fd_sc_hd__dfrtp_1": {"cell": "sky130_fd_sc_hd__dlclkp_1", "arcs": []}}],
                         ids=["missing result", "result of another cell"])
def test_report_fails_on_a_missing_or_garbled_result(tmp_path, cells):
    build = report_build(tmp_path, cells)
    with pytest.raises(InputError):
        unseen_report(build, "tt-nominal", ["sky130_fd_sc_hd__dfrtp_1"], "cmd")


def test_report_fails_without_a_run(tmp_path):
    with pytest.raises(InputError, match="no complete run"):
        unseen_report(tmp_path, "tt-nominal", ["sky130_fd_sc_hd__dfrtp_1"], "cmd")


@pytest.mark.parametrize("larger", ["rise_constraint", "fall_constraint"])
def test_report_gives_the_mean_and_largest_grid(tmp_path, larger):
    holds = judge(KIT, KIT, PLANE, direct_at({}))
    result = reported(holds, holds)
    result["arcs"][1]["grids"][larger] = {"index_1": [0.01, 0.255, 0.5, 1.5], "index_2": KIT}
    build = report_build(tmp_path, {"sky130_fd_sc_hd__dfrtp_1": result})
    lines = unseen_report(build, "tt-nominal", ["sky130_fd_sc_hd__dfrtp_1"], "cmd").splitlines()
    assert "Grid points a table: 2 tables, mean 10.5, largest 12." in lines
