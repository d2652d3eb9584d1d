import dataclasses
import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import InputError

TEMPLATES = Path(__file__).resolve().parents[2] / "templates"
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")

NS = 1e-9
PS = 1e-12
T_STEP = 10 * PS                      # largest transient step
T_INIT = 0.3 * NS                     # initialising clock edge
CONSTRAINT_SETTLE = 4 * NS            # output settling window after the last edge
WINDOW_BASE = 1 * NS                  # delay decks: settling window at no load
WINDOW_PER_PF = 40 * NS               # and its growth with load
DATA_LEAD = 1 * NS                    # clock-to-Q decks: data edge to clock edge
GLITCH_SHARE = 0.10                   # still arcs: bound on the output's excursion
PUSHOUT_RATIO = 1.10                  # edge arcs: delay bound against the relaxed delay
RELAXED_GAP = 0.4 * NS                # relaxed end: data this far outside both ramps
LATTICE = 1 * PS                      # pass-fail lattice
ROOT_STEPS = 24                       # bound of the second criterion's root search
TRANSIENTS_A_POINT = 8                # expected, for ordering units
HINT = re.compile(r"^let hint(_pf|_sc)? = .*\n", re.M)


def render(name, values):
    text = (TEMPLATES / name).read_text()

    def replace(match):
        key = match.group(1)
        if key not in values:
            raise KeyError(f"template {name} needs {key}")
        return str(values[key])

    return PLACEHOLDER.sub(replace, text)


def spice_number(value):
    return f"{value:.6g}"


def lattice_count(t):
    """Whole lattice steps that cover a time, so a bracket end lies on the lattice."""
    return math.ceil(t / LATTICE - 1e-6)


def with_hints(unit, hints):
    """The unit with predicted results (seconds) for some of its points, {index: (pass_fail, second)}, where
    None starts that point from the wide bracket.

    A prediction only decides where a search starts, so it is left out of the cache key."""
    deck = unit.deck
    for index, hint in sorted(hints.items()):
        pass_fail, second = (None, None) if hint is None else hint
        head = f"\n* POINT {index}\n"
        at = deck.index(head)
        block_end = deck.find("\n* POINT ", at + len(head))
        block_end = len(deck) if block_end < 0 else block_end
        block = deck[at:block_end]
        old = "let hint = 0\nlet hint_pf = 0\nlet hint_sc = 0\n"
        if block.count(old) != 1:
            raise ValueError(f"{unit.name}: point {index} has no hint lines to fill")
        if pass_fail is None:
            block = block.replace(old, "let hint = -1\nlet hint_pf = 0\nlet hint_sc = 0\n")
        else:
            block = block.replace(old, f"let hint = 1\nlet hint_pf = {pass_fail:.9e}\nlet hint_sc = {second:.9e}\n")
        deck = deck[:at] + block + deck[block_end:]
    return dataclasses.replace(unit, deck=deck)


def without_hints(deck):
    return HINT.sub("", deck)


def stop_time(t):
    # ngspice 45 can abort with "timestep too small" right at a stop time that is not a whole
    # number of steps, so every stop time is rounded up to one
    return math.ceil(t / T_STEP - 1e-9) * T_STEP


@dataclass(frozen=True)
class Unit:
    name: str
    cell: str
    kind: str                     # delay, constraint or capacitance
    deck: str
    options_line: str
    includes: tuple               # netlist and model files the deck reads
    meta: dict = field(default_factory=dict)
    cost: float = 1.0             # expected transients, for ordering


