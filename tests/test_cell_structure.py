import copy
import tomllib
from pathlib import Path

import pytest

from etalon_drift.kit_liberty import cell_structure, structure_misses

CELL_FILES = sorted((Path(__file__).resolve().parents[1] / "cells").glob("*.toml"))
DFRTP = "sky130_fd_sc_hd__dfrtp_1"


def read_cell(name):
    return tomllib.loads((CELL_FILES[0].parent / f"{name}.toml").read_text())


def test_cell_files_present():
    assert CELL_FILES


@pytest.mark.parametrize("path", CELL_FILES, ids=lambda path: path.stem)
def test_cell_file_matches_kit(typical, path):
    cell_file = tomllib.loads(path.read_text())
    assert cell_file["cell"] == path.stem
    assert structure_misses(cell_file, cell_structure(typical, cell_file["cell"])) == []


# MADE-UP CELL FILES

def test_missing_pin(typical):
    cell_file = read_cell(DFRTP)
    del cell_file["pin"]["RESET_B"]
    misses = structure_misses(cell_file, cell_structure(typical, DFRTP))
    assert misses == ["pin RESET_B (input) missing from the cell file"]


def test_wrong_direction(typical):
    cell_file = read_cell(DFRTP)
    cell_file["pin"]["D"]["direction"] = "output"
    misses = structure_misses(cell_file, cell_structure(typical, DFRTP))
    assert misses == ["pin D is output in the cell file, input in the kit"]


def test_extra_timing_type(typical):
    cell_file = read_cell(DFRTP)
    extra = copy.deepcopy(cell_file["arc"][0])
    extra["timing_type"] = "falling_edge"
    cell_file["arc"].append(extra)
    misses = structure_misses(cell_file, cell_structure(typical, DFRTP))
    assert misses == ["cell file timing falling_edge on pin Q is not in the kit"]


def test_missing_arc(typical):
    cell_file = read_cell(DFRTP)
    cell_file["arc"] = [arc for arc in cell_file["arc"] if arc["timing_type"] != "clear"]
    misses = structure_misses(cell_file, cell_structure(typical, DFRTP))
    assert misses == ["kit timing clear on pin Q from RESET_B missing from the cell file"]


def test_later_types_needed(typical):
    cell_file = read_cell(DFRTP)
    cell_file["later"]["timing_types"].remove("recovery_rising")
    misses = structure_misses(cell_file, cell_structure(typical, DFRTP))
    assert misses == ["kit timing recovery_rising on pin RESET_B from CLK missing from the cell file"]


@pytest.mark.parametrize("cell_name, pin, timing_type, related", [
    ("sky130_fd_sc_hd__dlclkp_1", "GATE", "hold_rising", "CLK"),
    ("sky130_fd_sc_hd__dlxtp_1", "Q", "combinational", "D"),
    ("sky130_fd_sc_hd__sdfxtp_2", "SCE", "setup_rising", "CLK"),
    ("sky130_fd_sc_hd__edfxtp_1", "DE", "hold_rising", "CLK"),
])
def test_new_cell_missing_timing_type(typical, cell_name, pin, timing_type, related):
    cell_file = read_cell(cell_name)
    cell_file["arc"] = [arc for arc in cell_file["arc"]
                        if (arc["pin"], arc["timing_type"], arc["related_pin"]) != (pin, timing_type, related)]
    misses = structure_misses(cell_file, cell_structure(typical, cell_name))
    assert misses == [f"kit timing {timing_type} on pin {pin} from {related} missing from the cell file"]


def test_clock_gate_internal_pin_needed(typical):
    cell_file = read_cell("sky130_fd_sc_hd__dlclkp_1")
    del cell_file["pin"]["M0"]
    misses = structure_misses(cell_file, cell_structure(typical, "sky130_fd_sc_hd__dlclkp_1"))
    assert misses == ["pin M0 (internal) missing from the cell file"]
