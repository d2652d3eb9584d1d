import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import histograms
from .cache import write_atomic
from .cells import ROOT
from .config import NETLISTS, load_config, reference_liberty
from .diff import RUN_OF_LIBRARY, TYPES, _read_json, table_type
from .errors import InputError
from .kit import Kit
from .liberty import latest_run
from .parse import number

SIGNOFF = {"plain": "seq-plain", "extracted": "seq-extracted"}
LIBRARIES = re.compile(r"\$libroot/([^/*]+)/\*\.lib")
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
INDEX = re.compile(r"\d+( \d+)?")
BINS = 20
LIMIT_PCT = 100.0       # errors beyond this go into the open end bins
REPORT = "reports/kitcheck-{}.md"
CLOCK_SLACK = 1.0       # s, between our clock and the file system's when telling a fresh report


@dataclass
class Side:
    netlist: str
    config: str
    run_id: str
    signoff: str = ""
    items: list = field(default_factory=list)       # (name, status, text) of the corner's reference items
    others: int = 0                                  # reference items of other corners
    median: float = math.nan                         # %, signoff's median error of delays and slews
    constraints: float | None = None                 # %, the same of constraints, not judged
    errors: dict = field(default_factory=dict)       # arc type: [error in %]
    zero: int = 0                                    # rows whose kit value is 0

    @property
    def failed(self):
        return any(status == "fail" for _, status, _ in self.items)


# KIT AND CONFIGS

def kit_corners(root):
    """Every call into the kit: its corners, and each config of root/configs with the corner of its
    reference Liberty."""
    kit = Kit()
    prefix = f"{kit.library}__"
    corners = [path.stem.removeprefix(prefix) for path in kit.liberty_files()]
    configs = {}
    for path in sorted((root / "configs").glob("*.toml")):
        config = load_config(path.stem, kit, root)
        reference = reference_liberty(kit, config)
        configs[config.name] = (config.netlist, reference.stem.removeprefix(prefix))
    return corners, configs


def signoff_config(root, name, corner):
    """The config whose libraries signoff/NAME.toml reads at the corner."""
    path = root / "signoff" / f"{name}.toml"
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: signoff configuration not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: not a readable signoff configuration ({error})") from None
    entries = table.get("corner", [])
    if not isinstance(entries, list):
        raise InputError(f"{path}: corner is not a list of [[corner]] tables")
    found = [entry for entry in entries if isinstance(entry, dict) and entry.get("name") == corner]
    if len(found) != 1:
        raise InputError(f"{path}: {len(found)} [[corner]] tables named {corner}, expected one")
    patterns = found[0].get("lib")
    if not isinstance(patterns, list) or not patterns:
        raise InputError(f"{path}: corner {corner} names no lib")
    names = set()
    for pattern in patterns:
        match = LIBRARIES.fullmatch(pattern) if isinstance(pattern, str) else None
        if match is None:
            raise InputError(f"{path}: corner {corner} reads {pattern!r}, not $libroot/<config>/*.lib")
        names.add(match.group(1))
    if len(names) != 1:
        raise InputError(f"{path}: corner {corner} reads the libraries of {len(names)} configs, expected one")
    return names.pop()


def choose(corner, corners, configs, root):
    """The plain and the extracted config at the corner, each the one that its signoff file reads there."""
    if corner not in corners:
        raise InputError(f"{corner} is not a corner of the kit, whose corners are {', '.join(corners)}")
    chosen = {}
    for netlist in NETLISTS:
        here = sorted(name for name, (kind, at) in configs.items() if kind == netlist and at == corner)
        if not here:
            raise InputError(f"no {netlist} config in {root / 'configs'} has its reference Liberty at {corner}")
        named = signoff_config(root, SIGNOFF[netlist], corner)
        if named not in here:
            raise InputError(f"signoff/{SIGNOFF[netlist]}.toml reads the libraries of {named} at {corner}, which "
                             f"is not one of the {netlist} configs there ({', '.join(here)})")
        chosen[netlist] = named
    return chosen


# LIBERTY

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


