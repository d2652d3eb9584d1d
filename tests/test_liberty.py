import json
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from etalon_drift import kit_lef, kit_liberty
from etalon_drift.cells import load_cell
from etalon_drift.config import load_config, reference_liberty
from etalon_drift.errors import InputError
from etalon_drift.kit import Kit
from etalon_drift.liberty import cell_library

CASES = Path(__file__).resolve().parent / "cases"
DFRTP = "sky130_fd_sc_hd__dfrtp_1"
RUN = {"run_id": "writer-test", "config": "tt-nominal-plain", "cells": [DFRTP], "partial": False}
DELAY_ORDER = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]


@pytest.fixture(scope="module")
def setting():
    kit = Kit()
    config = load_config("tt-nominal-plain", kit)
    width, height = kit_lef.cell_size(kit.lef_file, DFRTP)
    header = kit_liberty.header(reference_liberty(kit, config))
    return {"header": header, "config": config, "cell": load_cell(DFRTP),
            "area": width * height, "kit": kit}


@pytest.fixture
def result():
    return json.loads((CASES / "result_dfrtp_1.json").read_text())


def write(result, setting):
    return cell_library(result, RUN, setting["header"], setting["config"], setting["cell"], setting["area"])


def write_other(short, setting):
    name = f"sky130_fd_sc_hd__{short}"
    width, height = kit_lef.cell_size(setting["kit"].lef_file, name)
    result = json.loads((CASES / f"result_{short}.json").read_text())
    return cell_library(result, RUN, setting["header"], setting["config"], load_cell(name), width * height)


def parsed_cell(text, name=DFRTP):
    return parse_liberty(text).get_group("cell", name)


def pins_of(cell_group):
    return {group.args[0].value: group for group in cell_group.get_groups("pin")}


def timing_kinds(pin):
    return {(timing["related_pin"].value, timing["timing_type"]) for timing in pin.get_groups("timing")}


def criterion_line(text, timing_type):
    lines = [line.strip() for line in text.splitlines()]
    assert lines.count(f"timing_type : {timing_type};") == 1
    return lines[lines.index(f"timing_type : {timing_type};") + 1]


def rounded(values):
    if isinstance(values, list):
        return [rounded(value) for value in values]
    return float(f"{values:.6g}")


def timing_group(cell_group, arc):
    groups = [timing for timing in cell_group.get_group("pin", arc["pin"]).get_groups("timing")
              if timing["related_pin"] == arc["related_pin"] and timing["timing_type"] == arc["timing_type"]]
    assert len(groups) == 1
    return groups[0]


# WHOLE LIBRARY

def test_repeatable(result, setting):
    assert write(result, setting).encode() == write(result, setting).encode()


def test_first_line(result, setting):
    first = write(result, setting).splitlines()[0]
    assert first.startswith("/* Written by etalon-drift liberty ")
    assert "run writer-test of config tt-nominal-plain" in first


def test_header(result, setting):
    library = parse_liberty(write(result, setting))
    assert library["time_unit"] == "1ns"
    assert library["capacitive_load_unit"] == [1, "pf"]
    assert library["default_operating_conditions"] == "tt_025C_1v80"
    assert library.get_attributes("voltage_map") == [["VGND", 0], ["VNB", 0], ["VPB", 1.8], ["VPWR", 1.8]]


# CELL GROUP

def test_area_and_power_pins(result, setting):
    cell_group = parsed_cell(write(result, setting))
    assert cell_group["area"] == rounded(setting["area"])
    pg_pins = [(group.args[0].value, group["pg_type"], group["voltage_name"]) for group in cell_group.get_groups("pg_pin")]
    assert pg_pins == [("VGND", "primary_ground", "VGND"), ("VNB", "pwell", "VNB"),
                       ("VPB", "nwell", "VPB"), ("VPWR", "primary_power", "VPWR")]


