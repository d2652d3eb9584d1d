import json
import math
from pathlib import Path

from . import kit_lef, kit_liberty
from .cache import write_atomic
from .cells import CONSTRAINT_TYPES, DELAY_TYPES, ROOT, load_cell
from .config import reference_liberty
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
    """None when every constraint table holds its unseen points, else the worst miss in words.

    A table whose direct runs are missing cannot be judged, and stops the library."""
    worst = None
    for arc in result["arcs"]:
        if arc["timing_type"] not in CONSTRAINT_TYPES:
            continue
        for table in CONSTRAINT_ORDER:
            judged = arc.get("unseen", {}).get(table)
            where = f"{result['cell']} {arc['pin']} {arc['timing_type']} {table}"
            if not isinstance(judged, dict) or judged.get("missing") or judged.get("worst") is None:
                raise InputError(f"run {run['run_id']}: {where} has no complete set of unseen-point runs")
            point = judged["worst"]
            if judged["passed"]:
                continue
            if worst is None or abs(point["error"]) > abs(worst[1]["error"]):
                worst = (where, point, judged["bound"])
    if worst is None:
        return None
    where, point, bound = worst
    return (f"unseen points: {where} is {abs(point['error']) * 1000:.2f} ps off a direct run at "
            f"{point['index_1']:g} ns, {point['index_2']:g} ns, past {bound * 1000:g} ps (run {run['run_id']})")


def check_grids(result, run, refined, cell):
    """The run's constraint grids are those of the grids file, so a library is never written on a stale grid."""
    for arc in result["arcs"]:
        if arc["timing_type"] not in CONSTRAINT_TYPES:
            continue
        label = f"{arc['pin']}:{arc['timing_type']}"
        for table in CONSTRAINT_ORDER:
            entry = refined.get((cell.name, label, table))
            expected = (arc["index_1"], arc["index_2"]) if entry is None else (entry["index_1"], entry["index_2"])
            if tuple(table_grid(arc, table)) != tuple(expected):
                raise InputError(f"run {run['run_id']}: {cell.name} {label} {table} ran on another grid than "
                                 "the grids file gives; run the config again")


def write_libraries(kit, config, build, out_dir, cells=None, root=ROOT):
    """Write OUT/<config>/<cell>.lib for every cell of the config's latest complete run whose unseen
    points hold; return the files written and the cells left out with their miss."""
    from . import grids as grids_file
    folder, run = latest_run(build, config.name)
    names = cells or run["cells"]
    refined = grids_file.load(config.name, root)
    written, left_out = [], []
    for name in names:
        path = folder / f"{name}.json"
        if not path.is_file():
            raise InputError(f"run {run['run_id']} has no result for {name}")
        result = json.loads(path.read_text())
        if result.get("cell") != name:
            raise InputError(f"{path}: holds cell {result.get('cell')!r}, expected {name}")
        header = kit_liberty.header(reference_liberty(kit, config))
        cell = load_cell(name, root)
        width, height = kit_lef.cell_size(kit.lef_file, name)
        check_grids(result, run, refined, cell)
        target = Path(out_dir) / config.name / f"{name}.lib"
        miss = unseen_miss(result, run)
        if miss is not None:
            target.unlink(missing_ok=True)
            left_out.append((name, miss))
            continue
        text = cell_library(result, run, header, config, cell, width * height)
        write_atomic(target, text)
        written.append(target)
    return written, left_out
