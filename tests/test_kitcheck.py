import json
import math
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from etalon_drift import kit_liberty, kitcheck
from etalon_drift.cli import main
from etalon_drift.errors import InputError

from helpers import CASES, ROOT

FIXTURES = ROOT / "tests" / "fixtures" / "kitcheck"
TT = "tt_025C_1v80"
SS = "ss_100C_1v60"
DFXTP = "sky130_fd_sc_hd__dfxtp_4"
# the made-up runs hold the cells that both committed tt libraries hold
CELLS = [f"sky130_fd_sc_hd__{name}" for name in ("dfrtp_1", "dfxtp_4", "dlclkp_1", "dlxtp_1", "edfxtp_1", "sdfxtp_2")
         if all((ROOT / "lib" / config / f"sky130_fd_sc_hd__{name}.lib").is_file()
                for config in ("tt-nominal-plain", "tt-nominal"))]
DROPPED = "sky130_fd_sc_hd__dlxtp_1"
RUNS = {"tt-nominal-plain": "20261221T000000Z-plain", "tt-nominal": "20261221T000000Z-extracted",
        "tt-gear": "20261221T000000Z-gear", "ss-hot-plain": "20261221T000000Z-ss",
        "ss-hot": "20261221T000000Z-ssx"}
NETLIST = {"tt-nominal-plain": "plain", "tt-nominal": "extracted", "tt-gear": "extracted", "ss-hot-plain": "plain",
           "ss-hot": "extracted"}
# the committed Liberty that a made-up run stages, relabelled with the run
COMMITTED = {"plain": "tt-nominal-plain", "extracted": "tt-nominal"}
FIXTURE_OF = {"plain": "seq-plain", "extracted": "seq-extracted"}
CSV = f"reference.{TT}.csv"


class Project:
    """A copy of the configs and signoff files with made-up runs, a liberty that stages committed libraries
    under the runs' names, and a signoff that writes what the test gives it."""

    def __init__(self, folder, configs):
        self.root = folder / "project"
        self.build = self.root / "build"
        shutil.copytree(ROOT / "configs", self.root / "configs")
        shutil.copytree(ROOT / "signoff", self.root / "signoff")
        for config in configs:
            self.add_run(config)
        self.outputs = {netlist: {"report.json": json.loads((FIXTURES / f"{name}.report.json").read_text()),
                                  "csv": (FIXTURES / f"{name}.{CSV}").read_text()}
                        for netlist, name in FIXTURE_OF.items()}
        self.exits = {}
        self.commands = []
        self.configurations = {}

    def add_run(self, config, cells=CELLS):
        run = self.build / "results" / config / RUNS[config]
        run.mkdir(parents=True)
        (run / "run.json").write_text(json.dumps({"run_id": RUNS[config], "cells": cells, "partial": False}))
        (run.parent / "latest").symlink_to(RUNS[config])

    def stage(self, config):
        folder = self.build / "stage" / config
        folder.mkdir(parents=True, exist_ok=True)
        run = json.loads((self.build / "results" / config / "latest" / "run.json").read_text())
        for cell in run["cells"]:
            text = (ROOT / "lib" / COMMITTED[NETLIST[config]] / f"{cell}.lib").read_text()
            first = (f"/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run {RUNS[config]} "
                     f"of config {config}. Do not edit. */")
            (folder / f"{cell}.lib").write_text(first + "\n" + text.split("\n", 1)[1])

    def runner(self, command, root):
        assert root == self.root.resolve()
        self.commands.append(command)
        if "liberty" in command:
            assert "-o" not in command
            named = command[command.index("--config") + 1]
            self.stage(Path(named).stem if named.endswith(".toml") else named)
            return 0
        assert command[:2] == ["signoff", "run"] and command[3:] == ["--only", "reference"]
        table = tomllib.loads((root / command[2]).read_text())
        [corner] = table["corner"]
        netlist = "extracted" if "extracted" in table["include"] else "plain"
        config = table["corner"][0]["lib"][0].split("/")[-2]
        self.configurations[config] = table
        folder = root / "build" / "signoff" / table["name"]
        shutil.rmtree(folder, ignore_errors=True)
        (folder / "models").mkdir(parents=True)
        report = self.outputs[netlist]["report.json"]
        if report is not None:
            text = json.dumps(report).replace(TT, corner["name"])
            (folder / "report.json").write_text(text.replace(f'"name": "{FIXTURE_OF[netlist]}"',
                                                             f'"name": "{table["name"]}"'))
        if self.outputs[netlist]["csv"] is not None:
            (folder / "models" / f"reference.{corner['name']}.csv").write_text(self.outputs[netlist]["csv"])
        return self.exits.get(config, 0)

    def check(self, *arguments):
        return main(["--build", str(self.build), "kitcheck", *(arguments or ["--corner", TT])])

    def verdict(self, corner, config):
        return json.loads((self.build / "kitcheck" / corner / f"{config}.json").read_text())


