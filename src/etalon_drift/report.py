import json
import math
import statistics

from .cells import CONSTRAINT_TYPES
from .decks import GLITCH_SHARE, PUSHOUT_RATIO
from .errors import InputError
from .liberty import latest_run

PS_PER_NS = 1000.0
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_TABLES = ("cell_rise", "cell_fall")
SINGLE_EDGE = {"clear": ("cell_fall",), "preset": ("cell_rise",)}
KINDS = {"rising_edge": "clock-to-Q", "falling_edge": "clock-to-Q", "clear": "clear", "preset": "preset",
         "combinational": "combinational delay", "setup_rising": "setup", "setup_falling": "setup",
         "hold_rising": "hold", "hold_falling": "hold"}
ARC_KEYS = ("pin", "related_pin", "timing_type")
SUMMARY_ROWS = (("cell_rise", "%"), ("cell_fall", "%"),
                ("setup rise_constraint", "ps"), ("setup fall_constraint", "ps"),
                ("hold rise_constraint", "ps"), ("hold fall_constraint", "ps"))


def read_result(folder, run, cell):
    path = folder / f"{cell}.json"
    if not path.is_file():
        raise InputError(f"run {run['run_id']} has no result for {cell}")
    try:
        result = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{path}: not a result file ({error})") from None
    if not isinstance(result, dict) or not isinstance(result.get("arcs"), list):
        raise InputError(f"{path}: not a result file (no list of arcs)")
    if result.get("cell") != cell:
        raise InputError(f"{path}: holds cell {result.get('cell')!r}, expected {cell}")
    return result


def _label(cell, arc):
    return f"{cell} {arc['pin']} {arc['timing_type']} from {arc['related_pin']}"


def _arcs(result, run, cell):
    found = {}
    for arc in result["arcs"]:
        if not isinstance(arc, dict) or any(not isinstance(arc.get(key), str) for key in ARC_KEYS):
            raise InputError(f"run {run['run_id']}: {cell} has an arc without pin, related_pin and timing_type")
        key = tuple(arc[key] for key in ARC_KEYS)
        if key in found:
            raise InputError(f"run {run['run_id']}: {_label(cell, arc)} appears twice")
        found[key] = _kit_view(arc, run, cell)
    return found


def _kit_view(arc, run, cell):
    """A constraint arc cut down to its kit grid, the points that every config shares, when its tables
    carry refined grids of their own."""
    grids = arc.get("grids")
    if not grids:
        return arc
    arc = json.loads(json.dumps(arc))
    for table, grid in grids.items():
        try:
            rows = [grid["index_1"].index(value) for value in arc["index_1"]]
            columns = [grid["index_2"].index(value) for value in arc["index_2"]]
        except ValueError:
            raise InputError(f"run {run['run_id']}: {_label(cell, arc)} {table} lacks a kit grid point") from None
        holders = [arc] + list(arc.get("states", []))
        for holder in holders:
            for name in ("tables", "pass_fail", "relaxed_delay"):
                values = holder.get(name, {}).get(table)
                if isinstance(values, list):
                    holder[name][table] = [[values[i][j] for j in columns] for i in rows]
    return arc


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _grid(arc, tables, table, where):
    """One table checked against the arc's grid, every entry a finite number."""
    grid = tables.get(table) if isinstance(tables, dict) else None
    if grid is None:
        raise InputError(f"{where} has no {table} table")
    rows, columns = len(arc["index_1"]), len(arc["index_2"])
    if not isinstance(grid, list) or len(grid) != rows \
            or any(not isinstance(row, list) or len(row) != columns for row in grid):
        raise InputError(f"{where}: {table} is not {rows} by {columns}")
    for i, row in enumerate(grid):
        for j, value in enumerate(row):
            if not _number(value):
                raise InputError(f"{where}: {table} has no value at {arc['index_1'][i]:g}, "
                                 f"{arc['index_2'][j]:g} (found {value!r})")
    return grid


def _ps(value):
    return f"{value * PS_PER_NS:.1f}"


