import os
import re
import subprocess

import pytest

from etalon_drift import decks
from etalon_drift.characterize import plain_netlist
from etalon_drift.config import load_config
from etalon_drift.kit import Kit

from helpers import CASES

# end of the clock ramp plus the settling window of the aborted step, in seconds
END = 3.865e-09 + 3.53834e-09


def run(tmp_path, stop):
    kit = Kit()
    config = load_config("tt-nominal-plain", kit)
    netlist, _ = plain_netlist(kit, "sky130_fd_sc_hd__edfxtp_1", tmp_path)
    deck = (CASES / "stop_time_abort.sp").read_text().format(models=config.models_path, netlist=netlist,
                                                             stop=f"{stop:.6e}")
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, HOME=str(tmp_path)))
    return result.stdout + result.stderr


def test_a_whole_number_of_steps_aborts_where_half_a_step_more_runs_through(tmp_path):
    whole = run(tmp_path, 741e-11)
    assert "Timestep too small" in whole, "the case no longer reproduces ngspice's abort at its stop time"

    stop = decks.stop_time(END)
    assert stop == pytest.approx(7.415e-09, abs=1e-18)
    half = run(tmp_path, stop)
    assert not re.search(r"timestep too small|abort", half, re.IGNORECASE), half
    gap = float(re.search(r"gap=(\S+)", half).group(1))
    assert abs(gap) < 1e-21
