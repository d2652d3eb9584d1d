import copy
import tomllib
from pathlib import Path

import pytest

from etalon_drift.kit import Kit, structure_misses

CELL_FILES = sorted((Path(__file__).resolve().parents[1] / "cells").glob("*.toml"))
DFRTP = "sky130_fd_sc_hd__dfrtp_1"


def read_cell(name):
    return tomllib.loads((CELL_FILES[0].parent / f"{name}.toml").read_text())


def test_cell_files_present():
    assert CELL_FILES


@pytest.mark.parametrize("path", CELL_FILES, ids=lambda path: path.stem)
def test_cell_file_matches_kit(kit, typical, path):
    cell_file = tomllib.loads(path.read_text())
    assert cell_file["cell"] == path.stem
    assert structure_misses(cell_file, kit.cell_structure(typical, cell_file["cell"])) == []


# MADE-UP CELL FILES

def test_missing_pin(kit, typical):
    cell_file = read_cell(DFRTP)
    del cell_file["pin"]["RESET_B"]
    misses = structure_misses(cell_file, kit.cell_structure(typical, DFRTP))
    assert misses == ["pin RESET_B (input) missing from the cell file"]


def test_wrong_direction(kit, typical):
    cell_file = read_cell(DFRTP)
    cell_file["pin"]["D"]["direction"] = "output"
    misses = structure_misses(cell_file, kit.cell_structure(typical, DFRTP))
    assert misses == ["pin D is output in the cell file, input in the kit"]


def test_extra_timing_type(kit, typical):
    cell_file = read_cell(DFRTP)
    extra = copy.deepcopy(cell_file["arc"][0])
    extra["timing_type"] = "falling_edge"
    cell_file["arc"].append(extra)
    misses = structure_misses(cell_file, kit.cell_structure(typical, DFRTP))
    assert misses == ["cell file timing falling_edge on pin Q is not in the kit"]


def test_missing_arc(kit, typical):
    cell_file = read_cell(DFRTP)
    cell_file["arc"] = [arc for arc in cell_file["arc"] if arc["timing_type"] != "clear"]
    misses = structure_misses(cell_file, kit.cell_structure(typical, DFRTP))
    assert misses == ["kit timing clear on pin Q from RESET_B missing from the cell file"]


def test_later_types_needed(kit, typical):
    cell_file = read_cell(DFRTP)
    cell_file["later"]["timing_types"].remove("recovery_rising")
    misses = structure_misses(cell_file, kit.cell_structure(typical, DFRTP))
    assert misses == ["kit timing recovery_rising on pin RESET_B from CLK missing from the cell file"]
