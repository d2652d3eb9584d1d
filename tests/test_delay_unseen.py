import pytest

from etalon_drift import grids
from etalon_drift.cells import load_cell
from etalon_drift.characterize import _judge_delay
from etalon_drift.errors import InputError
from etalon_drift.liberty import unseen_miss
from etalon_drift.unseen import DELAY_SHARE, delay_unseen_points, judge, refine_run

KIT_SLEWS = [0.01, 0.023, 0.0531, 0.1224, 0.2823, 0.651, 1.5]
KIT_LOADS = [0.0005, 0.00159, 0.00506, 0.0161, 0.0512, 0.163, 0.518]
SLEWS = [0.01, 0.1224, 1.5]
LOADS = [0.0005, 0.0161, 0.518]
RUN = {"run_id": "20261222T000000Z-delay"}
CELL = "sky130_fd_sc_hd__dfxtp_4"


def plane(x1, x2):
    """A delay table that bilinear lookup reproduces exactly, in ns: 0.3 ns and more."""
    return 0.3 + 0.05 * x1 + 2.0 * x2


PLANE = [[plane(x1, x2) for x2 in LOADS] for x1 in SLEWS]


def direct(errors_ps=None, shares=None):
    """Direct runs on the plane at the delay unseen points, each off by its error in ps or its share."""
    errors_ps, shares = errors_ps or {}, shares or {}
    found = []
    for x1, x2, axis in delay_unseen_points(SLEWS, LOADS, KIT_SLEWS, KIT_LOADS):
        value = plane(x1, x2)
        value += errors_ps.get((x1, x2), 0.0) / 1000 + shares.get((x1, x2), 0.0) * value
        found.append((x1, x2, axis, value))
    return found


# PLACEMENT

def test_points_of_a_thinned_grid():
    points = delay_unseen_points(SLEWS, LOADS, KIT_SLEWS, KIT_LOADS)
    slews = sorted({x1 for x1, _, _ in points})
    loads = sorted({x2 for _, x2, _ in points})
    # every kit value, and the geometric middles 0.03499 and 0.4285 ns, 0.002837 and 0.09132 pF
    assert slews == sorted(KIT_SLEWS + [0.03499, 0.4285])
    assert loads == sorted(KIT_LOADS + [0.002837, 0.09132])
    assert len(points) == 9 * 9 - 9
    assert not any(x1 in SLEWS and x2 in LOADS for x1, x2, _ in points)
    axes = {(x1, x2): axis for x1, x2, axis in points}
    assert axes[0.01, 0.00159] == 2 and axes[0.023, 0.518] == 1 and axes[0.023, 0.00159] == 0


def test_a_grid_of_every_kit_value_gets_its_middles_alone():
    points = delay_unseen_points(KIT_SLEWS, KIT_LOADS, KIT_SLEWS, KIT_LOADS)
    assert len(points) == 13 * 13 - 7 * 7
    assert sorted({x1 for x1, _, _ in points if x1 not in KIT_SLEWS}) == [
        0.01517, 0.03495, 0.08062, 0.1859, 0.4287, 0.9882]


def test_kit_values_outside_the_grid_are_not_extrapolated():
    points = delay_unseen_points([0.0531, 0.651], LOADS, KIT_SLEWS, KIT_LOADS)
    assert min(x1 for x1, _, _ in points) == 0.0531 and max(x1 for x1, _, _ in points) == 0.651


@pytest.mark.parametrize("index", [[], [0.5, 0.5], [1.5, 0.5], [0.01, float("nan")]])
def test_a_garbled_delay_index_fails(index):
    with pytest.raises(InputError):
        delay_unseen_points(index, LOADS, KIT_SLEWS, KIT_LOADS)


# THE BOUND

def test_five_percent_holds_and_just_past_it_misses():
    # at (0.023, 0.518) the plane is 1.337 ns, so 5 % is 67 ps, well above the 2 ps floor; a direct run
    # 5.20 % above the table is 4.94 % off it as a share of the run, and one 5.30 % above is 5.03 % off
    at = (0.023, 0.518)
    assert judge(SLEWS, LOADS, PLANE, direct(shares={at: 0.0520}), share=DELAY_SHARE)["passed"]
    missed = judge(SLEWS, LOADS, PLANE, direct(shares={at: 0.0530}), share=DELAY_SHARE)
    assert not missed["passed"] and (missed["worst"]["index_1"], missed["worst"]["index_2"]) == at


