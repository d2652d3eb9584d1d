"""Every delay and slew table of both committed tt libraries against direct runs at points it does not hold.

The points are the kit's index values that a table lacks and the geometric middle of each of its
intervals, on both axes, crossed with each other and with the table's own values. The error is the
committed table read as OpenSTA reads it (bilinear) less the direct run, against max(5 %, 2 ps) of the
run, the bound of delays and slews at points the tables never held.
"""
import os

import pytest

from etalon_drift import characterize, grids
from etalon_drift.cells import load_cell, read_cell_list
from etalon_drift.config import load_config
from etalon_drift.diff import figures, read_liberty
from etalon_drift.interpolate import lookup
from etalon_drift.runner import run_units

from helpers import CASES, ROOT

SHARE = 0.05
FLOOR_NS = 0.002


def delay_units(kit, config_name):
    """The unseen-point delay units of every delay arc of the six cells, as the config places them."""
    config = load_config(config_name, kit)
    refined = grids.load(config.name)
    units = []
    for name in read_cell_list(CASES / "seq6.txt"):
        cell = load_cell(name)
        for arc in cell.arcs:
            if arc.is_constraint:
                continue
            found, _, _ = characterize.build_units(kit, config, cell, ROOT / "build", arc_label=arc.label,
                                                   refined=refined)
            units += [(cell, arc, unit) for unit in found if unit.meta.get("unseen")]
    return units


@pytest.mark.xfail(strict=True, reason="listed miss: the committed delay tables of three kit values a load miss "
                                       "max(5 %, 2 ps) between their grid points, by up to 18 %")
@pytest.mark.parametrize("config_name", ["tt-nominal-plain", "tt-nominal"])
def test_delay_tables_between_their_points(kit, tmp_path, config_name):
    units = delay_units(kit, config_name)
    assert len(units) == 8
    values, _, failures = run_units([unit for _, _, unit in units], kit, tmp_path, jobs=os.cpu_count(),
                                    use_cache=False)
    assert failures == []
    misses, tables = [], 0
    for cell, arc, unit in units:
        side = read_liberty(ROOT / "lib" / config_name / f"{cell.name}.lib")
        for table in unit.meta["tables"]:
            key = (cell.name, arc.pin, arc.related_pin, arc.timing_type, table)
            assert key in side.tables, f"{config_name}: the committed library lacks {' '.join(key)}"
            written = side.tables[key]
            # the deck runs on the grid that the config gives, which must be the committed library's
            grid = ([figures(x) for x in unit.meta["slews"]], [figures(x) for x in unit.meta["loads"]])
            assert (written.index_1, written.index_2) == grid, key
            rows = [[written.values[(a, b)] for b in written.index_2] for a in written.index_1]
            tables += 1
            worst = None
            for (x1, x2), point in zip(unit.meta["points"], values[unit.name]["points"]):
                run = point[table] * 1e9
                error = lookup(written.index_1, written.index_2, rows, x1, x2) - run
                allowed = max(SHARE * abs(run), FLOOR_NS)
                if abs(error) > allowed and (worst is None or abs(error) / allowed > worst[0]):
                    worst = (abs(error) / allowed, x1, x2, error, run)
            if worst is not None:
                ratio, x1, x2, error, run = worst
                misses.append(f"{cell.name} {arc.related_pin}->{arc.pin} {table} at {x1:g} ns, {x2:g} pF: "
                              f"{error * 1e3:+.1f} ps ({100 * error / run:+.1f} %, {ratio:.2f} x the bound)")
    assert tables == 30
    assert not misses, f"{config_name}: {len(misses)} of {tables} tables miss:\n" + "\n".join(misses)