def built_libraries(build, name, runner, root):
    """The run id of the config's latest run, after writing its Liberty into build/lib again when a library
    there is missing or older than the run."""
    folder, run = latest_run(build, name)
    cells = run.get("cells")
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise InputError(f"{folder / 'run.json'}: not a run record (no list of cells)")
    finished = (folder / "run.json").stat().st_mtime
    libraries = build / "lib" / name

    wanted = {libraries / f"{cell}.lib" for cell in cells} | set(libraries.glob("*.lib"))
    if any(not path.is_file() or path.stat().st_mtime < finished for path in wanted):
        status = runner([sys.executable, "-m", "etalon_drift.cli", "--build", str(build), "liberty",
                         "--config", name, "-o", str(build / "lib")], root)
        if status != 0:
            raise InputError(f"etalon-drift liberty --config {name} exited {status}")

    # signoff reads every .lib of the folder, so a merged or foreign library there would count twice
    found = sorted(libraries.glob("*.lib"))
    if not found:
        raise InputError(f"{libraries}: no library of run {run['run_id']}")
    for path in found:
        try:
            with open(path) as stream:
                first = stream.readline()
        except (OSError, UnicodeDecodeError) as error:
            raise InputError(f"{path}: cannot be read ({error})") from None
        match = RUN_OF_LIBRARY.search(first)
        if match is None or match.groups() != (run["run_id"], name):
            raise InputError(f"{path}: not a one-cell library of run {run['run_id']} of config {name}, and "
                             f"signoff would read it with them")
    return run["run_id"]


# SIGNOFF

def read_errors(path, side):
    """Per-point error of our value against the kit's, in % of the kit's, by arc type."""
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
        if any(not row[at[column]] for column in COLUMNS[:4]) or not INDEX.fullmatch(row[at["index"]]):
            raise InputError(f"{where}: not a row of cell, arc, timing_type, table and index: {','.join(row)}")
        kind = table_type(row[at["timing_type"]], row[at["table"]], where)
        own, kit = (number(where, ",".join(row), column, row[at[column]], InputError)
                    for column in ("own_ps", "kit_ps"))
        count += 1
        if kit == 0:
            side.zero += 1
            continue
        side.errors.setdefault(kind, []).append(100.0 * (own - kit) / abs(kit))
    if not count:
        raise InputError(f"{path}: holds a header and no row")


def read_report(folder, side, corner, since=None):
    """The reference items of the corner and signoff's medians there, from report.json."""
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
            side.others += 1
            continue
        if item["status"] not in ("pass", "fail"):
            raise InputError(f"{path}: reference item {item['name']} is {item['status']!r}, neither pass nor fail")
        side.items.append((item["name"], item["status"], str(item.get("text", ""))))
    if f"{corner}/{side.netlist}" not in [name for name, _, _ in side.items]:
        raise InputError(f"{path}: no reference item {corner}/{side.netlist}")

    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise InputError(f"{path}: no figures")
    median = figures.get(f"kit_median_error_{corner}_{side.netlist}_pct")
    if isinstance(median, bool) or not isinstance(median, (int, float)) or not math.isfinite(median):
        raise InputError(f"{path}: figure kit_median_error_{corner}_{side.netlist}_pct is {median!r}")
    side.median = float(median)
    constraints = figures.get(f"kit_median_error_{corner}_constraints_pct")
    if isinstance(constraints, (int, float)) and not isinstance(constraints, bool) and math.isfinite(constraints):
        side.constraints = float(constraints)


def run_signoff(side, corner, libroot, runner, root):
    started = time.time()
    status = runner(["signoff", "run", f"signoff/{side.signoff}.toml", "--only", "reference",
                     "-D", f"libroot={libroot}"], root)
    if status not in (0, 1):
        raise InputError(f"signoff run signoff/{side.signoff}.toml exited {status}, so nothing was judged")
    folder = root / "build" / "signoff" / side.signoff
    read_report(folder, side, corner, started)
    read_errors(folder / "models" / f"reference.{corner}.csv", side)


# WRITING

def error_bins(sides):
    """Per arc type, the errors of every side on common bins."""
    found = {}
    for kind in TYPES:
        series = [side.errors.get(kind, []) for side in sides]
        if any(series):
            found[kind] = histograms.common_bins(series, BINS, LIMIT_PCT)
    return found


def _percent(value):
    return "not reported" if value is None else f"{value:.3f} %"