@pytest.fixture
def make_project(tmp_path, monkeypatch):
    def make(configs=("tt-nominal-plain", "tt-nominal")):
        found = Project(tmp_path, configs)
        monkeypatch.setattr(kitcheck, "ROOT", found.root)
        monkeypatch.setattr(kitcheck, "run_command", found.runner)
        return found
    return make


@pytest.fixture
def project(make_project):
    return make_project()


def test_both_kinds_pass_with_signoff_medians_and_verdicts(project, capsys):
    assert project.check() == 0
    out = capsys.readouterr().out
    assert f"| plain | tt-nominal-plain | {RUNS['tt-nominal-plain']} | {TT}/plain | pass | 20.275 % | 22.794 % |" in out
    assert f"| extracted | tt-nominal | {RUNS['tt-nominal']} | {TT}/extracted | pass | 4.644 % | 10.440 % |" in out
    for config in ("tt-nominal-plain", "tt-nominal"):
        verdict = project.verdict(TT, config)
        assert (verdict["status"], verdict["run_id"], verdict["netlist"]) == ("pass", RUNS[config], NETLIST[config])
        assert sorted(verdict["libraries"]) == [f"{cell}.lib" for cell in CELLS]
    assert (project.build / "reports" / f"kitcheck-{TT}-{RUNS['tt-nominal-plain']}-{RUNS['tt-nominal']}.png"
            ).is_file()


def test_a_cell_left_out_of_the_stage_is_named(project, capsys):
    assert DROPPED in CELLS and len(CELLS) > 1, "the committed libraries hold too few cells for this case"
    stage = project.stage

    def stage_all_but_one(config):
        stage(config)
        if config == "tt-nominal":
            (project.build / "stage" / config / f"{DROPPED}.lib").unlink()
    project.stage = stage_all_but_one
    csv = project.outputs["extracted"]["csv"]
    project.outputs["extracted"]["csv"] = "".join(line for line in csv.splitlines(keepends=True)
                                                  if DROPPED not in line)
    assert project.check() == 0
    out = capsys.readouterr().out
    count = len(CELLS)
    assert f"| 4.644 % | 10.440 % | {count - 1} of {count} |" in out
    assert f"| 20.275 % | 22.794 % | {count} of {count} |" in out
    assert (f"- tt-nominal: the median covers {count - 1} of the run's {count} cells; {DROPPED} left out by "
            "their unseen points") in out
    assert "tt-nominal-plain: the median covers" not in out


