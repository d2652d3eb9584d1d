import json
import shutil

import pytest

from etalon_drift.cli import main
from etalon_drift.diff import (Side, Table, Tolerance, compare, histogram, parse_tolerance, read_liberty, read_run,
                               read_side, render)
from etalon_drift.errors import InputError

from helpers import CASES, ROOT

CELL = "sky130_fd_sc_hd__dfxtp_4"
SETUP_RISE = (CELL, "D", "CLK", "setup_rising", "rise_constraint")
CELL_RISE = (CELL, "Q", "CLK", "rising_edge", "cell_rise")
HOLD_FALL = (CELL, "D", "CLK", "hold_rising", "fall_constraint")


def side(label, tables):
    """A side of made-up tables {key: (kind, {(x1, x2): value in ns})}."""
    found = Side(label, label)
    for key, (kind, values) in tables.items():
        found.tables[key] = Table(kind, sorted({x1 for x1, _ in values}), sorted({x2 for _, x2 in values}), values)
    return found


def one(kind, key, base, head, tolerance=Tolerance()):
    comparison = compare(side("base", {key: (kind, {(0.5, 0.5): base})}),
                         side("head", {key: (kind, {(0.5, 0.5): head})}), tolerance)
    [point] = comparison.points
    return point


# HAND CALCULATION

def test_one_drift_by_hand_from_two_result_files(capsys, tmp_path):
    # D setup rise at CLK 0.5 ns, D 0.5 ns: 0.0712 ns in the base, 0.0735 ns in the head, so
    # 73.5 - 71.2 = +2.3 ps, which is 2.3 / 71.2 = +3.2303 % and past the 2 ps of a setup
    comparison = compare(read_run(CASES / "diff_base", "base"), read_run(CASES / "diff_head", "head"))
    point = next(p for p in comparison.points if p.key == SETUP_RISE and (p.x1, p.x2) == (0.5, 0.5))
    assert point.drift == pytest.approx(2.3, abs=1e-9)
    assert point.percent == pytest.approx(3.230337, abs=1e-6)
    assert [p.key for p in comparison.past] == [SETUP_RISE]
    # the other changed points: the clock-to-Q by +1 ps at 0.01 ns, 0.0005 pF, and the setup by -0.5 ps
    moved = {(p.key[4], p.x1, p.x2): p.drift for p in comparison.points if p.drift}
    assert moved == {("cell_rise", 0.01, 0.0005): pytest.approx(1.0), ("rise_constraint", 0.5, 0.01): pytest.approx(-0.5),
                     ("rise_constraint", 0.5, 0.5): pytest.approx(2.3)}

    status = main(["--build", str(tmp_path), "diff", "--base", str(CASES / "diff_base"),
                   "--head", str(CASES / "diff_head")])
    out = capsys.readouterr().out
    assert status == 1
    assert "| sky130_fd_sc_hd__dfxtp_4 D setup_rising from CLK rise_constraint | 1 of 4 | 0.5 ns, 0.5 ns | 0.0712 | " \
           "0.0735 | +2.300 | +3.23 % | 2.000 |" in out
    assert (tmp_path / "reports" / "drift-tt-nominal-20261221T000000Z-head-vs-tt-nominal-20261221T000000Z-base.png").is_file()


def test_a_run_and_its_library_read_alike(capsys, tmp_path):
    run, library = read_run(CASES / "diff_head", "run"), read_liberty(CASES / "diff_head.lib")
    assert {key: table.values for key, table in run.tables.items()} == \
        {key: table.values for key, table in library.tables.items()}
    assert main(["--build", str(tmp_path), "diff", "--base", str(CASES / "diff_head"),
                 "--head", str(CASES / "diff_head.lib")]) == 0
    assert "and 0 points on 0 tables past tolerance" in capsys.readouterr().out


def test_committed_library_against_itself_reads_zero(tmp_path):
    comparison = compare(read_side(ROOT / "lib" / "tt-nominal", tmp_path), read_side(ROOT / "lib" / "tt-nominal", tmp_path))
    assert comparison.points and all(point.drift == 0 for point in comparison.points)
    assert not comparison.failed


# TOLERANCE

