import fnmatch
import hashlib
import json
import math
from pathlib import Path

from . import kit_lef, kit_liberty
from .cache import write_atomic
from .cells import CONSTRAINT_TYPES, DELAY_TYPES, ROOT, load_cell
from .config import SIGNOFF, corner_of, of_record, reference_liberty
from .decks import GLITCH_SHARE, PUSHOUT_RATIO
from .errors import InputError

DELAY_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_ORDER = ("rise_constraint", "fall_constraint")
EXPECTED = {"clear": ("cell_fall", "fall_transition"), "preset": ("cell_rise", "rise_transition")}
PG_PINS = (("VGND", "primary_ground", 0), ("VNB", "pwell", 0), ("VPB", "nwell", 1), ("VPWR", "primary_power", 1))
STORAGE_ARGUMENTS = {"ff": ("variables",), "latch": ("variables",), "statetable": ("input_nodes", "internal_nodes")}
STORAGE_ATTRIBUTES = {
    "ff": ("clear", "clear_preset_var1", "clear_preset_var2", "clocked_on", "next_state", "preset"),
    "latch": ("clear", "clear_preset_var1", "clear_preset_var2", "data_in", "enable", "preset"),
    "statetable": ("table",),
}
PIN_FLAGS = ("clock", "clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin")
NEXTSTATE_TYPES = ("clear", "data", "load", "preset", "scan_enable", "scan_in")
SECOND_CRITERIA = {"pushout": f"pushout ({PUSHOUT_RATIO:.2f} x relaxed delay)",
                   "glitch": f"glitch bound ({GLITCH_SHARE * 100:g} % of swing)"}


