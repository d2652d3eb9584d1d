"""Committed constraint values at two grid points against direct runs that the fault of each would move.

A still arc's glitch is read at the transient's time points, so the committed value must agree with a
run at a 1 ps largest step. A flip-flop's side pins must reach their levels without writing the
opposite level into the open master, so the committed value must agree with a deck whose stimulus
keeps the stored level through every move.
"""
import re

import pytest

from etalon_drift import decks, grids
from etalon_drift.cells import load_cell
from etalon_drift.characterize import build_units
from etalon_drift.config import load_config
from etalon_drift.diff import figures, read_liberty
from etalon_drift.runner import run_units

from helpers import ROOT, left_out_row

PS = 1e-12
# the room between the 1.5 ps refine target and the 2 ps gate, which holds a written value's own error
PRECISION_PS = 0.5
CONVERGED_STEP = 1 * PS
PWL = re.compile(r"^V(\w+) \w+ 0 pwl\(([^)]*)\)$", re.M)
LET = re.compile(r"^let (tearly|va|vb) = (\S+)$", re.M)


def committed(config_name, cell, pin, timing_type, table, x1, x2):
    """The committed library's value at a grid point, in ns."""
    side = read_liberty(ROOT / "lib" / config_name / f"{cell}.lib")
    found = side.tables[(cell, pin, "CLK", timing_type, table)]
    return found.values[(figures(x1), figures(x2))]


def grid_units(kit, config_name, cell, label, x1, x2):
    config = load_config(config_name, kit)
    refined = grids.load(config.name)
    pin, timing_type, table = label.split(":")
    entry = refined[(cell, f"{pin}:{timing_type}", table)]
    point = entry["index_1"].index(x1), entry["index_2"].index(x2)
    return build_units(kit, config, load_cell(cell), ROOT / "build", arc_label=label, point=point,
                       refined=refined)[0]


def second_ns(kit, units, folder):
    values, _, failures = run_units(units, kit, folder, use_cache=False)
    assert failures == []
    return [values[unit.name]["points"][0]["second"] * 1e9 for unit in units]


def test_still_arc_at_converged_step(kit, tmp_path, monkeypatch):
    cell = "sky130_fd_sc_hd__dlclkp_1"
    if left_out_row("tt-nominal-plain", cell):
        return
    units = grid_units(kit, "tt-nominal-plain", cell, "GATE:setup_rising:fall_constraint", 1.243, 0.01)
    assert len(units) == 1 and units[0].meta["points"][0].values["still"] == 1
    monkeypatch.setattr(decks, "STILL_STEP", CONVERGED_STEP)
    units = grid_units(kit, "tt-nominal-plain", cell, "GATE:setup_rising:fall_constraint", 1.243, 0.01)
    assert f"let tstep = {decks.spice_number(CONVERGED_STEP)}" in units[0].deck
    (direct,) = second_ns(kit, units, tmp_path)
    written = committed("tt-nominal-plain", cell, "GATE", "setup_rising", "fall_constraint", 1.243, 0.01)
    assert abs(written - direct) * 1e3 <= PRECISION_PS, \
        f"committed {written * 1e3:.2f} ps, 1 ps step {direct * 1e3:.2f} ps"


def _moves(deck, data):
    """Threshold crossings of every PWL side source and of the data pin's first move, in time order."""
    lets = dict(LET.findall(deck))
    moves = []
    for pin, text in PWL.findall(deck):
        values = [float(value) for value in text.split()]
        points = list(zip(values[0::2], values[1::2]))
        # an edge is three points: its start, its threshold crossing and its end
        for (_, v0), (t1, v1), (_, v2) in zip(points, points[1:], points[2:]):
            if pin != "CLK" and v0 != v1 != v2 and min(v0, v2) < v1 < max(v0, v2):
                moves.append((t1, pin, int(v2 > v0)))
    if float(lets["va"]) != float(lets["vb"]):
        moves.append((float(lets["tearly"]), data, int(float(lets["vb"]) > float(lets["va"]))))
    return sorted(moves)


def test_side_pins_keep_the_stored_level(kit, tmp_path):
    cell_name = "sky130_fd_sc_hd__edfxtp_1"
    cell = load_cell(cell_name)
    units = grid_units(kit, "tt-nominal-plain", cell_name, "DE:setup_rising:rise_constraint", 0.01, 1.5)
    assert len(units) == 2
    for unit, state in zip(units, cell.arc("DE:setup_rising").states):
        # the initialising edge stores Q; every level set after it but the measurement's own keeps it
        stored = state["Q"]
        initial = {"D": 1 - state["D"], "DE": 1}
        moves = _moves(unit.deck, "DE")
        assert [pin for _, pin, _ in moves] == ["DE", "D"], moves
        levels = dict(initial)
        for _, pin, level in moves[:-1]:
            levels[pin] = level
            assert cell.next_state(levels, stored) == stored, (state, levels)
    if left_out_row("tt-nominal-plain", cell_name):
        return
    direct = max(second_ns(kit, units, tmp_path))
    written = committed("tt-nominal-plain", cell_name, "DE", "setup_rising", "rise_constraint", 0.01, 1.5)
    assert abs(written - direct) * 1e3 <= PRECISION_PS, f"committed {written * 1e3:.2f} ps, run {direct * 1e3:.2f} ps"
