from pathlib import Path

import pytest

from etalon_drift import kit_lef, kit_liberty, kit_models, kit_spice
from etalon_drift.errors import InputError
from etalon_drift.kit import Kit

CASES = Path(__file__).resolve().parent / "cases"
DFRTP = "sky130_fd_sc_hd__dfrtp_1"


# KIT ROOT

def test_root_nokit():
    with pytest.raises(InputError, match="nokit"):
        Kit(CASES / "nokit")


def test_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(InputError, match="PDK_ROOT"):
        Kit()


# REFERENCE LIBERTY

@pytest.mark.parametrize("section, vdd, temp, name", [
    ("tt", 1.80, 25, "sky130_fd_sc_hd__tt_025C_1v80.lib"),
    ("ss", 1.60, 100, "sky130_fd_sc_hd__ss_100C_1v60.lib"),
    ("ff", 1.95, -40, "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
])
def test_reference(kit, section, vdd, temp, name):
    assert kit.reference_liberty(section, vdd, temp).name == name


@pytest.mark.parametrize("vdd, temp", [(1.80 + 2e-6, 25), (1.80, 25 - 2e-6)])
def test_reference_just_past_tolerance(kit, vdd, temp):
    with pytest.raises(InputError, match="no Liberty file for process tt"):
        kit.reference_liberty("tt", vdd, temp)


@pytest.mark.parametrize("vdd, temp", [(1.80 + 0.5e-6, 25), (1.80, 25 - 0.5e-6)])
def test_reference_within_tolerance(kit, vdd, temp):
    assert kit.reference_liberty("tt", vdd, temp).name == "sky130_fd_sc_hd__tt_025C_1v80.lib"


def test_ccsnoise_excluded(kit):
    names = [path.name for path in kit.liberty_files()]
    assert "sky130_fd_sc_hd__ff_n40C_1v95.lib" in names
    assert not any(name.endswith("_ccsnoise.lib") for name in names)
    assert any(path.name.endswith("_ccsnoise.lib") for path in kit.liberty_dir.glob("*.lib"))


def test_typical(kit, typical):
    assert typical == kit.reference_liberty("tt", 1.8, 25)


def test_reference_none(kit):
    with pytest.raises(InputError) as error:
        kit.reference_liberty("tt", 1.23, 25)
    message = str(error.value)
    assert "no Liberty file for process tt, 1.23 V, 25 C" in message
    assert "sky130_fd_sc_hd__tt_025C_1v80.lib (process tt, 1.8 V, 25 C)" in message
    assert "sky130_fd_sc_hd__ss_100C_1v60.lib (process ss, 1.6 V, 100 C)" in message


def test_reference_process_differs(kit):
    with pytest.raises(InputError, match="no Liberty file for process ss, 1.8 V, 25 C"):
        kit.reference_liberty("ss", 1.80, 25)


def test_reference_more_than_one():
    kit = Kit(CASES / "kit_two_typical")
    with pytest.raises(InputError) as error:
        kit.reference_liberty("tt", 1.80, 25)
    message = str(error.value)
    assert "2 Liberty files for process tt" in message
    assert "sky130_fd_sc_hd__tt_025C_1v80.lib (process tt" in message
    assert "sky130_fd_sc_hd__tt_025C_1v80_alt.lib (process tt" in message


# HEADER

def test_header_typical(typical):
    header = kit_liberty.header(typical)
    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.time_unit == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert (header.input_threshold_pct_rise, header.input_threshold_pct_fall) == (50, 50)
    assert (header.output_threshold_pct_rise, header.output_threshold_pct_fall) == (50, 50)
    assert (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise) == (20, 80)
    assert (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall) == (20, 80)
    assert header.slew_derate_from_library == 1
    assert header.operating_conditions.name == header.default_operating_conditions
    assert ("VPWR", 1.8) in header.voltage_map


def test_header_bare_units():
    header = kit_liberty.header(CASES / "header_bare_units.lib")
    assert header.time_unit == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")


def test_header_no_slew_derate():
    with pytest.raises(InputError, match="header_no_slew_derate.lib: attribute slew_derate_from_library"):
        kit_liberty.header(CASES / "header_no_slew_derate.lib")


def test_header_garbled():
    with pytest.raises(InputError, match="header_garbled.lib: library header does not parse"):
        kit_liberty.header(CASES / "header_garbled.lib")


def test_header_missing():
    with pytest.raises(InputError, match="not found"):
        kit_liberty.header(CASES / "nokit.lib")


# CELL GRIDS AND STRUCTURE

def test_setup_grid(typical):
    setup = [t for t in kit_liberty.cell_timing(typical, DFRTP)
             if t.pin == "D" and t.timing_type == "setup_rising"]
    assert len(setup) == 1
    assert setup[0].related_pin == "CLK"
    for table in setup[0].tables:
        assert setup[0].index_1[table] == [0.01, 0.5, 1.5]
        assert setup[0].index_2[table] == [0.01, 0.5, 1.5]


def test_delay_grid(typical):
    edge = [t for t in kit_liberty.cell_timing(typical, DFRTP)
            if t.pin == "Q" and t.timing_type == "rising_edge"]
    assert len(edge) == 1
    assert edge[0].tables == ("cell_fall", "cell_rise", "fall_transition", "rise_transition")
    index_1, index_2 = edge[0].index_1["cell_rise"], edge[0].index_2["cell_rise"]
    assert (len(index_1), index_1[0]) == (7, 0.01)
    assert (len(index_2), index_2[0]) == (7, 0.0005)


def test_one_dimensional_grid(typical):
    pulse = [t for t in kit_liberty.cell_timing(typical, DFRTP)
             if t.pin == "CLK" and t.timing_type == "min_pulse_width"]
    assert pulse and all(t.index_2[table] == [] for t in pulse for table in t.tables)


def test_structure(typical):
    pins = kit_liberty.cell_structure(typical, DFRTP)
    assert sorted(pins) == ["CLK", "D", "Q", "RESET_B"]
    assert pins["CLK"].clock and not pins["D"].clock
    assert pins["Q"].direction == "output" and pins["Q"].function == "IQ"
    assert ("clear", "RESET_B") in pins["Q"].timing


def test_unknown_cell(kit, typical):
    with pytest.raises(InputError, match="nokit_cell"):
        kit_liberty.cell_group(typical, "nokit_cell")
    with pytest.raises(InputError, match="nokit_cell"):
        kit_lef.cell_size(kit.lef_file, "nokit_cell")
    with pytest.raises(InputError, match="nokit_cell"):
        kit_spice.subckt(kit.spice_file, "nokit_cell")


# LAYOUT AND NETLIST

def test_lef_size(kit):
    assert kit_lef.cell_size(kit.lef_file, DFRTP) == (9.2, 2.72)


def test_subckt(kit):
    subckt = kit_spice.subckt(kit.spice_file, DFRTP)
    assert subckt.ports == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert subckt.text.startswith(f".subckt {DFRTP} ")
    assert subckt.text.rstrip().endswith(".ends")
    assert subckt.source == kit.spice_file and len(subckt.sha256) == 64


# MODEL FILES

def test_model_files_kit(kit):
    top = kit.libs_tech / "combined" / "sky130.lib.spice"
    files = kit_models.model_files(top, "tt")
    assert files[0] == top
    assert kit.libs_tech / "combined" / "corners" / "tt.spice" in files
    assert any((kit.libs_ref / "sky130_fd_pr") in path.parents for path in files)
    assert len(files) == len(set(files))


def test_model_files_tree():
    tree = CASES / "models_tree"
    assert kit_models.model_files(tree / "top.lib.spice", "tt") == [
        tree / "top.lib.spice",
        tree / "corner" / "tt.spice",
        tree / "device" / "fet.spice",
        tree / "shared.lib.spice",
        tree / "device" / "base.spice",
    ]
    assert kit_models.model_files(tree / "top.lib.spice", "SS") == [
        tree / "top.lib.spice",
        tree / "corner" / "ss.spice",
    ]


def test_model_files_missing_include():
    top = CASES / "models_missing_include" / "top.lib.spice"
    with pytest.raises(InputError, match=r"models_missing_include/corner/tt\.spice:2: .*nokit\.spice"):
        kit_models.model_files(top, "tt")


def test_model_files_unknown_section():
    with pytest.raises(InputError, match="section nokit not defined"):
        kit_models.model_files(CASES / "models_tree" / "top.lib.spice", "nokit")
