import re
from pathlib import Path

import pytest

from helpers import run_sta

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tcl" / "sta" / "clock_gate.tcl"
NETLIST = ROOT / "tests" / "cases" / "clock_gate_top.v"
GATING_END = "Endpoint: gate (rising clock gating-check end-point clocked by clk)"


def report(libraries, tmp_path):
    return run_sta(SCRIPT, {"ETALON_LIBERTY": " ".join(str(path) for path in libraries),
                            "ETALON_NETLIST": str(NETLIST)}, tmp_path)


def checks(text):
    """Endpoint and the library check of each path reported, in order."""
    paths = text.split("Startpoint:")[1:]
    assert len(paths) == 2, text
    found = []
    for path in paths:
        endpoint = re.search(r"^Endpoint: .*$", path, re.M)
        check = re.search(r"library (setup|hold) time", path)
        assert endpoint and check, path
        found.append((endpoint.group(0), check.group(1)))
    return found


@pytest.mark.parametrize("config", ["tt-nominal-plain", "tt-nominal"])
def test_gate_is_a_clock_gating_check(config, tmp_path):
    libraries = [ROOT / "lib" / config / f"sky130_fd_sc_hd__{cell}.lib" for cell in ("dlclkp_1", "dfrtp_1")]
    assert checks(report(libraries, tmp_path)) == [(GATING_END, "setup"), (GATING_END, "hold")]


def test_without_gating_attributes_gate_is_a_flop_end(tmp_path):
    text = (ROOT / "lib" / "tt-nominal" / "sky130_fd_sc_hd__dlclkp_1.lib").read_text()
    bare = tmp_path / "bare.lib"
    bare.write_text("\n".join(line for line in text.splitlines()
                              if "clock_gating_integrated_cell" not in line and "clock_gate_" not in line))
    found = checks(report([bare, ROOT / "lib" / "tt-nominal" / "sky130_fd_sc_hd__dfrtp_1.lib"], tmp_path))
    assert [endpoint for endpoint, _ in found] == [
        "Endpoint: gate (rising edge-triggered flip-flop clocked by clk)"] * 2


def test_missing_library_fails(tmp_path):
    with pytest.raises(AssertionError):
        report([tmp_path / "nokit.lib"], tmp_path)