def number(value):
    if value is None:
        raise InputError("a table holds an empty entry")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{value!r} is not a finite number")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def quoted_list(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def latest_run(build, config_name):
    latest = Path(build) / "results" / config_name / "latest"
    if not latest.exists():
        raise InputError(f"{config_name} has no complete run under {latest.parent}")
    folder = latest.resolve()
    try:
        run = json.loads((folder / "run.json").read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{folder / 'run.json'}: not a readable run record ({error})") from None
    if not isinstance(run, dict) or not isinstance(run.get("run_id"), str):
        raise InputError(f"{folder / 'run.json'}: not a run record (no run_id)")
    if run.get("partial"):
        raise InputError(f"{folder}: run {run['run_id']} is partial and cannot make a library")
    return folder, run


def template_name(kind, rows, columns):
    return f"{kind}_{rows}x{columns}"


def arc_kind(arc, cell, run):
    timing_type = arc["timing_type"]
    if timing_type not in DELAY_TYPES | CONSTRAINT_TYPES:
        raise InputError(f"run {run['run_id']}: {cell.name} {arc['pin']} has unknown timing_type {timing_type}")
    return "constraint" if timing_type in CONSTRAINT_TYPES else "delay"


def criterion_comment(arc, cell, run):
    criterion = arc.get("criterion")
    if not isinstance(criterion, dict) or set(criterion) != set(CONSTRAINT_ORDER) \
            or any(value not in SECOND_CRITERIA for value in criterion.values()):
        raise InputError(f"run {run['run_id']}: {cell.name} {arc['pin']} {arc['timing_type']} has criterion "
                         f"{criterion!r}, expected pushout or glitch for each of {', '.join(CONSTRAINT_ORDER)}")
    named = ", ".join(f"{table} {SECOND_CRITERIA[criterion[table]]}" for table in CONSTRAINT_ORDER)
    return f"/* second criterion: {named} */"


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def attribute(self, name, value, quote=False):
        self.line(f'{name} : "{value}";' if quote else f"{name} : {value};")

    def table(self, name, template, index_1, index_2, values):
        self.open(f'{name} ("{template}")')
        self.line(f"index_1 ({quoted_list(index_1)});")
        self.line(f"index_2 ({quoted_list(index_2)});")
        rows = [quoted_list(row) for row in values]
        self.line("values (" + ", \\\n".join(("  " * (self.depth + 4) if n else "") + row
                                              for n, row in enumerate(rows)) + ");")
        self.close()

    def text(self):
        return "\n".join(self.lines) + "\n"


def cell_library(result, run, header, config, cell, area, generator="etalon-drift liberty"):
    """One whole library holding one cell, in a fixed order."""
    writer = Writer()
    library = f"etalon_{config.name.replace('-', '_')}_{cell.name}"
    writer.line(f"/* Written by {generator} (src/etalon_drift/liberty.py) from run {run['run_id']} "
                f"of config {config.name}. Do not edit. */")
    writer.open(f'library ("{library}")')
    writer.attribute("delay_model", "table_lookup", quote=True)
    writer.attribute("time_unit", header.time_unit, quote=True)
    writer.attribute("voltage_unit", header.voltage_unit, quote=True)
    writer.attribute("current_unit", header.current_unit, quote=True)
    writer.attribute("leakage_power_unit", header.leakage_power_unit, quote=True)
    writer.attribute("pulling_resistance_unit", header.pulling_resistance_unit, quote=True)
    scale, unit = header.capacitive_load_unit
    writer.line(f'capacitive_load_unit ({number(scale)}, "{unit}");')
    for name in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                 "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                 "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
                 "nom_process", "nom_temperature", "nom_voltage"):
        writer.attribute(name, number(getattr(header, name)))
    for pin, _, high in PG_PINS:
        writer.line(f'voltage_map ("{pin}", {number(config.vdd if high else 0)});')
    conditions = header.operating_conditions
    writer.open(f'operating_conditions ("{conditions.name}")')
    writer.attribute("process", number(conditions.process))
    writer.attribute("temperature", number(conditions.temperature))
    writer.attribute("voltage", number(conditions.voltage))
    writer.attribute("tree_type", conditions.tree_type, quote=True)
    writer.close()
    writer.attribute("default_operating_conditions", conditions.name, quote=True)

    # TEMPLATES
    templates = {}
    for arc in result["arcs"]:
        if arc["pin"] not in cell.pins:
            raise InputError(f"run {run['run_id']}: {cell.name} has no pin {arc['pin']} for a "
                             f"{arc['timing_type']} arc")
        kind = arc_kind(arc, cell, run)
        for table in (CONSTRAINT_ORDER if kind == "constraint" else DELAY_ORDER[:1]):
            index_1, index_2 = table_grid(arc, table)
            templates[template_name(kind, len(index_1), len(index_2))] = kind
    for name in sorted(templates):
        kind = templates[name]
        rows, columns = (int(part) for part in name.split("_")[-1].split("x"))
        writer.open(f'lu_table_template ("{name}")')
        if kind == "delay":
            writer.attribute("variable_1", "input_net_transition")
            writer.attribute("variable_2", "total_output_net_capacitance")
        else:
            writer.attribute("variable_1", "related_pin_transition")
            writer.attribute("variable_2", "constrained_pin_transition")
        writer.line(f'index_1 ("{", ".join(str(n + 1) for n in range(rows))}");')
        writer.line(f'index_2 ("{", ".join(str(n + 1) for n in range(columns))}");')
        writer.close()

    # CELL
    writer.open(f'cell ("{cell.name}")')
    writer.attribute("area", number(area))
    if "clock_gating_integrated_cell" in cell.attributes:
        writer.attribute("clock_gating_integrated_cell", cell.attributes["clock_gating_integrated_cell"], quote=True)
    for pin, pg_type, _ in PG_PINS:
        writer.open(f'pg_pin ("{pin}")')
        writer.attribute("pg_type", pg_type)
        writer.attribute("voltage_name", pin, quote=True)
        writer.close()

    # STORAGE
    group = cell.storage_group
    if cell.storage not in STORAGE_ATTRIBUTES:
        raise InputError(f"{cell.path}: Liberty for storage {cell.storage} is not written yet")
    attributes = STORAGE_ATTRIBUTES[cell.storage]
    unknown = sorted(set(group) - set(attributes) - set(STORAGE_ARGUMENTS[cell.storage]))
    if unknown:
        raise InputError(f"{cell.path}: {cell.storage}.{unknown[0]} is not written to Liberty")
    if cell.storage == "statetable":
        arguments = [group["input_nodes"], group["internal_nodes"]]
    else:
        arguments = group["variables"]
    if not isinstance(arguments, list) or len(arguments) != 2 \
            or any(not isinstance(name, str) or not name for name in arguments):
        raise InputError(f"{cell.path}: {cell.storage} needs two names for its group, found {arguments!r}")
    quoted = ", ".join(f'"{name}"' for name in arguments)
    writer.open(f"{cell.storage} ({quoted})")
    for key in attributes:
        if key in group:
            writer.attribute(key, group[key], quote=True)
    writer.close()

    for pin_name in sorted(cell.pins):
        pin = cell.pins[pin_name]
        writer.open(f'pin ("{pin_name}")')
        writer.attribute("direction", pin["direction"])
        if pin["direction"] == "internal":
            if not isinstance(pin.get("internal_node"), str):
                raise InputError(f"{cell.path}: internal pin {pin_name} needs an internal_node")
            writer.attribute("internal_node", pin["internal_node"], quote=True)
        elif pin["direction"] == "input":
            capacitance = result["pins"].get(pin_name)
            if capacitance is None:
                raise InputError(f"run {run['run_id']}: no capacitance for {cell.name} pin {pin_name}")
            rise, fall = capacitance["rise_capacitance"], capacitance["fall_capacitance"]
            writer.attribute("capacitance", number((rise + fall) / 2))
            writer.attribute("rise_capacitance", number(rise))
            writer.attribute("fall_capacitance", number(fall))
        else:
            functions = [key for key in ("function", "state_function") if key in pin]
            if len(functions) != 1:
                raise InputError(f"{cell.path}: output {pin_name} needs exactly one of function and state_function")
            writer.attribute(functions[0], pin[functions[0]], quote=True)
            loads = [max(arc["index_2"]) for arc in result["arcs"] if arc["pin"] == pin_name]
            if loads:
                writer.attribute("max_capacitance", number(max(loads)))
        for flag in PIN_FLAGS:
            if not isinstance(pin.get(flag, False), bool):
                raise InputError(f"{cell.path}: pin {pin_name} {flag} must be true or false")
            if pin.get(flag):
                writer.attribute(flag, "true")
        if "nextstate_type" in pin:
            if pin["nextstate_type"] not in NEXTSTATE_TYPES:
                raise InputError(f"{cell.path}: pin {pin_name} nextstate_type {pin['nextstate_type']!r} is not "
                                 f"one of {', '.join(NEXTSTATE_TYPES)}")
            writer.attribute("nextstate_type", pin["nextstate_type"])

        # an internal pin takes only the ground pin, as in the kit
        if pin["direction"] != "internal":
            writer.attribute("related_power_pin", "VPWR", quote=True)
        writer.attribute("related_ground_pin", "VGND", quote=True)
        for arc in result["arcs"]:
            if arc["pin"] != pin_name:
                continue
            if pin["direction"] == "internal":
                raise InputError(f"run {run['run_id']}: {cell.name} has a {arc['timing_type']} arc on "
                                 f"internal pin {pin_name}")
            kind = arc_kind(arc, cell, run)
            constraint = kind == "constraint"
            writer.open("timing ()")
            writer.attribute("related_pin", arc["related_pin"], quote=True)
            if "timing_sense" in arc:
                writer.attribute("timing_sense", arc["timing_sense"])
            writer.attribute("timing_type", arc["timing_type"])
            if constraint:
                writer.line(criterion_comment(arc, cell, run))
            order = CONSTRAINT_ORDER if constraint else DELAY_ORDER
            expected = [table for table in order if table in EXPECTED.get(arc["timing_type"], order)]
            missing = [table for table in expected if table not in arc["tables"]]
            if missing or set(arc["tables"]) - set(expected):
                raise InputError(f"run {run['run_id']}: {cell.name} {arc['pin']} {arc['timing_type']} has tables "
                                 f"{', '.join(sorted(arc['tables']))}, expected {', '.join(expected)}")
            for table in expected:
                index_1, index_2 = table_grid(arc, table)
                writer.table(table, template_name(kind, len(index_1), len(index_2)), index_1, index_2,
                             arc["tables"][table])
            writer.close()
        writer.close()
    writer.close()
    writer.close()
    return writer.text()


