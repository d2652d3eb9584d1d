import json
import math
from pathlib import Path

import pytest

from etalon_drift.cli import main
from etalon_drift.errors import InputError
from etalon_drift.report import plain_vs_extracted

CASES = Path(__file__).resolve().parent / "cases"
CELL = "sky130_fd_sc_hd__dfrtp_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
ENABLE = "sky130_fd_sc_hd__edfxtp_1"
RECORDS = {"gds_sha256": "4cecc30f5c586ec904d7dc9c56d5b48f90a9af72ddcc5ccc6d5fc2691c420e8b",
           "wiring_fF": "14.7765"}
PUSHOUT = {"output": "Q", "criterion": {"rise_constraint": "pushout", "fall_constraint": "pushout"},
           "delay_from": {"rise_constraint": "CLK", "fall_constraint": "CLK"}}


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
         "index_2": [0.01, 1.5], "tables": setup, **PUSHOUT},
        {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "index_1": [0.01, 1.5],
         "index_2": [0.01, 1.5], "tables": hold, **PUSHOUT},
    ]


def write_run(build, config, run_id, result, cell=CELL):
    folder = build / "results" / config / run_id
    folder.mkdir(parents=True)
    (folder / "run.json").write_text(json.dumps({"run_id": run_id, "partial": False}))
    (folder / f"{cell}.json").write_text(result if isinstance(result, str) else json.dumps(result))
    (build / "results" / config / "latest").symlink_to(run_id)


def write_case(build, cell, short, change=None):
    case = json.loads((CASES / f"report_{short}.json").read_text())
    if change:
        change(case)
    write_run(build, "plain", "run-plain", case["plain"], cell)
    write_run(build, "extracted", "run-extracted", case["extracted"], cell)
    return build


def section(text, heading):
    """Tables of one section, each as its list of lines."""
    block = text.split(f"\n## {heading}\n")[1].split("\n## ")[0]
    return [part.splitlines() for part in block.strip().split("\n\n") if part.startswith("|")]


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


def test_report_latch_arcs(tmp_path):
    write_case(tmp_path, LATCH, "dlxtp_1")
    text = plain_vs_extracted(tmp_path, "plain", "extracted", [LATCH], "etalon-drift report")
    assert text == plain_vs_extracted(tmp_path, "plain", "extracted", [LATCH], "etalon-drift report")
    assert f"| {LATCH} | 9.43 | 9b1f03c2d7e4 |" in text

    # D to Q: 200 ps to 250 ps is +25 %, 220 ps to 242 ps is +10 %
    combinational = section(text, f"{LATCH} combinational delay (Q combinational from D)")
    assert combinational == [[
        "| D transition (ns) | load (pF) | cell_rise plain | cell_rise extracted | change % "
        "| cell_fall plain | cell_fall extracted | change % |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
        "| 0.01 | 0.0005 | 200.0 | 250.0 | +25.0 | 220.0 | 242.0 | +10.0 |",
        "| 0.01 | 0.16 | 350.0 | 400.0 | +14.3 | 360.0 | 380.0 | +5.6 |",
        "| 1.5 | 0.0005 | 280.0 | 330.0 | +17.9 | 300.0 | 330.0 | +10.0 |",
        "| 1.5 | 0.16 | 450.0 | 500.0 | +11.1 | 470.0 | 500.0 | +6.4 |"]]

    # the latch's setup times pushout from D, its hold a glitch bound
    setup = f"{LATCH} setup (D setup_falling from GATE)"
    assert (f"## {setup}\n\nAs second criterion, rise_constraint used pushout (the delay from D to Q stays "
            "within 1.10 times its relaxed value) and fall_constraint used pushout (the delay from D to Q stays "
            "within 1.10 times its relaxed value).\n") in text
    assert section(text, setup)[0][0].startswith("| GATE transition (ns) | D transition (ns) | rise_constraint plain")
    assert section(text, setup)[0][2] == "| 0.01 | 0.01 | 120.0 | 135.0 | +15.0 | 150.0 | 160.0 | +10.0 |"
    assert ("As second criterion, rise_constraint used the glitch bound (Q stays within 10 % of the swing from "
            "its rail) and fall_constraint used the glitch bound (Q stays within 10 % of the swing from its rail)."
            in text)
    assert f"## {LATCH} clock-to-Q (Q rising_edge from GATE)" in text
    assert f"## {LATCH} hold (D hold_falling from GATE)" in text


