import math
import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import decks, kit_liberty, kit_spice
from .cells import ROOT, load_cell
from .config import reference_liberty
from .characterize import build_units
from .errors import InputError, UnitError
from .extract import checked_netlist
from .logic import Function, Statetable
from .parse import check_log, number
from .runner import run_deck, run_units, spiceinit_text

NS = 1e-9
PS = 1e-12
STEP = 1 * PS                     # between two offsets of a window
HALF_WIDTH = 20                   # steps either side of a window's centre, 41 offsets in all
AGREEMENT = 1 * PS                # largest distance of a sweep transition from the bisection
SECOND_STEP = 0.1 * PS            # second-criterion sweep on the bisection's 0.1 ps lattice
SECOND_AGREEMENT = 0.2 * PS
SHARED_LIMIT = 36 * PS            # both criteria in one window up to this distance apart
MAX_STEP = 10 * PS                # largest transient step of an edge arc; still arcs take the decks' own
SETTLE = 4 * NS                   # pass-fail is read this long after the last edge
INIT_RAMP = 20 * PS               # edges of the initialising cycle
INIT_RISE = 0.2 * NS              # initialising clock edges
INIT_FALL = 0.6 * NS
DATA_MOVE = 0.9 * NS              # data to its level before the measured edge
QUIET = 1.5 * NS                  # the output has settled from here on
LEAD = 0.1 * NS                   # first measured edge after QUIET
RELAXED_GAP = 0.5 * NS            # relaxed run: data this far outside both ramps
GLITCH_SHARE = 0.10
PUSHOUT_RATIO = 1.10
RAIL_SHARE = 0.10                 # the output at QUIET must be this close to its rail
TIME_SLACK = 1e-15                # printed times carry six digits
STEP_FIELDS = ("index", "offset", "tlast", "tstop", "defined", "pass", "second", "qstart", "qend",
               "measured", "delay", "excursion")
FIELD = re.compile(r"(\w+)=(\S*)")


# LEVELS OF THE ARC

@dataclass(frozen=True)
class ArcLevels:
    kind: str                     # setup or hold
    clock_rising: bool
    data_rising: bool
    initial: int                  # data during the initialising cycle
    before: int                   # data either side of the measured edge
    after: int
    out_before: int               # output before and after the measured clock edge
    out_after: int
    still: bool
    from_data: bool               # pushout times the delay from the data edge


def _output_level(cell, output, stored):
    first, second = cell.storage_group["variables"]
    return Function(cell.pins[output]["function"])({first: stored, second: 1 - stored})


def arc_levels(cell, arc, data_rising):
    """Levels of one constraint arc worked out from the cell's own function, for flip-flops, latches and
    the latch_posedge clock gate."""
    kind, clock_edge = arc.timing_type.split("_")
    if cell.storage not in ("ff", "latch", "statetable"):
        raise InputError(f"{cell.path}: the fine sweep runs flip-flops, latches and clock gates, not {cell.storage}")
    if len(arc.states) != 1:
        raise InputError(f"{cell.path}: the fine sweep runs arcs with one side state, {arc.label} has "
                         f"{len(arc.states)}")
    clock_rising = clock_edge == "rising"
    if cell.storage == "statetable":
        return _gate_levels(cell, arc, kind, clock_rising, data_rising)
    if clock_rising != (cell.storage == "ff"):
        raise InputError(f"{cell.path}: the fine sweep times a flip-flop on its rising clock and a latch on "
                         f"its closing edge, not {arc.timing_type}")
    output = arc.output
    if not cell.pins.get(output, {}).get("function"):
        raise InputError(f"{cell.path}: output {output} of {arc.label} has no function")
    side = _side_state(cell, arc)

    before, after = (0, 1) if data_rising else (1, 0)
    captured = after if kind == "setup" else before
    stored_after = cell.next_state({**side, arc.pin: captured}, 0)
    if cell.next_state({**side, arc.pin: captured}, 1) != stored_after:
        raise InputError(f"{cell.path}: {arc.label} does not store the data level in side state {side}")
    out_after = _output_level(cell, output, stored_after)
    event = arc.event["rise" if data_rising else "fall"]

    if cell.storage == "latch":
        # open up to the measured edge, so the output follows the data level before it
        initial = before
        out_before = _output_level(cell, output, cell.next_state({**side, arc.pin: before}, 0))
        if (out_before != out_after) != (event == "edge"):
            raise InputError(f"{cell.path}: {arc.label} declares {event}, the latch's function gives the other")
        if kind == "hold" and event == "edge":
            raise InputError(f"{cell.path}: a latch's hold arc {arc.label} must be still")
    else:
        out_before = 1 - out_after if event == "edge" else out_after
        stored_before = next(level for level in (0, 1) if _output_level(cell, output, level) == out_before)
        fits = [level for level in (before, 1 - before)
                if all(cell.next_state({**side, arc.pin: level}, held) == stored_before for held in (0, 1))]
        if not fits:
            raise InputError(f"{cell.path}: no level of {arc.pin} stores {stored_before} with {side}")
        initial = fits[0]
    return ArcLevels(kind=kind, clock_rising=clock_rising, data_rising=data_rising, initial=initial,
                     before=before, after=after, out_before=out_before, out_after=out_after,
                     still=event == "still", from_data=cell.storage == "latch" and event == "edge")


