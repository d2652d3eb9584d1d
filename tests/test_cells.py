import re
from pathlib import Path

import pytest

from etalon_drift.cells import load_cell, read_cell_list
from etalon_drift.errors import InputError

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases"
DFRTP = "sky130_fd_sc_hd__dfrtp_1"
DFXTP = "sky130_fd_sc_hd__dfxtp_4"


# CELLS OF THE REPOSITORY

def test_dfrtp_1():
    cell = load_cell(DFRTP)
    assert cell.path == REPOSITORY / "cells" / f"{DFRTP}.toml"
    assert (cell.inputs, cell.outputs) == (["CLK", "D", "RESET_B"], ["Q"])
    assert cell.storage == "ff" and cell.storage_group["clear"] == "!RESET_B"
    assert [arc.label for arc in cell.arcs] == ["Q:rising_edge", "Q:clear", "D:setup_rising", "D:hold_rising"]
    assert cell.arc("Q:rising_edge").kit_points_1 == (0, 3, 4, 5, 6)
    assert cell.arc("Q:clear").start == 1
    assert cell.arc("D:setup_rising").is_constraint
    assert "min_pulse_width" in cell.later


def test_dfxtp_4():
    cell = load_cell(DFXTP)
    assert (cell.inputs, cell.outputs) == (["CLK", "D"], ["Q"])
    assert [arc.label for arc in cell.arcs] == ["Q:rising_edge", "D:setup_rising", "D:hold_rising"]
    assert cell.arc("Q:rising_edge").kit_points_1 is None


def test_unknown_cell():
    with pytest.raises(InputError, match="unknown cell nokit"):
        load_cell("nokit")


def test_no_arc_of_label():
    with pytest.raises(InputError, match="no arc Q:falling_edge"):
        load_cell(DFXTP).arc("Q:falling_edge")


# MADE-UP CELL FILES

def test_made_up_base_loads():
    cell = load_cell("nokit_good", root=CASES)
    assert [arc.label for arc in cell.arcs] == ["Q:rising_edge", "D:setup_rising"]


@pytest.mark.parametrize("name, words", [
    ("nokit_unknown_key", "unknown key area"),
    ("nokit_arc_missing_key", "arc 1: related_pin is missing"),
    ("nokit_arc_pin", "arc 1: pin QN is not a pin"),
    ("nokit_no_sense", "arc 1: timing_sense must be one of"),
    ("nokit_event", "arc 2: event must be edge or still"),
    ("nokit_two_storage", "exactly one of ff, latch or statetable"),
    ("nokit_points_falling", "arc 1: kit_points_1 must be a rising list"),
    ("nokit_points_repeated", "arc 1: kit_points_1 must be a rising list"),
    ("nokit_state_level", "arc 1: state D = 2"),
    ("nokit_name", "key cell must be 'nokit_name', found 'nokit_other'"),
])
def test_bad_cell_file(name, words):
    with pytest.raises(InputError) as error:
        load_cell(name, root=CASES)
    message = str(error.value)
    assert message.startswith(f"{CASES / 'cells' / name}.toml: ")
    assert re.search(words, message)


# CELL LISTS

def cell_list(tmp_path, text):
    path = tmp_path / "cells.txt"
    path.write_text(text)
    return path


def test_list_skips_comments(tmp_path):
    path = cell_list(tmp_path, f"# regression set\n\n{DFRTP}  # with reset\n   \n{DFXTP}\n")
    assert read_cell_list(path) == [DFRTP, DFXTP]


@pytest.mark.parametrize("text, words", [
    (f"# set\n\n{DFRTP} {DFXTP}\n", ":3: expected one full cell name"),
    (f"{DFRTP}\n{DFXTP}\n\n{DFRTP}\n", f":4: {DFRTP} is listed twice"),
    ("# set\n\n", ": no cell listed"),
    ("", ": no cell listed"),
])
def test_list_fails(tmp_path, text, words):
    path = cell_list(tmp_path, text)
    with pytest.raises(InputError, match=re.escape(f"{path}{words}")):
        read_cell_list(path)