def table_grid(arc, table):
    """A table's own index values; constraint tables may hold more points than their arc's kit grid."""
    grid = arc.get("grids", {}).get(table)
    if grid is None:
        return arc["index_1"], arc["index_2"]
    return grid["index_1"], grid["index_2"]


def unseen_miss(result, run):
    """None when every table holds its unseen points, else the worst miss in words: constraint tables
    within 2 ps, delay and slew tables within max(5 %, 2 ps) of each direct run.

    A table whose direct runs are missing cannot be judged, and stops the library. A table that lacks
    crease points that its own levels give is a miss, named after every table that misses by error."""
    worst = unsampled = None
    for arc in result["arcs"]:
        constraint = arc["timing_type"] in CONSTRAINT_TYPES
        if not constraint and not isinstance(arc.get("tables"), dict):
            raise InputError(f"run {run['run_id']}: {result['cell']} {arc['pin']} {arc['timing_type']} holds no tables")
        tables = CONSTRAINT_ORDER if constraint else [table for table in DELAY_ORDER if table in arc["tables"]]
        for table in tables:
            judged = arc.get("unseen", {}).get(table)
            where = f"{result['cell']} {arc['pin']} {arc['timing_type']} {table}"
            if not isinstance(judged, dict) or judged.get("missing") or judged.get("worst") is None:
                raise InputError(f"run {run['run_id']}: {where} has no complete set of unseen-point runs")
            point = judged["worst"]
            if judged["passed"]:
                continue
            allowed = point.get("allowed", judged["bound"])
            if abs(point["error"]) <= allowed and judged.get("unsampled"):
                if unsampled is None:
                    unsampled = (where, judged["unsampled"])
                continue
            if worst is None or abs(point["error"]) / allowed > abs(worst[1]["error"]) / worst[2]:
                worst = (where, point, allowed, judged)
    if worst is None and unsampled is not None:
        where, points = unsampled
        x1, x2 = points[0]
        return (f"unseen points: {where} has not run {len(points)} crease point{'s' * (len(points) > 1)} that its "
                f"own levels give, the first at {x1:g} ns, {x2:g} ns (run {run['run_id']})")
    if worst is None:
        return None
    where, point, allowed, judged = worst
    if judged.get("share"):
        bound = f"max({judged['share'] * 100:g} %, {judged['bound'] * 1000:g} ps)"
        return (f"unseen points: {where} is {abs(point['error']) * 1000:.2f} ps "
                f"({abs(point['error']) / abs(point['direct']) * 100:.1f} %) off a direct run at "
                f"{point['index_1']:g} ns, {point['index_2']:g} pF, past {bound} (run {run['run_id']})")
    return (f"unseen points: {where} is {abs(point['error']) * 1000:.2f} ps off a direct run at "
            f"{point['index_1']:g} ns, {point['index_2']:g} ns, past {judged['bound'] * 1000:g} ps (run {run['run_id']})")