@dataclass(frozen=True)
class Levels:
    """Thresholds of the reference Liberty, as fractions of the supply."""

    vdd: float
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float

    @classmethod
    def from_header(cls, header, vdd):
        return cls(vdd=vdd,
                   input_rise=header.input_threshold_pct_rise / 100,
                   input_fall=header.input_threshold_pct_fall / 100,
                   output_rise=header.output_threshold_pct_rise / 100,
                   output_fall=header.output_threshold_pct_fall / 100,
                   slew_lower_rise=header.slew_lower_threshold_pct_rise / 100,
                   slew_upper_rise=header.slew_upper_threshold_pct_rise / 100,
                   slew_lower_fall=header.slew_lower_threshold_pct_fall / 100,
                   slew_upper_fall=header.slew_upper_threshold_pct_fall / 100,
                   derate=header.slew_derate_from_library)

    def ramp(self, slew, rising):
        """Rail-to-rail ramp time in seconds for a Liberty transition in ns."""
        if rising:
            share = self.slew_upper_rise - self.slew_lower_rise
        else:
            share = self.slew_upper_fall - self.slew_lower_fall
        return slew * NS * self.derate / share

    def crossing(self, rising, output=False):
        """Share of a rail-to-rail ramp that has passed when the edge crosses its threshold."""
        if output:
            return self.output_rise if rising else 1 - self.output_fall
        return self.input_rise if rising else 1 - self.input_fall

    def input_volts(self, rising):
        return self.vdd * (self.input_rise if rising else self.input_fall)

    def output_volts(self, rising):
        return self.vdd * (self.output_rise if rising else self.output_fall)


class Wave:
    """Piecewise-linear source built from threshold-timed ramps."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def edge(self, t_cross, level, ramp, crossing):
        if level == self.level:
            return self
        start = t_cross - crossing * ramp
        if start <= self.points[-1][0]:
            raise ValueError(f"edge at {t_cross:.4g} s starts before the last point")
        # a point at the threshold crossing makes ngspice place a time step exactly there
        self.points.append((start, self.level))
        self.points.append((t_cross, self.level + crossing * (level - self.level)))
        self.points.append((start + ramp, level))
        return self

    def pwl(self):
        return " ".join(f"{spice_number(t)} {spice_number(v)}" for t, v in self.points)


@dataclass(frozen=True)
class Bench:
    """What every deck of one config and cell shares."""

    config: object
    levels: Levels
    netlist: Path
    ports: tuple
    model_files: tuple

    def common(self, cell):
        options = self.config.options.strip()
        return {
            "models": self.config.models_path,
            "section": self.config.section,
            "netlist": self.netlist,
            "temp": spice_number(self.config.temp),
            "options_line": f".options {options}" if options else "* options none",
            "cell": cell.name,
            "ports": " ".join(port.lower() for port in self.ports),
            "vdd": spice_number(self.levels.vdd),
        }

    def supplies(self):
        lines = []
        for port in self.ports:
            if port in ("VPWR", "VPB"):
                lines.append(f"V{port} {port.lower()} 0 {spice_number(self.levels.vdd)}")
            elif port in ("VGND", "VNB"):
                lines.append(f"V{port} {port.lower()} 0 0")
        return "\n".join(lines)

    def includes(self):
        return (str(self.netlist),) + tuple(str(path) for path in self.model_files)


def source_lines(waves, dc):
    lines = []
    for pin, wave in waves.items():
        lines.append(f"V{pin} {pin.lower()} 0 pwl({wave.pwl()})")
    for pin, level in dc.items():
        lines.append(f"V{pin} {pin.lower()} 0 {spice_number(level)}")
    return "\n".join(lines)


def side_levels(cell, arc, exclude, vdd):
    levels = {}
    for pin in cell.inputs:
        if pin in exclude:
            continue
        if pin not in arc.state:
            raise InputError(f"{cell.path}: arc {arc.label} must give the state of input {pin}")
        levels[pin] = vdd * arc.state[pin]
    return levels


def data_pin(cell, arc):
    """The input a clock-to-Q deck toggles: the arc's data key, else next_state or data_in when it is one pin."""
    if arc.data is not None:
        return arc.data
    key = {"ff": "next_state", "latch": "data_in"}.get(cell.storage)
    name = cell.storage_group.get(key, "").strip() if key else ""
    if name not in cell.pins:
        raise InputError(f"{cell.path}: arc {arc.label} must name the input it toggles (data)")
    return name


# DELAY