def _side_state(cell, arc):
    side = {pin: level for pin, level in arc.state.items() if pin in cell.inputs}
    for pin in cell.inputs:
        if pin not in side and pin not in (cell.clock, arc.pin):
            raise InputError(f"{cell.path}: arc {arc.label} must give the state of input {pin}")
    return side


def _gate_levels(cell, arc, kind, clock_rising, data_rising):
    """Levels of a latch_posedge clock gate, from its statetable and the output's state_function."""
    style = cell.attributes.get("clock_gating_integrated_cell")
    if style != "latch_posedge":
        raise InputError(f"{cell.path}: the fine sweep runs a statetable cell only as the clock gate "
                         f"latch_posedge, this one is {style or 'no clock gate'}")
    clock = cell.clock
    if not clock_rising or arc.related_pin != clock:
        raise InputError(f"{cell.path}: a latch_posedge gate is timed on the rising edge of {clock}, "
                         f"not {arc.related_pin} {arc.timing_type}")
    output = arc.output
    state_function = cell.pins.get(output, {}).get("state_function")
    if not state_function:
        raise InputError(f"{cell.path}: output {output} of {arc.label} has no state_function")
    side = _side_state(cell, arc)
    group = cell.storage_group
    table = Statetable(group["input_nodes"], group["internal_nodes"], group["table"])
    node = table.internal[0]
    missing = [pin for pin in table.inputs if pin not in {**side, clock: 0, arc.pin: 0}]
    if missing:
        raise InputError(f"{cell.path}: statetable input {missing[0]} is neither the clock, {arc.pin} "
                         f"nor in the state of {arc.label}")

    before, after = (0, 1) if data_rising else (1, 0)
    captured = after if kind == "setup" else before

    # transparent while the clock is low
    for level in (before, captured):
        for held in (0, 1):
            if table.next_state({**side, clock: 0, arc.pin: level}, held) != level:
                raise InputError(f"{cell.path}: the statetable does not pass {arc.pin}={level} to {node} "
                                 f"while {clock} is low")

    # opaque while the clock is high
    for level in (captured, after):
        if table.next_state({**side, clock: 1, arc.pin: level}, captured) != captured:
            raise InputError(f"{cell.path}: the statetable does not hold {node}={captured} while {clock} "
                             f"is high and {arc.pin}={level}")

    try:
        function = Function(state_function)
        out_quiet = function({**side, clock: 0, arc.pin: before, node: before})
        out_before = function({**side, clock: 0, arc.pin: captured, node: captured})
        out_after = function({**side, clock: 1, arc.pin: after, node: captured})
    except InputError as error:
        raise InputError(f"{cell.path}: {output}: {error}") from None
    if out_quiet != out_before:
        raise InputError(f"{cell.path}: {output} follows {arc.pin} while {clock} is low, so the gate "
                         "has no quiet level before the measured edge")
    event = arc.event["rise" if data_rising else "fall"]
    if (out_before != out_after) != (event == "edge"):
        raise InputError(f"{cell.path}: {arc.label} declares {event}, the gate's statetable gives the other")
    return ArcLevels(kind=kind, clock_rising=True, data_rising=data_rising, initial=before,
                     before=before, after=after, out_before=out_before, out_after=out_after,
                     still=event == "still", from_data=False)


# KIT LOOKUPS