@pytest.mark.parametrize("kind,key,base,head,past", [
    # a delay of 100 ps: 5 % is 5 ps, above the 2 ps floor
    ("delay", CELL_RISE, 0.1, 0.10501, True),
    ("delay", CELL_RISE, 0.1, 0.10499, False),
    ("delay", CELL_RISE, 0.1, 0.09499, True),
    ("delay", CELL_RISE, 0.1, 0.09501, False),
    # a slew of 20 ps: 5 % is 1 ps, so the 2 ps floor holds
    ("slew", CELL_RISE[:4] + ("rise_transition",), 0.02, 0.02201, True),
    ("slew", CELL_RISE[:4] + ("rise_transition",), 0.02, 0.02199, False),
    # a setup of 300 ps: 2 ps whatever its size
    ("setup", SETUP_RISE, 0.3, 0.30201, True),
    ("setup", SETUP_RISE, 0.3, 0.30199, False),
    ("hold", HOLD_FALL, -0.1, -0.10201, True),
    ("hold", HOLD_FALL, -0.1, -0.10199, False),
    # exactly at the bound passes, where the float sums of 5 % and of the drift would differ in the last bit
    ("delay", CELL_RISE, 0.04448, 0.046704, False),
    ("setup", SETUP_RISE, 0.3, 0.302, False),
], ids=["delay 5% over", "delay 5% inside", "delay 5% under", "delay 5% inside below", "slew 2ps over",
        "slew 2ps inside", "setup 2ps over", "setup 2ps inside", "hold 2ps under", "hold 2ps inside",
        "delay at 5%", "setup at 2ps"])
def test_tolerance_edges(kind, key, base, head, past):
    assert one(kind, key, base, head).past is past


def test_sign_in_both_orders():
    larger_head = one("setup", SETUP_RISE, 0.05, 0.08)
    larger_base = one("setup", SETUP_RISE, 0.08, 0.05)
    assert (larger_head.drift, larger_base.drift) == (pytest.approx(30.0), pytest.approx(-30.0))
    assert larger_head.percent == pytest.approx(60.0) and larger_base.percent == pytest.approx(-37.5)
    # a negative base (a hold) keeps the sign of head minus base, with % of its size
    assert one("hold", HOLD_FALL, -0.1, -0.09).percent == pytest.approx(10.0)
    assert one("hold", HOLD_FALL, 0.0, 0.001).percent is None


@pytest.mark.parametrize("order", ["larger first", "larger second"])
def test_worst_point_and_largest_drift_in_both_orders(order):
    values = [(0.01, 0.05, 0.04), (0.5, 0.05, 0.059)]     # (x1, base, head): -10 ps and +9 ps
    if order == "larger second":
        values = [(0.01, 0.05, 0.059), (0.5, 0.05, 0.04)]
    base = side("base", {SETUP_RISE: ("setup", {(x1, 0.5): b for x1, b, _ in values})})
    head = side("head", {SETUP_RISE: ("setup", {(x1, 0.5): h for x1, _, h in values})})
    text = render(compare(base, head))
    worst_x1 = values[0][0] if order == "larger first" else values[1][0]
    assert f"| 2 of 2 | {worst_x1:g} ns, 0.5 ns | 0.05 | 0.04 | -10.000 | -20.00 % |" in text
    assert f"| -10.000 (-20.00 %) | D setup_rising rise_constraint at {worst_x1:g} ns, 0.5 ns |" in text


def test_tighter_tolerance_is_taken_and_looser_refused():
    assert parse_tolerance("1ps") == Tolerance(5.0, 1.0)
    assert parse_tolerance("3%,0.5ps") == Tolerance(3.0, 0.5)
    assert one("setup", SETUP_RISE, 0.3, 0.3015, parse_tolerance("1ps")).past
    assert not one("setup", SETUP_RISE, 0.3, 0.3015).past
    for text in ("2.01ps", "5.1%", "6%,1ps", "1ps,1ps", "1 ns", "", "x%"):
        with pytest.raises(InputError):
            parse_tolerance(text)


def test_looser_tolerance_exits_2(tmp_path):
    assert main(["--build", str(tmp_path), "diff", "--base", str(CASES / "diff_base"), "--head",
                 str(CASES / "diff_head"), "--tolerance", "3ps"]) == 2


# ONE SIDE ONLY

def test_a_table_on_one_side_fails_and_is_listed(capsys, tmp_path):
    head = tmp_path / "head"
    shutil.copytree(CASES / "diff_head", head)
    path = head / f"{CELL}.json"
    result = json.loads(path.read_text())
    del result["arcs"][1]["tables"]["fall_constraint"]
    path.write_text(json.dumps(result))
    assert main(["--build", str(tmp_path), "diff", "--base", str(CASES / "diff_head"), "--head", str(head)]) == 1
    assert "- sky130_fd_sc_hd__dfxtp_4 D setup_rising from CLK fall_constraint: in the base only" in \
        capsys.readouterr().out


