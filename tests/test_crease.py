import json

import pytest

from etalon_drift import grids
from etalon_drift.characterize import larger
from etalon_drift.cli import main
from etalon_drift.errors import InputError
from etalon_drift.interpolate import lookup
from etalon_drift.unseen import MAX_POINTS, crease_cuts, judge, refine_run, unseen_points

KIT = [0.01, 0.5, 1.5]
RUN = "20261220T000000Z-test"
CELL = "sky130_fd_sc_hd__edfxtp_1"
KEY = (CELL, "DE:hold_rising", "fall_constraint")

# Made-up test planes c0 + c1 x1 + c2 x2 in ns for the two levels: one rises along index_2, the other falls.
RISING = (0.04, 0.01, 0.03)
FALLING = (0.09, 0.01, -0.04)
CROSSING = (0.09 - 0.04) / (0.03 + 0.04)    # where they meet, the same on every row: 0.714285... ns


def at(plane, x1, x2):
    return plane[0] + plane[1] * x1 + plane[2] * x2


def falling_through(x2):
    """A falling plane that meets RISING at x2 on every row."""
    return (RISING[0] + 0.07 * x2, RISING[1], RISING[2] - 0.07)


def figures(value):
    return float(f"{value:.4g}")


def levels_on(index_1, index_2, planes):
    return [[[at(plane, x1, x2) for x2 in index_2] for x1 in index_1] for plane in planes]


def judged_on(index_1, index_2, planes, extra=None):
    """The written table (the larger level) against direct runs, which give the larger plane, each point
    off by extra[(x1, x2)] ps."""
    written = larger(*levels_on(index_1, index_2, planes))
    direct = [(x1, x2, axis, max(at(plane, x1, x2) for plane in planes) + (extra or {}).get((x1, x2), 0.0) / 1000)
              for x1, x2, axis in unseen_points(index_1, index_2)]
    return judge(index_1, index_2, written, direct)


def result_on(index_2, planes, extra=None):
    """An edfxtp_1 result whose DE hold fall table is the larger of two levels; its rise table holds."""
    arc = {"pin": "DE", "timing_type": "hold_rising", "index_1": KIT, "index_2": KIT, "grids": {}, "unseen": {},
           "tables": {}, "states": [{"tables": {}}, {"tables": {}}]}
    for table, index, used, off in (("fall_constraint", index_2, planes, extra),
                                    ("rise_constraint", KIT, (RISING, RISING), None)):
        arc["grids"][table] = {"index_1": KIT, "index_2": index}
        arc["unseen"][table] = judged_on(KIT, index, used, off)
        arc["tables"][table] = larger(*levels_on(KIT, index, used))
        for state, values in zip(arc["states"], levels_on(KIT, index, used)):
            state["tables"][table] = values
    return {"cell": CELL, "arcs": [arc]}


# THE CUT

@pytest.mark.parametrize("planes", [(RISING, FALLING), (FALLING, RISING)], ids=["rising first", "falling first"])
def test_the_cut_lands_on_the_crossing(planes):
    found = {}
    result = result_on(KIT, planes)
    assert abs(result["arcs"][0]["unseen"]["fall_constraint"]["worst"]["error"]) > 0.006
    changes, capped = refine_run([result], RUN, found)
    assert capped == [] and len(changes) == 1
    # the interval is cut at the crossing alone, and the interior point's miss splits no other axis
    assert changes[0][2] == (KIT, [0.01, 0.5, figures(CROSSING), 1.5])
    assert changes[0][4] == {1: [], 2: [figures(CROSSING)]}
    assert found[KEY]["creases_2"] == [figures(CROSSING)] and "creases_1" not in found[KEY]


def test_a_point_inside_a_grid_cell_reads_the_line_through_itself():
    # the levels differ by 0.02 (2.2 - x1 - 1.5 x2), which is 0 at x2 = 0.8893 on x1 = 0.866 and at x1 = 0.901
    # on x2 = 0.866
    planes = (RISING, (RISING[0] - 0.044, RISING[1] + 0.02, RISING[2] + 0.03))
    written = larger(*levels_on(KIT, KIT, planes))
    # only the middle (0.866, 0.866) of the last grid cell misses, by 3 ps
    direct = [(x1, x2, axis, lookup(KIT, KIT, written, x1, x2) + (0.003 if (x1, x2) == (0.866, 0.866) else 0.0))
              for x1, x2, axis in unseen_points(KIT, KIT)]
    judged = judge(KIT, KIT, written, direct)
    assert crease_cuts(KIT, KIT, judged, levels_on(KIT, KIT, planes)) == {1: {(0.5, 1.5): 0.901},
                                                                         2: {(0.5, 1.5): 0.8893}}


