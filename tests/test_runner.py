import dataclasses
import os
import subprocess
import time
from pathlib import Path

import pytest

from etalon_drift import decks
from etalon_drift.cache import Cache, unit_key
from etalon_drift.cells import load_cell
from etalon_drift.config import load_config
from etalon_drift.characterize import build_units
from etalon_drift.kit import Kit
from etalon_drift.runner import THREADS_LINE, ngspice_version, run_units, spiceinit_text

from helpers import CASES, ideal_bench


def capacitor_delay_unit():
    cell = load_cell("known_capacitor", root=CASES)
    bench = ideal_bench("known_capacitor.spice")
    return cell, bench


def test_known_capacitor_charge_over_swing(kit, tmp_path):
    cell, bench = capacitor_delay_unit()
    units = [decks.capacitance_unit(bench, cell, pin, 0.1, {}) for pin in ("CLK", "D")]
    values, _, failures = run_units(units, kit, tmp_path, use_cache=False)
    assert failures == []
    # C = Q / V for a linear capacitor: 2 fF on CLK and 3 fF on D, rising and falling
    for unit, farads in zip(units, (2e-15, 3e-15)):
        for edge in ("rise_capacitance", "fall_capacitance"):
            assert values[unit.name][edge] == pytest.approx(farads, rel=0.01)


def test_planted_abort_fails_and_is_not_cached(kit, tmp_path):
    cell, bench = capacitor_delay_unit()
    unit = decks.capacitance_unit(bench, cell, "CLK", 0.1, {})
    # a deliberate test fault: the transient is interrupted half way, which ngspice survives with exit 0
    planted = unit.deck.replace("tran ", "stop when time > 1.5e-9\ntran ", 1)
    assert planted != unit.deck
    aborting = decks.Unit(name=unit.name + ".aborting", cell=unit.cell, kind=unit.kind, deck=planted,
                          options_line=unit.options_line, includes=unit.includes, meta=unit.meta)
    values, keys, failures = run_units([aborting], kit, tmp_path)
    assert aborting.name not in values
    assert len(failures) == 1
    assert "interrupted" in failures[0] or "short of" in failures[0]
    assert Cache(tmp_path / "cache").get(keys[aborting.name]) is None


def test_cache_hit_runs_nothing(kit, tmp_path, monkeypatch):
    cell, bench = capacitor_delay_unit()
    unit = decks.capacitance_unit(bench, cell, "D", 0.1, {})
    first, keys, failures = run_units([unit], kit, tmp_path)
    assert failures == []
    key = keys[unit.name]
    assert Cache(tmp_path / "cache").get(key)["values"] == first[unit.name]

    def no_ngspice(*args, **kwargs):
        raise AssertionError("a cached unit ran ngspice")

    monkeypatch.setattr("etalon_drift.runner._work", no_ngspice)
    second, _, failures = run_units([unit], kit, tmp_path)
    assert failures == [] and second == first


def test_spiceinit_is_in_the_key(kit):
    cell, bench = capacitor_delay_unit()
    unit = decks.capacitance_unit(bench, cell, "D", 0.1, {})
    spiceinit = spiceinit_text(kit)
    version = ngspice_version()
    key = unit_key(unit.deck, unit.options_line, unit.includes, version, spiceinit)
    changed = spiceinit.replace("set ngbehavior=hsa", "set ngbehavior=hs")
    assert changed != spiceinit
    assert unit_key(unit.deck, unit.options_line, unit.includes, version, changed) != key


# CONSTRAINT POINTS

def sampler_row():
    cell = load_cell("ideal_sampler", root=CASES)
    arc = next(arc for arc in cell.arcs if arc.timing_type == "setup_rising")
    table = decks.constraint_table(ideal_bench("ideal_sampler.spice"), cell, arc, [0.01], [0.01, 0.5], 0.0005, True,
                                   None, arc.states[0])
    return table, decks.table_unit(table, table.points, "row0", decks.predictions(table, table.points, {}))


def test_constraint_points_are_cached_one_by_one(kit, tmp_path, monkeypatch):
    table, unit = sampler_row()
    values, keys, failures = run_units([unit], kit, tmp_path)
    assert failures == []
    assert set(keys) == {point.name for point in table.points}
    found = values[unit.name]["points"]
    assert len(found) == 2 and found[0]["pass_fail"] != found[1]["pass_fail"]
    cache = Cache(tmp_path / "cache")
    for point, result in zip(table.points, found):
        assert cache.get(keys[point.name])["values"] == result

    # the second point alone is the first of its deck, runs the relaxed run and starts wide, and keeps its key
    alone = decks.table_unit(table, table.points[1:], "alone")
    second_block = unit.deck[unit.deck.index("* POINT 1\n"):]
    assert "let relaxed_run = 0\n" in second_block and "let start = 1\n" in second_block
    assert "let relaxed_run = 1\n" in alone.deck and "let start = 0\n" in alone.deck

    def no_ngspice(*args, **kwargs):
        raise AssertionError("a cached point ran ngspice")

    monkeypatch.setattr("etalon_drift.runner._work", no_ngspice)
    again, more_keys, failures = run_units([unit, alone], kit, tmp_path)
    assert failures == []
    assert more_keys == keys
    assert again[unit.name] == {"points": found, "cached": True}
    assert again[alone.name] == {"points": found[1:], "cached": True}