def delay_unit(bench, cell, arc, slews, loads, fastest=None):
    """One deck over the slew-by-load grid of a delay arc; the initialising cycle runs at the fastest slew."""
    levels = bench.levels
    vdd = levels.vdd
    clock = cell.clock
    fast = levels.ramp(min(slews) if fastest is None else fastest, True)
    output = arc.pin

    blocks = []
    events_all = None
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            index = i * len(loads) + j
            window = WINDOW_BASE + 2 * levels.ramp(slew, True) + WINDOW_PER_PF * load
            waves, dc, events, t_stop = _delay_stimulus(cell, arc, clock, slew, window, fast, levels)
            events_all = events
            measures, report = _delay_measures(arc, output, events, levels)
            alters = "\n".join(f"alter @V{pin}[pwl] = [ {wave.pwl()} ]" for pin, wave in waves.items())
            blocks.append(render("delay_point.sp", {
                "index": index, "related_pin": arc.related_pin, "slew": spice_number(slew),
                "load": spice_number(load), "alters": alters,
                "load_farad": spice_number(load * 1e-12), "t_step": spice_number(T_STEP),
                "t_stop": spice_number(t_stop), "measures": measures, "report": report}))

    values = bench.common(cell)
    values.update({"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                   "supplies": bench.supplies(), "sources": source_lines(waves, dc),
                   "output": output.lower(), "points": "".join(blocks)})
    deck = render("delay.sp", values)
    tables = sorted({event["table"] for event in events_all} | {event["slew_table"] for event in events_all})
    return Unit(name=f"{cell.name}.{arc.pin}.{arc.timing_type}.delay", cell=cell.name, kind="delay", deck=deck,
                options_line=values["options_line"], includes=bench.includes(),
                meta={"arc": arc.label, "slews": list(slews), "loads": list(loads), "tables": tables,
                      "vdd": vdd,
                      "events": [{k: v for k, v in e.items() if k in ("table", "slew_table", "rising")}
                                 for e in events_all]},
                cost=len(slews) * len(loads) + 20)


def _delay_stimulus(cell, arc, clock, slew, window, fast, levels):
    vdd = levels.vdd
    ramp = levels.ramp(slew, True)
    events = []

    if arc.timing_type == "rising_edge" and arc.related_pin == clock:
        data = data_pin(cell, arc)
        dc = side_levels(cell, arc, {clock, arc.related_pin, data}, vdd)
        clk = Wave(0.0)
        d = Wave(0.0)
        clk.edge(T_INIT, vdd, fast, levels.crossing(True))
        clk.edge(T_INIT + 0.4 * NS, 0.0, fast, levels.crossing(False))
        # data settles DATA_LEAD before each measured edge, far outside any setup window
        d.edge(T_INIT + 0.6 * NS, vdd, fast, levels.crossing(True))
        t_first = T_INIT + 0.6 * NS + max(DATA_LEAD, window - 0.3 * NS) + ramp
        clk.edge(t_first, vdd, ramp, levels.crossing(True))
        clk.edge(t_first + window, 0.0, fast, levels.crossing(False))
        d.edge(t_first + window + 0.1 * NS, 0.0, fast, levels.crossing(False))
        t_second = t_first + window + 0.1 * NS + DATA_LEAD + ramp
        clk.edge(t_second, vdd, ramp, levels.crossing(True))
        t_stop = stop_time(t_second + window)
        start = levels.crossing(True) * ramp
        events.append({"table": "cell_rise", "slew_table": "rise_transition", "rising": True,
                       "related_rising": True, "from": t_first - start - PS,
                       "settled_at": t_first + window - fast, "start_at": t_first - start - PS})
        events.append({"table": "cell_fall", "slew_table": "fall_transition", "rising": False,
                       "related_rising": True, "from": t_second - start - PS,
                       "settled_at": t_stop - PS, "start_at": t_second - start - PS})
        return {clock: clk, data: d}, dc, events, t_stop

    if arc.timing_type == "clear":
        if arc.start != 1:
            raise InputError(f"{cell.path}: clear arc {arc.label} must start from Q high (start = 1)")
        ramp = levels.ramp(slew, False)
        clk = Wave(0.0)
        reset = Wave(vdd)
        dc = side_levels(cell, arc, {clock, arc.related_pin}, vdd)
        clk.edge(T_INIT, vdd, fast, levels.crossing(True))
        clk.edge(T_INIT + 0.4 * NS, 0.0, fast, levels.crossing(False))
        t_first = T_INIT + max(0.8 * NS, window) + ramp
        reset.edge(t_first, 0.0, ramp, levels.crossing(False))
        t_stop = stop_time(t_first + window)
        start = levels.crossing(False) * ramp
        events.append({"table": "cell_fall", "slew_table": "fall_transition", "rising": False,
                       "related_rising": False, "from": t_first - start - PS,
                       "settled_at": t_stop - PS, "start_at": t_first - start - PS})
        return {clock: clk, arc.related_pin: reset}, dc, events, t_stop

    if arc.timing_type == "combinational":
        # the related input rises, then falls, with every other input held at its state
        if arc.timing_sense not in ("positive_unate", "negative_unate"):
            raise InputError(f"{cell.path}: combinational arc {arc.label} must be positive_unate or negative_unate")
        follows = arc.timing_sense == "positive_unate"
        fall_ramp = levels.ramp(slew, False)
        dc = side_levels(cell, arc, {arc.related_pin}, vdd)
        related = Wave(0.0)
        t_first = T_INIT + ramp
        related.edge(t_first, vdd, ramp, levels.crossing(True))
        t_second = t_first + window + fall_ramp
        related.edge(t_second, 0.0, fall_ramp, levels.crossing(False))
        t_stop = stop_time(t_second + window)
        first_start = t_first - levels.crossing(True) * ramp - PS
        second_start = t_second - levels.crossing(False) * fall_ramp - PS
        events.append({"table": "cell_rise" if follows else "cell_fall",
                       "slew_table": "rise_transition" if follows else "fall_transition", "rising": follows,
                       "related_rising": True, "from": first_start, "settled_at": second_start,
                       "start_at": first_start})
        events.append({"table": "cell_fall" if follows else "cell_rise",
                       "slew_table": "fall_transition" if follows else "rise_transition", "rising": not follows,
                       "related_rising": False, "from": second_start, "settled_at": t_stop - PS,
                       "start_at": second_start})
        return {arc.related_pin: related}, dc, events, t_stop

    raise InputError(f"{cell.path}: no delay stimulus for {arc.timing_type} from {arc.related_pin}")


