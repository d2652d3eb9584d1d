import csv
import json
import math
import os
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import histograms, kit_liberty
from .cache import write_atomic
from .cells import ROOT
from .config import NETLISTS, SIGNOFF, corner_of, load_config, of_record
from .diff import DELAY_TABLES, RUN_OF_LIBRARY, SLEW_TABLES, TYPES, _read_json, figures, read_liberty, table_type
from .errors import InputError
from .kit import Kit
from .liberty import digest, latest_run, verdict_path
from .parse import number

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
LOAD_TABLES = DELAY_TABLES + SLEW_TABLES
LOADS = ("smallest", "largest")
BINS = 20
LIMIT_PCT = 100.0       # errors beyond this go into the open end bins
REPORT = "reports/kitcheck-{}.md"
CLOCK_SLACK = 1.0       # s, between our clock and the file system's when telling a fresh report


@dataclass
class Side:
    netlist: str
    config: str
    run_id: str
    ref: str = ""                                    # the config as named on the command line
    signoff: str = ""                                # name of the signoff configuration written for this side
    items: list = field(default_factory=list)        # (name, status, text) of the corner's reference items
    median: float = math.nan                         # %, signoff's median error of delays and slews
    constraints: float | None = None                 # %, the same of constraints, not judged
    errors: dict = field(default_factory=dict)       # arc type: [error in %]
    zero: int = 0                                    # rows whose kit value is 0
    rows: list = field(default_factory=list)         # (cell, arc, timing_type, table, i, j, error in %) of tables
    split: dict = field(default_factory=dict)        # table: {smallest, largest: [error in %]}
    libraries: dict = field(default_factory=dict)    # staged file name: sha256
    cells: list = field(default_factory=list)        # the cells of the judged run

    @property
    def failed(self):
        return any(status == "fail" for _, status, _ in self.items)


# CONFIGS OF RECORD

def run_cells(run):
    cells = run.get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise InputError(f"run {run['run_id']}: run.json names no list of cells")
    return list(cells)


def corner_liberty(kit, corner):
    """The kit Liberty of a corner named as tt_025C_1v80."""
    prefix = f"{kit.library}__"
    files = {path.stem.removeprefix(prefix): path for path in kit.liberty_files()}
    if corner not in files:
        raise InputError(f"{corner} is not a corner of the kit, whose corners are {', '.join(files)}")
    return files[corner]


def records_at(kit, corner, root):
    """{netlist: [config]} of the configs of record in root/configs whose corner is this one. A config at
    another corner, or at none, is passed over; one that cannot be read stops the command."""
    lib = corner_liberty(kit, corner)
    conditions = kit_liberty.header(lib).operating_conditions
    process = kit.process_letters(lib)
    found = {netlist: [] for netlist in NETLISTS}
    for path in sorted((root / "configs").glob("*.toml")):
        config = load_config(path, kit, root)
        if not of_record(config) or config.section.lower() != (process or "").lower() \
                or not math.isclose(config.vdd, conditions.voltage, abs_tol=1e-6) \
                or not math.isclose(config.temp, conditions.temperature, abs_tol=1e-6):
            continue
        if corner_of(kit, config) != corner:
            raise InputError(f"{path}: has the conditions of {corner}, but its reference Liberty is another")
        found[config.netlist].append(config)
    return found


