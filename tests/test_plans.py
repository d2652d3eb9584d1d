import dataclasses
import re

import pytest

from etalon_drift import decks
from etalon_drift.cells import load_cell
from etalon_drift.characterize import assemble, larger
from etalon_drift.errors import InputError

from helpers import ideal_bench

CELLS = ["sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__sdfxtp_2",
         "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_1"]
EDFXTP = "sky130_fd_sc_hd__edfxtp_1"
SDFXTP = "sky130_fd_sc_hd__sdfxtp_2"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"
DLCLKP = "sky130_fd_sc_hd__dlclkp_1"


def plan(cell_name, label, data_rising, state_number=0, **changes):
    cell = load_cell(cell_name)
    arc = dataclasses.replace(cell.arc(label), **changes)
    kind = arc.timing_type.split("_")[0]
    return decks.constraint_plan(cell, arc, kind, data_rising, arc.states[state_number])


# EVERY CONSTRAINT OF THE CELL FILES

@pytest.mark.parametrize("cell_name", CELLS)
def test_declared_events_fit_the_functions(cell_name):
    cell = load_cell(cell_name)
    for arc in cell.arcs:
        if not arc.is_constraint:
            continue
        for data_rising in (True, False):
            edge = "rise" if data_rising else "fall"
            for state in arc.states:
                found = decks.constraint_plan(cell, arc, arc.timing_type.split("_")[0], data_rising, state)
                assert (found.out_before != found.out_after) == (arc.event[edge] == "edge")


# LEVELS OF ONE DECK

def test_enable_pin_rising_setup_stores_d():
    found = plan(EDFXTP, "DE:setup_rising", True, 0)
    assert (found.before, found.after, found.out_before, found.out_after) == (0, 1, 0, 1)
    assert found.side == {"D": 1}
    # the initialising edge must store 0 whatever Q held, so DE is high and D low through it
    assert found.initial == {"D": 0, "DE": 1}


def test_enable_pin_falling_setup_holds_q():
    found = plan(EDFXTP, "DE:setup_rising", False, 1)
    assert (found.out_before, found.out_after) == (1, 1)
    assert found.initial == {"D": 1, "DE": 1}


def test_scan_enable_both_stored_levels():
    storing_one = plan(SDFXTP, "SCE:setup_rising", True, 0)
    storing_zero = plan(SDFXTP, "SCE:setup_rising", True, 1)
    assert (storing_one.out_before, storing_one.out_after) == (0, 1)
    assert (storing_zero.out_before, storing_zero.out_after) == (1, 0)
    assert storing_one.initial == {"D": 0, "SCD": 1, "SCE": 0}


def test_latch_levels():
    setup = plan(DLXTP, "D:setup_falling", False)
    hold = plan(DLXTP, "D:hold_falling", True)
    assert (setup.out_before, setup.out_after) == (1, 0)
    assert (hold.out_before, hold.out_after) == (0, 0)


def test_clock_gate_levels():
    assert (plan(DLCLKP, "GATE:setup_rising", True).out_after, plan(DLCLKP, "GATE:setup_rising", False).out_after) == (1, 0)
    assert (plan(DLCLKP, "GATE:hold_rising", True).out_after, plan(DLCLKP, "GATE:hold_rising", False).out_after) == (0, 1)
    assert plan(DLCLKP, "GATE:hold_rising", False).out_before == 0


# ARCS THAT CONTRADICT THE FUNCTION

def test_event_against_the_function_fails():
    with pytest.raises(InputError, match="no still outcome on GCLK"):
        plan(DLCLKP, "GATE:setup_rising", True, event={"rise": "still", "fall": "still"})


def test_enable_pin_needs_the_stored_level():
    with pytest.raises(InputError, match="give the level of Q"):
        plan(EDFXTP, "DE:setup_rising", False, states=({"D": 1},))


def test_missing_side_state_fails():
    with pytest.raises(InputError, match="state of input SCE"):
        plan(SDFXTP, "D:setup_rising", True, states=({"SCD": 0},))


# DECKS

def bench_for(cell):
    ports = tuple(cell.inputs) + ("VGND", "VNB", "VPB", "VPWR") + tuple(cell.outputs)
    return dataclasses.replace(ideal_bench("ideal_sampler.spice"), ports=ports)


def source(deck, pin):
    return re.search(rf"^V{pin} \S+ 0 (.*)$", deck, re.M).group(1)


def test_latch_setup_deck_closes_gate_and_pushes_out_d_to_q():
    cell = load_cell(DLXTP)
    unit = next(unit for unit in decks.constraint_units(bench_for(cell), cell, cell.arc("D:setup_falling"),
                                                      [0.01], [0.01, 0.5], 0.0005) if ".rise." in unit.name)
    gate = source(unit.deck, "GATE")
    assert gate.startswith("pwl(") and gate.rstrip(")").split()[-1] == "0"
    assert "let deadline = te + pushout * relaxed" in unit.deck
    assert "trig v(d) val=0.9 rise=1" in unit.deck
    assert unit.meta["delay_from"] == "D"