def test_a_failed_point_keeps_the_points_before_it_cached(kit, tmp_path):
    table, unit = sampler_row()
    clean, _, failures = run_units([unit], kit, tmp_path / "clean", use_cache=False)
    assert failures == []

    # a deliberate test fault: the second point stops the deck the way the template's own errors do
    planted = unit.deck.replace("* POINT 1\n", '* POINT 1\necho "error point=1 planted test fault"\nquit\n', 1)
    assert planted != unit.deck
    values, keys, failures = run_units([dataclasses.replace(unit, deck=planted)], kit, tmp_path)
    assert values == {}
    assert len(failures) == 1 and "error point=1 planted test fault" in failures[0]
    cache = Cache(tmp_path / "cache")
    first = cache.get(keys[table.points[0].name])["values"]
    assert (first["pass_fail"], first["second"]) == (clean[unit.name]["points"][0]["pass_fail"],
                                                     clean[unit.name]["points"][0]["second"])
    assert cache.get(keys[table.points[1].name]) is None

    # a unit with a point still missing runs again, the cached point with it
    values, _, failures = run_units([unit], kit, tmp_path)
    assert failures == []
    assert "cached" not in values[unit.name] and values[unit.name]["steps"] > 0
    assert cache.get(keys[table.points[1].name]) is not None


def test_a_deck_without_its_load_time_fails(kit, tmp_path):
    table, unit = sampler_row()
    # a deliberate test fault: the copy of the deck no longer prints ngspice's timing
    unprinted = unit.deck.replace("rusage all\n", "", 1)
    assert unprinted != unit.deck
    values, keys, failures = run_units([dataclasses.replace(unit, deck=unprinted)], kit, tmp_path)
    assert values == {}
    assert len(failures) == 1 and "no elapsed time before the control loop" in failures[0]
    cache = Cache(tmp_path / "cache")
    assert all(cache.get(keys[point.name]) is None for point in table.points)


def _peak_threads(folder, spiceinit, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "deck.sp").write_text(deck)
    process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.DEVNULL,
                               stderr=subprocess.STDOUT, env={"HOME": str(folder), "PATH": "/usr/bin:/bin:/usr/local/bin"})
    peak = 0
    status = Path(f"/proc/{process.pid}/status")
    while process.poll() is None:
        try:
            for line in status.read_text().splitlines():
                if line.startswith("Threads:"):
                    peak = max(peak, int(line.split()[1]))
        except (FileNotFoundError, ProcessLookupError):
            break
        time.sleep(0.02)
    assert process.wait() == 0
    return peak


def test_live_ngspice_runs_one_thread(kit, tmp_path):
    config = load_config("tt-nominal-plain", kit)
    cell = load_cell("sky130_fd_sc_hd__dfrtp_1")
    units, _, _ = build_units(kit, config, cell, tmp_path, arc_label="Q:rising_edge", point=(2, 2))
    spiceinit = spiceinit_text(kit)
    assert spiceinit.rstrip().endswith(THREADS_LINE)
    assert _peak_threads(tmp_path / "one", spiceinit, units[0].deck) == 1
    # the control: the kit's spinit alone lets ngspice 45 start more threads
    bare = kit.spinit.read_text()
    assert _peak_threads(tmp_path / "bare", bare, units[0].deck) > 1


def _run_in_process(build, pin, queue):
    cell, bench = capacitor_delay_unit()
    unit = decks.capacitance_unit(bench, cell, pin, 0.1, {})
    values, _, failures = run_units([unit], Kit(), build, jobs=1, use_cache=False)
    queue.put((pin, failures, values.get(unit.name)))


def test_two_runs_at_once_share_a_build_folder(tmp_path):
    import multiprocessing
    context = multiprocessing.get_context("spawn")
    queue = context.Queue()
    processes = [context.Process(target=_run_in_process, args=(tmp_path, pin, queue)) for pin in ("CLK", "D")]
    for process in processes:
        process.start()
    results = dict((pin, (failures, values)) for pin, failures, values in (queue.get(timeout=120) for _ in processes))
    for process in processes:
        process.join(timeout=60)
        assert process.exitcode == 0
    for pin, farads in (("CLK", 2e-15), ("D", 3e-15)):
        failures, values = results[pin]
        assert failures == []
        assert values["rise_capacitance"] == pytest.approx(farads, rel=0.01)


@pytest.mark.parametrize("log, status, kept", [
    ("LAST\n" + "\n".join(["Error: incomplete or empty netlist",
                           'or no ".plot", ".print", or ".fourier" lines in batch mode;', "no simulations run!"]),
     1, True),
    ("LAST\n", 1, False),
    ("LAST\n", 2, False),
], ids=["batch end after a stop abort", "exit 1 alone", "another exit"])
def test_exit_1_passes_only_with_the_batch_end_after_a_stop_abort(tmp_path, monkeypatch, log, status, kept):
    from etalon_drift.errors import UnitError
    from etalon_drift.runner import run_deck
    from test_parse import aborted_log
    text = log.replace("LAST\n", aborted_log(zero_step="1.25e-23"))
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    (tmp_path / "log").write_text(text)
    fake.write_text(f"#!/bin/sh\ncat {tmp_path / 'log'}\nexit {status}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    unit = decks.Unit(name="unit", cell="cell", kind="constraint", deck="* deck\n", options_line="", includes=())
    if kept:
        assert "no simulations run" not in run_deck(unit, tmp_path / "run", "")
    else:
        with pytest.raises(UnitError, match=f"ngspice exited {status}"):
            run_deck(unit, tmp_path / "run", "")