def _change(plain, extracted, constraint, where):
    """Extracted less plain, in ps for a constraint and in % of plain for a delay."""
    if constraint:
        return (extracted - plain) * PS_PER_NS
    if plain == 0:
        raise InputError(f"{where}: a plain delay of zero has no change in %")
    return 100 * (extracted - plain) / plain


def _netlist_records(result, run):
    records = result.get("netlist", {}).get("records")
    if not records or "wiring_fF" not in records or "gds_sha256" not in records:
        raise InputError(f"run {run['run_id']}: {result['cell']} has no extracted netlist records")
    try:
        wiring = float(records["wiring_fF"])
    except (TypeError, ValueError):
        wiring = math.nan
    if not math.isfinite(wiring) or not isinstance(records["gds_sha256"], str):
        raise InputError(f"run {run['run_id']}: {result['cell']} netlist records are garbled")
    return wiring, records["gds_sha256"]


def _criterion(arc, where):
    criterion, delay_from = arc.get("criterion"), arc.get("delay_from")
    if not isinstance(delay_from, dict):
        delay_from = {}
    if not isinstance(criterion, dict) or set(criterion) != set(CONSTRAINT_TABLES) \
            or any(value not in ("pushout", "glitch") for value in criterion.values()):
        raise InputError(f"{where} has criterion {criterion!r}, expected pushout or glitch for each of "
                         f"{', '.join(CONSTRAINT_TABLES)}")
    for table in CONSTRAINT_TABLES:
        if criterion[table] == "pushout" and not isinstance(delay_from.get(table), str):
            raise InputError(f"{where}: {table} uses pushout but names no delay_from pin")
    return {table: (criterion[table], delay_from.get(table) if criterion[table] == "pushout" else None)
            for table in CONSTRAINT_TABLES}


def _criterion_sentence(criterion, output):
    parts = []
    for table in CONSTRAINT_TABLES:
        name, start = criterion[table]
        if name == "pushout":
            parts.append(f"{table} used pushout (the delay from {start} to {output} stays within "
                         f"{PUSHOUT_RATIO:.2f} times its relaxed value)")
        else:
            parts.append(f"{table} used the glitch bound ({output} stays within {GLITCH_SHARE * 100:g} % of "
                         "the swing from its rail)")
    return "As second criterion, " + " and ".join(parts) + "."


def _states(arc, where):
    """Per-state tables, each checked, and the written table checked as their larger value."""
    states = arc["states"]
    if not isinstance(states, list) or not states:
        raise InputError(f"{where}: states is not a list of side states")
    for number, state in enumerate(states):
        at = f"{where} side state {number}"
        if not isinstance(state, dict) or not isinstance(state.get("state"), dict) \
                or not isinstance(state.get("stores"), dict):
            raise InputError(f"{at} has no state levels or stored levels")
        for table in CONSTRAINT_TABLES:
            if state["stores"].get(table) not in (0, 1):
                raise InputError(f"{at}: {table} stores {state['stores'].get(table)!r}, expected 0 or 1")
            _grid(arc, state.get("tables"), table, at)
    for table in CONSTRAINT_TABLES:
        for i, row in enumerate(arc["tables"][table]):
            for j, value in enumerate(row):
                if value != max(state["tables"][table][i][j] for state in states):
                    raise InputError(f"{where}: written {table} at {arc['index_1'][i]:g}, {arc['index_2'][j]:g} "
                                     "is not the larger of the side states")
    return states


def _levels(state):
    return " ".join(f"{pin}={level}" for pin, level in sorted(state["state"].items()))


def _table(axes, headings, rows):
    lines = ["| " + " | ".join(axes + headings) + " |", "| " + " | ".join("---" for _ in axes + headings) + " |"]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def _index(arc, index, where):
    values = arc.get(index)
    if not isinstance(values, list) or not values or any(not _number(value) for value in values):
        raise InputError(f"{where}: {index} is not a list of numbers")
    if len(set(values)) != len(values):
        raise InputError(f"{where}: {index} holds a value twice")
    return values