def test_signoff_configuration_names_the_stage_and_the_locked_limits(project):
    assert project.check() == 0
    plain, extracted = project.configurations["tt-nominal-plain"], project.configurations["tt-nominal"]
    assert plain["include"] == "signoff/seq-plain.limits.toml" and "library" not in plain
    assert plain["corner"] == [{"name": TT, "lib": ["build/stage/tt-nominal-plain/*.lib"]}]
    assert extracted["include"] == "signoff/seq-extracted.limits.toml"
    assert extracted["library"] == {"extracted": "build/extracted/{cell}.spice"}
    assert extracted["name"] == f"kitcheck-{TT}-tt-nominal"

    # signoff itself reads what kitcheck wrote
    for config in ("tt-nominal-plain", "tt-nominal"):
        done = subprocess.run(["signoff", "validate", f"build/kitcheck/{TT}/{config}.toml"], cwd=project.root,
                              capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr


# WHICH CONFIGS

def tt_loads(monkeypatch):
    """The staged libraries are tt's under an ss run's name, so their loads are looked up at tt."""
    real = kitcheck.table_loads
    typical = kitcheck.corner_liberty(kitcheck.Kit(), TT)
    monkeypatch.setattr(kitcheck, "table_loads", lambda side, stage, lib: real(side, stage, typical))


def test_ss_with_only_the_plain_config_built(make_project, monkeypatch, capsys):
    project = make_project(["ss-hot-plain"])
    (project.root / "configs" / "ss-hot.toml").unlink()
    # a config at no kit corner, elsewhere in configs/, is passed over
    (project.root / "configs" / "tt-low.toml").write_text(
        (ROOT / "configs" / "tt-nominal-plain.toml").read_text().replace("1.80", "1.70"))
    tt_loads(monkeypatch)
    assert project.check("--corner", SS) == 0
    out = capsys.readouterr().out
    assert f"| plain | ss-hot-plain | {RUNS['ss-hot-plain']} | {SS}/plain | pass |" in out
    assert f"no extracted config of record at {SS} is in configs/, so the extracted kind is not judged" in out
    assert [command[2] for command in project.commands if command[0] == "signoff"] == \
        [f"build/kitcheck/{SS}/ss-hot-plain.toml"]
    assert project.verdict(SS, "ss-hot-plain")["status"] == "pass"


def test_ss_judges_both_kinds(make_project, monkeypatch, capsys):
    project = make_project(["ss-hot-plain", "ss-hot"])
    tt_loads(monkeypatch)
    assert project.check("--corner", SS) == 0
    out = capsys.readouterr().out
    assert f"| plain | ss-hot-plain | {RUNS['ss-hot-plain']} | {SS}/plain | pass |" in out
    assert f"| extracted | ss-hot | {RUNS['ss-hot']} | {SS}/extracted | pass |" in out
    assert sorted(command[2] for command in project.commands if command[0] == "signoff") == \
        [f"build/kitcheck/{SS}/ss-hot-plain.toml", f"build/kitcheck/{SS}/ss-hot.toml"]


def test_ss_extracted_config_without_a_run_is_named(make_project, monkeypatch, capsys):
    project = make_project(["ss-hot-plain"])
    tt_loads(monkeypatch)
    assert project.check("--corner", SS) == 0
    out = capsys.readouterr().out
    assert f"ss-hot, the extracted config of record at {SS}, has no complete run" in out
    assert not (project.build / "kitcheck" / SS / "ss-hot.json").exists()


def test_a_config_of_record_without_a_run_is_named_and_not_judged(project, capsys):
    (project.build / "results" / "tt-nominal" / "latest").unlink()
    assert project.check() == 0
    out = capsys.readouterr().out
    assert "tt-nominal, the extracted config of record at tt_025C_1v80, has no complete run" in out
    assert not (project.build / "kitcheck" / TT / "tt-nominal.json").exists()


@pytest.mark.parametrize("cells", [None, [], "sky130_fd_sc_hd__dfxtp_4"])
def test_a_run_record_without_its_cells_exits_2(project, capsys, cells):
    record = project.build / "results" / "tt-nominal" / RUNS["tt-nominal"] / "run.json"
    run = json.loads(record.read_text())
    run.pop("cells") if cells is None else run.update(cells=cells)
    record.write_text(json.dumps(run))
    assert project.check() == 2
    assert "names no list of cells" in capsys.readouterr().err


def test_nothing_to_judge_exits_2(project):
    for config in ("tt-nominal-plain", "tt-nominal"):
        (project.build / "results" / config / "latest").unlink()
    assert project.check() == 2
    assert project.commands == []


def test_corner_outside_the_kit_exits_2_and_runs_nothing(project):
    assert project.check("--corner", "nokit") == 2
    assert project.commands == []


def test_kit_corner_without_configs_exits_2(project):
    assert project.check("--corner", "tt_100C_1v80") == 2
    assert project.commands == []


def test_two_configs_of_record_of_one_kind_exit_2(project):
    shutil.copy(project.root / "configs" / "tt-nominal.toml", project.root / "configs" / "tt-again.toml")
    assert project.check() == 2
    assert project.commands == []


def test_a_garbled_config_exits_2_naming_it(project, capsys):
    (project.root / "configs" / "nokit.toml").write_text("models = \n")
    assert project.check() == 2
    assert "nokit.toml" in capsys.readouterr().err


def test_a_drift_config_is_judged_alone_by_name(make_project, capsys):
    project = make_project(["tt-nominal-plain", "tt-nominal", "tt-gear"])
    assert project.check("--corner", TT, "--config", "tt-gear") == 0
    assert [command[2] for command in project.commands if command[0] == "signoff"] == \
        [f"build/kitcheck/{TT}/tt-gear.toml"]
    assert project.verdict(TT, "tt-gear")["run_id"] == RUNS["tt-gear"]
    assert project.check("--config", "tt-gear") == 0


def test_a_config_named_by_path_is_staged_by_that_path(make_project):
    project = make_project(["tt-nominal-plain"])
    path = project.root / "configs" / "tt-nominal-plain.toml"
    assert project.check("--config", str(path)) == 0
    [staging] = [command for command in project.commands if "liberty" in command]
    assert staging[staging.index("--config") + 1] == str(path)


@pytest.mark.parametrize("arguments", [["--corner", SS, "--config", "tt-gear"], ["--config", "tt-gear"],
                                       ["--config", "nokit"]],
                         ids=["config at another corner", "config without a run", "unknown config"])
def test_a_named_config_that_cannot_be_judged_exits_2(project, arguments):
    assert project.check(*arguments) == 2
    assert project.commands == []


def test_kitcheck_runs_after_make_lib(project):
    # the merged library stands beside the per-cell folder, and kitcheck reads neither
    folder = project.build / "lib" / "tt-nominal-plain"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "lib" / "tt-nominal-plain" / f"{DFXTP}.lib", folder)
    shutil.copy(ROOT / "lib" / "tt-nominal-plain" / f"{DFXTP}.lib", project.build / "lib" / "etalon_tt-nominal-plain.lib")
    assert project.check() == 0

    made = subprocess.run(["make", "-n", "lib", "CONFIG=tt-nominal-plain"], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)
    assert made.returncode == 0, made.stderr
    merges = [line for line in made.stdout.splitlines() if " merge " in line]
    assert merges and all("build/lib/tt-nominal-plain build/lib/etalon_tt-nominal-plain.lib" in line
                          for line in merges)


