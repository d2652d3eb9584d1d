import os
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

from etalon_drift import decks

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")


def kit_like_header():
    """Thresholds of the kind every sky130 Liberty header carries: 50 % delays, 20/80 slews."""
    return SimpleNamespace(
        input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
        output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
        slew_lower_threshold_pct_rise=20.0, slew_upper_threshold_pct_rise=80.0,
        slew_lower_threshold_pct_fall=20.0, slew_upper_threshold_pct_fall=80.0,
        slew_derate_from_library=1.0)


def ideal_bench(netlist, vdd=1.8):
    models = CASES / "ideal_models.lib"
    config = SimpleNamespace(name="ideal", models_path=models, section="ideal", temp=25.0, options="",
                             vdd=vdd, netlist="plain")
    return decks.Bench(config=config, levels=decks.Levels.from_header(kit_like_header(), vdd),
                       netlist=CASES / netlist, ports=PORTS, model_files=(models,))


def run_sta(script, environment, folder):
    """OpenSTA's output for a Tcl script, which must end without an error or a warning."""
    sta = shutil.which("sta")
    assert sta is not None, "OpenSTA (sta) is not on PATH"
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], cwd=folder, env=dict(os.environ, **environment),
                            capture_output=True, text=True, timeout=120)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert not re.search(r"^(Error|Warning)", text, re.M), text
    return text


def left_out_row(config_name, cell):
    """The pending row of a cell that a committed tt library leaves out, else None when the library holds it.

    A table that no committed library holds reaches no user, so a check of its values stands on the row."""
    kinds = {"tt-nominal-plain": "seq-plain", "tt-nominal": "seq-extracted"}
    if (ROOT / "lib" / config_name / f"{cell}.lib").is_file():
        return None
    row = f"{kinds[config_name]}:liberty:{cell}/tt_025C_1v80/present"
    pending = (ROOT / "signoff" / "pending").read_text()
    assert re.search(rf"^{re.escape(row)}\s", pending, re.M), f"{cell} is not written and has no row {row}"
    return row