def test_report_side_states(tmp_path):
    write_case(tmp_path, ENABLE, "edfxtp_1")
    text = plain_vs_extracted(tmp_path, "plain", "extracted", [ENABLE], "etalon-drift report")
    written, states = section(text, f"{ENABLE} setup (DE setup_rising from CLK)")
    assert "the delay from CLK to Q stays within 1.10 times" in text
    assert "fall_constraint used the glitch bound (Q stays within 10 %" in text
    assert "The written value is the larger of the states at each point." in text

    # state 0 is the larger at the first corner, state 1 at the second
    assert written[2] == "| 0.01 | 0.01 | 190.0 | 200.0 | +10.0 | -40.0 | -30.0 | +10.0 |"
    assert states[0] == ("| CLK transition (ns) | DE transition (ns) "
                         "| rise_constraint D=1 Q=0 stores 1 | rise_constraint D=0 Q=1 stores 0 "
                         "| rise_constraint written "
                         "| fall_constraint D=1 Q=0 stores 0 | fall_constraint D=0 Q=1 stores 1 "
                         "| fall_constraint written |")
    assert states[2:] == ["| 0.01 | 0.01 | 200.0 | 180.0 | 200.0 | -50.0 | -30.0 | -30.0 |",
                          "| 0.01 | 1.5 | 110.0 | 130.0 | 130.0 | 20.0 | 10.0 | 20.0 |",
                          "| 1.5 | 0.01 | 150.0 | 170.0 | 170.0 | 40.0 | 60.0 | 60.0 |",
                          "| 1.5 | 1.5 | 300.0 | 250.0 | 300.0 | 90.0 | 80.0 | 90.0 |"]


def drop_criterion(case):
    del case["extracted"]["arcs"][2]["criterion"]


def drop_combinational(case):
    del case["extracted"]["arcs"][1]


def lower_written(case):
    case["extracted"]["arcs"][0]["tables"]["rise_constraint"][0][0] = 0.18


@pytest.mark.parametrize("short, cell, change, message", [
    ("dlxtp_1", LATCH, drop_criterion, "D setup_falling from GATE has criterion None"),
    ("dlxtp_1", LATCH, drop_combinational, r"\(extracted\) has no .*dlxtp_1 Q combinational from D arc"),
    ("edfxtp_1", ENABLE, lower_written, "written rise_constraint at 0.01, 0.01 is not the larger"),
], ids=["no-criterion", "missing-arc", "written-not-larger"])
def test_report_refuses_incomplete_arcs(tmp_path, short, cell, change, message):
    write_case(tmp_path, cell, short, change)
    with pytest.raises(InputError, match=message):
        plain_vs_extracted(tmp_path, "plain", "extracted", [cell], "etalon-drift report")


def delay_arc(index_1, index_2, scale):
    """A clock-to-Q arc whose delays follow its index values, so that a point read from the wrong
    position shows another change."""
    table = [[(0.1 + first + 2 * second) * scale for second in index_2] for first in index_1]
    return {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "index_1": index_1,
            "index_2": index_2, "tables": {"cell_rise": table, "cell_fall": [row[:] for row in table]}}


def write_delay_runs(build, plain_arc, extracted_arc):
    write_run(build, "plain", "run-plain", {"cell": CELL, "arcs": [plain_arc]})
    write_run(build, "extracted", "run-extracted",
              {"cell": CELL, "arcs": [extracted_arc], "netlist": {"records": RECORDS}})


SLEWS = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5]
LOADS = [0.0005, 0.001, 0.003, 0.008, 0.02, 0.05, 0.16]
SLEWS_3 = [0.01, 0.1, 1.5]
LOADS_3 = [0.0005, 0.008, 0.16]


@pytest.mark.parametrize("plain, extracted, sentence", [
    ((SLEWS_3, LOADS_3), (SLEWS, LOADS),
     "The extracted run holds 7 by 7 points, of which the 3 by 3 that the plain run also holds are shown."),
    ((SLEWS, LOADS), (SLEWS_3, LOADS_3),
     "The plain run holds 7 by 7 points, of which the 3 by 3 that the extracted run also holds are shown."),
    ((sorted(SLEWS_3 + [0.5]), LOADS_3), (SLEWS_3, sorted(LOADS_3 + [0.02])),
     "The plain run holds 4 by 3 points and the extracted run 3 by 4, of which the 3 by 3 that both hold "
     "are shown."),
], ids=["extracted-holds-more", "plain-holds-more", "each-holds-more"])
def test_report_delays_at_common_points(tmp_path, plain, extracted, sentence):
    write_delay_runs(tmp_path, delay_arc(*plain, 1.0), delay_arc(*extracted, 1.25))
    text = plain_vs_extracted(tmp_path, "plain", "extracted", [CELL], "etalon-drift report")
    assert f"## {CELL} clock-to-Q (Q rising_edge from CLK)\n\n{sentence}\n\n|" in text

    # every common point, each 25 % slower, and no other
    shown = rows(text, "clock-to-Q")
    assert [row.split(" | ")[:2] for row in shown] == [[f"| {first:g}", f"{second:g}"]
                                                       for first in SLEWS_3 for second in LOADS_3]
    assert all(row.endswith(" | +25.0 |") and row.count("+25.0") == 2 for row in shown)


