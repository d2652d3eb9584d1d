import json
import shutil

import pytest

from etalon_drift import kit_lef, kit_liberty, liberty
from etalon_drift.cells import CONSTRAINT_TYPES, load_cell
from etalon_drift.characterize import arc_grid
from etalon_drift.cli import main
from etalon_drift.config import load_config, reference_liberty
from etalon_drift.kit import Kit

from helpers import CASES, ROOT

DFRTP = "sky130_fd_sc_hd__dfrtp_1"
CONFIG = "tt-nominal-plain"
CORNER = "tt_025C_1v80"
RUN_ID = "20261221T000000Z-gate"


class Setup:
    """A project root with the cells and a pending list, and one made-up complete run of dfrtp_1."""

    def __init__(self, folder, passed=True):
        self.root = folder / "project"
        self.build = folder / "build"
        self.out = folder / "out"
        shutil.copytree(ROOT / "cells", self.root / "cells")
        (self.root / "signoff").mkdir()
        self.pending("")
        self.run_id = RUN_ID
        self.result = json.loads((CASES / "result_dfrtp_1.json").read_text())
        lib = reference_liberty(Kit(), load_config(CONFIG, Kit()))
        cell = load_cell(DFRTP)
        for arc in self.result["arcs"]:
            if arc["timing_type"] not in CONSTRAINT_TYPES:
                # the case's delay index is made up; staging wants the config's own
                arc["index_1"], arc["index_2"] = arc_grid(lib, cell, cell.arc(f"{arc['pin']}:{arc['timing_type']}"))
                arc["unseen"] = {table: {"passed": True, "bound": 0.002, "share": 0.05, "missing": 0,
                                         "worst": {"error": 0.0005, "allowed": 0.002, "index_1": 0.3,
                                                   "index_2": 0.01}}
                                 for table in arc["tables"]}
            if arc["timing_type"] in CONSTRAINT_TYPES:
                error = 0.0005 if passed else 0.0031
                arc["unseen"] = {table: {"passed": passed, "bound": 0.002, "missing": [],
                                         "worst": {"error": error, "index_1": 0.3, "index_2": 0.3}}
                                 for table in ("rise_constraint", "fall_constraint")}
        self.make_run()

    def make_run(self):
        folder = self.build / "results" / CONFIG / self.run_id
        folder.mkdir(parents=True)
        run = {"run_id": self.run_id, "config": CONFIG, "cells": [DFRTP], "partial": False}
        (folder / "run.json").write_text(json.dumps(run))
        (folder / f"{DFRTP}.json").write_text(json.dumps(self.result))
        latest = folder.parent / "latest"
        latest.unlink(missing_ok=True)
        latest.symlink_to(self.run_id)
        return run

    def pending(self, text):
        (self.root / "signoff" / "pending").write_text(text)

    def liberty(self, *arguments):
        return main(["--build", str(self.build), "liberty", "--config", CONFIG, *arguments])

    def verdict(self, status="pass", run_id=None, median=20.145, libraries=None):
        staged = sorted((self.build / "stage" / CONFIG).glob("*.lib"))
        verdict = {"corner": CORNER, "config": CONFIG, "netlist": "plain", "run_id": run_id or self.run_id,
                   "status": status, "median_pct": median, "text": f"{median:.3f} % (at most 25)",
                   "libraries": libraries if libraries is not None
                   else {path.name: liberty.digest(path) for path in staged}}
        path = liberty.verdict_path(self.build, CORNER, CONFIG)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(verdict))


@pytest.fixture
def setup(tmp_path, monkeypatch):
    found = Setup(tmp_path)
    monkeypatch.setattr(liberty, "ROOT", found.root)
    return found


def expected_text(kit, setup):
    config = load_config(CONFIG, kit)
    width, height = kit_lef.cell_size(kit.lef_file, DFRTP)
    header = kit_liberty.header(reference_liberty(kit, config))
    run = {"run_id": RUN_ID, "config": CONFIG, "cells": [DFRTP], "partial": False}
    return liberty.cell_library(setup.result, run, header, config, load_cell(DFRTP), width * height)


