import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"
CORNER_CONFIGS = {
    "seq-plain": {"tt_025C_1v80": "tt-nominal-plain", "ss_100C_1v60": "ss-hot-plain",
                  "ff_n40C_1v95": "ff-cold-plain"},
    "seq-extracted": {"tt_025C_1v80": "tt-nominal", "ss_100C_1v60": "ss-hot", "ff_n40C_1v95": "ff-cold"},
}
GATES = re.compile(r":(reference|arcs|unseen|timed|median)", re.IGNORECASE)


def rows(text):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        assert len(parts) == 2 and parts[1].strip(), f"pending:{number}: a row is a key and a reason"
        assert parts[0] not in found, f"pending:{number}: {parts[0]} is listed twice"
        found[parts[0]] = parts[1]
    return found


def gate_rows(found):
    return [key for key in found if GATES.search(key)]


def test_no_accuracy_gate_is_pending():
    assert gate_rows(rows(PENDING.read_text())) == []


def test_gate_rows_are_caught():
    sample = "seq-plain:reference:tt_025C_1v80  missed\netalon-drift:unseen:dfrtp_1  missed\nx:liberty:a  ok\n"
    assert gate_rows(rows(sample)) == ["seq-plain:reference:tt_025C_1v80", "etalon-drift:unseen:dfrtp_1"]


@pytest.mark.parametrize("name", sorted(CORNER_CONFIGS))
def test_left_out_cells_match_the_libraries(name):
    limits = tomllib.loads((ROOT / "signoff" / f"{name}.limits.toml").read_text())
    cells = limits["library"]["cells"]
    found = rows(PENDING.read_text())
    for corner, config in CORNER_CONFIGS[name].items():
        folder = ROOT / "lib" / config
        corner_row = f"{name}:liberty:{corner}/present"
        if not folder.is_dir():
            assert corner_row in found, f"corner {corner} has no library and no pending row"
            left_out_at_unwritten_corner(name, corner, config, cells, found)
            continue
        assert corner_row not in found, f"{corner_row} is pending, but {folder} exists"
        verdicts = unseen_verdicts(ROOT / "reports" / f"unseen-{config}.md")
        for cell in cells:
            row = f"{name}:liberty:{cell}/{corner}/present"
            written = (folder / f"{cell}.lib").is_file()
            assert written != (row in found), f"{cell} at {corner}: written {written}, pending row {row in found}"
            assert cell in verdicts, f"reports/unseen-{config}.md gives no verdict for {cell}"
            if written:
                assert verdicts[cell] == "written", f"{cell} is written at {corner}, but its unseen points miss"
            else:
                assert verdicts[cell] == f"left out: {found[row]}", \
                    f"{row} does not give the miss of reports/unseen-{config}.md"


def kitcheck_rows(path):
    """Config to (run, status, median of delays and slews), from the first table of a committed kitcheck
    report; a missing report holds none."""
    found = {}
    if not path.is_file():
        return found
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\| (plain|extracted) \| ([\w-]+) \| (\S+) \| \S+ \| (pass|fail) \| ([\d.]+ %) \|.*", line)
        if match:
            found[match.group(2)] = (match.group(3), match.group(4), match.group(5))
    return found


def test_corner_rows_quote_their_kit_check():
    found = rows(PENDING.read_text())
    for name, corners in CORNER_CONFIGS.items():
        for corner, config in corners.items():
            key = f"{name}:liberty:{corner}/present"
            row = found.get(key)
            judged = kitcheck_rows(ROOT / "reports" / f"kitcheck-{corner}.md").get(config)
            if judged is None:
                # a row that rests on a kit check needs the report that gives it
                assert row is None or "kitcheck" not in row, f"{key} cites kitcheck, but " \
                    f"reports/kitcheck-{corner}.md gives no figure for {config}"
                continue
            run, status, median = judged
            if status == "fail":
                assert row is not None, f"{config} misses its kit check at {corner}, and {key} is not pending"
            if row is not None:
                assert run in row and median in row, f"the row of {config} at {corner} does not quote run " \
                                                      f"{run} and median {median} of reports/kitcheck-{corner}.md"


def test_kitcheck_rows_are_read(tmp_path):
    text = ("| plain | ss-hot-plain | 20261221T214828Z-93b0ce721165 | ss_100C_1v60/plain | fail | 30.756 % | "
            "35.108 % | 6 of 6 |\n| extracted | ss-hot | x | y | maybe | 1 % |\n"
            "| extracted | tt-nominal | r | tt_025C_1v80/extracted | pass | 5.680 % | 11.458 % | 6 of 6 |\n")
    path = tmp_path / "kitcheck.md"
    path.write_text(text)
    assert kitcheck_rows(path) == {"ss-hot-plain": ("20261221T214828Z-93b0ce721165", "fail", "30.756 %"),
                                   "tt-nominal": ("r", "pass", "5.680 %")}
    assert kitcheck_rows(tmp_path / "nokit.md") == {}


def left_out_at_unwritten_corner(name, corner, config, cells, found):
    """signoff judges no cell of a corner without a library, so a cell row there would cover nothing. The
    corner's row quotes the miss of each cell that the committed unseen-point report leaves out."""
    corner_row = found[f"{name}:liberty:{corner}/present"]
    for cell in cells:
        assert f"{name}:liberty:{cell}/{corner}/present" not in found, \
            f"{cell} has a row at {corner}, which has no library"
    report = ROOT / "reports" / f"unseen-{config}.md"
    if not report.is_file():
        return
    verdicts = unseen_verdicts(report)
    for cell in cells:
        assert cell in verdicts, f"{report.name} gives no verdict for {cell}"
        if verdicts[cell] != "written":
            assert verdicts[cell].removeprefix("left out: ") in corner_row, \
                f"the row of {corner} does not give the miss of {cell} in {report.name}"


def unseen_verdicts(path):
    """Cell to verdict, from the first table of a committed unseen-point report."""
    assert path.is_file(), f"{path} is missing"
    verdicts = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\| (sky130_\w+) \| (written|left out: .+) \|", line)
        if match:
            assert match.group(1) not in verdicts, f"{path}: {match.group(1)} has two verdicts"
            verdicts[match.group(1)] = match.group(2)
    return verdicts


def test_verdicts_are_read_and_garbled_ones_fail(tmp_path):
    report = tmp_path / "unseen.md"
    report.write_text("| cell | verdict |\n| --- | --- |\n| sky130_fd_sc_hd__dfrtp_1 | written |\n"
                      "| sky130_fd_sc_hd__dlclkp_1 | left out: unseen points: a miss |\n")
    assert unseen_verdicts(report) == {"sky130_fd_sc_hd__dfrtp_1": "written",
                                       "sky130_fd_sc_hd__dlclkp_1": "left out: unseen points: a miss"}
    report.write_text("| sky130_fd_sc_hd__dfrtp_1 | written |\n| sky130_fd_sc_hd__dfrtp_1 | written |\n")
    with pytest.raises(AssertionError):
        unseen_verdicts(report)
    with pytest.raises(AssertionError):
        unseen_verdicts(tmp_path / "nokit.md")