@pytest.mark.parametrize("empty", [["tt-nominal-plain"], ["tt-nominal"], ["tt-nominal-plain", "tt-nominal"]])
def test_a_run_with_nothing_staged_is_named_and_exits_1(project, empty, capsys):
    stage = project.stage
    project.stage = lambda config: (project.build / "stage" / config).mkdir(parents=True, exist_ok=True) \
        if config in empty else stage(config)
    assert project.check() == 1
    out = capsys.readouterr().out
    for config in ("tt-nominal-plain", "tt-nominal"):
        said = f"of {config} passed its unseen points, so nothing of it was staged or judged" in out
        assert said == (config in empty)
        assert (project.build / "kitcheck" / TT / f"{config}.json").exists() == (config not in empty)


def test_a_staged_library_of_another_run_exits_2(project):
    stage = project.stage
    def foreign(config):
        stage(config)
        shutil.copy(ROOT / "lib" / "tt-nominal-plain" / f"{DFXTP}.lib", project.build / "stage" / config / "x.lib")
    project.stage = foreign
    assert project.check() == 2


# UNUSABLE SIGNOFF OUTPUT

def _drop_column(text):
    return "\n".join(",".join(line.split(",")[:-1]) for line in text.splitlines())


def _other_corner(report):
    [item] = report["checks"]["reference"]["items"]
    return {**report, "checks": {"reference": {"items": [item, {**item, "name": f"{SS}/plain"}]}}}


@pytest.mark.parametrize("file, change", [
    ("csv", lambda text: None),
    ("csv", lambda text: text.replace("181.805", "n/a", 1)),
    ("csv", _drop_column),
    ("csv", lambda text: ""),
    ("csv", lambda text: text.splitlines()[0]),
    ("csv", lambda text: text + "sky130_fd_sc_hd__dfrtp_1,CLK-Q,rising_edge,cell_fall\n"),
    ("csv", lambda text: "\n".join(line for line in text.splitlines() if ",0 2," not in line)),
    ("csv", lambda text: "\n".join(line for line in text.splitlines() if ",fall_transition," not in line)),
    ("report.json", lambda report: None),
    ("report.json", lambda report: {**report, "checks": {}}),
    ("report.json", lambda report: {**report, "figures": {}}),
    ("report.json", lambda report: {**report, "name": "kitcheck-nokit"}),
    ("report.json", _other_corner),
], ids=["missing csv", "not a number", "missing column", "empty csv", "header only", "short row",
        "no row at the largest load", "a table with no row", "missing report", "no reference check", "no median", "report of another run",
        "item of another corner"])
def test_unusable_signoff_output_exits_2(project, file, change):
    project.outputs["plain"][file] = change(project.outputs["plain"][file])
    assert project.check() == 2
    # signoff's item alone makes the verdict, so a table that cannot be read leaves it standing
    verdict = project.build / "kitcheck" / TT / "tt-nominal-plain.json"
    assert verdict.exists() == (file == "csv")


@pytest.mark.parametrize("code", [2, 3, -11])
def test_signoff_error_or_crash_exits_2(project, code):
    project.exits["tt-nominal"] = code
    assert project.check() == 2