def test_ff_group(result, setting):
    ff = parsed_cell(write(result, setting)).get_group("ff")
    assert ff.args == ["IQ", "IQ_N"]
    assert (ff["clocked_on"], ff["next_state"], ff["clear"]) == ("CLK", "D", "!RESET_B")


def test_pins(result, setting):
    cell_group = parsed_cell(write(result, setting))
    pins = {group.args[0].value: group for group in cell_group.get_groups("pin")}
    assert {name: pin["direction"] for name, pin in pins.items()} == {
        "CLK": "input", "D": "input", "Q": "output", "RESET_B": "input"}
    for name, capacitance in result["pins"].items():
        rise, fall = capacitance["rise_capacitance"], capacitance["fall_capacitance"]
        assert pins[name]["rise_capacitance"] == rounded(rise)
        assert pins[name]["fall_capacitance"] == rounded(fall)
        assert pins[name]["capacitance"] == rounded((rise + fall) / 2)
    assert [name for name, pin in pins.items() if pin["clock"] == "true"] == ["CLK"]
    assert pins["Q"]["function"] == "IQ"


def test_missing_capacitance(result, setting):
    del result["pins"]["RESET_B"]
    with pytest.raises(InputError, match="no capacitance for .* pin RESET_B"):
        write(result, setting)


# TIMING GROUPS

def test_tables_read_back(result, setting):
    cell_group = parsed_cell(write(result, setting))
    for arc in result["arcs"]:
        timing = timing_group(cell_group, arc)
        assert timing.get("timing_sense") == arc.get("timing_sense")
        for name, values in arc["tables"].items():
            table = timing.get_group(name)
            assert table.get_array("index_1").tolist() == [rounded(arc["index_1"])]
            assert table.get_array("index_2").tolist() == [rounded(arc["index_2"])]
            assert table.get_array("values").tolist() == rounded(values)


def test_long_values_rounded(result, setting):
    text = write(result, setting)
    assert '"0.371935, 0.56, 1.16"' in text
    assert '"-0.12, -0.0123457, 0.03"' in text


def test_table_order(result, setting):
    cell_group = parsed_cell(write(result, setting))
    orders = {arc["timing_type"]: [group.group_name for group in timing_group(cell_group, arc).groups]
              for arc in result["arcs"]}
    assert orders == {"rising_edge": DELAY_ORDER, "clear": ["cell_fall", "fall_transition"],
                      "setup_rising": ["rise_constraint", "fall_constraint"],
                      "hold_rising": ["rise_constraint", "fall_constraint"]}


def test_table_templates(result, setting):
    library = parse_liberty(write(result, setting))
    templates = {group.args[0].value: group for group in library.get_groups("lu_table_template")}
    assert sorted(templates) == ["constraint_3x3", "delay_3x3", "delay_5x3"]
    assert templates["constraint_3x3"]["variable_1"] == "related_pin_transition"
    assert templates["delay_5x3"]["variable_2"] == "total_output_net_capacitance"
    timing = timing_group(library.get_group("cell", DFRTP), result["arcs"][0])
    assert timing.get_group("cell_rise").args == ["delay_5x3"]


def test_empty_entry(result, setting):
    result["arcs"][0]["tables"]["cell_fall"][2][1] = None
    with pytest.raises(InputError, match="empty entry"):
        write(result, setting)


@pytest.mark.parametrize("reverse", [False, True], ids=["file order", "reversed"])
@pytest.mark.parametrize("rising_load, clear_load", [(0.3, 0.5), (0.5, 0.3)])
def test_max_capacitance(result, setting, reverse, rising_load, clear_load):
    rising, clear = result["arcs"][:2]
    rising["index_2"][-1] = rising_load
    clear["index_2"][-1] = clear_load
    if reverse:
        result["arcs"][:2] = [clear, rising]
    pin = parsed_cell(write(result, setting)).get_group("pin", "Q")
    assert pin["max_capacitance"] == 0.5


