import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from etalon_drift import decks, grids
from etalon_drift.cells import load_cell
from etalon_drift.characterize import build_units
from etalon_drift.config import load_config
from etalon_drift.runner import run_units
from etalon_drift.diff import compare, read_run
from etalon_drift.extract import netlist_path

from helpers import CASES, ROOT

CELL = "sky130_fd_sc_hd__dfxtp_4"
SETUP = "D:setup_rising:fall_constraint"
KIT_MIDDLE = (0.5, 0.5)        # ns, CLK and D transitions: the middle point of the kit's 3 by 3 constraint grid
# The clock-to-Q is taken at the middle of its own 3 by 3 grid (CLK 0.1225 ns, 0.0165 pF), because the delay
# grid holds no 0.5 ns clock transition.
CLOCK_TO_Q = ("Q:rising_edge", (1, 1))
CONFIGS = ("tt-nominal", "tt-gear")


def middle_point(config):
    entry = grids.load(config)[(CELL, SETUP.rsplit(":", 1)[0], SETUP.rsplit(":", 1)[1])]
    return entry["index_1"].index(KIT_MIDDLE[0]), entry["index_2"].index(KIT_MIDDLE[1])


def run(build, config, arc, point, cached, cells="dfxtp_4.txt"):
    command = [sys.executable, "-m", "etalon_drift.cli", "--build", str(build), "run", "--config", config,
               "--cells", str(CASES / cells), "--arc", arc, "--point", f"{point[0]},{point[1]}", "-j", "1"]
    result = subprocess.run(command + ([] if cached else ["--no-cache"]), cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT / "src")}, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout.strip().rsplit(" ", 1)[-1]


def runs(build, cached):
    """Both arcs of one config at once, one process each; the configs one after the other."""
    folders = {}
    for config in CONFIGS:
        arcs = {SETUP: middle_point(config), CLOCK_TO_Q[0]: CLOCK_TO_Q[1]}
        with ThreadPoolExecutor(len(arcs)) as pool:
            found = {arc: pool.submit(run, build, config, arc, point, cached) for arc, point in arcs.items()}
        folders.update({(config, arc): future.result() for arc, future in found.items()})
    return folders


def drifts(folders, arc):
    comparison = compare(read_run(folders[("tt-nominal", arc)], "tt-nominal"),
                         read_run(folders[("tt-gear", arc)], "tt-gear"))
    assert not comparison.one_side and not comparison.no_common
    return {(point.key, point.x1, point.x2): point.drift for point in comparison.points}


def test_drift_through_the_cache_is_the_uncached_drift(tmp_path):
    source = netlist_path(ROOT / "build", CELL)
    assert source.is_file(), f"{source} is missing; run `make extract` first"
    netlist_path(tmp_path, CELL).parent.mkdir(parents=True)
    shutil.copy(source, netlist_path(tmp_path, CELL))

    cached = runs(tmp_path, cached=True)

    # a second pass reads every unit from the cache, so it writes no entry and gives the same drift
    entries = {path: path.stat().st_mtime_ns for path in (tmp_path / "cache").rglob("*.json")}
    again = runs(tmp_path, cached=True)
    assert {path: path.stat().st_mtime_ns for path in (tmp_path / "cache").rglob("*.json")} == entries
    for arc in (SETUP, CLOCK_TO_Q[0]):
        assert drifts(again, arc) == drifts(cached, arc)

    uncached = runs(tmp_path, cached=False)
    for arc in (SETUP, CLOCK_TO_Q[0]):
        through, direct = drifts(cached, arc), drifts(uncached, arc)
        assert set(through) == set(direct) and direct, f"{arc}: cached points {sorted(through)}, uncached {sorted(direct)}"
        # A cache key without the options line gives tt-gear the values tt-nominal cached, and diff reads 0
        # where these uncached runs differ.
        assert any(direct.values()), f"{arc}: the uncached runs give no drift at all, {direct}"
        differing = {f"{key[4]} at {x1:g}, {x2:g} ns": (through[(key, x1, x2)], drift)
                     for (key, x1, x2), drift in direct.items() if through[(key, x1, x2)] != drift}
        assert not differing, (f"diff's drift through the cache differs from the uncached drift on {arc} "
                               f"(ps, cached then uncached): {differing}")

    # the command itself, on the cached setup runs: its exit status is its own verdict
    verdict = compare(read_run(cached[("tt-nominal", SETUP)], "base"), read_run(cached[("tt-gear", SETUP)], "head"))
    result = subprocess.run([sys.executable, "-m", "etalon_drift.cli", "--build", str(tmp_path), "diff", "--base",
                             cached[("tt-nominal", SETUP)], "--head", cached[("tt-gear", SETUP)]],
                            cwd=ROOT, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "PYTHONPATH": str(ROOT / "src")})
    assert result.returncode == (1 if verdict.failed else 0), result.stdout + result.stderr
    assert "1 grid points compared on 1 tables" in result.stdout


def test_a_transient_that_gear_aborts_is_run_again(kit, tmp_path, monkeypatch):
    # With method=gear and a 10 ps largest step, ngspice 45 aborts the relaxed run of dlclkp_1 GATE setup fall
    # at CLK 0.5 ns and GATE 0.01 ns (timestep too small at the GATE edge); the deck runs it again 1 ps later.
    # At a 2 ps step this point ran without an abort, so the test keeps the 10 ps step that reproduces it.
    monkeypatch.setattr(decks, "STILL_STEP", decks.T_STEP)
    cell = "sky130_fd_sc_hd__dlclkp_1"
    config = load_config("tt-gear", kit)
    entry = grids.load("tt-gear")[(cell, "GATE:setup_rising", "fall_constraint")]
    point = (entry["index_1"].index(0.5), entry["index_2"].index(0.01))
    units, _, _ = build_units(kit, config, load_cell(cell), ROOT / "build",
                              arc_label="GATE:setup_rising:fall_constraint", point=point, refined=grids.load("tt-gear"))
    assert len(units) == 1 and f"let tstep = {decks.spice_number(decks.T_STEP)}" in units[0].deck
    values, _, failures = run_units(units, kit, tmp_path, use_cache=False)
    assert failures == []
    found = values[units[0].name]["points"][0]
    assert found["retries"] >= 1
    assert 0 < found["second"] * 1e9 < 0.5