def _delay_measures(arc, output, events, levels):
    vdd = levels.vdd
    out = output.lower()
    related = arc.related_pin.lower()
    lines = []
    report = []
    for event in events:
        rising = event["rising"]
        name = event["table"]
        slew_name = event["slew_table"]
        direction = "rise" if rising else "fall"
        related_direction = "rise" if event["related_rising"] else "fall"
        t_from = spice_number(event["from"])
        if rising:
            low, high = vdd * levels.slew_lower_rise, vdd * levels.slew_upper_rise
            slew_from, slew_to = low, high
        else:
            low, high = vdd * levels.slew_lower_fall, vdd * levels.slew_upper_fall
            slew_from, slew_to = high, low
        lines.append(f"meas tran {name} trig v({related}) val={spice_number(levels.input_volts(event['related_rising']))} "
                     f"{related_direction}=1 td={t_from} targ v({out}) "
                     f"val={spice_number(levels.output_volts(rising))} {direction}=1 td={t_from}")
        lines.append(f"meas tran {slew_name} trig v({out}) val={spice_number(slew_from)} {direction}=1 td={t_from} "
                     f"targ v({out}) val={spice_number(slew_to)} {direction}=1 td={t_from}")
        lines.append(f"meas tran {name}_start find v({out}) at={spice_number(event['start_at'])}")
        lines.append(f"meas tran {name}_settled find v({out}) at={spice_number(event['settled_at'])}")
        report.append(f"{name}=${'&'}{name} {slew_name}=${'&'}{slew_name} "
                      f"{name}_start=${'&'}{name}_start {name}_settled=${'&'}{name}_settled")
    return "\n".join(lines), " ".join(report)


# CONSTRAINT

def constraint_units(bench, cell, arc, related_slews, data_slews, load, rows=None, points=None,
                     data_edges=(True, False)):
    """One deck a data edge, side state and row: a fixed related-pin transition over the data transitions."""
    units = []
    for data_rising in data_edges:
        for number, state in enumerate(arc.states):
            for row, related_slew in enumerate(related_slews):
                if rows is not None and row not in rows:
                    continue
                columns = list(range(len(data_slews))) if points is None else list(points)
                units.append(_constraint_unit(bench, cell, arc, related_slews, row, related_slew,
                                              [data_slews[j] for j in columns], columns,
                                              load, data_rising, points is not None,
                                              number if len(arc.states) > 1 else None, state,
                                              fastest_data=min(data_slews)))
    return units