def check_grids(result, run, refined, cell, delay_grids):
    """The run's constraint grids are those of the grids file, and its delay grids those that the config's
    delay index gives (delay_grids, by arc label), so a library is never written on a stale grid."""
    for arc in result["arcs"]:
        label = f"{arc['pin']}:{arc['timing_type']}"
        if arc["timing_type"] not in CONSTRAINT_TYPES:
            if label not in delay_grids:
                raise InputError(f"run {run['run_id']}: {cell.name} {label} is no delay arc of the cell file")
            if (arc.get("index_1"), arc.get("index_2")) != tuple(list(values) for values in delay_grids[label]):
                raise InputError(f"run {run['run_id']}: {cell.name} {label} ran on another delay grid than the "
                                 "config's delay index gives; run the config again")
            continue
        for table in CONSTRAINT_ORDER:
            entry = refined.get((cell.name, label, table))
            expected = (arc["index_1"], arc["index_2"]) if entry is None else (entry["index_1"], entry["index_2"])
            if tuple(table_grid(arc, table)) != tuple(expected):
                raise InputError(f"run {run['run_id']}: {cell.name} {label} {table} ran on another grid than "
                                 "the grids file gives; run the config again")
            ran = [tuple(pair) for pair in arc.get("grids", {}).get(table, {}).get("crease_points", [])]
            if ran != [tuple(pair) for pair in (entry or {}).get("crease_points", [])]:
                raise InputError(f"run {run['run_id']}: {cell.name} {label} {table} ran other crease points than "
                                 "the grids file gives; run the config again")