def choose(kit, corner, root, build, config_name=None):
    """The sides to judge at the corner, and what is said of each netlist kind that is not judged."""
    corner_liberty(kit, corner)
    if config_name is not None:
        config = load_config(config_name, kit, root)
        at = corner_of(kit, config)
        if at != corner:
            raise InputError(f"config {config.name} has its reference Liberty at {at}, not at {corner}")
        folder, run = latest_run(build, config.name)
        return [Side(config.netlist, config.name, run["run_id"], ref=str(config_name),
                     cells=run_cells(run))], []

    sides, notes = [], []
    for netlist, configs in records_at(kit, corner, root).items():
        if len(configs) > 1:
            raise InputError(f"{len(configs)} {netlist} configs of record at {corner} "
                             f"({', '.join(config.name for config in configs)}); name one with --config")
        if not configs:
            notes.append(f"no {netlist} config of record at {corner} is in configs/, so the {netlist} kind is "
                         "not judged")
            continue
        [config] = configs
        if not (Path(build) / "results" / config.name / "latest").exists():
            notes.append(f"{config.name}, the {netlist} config of record at {corner}, has no complete run, so "
                         f"the {netlist} kind is not judged")
            continue
        folder, run = latest_run(build, config.name)
        sides.append(Side(netlist, config.name, run["run_id"], ref=config.name, cells=run_cells(run)))
    if not sides:
        raise InputError(f"nothing to judge at {corner}: " + "; ".join(notes))
    return sides, notes


# STAGED LIBERTY

def run_command(command, root):
    """Runs a command from the project's root with its output on stderr, so that stdout holds the histograms."""
    environment = dict(os.environ)
    # the liberty child must import this source tree, not another copy of the package
    source = str(Path(__file__).resolve().parents[1])
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, (source, environment.get("PYTHONPATH"))))
    try:
        return subprocess.run(command, cwd=root, env=environment, stdout=sys.stderr, check=False).returncode
    except OSError as error:
        raise InputError(f"{command[0]} cannot be run ({error})") from None


def staged_libraries(build, side, runner, root):
    """Stages the latest run of the side's config, and returns the staged files, each a one-cell library of
    that run; none when the unseen points left every cell out."""
    status = runner([sys.executable, "-m", "etalon_drift.cli", "--build", str(build), "liberty",
                     "--config", side.ref or side.config], root)
    if status != 0:
        raise InputError(f"etalon-drift liberty --config {side.ref or side.config} exited {status}")
    stage = build / "stage" / side.config
    found = sorted(stage.glob("*.lib"))
    for path in found:
        try:
            with open(path) as stream:
                first = stream.readline()
        except (OSError, UnicodeDecodeError) as error:
            raise InputError(f"{path}: cannot be read ({error})") from None
        match = RUN_OF_LIBRARY.search(first)
        if match is None or match.groups() != (side.run_id, side.config):
            raise InputError(f"{path}: not a one-cell library of run {side.run_id} of config {side.config}")
    side.libraries = {path.name: digest(path) for path in found}
    return found


def signoff_file(root, build, corner, side):
    """Writes build/kitcheck/CORNER/CONFIG.toml: the locked limits of the side's kind, its staged libraries
    at the corner alone and, for extracted netlists, the netlist key of signoff/seq-extracted.toml."""
    kind = SIGNOFF[side.netlist]
    limits = f"signoff/{kind}.limits.toml"
    if not (root / limits).is_file():
        raise InputError(f"{root / limits}: signoff's limits file not found")
    side.signoff = f"kitcheck-{corner}-{side.config}"
    stage = build / "stage" / side.config
    shown = stage.relative_to(root) if stage.is_relative_to(root) else stage
    lines = [f"# Written by etalon-drift kitcheck (src/etalon_drift/kitcheck.py) for run {side.run_id} of "
             f"config {side.config}. Do not edit.",
             f'include = "{limits}"', f'name = "{side.signoff}"', ""]
    if side.netlist == "extracted":
        path = root / "signoff" / f"{kind}.toml"
        try:
            library = tomllib.loads(path.read_text()).get("library", {})
        except FileNotFoundError:
            raise InputError(f"{path}: signoff configuration not found") from None
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise InputError(f"{path}: not a readable signoff configuration ({error})") from None
        if not isinstance(library, dict) or not isinstance(library.get("extracted"), str):
            raise InputError(f"{path}: no [library] extracted key, the netlist that signoff simulates")
        lines += ["[library]", f"extracted = {json.dumps(library['extracted'])}", ""]
    lines += ["[[corner]]", f'name = "{corner}"', f"lib = [{json.dumps(str(shown / '*.lib'))}]", ""]
    target = build / "kitcheck" / corner / f"{side.config}.toml"
    write_atomic(target, "\n".join(lines))
    return target