@pytest.mark.parametrize("crossing", [0.49, 1.51], ids=["below", "above"])
def test_a_crossing_just_outside_the_interval_cuts_nothing(crossing):
    result = result_on(KIT, (RISING, falling_through(crossing)), {(0.01, 1.0): 3.0, (1.5, 1.0): 3.0})
    changes, capped = refine_run([result], RUN, {})
    assert capped == [] and len(changes) == 1
    assert changes[0][4] == {1: [], 2: []} and len(changes[0][2][1]) == 4


@pytest.mark.parametrize("crossing, cut", [(0.50002, 0.5001), (1.49997, 1.499)], ids=["low end", "high end"])
def test_a_cut_rounded_onto_an_end_moves_inside(crossing, cut):
    # crease_cuts makes no cut this near an end of a wide interval, but rounding to 4 figures can still
    # land a cut on an end of a narrow one
    from etalon_drift.unseen import _strictly_inside
    assert _strictly_inside(crossing, 0.5, 1.5, 2) == cut


# THE CAP

def test_a_table_past_its_cap_keeps_its_whole_grid():
    index_2 = [0.01, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 1.5]
    # the kit's own three values stand outside the cap
    assert len(set(index_2) - set(KIT)) == MAX_POINTS
    # a second miss of 3 ps off the crease would split 0.01 to 0.05 past the cap, so the crossing is not
    # cut either: it alone would not bring the table within the gate
    result = result_on(index_2, (RISING, FALLING), {(0.01, 0.03): 3.0})
    found = {}
    changes, capped = refine_run([result], RUN, found)
    assert [entry[0] for entry in capped] == [KEY] and capped[0][2].startswith(f"unseen points: {CELL} DE hold_rising")
    assert all(change[2] == (KIT, index_2) for change in changes if change[0] == KEY)
    assert "creases_2" not in found.get(KEY, {})


@pytest.mark.parametrize("recorded", [True, False], ids=["crease recorded", "crease dropped"])
def test_a_later_round_counts_the_cap_without_the_crease(tmp_path, recorded):
    index_2 = [0.01, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 1.5]
    found = {}
    refine_run([result_on(index_2, (RISING, FALLING))], RUN, found)
    grids.save("tt-nominal", found, tmp_path)
    found = grids.load("tt-nominal", tmp_path)
    creased = found[KEY]["index_2"]
    assert len(set(creased) - set(KIT)) == MAX_POINTS and found[KEY]["creases_2"] == [figures(CROSSING)]
    if not recorded:
        del found[KEY]["creases_2"]
    # the crossing now lies within an interval that holds; a miss of 3 ps splits 0.01 to 0.05 in two
    changes, capped = refine_run([result_on(creased, (RISING, FALLING), {(0.01, 0.03): 3.0})], RUN, found)
    if recorded:
        assert capped == [] and len(set(changes[0][2][1]) - set(KIT)) == MAX_POINTS + 1
        assert found[KEY]["creases_2"] == [figures(CROSSING)] and found[KEY]["runs"] == [RUN, RUN]
    else:
        assert changes == [] and [entry[0] for entry in capped] == [KEY]


# MISSING LEVELS

def refine_build(tmp_path, result):
    folder = tmp_path / "results" / "tt-nominal-plain" / RUN
    folder.mkdir(parents=True)
    (folder / "run.json").write_text(json.dumps({"run_id": RUN, "partial": False, "cells": [CELL]}))
    (folder / f"{CELL}.json").write_text(json.dumps(result))
    (tmp_path / "results" / "tt-nominal-plain" / "latest").symlink_to(folder.name)
    return ["--build", str(tmp_path), "refine", "--config", "tt-nominal-plain"]


def never_saved(*args, **kwargs):
    raise AssertionError("refine wrote the grids file")


@pytest.mark.parametrize("garble", ["no states", "one state", "no table", "empty entry"])
def test_a_missing_level_exits_2(tmp_path, capsys, monkeypatch, garble):
    monkeypatch.setattr(grids, "save", never_saved)
    result = result_on(KIT, (RISING, FALLING))
    arc = result["arcs"][0]
    if garble == "no states":
        del arc["states"]
    elif garble == "one state":
        del arc["states"][1]
    elif garble == "no table":
        del arc["states"][1]["tables"]["fall_constraint"]
    else:
        # row 0.01 is an edge row that misses across 0.5 to 1.5
        arc["states"][0]["tables"]["fall_constraint"][0][1] = None
    assert main(refine_build(tmp_path, result)) == 2
    error = capsys.readouterr().err
    assert all(name in error for name in (RUN, CELL, "DE hold_rising", "fall_constraint")), error