def stage_libraries(kit, config, build, cells=None, root=None):
    """Write build/stage/<config>/<cell>.lib for every cell of the config's latest complete run whose unseen
    points hold, and clear the folder of every other library; return the run, the files staged and the cells
    left out with their miss."""
    from . import grids as grids_file
    from .characterize import arc_grid
    root = root or ROOT
    folder, run = latest_run(build, config.name)
    names = cells or run["cells"]
    refined = grids_file.load(config.name, root)
    lib = reference_liberty(kit, config)
    header = kit_liberty.header(lib)
    stage = Path(build) / "stage" / config.name
    texts, left_out = {}, []
    for name in names:
        path = folder / f"{name}.json"
        if not path.is_file():
            raise InputError(f"run {run['run_id']} has no result for {name}")
        result = json.loads(path.read_text())
        if result.get("cell") != name:
            raise InputError(f"{path}: holds cell {result.get('cell')!r}, expected {name}")
        cell = load_cell(name, root)
        width, height = kit_lef.cell_size(kit.lef_file, name)
        delay_grids = {arc.label: grids_file.table_grid(refined, cell, arc, grids_file.DELAY_TABLE,
                                                        *arc_grid(lib, cell, arc, config.delay_index))
                       for arc in cell.arcs if not arc.is_constraint}
        check_grids(result, run, refined, cell, delay_grids)
        miss = unseen_miss(result, run)
        if miss is not None:
            left_out.append((name, miss))
            continue
        texts[stage / f"{name}.lib"] = cell_library(result, run, header, config, cell, width * height)

    # kitcheck judges the whole folder, so nothing of another run may stay in it
    clear(stage, keep=texts)
    try:
        for path, text in texts.items():
            write_atomic(path, text)
    except OSError as error:
        raise InputError(f"{stage}: the Liberty cannot be staged ({error})") from None
    return run, list(texts), left_out


def clear(folder, keep=()):
    """Removes every library of a folder but those kept."""
    try:
        for path in Path(folder).glob("*.lib"):
            if path not in keep:
                path.unlink()
    except OSError as error:
        raise InputError(f"{folder}: its libraries cannot be cleared ({error})") from None


