import json
import math
import re
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from .cells import ROOT
from .config import config_path
from . import histograms
from .errors import InputError
from .histograms import histogram, text_histogram
from .liberty import latest_run, number, table_grid
from .report import read_result

PS_PER_NS = 1000.0
DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
TYPES = ("delay", "slew", "setup", "hold", "recovery", "removal")
CONSTRAINTS = {f"{kind}_{edge}": kind for kind in ("setup", "hold", "recovery", "removal")
               for edge in ("rising", "falling")}
DELAYS = {"rising_edge", "falling_edge", "combinational", "clear", "preset"}
SPEC_PERCENT = 5.0      # delays and slews: max(5 %, 2 ps)
SPEC_PS = 2.0           # the picosecond floor of delays and slews, and the whole bound of constraints
WRITERS = ("/* Written by etalon-drift liberty ", "/* Merged by etalon-drift merge ")
RUN_OF_LIBRARY = re.compile(r"from run (\S+) of config (\S+)\.")


@dataclass(frozen=True)
class Tolerance:
    percent: float = SPEC_PERCENT
    ps: float = SPEC_PS

    def bound(self, kind, base_ps):
        """The largest drift in ps that passes at a point whose base value is base_ps, to 1e-6 ps as drift is."""
        if kind in ("delay", "slew"):
            return round(max(self.percent / 100.0 * abs(base_ps), self.ps), 6)
        return self.ps

    def words(self):
        return (f"max({self.percent:g} %, {self.ps:g} ps) for delays and slews, {self.ps:g} ps for setup, hold, "
                "recovery and removal")


def parse_tolerance(text):
    """--tolerance: '3%', '1ps' or '3%,1ps'; each part may only tighten the specification's bound."""
    percent, ps = SPEC_PERCENT, SPEC_PS
    parts = [part.strip() for part in str(text).split(",")]
    if not 1 <= len(parts) <= 2 or any(not part for part in parts):
        raise InputError(f"--tolerance {text!r}: expected P%, Nps or P%,Nps")
    seen = set()
    for part in parts:
        match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(%|ps)", part)
        if match is None:
            raise InputError(f"--tolerance {text!r}: {part!r} is not a percentage (3%) or picoseconds (1ps)")
        value, unit = float(match.group(1)), match.group(2)
        if unit in seen:
            raise InputError(f"--tolerance {text!r}: {unit} is given twice")
        seen.add(unit)
        limit = SPEC_PERCENT if unit == "%" else SPEC_PS
        if not math.isfinite(value) or value > limit:
            raise InputError(f"--tolerance {text!r}: {value:g} {unit} is looser than the specification's "
                             f"{limit:g} {unit}; the tolerance may only tighten")
        if unit == "%":
            percent = value
        else:
            ps = value
    return Tolerance(percent, ps)


def table_type(timing_type, table, where):
    if timing_type in CONSTRAINTS:
        if table not in CONSTRAINT_TABLES:
            raise InputError(f"{where}: a {timing_type} arc holds a {table} table")
        return CONSTRAINTS[timing_type]
    if timing_type not in DELAYS:
        raise InputError(f"{where}: diff has no tolerance for timing_type {timing_type}")
    if table in DELAY_TABLES:
        return "delay"
    if table in SLEW_TABLES:
        return "slew"
    raise InputError(f"{where}: table {table} is not a delay, slew or constraint table")


def figures(value):
    """A value as the Liberty writer prints it, so a run and its library compare equal."""
    return float(number(value))


@dataclass
class Table:
    kind: str
    index_1: list
    index_2: list
    values: dict          # (x1, x2) in ns: value in ns, the points measured


@dataclass
class Side:
    label: str            # how the side was named
    source: str           # what was read: the run or the files
    tables: dict = field(default_factory=dict)   # (cell, pin, related_pin, timing_type, table): Table
    partial: bool = False                        # a run of selected arcs or points
    name: str = ""                               # config and run id, for file names
    netlists: dict = field(default_factory=dict)  # cell: sha256 of the netlist a run read
    setup: dict = field(default_factory=dict)     # commit and ngspice of a run


# READING