def _liberty(kit, config):
    try:
        return reference_liberty(kit, config)
    except InputError:
        return kit.typical_liberty()


def kit_point(lib, cell, arc, table, point):
    """Related and constrained transitions in ns at a grid point of the kit's table, and the smallest load in pF."""
    timings = [timing for timing in kit_liberty.cell_timing(lib, cell.name)
               if (timing.pin, timing.related_pin, timing.timing_type)
               == (arc.pin, arc.related_pin, arc.timing_type)]
    if not timings or table not in timings[0].tables:
        raise InputError(f"{lib.name}: no {table} of {arc.label} on {cell.name}")
    index_1 = list(timings[0].index_1[table])
    index_2 = list(timings[0].index_2[table])
    if arc.kit_points_1 is not None:
        index_1 = [index_1[position] for position in arc.kit_points_1]
    if arc.kit_points_2 is not None:
        index_2 = [index_2[position] for position in arc.kit_points_2]
    i, j = point
    if not (0 <= i < len(index_1) and 0 <= j < len(index_2)):
        raise InputError(f"point {i},{j} is outside the {len(index_1)} by {len(index_2)} grid of {arc.label}")

    loads = [min(timing.index_2[timing.tables[0]]) for timing in kit_liberty.cell_timing(lib, cell.name)
             if timing.pin == arc.output and timing.tables and timing.index_2.get(timing.tables[0])]
    if not loads:
        raise InputError(f"{lib.name}: no delay table on {arc.output} of {cell.name} to take a load from")
    return index_1[i], index_2[j], min(loads)


# DECK

@dataclass(frozen=True)
class SweepDeck:
    name: str
    deck: str
    offsets: tuple                # seconds, the relaxed run first
    t_stop: float
    criterion: str                # pushout or glitch
    v_threshold: float
    high_end: bool                # the output ends high
    rail: float                   # output before the measured edge, volts
    vdd: float
    point: dict                   # related and data transitions in ns, load in pF