def test_stage_alone_writes_the_stage_and_clears_other_files(setup, kit):
    stage = setup.build / "stage" / CONFIG
    stage.mkdir(parents=True)
    (stage / "sky130_fd_sc_hd__dfxtp_4.lib").write_text("/* from another run */\n")
    assert setup.liberty() == 0
    assert sorted(path.name for path in stage.iterdir()) == [f"{DFRTP}.lib"]
    assert (stage / f"{DFRTP}.lib").read_text() == expected_text(kit, setup)
    assert not setup.out.exists()


def test_a_passing_verdict_writes_the_same_bytes_as_the_writer(setup, kit):
    assert setup.liberty() == 0
    setup.verdict("pass")
    assert setup.liberty("-o", str(setup.out)) == 0
    assert (setup.out / CONFIG / f"{DFRTP}.lib").read_bytes() == expected_text(kit, setup).encode()


def test_no_verdict_refuses_and_writes_nothing(setup, capsys):
    assert setup.liberty("-o", str(setup.out)) == 2
    assert "has no kit check at tt_025C_1v80" in capsys.readouterr().err
    assert not (setup.out / CONFIG).exists()


@pytest.mark.parametrize("change", [
    {"run_id": "20261220T000000Z-older"},
    {"libraries": {f"{DFRTP}.lib": "0" * 64}},
    {"libraries": {}},
], ids=["verdict of another run", "verdict of other bytes", "verdict of no library"])
def test_a_verdict_of_something_else_refuses(setup, change, capsys):
    assert setup.liberty() == 0
    setup.verdict("pass", **change)
    assert setup.liberty("-o", str(setup.out)) == 2
    assert not (setup.out / CONFIG).exists()


def test_a_garbled_verdict_refuses(setup):
    assert setup.liberty() == 0
    path = liberty.verdict_path(setup.build, CORNER, CONFIG)
    path.parent.mkdir(parents=True)
    path.write_text('{"status": "pass"')
    assert setup.liberty("-o", str(setup.out)) == 2


def test_a_missed_verdict_writes_nothing_of_the_corner_and_prints_its_median(setup, capsys):
    stale = setup.out / CONFIG / f"{DFRTP}.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("/* an earlier library */\n")
    assert setup.liberty() == 0
    setup.verdict("miss", median=30.756)
    assert setup.liberty("-o", str(setup.out)) == 1
    captured = capsys.readouterr()
    assert f"left out the corner {CORNER} of {CONFIG}" in captured.out and "30.756 %" in captured.out
    assert "not in signoff/pending: the corner tt_025C_1v80" in captured.err
    assert not (setup.out / CONFIG).exists()


def test_a_missed_corner_that_pending_lists_exits_0(setup):
    setup.pending(f"seq-plain:liberty:{CORNER}/present  left out: a kit median of 30.756 %\n")
    assert setup.liberty() == 0
    setup.verdict("miss", median=30.756)
    assert setup.liberty("-o", str(setup.out)) == 0
    assert not (setup.out / CONFIG / f"{DFRTP}.lib").exists()


@pytest.mark.parametrize("listed", [False, True])
def test_a_cell_left_out_by_its_unseen_points_needs_no_verdict(tmp_path, monkeypatch, listed, capsys):
    setup = Setup(tmp_path, passed=False)
    monkeypatch.setattr(liberty, "ROOT", setup.root)
    if listed:
        setup.pending(f"seq-plain:liberty:{DFRTP}/{CORNER}/present  left out: unseen points\n")
    stale = setup.out / CONFIG / f"{DFRTP}.lib"
    stale.parent.mkdir(parents=True)
    stale.write_text("/* an earlier library */\n")
    assert setup.liberty("-o", str(setup.out)) == (0 if listed else 1)
    assert f"left out {DFRTP} at {CONFIG}: unseen points" in capsys.readouterr().out
    assert not stale.exists()
    assert list((setup.build / "stage" / CONFIG).glob("*.lib")) == []