def test_report_same_grids_need_no_sentence(build):
    text = plain_vs_extracted(build, "plain", "extracted", [CELL], "etalon-drift report")
    assert " points, of which " not in text


@pytest.mark.parametrize("index", ["index_1", "index_2"])
def test_report_refuses_delays_without_a_common_value(tmp_path, index):
    plain = delay_arc([0.01, 1.5], [0.0005, 0.16], 1.0)
    extracted = delay_arc([0.01, 1.5], [0.0005, 0.16], 1.25)

    # one value in common is enough, a value one float step away is not the same value
    plain[index] = plain[index][:1] + [7.0]
    write_delay_runs(tmp_path / "one", plain, extracted)
    text = plain_vs_extracted(tmp_path / "one", "plain", "extracted", [CELL], "etalon-drift report")
    assert len(rows(text, "clock-to-Q")) == 2
    plain[index][0] = math.nextafter(plain[index][0], 1.0)
    write_delay_runs(tmp_path / "none", plain, extracted)
    with pytest.raises(InputError, match=f"dfrtp_1 Q rising_edge from CLK: the two runs share no {index} value"):
        plain_vs_extracted(tmp_path / "none", "plain", "extracted", [CELL], "etalon-drift report")


def test_report_refuses_constraint_grids_that_differ(build):
    """A constraint arc whose extracted grid holds every plain point and one more still fails."""
    path = build / "results" / "extracted" / "run-extracted" / f"{CELL}.json"
    result = json.loads(path.read_text())
    setup = result["arcs"][1]
    setup["index_2"] = [0.01, 0.5, 1.5]
    for table in setup["tables"].values():
        for row in table:
            row.insert(1, 0.06)
    path.write_text(json.dumps(result))
    with pytest.raises(InputError, match="D setup_rising from CLK: the two runs have different grids"):
        plain_vs_extracted(build, "plain", "extracted", [CELL], "etalon-drift report")


def test_report_summary(tmp_path):
    write_case(tmp_path, CELL, "summary")
    text = plain_vs_extracted(tmp_path, "plain", "extracted", [CELL], "etalon-drift report")
    assert text.index("## Wiring capacitance") < text.index("## Summary") < text.index(f"## {CELL} clock-to-Q")

    # cell_fall changes less at the smallest load than at the largest in the clock arc, and more in the clear
    # arc. The extracted third load (+500 %) is not shown and must count nowhere.
    assert section(text, "Summary") == [[
        "| table | unit | median | points | median at smallest load | points | median at largest load | points |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
        "| cell_rise | % | +7.0 | 4 | +15.0 | 2 | +3.0 | 2 |",
        "| cell_fall | % | +6.0 | 8 | +5.0 | 4 | +7.0 | 4 |",
        "| setup rise_constraint | ps | +2.5 | 4 |  |  |  |  |",
        "| setup fall_constraint | ps | +6.0 | 4 |  |  |  |  |",
        "| hold rise_constraint | ps | -1.0 | 4 |  |  |  |  |",
        "| hold fall_constraint | ps | -3.0 | 4 |  |  |  |  |"]]


def test_report_summary_without_delays(tmp_path):
    write_case(tmp_path, ENABLE, "edfxtp_1")
    text = plain_vs_extracted(tmp_path, "plain", "extracted", [ENABLE], "etalon-drift report")
    summary = section(text, "Summary")[0]
    assert summary[2] == "| cell_rise | % | none | 0 | none | 0 | none | 0 |"
    assert summary[6] == "| hold rise_constraint | ps | none | 0 |  |  |  |  |"


def drop_cell_fall(arc):
    del arc["tables"]["cell_fall"]


def garble_unshown_value(arc):
    arc["tables"]["cell_rise"][1][1] = "n/a"


def repeat_load(arc):
    arc["index_2"][1] = arc["index_2"][0]


def garble_load(arc):
    arc["index_2"][1] = "0.001"


@pytest.mark.parametrize("change, message", [
    (drop_cell_fall, "run run-extracted: .* has no cell_fall table"),
    (garble_unshown_value, "cell_rise has no value at 0.02, 0.001 \\(found 'n/a'\\)"),
    (repeat_load, "index_2 holds a value twice"),
    (garble_load, "index_2 is not a list of numbers"),
], ids=["missing-table", "non-numeric-value", "repeated-load", "non-numeric-load"])
def test_report_refuses_garbled_delays(tmp_path, change, message):
    extracted = delay_arc(SLEWS, LOADS, 1.25)
    change(extracted)
    write_delay_runs(tmp_path, delay_arc(SLEWS_3, LOADS_3, 1.0), extracted)
    with pytest.raises(InputError, match=message):
        plain_vs_extracted(tmp_path, "plain", "extracted", [CELL], "etalon-drift report")