def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _add(side, key, kind, index_1, index_2, rows, where, partial):
    if key in side.tables:
        raise InputError(f"{where}: {' '.join(key)} appears twice")
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if not isinstance(index, list) or not index or any(not _finite(value) for value in index):
            raise InputError(f"{where}: {name} {index!r} is not a list of finite numbers")
    if not isinstance(rows, list) or len(rows) != len(index_1) \
            or any(not isinstance(row, list) or len(row) != len(index_2) for row in rows):
        raise InputError(f"{where}: {key[-1]} is not a {len(index_1)} by {len(index_2)} table")
    values = {}
    for x1, row in zip(index_1, rows):
        for x2, value in zip(index_2, row):
            if value is None and partial:
                continue
            if not _finite(value):
                raise InputError(f"{where}: {key[-1]} holds {value!r} at {x1:g}, {x2:g} ns")
            values[(figures(x1), figures(x2))] = figures(value)
    side.tables[key] = Table(kind, [figures(x) for x in index_1], [figures(x) for x in index_2], values)


def _read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise InputError(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{path}: not a readable {what} ({error})") from None


def read_run(folder, label):
    folder = Path(folder)
    run = _read_json(folder / "run.json", "run record")
    if not isinstance(run, dict) or not isinstance(run.get("run_id"), str) \
            or not isinstance(run.get("cells"), list) or not isinstance(run.get("partial"), bool):
        raise InputError(f"{folder / 'run.json'}: not a run record (run_id, cells and partial expected)")
    source = f"run {run['run_id']}" + (f" of config {run['config']}" if isinstance(run.get("config"), str) else "")
    if run["partial"]:
        source += f", partial ({run.get('arc')} at point {run.get('point')})"
    side = Side(label, source, partial=run["partial"], name=f"{run.get('config', 'run')}-{run['run_id']}",
                setup={"commit": f"{run.get('commit')}{' dirty' if run.get('dirty') else ''}",
                       "ngspice": run.get("ngspice")})
    for cell in run["cells"]:
        path = folder / f"{cell}.json"
        result = read_result(folder, run, cell)
        netlist = result.get("netlist")
        if isinstance(netlist, dict) and isinstance(netlist.get("sha256"), str):
            side.netlists[cell] = netlist["sha256"]
        for arc in result["arcs"]:
            if not isinstance(arc, dict) or any(not isinstance(arc.get(key), str)
                                                for key in ("pin", "related_pin", "timing_type")):
                raise InputError(f"{path}: an arc without pin, related_pin and timing_type")
            tables = arc.get("tables")
            if not isinstance(tables, dict):
                raise InputError(f"{path}: {arc['pin']} {arc['timing_type']} has no tables")
            for table, rows in tables.items():
                key = (cell, arc["pin"], arc["related_pin"], arc["timing_type"], table)
                kind = table_type(arc["timing_type"], table, path)
                try:
                    index_1, index_2 = table_grid(arc, table)
                except (KeyError, TypeError, AttributeError):
                    raise InputError(f"{path}: {arc['pin']} {arc['timing_type']} {table} has no grid") from None
                _add(side, key, kind, index_1, index_2, rows, path, run["partial"])
    if not side.tables:
        raise InputError(f"{folder}: run {run['run_id']} holds no timing table")
    return side


def _group_name(group):
    from .kit_files import as_text
    if len(group.args) != 1:
        raise InputError(f"{group.group_name} group with {len(group.args)} names")
    return as_text(group.args[0], group.group_name, Path("."))


def read_liberty(path, label=None):
    from liberty.parser import parse_liberty
    from .kit_files import as_text, index_values, plain
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(f"{path}: Liberty file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: Liberty file cannot be read ({error})") from None
    first = text.split("\n", 1)[0]
    if not first.startswith(WRITERS):
        raise InputError(f"{path}: not a Liberty file that etalon-drift wrote (its first line is {first[:60]!r})")
    try:
        library = parse_liberty(text)
    except Exception as error:      # the parser raises its own and lark's errors
        raise InputError(f"{path}: Liberty does not parse ({type(error).__name__}: {str(error)[:200]})") from None
    time_unit = [plain(value) for value in library.get_attributes("time_unit")]
    if time_unit != ["1ns"]:
        raise InputError(f"{path}: time_unit is {time_unit!r}, and diff reads 1ns libraries only")
    found = RUN_OF_LIBRARY.search(first)
    source = f"{path.name} (from run {found.group(1)} of config {found.group(2)})" if found else path.name
    side = Side(label or str(path), source, name=f"{found.group(2)}-{found.group(1)}" if found else path.stem)
    try:
        for cell in library.get_groups("cell"):
            cell_name = _group_name(cell)
            for pin in cell.get_groups("pin"):
                pin_name = _group_name(pin)
                for timing in pin.get_groups("timing"):
                    where = f"{path}: cell {cell_name} pin {pin_name}"
                    related = timing.get_attributes("related_pin")
                    if len(related) != 1:
                        raise InputError(f"{where}: a timing group with {len(related)} related_pin attributes")
                    related = as_text(related[0], "related_pin", path)
                    types = timing.get_attributes("timing_type")
                    timing_type = as_text(types[0], "timing_type", path) if types else "combinational"
                    for table in timing.groups:
                        name = table.group_name
                        kind = table_type(timing_type, name, where)
                        index_1 = index_values(_one(table, "index_1", where), f"{name} index_1", path)
                        index_2 = index_values(_one(table, "index_2", where), f"{name} index_2", path)
                        values = table.get_attributes("values")
                        if len(values) != 1:
                            raise InputError(f"{where}: {name} has {len(values)} values attributes")
                        rows = values[0] if isinstance(values[0], list) else [values[0]]
                        rows = [index_values(row, f"{name} values", path) for row in rows]
                        _add(side, (cell_name, pin_name, related, timing_type, name), kind, index_1, index_2,
                             rows, where, partial=False)
    except (AttributeError, TypeError, ValueError) as error:
        raise InputError(f"{path}: unexpected Liberty structure ({error})") from None
    if not side.tables:
        raise InputError(f"{path}: holds no timing table")
    return side


def _one(group, name, where):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise InputError(f"{where}: {group.group_name} has {len(values)} {name} attributes")
    return values[0]


def read_side(ref, build, root=ROOT):
    """A config name, a run folder, a Liberty file we wrote or a folder of them."""
    text = str(ref)
    path = Path(text)
    if path.is_file():
        return read_liberty(path, text)
    if path.is_dir():
        if (path / "run.json").is_file():
            return read_run(path, text)
        # a folder of one-cell libraries; a merged library beside them repeats their cells
        files = []
        for file in sorted(path.glob("*.lib")):
            try:
                with open(file, "rb") as stream:
                    merged = stream.read(len(WRITERS[1])) == WRITERS[1].encode()
            except OSError as error:
                raise InputError(f"{file}: cannot be read ({error})") from None
            if not merged:
                files.append(file)
        if not files:
            raise InputError(f"{path}: neither a run folder (run.json) nor a folder of one-cell libraries")
        side = Side(text, "")
        runs, names = set(), set()
        for file in files:
            one = read_liberty(file)
            for key, table in one.tables.items():
                if key in side.tables:
                    raise InputError(f"{file}: {' '.join(key)} is in another file of {path} too")
                side.tables[key] = table
            runs.add(one.source.split(" (", 1)[1].rstrip(")") if " (" in one.source else "files of no named run")
            names.add(one.name)
        side.source = f"{len(files)} libraries in {path} ({'; '.join(sorted(runs))})"
        side.name = names.pop() if len(names) == 1 else path.name
        return side
    config = config_path(text, root)
    if "/" not in text and not text.endswith(".toml") and config.is_file():
        folder, _ = latest_run(build, text)
        return read_run(folder, text)
    raise InputError(f"{text}: neither a config of {root / 'configs'}, a run folder nor a Liberty file")


# COMPARING

@dataclass
class Point:
    key: tuple
    kind: str
    x1: float
    x2: float
    base: float           # ns
    head: float           # ns
    drift: float          # ps, head minus base
    percent: float | None
    bound: float          # ps
    past: bool


@dataclass
class Comparison:
    base: Side
    head: Side
    tolerance: Tolerance
    points: list          # Point, in key and grid order
    one_side: list        # (key, "base" or "head")
    no_common: list       # keys of tables in both with no grid point in both
    unmatched: dict       # key: (points in the base only, points in the head only)
    unselected: int = 0   # tables of a whole side that a partial side did not select

    @property
    def past(self):
        return [point for point in self.points if point.past]

    @property
    def failed(self):
        """Past tolerance, a table on one side, or nothing compared at all."""
        return bool(self.past or self.one_side or self.no_common or not self.points)


def compare(base, head, tolerance=Tolerance()):
    """Every grid point of every table in both sides. A partial run holds the tables and points it selected,
    so the other side's tables and points that it lacks are not compared, and are no failure."""
    points, one_side, no_common, unmatched, unselected = [], [], [], {}, 0
    for key in sorted(set(base.tables) | set(head.tables)):
        if key not in head.tables or key not in base.tables:
            lacking = head if key not in head.tables else base
            if lacking.partial:
                unselected += 1
            else:
                one_side.append((key, "base" if lacking is head else "head"))
            continue
        old, new = base.tables[key], head.tables[key]
        if old.kind != new.kind:
            raise InputError(f"{' '.join(key)} is a {old.kind} table in the base and a {new.kind} table in the head")
        common = sorted(set(old.values) & set(new.values))
        counts = (0 if head.partial else len(set(old.values) - set(new.values)),
                  0 if base.partial else len(set(new.values) - set(old.values)))
        if any(counts):
            unmatched[key] = counts
        if not common:
            no_common.append(key)
            continue
        for x1, x2 in common:
            b, h = old.values[(x1, x2)], new.values[(x1, x2)]
            drift = round((h - b) * PS_PER_NS, 6)
            percent = None if b == 0 else round(100.0 * (h - b) / abs(b), 6)
            bound = tolerance.bound(old.kind, b * PS_PER_NS)
            points.append(Point(key, old.kind, x1, x2, b, h, drift, percent, bound, abs(drift) > bound))
    return Comparison(base, head, tolerance, points, one_side, no_common, unmatched, unselected)


# WRITING

def _arc(key):
    cell, pin, related, timing_type, table = key
    return f"{cell} {pin} {timing_type} from {related} {table}"


def _at(point):
    second = "pF" if point.kind in ("delay", "slew") else "ns"
    return f"{point.x1:g} ns, {point.x2:g} {second}"


def _signed(value, digits=3):
    return f"{value:+.{digits}f}"


def _percent(value):
    return "n/a (base 0)" if value is None else f"{value:+.2f} %"


def render(comparison, command=None):
    """The drift as Markdown: tables past tolerance, tables on one side, a summary per cell and arc type,
    and a text histogram of drift per arc type."""
    c = comparison
    lines = ["# Drift", ""]
    if command:
        lines += [f"Written by `{command}` (src/etalon_drift/diff.py).", ""]
    lines += [f"- base: {c.base.label}, {c.base.source}", f"- head: {c.head.label}, {c.head.source}"]
    for name, side in (("base", c.base), ("head", c.head)):
        if side.setup:
            lines.append(f"- {name} run: commit {side.setup['commit']}, {side.setup['ngspice']}")
    lines += ["- drift: head minus base, in ps and in % of the base value",
              f"- tolerance: {c.tolerance.words()}"]
    if c.base.setup and c.head.setup and c.base.setup["ngspice"] != c.head.setup["ngspice"]:
        lines.append("- note: the two runs used different ngspice versions")
    for cell in sorted(set(c.base.netlists) & set(c.head.netlists)):
        if c.base.netlists[cell] != c.head.netlists[cell]:
            lines.append(f"- note: {cell} ran on different netlists (sha256 {c.base.netlists[cell][:12]} in the "
                         f"base, {c.head.netlists[cell][:12]} in the head)")
    lines.append("")
    tables = sorted({point.key for point in c.points})
    past_tables = sorted({point.key for point in c.past})
    base_only = sum(counts[0] for counts in c.unmatched.values())
    head_only = sum(counts[1] for counts in c.unmatched.values())
    lines += [f"{len(c.points)} grid points compared on {len(tables)} tables of "
              f"{len({key[0] for key in tables})} cells, and {len(c.past)} points on {len(past_tables)} tables "
              f"past tolerance. {len(c.one_side)} tables are on one side only and {len(c.no_common)} have no grid "
              f"point in both. {base_only} points of the base's grids and {head_only} of the head's are not on the "
              "other side's grid and were not compared."
              + (f" {c.unselected} tables were not selected by the partial run." if c.unselected else ""), ""]

    if not c.points:
        lines += ["No grid point was compared, so nothing is judged and diff fails.", ""]
    lines += ["## Past tolerance", ""]
    if past_tables:
        lines += ["| arc and table | points past | worst at index_1, index_2 | base ns | head ns | drift ps "
                  "| drift | tolerance ps |", "| --- | --- | --- | --- | --- | --- | --- | --- |"]
        rows = []
        for key in past_tables:
            mine = [point for point in c.points if point.key == key]
            past = [point for point in mine if point.past]
            worst = max(past, key=lambda point: (abs(point.drift) - point.bound, point.x1, point.x2))
            rows.append((-(abs(worst.drift) - worst.bound), key, len(past), len(mine), worst))
        for _, key, count, total, worst in sorted(rows, key=lambda row: (row[0], row[1])):
            lines.append(f"| {_arc(key)} | {count} of {total} | {_at(worst)} | {worst.base:g} | "
                         f"{worst.head:g} | {_signed(worst.drift)} | {_percent(worst.percent)} | "
                         f"{worst.bound:.3f} |")
    else:
        lines.append("None.")
    lines.append("")

    lines += ["## On one side only", ""]
    if c.one_side or c.no_common:
        lines += [f"- {_arc(key)}: in the {where} only" for key, where in c.one_side]
        lines += [f"- {_arc(key)}: no grid point in both" for key in c.no_common]
    else:
        lines.append("None.")
    lines.append("")
    if c.unmatched:
        lines += ["## Grid points not compared", "", "| arc and table | compared | base only | head only |",
                  "| --- | --- | --- | --- |"]
        compared = {}
        for point in c.points:
            compared[point.key] = compared.get(point.key, 0) + 1
        lines += [f"| {_arc(key)} | {compared.get(key, 0)} | {base} | {head} |"
                  for key, (base, head) in sorted(c.unmatched.items())]
        lines.append("")

    lines += ["## Summary per cell and arc type", "",
              "| cell | arc type | tables | points | past | median drift ps | largest drift ps | at |",
              "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    groups = {}
    for point in c.points:
        groups.setdefault((point.key[0], point.kind), []).append(point)
    for cell, kind in sorted(groups, key=lambda group: (group[0], TYPES.index(group[1]))):
        mine = groups[(cell, kind)]
        largest = max(mine, key=lambda point: (abs(point.drift), point.drift))
        lines.append(f"| {cell} | {kind} | {len({point.key for point in mine})} | {len(mine)} | "
                     f"{sum(point.past for point in mine)} | {_signed(statistics.median(p.drift for p in mine))} | "
                     f"{_signed(largest.drift)} ({_percent(largest.percent)}) | "
                     f"{largest.key[1]} {largest.key[3]} {largest.key[4]} at {_at(largest)} |")
    lines.append("")

    lines += ["## Drift per arc type", ""]
    for kind, drifts in by_kind(c).items():
        lines += [f"{kind}: {len(drifts)} points, drift ps", "", "```"]
        lines += text_histogram(drifts)
        lines += ["```", ""]
    return "\n".join(lines)


def by_kind(comparison):
    found = {}
    for point in comparison.points:
        found.setdefault(point.kind, []).append(point.drift)
    return {kind: found[kind] for kind in TYPES if kind in found}


def draw(comparison, path):
    """The histograms of drift per arc type as one PNG."""
    kinds = by_kind(comparison)
    if not kinds:
        raise InputError("no grid point in both sides to draw")
    panels = [(f"{kind} ({len(drifts)} points)", [(kind, histogram(drifts))]) for kind, drifts in kinds.items()]
    return histograms.draw(panels, f"{comparison.head.label} against {comparison.base.label}",
                           "drift, head - base (ps)", path)


def png_name(base, head):
    def short(side):
        name = side.name or Path(side.label).name.removesuffix(".lib")
        return re.sub(r"[^A-Za-z0-9_.-]+", "_", name).strip("_") or "side"
    return f"drift-{short(head)}-vs-{short(base)}.png"
