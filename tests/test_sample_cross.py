import pytest
from liberty.parser import parse_liberty

from etalon_drift import decks, grids
from etalon_drift.cells import load_cell
from etalon_drift.characterize import build_units, build_work
from etalon_drift.config import load_config
from etalon_drift.runner import run_units

from helpers import ROOT

BUILD = ROOT / "build"
DFRTP = "sky130_fd_sc_hd__dfrtp_1"
DLCLKP = "sky130_fd_sc_hd__dlclkp_1"

# single points of both cells, each at one netlist kind, run again here against the committed libraries
POINTS = {
    "dfrtp_1 setup, extracted": ("tt-nominal", DFRTP, "D", "setup_rising", "rise_constraint", 0.5, 0.5),
    "dfrtp_1 clock-to-Q, extracted": ("tt-nominal", DFRTP, "Q", "rising_edge", "cell_rise", None, None),
    "dfrtp_1 clear, extracted": ("tt-nominal", DFRTP, "Q", "clear", "cell_fall", None, None),
    "dlclkp_1 still setup, plain": ("tt-nominal-plain", DLCLKP, "GATE", "setup_rising", "fall_constraint", 0.5, 0.5),
}

SAMPLES = list(POINTS)


def committed_table(config_name, cell_name, pin_name, timing_type, table_name):
    path = ROOT / "lib" / config_name / f"{cell_name}.lib"
    assert path.is_file(), f"{path} is missing"
    cell = parse_liberty(path.read_text()).get_group("cell", cell_name)
    pin = next(group for group in cell.get_groups("pin") if group.args[0].value == pin_name)
    timing = next(group for group in pin.get_groups("timing") if group["timing_type"] == timing_type)
    table = timing.get_group(table_name)
    return (table.get_array("index_1")[0].tolist(), table.get_array("index_2")[0].tolist(),
            table.get_array("values").tolist())


@pytest.mark.parametrize("name", SAMPLES)
def test_one_point_of_the_other_netlist_kind(kit, name):
    config_name, cell_name, pin, timing_type, table, x1, x2 = POINTS[name]
    index_1, index_2, values = committed_table(config_name, cell_name, pin, timing_type, table)
    # a delay table is taken at its middle slew and smallest load
    i = index_1.index(x1) if x1 is not None else len(index_1) // 2
    j = index_2.index(x2) if x2 is not None else 0
    config = load_config(config_name, kit)
    cell = load_cell(cell_name)
    refined = grids.load(config_name)
    if table.endswith("constraint"):
        # the whole row as one unit, as a run cuts them, each point starting from the one before it
        _, tables, _, _ = build_work(kit, config, cell, BUILD, arc_label=f"{pin}:{timing_type}:{table}",
                                     refined=refined)
        assert len(tables) == 1
        found_table, _ = tables[0]
        assert (list(found_table.index_1), list(found_table.index_2)) == (index_1, index_2), \
            f"{name}: grids/{config_name}.toml and the committed library differ"
        row = sorted((point for point in found_table.points if point.row == i), key=lambda point: point.column)
        assert [point.data_slew for point in row] == index_2
        units = [decks.table_unit(found_table, row, f"rows{i}-{i}", decks.predictions(found_table, row, {}))]
        field, position = "second", j
    else:
        units, _, _ = build_units(kit, config, cell, BUILD, arc_label=f"{pin}:{timing_type}", point=(i, j),
                                  refined=refined)
        assert len(units) == 1
        assert (units[0].meta["slews"], units[0].meta["loads"]) == ([index_1[i]], [index_2[j]])
        field, position = table, 0
    found, _, failures = run_units(units, kit, BUILD, jobs=1)
    assert not failures, failures
    value = found[units[0].name]["points"][position][field] * 1e9
    assert value == pytest.approx(values[i][j], rel=1e-5, abs=1e-6), \
        f"{name}: {value * 1000:.3f} ps against the committed {values[i][j] * 1000:.3f} ps"