# STATUS

@pytest.mark.parametrize("plain_misses", [False, True])
def test_a_miss_of_either_kind_exits_1_and_is_kept(project, plain_misses):
    missing, passing = ("plain", "extracted") if plain_misses else ("extracted", "plain")
    report = project.outputs[missing]["report.json"]
    [item] = report["checks"]["reference"]["items"]
    report["checks"]["reference"]["items"] = [{**item, "status": "fail"}]
    project.exits[COMMITTED[missing]] = 1
    assert project.check() == 1
    assert project.verdict(TT, COMMITTED[missing])["status"] == "miss"
    assert project.verdict(TT, COMMITTED[passing])["status"] == "pass"


# LOAD SPLIT

LOAD_KEY = (DFXTP, "Q", "CLK", "rising_edge")
OWN_LOADS = {(*LOAD_KEY, table): [0.0005, 0.0165315, 0.54658] for table in ("cell_rise", "cell_fall")}
KIT_LOADS = {(*LOAD_KEY, table): (0.0005, 0.54658) for table in ("cell_rise", "cell_fall")}


def split_of(text, own=OWN_LOADS, kits=KIT_LOADS, tmp_path=None):
    path = tmp_path / "reference.csv"
    path.write_text(text)
    side = kitcheck.Side("plain", "made-up", "run")
    kitcheck.read_errors(path, side)
    split = kitcheck.split_by_load(side.rows, own, kits)
    return {table: {name: kitcheck.signed_median(errors) for name, errors in loads.items()}
            for table, loads in split.items()}


@pytest.mark.parametrize("reverse", [False, True])
def test_load_split_by_hand(tmp_path, reverse):
    header, *rows = (CASES / "kitcheck_loads.csv").read_text().splitlines()
    text = "\n".join([header, *(reversed(rows) if reverse else rows)]) + "\n"
    # cell_rise -20 and -30 % at 0.5 fF, +10 and +30 % at 546.58 fF; cell_fall +20 %, then -5 %
    found = split_of(text, tmp_path=tmp_path)
    assert found["cell_rise"] == pytest.approx({"smallest": -25.0, "largest": 20.0})
    assert found["cell_fall"] == pytest.approx({"smallest": 20.0, "largest": -5.0})


def test_load_split_needs_a_row_at_the_largest_load(tmp_path):
    text = "\n".join(line for line in (CASES / "kitcheck_loads.csv").read_text().splitlines()
                     if not line.endswith(("0 2,95,100", ))) + "\n"
    with pytest.raises(InputError, match="largest load"):
        split_of(text, tmp_path=tmp_path)


def test_load_split_takes_the_written_load_to_six_figures(tmp_path):
    # 0.546581 pF is written as 0.546581, past the kit's 0.54658: no row is at the kit's largest load
    own = {key: [0.0005, 0.0165315, 0.546581] for key in OWN_LOADS}
    with pytest.raises(InputError, match="largest load"):
        split_of((CASES / "kitcheck_loads.csv").read_text(), own=own, tmp_path=tmp_path)
    own = {key: [0.0005, 0.0165315, 0.5465801] for key in OWN_LOADS}
    assert split_of((CASES / "kitcheck_loads.csv").read_text(), own=own, tmp_path=tmp_path)["cell_rise"]


@pytest.mark.parametrize("change", [
    lambda text: text.replace(",kit_ps", ",kit"),
    lambda text: text.replace("0 2,110,100", "0 2,1l0,100"),
    lambda text: text.replace("0 2,110,100", "2,110,100"),
    lambda text: text.replace("rising_edge,cell_fall,0 0", "rising_edge,cell_fall,0 7"),
], ids=["missing column", "garbled number", "one index", "index past the loads"])
def test_load_split_refuses_unusable_rows(tmp_path, change):
    with pytest.raises(InputError):
        split_of(change((CASES / "kitcheck_loads.csv").read_text()), tmp_path=tmp_path)


def test_load_split_refuses_a_table_with_no_row(tmp_path):
    text = "\n".join(line for line in (CASES / "kitcheck_loads.csv").read_text().splitlines()
                     if ",cell_fall," not in line) + "\n"
    with pytest.raises(InputError, match="cell_fall at no row"):
        split_of(text, tmp_path=tmp_path)


def test_load_split_refuses_a_table_the_liberty_lacks(tmp_path):
    with pytest.raises(InputError, match="staged Liberty"):
        split_of((CASES / "kitcheck_loads.csv").read_text(), own={}, tmp_path=tmp_path)


