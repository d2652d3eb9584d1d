import json
import math
import os
import shutil

import pytest

from etalon_drift import kitcheck
from etalon_drift.cli import main

from helpers import CASES, ROOT

FIXTURES = ROOT / "tests" / "fixtures" / "kitcheck"
CORNER = "tt_025C_1v80"
OTHER = "ss_100C_1v60"
CELL = "sky130_fd_sc_hd__dfxtp_4"
RUNS = {"tt-nominal-plain": "20261221T000000Z-plain", "tt-nominal": "20261221T000000Z-extracted"}
CSV = f"reference.{CORNER}.csv"


class Project:
    """A copy of the configs and signoff files with one made-up run and library a config, and a signoff that
    writes what the test gives it."""

    def __init__(self, folder):
        self.root = folder / "project"
        self.build = self.root / "build"
        shutil.copytree(ROOT / "configs", self.root / "configs")
        (self.root / "signoff").mkdir()
        for name in kitcheck.SIGNOFF.values():
            shutil.copy(ROOT / "signoff" / f"{name}.toml", self.root / "signoff")
        for config, run_id in RUNS.items():
            run = self.build / "results" / config / run_id
            run.mkdir(parents=True)
            (run / "run.json").write_text(json.dumps({"run_id": run_id, "cells": [CELL], "partial": False}))
            os.utime(run / "run.json", (1e9, 1e9))
            (run.parent / "latest").symlink_to(run_id)
            self.library(config)
        self.outputs = {name: {"report.json": json.loads((FIXTURES / f"{name}.report.json").read_text()),
                               CSV: (FIXTURES / f"{name}.{CSV}").read_text()}
                        for name in kitcheck.SIGNOFF.values()}
        self.exits = {}
        self.commands = []

    def library(self, config):
        path = self.build / "lib" / config / f"{CELL}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"/* Written by etalon-drift liberty (src/etalon_drift/liberty.py) from run {RUNS[config]} "
                        f"of config {config}. Do not edit. */\n")

    def runner(self, command, root):
        assert root == self.root
        self.commands.append(command)
        if "liberty" in command:
            self.library(command[command.index("--config") + 1])
            return 0
        assert command[:2] == ["signoff", "run"] and "-D" in command and "libroot=build/lib" in command
        name = command[2].removeprefix("signoff/").removesuffix(".toml")
        folder = self.root / "build" / "signoff" / name
        shutil.rmtree(folder, ignore_errors=True)
        (folder / "models").mkdir(parents=True)
        for file, content in self.outputs[name].items():
            if content is not None:
                text = json.dumps(content) if file == "report.json" else content
                (folder / (file if file == "report.json" else f"models/{file}")).write_text(text)
        return self.exits.get(name, 0)

    def check(self):
        return main(["--build", str(self.build), "kitcheck", "--corner", CORNER])


@pytest.fixture
def project(tmp_path, monkeypatch):
    found = Project(tmp_path)
    monkeypatch.setattr(kitcheck, "ROOT", found.root)
    monkeypatch.setattr(kitcheck, "run_command", found.runner)
    return found


def test_signoff_output_as_written_passes_with_its_medians(project, capsys):
    assert project.check() == 0
    out = capsys.readouterr().out
    assert f"| plain | tt-nominal-plain | {RUNS['tt-nominal-plain']} | seq-plain | {CORNER}/plain | pass | " \
           "20.145 % | 25.884 % |" in out
    assert f"| extracted | tt-nominal | {RUNS['tt-nominal']} | seq-extracted | {CORNER}/extracted | pass | " \
           "5.680 % | 11.458 % |" in out
    assert [command[2] for command in project.commands] == ["signoff/seq-plain.toml", "signoff/seq-extracted.toml"]
    assert (project.build / "reports" / f"kitcheck-{CORNER}-{RUNS['tt-nominal-plain']}-{RUNS['tt-nominal']}.png"
            ).is_file()


# UNUSABLE INPUT

def _drop_column(text):
    return "\n".join(",".join(line.split(",")[:-1]) for line in text.splitlines())


@pytest.mark.parametrize("file, change", [
    (CSV, lambda text: None),
    (CSV, lambda text: text.replace("181.805", "n/a", 1)),
    (CSV, _drop_column),
    (CSV, lambda text: ""),
    (CSV, lambda text: text.splitlines()[0]),
    (CSV, lambda text: text + "sky130_fd_sc_hd__dfrtp_1,CLK-Q,rising_edge,cell_fall\n"),
    ("report.json", lambda report: None),
    ("report.json", lambda report: {**report, "checks": {}}),
    ("report.json", lambda report: {**report, "figures": {}}),
], ids=["missing csv", "not a number", "missing column", "empty csv", "header only", "short row", "missing report",
        "no reference check", "no median"])
def test_unusable_signoff_output_exits_2(project, file, change):
    project.outputs["seq-plain"][file] = change(project.outputs["seq-plain"][file])
    assert project.check() == 2


@pytest.mark.parametrize("code", [2, 3, -11])
def test_signoff_error_or_crash_exits_2(project, code):
    project.exits["seq-extracted"] = code
    assert project.check() == 2


def test_corner_outside_the_kit_exits_2_and_runs_nothing(project):
    assert main(["--build", str(project.build), "kitcheck", "--corner", "nokit"]) == 2
    assert project.commands == []


def test_kit_corner_without_configs_exits_2(project):
    assert main(["--build", str(project.build), "kitcheck", "--corner", "tt_100C_1v80"]) == 2
    assert project.commands == []


def test_config_without_a_run_exits_2(project):
    (project.build / "results" / "tt-nominal" / "latest").unlink()
    assert project.check() == 2
    assert project.commands == []


def test_signoff_file_naming_a_config_of_the_other_netlist_exits_2(project):
    path = project.root / "signoff" / "seq-extracted.toml"
    path.write_text(path.read_text().replace("$libroot/tt-nominal/", "$libroot/tt-nominal-plain/"))
    assert project.check() == 2
    assert project.commands == []


# STATUS

@pytest.mark.parametrize("other_first", [False, True])
@pytest.mark.parametrize("corner_fails", [False, True])
def test_status_comes_from_the_corner_alone(project, other_first, corner_fails):
    report = project.outputs["seq-plain"]["report.json"]
    [item] = report["checks"]["reference"]["items"]
    mine = {**item, "status": "fail" if corner_fails else "pass"}
    other = {**item, "name": f"{OTHER}/plain", "status": "pass" if corner_fails else "fail"}
    report["checks"]["reference"]["items"] = [other, mine] if other_first else [mine, other]
    project.exits["seq-plain"] = 1
    assert project.check() == (1 if corner_fails else 0)


def test_a_stale_library_is_written_again(project):
    os.utime(project.build / "lib" / "tt-nominal" / f"{CELL}.lib", (1, 1))
    assert project.check() == 0
    assert [command[-3:] for command in project.commands if "liberty" in command] == \
        [["tt-nominal", "-o", str(project.build / "lib")]]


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