def unseen_units(bench, cell, arc, related_slews, load, data_rising, points, data_index=None):
    """Direct runs at points off a table's grid, one deck a side state and related-pin transition.

    data_index is the table's own data axis, whose fastest edge the relaxed run takes, as the grid decks do."""
    by_related = {}
    for related_slew, data_slew in points:
        by_related.setdefault(related_slew, set()).add(data_slew)
    units = []
    for number, state in enumerate(arc.states):
        for tag, related_slew in enumerate(sorted(by_related)):
            data_slews = sorted(by_related[related_slew])
            units.append(_constraint_unit(bench, cell, arc, related_slews, None, related_slew, data_slews,
                                          list(range(len(data_slews))), load, data_rising, False,
                                          number if len(arc.states) > 1 else None, state,
                                          tag=f"unseen{tag}", fastest_data=min(data_index or data_slews)))
    return units


@dataclass(frozen=True)
class Plan:
    """Logic levels around the measured edge of one constraint deck."""

    initial: dict                 # inputs during the initialising cycle, the clock excepted
    side: dict                    # side inputs at the measured edge
    before: int                   # data before and after its edge
    after: int
    out_before: int               # output just before and after the measured edge
    out_after: int


def constraint_plan(cell, arc, kind, data_rising, state):
    """Levels of a constraint deck, from the cell's function, checked against the arc's event."""
    clock = cell.clock
    output = arc.output
    edge = "rise" if data_rising else "fall"
    after = 1 if data_rising else 0
    before = 1 - after
    captured = after if kind == "setup" else before
    side = {pin: level for pin, level in state.items() if pin != output}
    missing = [pin for pin in cell.inputs if pin not in side and pin not in (clock, arc.pin)]
    if missing:
        raise InputError(f"{cell.path}: arc {arc.label} must give the state of input {missing[0]}")

    declared = arc.event[edge]
    levels_before = {**side, arc.pin: before}
    at_edge = {**side, arc.pin: captured}
    found = {}
    for stored in (0, 1):
        out_before, out_after = cell.output_around_edge(output, levels_before, at_edge, stored)
        if output in state and out_before != state[output]:
            continue
        if (out_after != out_before) != (declared == "edge"):
            continue
        found.setdefault((out_before, out_after), stored)
    if not found:
        raise InputError(f"{cell.path}: arc {arc.label} with {edge} data and state {state}: the cell's "
                         f"function gives no {declared} outcome on {output}")
    if len(found) > 1:
        raise InputError(f"{cell.path}: arc {arc.label} with {edge} data: give the level of {output} "
                         "before the edge in its state")
    (out_before, out_after), stored = next(iter(found.items()))
    initial = dict(levels_before)
    if cell.storage == "ff":
        initial = _initialising_levels(cell, levels_before, stored)
    return Plan(initial=initial, side=side, before=before, after=after, out_before=out_before,
                out_after=out_after)


def _initialising_levels(cell, wanted, stored):
    """Inputs nearest the measurement's own that store the level whatever the flip-flop held before."""
    pins = [pin for pin in cell.inputs if pin != cell.clock]
    best = None
    for values in itertools.product((0, 1), repeat=len(pins)):
        levels = dict(zip(pins, values))
        if any(cell.next_state(levels, held) != stored for held in (0, 1)):
            continue
        distance = sum(levels[pin] != wanted[pin] for pin in pins)
        if best is None or distance < best[0]:
            best = (distance, levels)
    if best is None:
        raise InputError(f"{cell.path}: no input levels store {stored} at the initialising clock edge")
    return best[1]