def test_list_missing(tmp_path):
    with pytest.raises(InputError, match="does not exist"):
        read_cell_list(tmp_path / "nokit.txt")


# NEW CELLS

def test_scan_flop_states():
    cell = load_cell("sky130_fd_sc_hd__sdfxtp_2")
    arc = cell.arc("SCE:setup_rising")
    assert arc.states == ({"D": 0, "SCD": 1}, {"D": 1, "SCD": 0})
    assert arc.event == {"rise": "edge", "fall": "edge"}
    assert cell.arc("Q:rising_edge").data == "D"


def test_latch_and_clock_gate():
    latch = load_cell("sky130_fd_sc_hd__dlxtp_1")
    assert (latch.storage, latch.clock) == ("latch", "GATE")
    gate = load_cell("sky130_fd_sc_hd__dlclkp_1")
    assert (gate.storage, gate.clock, gate.outputs) == ("statetable", "CLK", ["GCLK"])
    assert gate.attributes == {"clock_gating_integrated_cell": "latch_posedge"}
    assert gate.arc("GATE:hold_rising").event == {"rise": "still", "fall": "edge"}


# MADE-UP VARIANTS OF nokit_good

@pytest.mark.parametrize("old, new, words", [
    ('event = "edge"', 'event = { rise = "edge" }', "event must be edge or still, or a table"),
    ('event = "edge"', 'event = { rise = "edge", fall = "stay" }', "event must be edge or still, or a table"),
    ("state = { D = 1 }", "state = [{ D = 1 }, { D = 0 }]", "only a constraint arc takes more than one state"),
    ("state = { D = 1 }", "state = []", "state must be a table"),
    ("state = { D = 1 }", "state = { Q = 1 }", "state may give only the observed output"),
    ("state = { D = 1 }", 'data = "Q"', "data must name the input pin"),
    ('next_state = "D"', 'next_state = "D &"', r"ff.next_state: function 'D &'"),
    ('function = "IQ"', 'state_function = "IQ"\nfunction = "IQ"', "needs one string function or state_function"),
    ('[ff]\nvariables = ["IQ", "IQ_N"]\nclocked_on = "CLK"\nnext_state = "D"',
     '[latch]\nvariables = ["IQ", "IQ_N"]\ndata_in = "D"', "latch.enable is missing"),
    ('[ff]\nvariables = ["IQ", "IQ_N"]\nclocked_on = "CLK"\nnext_state = "D"',
     '[statetable]\ninput_nodes = "CLK D"\ninternal_nodes = "M0"\ntable = "L L : -"', "statetable: statetable row"),
    ('cell = "nokit_good"', 'cell = "nokit_good"\nclock_gating_integrated_cell = "latch_posedge"',
     "clock_gating_integrated_cell needs a statetable"),
])
def test_bad_variant(tmp_path, old, new, words):
    text = (CASES / "cells" / "nokit_good.toml").read_text()
    assert old in text
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "nokit_good.toml").write_text(text.replace(old, new, 1))
    with pytest.raises(InputError, match=words):
        load_cell("nokit_good", root=tmp_path)


@pytest.mark.parametrize("old, new, words", [
    ('variables = ["IQ", "IQ_N"]', 'variables = "IQ"', "ff.variables must be a list of two names"),
    ('next_state = "D"', 'next_state = "D"\nenable = "CLK"', "ff has an unknown key enable"),
    ('[ff]\nvariables = ["IQ", "IQ_N"]\nclocked_on = "CLK"\nnext_state = "D"',
     '[statetable]\ninput_nodes = ["CLK", "D"]\ninternal_nodes = "M0"\ntable = "L L : - : L"',
     "statetable.input_nodes must be a string"),
    ('next_state = "D"', 'next_state = "D"\nclear = "!"', "ff.clear: function"),
])
def test_bad_storage_group(tmp_path, old, new, words):
    test_bad_variant(tmp_path, old, new, words)
