"""Committed constraint tables against direct runs inside their grid cells, off both axes at once.

Each point lies inside one grid cell of the libraries committed before the unseen points sampled the
middle of every cell, where those libraries missed 2 ps or came within 0.2 ps of it. The direct run uses the configs' own decks, and the error is the committed
table read as OpenSTA reads it (bilinear) less the run, against the 2 ps bound of setup and hold. SCE
and DE run at both stored levels and the larger counts, as it is written.
"""
import pytest

from etalon_drift import characterize, decks, grids
from etalon_drift.cells import load_cell
from etalon_drift.config import load_config
from etalon_drift.diff import read_liberty
from etalon_drift.interpolate import lookup
from etalon_drift.runner import run_units

from helpers import ROOT, left_out_row

BOUND_PS = 2.0
HD = "sky130_fd_sc_hd__"

# config, cell, pin:timing_type:table, clock and data transition (ns)
CASES = {
    "extracted edfxtp_1 DE setup rise": ("tt-nominal", "edfxtp_1", "DE:setup_rising:rise_constraint", 1.317, 1.233),
    "extracted edfxtp_1 DE hold rise": ("tt-nominal", "edfxtp_1", "DE:hold_rising:rise_constraint", 1.369, 0.612),
    "plain sdfxtp_2 SCE setup rise": ("tt-nominal-plain", "sdfxtp_2", "SCE:setup_rising:rise_constraint", 1.225,
                                      0.275),
    "extracted dfxtp_4 D setup fall": ("tt-nominal", "dfxtp_4", "D:setup_rising:fall_constraint", 0.0328, 0.0408),
    "extracted dlxtp_1 D hold fall": ("tt-nominal", "dlxtp_1", "D:hold_falling:fall_constraint", 0.0388, 1.239),
    "extracted dfrtp_1 D setup fall": ("tt-nominal", "dfrtp_1", "D:setup_rising:fall_constraint", 0.0328, 0.0359),
    "extracted dlxtp_1 D setup fall": ("tt-nominal", "dlxtp_1", "D:setup_falling:fall_constraint", 0.0388, 1.241),
    "plain sdfxtp_2 D hold fall": ("tt-nominal-plain", "sdfxtp_2", "D:hold_rising:fall_constraint", 1.231, 0.0283),
    "extracted edfxtp_1 DE hold fall": ("tt-nominal", "edfxtp_1", "DE:hold_rising:fall_constraint", 0.445, 0.0348),
    "plain sdfxtp_2 D setup fall": ("tt-nominal-plain", "sdfxtp_2", "D:setup_rising:fall_constraint", 1.225, 0.0239),
    "extracted sdfxtp_2 D setup fall": ("tt-nominal", "sdfxtp_2", "D:setup_rising:fall_constraint", 0.0237, 0.0345),
    "extracted sdfxtp_2 SCE setup fall": ("tt-nominal", "sdfxtp_2", "SCE:setup_rising:fall_constraint", 0.436,
                                          0.0387),
    "extracted sdfxtp_2 D hold fall": ("tt-nominal", "sdfxtp_2", "D:hold_rising:fall_constraint", 1.245, 0.0252),
}


def committed_at(config_name, cell, pin, timing_type, table, x1, x2):
    """The committed table read as OpenSTA reads it, in ns."""
    clock = load_cell(cell).clock
    side = read_liberty(ROOT / "lib" / config_name / f"{cell}.lib")
    found = side.tables[(cell, pin, clock, timing_type, table)]
    rows = [[found.values[(a, b)] for b in found.index_2] for a in found.index_1]
    return lookup(found.index_1, found.index_2, rows, x1, x2)


def direct_ns(kit, folder, monkeypatch, config_name, cell, label, x1, x2):
    """The direct run at one point off the grid, the larger of the stored levels where there are two."""
    config = load_config(config_name, kit)
    monkeypatch.setattr(characterize, "unseen_points", lambda index_1, index_2, crease=(): [(x1, x2, 0)])
    _, tables, _, _ = characterize.build_work(kit, config, load_cell(cell), ROOT / "build", arc_label=label,
                                              refined=grids.load(config.name))
    units = []
    for table, _ in tables:
        chosen = [point for point in table.points if point.row is None]
        assert [(point.related_slew, point.data_slew) for point in chosen] == [(x1, x2)]
        units.append(decks.table_unit(table, chosen, "all", decks.predictions(table, chosen, {})))
    values, _, failures = run_units(units, kit, folder, use_cache=False)
    assert failures == []
    return max(values[unit.name]["points"][0]["second"] * 1e9 for unit in units)


@pytest.mark.parametrize("name", CASES)
def test_inside_a_grid_cell(kit, tmp_path, monkeypatch, name):
    config_name, cell, label, x1, x2 = CASES[name]
    cell = HD + cell
    if left_out_row(config_name, cell):
        return
    direct = direct_ns(kit, tmp_path, monkeypatch, config_name, cell, label, x1, x2)
    pin, timing_type, table = label.split(":")
    written = committed_at(config_name, cell, pin, timing_type, table, x1, x2)
    error_ps = (written - direct) * 1e3
    assert abs(error_ps) <= BOUND_PS, f"{name}: table {written * 1e3:.2f} ps, direct {direct * 1e3:.2f} ps"