def _constraint_unit(bench, cell, arc, related_slews, row, related_slew, data_slews, columns, load,
                     data_rising, selected, state_number, state, tag=None, fastest_data=None):
    levels = bench.levels
    vdd = levels.vdd
    clock = cell.clock
    if arc.related_pin != clock:
        raise InputError(f"{cell.path}: arc {arc.label} is not related to the clock {clock}")
    kind, clock_edge = arc.timing_type.split("_")
    clock_rising = clock_edge == "rising"
    if clock_rising != (cell.storage != "latch"):
        raise InputError(f"{cell.path}: {arc.timing_type} does not fit a {cell.storage} stored on {clock}")
    edge = "rise" if data_rising else "fall"
    still = arc.event[edge] == "still"
    plan = constraint_plan(cell, arc, kind, data_rising, state)
    # the latch's setup pushes out D to Q, because Q follows D while GATE is high
    from_data = cell.storage == "latch" and not still
    if cell.storage == "latch" and kind == "hold" and not still:
        raise InputError(f"{cell.path}: {arc.label} on a latch needs a still event")

    start = vdd * plan.initial[arc.pin]
    before = vdd * plan.before
    after = vdd * plan.after
    out_end = vdd * plan.out_after
    out_rail = vdd * plan.out_before

    fast = levels.ramp(min(related_slews), True)
    clock_ramp = levels.ramp(related_slew, clock_rising)
    data_ramps = [levels.ramp(slew, data_rising) for slew in data_slews]
    widest = max(data_ramps)
    span = lattice_count(RELAXED_GAP + clock_ramp + widest) * LATTICE
    wide_lo, wide_hi = -span, span

    t_early = T_INIT + 0.6 * NS
    t_clock = t_early + fast + 0.1 * NS + max(span + widest, clock_ramp)
    t_stop = stop_time(t_clock + max(clock_ramp, span + widest) + CONSTRAINT_SETTLE)

    # a flip-flop or gating cell stores at a clock pulse, a latch follows D from its opening edge
    clk = Wave(0.0)
    clk.edge(T_INIT, vdd, fast, levels.crossing(True))
    if clock_rising:
        clk.edge(T_INIT + 0.4 * NS, 0.0, fast, levels.crossing(False))
        clk.edge(t_clock, vdd, clock_ramp, levels.crossing(True))
    else:
        clk.edge(t_clock, 0.0, clock_ramp, levels.crossing(False))
    data = Wave(start)
    waves = {clock: clk, arc.pin: data}
    dc = {}
    for pin, level in plan.side.items():
        if plan.initial[pin] == level:
            dc[pin] = vdd * level
        else:
            waves[pin] = Wave(vdd * plan.initial[pin]).edge(T_INIT + 0.5 * NS, vdd * level, fast,
                                                             levels.crossing(level == 1))

    out_rising = out_end > out_rail or (still and out_end > vdd / 2)
    v_out_threshold = levels.output_volts(out_end > vdd / 2)

    # the relaxed delay from the clock is measured once a deck, at the fastest data edge of the table
    relaxed_ramp = levels.ramp(min(data_slews) if fastest_data is None else fastest_data, data_rising)
    values = bench.common(cell)
    points = []
    direction = 1 if kind == "setup" else -1
    for index, (column, ramp) in enumerate(zip(columns, data_ramps)):
        n_wide = lattice_count(RELAXED_GAP + clock_ramp + ramp)
        if from_data:
            n_relaxed, r_relaxed = n_wide, ramp
            relaxed_edge = t_clock - direction * n_wide * LATTICE
            trigger = {"related_pin": arc.pin.lower(), "v_in_related": spice_number(levels.input_volts(data_rising)),
                       "related_dir": edge,
                       "t_related_start": spice_number(relaxed_edge - levels.crossing(data_rising) * ramp - PS)}
        else:
            n_relaxed = lattice_count(RELAXED_GAP + clock_ramp + relaxed_ramp)
            r_relaxed = relaxed_ramp
            trigger = {"related_pin": arc.related_pin.lower(),
                       "v_in_related": spice_number(levels.input_volts(clock_rising)),
                       "related_dir": "rise" if clock_rising else "fall",
                       "t_related_start": spice_number(t_clock - levels.crossing(clock_rising) * clock_ramp - PS)}
        points.append(render("constraint_point.sp", {
            "index": index, "r_data": spice_number(ramp), "n_wide": n_wide,
            "hint": 0, "hint_pass_fail": 0, "hint_second": 0,
            "relaxed_run": int(not still and (from_data or index == 0)),
            "n_relaxed": n_relaxed, "r_relaxed": spice_number(r_relaxed),
            "relaxed_is_end": int(n_relaxed == n_wide and spice_number(r_relaxed) == spice_number(ramp)),
            "data_source": arc.pin.lower(),
            "output": arc.output.lower(), "event": arc.event[edge], "still": 1 if still else 0,
            "output_dir": "rise" if out_rising else "fall", "delay_base": "te" if from_data else "tc",
            **trigger}))

    values.update({
        "kind": kind, "pin": arc.pin, "data_edge": edge,
        "related_pin": arc.related_pin, "clock_edge": clock_edge, "row": row if tag is None else tag,
        "supplies": bench.supplies(),
        "sources": source_lines(waves, dc),
        "output": arc.output.lower(), "load": spice_number(load * 1e-12),
        "t_clock": spice_number(t_clock), "t_early": spice_number(t_early), "t_stop": spice_number(t_stop),
        "t_step": spice_number(T_STEP), "root_steps": ROOT_STEPS,
        "direction": direction,
        "p_in": spice_number(levels.crossing(data_rising)),
        "v_start": spice_number(start), "v_before": spice_number(before), "v_after": spice_number(after),
        "r_fast": spice_number(fast),
        "v_out_threshold": spice_number(v_out_threshold), "v_out_end": spice_number(out_end),
        "v_out_rail": spice_number(out_rail), "glitch_bound": spice_number(GLITCH_SHARE * vdd),
        "pushout_ratio": spice_number(PUSHOUT_RATIO), "points": "".join(points)})
    deck = render("constraint.sp", values)
    if state_number is not None:
        deck = deck.replace("\n", f"\n* side state {state_number}: "
                            + " ".join(f"{pin}={level}" for pin, level in sorted(state.items())) + "\n", 1)
    name = f"{cell.name}.{arc.pin}.{arc.timing_type}.{edge}"
    if state_number is not None:
        name += f".state{state_number}"
    name += f".row{row}" if tag is None else f".{tag}"
    if selected:
        name += ".point" + "_".join(map(str, columns))
    return Unit(name=name, cell=cell.name, kind="constraint",
                deck=deck, options_line=values["options_line"], includes=bench.includes(),
                meta={"arc": arc.label, "table": f"{edge}_constraint", "row": row, "unseen": tag is not None,
                      "columns": columns, "related_slew": related_slew, "data_slews": list(data_slews),
                      "wide": [wide_lo, wide_hi], "t_stop": t_stop, "load": load,
                      "criterion": "glitch" if still else "pushout",
                      "delay_from": arc.pin if from_data else arc.related_pin,
                      "state": state_number, "state_levels": dict(state), "stores": plan.out_after},
                cost=TRANSIENTS_A_POINT * len(columns))