def test_clock_gate_still_deck_keeps_the_clock_deadline():
    cell = load_cell(DLCLKP)
    units = decks.constraint_units(bench_for(cell), cell, cell.arc("GATE:setup_rising"), [0.01], [0.01], 0.0005)
    assert [unit.meta["criterion"] for unit in units] == ["pushout", "glitch"]
    assert all("let deadline = tc + pushout * relaxed" in unit.deck for unit in units)


def test_side_pin_moves_after_the_initialising_edge():
    cell = load_cell(EDFXTP)
    units = decks.constraint_units(bench_for(cell), cell, cell.arc("DE:setup_rising"), [0.01], [0.01], 0.0005)
    assert [unit.name.split(".", 1)[1] for unit in units] == [
        "DE.setup_rising.rise.state0.row0", "DE.setup_rising.rise.state1.row0",
        "DE.setup_rising.fall.state0.row0", "DE.setup_rising.fall.state1.row0"]
    first = units[0].deck
    assert source(first, "D").startswith("pwl(0 0 ")
    lines = first.splitlines()
    assert lines[lines.index("* STIMULUS") + 1] == "* side state 0: D=1 Q=0"


def test_combinational_stimulus_follows_sense():
    cell = load_cell(DLCLKP)
    arc = cell.arc("GCLK:combinational")
    unit = decks.delay_unit(bench_for(cell), cell, arc, [0.01], [0.0005])
    assert [event["table"] for event in unit.meta["events"]] == ["cell_rise", "cell_fall"]
    assert source(unit.deck, "GATE") == "1.8"
    inverted = decks.delay_unit(bench_for(cell), cell, dataclasses.replace(arc, timing_sense="negative_unate"),
                                [0.01], [0.0005])
    assert [event["table"] for event in inverted.meta["events"]] == ["cell_fall", "cell_rise"]


# THE LARGER STORED LEVEL

def test_larger_entry_by_entry():
    assert larger([[1.0, 4.0]], [[2.0, 3.0]]) == [[2.0, 4.0]]
    assert larger([[2.0, 3.0]], [[1.0, 4.0]]) == [[2.0, 4.0]]
    assert larger([[None, 1.0]], [[2.0, 0.5]]) == [[None, 1.0]]


@pytest.mark.parametrize("first, second", [(0.170, 0.145), (0.145, 0.170)], ids=["state0", "state1"])
def test_written_value_is_the_larger_state(first, second):
    cell = load_cell(EDFXTP)
    arc = cell.arc("DE:setup_rising")
    bench = bench_for(cell)
    units, values, keys = [], {}, {}
    for number, value in enumerate((first, second)):
        table = decks.constraint_table(bench, cell, arc, [0.01], [0.01], 0.0005, True, number, arc.states[number])
        unit = decks.table_unit(table, table.points, "all")
        units.append(unit)
        for point in unit.meta["points"]:
            values[point.name] = {"second": value * 1e-9, "pass_fail": value * 0.9e-9, "relaxed_delay": 0.3e-9,
                                  "transients": 8, "start": "row", "settle": 1.0, "reruns": 0, "cpu_seconds": 2.0,
                                  "load_seconds": 0.1}
            keys[point.name] = f"key {number}"
    result = assemble(cell, units, values, {arc.label: ([0.01], [0.01])}, keys)
    assert result["unit_keys"] == keys
    record = result["arcs"][0]
    assert record["tables"]["rise_constraint"] == [[pytest.approx(max(first, second))]]
    assert record["pass_fail"]["rise_constraint"] == [[pytest.approx(0.9 * max(first, second))]]
    kept = [state["tables"]["rise_constraint"][0][0] for state in record["states"]]
    assert kept == [pytest.approx(first), pytest.approx(second)]
    assert [state["stores"]["rise_constraint"] for state in record["states"]] == [1, 0]


def pwl_points(text):
    values = [float(value) for value in text[text.index("(") + 1:text.rindex(")")].split()]
    return list(zip(values[0::2], values[1::2]))


def crossings(points, level):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("cell_name", [EDFXTP, "sky130_fd_sc_hd__dfxtp_4"])
def test_clock_to_q_data_settles_a_nanosecond_before_the_edge(cell_name):
    # the deck once moved D 0.3 ns before the second edge, inside edfxtp_1's setup window
    cell = load_cell(cell_name)
    unit = decks.delay_unit(bench_for(cell), cell, cell.arc("Q:rising_edge"), [0.01, 1.5], [0.0005])
    for block in unit.deck.split("* POINT ")[1:]:
        clock = pwl_points(re.search(r"alter @VCLK\[pwl\] = \[ (.*) \]", block).group(0).replace("[ ", "(").replace(" ]", ")"))
        data = pwl_points(re.search(r"alter @VD\[pwl\] = \[ (.*) \]", block).group(0).replace("[ ", "(").replace(" ]", ")"))
        clock_edges = crossings(clock, 0.9)
        data_edges = crossings(data, 0.9)
        measured = [clock_edges[2], clock_edges[4]]     # initialising pulse first
        assert len(data_edges) == 2
        for data_edge, clock_edge in zip(data_edges, measured):
            assert clock_edge - data_edge >= decks.DATA_LEAD