@pytest.mark.parametrize("value", [float("nan"), float("inf"), True], ids=["nan", "inf", "bool"])
def test_non_finite_entry(result, setting, value):
    result["arcs"][0]["tables"]["cell_fall"][0][0] = value
    with pytest.raises(InputError, match="not a finite number"):
        write(result, setting)


def test_missing_table(result, setting):
    del result["arcs"][0]["tables"]["cell_rise"]
    with pytest.raises(InputError, match="expected cell_rise"):
        write(result, setting)


@pytest.mark.parametrize("criterion", [None, {"rise_constraint": "pushout", "fall_constraint": "slope"}, "pushout"],
                         ids=["missing", "unknown", "string"])
def test_criterion_refused(result, setting, criterion):
    arc = result["arcs"][3]
    if criterion is None:
        del arc["criterion"]
    else:
        arc["criterion"] = criterion
    with pytest.raises(InputError, match=f"{DFRTP} D hold_rising has criterion"):
        write(result, setting)


def test_side_states_ignored(result, setting):
    before = write(result, setting)
    result["arcs"][2]["states"] = [{"state": {"RESET_B": 1}, "stores": {"rise_constraint": 1},
                                    "tables": result["arcs"][2]["tables"], "pass_fail": {}}]
    assert write(result, setting) == before


# NEW CELLS

@pytest.mark.parametrize("short", ["dlclkp_1", "dlxtp_1"])
def test_new_cells_repeatable(setting, short):
    assert write_other(short, setting).encode() == write_other(short, setting).encode()


def test_clock_gate_cell(setting):
    name = "sky130_fd_sc_hd__dlclkp_1"
    cell_group = parsed_cell(write_other("dlclkp_1", setting), name)
    assert cell_group["clock_gating_integrated_cell"] == "latch_posedge"
    statetable = cell_group.get_group("statetable")
    assert statetable.args == ["CLK GATE", "M0"]
    assert statetable["table"] == load_cell(name).storage_group["table"]

    pins = pins_of(cell_group)
    assert (pins["GCLK"]["state_function"], pins["GCLK"]["clock_gate_out_pin"]) == ("(CLK*M0)", "true")
    assert pins["CLK"]["clock_gate_clock_pin"] == "true"
    assert pins["GATE"]["clock_gate_enable_pin"] == "true"
    assert (pins["M0"]["direction"], pins["M0"]["internal_node"]) == ("internal", "M0")
    assert pins["M0"].get("capacitance") is None

    (timing,) = pins["GCLK"].get_groups("timing")
    assert (timing["related_pin"], timing["timing_type"], timing["timing_sense"]) == \
        ("CLK", "combinational", "positive_unate")
    assert [group.group_name for group in timing.groups] == DELAY_ORDER
    assert timing_kinds(pins["GATE"]) == {("CLK", "setup_rising"), ("CLK", "hold_rising")}


def test_clock_gate_criterion_comments(setting):
    text = write_other("dlclkp_1", setting)
    setup, hold = criterion_line(text, "setup_rising"), criterion_line(text, "hold_rising")
    assert setup.startswith("/* second criterion: rise_constraint pushout ") and "fall_constraint glitch" in setup
    assert hold.startswith("/* second criterion: rise_constraint glitch ") and "fall_constraint pushout" in hold


def test_latch_cell(setting):
    cell_group = parsed_cell(write_other("dlxtp_1", setting), "sky130_fd_sc_hd__dlxtp_1")
    latch = cell_group.get_group("latch")
    assert latch.args == ["IQ", "IQ_N"]
    assert (latch["data_in"], latch["enable"]) == ("D", "GATE")

    pins = pins_of(cell_group)
    assert timing_kinds(pins["Q"]) == {("GATE", "rising_edge"), ("D", "combinational")}
    assert timing_kinds(pins["D"]) == {("GATE", "setup_falling"), ("GATE", "hold_falling")}