# SIGNOFF

def read_errors(path, side):
    """Per-point error of our value against the kit's, in % of the kit's, by arc type, and each delay and
    slew row with its table indices."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise InputError(f"{path}: signoff's reference table not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: signoff's reference table cannot be read ({error})") from None
    rows = csv.reader(text.splitlines())
    header = next(rows, None)
    if not header:
        raise InputError(f"{path}: empty, expected a header of {', '.join(COLUMNS)}")
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise InputError(f"{path}: no column {missing[0]} among {', '.join(header)}")
    at = {column: header.index(column) for column in COLUMNS}

    count = 0
    for line, row in enumerate(rows, 2):
        where = f"{path}:{line}"
        if len(row) != len(header):
            raise InputError(f"{where}: {len(row)} fields where the header has {len(header)}")
        index = row[at["index"]].split(" ")
        if any(not row[at[column]] for column in COLUMNS[:4]) or len(index) not in (1, 2) \
                or not all(part.isdigit() for part in index):
            raise InputError(f"{where}: not a row of cell, arc, timing_type, table and index: {','.join(row)}")
        kind = table_type(row[at["timing_type"]], row[at["table"]], where)
        own, kit = (number(where, ",".join(row), column, row[at[column]], InputError)
                    for column in ("own_ps", "kit_ps"))
        count += 1
        if kit == 0:
            side.zero += 1
            continue
        error = 100.0 * (own - kit) / abs(kit)
        side.errors.setdefault(kind, []).append(error)
        if row[at["table"]] in LOAD_TABLES:
            if len(index) != 2:
                raise InputError(f"{where}: a {row[at['table']]} row with one index, where a load is expected")
            side.rows.append((*(row[at[column]] for column in COLUMNS[:4]), int(index[0]), int(index[1]), error))
    if not count:
        raise InputError(f"{path}: holds a header and no row")


def split_by_load(rows, own_loads, kit_loads):
    """{table: {smallest, largest: [error in %]}} over the delay and slew rows. own_loads gives each table's
    load index as written, by (cell, pin, related_pin, timing_type, table), and kit_loads the kit's smallest
    and largest load of the same table. Every table that both hold must have a row at both loads."""
    split, seen = {}, {}
    for cell, arc, timing_type, table, i, j, error in rows:
        related, _, pin = arc.partition("-")
        key = (cell, pin, related, timing_type, table)
        where = f"{cell} {arc} {timing_type} {table}"
        if key not in own_loads:
            raise InputError(f"signoff compared {where}, which the staged Liberty does not hold")
        if key not in kit_loads:
            raise InputError(f"signoff compared {where}, which the kit's Liberty does not hold")
        loads = own_loads[key]
        if j >= len(loads):
            raise InputError(f"signoff compared {where} at load index {j}, past its {len(loads)} loads")
        found = seen.setdefault(key, set())
        for name, kit_load in zip(LOADS, kit_loads[key]):
            if figures(loads[j]) == figures(kit_load):
                split.setdefault(table, {name: [] for name in LOADS})[name].append(error)
                found.add(name)
    # a table of both Liberty files that signoff left out of its CSV is no pass either
    for key in sorted(set(own_loads) & set(kit_loads)):
        found = seen.get(key, set())
        for name, kit_load in zip(LOADS, kit_loads[key]):
            if name not in found:
                raise InputError(f"signoff compared {' '.join(key)} at no row of the kit's {name} load, "
                                 f"{kit_load:g} pF")
    return split


def table_loads(side, stage, kit_lib):
    """The load index of each delay and slew table, as staged and as the kit has it."""
    own, kit = {}, {}
    for name in side.libraries:
        for key, table in read_liberty(stage / name).tables.items():
            if key[-1] in LOAD_TABLES:
                own[key] = table.index_2
    for cell in sorted({key[0] for key in own}):
        for timing in kit_liberty.cell_timing(kit_lib, cell):
            for table in timing.tables:
                if table not in LOAD_TABLES or not timing.index_2.get(table):
                    continue
                key = (cell, timing.pin, timing.related_pin, timing.timing_type, table)
                ends = (min(timing.index_2[table]), max(timing.index_2[table]))
                if kit.setdefault(key, ends) != ends:
                    raise InputError(f"{kit_lib}: {' '.join(key)} has two load indices")
    return own, kit


def read_report(folder, side, corner, since=None):
    """The reference item of the side at the corner and signoff's medians there, from report.json."""
    path = folder / "report.json"
    report = _read_json(path, "signoff report")
    if since is not None and path.stat().st_mtime < since - CLOCK_SLACK:
        raise InputError(f"{path}: older than the signoff run just made, which wrote no report")
    if not isinstance(report, dict) or report.get("name") != side.signoff:
        raise InputError(f"{path}: not a signoff report of {side.signoff}")
    checks = report.get("checks")
    check = checks.get("reference") if isinstance(checks, dict) else None
    if not isinstance(check, dict) or not isinstance(check.get("items"), list):
        raise InputError(f"{path}: no reference check with items")

    for item in check["items"]:
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status")):
            raise InputError(f"{path}: a reference item without a name and a status: {item!r}")
        if item["name"].split("/", 1)[0] != corner:
            raise InputError(f"{path}: reference item {item['name']} is of another corner than {corner}")
        if item["status"] not in ("pass", "fail"):
            raise InputError(f"{path}: reference item {item['name']} is {item['status']!r}, neither pass nor fail")
        side.items.append((item["name"], item["status"], str(item.get("text", ""))))
    if [name for name, _, _ in side.items] != [f"{corner}/{side.netlist}"]:
        raise InputError(f"{path}: the reference items are {[name for name, _, _ in side.items]}, expected "
                         f"{corner}/{side.netlist} alone")

    figures_found = report.get("figures")
    if not isinstance(figures_found, dict):
        raise InputError(f"{path}: no figures")
    median = figures_found.get(f"kit_median_error_{corner}_{side.netlist}_pct")
    if isinstance(median, bool) or not isinstance(median, (int, float)) or not math.isfinite(median):
        raise InputError(f"{path}: figure kit_median_error_{corner}_{side.netlist}_pct is {median!r}")
    side.median = float(median)
    constraints = figures_found.get(f"kit_median_error_{corner}_constraints_pct")
    if isinstance(constraints, (int, float)) and not isinstance(constraints, bool) and math.isfinite(constraints):
        side.constraints = float(constraints)