def sweep_deck(kit, config, cell, arc_label, point, offsets, build):
    """The fine-sweep deck of one arc, table and grid point, over offsets in seconds after a relaxed run."""
    pin, timing_type, table = _split_label(arc_label)
    arc = cell.arc(f"{pin}:{timing_type}")
    data_rising = table == "rise_constraint"
    plan = arc_levels(cell, arc, data_rising)
    lib = _liberty(kit, config)
    levels = decks.Levels.from_header(kit_liberty.header(lib), config.vdd)
    related_slew, data_slew, load = kit_point(lib, cell, arc, table, point)
    vdd = levels.vdd

    if config.netlist == "plain":
        subckt = kit_spice.subckt(kit.spice_file, cell.name)
        netlist_line, ports = subckt.text.rstrip("\n"), subckt.ports
        netlist_path = subckt.source
    else:
        netlist_path, ports = checked_netlist(kit, cell.name, build)
        netlist_line = f'.include "{netlist_path}"'
    bench = decks.Bench(config=config, levels=levels, netlist=Path(netlist_path), ports=tuple(ports),
                        model_files=())

    clock_ramp = levels.ramp(related_slew, plan.clock_rising)
    clock_share = levels.crossing(plan.clock_rising)
    data_ramp = levels.ramp(data_slew, data_rising)
    data_share = levels.crossing(data_rising)
    direction = 1 if plan.kind == "setup" else -1
    relaxed = RELAXED_GAP + clock_ramp + data_ramp
    offsets = [float(offset) for offset in offsets]
    if any(not math.isfinite(offset) or abs(offset) >= relaxed for offset in offsets):
        raise InputError(f"{arc_label}: sweep offsets must lie within the relaxed offset {relaxed / PS:.1f} ps")
    every = [relaxed] + offsets

    # ramp starts and ends against the clock's threshold crossing
    starts = [-direction * offset - data_share * data_ramp for offset in every] + [-clock_share * clock_ramp]
    ends = [-direction * offset + (1 - data_share) * data_ramp for offset in every] + [(1 - clock_share) * clock_ramp]
    t_clock = QUIET + LEAD - min(starts)
    t_stop = decks.stop_time(t_clock + max(ends) + SETTLE)

    clock = decks.Wave(0.0)
    clock.edge(INIT_RISE, vdd, INIT_RAMP, levels.crossing(True))
    if plan.clock_rising:
        clock.edge(INIT_FALL, 0.0, INIT_RAMP, levels.crossing(False))
        clock.edge(t_clock, vdd, clock_ramp, clock_share)
    else:
        clock.edge(t_clock, 0.0, clock_ramp, clock_share)

    data = decks.Wave(vdd * plan.initial)
    if plan.initial != plan.before:
        data.edge(DATA_MOVE, vdd * plan.before, INIT_RAMP, levels.crossing(plan.before == 1))
    data_prefix = data.pwl()

    sources = [f"V{cell.clock} {cell.clock.lower()} 0 pwl({clock.pwl()})",
               f"V{arc.pin} {arc.pin.lower()} 0 pwl({data_prefix})"]
    for side, level in sorted(arc.state.items()):
        if side in cell.inputs and side not in (cell.clock, arc.pin):
            sources.append(f"V{side} {side.lower()} 0 {decks.spice_number(vdd * level)}")

    high_end = plan.out_after == 1
    values = bench.common(cell)
    number = decks.spice_number
    values.update({
        "pin": arc.pin, "timing_type": arc.timing_type, "data_edge": "rising" if data_rising else "falling",
        "table": table, "related_slew": number(related_slew), "data_slew": number(data_slew),
        "netlist": netlist_line, "supplies": bench.supplies(), "sources": "\n".join(sources),
        "output": arc.output.lower(), "load": number(load * 1e-12), "data": arc.pin,
        "t_clock": number(t_clock), "t_quiet": number(QUIET), "t_stop": number(t_stop),
        "direction": direction, "share": number(data_share), "ramp": number(data_ramp),
        "v_before": number(vdd * plan.before), "v_after": number(vdd * plan.after),
        "v_threshold": number(levels.output_volts(high_end)), "high_end": int(high_end),
        "v_rail": number(vdd * plan.out_before), "rail_high": plan.out_before,
        "still": int(plan.still), "from_data": int(plan.from_data),
        "glitch": number(GLITCH_SHARE * vdd), "pushout": number(PUSHOUT_RATIO),
        "output_edge": "rise" if high_end else "fall", "data_prefix": data_prefix,
        "edge_first": len(data_prefix.split()),
        "max_step": number(decks.largest_step(True) if plan.still else MAX_STEP),
        "offsets": " ".join(f"{offset:.9e}" for offset in every)})
    text = decks.render("fine_sweep.sp", values)
    name = f"{config.name}.{cell.name}.{arc.pin}.{arc.timing_type}.{table}.point{point[0]}_{point[1]}.sweep"
    return SweepDeck(name=name, deck=text, offsets=tuple(every), t_stop=t_stop,
                     criterion="glitch" if plan.still else "pushout",
                     v_threshold=levels.output_volts(high_end), high_end=high_end,
                     rail=vdd * plan.out_before, vdd=vdd,
                     point={"related_slew": related_slew, "data_slew": data_slew, "load": load})


def _split_label(arc_label):
    parts = arc_label.split(":")
    if len(parts) != 3 or parts[2] not in ("rise_constraint", "fall_constraint"):
        raise InputError(f"{arc_label}: the fine sweep needs PIN:TIMING_TYPE:TABLE with a constraint table")
    return parts


# RUN AND PARSE

@dataclass(frozen=True)
class Step:
    index: int
    offset: float                 # seconds
    passed: int
    second: int
    qstart: float
    qend: float
    measured: int
    delay: float
    excursion: float


def _near(value, expected):
    return abs(value - expected) <= 1e-5 * abs(expected) + TIME_SLACK