# CAPACITANCE

def capacitance_unit(bench, cell, pin, slew, state):
    """Charge drawn from one input's source over a rising and a falling ramp."""
    levels = bench.levels
    vdd = levels.vdd
    rest = vdd * state.get(pin, 0)
    rising_first = rest == 0.0
    ramp_first = levels.ramp(slew, rising_first)
    ramp_second = levels.ramp(slew, not rising_first)
    t_first = 1 * NS + ramp_first
    t_second = t_first + 2 * NS + ramp_second
    t_stop = stop_time(t_second + 1 * NS + ramp_second)

    wave = Wave(rest)
    wave.edge(t_first, vdd - rest, ramp_first, levels.crossing(rising_first))
    wave.edge(t_second, rest, ramp_second, levels.crossing(not rising_first))
    first_start = t_first - levels.crossing(rising_first) * ramp_first
    second_start = t_second - levels.crossing(not rising_first) * ramp_second

    dc = {}
    for other in cell.inputs:
        if other != pin:
            dc[other] = vdd * state.get(other, 0)
    values = bench.common(cell)
    values.update({
        "pin": pin, "supplies": bench.supplies(), "sources": source_lines({pin: wave}, dc),
        "source": pin.lower(), "t_step": spice_number(T_STEP / 5), "t_stop": spice_number(t_stop),
        "first_start": spice_number(first_start), "first_end": spice_number(first_start + ramp_first),
        "second_start": spice_number(second_start), "second_end": spice_number(second_start + ramp_second),
        "first_edge": "rise" if rising_first else "fall", "second_edge": "fall" if rising_first else "rise"})
    deck = render("capacitance.sp", values)
    return Unit(name=f"{cell.name}.{pin}.capacitance", cell=cell.name, kind="capacitance", deck=deck,
                options_line=values["options_line"], includes=bench.includes(),
                meta={"pin": pin, "slew": slew, "swing": vdd}, cost=3)
