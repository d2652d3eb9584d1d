import dataclasses
import datetime
import hashlib
import json
import os
import shutil
import subprocess
import time
from pathlib import Path

from . import decks, kit_liberty, kit_models, kit_spice
from . import grids as grids_file
from .cache import Cache, write_atomic
from .cells import ROOT, load_cell
from .config import DELAY_INDEXES, reference_liberty
from .errors import InputError, UnitError
from .extract import checked_netlist, read_records
from .interpolate import lookup
from .runner import ngspice_version, point_key, run_units, spiceinit_text
from .unseen import DELAY_SHARE, crease_points, delay_unseen_points, judge, unseen_points

SECONDS_PER_NS = 1e-9
FARADS_PER_PF = 1e-12


def first_middle_last(values):
    values = list(values)
    if len(values) <= 3:
        return values
    return [values[0], values[len(values) // 2], values[-1]]


def kit_timing(lib, cell, arc):
    for timing in kit_liberty.cell_timing(lib, cell.name):
        if (timing.pin, timing.related_pin, timing.timing_type) == (arc.pin, arc.related_pin, arc.timing_type):
            return timing
    raise InputError(f"{cell.path}: the reference Liberty {lib.name} has no {arc.timing_type} group "
                     f"on {arc.pin} related to {arc.related_pin}")


def kit_index(lib, cell, arc):
    """The kit's whole index of an arc's first table, on both axes."""
    timing = kit_timing(lib, cell, arc)
    table = timing.tables[0]
    return list(timing.index_1[table]), list(timing.index_2[table])


def arc_grid(lib, cell, arc, delay_index="thinned"):
    """Index values of our table: the kit's own index of this arc, thinned for delays unless the config's
    delay_index is kit, which takes every value of a delay table on both axes."""
    if delay_index not in DELAY_INDEXES:
        raise InputError(f"delay_index {delay_index!r} is neither thinned nor kit")
    timing = kit_timing(lib, cell, arc)
    table = timing.tables[0]
    index_1 = timing.index_1[table]
    index_2 = timing.index_2[table]
    if delay_index == "kit" and not arc.is_constraint:
        return list(index_1), list(index_2)
    default = (lambda values: list(values)) if arc.is_constraint else first_middle_last
    return (_take(index_1, arc.kit_points_1, default, cell, arc, 1),
            _take(index_2, arc.kit_points_2, default, cell, arc, 2))


SIMULATED_PARTS = ("points", "transients", "lead_in", "ramps", "window")


def simulated_split(result, t_ready):
    """A point's simulated transient time in ns: the lead-in up to t_ready (the initialising cycle and the gap
    after it), the ramps and the spacing of the two measured edges, and the settling windows. The ramps take
    the rounding of each stop time to half a step past the step grid."""
    transients = result["transients"]
    lead_in = transients * t_ready
    window = result["windows"]
    ramps = result["simulated"] - lead_in - window
    if ramps < 0 or window < 0:
        raise InputError(f"a point's simulated time {result['simulated']:.6g} s is shorter than its lead-in "
                         f"{lead_in:.6g} s and windows {window:.6g} s")
    return {"points": 1, "transients": transients, "lead_in": lead_in / SECONDS_PER_NS,
            "ramps": ramps / SECONDS_PER_NS, "window": window / SECONDS_PER_NS}


def transition_index(lib, cell):
    """The kit's input transition index of the cell's first delay arc, which every delay table of the cell
    shares at one corner."""
    arc = next((arc for arc in cell.arcs if not arc.is_constraint), None)
    if arc is None:
        raise InputError(f"{cell.path}: no delay arc to read the kit's transition index from")
    timing = kit_timing(lib, cell, arc)
    return list(timing.index_1[timing.tables[0]])


def corner_map(base_lib, lib, cells):
    """A CornerMap from the corner of base_lib to that of lib, for the constraint tables of cells."""
    transitions = {cell.name: (transition_index(base_lib, cell), transition_index(lib, cell))
                   for cell in cells}
    kit_values = {(cell.name, arc.label, table): arc_grid(lib, cell, arc)
                  for cell in cells for arc in cell.arcs if arc.is_constraint for table in grids_file.TABLES}
    return grids_file.CornerMap(transitions, kit_values)


def _take(values, positions, default, cell, arc, axis):
    if positions is None:
        return default(values)
    if positions[-1] >= len(values):
        raise InputError(f"{cell.path}: arc {arc.label} kit_points_{axis} names position {positions[-1]}, "
                         f"but the kit's index_{axis} has {len(values)} values")
    return [values[position] for position in positions]


def constraint_load(lib, cell, arc):
    """The smallest load of the kit's delay index on the observed output."""
    for timing in kit_liberty.cell_timing(lib, cell.name):
        if timing.pin == arc.output and timing.index_2.get(timing.tables[0]):
            return min(timing.index_2[timing.tables[0]])
    raise InputError(f"{cell.path}: no delay table on {arc.output} in {lib.name} to take a load from")


def rest_state(cell):
    state = {}
    for arc in cell.arcs:
        for pin, level in arc.state.items():
            state.setdefault(pin, level)
    return state


def plain_netlist(kit, cell_name, build):
    subckt = kit_spice.subckt(kit.spice_file, cell_name)
    path = Path(build) / "netlists" / "plain" / f"{cell_name}.spice"
    text = (f"* {cell_name} from {subckt.source} sha256 {subckt.sha256}\n"
            + subckt.text.rstrip("\n") + "\n")
    if not path.is_file() or path.read_text() != text:
        write_atomic(path, text)
    return path, subckt.ports


def build_units(kit, config, cell, build, arc_label=None, point=None, netlist=None, ports=None, refined=None):
    """Every deck of one cell at one config, a constraint table with its unseen points as one deck each."""
    units, tables, grids, lib = build_work(kit, config, cell, build, arc_label=arc_label, point=point,
                                           netlist=netlist, ports=ports, refined=refined)
    return units + [decks.table_unit(table, points, "all", decks.predictions(table, points, {}))
                    for table, points in tables], grids, lib


def build_work(kit, config, cell, build, arc_label=None, point=None, netlist=None, ports=None, refined=None):
    """The delay and capacitance decks of one cell at one config, and its constraint tables, each with the
    points to run: the grid and unseen points, or one grid point when selected."""
    refined = {} if refined is None else refined
    if _has_reference(kit, config):
        lib = reference_liberty(kit, config)
    else:
        lib = kit.typical_liberty()
    header = kit_liberty.header(lib)
    if netlist is None and config.netlist == "plain":
        netlist, ports = plain_netlist(kit, cell.name, build)
    elif netlist is None:
        netlist, ports = checked_netlist(kit, cell.name, build)
    levels = decks.Levels.from_header(header, config.vdd)
    bench = decks.Bench(config=config, levels=levels, netlist=Path(netlist), ports=tuple(ports),
                        model_files=tuple(kit_models.model_files(config.models_path, config.section)))

    table = None
    arcs = list(cell.arcs)
    if arc_label is not None:
        parts = arc_label.split(":")
        if len(parts) not in (2, 3):
            raise InputError(f"--arc {arc_label}: expected PIN:TIMING_TYPE or PIN:TIMING_TYPE:TABLE")
        arcs = [cell.arc(":".join(parts[:2]))]
        table = parts[2] if len(parts) == 3 else None

    if table is not None and table not in grids_file.TABLES:
        raise InputError(f"--arc {arc_label}: {table} is not rise_constraint or fall_constraint")
    units, tables, grids = [], [], {}
    for arc in arcs:
        index_1, index_2 = arc_grid(lib, cell, arc, config.delay_index)
        grids[arc.label] = (index_1, index_2)
        if arc.is_constraint:
            load = constraint_load(lib, cell, arc)
            for name, data_rising in (("rise_constraint", True), ("fall_constraint", False)):
                if table is not None and table != name:
                    continue
                table_1, table_2 = grids_file.table_grid(refined, cell, arc, name, index_1, index_2)
                crease = grids_file.table_crease_points(refined, cell, arc, name)
                grids[(arc.label, name)] = (table_1, table_2)
                grids[(arc.label, name, grids_file.POINTS)] = crease
                rows, columns = _selected(point, table_1, table_2, f"{arc.label} {name}")
                located = [] if point is not None else [(x1, x2) for x1, x2, _ in unseen_points(table_1, table_2,
                                                                                                  crease)]
                for number, state in enumerate(arc.states):
                    found = decks.constraint_table(bench, cell, arc, table_1, table_2, load, data_rising,
                                                   number if len(arc.states) > 1 else None, state, unseen=located)
                    chosen = [p for p in found.points
                              if point is None or (p.row in rows and p.column in columns)]
                    tables.append((found, chosen))
        else:
            kit_1, kit_2 = kit_index(lib, cell, arc)
            index_1, index_2 = grids_file.table_grid(refined, cell, arc, grids_file.DELAY_TABLE, index_1, index_2)
            grids[arc.label] = (index_1, index_2)
            rows, columns = _selected(point, index_1, index_2, arc.label)
            slews = index_1 if rows is None else [index_1[i] for i in rows]
            loads = index_2 if columns is None else [index_2[j] for j in columns]
            units.append(decks.delay_unit(bench, cell, arc, slews, loads, fastest=min(index_1)))
            if point is None:
                located = [(x1, x2) for x1, x2, _ in delay_unseen_points(index_1, index_2, kit_1, kit_2)]
                unit = decks.delay_unit(bench, cell, arc, index_1, index_2, fastest=min(index_1), points=located)
                units.append(dataclasses.replace(unit, meta={**unit.meta, "kit_index": [kit_1, kit_2]}))

    if arc_label is None and point is None:
        state = rest_state(cell)
        slew = _capacitance_slew(lib, cell)
        for pin in cell.inputs:
            unit = decks.capacitance_unit(bench, cell, pin, slew, state)
            units.append(unit)
    return units, tables, grids, lib


def _selected(point, index_1, index_2, where):
    if point is None:
        return None, None
    i, j = point
    if not (0 <= i < len(index_1) and 0 <= j < len(index_2)):
        raise InputError(f"--point {i},{j} is outside the {len(index_1)} by {len(index_2)} grid of {where}")
    return [i], [j]


def _has_reference(kit, config):
    try:
        reference_liberty(kit, config)
    except InputError:
        return False
    return True


def _capacitance_slew(lib, cell):
    """The middle of the first delay arc's thinned transition index, whatever the config's delay index, so
    that a config that takes the kit's every value keeps the capacitance decks of one that thins them."""
    for arc in cell.arcs:
        if not arc.is_constraint:
            index_1, _ = arc_grid(lib, cell, arc)
            return index_1[len(index_1) // 2]
    raise InputError(f"{cell.path}: no delay arc to take a capacitance slew from")


def larger(first, second):
    """Entry by entry, the larger of two tables; an empty entry on either side stays empty."""
    return [[None if a is None or b is None else max(a, b) for a, b in zip(row_a, row_b)]
            for row_a, row_b in zip(first, second)]


def assemble(cell, units, values, grids, keys):
    """Per-cell result: every table in Liberty units (ns, pF), both criteria for constraints.

    values holds a delay or capacitance deck's results by its name and a constraint point's by the point's."""
    arcs = []
    for arc in cell.arcs:
        if arc.label not in grids:
            continue
        index_1, index_2 = grids[arc.label]
        record = {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                  "index_1": index_1, "index_2": index_2, "tables": {}}
        if arc.timing_sense:
            record["timing_sense"] = arc.timing_sense
        if arc.is_constraint:
            record.update({"output": arc.output, "event": dict(arc.event), "criterion": {},
                           "delay_from": {}, "pass_fail": {}, "relaxed_delay": {}, "grids": {},
                           "unseen": {}, "transients": {}, "starts": {}, "unseen_transients": {},
                           "cpu_seconds": {}, "load_seconds": {}, "settle": {}, "reruns": {}, "retries": {},
                           "simulated_ns": {}})
            per_state = [{"state": dict(state), "stores": {}, "tables": {}, "pass_fail": {}, "relaxed_delay": {},
                          "transients": {}, "starts": {}, "unseen": {}, "unseen_transients": {}}
                         for state in arc.states]
        delay_direct = None
        for unit in units:
            if unit.meta.get("arc") != arc.label:
                continue
            if unit.kind == "delay" and unit.meta.get("unseen"):
                delay_direct = (unit.meta, values[unit.name]["points"])
                continue
            if unit.kind == "delay":
                result = values[unit.name]
                slews, loads = unit.meta["slews"], unit.meta["loads"]
                for table in unit.meta["tables"]:
                    grid = record["tables"].setdefault(table, _empty(index_1, index_2))
                    for number, point in enumerate(result["points"]):
                        i = index_1.index(slews[number // len(loads)])
                        j = index_2.index(loads[number % len(loads)])
                        grid[i][j] = point[table] / SECONDS_PER_NS
                continue
            if unit.kind != "constraint":
                continue
            table = unit.meta["table"]
            table_1, table_2 = grids.get((arc.label, table), grids[arc.label])
            record["grids"][table] = {"index_1": table_1, "index_2": table_2}
            crease = grids.get((arc.label, table, grids_file.POINTS))
            if crease:
                record["grids"][table][grids_file.POINTS] = [list(pair) for pair in crease]
            record["load"] = unit.meta["load"]
            record["criterion"][table] = unit.meta["criterion"]
            record["delay_from"][table] = unit.meta["delay_from"]
            target = per_state[unit.meta["state"] or 0]
            target["stores"][table] = unit.meta["stores"]
            cpu = record["cpu_seconds"]
            for point in unit.meta["points"]:
                result = values[point.name]
                cpu[table] = round(cpu.get(table, 0.0) + result["cpu_seconds"], 3)
                load = record["load_seconds"]
                load[table] = round(load.get(table, 0.0) + result["load_seconds"], 4)
                record["settle"][table] = max(record["settle"].get(table, 0.0), result["settle"])
                record["reruns"][table] = record["reruns"].get(table, 0) + result["reruns"]
                record["retries"][table] = record["retries"].get(table, 0) + result.get("retries", 0)
                if "simulated" in result:
                    split = record["simulated_ns"].setdefault(table, dict.fromkeys(SIMULATED_PARTS, 0))
                    for part, value in simulated_split(result, unit.meta["t_ready"]).items():
                        split[part] = round(split[part] + value, 6)
                if point.row is None:
                    target["unseen"].setdefault(table, {})[(point.related_slew, point.data_slew)] = \
                        result["second"] / SECONDS_PER_NS
                    target["unseen_transients"].setdefault(table, []).append([result["transients"],
                                                                              result["start"]])
                    continue
                for name, field in (("tables", "second"), ("pass_fail", "pass_fail"),
                                    ("relaxed_delay", "relaxed_delay"), ("transients", "transients"),
                                    ("starts", "start")):
                    grid = target[name].setdefault(table, _empty(table_1, table_2))
                    value = result.get(field)
                    if field not in ("transients", "start") and value is not None:
                        value /= SECONDS_PER_NS
                    grid[point.row][point.column] = value
        if not arc.is_constraint and delay_direct is not None:
            record["kit_index"], record["unseen"] = _judge_delay(record, *delay_direct)
        if arc.is_constraint:
            # every side state must hold, so each entry takes the larger value of the states
            for name in ("tables", "pass_fail"):
                for table in per_state[0][name]:
                    grid = per_state[0][name][table]
                    for other in per_state[1:]:
                        grid = larger(grid, other[name][table])
                    record[name][table] = grid
            record["relaxed_delay"] = per_state[0]["relaxed_delay"]
            for name in ("transients", "starts"):
                record[name] = {table: [state[name][table] for state in per_state] for table in per_state[0][name]}
            record["unseen_transients"] = {table: [state["unseen_transients"].get(table, []) for state in per_state]
                                           for table in per_state[0]["unseen_transients"]}
            for table in record["tables"]:
                ran = any(table in state["unseen"] for state in per_state)
                grid = grids.get((arc.label, table), grids[arc.label])
                crease = grids.get((arc.label, table, grids_file.POINTS)) or []
                record["unseen"][table] = _judge_table(record, per_state, table, grid, crease) if ran else None
            for state in per_state:
                del state["transients"], state["starts"], state["unseen"], state["unseen_transients"]
            if len(per_state) > 1:
                record["states"] = per_state
                record["relaxed_delay"] = {}
        arcs.append(record)

    pins = {}
    for unit in units:
        if unit.kind == "capacitance":
            result = values[unit.name]
            pins[unit.meta["pin"]] = {key: result[key] / FARADS_PER_PF for key in result if key != "cpu_seconds"}
    names = [unit.name for unit in units if unit.kind != "constraint"]
    names += [point.name for unit in units if unit.kind == "constraint" for point in unit.meta["points"]]
    return {"cell": cell.name, "arcs": arcs, "pins": pins,
            "unit_keys": {name: keys[name] for name in names if name in keys}}


def _judge_table(record, per_state, table, grid, crease=()):
    """Unseen points of one written table; every side state must have run each point. A table of two
    stored levels must also have run the crease points that its own levels give."""
    index_1, index_2 = grid
    direct = []
    for x1, x2, axis in unseen_points(index_1, index_2, crease):
        values = [state["unseen"].get(table, {}).get((x1, x2)) for state in per_state]
        value = None if any(value is None for value in values) else max(values)
        direct.append((x1, x2, axis, value))
    unsampled = []
    if len(per_state) == 2:
        levels = [state["tables"][table] for state in per_state]
        ran = {tuple(point) for point in crease}
        unsampled = [point for point in crease_points(index_1, index_2, levels) if point not in ran]
    return judge(index_1, index_2, record["tables"][table], direct, unsampled=unsampled)


def _judge_delay(record, meta, points):
    """Unseen points of every delay and slew table of one arc, against max(5 %, 2 ps) of the direct run.

    Returns the kit's index that placed them and the verdict of each table."""
    index_1, index_2 = record["index_1"], record["index_2"]
    kit_1, kit_2 = meta["kit_index"]
    if len(meta["points"]) != len(points):
        raise InputError(f"{record['pin']} {record['timing_type']}: {len(points)} unseen delay results for "
                         f"{len(meta['points'])} points")
    by_pair = {tuple(pair): point for pair, point in zip(meta["points"], points)}
    verdicts = {}
    for table, written in record["tables"].items():
        direct = []
        for x1, x2, axis in delay_unseen_points(index_1, index_2, kit_1, kit_2):
            found = by_pair.get((x1, x2))
            direct.append((x1, x2, axis, None if found is None else found[table] / SECONDS_PER_NS))
        verdicts[table] = judge(index_1, index_2, written, direct, share=DELAY_SHARE)
    return {"index_1": list(kit_1), "index_2": list(kit_2)}, verdicts


def _empty(index_1, index_2):
    return [[None] * len(index_2) for _ in index_1]


# PREDICTIONS

def prior_tables(folder, cell):
    """Pass-fail and second-criterion tables (seconds) of an earlier run, by cell, arc, table and state, for
    predictions only."""
    path = Path(folder) / f"{cell}.json" if folder is not None else None
    if path is None or not path.is_file():
        return {}
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError):
        return {}
    tables = {}
    for arc in record.get("arcs", []):
        if "grids" not in arc:
            continue
        label = f"{arc['pin']}:{arc['timing_type']}"
        states = arc.get("states") or [arc]
        for number, state in enumerate(states):
            for table, grid in arc["grids"].items():
                second = state.get("tables", {}).get(table)
                pass_fail = state.get("pass_fail", {}).get(table)
                if second is None or pass_fail is None:
                    continue
                rows = {}
                for x1, row_second, row_pass in zip(grid["index_1"], second, pass_fail):
                    rows[x1] = {x2: (pf * SECONDS_PER_NS, sc * SECONDS_PER_NS)
                                for x2, sc, pf in zip(grid["index_2"], row_second, row_pass)
                                if sc is not None and pf is not None}
                tables[(cell, label, table, number)] = rows
    return tables


def prior_reader(tables, table):
    """A function that reads an earlier run's table at (x1, x2) as OpenSTA would, else gives None."""
    rows = tables.get((table.cell, table.meta["arc"], table.meta["table"], table.meta["state"] or 0))
    if not rows:
        return None
    index_1 = sorted(rows)
    index_2 = sorted({x2 for row in rows.values() for x2 in row})
    if any(len(rows[x1]) != len(index_2) for x1 in index_1):
        return None

    def read(x1, x2):
        try:
            return tuple(lookup(index_1, index_2, [[rows[a][b][k] for b in index_2] for a in index_1], x1, x2)
                         for k in (0, 1))
        except InputError:
            return None
    return read


def netlist_record(units):
    """The cell netlist the units read, by its digest and the records it carries."""
    path = Path(units[0].includes[0])
    data = path.read_bytes()
    return {"path": str(path), "sha256": hashlib.sha256(data).hexdigest(),
            "records": read_records(data.decode(errors="replace"))}


def git_state(root=ROOT):
    def git(*args):
        result = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True, check=False)
        return result.stdout.strip() if result.returncode == 0 else ""
    commit = git("rev-parse", "--short=12", "HEAD") or "none"
    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    return commit, dirty


def new_run_id(root=ROOT):
    commit, dirty = git_state(root)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    return f"{stamp}-{commit}{'-dirty' if dirty else ''}", commit, dirty


def _claim_run(build, config_name, root, attempts=5):
    """A new run id, named by the tree the run starts from, with its results folder made for it alone."""
    for _ in range(attempts):
        run_id, commit, dirty = new_run_id(root)
        folder = Path(build) / "results" / config_name / run_id
        folder.parent.mkdir(parents=True, exist_ok=True)
        try:
            folder.mkdir()
        except FileExistsError:
            # two runs started within one second of each other
            time.sleep(1)
            continue
        return run_id, commit, dirty, folder
    raise InputError(f"no free run id under {folder.parent} after {attempts} attempts")


def characterize(kit, config, cell_names, build, jobs=None, arc_label=None, point=None, use_cache=True,
                 root=ROOT):
    """Run the cells at one config and write build/results/<config>/<run id>/."""
    build = Path(build)
    cells = [load_cell(name, root) for name in cell_names]
    if arc_label is not None and len(cells) != 1:
        raise InputError("--arc selects a table of one cell; give a cell list of one cell")
    refined = grids_file.load(config.name, root)
    grids_file.check_names(refined, cells)
    run_id, commit, dirty, folder = _claim_run(build, config.name, root)
    try:
        all_units, all_tables, plans = [], [], []
        for cell in cells:
            units, tables, grids, lib = build_work(kit, config, cell, build, arc_label=arc_label, point=point,
                                                   refined=refined)
            all_units += units
            all_tables += tables
            whole = [decks.table_unit(table, points, "all") for table, points in tables]
            plans.append((cell, units + whole, grids, lib, netlist_record(units + whole)))

        # points already cached are read back; the rest run in units of whole rows, each point starting from
        # its neighbours in the deck or the cache, else from the latest earlier run's table
        version = ngspice_version()
        spiceinit = spiceinit_text(kit)
        cache = Cache(build / "cache")
        previous = build / "results" / config.name / "latest"
        prior = {}
        for cell in cells:
            prior.update(prior_tables(previous if previous.is_dir() else None, cell.name))
        values, keys, waiting = {}, {}, {}
        for table, points in all_tables:
            for located in points:
                keys[located.name] = point_key(table, located, version, spiceinit)
                entry = cache.get(keys[located.name]) if use_cache else None
                if entry is not None:
                    values[located.name] = entry["values"]
                else:
                    waiting.setdefault(table.name, []).append(located)
        parts = decks.parts_for(waiting, jobs or os.cpu_count() or 1)
        known = {name: (result["pass_fail"], result["second"]) for name, result in values.items()}
        to_run = list(all_units)
        for table, points in all_tables:
            if table.name not in waiting:
                continue
            for rows, chosen in decks.row_blocks(table, waiting[table.name], parts[table.name]):
                part = f"rows{rows[0]}-{rows[-1]}"
                to_run.append(decks.table_unit(table, chosen, part, decks.predictions(
                    table, chosen, known, prior_reader(prior, table))))
        ran, more_keys, failures = run_units(to_run, kit, build, jobs=jobs, use_cache=use_cache)
        if failures:
            raise UnitError("\n".join(failures))
        keys.update(more_keys)
        for unit in to_run:
            if unit.kind == "constraint":
                for located, result in zip(unit.meta["points"], ran[unit.name]["points"]):
                    values[located.name] = result
            else:
                values[unit.name] = ran[unit.name]

        for cell, units, grids, lib, netlist in plans:
            record = assemble(cell, units, values, grids, keys)
            record.update({"config": config.name, "run_id": run_id, "reference_liberty": str(lib),
                           "netlist": netlist})
            write_atomic(folder / f"{cell.name}.json", json.dumps(record, indent=1))
    except BaseException:
        # a failed run leaves no folder behind
        shutil.rmtree(folder, ignore_errors=True)
        raise
    run = {"run_id": run_id, "commit": commit, "dirty": dirty, "ngspice": ngspice_version(),
           "config": config.name, "config_text": config.text, "cells": [cell.name for cell in cells],
           "partial": arc_label is not None or point is not None,
           "arc": arc_label, "point": list(point) if point else None,
           "utc": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")}
    write_atomic(folder / "run.json", json.dumps(run, indent=1))
    if run["partial"]:
        return folder
    latest = build / "results" / config.name / "latest"
    temporary = latest.with_name(f".latest.{os.getpid()}")
    temporary.unlink(missing_ok=True)
    temporary.symlink_to(run_id)
    os.replace(temporary, latest)
    return folder