def render(corner, sides, command=None):
    lines = [f"# Kit check at {corner}", ""]
    if command:
        made = command.endswith(f" -o {REPORT.format(corner)}")
        target = f" `make kitcheck CORNER={corner}` runs it." if made else ""
        lines += [f"Generated by `{command}` (src/etalon_drift/kitcheck.py). Do not edit.{target}", ""]
    lines += ["signoff's reference check compares our Liberty with the kit's tables of the corner. The medians "
              "are signoff's figures, of the absolute error of delays and slews. The status is taken from the "
              f"reference items of {corner} alone.", "",
              "| netlist | config | run | signoff | item | status | median, delays and slews | median, constraints "
              "(not judged) |", "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for side in sides:
        for name, status, _ in side.items:
            lines.append(f"| {side.netlist} | {side.config} | {side.run_id} | {side.signoff} | {name} | {status} | "
                         f"{side.median:.3f} % | {_percent(side.constraints)} |")
    lines.append("")
    lines += [f"- {side.signoff} {name}: {text}" for side in sides for name, _, text in side.items]
    for side in sides:
        if side.others:
            lines.append(f"- {side.signoff}: other corners hold {side.others} of its reference items, which do not "
                         "set the status")
        if side.zero:
            lines.append(f"- {side.signoff}: {side.zero} rows with a kit value of 0, which have no error in % "
                         "and are left out of the histograms")
    failed = any(side.failed for side in sides)
    lines += ["", f"Status: {'fail (exit 1)' if failed else 'pass (exit 0)'}.", ""]

    lines += ["## Error per arc type", "",
              f"The error of a point is (own_ps - kit_ps) / |kit_ps| in %, over every row of signoff's "
              f"models/reference.{corner}.csv. Constraints are shown but not judged. Errors beyond "
              f"{LIMIT_PCT:g} % either way are counted in the open end bins. Columns, left to right: "
              + ", ".join(f"{side.netlist} ({side.config})" for side in sides)
              + f". The PNG of the same histograms is build/reports/{png_name(corner, sides)}.", ""]
    for kind, columns in error_bins(sides).items():
        counts = ", ".join(f"{len(side.errors.get(kind, []))} {side.netlist}" for side in sides)
        lines += [f"{kind}: {counts} points, error %", "", "```"]
        lines += histograms.text_columns(columns)
        lines += ["```", ""]
    return "\n".join(lines)


def png_name(corner, sides):
    return f"kitcheck-{corner}-{'-'.join(side.run_id for side in sides)}.png"


def draw(corner, sides, path):
    panels = [(kind, [(side.netlist, column) for side, column in zip(sides, columns)])
              for kind, columns in error_bins(sides).items()]
    title = f"{corner}: " + ", ".join(f"{side.config} run {side.run_id}" for side in sides)
    return histograms.draw(panels, title, f"error against the kit (%), hatched beyond ±{LIMIT_PCT:g} %", path)


# COMMAND

def kitcheck(corner, build, output=None, root=None, runner=None):
    """Exit status 0 when the corner's reference items pass, 1 when one fails; unusable input raises."""
    root = Path(root or ROOT)
    runner = runner or run_command
    build = Path(build).resolve()
    corners, configs = kit_corners(root)
    chosen = choose(corner, corners, configs, root)

    sides = [Side(netlist, name, built_libraries(build, name, runner, root), SIGNOFF[netlist])
             for netlist, name in chosen.items()]
    libraries = build / "lib"
    libroot = libraries.relative_to(root.resolve()) if libraries.is_relative_to(root.resolve()) else libraries
    for side in sides:
        run_signoff(side, corner, libroot, runner, root)

    command = f"etalon-drift kitcheck --corner {corner}" + (f" -o {output}" if output else "")
    text = render(corner, sides, command if output else None)
    print(text)
    if output:
        try:
            write_atomic(output, text)
        except OSError as error:
            raise InputError(f"{output}: cannot be written ({error})") from None
        print(f"wrote {output}", file=sys.stderr)
    print(f"wrote {draw(corner, sides, build / 'reports' / png_name(corner, sides))}", file=sys.stderr)
    failed = [f"{side.signoff} {name}" for side in sides for name, status, _ in side.items if status == "fail"]
    if failed:
        print(f"etalon-drift: reference items failed at {corner}: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0