def test_points_on_one_side_are_counted_not_compared():
    base = side("base", {SETUP_RISE: ("setup", {(0.01, 0.5): 0.05, (0.5, 0.5): 0.06})})
    head = side("head", {SETUP_RISE: ("setup", {(0.01, 0.5): 0.05, (0.25, 0.5): 0.07, (0.5, 0.5): 0.06})})
    comparison = compare(base, head)
    assert len(comparison.points) == 2 and comparison.unmatched == {SETUP_RISE: (0, 1)} and not comparison.failed
    assert "| sky130_fd_sc_hd__dfxtp_4 D setup_rising from CLK rise_constraint | 2 | 0 | 1 |" in render(comparison)
    disjoint = compare(base, side("head", {SETUP_RISE: ("setup", {(0.25, 0.5): 0.07})}))
    assert disjoint.no_common == [SETUP_RISE] and disjoint.failed


# UNUSABLE INPUT

def garble(folder, text):
    (folder / f"{CELL}.json").write_text(text)


@pytest.mark.parametrize("damage", ["garbled json", "missing result", "empty entry", "short row", "no run record",
                                    "binary result"])
def test_unusable_run_exits_2(tmp_path, damage):
    head = tmp_path / "head"
    shutil.copytree(CASES / "diff_head", head)
    if damage == "binary result":
        (head / f"{CELL}.json").write_bytes(bytes(range(256)))
    elif damage == "garbled json":
        garble(head, '{"cell": "sky130_fd_sc_hd__dfxtp_4", "arcs": [')
    elif damage == "missing result":
        (head / f"{CELL}.json").unlink()
    elif damage == "no run record":
        (head / "run.json").unlink()
    else:
        result = json.loads((head / f"{CELL}.json").read_text())
        row = result["arcs"][0]["tables"]["cell_rise"][0]
        if damage == "empty entry":
            row[0] = None
        else:
            row.pop()
        garble(head, json.dumps(result))
    assert main(["--build", str(tmp_path), "diff", "--base", str(CASES / "diff_base"), "--head", str(head)]) == 2