def _step(deck, line):
    fields = {}
    for key, text in FIELD.findall(line):
        if key in fields:
            raise UnitError(f"{deck.name}: {key} appears twice in: {line.strip()}")
        fields[key] = text
    missing = [key for key in STEP_FIELDS if not fields.get(key)]
    if missing:
        raise UnitError(f"{deck.name}: {', '.join(missing)} missing in: {line.strip()}")
    value = {key: number(deck.name, line, key, fields[key]) for key in STEP_FIELDS}
    for key in ("index", "defined", "pass", "second", "measured"):
        if value[key] != int(value[key]) or (key != "index" and value[key] not in (0, 1)):
            raise UnitError(f"{deck.name}: {key}={fields[key]!r} is not a flag or count in: {line.strip()}")
    index = int(value["index"])
    if not 0 <= index < len(deck.offsets):
        raise UnitError(f"{deck.name}: unexpected step {index} in: {line.strip()}")

    # the step ran to its end and measured what it should
    if value["defined"] != 1:
        raise UnitError(f"{deck.name}: a measurement is undefined in: {line.strip()}")
    if not _near(value["tstop"], deck.t_stop):
        raise UnitError(f"{deck.name}: stop time {value['tstop']:.6g} s, the deck's is {deck.t_stop:.6g} s")
    if value["tlast"] < deck.t_stop * (1 - 1e-6):
        raise UnitError(f"{deck.name}: step {index} stopped at {value['tlast']:.6g} s short of {deck.t_stop:.6g} s")
    if not _near(value["offset"], deck.offsets[index]):
        raise UnitError(f"{deck.name}: step {index} ran offset {value['offset']:.6g} s, "
                        f"expected {deck.offsets[index]:.6g} s")
    if abs(value["qstart"] - deck.rail) > RAIL_SHARE * deck.vdd:
        raise UnitError(f"{deck.name}: step {index} output at {value['qstart']:.4g} V before the measured edge, "
                        f"not at its rail {deck.rail:.4g} V")

    # flags against the raw quantities, away from the printed rounding
    passed, second = int(value["pass"]), int(value["second"])
    if second > passed:
        raise UnitError(f"{deck.name}: step {index} passes the second criterion and fails pass-fail")
    qend = value["qend"]
    if abs(qend - deck.v_threshold) > 1e-4 and passed != ((qend > deck.v_threshold) == deck.high_end):
        raise UnitError(f"{deck.name}: step {index} pass={passed} does not fit qend {qend:.4g} V")
    measured = int(value["measured"])
    if deck.criterion == "pushout":
        if measured != passed:
            raise UnitError(f"{deck.name}: step {index} measured={measured} with pass={passed}")
        if measured and value["delay"] <= 0:
            raise UnitError(f"{deck.name}: step {index} delay {value['delay']:.6g} s is not positive")
    else:
        if measured:
            raise UnitError(f"{deck.name}: step {index} measured a delay on a glitch-bound arc")
        bound = GLITCH_SHARE * deck.vdd
        if passed and abs(value["excursion"] - bound) > 1e-4 and second != (value["excursion"] < bound):
            raise UnitError(f"{deck.name}: step {index} second={second} does not fit excursion "
                            f"{value['excursion']:.4g} V")
    return Step(index=index, offset=deck.offsets[index], passed=passed, second=second, qstart=value["qstart"],
                qend=qend, measured=measured, delay=value["delay"], excursion=value["excursion"])


def parse_sweep(deck, text):
    """The relaxed step and the swept steps in offset order, or UnitError on anything amiss."""
    check_log(deck.name, text)
    steps = {}
    for line in text.splitlines():
        if not line.startswith("sweep "):
            continue
        step = _step(deck, line)
        if step.index in steps:
            raise UnitError(f"{deck.name}: step {step.index} reported twice")
        steps[step.index] = step
    missing = [index for index in range(len(deck.offsets)) if index not in steps]
    if missing:
        raise UnitError(f"{deck.name}: no step for offset "
                        + ", ".join(f"{deck.offsets[index] / PS:.3f} ps" for index in missing))

    relaxed = steps[0]
    if not (relaxed.passed and relaxed.second):
        raise UnitError(f"{deck.name}: the relaxed run at {relaxed.offset / PS:.1f} ps fails")
    if deck.criterion == "pushout":
        bound = PUSHOUT_RATIO * relaxed.delay
        for step in steps.values():
            if step.measured and abs(step.delay - bound) > 1e-5 * bound \
                    and step.second != (step.delay <= bound):
                raise UnitError(f"{deck.name}: step {step.index} second={step.second} does not fit delay "
                                f"{step.delay:.6g} s against {bound:.6g} s")
    return relaxed, [steps[index] for index in range(1, len(deck.offsets))]