@pytest.mark.parametrize("corner_row, expected", [(True, []), (False, [f"the corner {CORNER}"])])
def test_a_missed_corner_row_stands_for_its_cells(tmp_path, monkeypatch, kit, corner_row, expected):
    setup = Setup(tmp_path)
    monkeypatch.setattr(liberty, "ROOT", setup.root)
    setup.pending(f"seq-plain:liberty:{CORNER}/present  left out, and {DFRTP} by its unseen points\n"
                  if corner_row else "")
    plain = load_config(CONFIG, kit)
    assert liberty.unlisted(kit, plain, [(DFRTP, "unseen points")], {"status": "miss"}) == expected
    assert liberty.unlisted(kit, plain, [(DFRTP, "unseen points")], None) == [f"{DFRTP} at {CORNER}"]


def test_a_drift_config_has_no_pending_rows(tmp_path, monkeypatch, kit):
    # the rows of signoff/pending name the configs of record; a drift config's miss always exits 1
    setup = Setup(tmp_path)
    monkeypatch.setattr(liberty, "ROOT", setup.root)
    setup.pending(f"seq-extracted:liberty:{CORNER}/present  left out\n")
    gear = load_config("tt-gear", kit)
    assert liberty.unlisted(kit, gear, [], {"status": "miss"}) == [f"the corner {CORNER}"]
    plain = load_config(CONFIG, kit)
    setup.pending(f"seq-plain:liberty:{CORNER}/present  left out\n")
    assert liberty.unlisted(kit, plain, [], {"status": "miss"}) == []


def test_a_pass_keeps_cells_of_other_runs_and_drops_a_merged_library(setup):
    folder = setup.out / CONFIG
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd__dfxtp_4.lib").write_text("/* a cell of an earlier run */\n")
    (folder / f"etalon_{CONFIG}.lib").write_text("/* a merged library of the former layout */\n")
    assert setup.liberty() == 0
    setup.verdict("pass")
    assert setup.liberty("-o", str(setup.out)) == 0
    assert sorted(path.name for path in folder.iterdir()) == [f"{DFRTP}.lib", "sky130_fd_sc_hd__dfxtp_4.lib"]


def test_a_miss_leaves_no_library_of_the_corner(setup):
    folder = setup.out / CONFIG
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd__dlclkp_1.lib").write_text("/* a cell of an earlier run */\n")
    setup.pending(f"seq-plain:liberty:{CORNER}/present  left out\n")
    assert setup.liberty() == 0
    setup.verdict("miss", median=30.756)
    assert setup.liberty("-o", str(setup.out)) == 0
    assert not folder.exists()


@pytest.mark.parametrize("row, exit", [
    (f"seq-plain:liberty:*/{CORNER}/present", 0),
    (f"seq-*:liberty:{DFRTP}/{CORNER}/present", 0),
    (f"seq-plain:liberty:{DFRTP}/ss_100C_1v60/present", 1),
    (f"seq-extracted:liberty:{DFRTP}/{CORNER}/present", 1),
], ids=["any cell", "any kind", "another corner", "the other kind"])
def test_pending_rows_with_a_wildcard(tmp_path, monkeypatch, row, exit):
    setup = Setup(tmp_path, passed=False)
    monkeypatch.setattr(liberty, "ROOT", setup.root)
    setup.pending(f"{row}  left out\n")
    assert setup.liberty("-o", str(setup.out)) == exit


def test_an_output_that_is_a_file_exits_2(setup, tmp_path):
    assert setup.liberty() == 0
    setup.verdict("pass")
    afile = tmp_path / "afile"
    afile.write_text("")
    assert setup.liberty("-o", str(afile)) == 2


def test_a_stage_entry_that_is_a_folder_exits_2(setup):
    (setup.build / "stage" / CONFIG / "odd.lib").mkdir(parents=True)
    assert setup.liberty() == 2


def test_a_run_on_another_delay_grid_is_not_staged(tmp_path, monkeypatch, capsys):
    setup = Setup(tmp_path)
    monkeypatch.setattr(liberty, "ROOT", setup.root)
    arc = next(arc for arc in setup.result["arcs"] if arc["timing_type"] == "rising_edge")
    arc["index_1"] = arc["index_1"][:2] + [arc["index_1"][-1] * 2, *arc["index_1"][3:]]
    setup.run_id = "20261221T000001Z-gate"
    setup.make_run()
    assert setup.liberty() == 2
    assert "another delay grid" in capsys.readouterr().err
    assert not (setup.build / "stage" / CONFIG / f"{DFRTP}.lib").exists()