def judge(side, corner, kit, build, runner, root):
    """Has signoff judge the side's staged run and keeps its verdict; False when nothing was staged."""
    stage = build / "stage" / side.config
    if not staged_libraries(build, side, runner, root):
        return False
    configuration = signoff_file(root, build, corner, side)
    shown = configuration.relative_to(root) if configuration.is_relative_to(root) else configuration
    started = time.time()
    status = runner(["signoff", "run", str(shown), "--only", "reference"], root)
    if status not in (0, 1):
        raise InputError(f"signoff run {shown} exited {status}, so nothing was judged")
    folder = root / "build" / "signoff" / side.signoff
    read_report(folder, side, corner, started)

    # the verdict stands on signoff's item alone; the table below it only explains it
    print(f"wrote {write_verdict(build, corner, side)}", file=sys.stderr)
    read_errors(folder / "models" / f"reference.{corner}.csv", side)
    own, kits = table_loads(side, stage, corner_liberty(kit, corner))
    side.split = split_by_load(side.rows, own, kits)
    write_verdict(build, corner, side)
    return True


def write_verdict(build, corner, side):
    verdict = {"corner": corner, "config": side.config, "netlist": side.netlist, "run_id": side.run_id,
               "status": "miss" if side.failed else "pass", "median_pct": side.median,
               "constraints_pct": side.constraints, "text": "; ".join(text for _, _, text in side.items),
               "signoff": side.signoff, "libraries": side.libraries,
               "load_split_pct": {table: {name: signed_median(errors) for name, errors in loads.items()}
                                  for table, loads in side.split.items()}}
    path = verdict_path(build, corner, side.config)
    write_atomic(path, json.dumps(verdict, indent=1, sort_keys=True) + "\n")
    return path