def verdict_path(build, corner, config_name):
    return Path(build) / "kitcheck" / corner / f"{config_name}.json"


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_verdict(build, corner, config, run_id, staged):
    """The kit check of this very run and staged Liberty at the config's corner, or an error that says why
    there is none. staged maps each staged file to the bytes read from it."""
    path = verdict_path(build, corner, config.name)
    again = f"etalon-drift kitcheck --corner {corner} --config {config.name}"
    try:
        verdict = json.loads(path.read_text())
    except FileNotFoundError:
        raise InputError(f"run {run_id} of {config.name} has no kit check at {corner} ({path} is missing), so "
                         f"its Liberty cannot be written; run `{again}` first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{path}: not a readable kit verdict ({error})") from None
    fields = {"corner": str, "config": str, "netlist": str, "run_id": str, "status": str, "median_pct": float,
              "libraries": dict}
    if not isinstance(verdict, dict) or any(not isinstance(verdict.get(key), kind) for key, kind in fields.items()) \
            or verdict["status"] not in ("pass", "miss"):
        raise InputError(f"{path}: not a kit verdict ({', '.join(fields)} expected, status pass or miss)")
    if (verdict["corner"], verdict["config"], verdict["netlist"]) != (corner, config.name, config.netlist):
        raise InputError(f"{path}: judges {verdict['config']} ({verdict['netlist']}) at {verdict['corner']}, "
                         f"not {config.name} ({config.netlist}) at {corner}")
    if verdict["run_id"] != run_id:
        raise InputError(f"{path}: judges run {verdict['run_id']}, not the latest run {run_id} of "
                         f"{config.name}; run `{again}` again")
    found = {path.name: hashlib.sha256(data).hexdigest() for path, data in staged.items()}
    if verdict["libraries"] != found:
        raise InputError(f"{path}: the staged Liberty of run {run_id} is not the one that was judged; run "
                         f"`{again}` again")
    return verdict


def write_libraries(kit, config, build, out_dir, cells=None, root=None):
    """Stage the latest run of the config, and copy its staged cells to OUT/<config>/ when the kit check of
    that run at the config's corner passed. Cells left out by their unseen points are removed there; a
    corner that missed its kit check leaves no library there at all. Cells of other runs stay, each naming
    its run. Returns the files written, the cells left out with their miss and the verdict of the corner
    when it missed."""
    run, staged, left_out = stage_libraries(kit, config, build, cells, root)
    target = Path(out_dir) / config.name
    remove(target / f"{name}.lib" for name, _ in left_out)
    if not staged:
        return [], left_out, None

    # the bytes judged are the bytes written, whatever a later staging does to the folder
    try:
        texts = {path: path.read_bytes() for path in staged}
    except OSError as error:
        raise InputError(f"the staged Liberty of {config.name} cannot be read ({error})") from None
    verdict = read_verdict(build, corner_of(kit, config), config, run["run_id"], texts)
    if verdict["status"] != "pass":
        clear(target)
        try:
            if target.is_dir() and not any(target.iterdir()):
                target.rmdir()
        except OSError as error:
            raise InputError(f"{target}: cannot be removed ({error})") from None
        return [], left_out, verdict

    # a merged library of the former layout would be read as a second copy of every cell
    remove([target / f"etalon_{config.name}.lib"])
    written = []
    try:
        for path, data in texts.items():
            write_atomic(target / path.name, data.decode())
            written.append(target / path.name)
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{target}: the Liberty cannot be written ({error})") from None
    return written, left_out, None


def remove(paths):
    try:
        for path in paths:
            path.unlink(missing_ok=True)
    except OSError as error:
        raise InputError(f"{error.filename}: cannot be removed ({error.strerror})") from None


def pending_keys(root=None):
    """The keys of signoff/pending; a missing list holds none."""
    path = Path(root or ROOT) / "signoff" / "pending"
    try:
        text = path.read_text()
    except FileNotFoundError:
        return set()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot be read ({error})") from None
    return {line.split(None, 1)[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


def listed(key, keys):
    """Whether a pending row stands for the key; signoff lets * stand in a row's name and item."""
    return any(fnmatch.fnmatchcase(key, row) for row in keys)


def unlisted(kit, config, left_out, corner_missed, root=None):
    """What a gate left out that signoff/pending does not list. Only a config of record has rows there.
    signoff judges no cell of a corner that has no library, so a cell row there would cover nothing and
    fail; the corner's row stands for its cells then, and carries their misses."""
    corner = corner_of(kit, config)
    keys = pending_keys(root) if of_record(config) else set()
    name = SIGNOFF[config.netlist]
    if corner_missed:
        return [] if listed(f"{name}:liberty:{corner}/present", keys) else [f"the corner {corner}"]
    return [f"{cell} at {corner}" for cell, _ in left_out
            if not listed(f"{name}:liberty:{cell}/{corner}/present", keys)]
