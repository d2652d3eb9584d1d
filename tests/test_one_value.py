import dataclasses

import pytest

from etalon_drift import decks, grids
from etalon_drift.cells import load_cell
from etalon_drift.characterize import build_units
from etalon_drift.config import load_config
from etalon_drift.runner import run_units

from helpers import ROOT

PS = 1e-12

# The three points whose written value differed between runs 20261221T041943Z-41cf1eed8be4 and
# 20261221T044930Z-3274299a1e90 of tt-nominal-plain, with the value each of the two wrote (ns)
POINTS = {
    "dlclkp_1 GATE setup rise": ("sky130_fd_sc_hd__dlclkp_1", "GATE:setup_rising:rise_constraint", 0.5, 0.1446,
                                 (0.118872, 0.119006)),
    "edfxtp_1 D hold fall": ("sky130_fd_sc_hd__edfxtp_1", "D:hold_rising:fall_constraint", 0.03389, 0.01,
                             (-0.100233, -0.0999381)),
    "dlxtp_1 D setup rise": ("sky130_fd_sc_hd__dlxtp_1", "D:setup_falling:rise_constraint", 1.5, 0.04928,
                             (0.0405654, 0.0403521)),
}
SHIFTS = {"7 ps below": -7 * PS, "9 ps above": 9 * PS, "400 ps above": 400 * PS}


def grid_point(config_name, cell, label, related, data):
    pin, timing_type, table = label.split(":")
    entry = grids.load(config_name)[(cell, f"{pin}:{timing_type}", table)]
    return entry["index_1"].index(related), entry["index_2"].index(data)


@pytest.mark.parametrize("name", list(POINTS))
def test_one_value_from_every_start(kit, tmp_path, name):
    cell, label, related, data, earlier = POINTS[name]
    config = load_config("tt-nominal-plain", kit)
    point = grid_point(config.name, cell, label, related, data)
    units, _, _ = build_units(kit, config, load_cell(cell), ROOT / "build", arc_label=label, point=point,
                              refined=grids.load(config.name))
    assert len(units) == 1 and len(units[0].meta["points"]) == 1
    unit = units[0]
    values, _, failures = run_units([unit], kit, tmp_path / "cold", use_cache=False)
    assert failures == []
    cold = values[unit.name]["points"][0]
    assert cold["start"] == "wide"

    # starts around the cold result, far from it, and at the value each of the two runs wrote
    gap = cold["second"] - cold["pass_fail"]
    starts = {label: cold["pass_fail"] + shift for label, shift in SHIFTS.items()}
    starts.update({f"run {number}": value * 1e-9 - gap for number, value in enumerate(earlier, 1)})
    hinted = [dataclasses.replace(decks.with_hints(unit, {0: (start, start + gap)}), name=f"{unit.name}.{label}")
              for label, start in starts.items()]
    values, _, failures = run_units(hinted, kit, tmp_path / "hinted", use_cache=False)
    assert failures == []
    found = {label: values[f"{unit.name}.{label}"]["points"][0] for label in starts}
    assert all(point["start"] == "table" for point in found.values())
    differing = {label: (point["pass_fail"], point["second"]) for label, point in found.items()
                 if (point["pass_fail"], point["second"]) != (cold["pass_fail"], cold["second"])}
    assert not differing, f"{name}: cold start gives {cold['pass_fail']}, {cold['second']}; {differing}"