def run_sweep(deck, kit):
    """Run the deck in a folder of its own; the folder is kept, and named, when the run fails."""
    if shutil.which("ngspice") is None:
        raise UnitError(f"{deck.name}: ngspice is not on PATH")
    folder = Path(tempfile.mkdtemp(prefix="fine_sweep."))
    try:
        text = run_deck(deck, folder / "run", spiceinit_text(kit))
        result = parse_sweep(deck, text)
    except UnitError as error:
        raise UnitError(f"{error} (deck and log in {folder / 'run'})") from None
    shutil.rmtree(folder, ignore_errors=True)
    return result


# WINDOWS AND VERDICT

@dataclass(frozen=True)
class Window:
    criteria: tuple               # pass_fail, second or both
    centre: float
    offsets: tuple


def _offsets(centre, step=STEP):
    return tuple(centre + position * step for position in range(-HALF_WIDTH, HALF_WIDTH + 1))


def plan_windows(pass_fail, second):
    """One window for both criteria when their bisection results lie close, else one each."""
    for value in (pass_fail, second):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise UnitError(f"bisection result {value!r} is not a number")
    if abs(second - pass_fail) <= SHARED_LIMIT * (1 + 1e-9):
        centre = (pass_fail + second) / 2
        return [Window(("pass_fail", "second"), centre, _offsets(centre))]
    return [Window(("pass_fail",), pass_fail, _offsets(pass_fail)),
            Window(("second",), second, _offsets(second))]


@dataclass(frozen=True)
class Transition:
    at: float                     # midpoint of the two offsets, seconds
    rising: bool                  # fail to pass as the offset grows


@dataclass(frozen=True)
class Verdict:
    agrees: bool
    bisection: float
    window: tuple
    transitions: tuple
    message: str


def second_window(second):
    """The second criterion's window on its own, 0.1 ps steps around the bisection result."""
    _check_bisection(second)
    return Window(("second",), second, _offsets(second, SECOND_STEP))