def test_printed_error_is_own_less_kit_over_kit(project, capsys, kit):
    # dfxtp_4 CLK to Q cell_rise at 0.01 ns and 0.5 fF, from both Liberty files, against signoff's row alone
    ours = parse_liberty((ROOT / "lib" / "tt-nominal-plain" / f"{DFXTP}.lib").read_text())
    table = [timing for timing in ours.get_group("cell", DFXTP).get_group("pin", "Q").get_groups("timing")
             if timing["related_pin"] == "CLK"][0].get_group("cell_rise")
    assert table.get_array("index_1")[0][0] == 0.01 and table.get_array("index_2")[0][0] == 0.0005
    own = table.get_array("values")[0][0] * 1000
    group = kit_liberty.cell_group(kit.liberty_dir / f"sky130_fd_sc_hd__{TT}.lib", DFXTP)
    kits = [timing for timing in group.get_group("pin", "Q").get_groups("timing")
            if timing["related_pin"] == "CLK"][0].get_group("cell_rise")
    assert kits.get_array("index_1")[0][0] == 0.01 and kits.get_array("index_2")[0][0] == 0.0005
    kit_value = kits.get_array("values")[0][0] * 1000
    expected = 100 * (own - kit_value) / kit_value
    assert expected < -30      # our plain netlist is the faster

    # dfxtp_4 alone, with its cell_rise rows cut to the two ends of the first row
    run = project.build / "results" / "tt-nominal-plain" / "latest" / "run.json"
    run.write_text(json.dumps({**json.loads(run.read_text()), "cells": [DFXTP]}))
    header, *rows = FIXTURES.joinpath(f"seq-plain.{CSV}").read_text().splitlines()
    rows = [line for line in rows if line.startswith(f"{DFXTP},")]
    rise = [line for line in rows if line.startswith(f"{DFXTP},CLK-Q,rising_edge,cell_rise,0 ")]
    assert rise[0].startswith(f"{DFXTP},CLK-Q,rising_edge,cell_rise,0 0,")
    kept = [line for line in rows if line not in rise] + [rise[0], rise[-1]]
    project.outputs["plain"]["csv"] = "\r\n".join([header, *kept]) + "\r\n"
    assert project.check("--corner", TT, "--config", "tt-nominal-plain") == 0
    out = capsys.readouterr().out
    line = next(line for line in out.splitlines() if line.startswith("| plain | tt-nominal-plain | cell_rise |"))
    assert line.split(" | ")[4] == f"{expected:+.3f} %"
    assert project.verdict(TT, "tt-nominal-plain")["load_split_pct"]["cell_rise"]["smallest"] == \
        pytest.approx(expected, abs=5e-4)


def test_load_split_is_printed_for_the_whole_fixture(project, capsys):
    assert project.check() == 0
    out = capsys.readouterr().out
    for netlist, config in (("plain", "tt-nominal-plain"), ("extracted", "tt-nominal")):
        for table in kitcheck.LOAD_TABLES:
            line = next(line for line in out.splitlines() if line.startswith(f"| {netlist} | {config} | {table} |"))
            counts = line.split(" | ")[3], line.split(" | ")[5]
            assert all(int(count) > 0 for count in counts), line


# HISTOGRAMS

def test_histogram_counts_by_hand():
    side = kitcheck.Side("plain", "made-up", "run")
    kitcheck.read_errors(CASES / "kitcheck_reference.csv", side)
    bins = kitcheck.error_bins([side])
    assert list(bins) == ["delay", "slew", "setup"]
    assert side.zero == 1

    # delays -20, -10, -10, 0 and +20 %: 20 bins of 2 % from -20 %
    [delay] = bins["delay"]
    assert (delay[0][0], delay[-1][1]) == (-20.0, 20.0)
    assert [count for _, _, count in delay] == [1, 0, 0, 0, 0, 2, 0, 0, 0, 0, 1] + [0] * 8 + [1]

    # slews -10 and +10 %
    [slew] = bins["slew"]
    assert [count for _, _, count in slew] == [1] + [0] * 18 + [1]

    # setup +20 and +200 %: bins from +20 % to the limit of 100 %, and +200 % in the open end bin
    [setup] = bins["setup"]
    assert (setup[0][0], setup[-2][1]) == (20.0, 100.0)
    assert setup[-1] == (100.0, math.inf, 1)
    assert [count for _, _, count in setup[:-1]] == [1] + [0] * 19