def test_refine_prints_the_crease_cut(tmp_path, capsys, monkeypatch):
    saved = []
    # the made-up run holds the kit's grid, so the config's grids file must hold none of its tables
    monkeypatch.setattr(grids, "load", lambda name, root=None: {})
    monkeypatch.setattr(grids, "save", lambda name, found: saved.append(found[KEY]))
    assert main(refine_build(tmp_path, result_on(KIT, (RISING, FALLING)))) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith(f"{CELL} DE:hold_rising")]
    assert len(lines) == 1 and lines[0].startswith(f"{CELL} DE:hold_rising fall_constraint: 9.51 ps at ")
    assert lines[0].endswith(f" ns; index_2 cuts at the crossing {figures(CROSSING):g}")
    assert saved[0]["creases_2"] == [figures(CROSSING)]


# GRIDS FILE

def test_grids_file_round_trip_with_creases(tmp_path):
    found = {KEY: {"index_1": KIT, "index_2": [0.01, 0.5, 0.7143, 1.5], "runs": ["a"], "creases_2": [0.7143]}}
    grids.save("tt-nominal", found, tmp_path)
    text = grids.path_of("tt-nominal", tmp_path).read_text()
    assert text.startswith(grids.HEADER) and "Generated by `etalon-drift refine`" in text
    assert "\ncreases_2 = [0.7143]\n" in text and "creases_1" not in text
    assert grids.load("tt-nominal", tmp_path) == found


@pytest.mark.parametrize("name", ["tt-nominal", "tt-nominal-plain"])
def test_a_committed_grids_file_saves_unchanged(tmp_path, name):
    found = grids.load(name)
    assert found
    grids.save(name, found, tmp_path)
    assert grids.path_of(name, tmp_path).read_bytes() == grids.path_of(name).read_bytes()


def test_a_grids_file_without_creases_gains_none(tmp_path):
    found = {key: {name: value for name, value in entry.items() if name not in grids.CREASES}
             for key, entry in grids.load("tt-nominal-plain").items()}
    assert found and not any(key in entry for entry in found.values() for key in grids.CREASES)
    grids.save("tt-nominal-plain", found, tmp_path)
    text = grids.path_of("tt-nominal-plain", tmp_path).read_text()
    assert "\ncreases_" not in text and "\nstart_" not in text


@pytest.mark.parametrize("creases", ["[0.7]", '"0.7143"', "[1.5, 0.7143]", "[]", "[true]"],
                         ids=["not in its index", "text", "decreasing", "empty", "not a number"])
def test_a_garbled_crease_entry_fails(tmp_path, creases):
    (tmp_path / "grids").mkdir()
    path = tmp_path / "grids" / "tt-nominal.toml"
    path.write_text(f'[[table]]\ncell = "{CELL}"\narc = "DE:hold_rising"\ntable = "fall_constraint"\n'
                    f'index_1 = [0.01, 0.5, 1.5]\nindex_2 = [0.01, 0.5, 0.7143, 1.5]\ncreases_2 = {creases}\n'
                    'runs = ["a"]\n')
    with pytest.raises(InputError, match=f"{path} table 1"):
        grids.load("tt-nominal", tmp_path)


# A CROSSING NEXT TO A GRID LINE

@pytest.mark.parametrize("crossing, cut", [(0.515, False), (0.525, True), (1.485, False), (1.475, True)],
                         ids=["low end, inside the edge", "low end, past it", "high end, inside the edge",
                              "high end, past it"])
def test_a_crossing_within_the_edge_share_of_an_end_is_not_cut(crossing, cut):
    # the interval 0.5 to 1.5 ns is 1 ns wide, so the edge share is 0.02 ns at either end
    planes = (RISING, falling_through(crossing))
    judged = judged_on(KIT, KIT, planes, {(0.01, 1.0): 3.0})
    assert bool(crease_cuts(KIT, KIT, judged, levels_on(KIT, KIT, planes))[2]) == cut


@pytest.mark.parametrize("low, high, middle", [(0.01, 0.5, 0.255), (3.749, 3.75, 3.7495), (1.0, 1.0001, 1.00005)])
def test_a_midpoint_keeps_the_figures_that_put_it_inside(low, high, middle):
    from etalon_drift.unseen import midpoint
    assert midpoint(low, high) == middle
