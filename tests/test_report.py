import json

import pytest

from etalon_drift.cli import main
from etalon_drift.errors import InputError
from etalon_drift.report import plain_vs_extracted

CELL = "sky130_fd_sc_hd__dfrtp_1"
RECORDS = {"gds_sha256": "4cecc30f5c586ec904d7dc9c56d5b48f90a9af72ddcc5ccc6d5fc2691c420e8b",
           "wiring_fF": "14.7765"}


def arcs(scale):
    """Two-by-two tables whose corners all differ, scaled for the extracted side."""
    delay = {"cell_rise": [[0.1631 * scale, 0.2], [0.3, 0.4]],
             "cell_fall": [[0.1817 * scale, 0.21], [0.31, 0.41]]}
    setup = {"rise_constraint": [[0.0427 * scale, 0.05], [0.06, 0.07]],
             "fall_constraint": [[0.0838, 0.09], [0.1, -0.011 * scale]]}
    hold = {"rise_constraint": [[-0.0217, -0.03], [-0.04, -0.05 * scale]],
            "fall_constraint": [[-0.0361, -0.02], [-0.01, -0.005]]}
    return [
        {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "index_1": [0.01, 1.5],
         "index_2": [0.0005, 0.174876], "tables": delay},
        {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "index_1": [0.01, 1.5],
         "index_2": [0.01, 1.5], "tables": setup},
        {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "index_1": [0.01, 1.5],
         "index_2": [0.01, 1.5], "tables": hold},
    ]


def write_run(build, config, run_id, result):
    folder = build / "results" / config / run_id
    folder.mkdir(parents=True)
    (folder / "run.json").write_text(json.dumps({"run_id": run_id, "partial": False}))
    (folder / f"{CELL}.json").write_text(result if isinstance(result, str) else json.dumps(result))
    (build / "results" / config / "latest").symlink_to(run_id)


@pytest.fixture
def build(tmp_path):
    write_run(tmp_path, "plain", "run-plain", {"cell": CELL, "arcs": arcs(1.0)})
    write_run(tmp_path, "extracted", "run-extracted",
              {"cell": CELL, "arcs": arcs(2.0), "netlist": {"records": RECORDS}})
    return tmp_path


def rows(text, title):
    block = text.split(f"## {CELL} {title}")[1].split("\n## ")[0]
    return [line for line in block.splitlines() if line.startswith("| 0") or line.startswith("| 1")]


def test_report_names_both_runs(build):
    text = plain_vs_extracted(build, "plain", "extracted", [CELL], "etalon-drift report")
    assert "run run-plain (plain) and run run-extracted (extracted)" in text
    assert f"| {CELL} | 14.78 | 4cecc30f5c58 |" in text


def test_report_changes_by_hand(build):
    text = plain_vs_extracted(build, "plain", "extracted", [CELL], "etalon-drift report")

    # 163.1 ps doubled is 326.2 ps, +100 %; 42.7 ps doubled is 85.4 ps, +42.7 ps
    assert rows(text, "clock-to-Q")[0] == "| 0.01 | 0.0005 | 163.1 | 326.2 | +100.0 | 181.7 | 363.4 | +100.0 |"
    assert rows(text, "setup")[0] == "| 0.01 | 0.01 | 42.7 | 85.4 | +42.7 | 83.8 | 83.8 | +0.0 |"

    # last corner of each table: a negative constraint keeps its sign
    assert rows(text, "setup")[3] == "| 1.5 | 1.5 | 70.0 | 70.0 | +0.0 | -11.0 | -22.0 | -11.0 |"
    assert rows(text, "hold")[3] == "| 1.5 | 1.5 | -50.0 | -100.0 | -50.0 | -5.0 | -5.0 | +0.0 |"


def test_report_refuses_other_grids(build):
    result = json.loads((build / "results" / "extracted" / "run-extracted" / f"{CELL}.json").read_text())
    result["arcs"][1]["index_2"] = [0.01, 1.0]
    (build / "results" / "extracted" / "run-extracted" / f"{CELL}.json").write_text(json.dumps(result))
    with pytest.raises(InputError, match="different grids"):
        plain_vs_extracted(build, "plain", "extracted", [CELL], "etalon-drift report")


def test_report_refuses_a_netlist_without_records(tmp_path):
    write_run(tmp_path, "plain", "run-plain", {"cell": CELL, "arcs": arcs(1.0)})
    write_run(tmp_path, "extracted", "run-extracted", {"cell": CELL, "arcs": arcs(2.0)})
    with pytest.raises(InputError, match="no extracted netlist records"):
        plain_vs_extracted(tmp_path, "plain", "extracted", [CELL], "etalon-drift report")


@pytest.mark.parametrize("result", ["{\"cell\": ", None], ids=["garbled", "missing"])
def test_report_bad_result_exits_2(tmp_path, capsys, result):
    write_run(tmp_path, "plain", "run-plain", {"cell": CELL, "arcs": arcs(1.0)})
    if result is None:
        (tmp_path / "results" / "extracted").mkdir(parents=True)
    else:
        write_run(tmp_path, "extracted", "run-extracted", result)
    cells = tmp_path / "cells.txt"
    cells.write_text(CELL + "\n")
    code = main(["--build", str(tmp_path), "report", "--plain", "plain", "--extracted", "extracted",
                 "--cells", str(cells), "-o", str(tmp_path / "report.md")])
    assert code == 2
    assert not (tmp_path / "report.md").exists()
    assert "extracted" in capsys.readouterr().err
