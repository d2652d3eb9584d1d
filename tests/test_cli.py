import pytest

from etalon_drift.cli import main

from helpers import CASES

ONE_CELL = CASES / "dfrtp_1.txt"


def run(capsys, *args):
    code = main(list(args))
    return code, capsys.readouterr().err


@pytest.mark.parametrize("args, words", [
    (["run", "--config", "nokit"], "nokit"),
    (["run", "--config", str(CASES / "config_unknown_key.toml")], "config_unknown_key.toml"),
    (["run", "--config", "tt-nominal-plain", "--cells", str(CASES / "nokit.txt")], "nokit.txt"),
    (["run", "--config", "tt-nominal-plain", "--cells", str(CASES / "sample.txt"), "--arc", "D:setup_rising"],
     "one cell"),
    (["run", "--config", "tt-nominal-plain", "--cells", str(ONE_CELL), "--arc", "D:nokit"], "no arc D:nokit"),
    (["run", "--config", "tt-nominal-plain", "--cells", str(ONE_CELL), "--arc", "D:setup_rising:nokit"],
     "rise_constraint or fall_constraint"),
    (["run", "--config", "tt-nominal-plain", "--cells", str(ONE_CELL), "--arc", "D:setup_rising",
      "--point", "40,0"], "is outside the"),
    (["run", "--config", "tt-nominal-plain", "--cells", str(ONE_CELL), "--arc", "D:setup_rising",
      "--point", "0,40"], "is outside the"),
    (["liberty", "--config", "nokit", "-o", "build/nokit"], "nokit"),
], ids=["unknown config", "unknown config key", "missing cell list", "arc with two cells", "unknown arc",
        "unknown table", "point past the first axis", "point past the second axis", "liberty unknown config"])
def test_unusable_input_exits_2(capsys, args, words):
    code, err = run(capsys, *args)
    assert code == 2
    assert words in err


def test_garbled_cell_list_exits_2(capsys, tmp_path):
    cells = tmp_path / "cells.txt"
    cells.write_text("sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfxtp_4\n")
    code, err = run(capsys, "run", "--config", "tt-nominal-plain", "--cells", str(cells))
    assert code == 2 and "cells.txt:1" in err


def test_unknown_cell_exits_2(capsys, tmp_path):
    cells = tmp_path / "cells.txt"
    cells.write_text("nokit_cell\n")
    code, err = run(capsys, "run", "--config", "tt-nominal-plain", "--cells", str(cells))
    assert code == 2 and "unknown cell nokit_cell" in err


def test_liberty_refuses_a_config_without_runs(capsys, tmp_path):
    code, err = run(capsys, "--build", str(tmp_path), "liberty", "--config", "tt-nominal-plain",
                    "-o", str(tmp_path / "lib"))
    assert code == 2 and "no complete run" in err