def _common(plain_values, extracted_values):
    """The values both runs hold on one axis, each with its position in either run."""
    return [(number, extracted_values.index(value), value) for number, value in enumerate(plain_values)
            if value in extracted_values]


def _shown_sentence(plain_size, extracted_size, shown):
    def size(rows, columns):
        return f"{rows} by {columns}"

    if plain_size == shown:
        return (f"The extracted run holds {size(*extracted_size)} points, of which the {size(*shown)} that the "
                "plain run also holds are shown.")
    if extracted_size == shown:
        return (f"The plain run holds {size(*plain_size)} points, of which the {size(*shown)} that the "
                "extracted run also holds are shown.")
    return (f"The plain run holds {size(*plain_size)} points and the extracted run {size(*extracted_size)}, "
            f"of which the {size(*shown)} that both hold are shown.")


def _section(cell, plain_arc, extracted_arc, plain_run, extracted_run):
    """The section's lines, and each change it shows as (summary row, change, at smallest load, at
    largest load)."""
    label = _label(cell, plain_arc)
    kind = KINDS.get(plain_arc["timing_type"])
    if kind is None:
        raise InputError(f"{label}: timing_type {plain_arc['timing_type']} is not reported")
    plain_where = f"run {plain_run['run_id']}: {label}"
    extracted_where = f"run {extracted_run['run_id']}: {label}"
    constraint = kind in ("setup", "hold")

    # points both runs hold
    common = {}
    sizes = {"plain": [], "extracted": []}
    for index in ("index_1", "index_2"):
        plain_values = _index(plain_arc, index, plain_where)
        extracted_values = _index(extracted_arc, index, extracted_where)
        if constraint and plain_values != extracted_values:
            raise InputError(f"{label}: the two runs have different grids")
        common[index] = _common(plain_values, extracted_values)
        if not common[index]:
            raise InputError(f"{label}: the two runs share no {index} value")
        sizes["plain"].append(len(plain_values))
        sizes["extracted"].append(len(extracted_values))
    points = [(row, column) for row in common["index_1"] for column in common["index_2"]]
    loads = [value for _, _, value in common["index_2"]]

    if constraint:
        tables = CONSTRAINT_TABLES
    else:
        tables = SINGLE_EDGE.get(plain_arc["timing_type"], DELAY_TABLES)
    plain_tables = {table: _grid(plain_arc, plain_arc.get("tables"), table, plain_where) for table in tables}
    extracted_tables = {table: _grid(extracted_arc, extracted_arc.get("tables"), table, extracted_where)
                        for table in tables}
    axes = [f"{plain_arc['related_pin']} transition (ns)",
            f"{plain_arc['pin']} transition (ns)" if constraint else "load (pF)"]
    lines = ["", f"## {cell} {kind} ({plain_arc['pin']} {plain_arc['timing_type']} from "
             f"{plain_arc['related_pin']})", ""]
    shown = [len(common["index_1"]), len(common["index_2"])]
    if sizes["plain"] != shown or sizes["extracted"] != shown:
        lines += [_shown_sentence(sizes["plain"], sizes["extracted"], shown), ""]

    # second criterion, the same in both runs
    if constraint:
        criterion = _criterion(plain_arc, plain_where)
        if _criterion(extracted_arc, extracted_where) != criterion:
            raise InputError(f"{label}: the two runs used different second criteria")
        lines += [_criterion_sentence(criterion, plain_arc.get("output", "the output")), ""]

    # written values
    unit = "ps" if constraint else "%"
    headings = []
    for table in tables:
        headings += [f"{table} plain", f"{table} extracted", f"change {unit}"]
    rows = []
    changes = []
    for (plain_i, extracted_i, first), (plain_j, extracted_j, second) in points:
        row = [f"{first:g}", f"{second:g}"]
        for table in tables:
            before, after = plain_tables[table][plain_i][plain_j], extracted_tables[table][extracted_i][extracted_j]
            change = _change(before, after, constraint, label)
            row += [_ps(before), _ps(after), f"{change:+.1f}"]
            if constraint:
                changes.append((f"{kind} {table}", change, False, False))
            else:
                changes.append((table, change, second == min(loads), second == max(loads)))
        rows.append(row)
    lines += _table(axes, headings, rows)

    # side states
    if "states" in plain_arc or "states" in extracted_arc:
        if not constraint:
            raise InputError(f"{label}: a delay arc has side states")
        if "states" not in plain_arc or "states" not in extracted_arc:
            raise InputError(f"{label}: only one run has side states")
        plain_states = _states(plain_arc, plain_where)
        states = _states(extracted_arc, extracted_where)
        if [state["state"] for state in plain_states] != [state["state"] for state in states]:
            raise InputError(f"{label}: the two runs have different side states")
        headings = []
        for table in tables:
            headings += [f"{table} {_levels(state)} stores {state['stores'][table]}" for state in states]
            headings.append(f"{table} written")
        rows = []
        for (_, i, first), (_, j, second) in points:
            row = [f"{first:g}", f"{second:g}"]
            for table in tables:
                row += [_ps(state["tables"][table][i][j]) for state in states]
                row.append(_ps(extracted_tables[table][i][j]))
            rows.append(row)
        lines += ["", f"The extracted run holds {len(states)} side states. The written value is the larger "
                  "of the states at each point.", ""]
        lines += _table(axes, headings, rows)
    return lines, changes