def test_the_two_ps_floor_holds_a_small_delay():
    # a 30 ps delay: 5 % is 1.5 ps, so 1.9 ps holds under the 2 ps floor and 2.1 ps misses
    flat = [[0.03] * 3 for _ in SLEWS]
    points = [(x1, x2, axis, 0.03) for x1, x2, axis in delay_unseen_points(SLEWS, LOADS, KIT_SLEWS, KIT_LOADS)]
    first = points[0]
    for error, holds in ((0.0019, True), (0.0021, False)):
        changed = [(*first[:3], first[3] + error)] + points[1:]
        assert judge(SLEWS, LOADS, flat, changed, share=DELAY_SHARE)["passed"] is holds


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_point_is_furthest_past_its_own_bound(order):
    # each error alone is the worst, whichever point holds it
    small, large = (0.01, 0.00159), (1.5, 0.163)
    errors = [{small: 10.0}, {large: 40.0}][order]
    found = judge(SLEWS, LOADS, PLANE, direct(errors_ps=errors), share=DELAY_SHARE)
    assert (found["worst"]["index_1"], found["worst"]["index_2"]) == (small if order == 0 else large)
    both = judge(SLEWS, LOADS, PLANE, direct(errors_ps={small: 14.0, large: 40.0}), share=DELAY_SHARE)
    # 14 ps at 0.302 ns is 0.93 of its 15.1 ps bound, 40 ps at 0.701 ns is 1.14 of its 35 ps bound
    assert (both["worst"]["index_1"], both["worst"]["index_2"]) == large and not both["passed"]


# A RUN'S ARC

def arc_record(shares=None, missing=None):
    points = direct(shares=shares)
    results = [{table: value * 1e-9 for table in ("cell_rise", "rise_transition")} for *_, value in points]
    meta = {"points": [[x1, x2] for x1, x2, _, _ in points], "kit_index": [KIT_SLEWS, KIT_LOADS]}
    if missing is not None:
        del meta["points"][missing], results[missing]
    record = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "index_1": SLEWS, "index_2": LOADS,
              "tables": {"cell_rise": PLANE, "rise_transition": PLANE}}
    record["kit_index"], record["unseen"] = _judge_delay(record, meta, results)
    return record


def test_a_delay_miss_leaves_the_cell_out_with_its_share():
    arc = arc_record(shares={(0.023, 0.518): 0.08})
    miss = unseen_miss({"cell": CELL, "arcs": [arc]}, RUN)
    assert miss.startswith(f"unseen points: {CELL} Q rising_edge cell_rise is ")
    # 8 % above the table is 7.4 % of the direct run
    assert "(7.4 %) off a direct run at 0.023 ns, 0.518 pF, past max(5 %, 2 ps)" in miss


def test_a_delay_table_that_holds_is_written():
    assert unseen_miss({"cell": CELL, "arcs": [arc_record(shares={(0.023, 0.518): 0.03})]}, RUN) is None


def test_a_missing_delay_run_stops_the_library():
    arc = arc_record(missing=5)
    assert arc["unseen"]["cell_rise"]["missing"] == 1
    with pytest.raises(InputError, match="no complete set of unseen-point runs"):
        unseen_miss({"cell": CELL, "arcs": [arc]}, RUN)


def test_a_delay_arc_without_unseen_runs_stops_the_library():
    arc = arc_record()
    del arc["unseen"]
    with pytest.raises(InputError, match="no complete set"):
        unseen_miss({"cell": CELL, "arcs": [arc]}, RUN)


# REFINEMENT

def test_a_delay_miss_adds_the_kit_values_of_its_intervals_first():
    arc = arc_record(shares={(0.023, 0.518): 0.04})
    found = {}
    changes, capped = refine_run([{"cell": CELL, "arcs": [arc]}], RUN["run_id"], found)
    key = (CELL, "Q:rising_edge", grids.DELAY_TABLE)
    assert capped == [] and [change[0] for change in changes] == [key]
    assert found[key]["index_1"] == [0.01, 0.023, 0.0531, 0.1224, 1.5]
    assert found[key]["index_2"] == LOADS and found[key]["runs"] == [RUN["run_id"]]


def test_a_delay_arc_within_three_quarters_of_its_bound_gains_nothing():
    arc = arc_record(shares={(0.023, 0.518): 0.037})
    assert refine_run([{"cell": CELL, "arcs": [arc]}], RUN["run_id"], {}) == ([], [])


def test_a_delay_arc_without_its_kit_index_stops_refine():
    arc = arc_record(shares={(0.023, 0.518): 0.04})
    del arc["kit_index"]
    with pytest.raises(InputError, match="no kit index"):
        refine_run([{"cell": CELL, "arcs": [arc]}], RUN["run_id"], {})


# THE GRIDS FILE

def test_a_delay_grid_round_trips(tmp_path):
    found = {(CELL, "Q:rising_edge", grids.DELAY_TABLE): {"index_1": SLEWS, "index_2": LOADS, "runs": ["r"]}}
    grids.save("nokit", found, root=tmp_path)
    assert grids.load("nokit", root=tmp_path) == found


@pytest.mark.parametrize("arc, table", [("Q:rising_edge", "rise_constraint"), ("D:setup_rising", "delay"),
                                        ("Q:falling_edge", "delay")])
def test_a_grid_on_the_wrong_kind_of_arc_fails(arc, table):
    with pytest.raises(InputError):
        grids.check_names({(CELL, arc, table): {}}, [load_cell(CELL)])