def _check_bisection(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise UnitError(f"bisection result {value!r} is not a number")


def judge(outcomes, bisection, step=STEP, agreement=AGREEMENT, single=False):
    """Verdict on one criterion's window: (offset in s, outcome 0 or 1) pairs step apart against the
    bisection result; with single set, exactly one transition may be found."""
    _check_bisection(bisection)
    outcomes = list(outcomes)
    if len(outcomes) < 2:
        raise UnitError(f"a window needs two offsets or more, got {len(outcomes)}")
    for entry in outcomes:
        if not isinstance(entry, (tuple, list)) or len(entry) != 2:
            raise UnitError(f"outcome {entry!r} is not an (offset, outcome) pair")
        offset, flag = entry
        if isinstance(offset, bool) or not isinstance(offset, (int, float)) or not math.isfinite(offset):
            raise UnitError(f"offset {offset!r} is not a number")
        if isinstance(flag, float) or flag not in (0, 1):
            raise UnitError(f"outcome {flag!r} at {offset!r} is neither 0 nor 1")
    for (first, _), (second, _) in zip(outcomes, outcomes[1:]):
        if abs(second - first - step) > TIME_SLACK:
            raise UnitError(f"offsets {first / PS:.4f} ps and {second / PS:.4f} ps are not {step / PS:g} ps apart")

    transitions = tuple(Transition((first + second) / 2, bool(after))
                        for (first, before), (second, after) in zip(outcomes, outcomes[1:]) if before != after)
    problems = []
    if not transitions:
        problems.append(f"no transition, every offset {'passes' if outcomes[0][1] else 'fails'}")
    else:
        if outcomes[0][1] or not outcomes[-1][1]:
            problems.append("the window does not run from fail to pass")
        if single and len(transitions) > 1:
            problems.append(f"{len(transitions)} transitions where exactly one is allowed")
        far = [found for found in transitions if abs(found.at - bisection) > agreement * (1 + 1e-9)]
        if far:
            problems.append(", ".join(f"{(found.at - bisection) / PS:+.3f} ps" for found in far)
                            + f" from the bisection, past {agreement / PS:g} ps")
    listed = ", ".join(f"{found.at / PS:.3f} ps ({'fail to pass' if found.rising else 'pass to fail'})"
                       for found in transitions) or "none"
    window = (outcomes[0][0], outcomes[-1][0])
    message = (f"fine sweep {'disagrees' if problems else 'agrees'}: bisection {bisection / PS:.3f} ps, "
               f"sweep transitions {listed} over {window[0] / PS:.3f} to {window[1] / PS:.3f} ps")
    if problems:
        message += "; " + "; ".join(problems)
    return Verdict(agrees=not problems, bisection=bisection, window=window, transitions=transitions,
                   message=message)


# BOTH SIDES

def bisection_result(kit, config, cell, arc_label, point, build):
    """Pass-fail and second-criterion results of our own constraint deck at one point, in seconds."""
    units, _, _ = build_units(kit, config, cell, build, arc_label=arc_label, point=point)
    if len(units) != 1:
        raise UnitError(f"{arc_label} at {point}: expected one constraint deck, got {len(units)}")
    values, _, failures = run_units(units, kit, build, jobs=1)
    if failures:
        raise UnitError("\n".join(failures))
    result = values[units[0].name]["points"][0]
    meta = units[0].meta
    return {"pass_fail": result["pass_fail"], "second": result["second"],
            "relaxed_delay": result["relaxed_delay"], "related_slew": meta["related_slew"],
            "data_slew": meta["data_slews"][0], "load": meta["load"]}


@dataclass(frozen=True)
class SweepResult:
    name: str
    bisection: dict
    relaxed: Step
    windows: tuple
    verdicts: dict                # criterion to Verdict

    @property
    def agrees(self):
        return all(verdict.agrees for verdict in self.verdicts.values())

    def summary(self):
        if self.relaxed.measured:
            relaxed = (f"relaxed delay {self.bisection['relaxed_delay'] / PS:.2f} ps by bisection, "
                       f"{self.relaxed.delay / PS:.2f} ps by the sweep")
        else:
            relaxed = f"relaxed run within {self.relaxed.excursion * 1e3:.1f} mV of its rail"
        lines = [f"{self.name}: {relaxed}"]
        lines += [f"  {criterion}: {verdict.message}" for criterion, verdict in self.verdicts.items()]
        return "\n".join(lines)


def _matched_deck(kit, config, cell, arc_label, point, windows, bisection, build):
    deck = sweep_deck(kit, config, cell, arc_label, point, [offset for window in windows
                                                            for offset in window.offsets], build)
    # both decks must sit at the same grid point and load
    for key in ("related_slew", "data_slew", "load"):
        if not math.isclose(bisection[key], deck.point[key], rel_tol=1e-9):
            raise UnitError(f"{deck.name}: {key} {deck.point[key]:g} differs from the bisection deck's "
                            f"{bisection[key]:g}")
    return deck


def fine_sweep(kit, config, cell_name, arc_label, point, build, root=ROOT):
    cell = load_cell(cell_name, root)
    bisection = bisection_result(kit, config, cell, arc_label, point, build)
    windows = plan_windows(bisection["pass_fail"], bisection["second"])
    deck = _matched_deck(kit, config, cell, arc_label, point, windows, bisection, build)
    relaxed, steps = run_sweep(deck, kit)

    verdicts = {}
    position = 0
    for window in windows:
        taken = steps[position:position + len(window.offsets)]
        position += len(window.offsets)
        for criterion in window.criteria:
            field = "passed" if criterion == "pass_fail" else "second"
            verdicts[criterion] = judge([(step.offset, getattr(step, field)) for step in taken],
                                        bisection[criterion])
    return SweepResult(name=deck.name, bisection=bisection, relaxed=relaxed, windows=tuple(windows),
                       verdicts=verdicts)


def second_sweep(kit, config, cell_name, arc_label, point, build, root=ROOT):
    """The second criterion alone in 0.1 ps steps around its bisection result, which exactly one
    transition must lie within 0.2 ps of."""
    cell = load_cell(cell_name, root)
    bisection = bisection_result(kit, config, cell, arc_label, point, build)
    missing = [key for key in ("second", "relaxed_delay", "related_slew", "data_slew", "load")
               if key not in bisection]
    if missing:
        raise UnitError(f"{arc_label} at {point}: the bisection gave no {', '.join(missing)}")
    window = second_window(bisection["second"])
    deck = _matched_deck(kit, config, cell, arc_label, point, [window], bisection, build)
    relaxed, steps = run_sweep(deck, kit)
    verdict = judge([(step.offset, step.second) for step in steps], bisection["second"], step=SECOND_STEP,
                    agreement=SECOND_AGREEMENT, single=True)
    return SweepResult(name=deck.name, bisection=bisection, relaxed=relaxed, windows=(window,),
                       verdicts={"second": verdict})