def _summary(changes):
    """Median change of each summary row, over every point shown and, for delays, at each arc's smallest
    and largest load shown."""
    def median(values):
        return (f"{statistics.median(values):+.1f}" if values else "none"), str(len(values))

    lines = ["", "## Summary", "",
             "The median change over every point shown, and for delays also over the points at the smallest and "
             "at the largest load shown of each arc.", "",
             "| table | unit | median | points | median at smallest load | points | median at largest load | "
             "points |", "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for name, unit in SUMMARY_ROWS:
        found = [change for row, change, _, _ in changes if row == name]
        cells = [name, unit, *median(found)]
        if name in DELAY_TABLES:
            cells += median([change for row, change, smallest, _ in changes if row == name and smallest])
            cells += median([change for row, change, _, largest in changes if row == name and largest])
        else:
            cells += ["", "", "", ""]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def plain_vs_extracted(build, plain_name, extracted_name, cells, command):
    """Markdown tables of every arc, plain and extracted, at every grid point that both runs hold, after a
    summary of the changes."""
    plain_folder, plain_run = latest_run(build, plain_name)
    extracted_folder, extracted_run = latest_run(build, extracted_name)
    lines = [f"# Plain against extracted netlists, {plain_name} and {extracted_name}", "",
             f"Generated by `{command}` from run {plain_run['run_id']} ({plain_name}) and run "
             f"{extracted_run['run_id']} ({extracted_name}). Do not edit.", "",
             "Values are in ps, as characterised by etalon-drift. The change is extracted less plain, in % "
             "for delays and in ps for setup and hold. Setup and hold are shown at the kit's grid points, which "
             "every config's table holds, also where a table has refined points of its own. Delays are shown at "
             "the points that both runs hold.",
             "", "## Wiring capacitance", "",
             "| cell | wiring capacitance (fF) | GDS sha256 |", "| --- | --- | --- |"]

    pairs = []
    for cell in cells:
        plain = read_result(plain_folder, plain_run, cell)
        extracted = read_result(extracted_folder, extracted_run, cell)
        wiring, digest = _netlist_records(extracted, extracted_run)
        lines.append(f"| {cell} | {wiring:.2f} | {digest[:12]} |")
        pairs.append((cell, plain, extracted))

    # every arc of the plain run, matched by pin, related pin and timing type
    sections = []
    changes = []
    for cell, plain, extracted in pairs:
        plain_arcs = _arcs(plain, plain_run, cell)
        extracted_arcs = _arcs(extracted, extracted_run, cell)
        for key, arc in plain_arcs.items():
            if key not in extracted_arcs:
                raise InputError(f"run {extracted_run['run_id']} ({extracted_name}) has no {_label(cell, arc)} arc")
            section, shown = _section(cell, arc, extracted_arcs[key], plain_run, extracted_run)
            sections += section
            changes += shown
        for key, arc in extracted_arcs.items():
            if key not in plain_arcs:
                raise InputError(f"run {plain_run['run_id']} ({plain_name}) has no {_label(cell, arc)} arc")
    return "\n".join(lines + _summary(changes) + sections) + "\n"


# UNSEEN POINTS

def unseen_report(build, config_name, cells, command):
    """Markdown: each cell's verdict, each constraint table's worst unseen point, and the transients a
    point took by how its search started."""
    from .liberty import unseen_miss
    folder, run = latest_run(build, config_name)
    lines = [f"# Unseen points at {config_name}", "",
             f"Generated by `{command}` from run {run['run_id']}. Do not edit.", "",
             "Each constraint table is compared with direct runs off its grid, one axis at a time along the edge "
             "rows and columns in every interval, at the geometric middle of every grid cell, and for SCE and DE "
             "at the crease point of every cell that their two stored levels cross. Each delay and "
             "slew table is compared at the kit's index values that it lacks and the geometric middle of each of "
             "its intervals, on both axes, crossed with each other and with its own values. The error is the "
             "direct run less OpenSTA's lookup of the written table, and a cell whose constraint tables miss "
             "2 ps, or whose delay and slew tables miss max(5 %, 2 ps), anywhere is left out of the Liberty.",
             "", "| cell | verdict |", "| --- | --- |"]
    tables = []
    delay_tables = []
    sizes = []
    counts = {}
    cpu = []
    load = []
    settle = []
    reruns = 0
    retries = 0
    simulated = {}
    for cell in cells:
        result = read_result(folder, run, cell)
        miss = unseen_miss(result, run)
        lines.append(f"| {cell} | {'written' if miss is None else 'left out: ' + miss} |")
        for arc in result["arcs"]:
            if arc["timing_type"] not in CONSTRAINT_TYPES:
                for table, judged in sorted(arc.get("unseen", {}).items()):
                    worst = judged["worst"]
                    delay_tables.append(
                        f"| {cell} | {arc['pin']} | {arc['related_pin']} | {arc['timing_type']} | {table} | "
                        f"{len(arc['index_1'])}x{len(arc['index_2'])} | {len(judged['points'])} | "
                        f"{worst['error'] * PS_PER_NS:+.2f} | {100 * worst['error'] / abs(worst['direct']):+.1f} | "
                        f"{worst['index_1']:g}, {worst['index_2']:g} | {'holds' if judged['passed'] else 'misses'} |")
                continue
            for table, judged in sorted(arc.get("unseen", {}).items()):
                grid = arc["grids"][table]
                sizes.append(len(grid["index_1"]) * len(grid["index_2"]))
                worst = judged["worst"]
                tables.append(f"| {cell} | {arc['pin']} | {arc['timing_type']} | {table} | "
                              f"{len(grid['index_1'])}x{len(grid['index_2'])} | {len(judged['points'])} | "
                              f"{worst['error'] * PS_PER_NS:+.2f} | {worst['index_1']:g}, {worst['index_2']:g} | "
                              f"{_verdict(judged)} |")
            for table, per_state in arc.get("transients", {}).items():
                starts = arc.get("starts", {}).get(table, [None] * len(per_state))
                for grid, start_grid in zip(per_state, starts):
                    for number, row in enumerate(grid):
                        for column, count in enumerate(row):
                            start = start_grid[number][column] if start_grid else None
                            if count is not None:
                                counts.setdefault(("grid", start), []).append(count)
            for per_state in arc.get("unseen_transients", {}).values():
                for points in per_state:
                    for count, start in points:
                        if count is not None:
                            counts.setdefault(("unseen", start), []).append(count)
            cpu += [seconds for seconds in arc.get("cpu_seconds", {}).values() if seconds]
            load += [seconds for seconds in arc.get("load_seconds", {}).values() if seconds]
            settle += [(ratio, f"{cell} {arc['pin']} {arc['timing_type']} {table}")
                       for table, ratio in arc.get("settle", {}).items()]
            reruns += sum(arc.get("reruns", {}).values())
            retries += sum(arc.get("retries", {}).values())
            for split in arc.get("simulated_ns", {}).values():
                for part, value in split.items():
                    simulated[part] = simulated.get(part, 0) + value
    lines += ["", "| cell | pin | timing_type | table | grid | unseen points | worst error (ps) | at (ns) | |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- |", *tables, ""]
    if delay_tables:
        lines += ["| cell | pin | related_pin | timing_type | table | grid | unseen points | worst error (ps) | "
                  "(%) | at (ns, pF) | |", "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
                  *delay_tables, ""]
    if sizes:
        lines += [f"Grid points a table: {len(sizes)} tables, mean {sum(sizes) / len(sizes):.1f}, "
                  f"largest {max(sizes)}.", ""]
    lines += ["Transients a point, as each deck's log counted them, by how the point's search found its first "
              "bracket: the wide bracket, the row (the previous point moved by the row above, or the line through "
              "the row's two previous results), the column (the line through the two rows above), or the table "
              "(cached neighbours, an earlier run's table, or for an unseen point the grid around it).", "",
              "| points | start of the search | count | transients, mean | largest |",
              "| --- | --- | --- | --- | --- |"]
    names = {"wide": "wide bracket", "row": "row", "column": "column", "table": "table", None: "not recorded"}
    for (kind, start), found in sorted(counts.items(), key=lambda item: (item[0][0], str(item[0][1]))):
        lines.append(f"| {kind} | {names.get(start, start)} | {len(found)} | {sum(found) / len(found):.1f} | "
                     f"{max(found)} |")
    every = [count for found in counts.values() for count in found]
    if every:
        lines.append(f"| all | | {len(every)} | {sum(every) / len(every):.1f} | {max(every)} |")
    else:
        lines.append("| all | none counted | 0 | | |")
    if cpu and every:
        lines += ["", f"CPU of the constraint decks, a table with its unseen points: {len(cpu)} tables, mean "
                  f"{sum(cpu) / len(cpu):.0f} s, largest {max(cpu):.0f} s, {sum(cpu) / sum(every):.3f} s a "
                  "transient. A point served from the cache counts its share of the CPU of the run that made "
                  "its entry."]
    if cpu and load:
        lines += ["", f"Model loading, as the wall time before each deck's control loop: {sum(load):.0f} s, "
                  f"{100 * sum(load) / sum(cpu):.1f} % of the constraint decks' CPU."]
    if settle:
        ratio, where = max(settle)
        lines += ["", f"Largest settling past the ramps in a judged step: {ratio:.2f} relaxed delays "
                  f"({where}). Steps rerun with the long window: {reruns}. Transients that ngspice aborted "
                  f"and that ran again 1 ps later: {retries}."]
    if simulated.get("transients"):
        count = simulated["transients"]
        total = simulated["lead_in"] + simulated["ramps"] + simulated["window"]
        lines += ["", f"Simulated time a transient, over {count} transients of {simulated['points']} points: "
                  f"{total / count:.2f} ns, of which {simulated['lead_in'] / count:.2f} ns lead-in, "
                  f"{simulated['ramps'] / count:.2f} ns ramps and {simulated['window'] / count:.2f} ns settling "
                  "window. Points from cache entries made before this split was recorded are not counted."]
    return "\n".join(lines) + "\n"


def _verdict(judged):
    if judged["passed"]:
        return "holds"
    if judged.get("unsampled"):
        count = len(judged["unsampled"])
        return f"misses ({count} crease point{'s' * (count > 1)} not run)"
    return "misses"
