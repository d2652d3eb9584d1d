"""Every delay and slew table of both committed tt libraries against direct runs at points it does not hold.

The points are the kit's index values that a table lacks and the geometric middle of each of its
intervals, on both axes, crossed with each other and with the table's own values. The error is the
committed table read as OpenSTA reads it (bilinear) less the direct run, against max(5 %, 2 ps) of the
run, the bound of delays and slews at points the tables never held.
"""
import math
import os
import re
from pathlib import Path

import pytest

from etalon_drift import characterize, decks, grids, kit_liberty, kit_models
from etalon_drift.cells import load_cell, read_cell_list
from etalon_drift.config import load_config, reference_liberty
from etalon_drift.extract import checked_netlist
from etalon_drift.diff import figures, read_liberty
from etalon_drift.interpolate import lookup
from etalon_drift.runner import run_units

from helpers import CASES, ROOT

SHARE = 0.05
FLOOR_NS = 0.002


CORNER = "tt_025C_1v80"
KINDS = {"tt-nominal-plain": "seq-plain", "tt-nominal": "seq-extracted"}


def written_cells(config_name):
    """The six cells that the committed library holds; each other one needs its pending row."""
    pending = (ROOT / "signoff" / "pending").read_text()
    names = []
    for name in read_cell_list(CASES / "seq6.txt"):
        if (ROOT / "lib" / config_name / f"{name}.lib").is_file():
            names.append(name)
        else:
            row = f"{KINDS[config_name]}:liberty:{name}/{CORNER}/present"
            assert re.search(rf"^{re.escape(row)}\s", pending, re.M), f"{name} is not written and has no row {row}"
    return names


def between_points(index, kit_values):
    """The kit's index values that an axis lacks inside its range and the geometric middle of each of its
    intervals, at four significant figures."""
    values = {value for value in kit_values if index[0] < value < index[-1] and value not in index}
    values |= {float(f"{math.sqrt(low * high):.4g}") for low, high in zip(index, index[1:])}
    return values


def delay_units(kit, config_name):
    """A delay deck of every delay arc of the cells written at the points its grid does not hold, on the
    grid that the config's grids file gives, the initialising cycle at the grid's fastest slew as in the
    config's own deck."""
    config = load_config(config_name, kit)
    lib = reference_liberty(kit, config)
    levels = decks.Levels.from_header(kit_liberty.header(lib), config.vdd)
    refined = grids.load(config_name)
    units = []
    for name in written_cells(config_name):
        cell = load_cell(name)
        if config.netlist == "plain":
            netlist, ports = characterize.plain_netlist(kit, name, ROOT / "build")
        else:
            netlist, ports = checked_netlist(kit, name, ROOT / "build")
        bench = decks.Bench(config=config, levels=levels, netlist=Path(netlist), ports=tuple(ports),
                            model_files=tuple(kit_models.model_files(config.models_path, config.section)))
        for arc in cell.arcs:
            if arc.is_constraint:
                continue
            index_1, index_2 = grids.table_grid(refined, cell, arc, grids.DELAY_TABLE,
                                                *characterize.arc_grid(lib, cell, arc, config.delay_index))
            timing = characterize.kit_timing(lib, cell, arc)
            kit_1, kit_2 = timing.index_1[timing.tables[0]], timing.index_2[timing.tables[0]]
            points = [(x1, x2) for x1 in sorted(set(index_1) | between_points(index_1, kit_1))
                      for x2 in sorted(set(index_2) | between_points(index_2, kit_2))
                      if not (x1 in index_1 and x2 in index_2)]
            unit = decks.delay_unit(bench, cell, arc, index_1, index_2, fastest=min(index_1), points=points)
            units.append((cell, arc, unit))
    return units


@pytest.mark.parametrize("config_name", ["tt-nominal-plain", "tt-nominal"])
def test_delay_tables_between_their_points(kit, tmp_path, config_name):
    units = delay_units(kit, config_name)
    assert units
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
            assert len(values[unit.name]["points"]) == len(unit.meta["points"])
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
    assert not misses, f"{config_name}: {len(misses)} of {tables} tables miss:\n" + "\n".join(misses)