@pytest.mark.parametrize("damage", ["truncated", "not ours", "missing", "short values"])
def test_unusable_liberty_exits_2(tmp_path, damage):
    text = (CASES / "diff_head.lib").read_text()
    path = tmp_path / "head.lib"
    if damage == "truncated":
        path.write_text(text[: len(text) // 2])
    elif damage == "not ours":
        path = CASES / "header_garbled.lib"
    elif damage == "short values":
        path.write_text(text.replace('"0.301, 0.4"', '"0.301"'))
    assert main(["--build", str(tmp_path), "diff", "--base", str(CASES / "diff_head"), "--head", str(path)]) == 2


def test_config_without_a_run_exits_2(tmp_path):
    assert main(["--build", str(tmp_path), "diff", "--base", "tt-gear", "--head", str(CASES / "diff_head")]) == 2
    assert main(["--build", str(tmp_path), "diff", "--base", "nokit", "--head", str(CASES / "diff_head")]) == 2


# HISTOGRAM

def test_histogram_bins_hold_every_drift():
    rows = histogram([-3.0, -1.0, 0.0, 0.5, 7.0], bins=5)
    # bins of 2 ps from -3 ps: [-3, -1), [-1, 1), [1, 3), [3, 5), [5, 7]
    assert [count for _, _, count in rows] == [1, 3, 0, 0, 1]
    assert rows[0][0] == -3.0 and rows[-1][1] == 7.0
    assert histogram([0.0, 0.0]) == [(0.0, 0.0, 2)]


def test_merged_library_and_a_folder_of_libraries_read_as_their_cells(tmp_path):
    from etalon_drift.merge import merge
    folder = tmp_path / "lib"
    folder.mkdir()
    shutil.copy(CASES / "diff_head.lib", folder / f"{CELL}.lib")
    merged = merge(folder, folder / "etalon_diff_head.lib")
    one = read_liberty(CASES / "diff_head.lib")
    for found in (read_side(merged, tmp_path), read_side(folder, tmp_path)):
        assert {key: table.values for key, table in found.tables.items()} == \
            {key: table.values for key, table in one.tables.items()}


def test_a_partial_run_is_compared_on_what_it_selected(capsys, tmp_path):
    head = tmp_path / "head"
    shutil.copytree(CASES / "diff_head", head)
    run = json.loads((head / "run.json").read_text())
    run.update(partial=True, arc="D:setup_rising:rise_constraint", point=[1, 1])
    (head / "run.json").write_text(json.dumps(run))
    result = json.loads((head / f"{CELL}.json").read_text())
    setup = result["arcs"][1]
    result["arcs"] = [setup]
    setup["tables"] = {"rise_constraint": [[None, None], [None, 0.0735]]}
    (head / f"{CELL}.json").write_text(json.dumps(result))
    comparison = compare(read_liberty(CASES / "diff_head.lib"), read_run(head, "head"))
    assert [(p.key, p.drift) for p in comparison.points] == [(SETUP_RISE, 0.0)]
    assert comparison.unselected == 3 and not comparison.failed and not comparison.unmatched
    assert main(["--build", str(tmp_path), "diff", "--base", str(CASES / "diff_head.lib"), "--head", str(head)]) == 0
    assert "3 tables were not selected by the partial run" in capsys.readouterr().out


@pytest.mark.parametrize("timing_type,kind", [("recovery_rising", "recovery"), ("removal_falling", "removal"),
                                              ("setup_falling", "setup"), ("hold_falling", "hold")])
def test_every_constraint_type_has_its_bound(tmp_path, timing_type, kind):
    path = tmp_path / "head.lib"
    path.write_text((CASES / "diff_head.lib").read_text().replace("timing_type : setup_rising;",
                                                                  f"timing_type : {timing_type};"))
    found = read_liberty(path)
    assert found.tables[(CELL, "D", "CLK", timing_type, "rise_constraint")].kind == kind


def test_a_timing_type_without_a_tolerance_exits_2(tmp_path):
    path = tmp_path / "head.lib"
    path.write_text((CASES / "diff_head.lib").read_text().replace("timing_type : setup_rising;",
                                                                  "timing_type : min_pulse_width;"))
    assert main(["--build", str(tmp_path), "diff", "--base", str(path), "--head", str(path)]) == 2


def test_unreadable_folder_or_build_exits_2(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    shutil.copy(CASES / "diff_head.lib", folder / "a.lib")
    (folder / "b.lib").write_bytes(bytes(range(256)))
    assert main(["--build", str(tmp_path), "diff", "--base", str(folder), "--head", str(CASES / "diff_head")]) == 2
    build = tmp_path / "file"
    build.write_text("not a folder\n")
    assert main(["--build", str(build), "diff", "--base", str(CASES / "diff_head"),
                 "--head", str(CASES / "diff_head")]) == 2


def test_nothing_compared_fails(capsys, tmp_path):
    # two partial runs of different tables: each lacks the other's, so no point is in both
    base, head = side("base", {SETUP_RISE: ("setup", {(0.5, 0.5): 0.07})}), side("head", {HOLD_FALL: ("hold", {(0.5, 0.5): -0.1})})
    base.partial = head.partial = True
    comparison = compare(base, head)
    assert comparison.points == [] and comparison.unselected == 2 and comparison.failed
    assert "No grid point was compared" in render(comparison)


@pytest.mark.parametrize("damage", ["no cells", "no grid", "garbled latest"])
def test_a_run_without_tables_or_grid_exits_2(tmp_path, damage):
    head = tmp_path / "head"
    shutil.copytree(CASES / "diff_head", head)
    if damage == "no cells":
        run = json.loads((head / "run.json").read_text())
        run["cells"] = []
        (head / "run.json").write_text(json.dumps(run))
    elif damage == "no grid":
        result = json.loads((head / f"{CELL}.json").read_text())
        del result["arcs"][0]["index_1"]
        (head / f"{CELL}.json").write_text(json.dumps(result))
    else:
        results = tmp_path / "build" / "results" / "tt-gear"
        (results / "run1").mkdir(parents=True)
        (results / "run1" / "run.json").write_text('{"run_id": ')
        (results / "latest").symlink_to("run1")
        head = "tt-gear"
    assert main(["--build", str(tmp_path / "build"), "diff", "--base", str(CASES / "diff_base"),
                 "--head", str(head)]) == 2


def test_histogram_does_not_depend_on_order():
    drifts = [-3.0, -1.0, 0.0, 0.5, 7.0]
    assert histogram(drifts, bins=5) == histogram(list(reversed(drifts)), bins=5)