# WRITING

def signed_median(errors):
    return statistics.median(errors) if errors else None


def error_bins(sides):
    """Per arc type, the errors of every side on common bins."""
    found = {}
    for kind in TYPES:
        series = [side.errors.get(kind, []) for side in sides]
        if any(series):
            found[kind] = histograms.common_bins(series, BINS, LIMIT_PCT)
    return found


def _percent(value, signed=False):
    if value is None:
        return "not reported"
    return f"{value:+.3f} %" if signed else f"{value:.3f} %"


def split_lines(sides):
    lines = ["| netlist | config | table | points at the smallest load | signed median there | points at the "
             "largest load | signed median there |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for side in sides:
        for table in LOAD_TABLES:
            loads = side.split.get(table, {name: [] for name in LOADS})
            lines.append(f"| {side.netlist} | {side.config} | {table} | {len(loads['smallest'])} | "
                         f"{_percent(signed_median(loads['smallest']), True)} | {len(loads['largest'])} | "
                         f"{_percent(signed_median(loads['largest']), True)} |")
    return lines


def render(corner, sides, notes, command=None, unstaged=False):
    lines = [f"# Kit check at {corner}", ""]
    if command:
        made = command.endswith(f" -o {REPORT.format(corner)}")
        target = f" `make kitcheck CORNER={corner}` runs it." if made else ""
        lines += [f"Generated by `{command}` (src/etalon_drift/kitcheck.py). Do not edit.{target}", ""]
    lines += ["signoff's reference check compares our staged Liberty with the kit's tables of the corner, through "
              "a signoff configuration that kitcheck writes for each config under build/kitcheck/. The medians "
              "are signoff's figures, of the absolute error of delays and slews. The status of a config is that "
              "of its reference item, and it decides whether `etalon-drift liberty -o` writes the config's "
              "Liberty.", "",
              "| netlist | config | run | item | status | median, delays and slews | median, constraints "
              "(not judged) | cells judged |", "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for side in sides:
        for name, status, _ in side.items:
            lines.append(f"| {side.netlist} | {side.config} | {side.run_id} | {name} | {status} | "
                         f"{side.median:.3f} % | {_percent(side.constraints)} | "
                         f"{len(side.libraries)} of {len(side.cells)} |")
    lines.append("")
    lines += [f"- {side.config} {name}: {text}" for side in sides for name, _, text in side.items]

    # a median over fewer cells than the run holds is not the same figure
    for side in sides:
        missing = [cell for cell in side.cells if f"{cell}.lib" not in side.libraries]
        if missing:
            lines.append(f"- {side.config}: the median covers {len(side.libraries)} of the run's "
                         f"{len(side.cells)} cells; {', '.join(missing)} left out by their unseen points")
    lines += [f"- {note}" for note in notes]
    for side in sides:
        if side.zero:
            lines.append(f"- {side.config}: {side.zero} rows with a kit value of 0, which have no error in % "
                         "and are left out of the histograms and the load split")
    failed = unstaged or any(side.failed for side in sides)
    lines += ["", f"Status: {'miss (exit 1)' if failed else 'pass (exit 0)'}.", ""]
    if not sides:
        return "\n".join(lines)

    lines += ["## Error by load", "",
              "The signed median of (own_ps - kit_ps) / |kit_ps| over the rows of signoff's "
              f"models/reference.{corner}.csv at the kit's smallest and at its largest load of each table. A "
              "negative error means that our cell is faster than the kit's table. A gap that stays the same from "
              "the smallest to the largest load comes from the devices' drive, and one that shrinks as the load "
              "grows comes from the netlist's own capacitance.", ""]
    lines += split_lines(sides)
    lines.append("")

    lines += ["## Error per arc type", "",
              f"The error of a point is (own_ps - kit_ps) / |kit_ps| in %, over every row of signoff's "
              f"models/reference.{corner}.csv. Constraints are shown but not judged. Errors beyond "
              f"{LIMIT_PCT:g} % either way are counted in the open end bins. Columns, left to right: "
              + ", ".join(f"{side.netlist} ({side.config})" for side in sides)
              + f". The PNG of the same histograms and of the load split is build/reports/"
              f"{png_name(corner, sides)}.", ""]
    for kind, columns in error_bins(sides).items():
        counts = ", ".join(f"{len(side.errors.get(kind, []))} {side.netlist}" for side in sides)
        lines += [f"{kind}: {counts} points, error %", "", "```"]
        lines += histograms.text_columns(columns)
        lines += ["```", ""]
    return "\n".join(lines)


def png_name(corner, sides):
    return f"kitcheck-{corner}-{'-'.join(side.run_id for side in sides)}.png"


def draw(corner, sides, path):
    panels = [(kind, [(side.config, column) for side, column in zip(sides, columns)])
              for kind, columns in error_bins(sides).items()]
    bars = [(f"{side.config} {name}", [signed_median(side.split.get(table, {}).get(name, [])) for table in LOAD_TABLES])
            for side in sides for name in LOADS]
    title = f"{corner}: " + ", ".join(f"{side.config} run {side.run_id}" for side in sides)
    return histograms.draw(panels, title, f"error against the kit (%), hatched beyond ±{LIMIT_PCT:g} %", path,
                           bars=("signed median by load (%)", LOAD_TABLES, bars))


# COMMAND

def kitcheck(corner, build, output=None, config=None, root=None, runner=None):
    """Exit status 0 when every config chosen passes its reference item, 1 when one misses or staged
    nothing to judge; unusable input raises."""
    root = Path(root or ROOT).resolve()
    runner = runner or run_command
    build = Path(build).resolve()
    kit = Kit()
    if corner is None:
        if config is None:
            raise InputError("kitcheck needs --corner, --config or both")
        corner = corner_of(kit, load_config(config, kit, root))
    chosen, notes = choose(kit, corner, root, build, config)

    sides, empty = [], []
    for side in chosen:
        if judge(side, corner, kit, build, runner, root):
            sides.append(side)
        else:
            empty.append(side.config)
            notes.append(f"no cell of run {side.run_id} of {side.config} passed its unseen points, so nothing "
                         "of it was staged or judged")

    shown = " ".join(filter(None, (f"--corner {corner}", config and f"--config {config}",
                                   output and f"-o {output}")))
    text = render(corner, sides, notes, f"etalon-drift kitcheck {shown}" if output else None, bool(empty))
    print(text)
    if output:
        try:
            write_atomic(output, text)
        except OSError as error:
            raise InputError(f"{output}: cannot be written ({error})") from None
        print(f"wrote {output}", file=sys.stderr)
    if sides:
        print(f"wrote {draw(corner, sides, build / 'reports' / png_name(corner, sides))}", file=sys.stderr)

    failed = [f"{side.config} {name}" for side in sides for name, status, _ in side.items if status == "fail"]
    failed += [f"{name} (nothing staged)" for name in empty]
    if failed:
        print(f"etalon-drift: not passed at {corner}: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0
