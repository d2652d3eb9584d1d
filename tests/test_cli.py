import pytest

from etalon_drift import grids
from etalon_drift.cli import main

from helpers import CASES

ONE_CELL = CASES / "dfrtp_1.txt"
GEAR_SIZE = tuple(len(grids.load("tt-gear")[("sky130_fd_sc_hd__dfxtp_4", "D:setup_rising", "fall_constraint")][axis])
                  for axis in ("index_1", "index_2"))
GEAR_WORDS = f"outside the {GEAR_SIZE[0]} by {GEAR_SIZE[1]} grid"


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
    # one past the last point of dfxtp_4 D setup fall at tt-gear, on each axis
    (["run", "--config", "tt-gear", "--cells", str(CASES / "dfxtp_4.txt"), "--arc", "D:setup_rising:fall_constraint",
      "--point", f"{GEAR_SIZE[0]},{GEAR_SIZE[1] - 1}"], GEAR_WORDS),
    (["run", "--config", "tt-gear", "--cells", str(CASES / "dfxtp_4.txt"), "--arc", "D:setup_rising:fall_constraint",
      "--point", f"{GEAR_SIZE[0] - 1},{GEAR_SIZE[1]}"], GEAR_WORDS),
    (["run", "--config", "tt-gear", "--cells", str(CASES / "dfxtp_4.txt"), "--arc", "D:setup_rising:fall_constraint",
      "--point=-1,0"], GEAR_WORDS),
    (["liberty", "--config", "nokit", "-o", "build/nokit"], "nokit"),
], ids=["unknown config", "unknown config key", "missing cell list", "arc with two cells", "unknown arc",
        "unknown table", "point past the first axis", "point past the second axis", "point just past the first axis",
        "point just past the second axis", "point below the first axis", "liberty unknown config"])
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


def test_garbled_point_exits_2(capsys):
    with pytest.raises(SystemExit) as exit:
        main(["run", "--config", "tt-gear", "--cells", str(CASES / "dfxtp_4.txt"), "--point", "4"])
    assert exit.value.code == 2


def test_grids_start_from_a_config_of_the_same_corner_and_netlist_only(kit, tmp_path):
    from etalon_drift import grids
    from etalon_drift.config import load_config
    from etalon_drift.errors import InputError
    (tmp_path / "grids").mkdir()
    (tmp_path / "grids" / "tt-nominal.toml").write_text((CASES.parent.parent / "grids" / "tt-nominal.toml").read_text())
    gear, nominal, plain = (load_config(name, kit) for name in ("tt-gear", "tt-nominal", "tt-nominal-plain"))
    added = grids.seed(gear, nominal, tmp_path)
    assert grids.load("tt-gear", tmp_path) == grids.load("tt-nominal", tmp_path)
    assert len(added) == len(grids.load("tt-nominal", tmp_path)) == 44
    assert grids.seed(gear, nominal, tmp_path) == {}

    # a point that only tt-gear's refine added stays, and one that tt-nominal gains later is added
    key = ("sky130_fd_sc_hd__dfxtp_4", "D:setup_rising", "fall_constraint")
    gear_grids, nominal_grids = grids.load("tt-gear", tmp_path), grids.load("tt-nominal", tmp_path)
    gear_grids[key]["index_1"] = sorted(gear_grids[key]["index_1"] + [0.05])
    gear_grids[key]["runs"].append("gear-run")
    nominal_grids[key]["index_2"] = sorted(nominal_grids[key]["index_2"] + [0.06])
    grids.save("tt-gear", gear_grids, tmp_path)
    grids.save("tt-nominal", nominal_grids, tmp_path)
    assert grids.seed(gear, nominal, tmp_path) == {key: [[], [0.06]]}
    entry = grids.load("tt-gear", tmp_path)[key]
    assert 0.05 in entry["index_1"] and 0.06 in entry["index_2"] and "gear-run" in entry["runs"]
    with pytest.raises(InputError, match="differ in netlist"):
        grids.seed(plain, nominal, tmp_path)
    for name in ("tt-gear", "tt-nominal"):
        grids.path_of(name, tmp_path).unlink()
    with pytest.raises(InputError, match="no grids"):
        grids.seed(gear, nominal, tmp_path)
    with pytest.raises(InputError, match="its own grids"):
        grids.seed(nominal, nominal, tmp_path)
