import dataclasses
import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import InputError
from .interpolate import interval

TEMPLATES = Path(__file__).resolve().parents[2] / "templates"
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")

NS = 1e-9
PS = 1e-12
T_STEP = 10 * PS                      # largest transient step
# Largest step of a still arc's constraint deck. The glitch that its second criterion bounds is sampled
# at the step's time points: dlclkp_1 GATE setup fall at (1.243, 0.01 ns) on the plain netlist gives
# 51.67 ps at 10 ps, 53.72 at 4 ps, 53.82 at 3 ps, 53.93 at 2.5 ps, 53.96 at 2 ps, 54.07 at 1 ps and
# 54.09 ps at 0.5 ps. At 2 ps ngspice 45 aborts with timestep too small at one point of extracted
# edfxtp_1 DE hold rise whether or not both edges move 1 ps later. At 2.5 ps the stop time, half a step
# past a whole number of steps, needs seven digits past 10 ns, and the deck passes it to tran with six.
STILL_STEP = 3 * PS
T_INIT = 0.3 * NS                     # initialising clock edge
# High time of the initialising clock pulse, by model section. At ss the extracted edfxtp_1 captures
# nothing with 0.5 ns high and does with 0.6 ns, and the kit's own minimum pulse widths at
# ss_100C_1v60 reach 0.85 ns (edfxtp_1 CLK high), so the slow and skewed sections take 1 ns. ff keeps tt's
# 0.4 ns, which no ff run has tried yet.
INIT_HIGH = {"tt": 0.4 * NS, "ff": 0.4 * NS}
INIT_HIGH_OTHER = 1 * NS
WINDOW_LONG = 4 * NS                  # settling window of a relaxed run and of a rerun
DECIDED_SHARE = 0.10                  # an output this near a rail at the window's end is decided
# Pass-fail window over the relaxed delay, by model section: 1.5 times the longest settling past the
# ramps over the relaxed delay, 7.27 (dlclkp_1 GATE hold rise at tt-nominal), in runs
# 20261220T224346Z-07c50c525b41 of dfrtp_1 and dlclkp_1 at both tt configs with the 4 ns window.
SETTLE_MULTIPLE = {"tt": 11}
MIN_POINTS_A_UNIT = 32                # model loading under 10 % of a unit's CPU
START_WIDE, START_ROW, START_TABLE, START_COLUMN = 0, 1, 2, 3
WINDOW_BASE = 1 * NS                  # delay decks: settling window at no load
WINDOW_PER_PF = 40 * NS               # and its growth with load
# Largest step of a delay transient run again after an abort. ngspice 45 aborted extracted dlclkp_1 CLK to
# GCLK at 0.3481 ns and 3.37 fF with a step of 1.25e-23 s at the falling CLK ramp's middle breakpoint, and
# ran the same transient through at 9 ps, and with the ramp 1 ps later at 10 ps.
RETRY_STEP = 9 * PS
DATA_LEAD = 1 * NS                    # clock-to-Q decks: data edge to clock edge
GLITCH_SHARE = 0.10                   # still arcs: bound on the output's excursion
PUSHOUT_RATIO = 1.10                  # edge arcs: delay bound against the relaxed delay
# Relaxed end: data this far outside both ramps, by model section. The wide bracket must hold every setup
# and hold, and at ss the extracted edfxtp_1 still captured nothing at the tight end of DE hold rise with
# 0.4 ns (DE 434 ps ahead of the clock), where the kit's own DE setup fall is 0.48 ns at ss_100C_1v60. ff keeps
# tt's 0.4 ns, which no ff run has tried yet.
RELAXED_GAP = {"tt": 0.4 * NS, "ff": 0.4 * NS}
RELAXED_GAP_OTHER = 1 * NS
READY_GAP = 1 * NS                    # last initialising edge to the earliest measured ramp
LATTICE = 1 * PS                      # pass-fail lattice
ROOT_STEPS = 24                       # bound of the second criterion's root search
TRANSIENTS_A_POINT = 8                # expected, for ordering units
PREDICTION = re.compile(r"^let (start|ppf|psc) = .*\n", re.M)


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


def init_high(section):
    return INIT_HIGH.get(section, INIT_HIGH_OTHER)


def relaxed_gap(section):
    return RELAXED_GAP.get(section, RELAXED_GAP_OTHER)


def largest_step(still):
    """Largest transient step of a constraint deck: the still arcs' glitch needs the finer one."""
    return min(T_STEP, STILL_STEP) if still else T_STEP


def lattice_count(t):
    """Whole lattice steps that cover a time, so a bracket end lies on the lattice."""
    return math.ceil(t / LATTICE - 1e-6)


def stop_time(t):
    # ngspice 45 can end a step about 1e-22 s short of a stop time and abort there with a step of 0;
    # half a step past a whole number of steps made that rarer, and parse drops the abort that remains
    return (math.ceil(t / T_STEP - 1e-9) + 0.5) * T_STEP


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

def delay_unit(bench, cell, arc, slews, loads, fastest=None, points=None):
    """One deck over the slew-by-load grid of a delay arc; the initialising cycle runs at the fastest slew.

    With points, a list of (slew, load) off the grid, the deck runs those alone as the arc's unseen points,
    its initialising cycle still at the grid's fastest slew."""
    levels = bench.levels
    vdd = levels.vdd
    clock = cell.clock
    fast = levels.ramp(min(slews) if fastest is None else fastest, True)
    output = arc.pin

    pairs = [(slew, load) for slew in slews for load in loads] if points is None else list(points)
    if not pairs:
        raise InputError(f"{cell.path}: arc {arc.label} has no delay point to run")
    blocks = []
    events_all = None
    for index, (slew, load) in enumerate(pairs):
        window = WINDOW_BASE + 2 * levels.ramp(slew, True) + WINDOW_PER_PF * load
        waves, dc, events, t_stop = _delay_stimulus(cell, arc, clock, slew, window, fast, levels,
                                                    init_high(bench.config.section))
        events_all = events
        measures, report = _delay_measures(arc, output, events, levels)
        alters = "\n".join(f"alter @V{pin}[pwl] = [ {wave.pwl()} ]" for pin, wave in waves.items())
        blocks.append(render("delay_point.sp", {
            "index": index, "related_pin": arc.related_pin, "slew": spice_number(slew),
            "load": spice_number(load), "alters": alters,
            "load_farad": spice_number(load * 1e-12), "t_step": spice_number(T_STEP),
            "retry_step": spice_number(RETRY_STEP), "t_stop": spice_number(t_stop), "measures": measures,
            "report": report}))

    values = bench.common(cell)
    values.update({"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                   "supplies": bench.supplies(), "sources": source_lines(waves, dc),
                   "output": output.lower(), "points": "".join(blocks)})
    deck = render("delay.sp", values)
    tables = sorted({event["table"] for event in events_all} | {event["slew_table"] for event in events_all})
    meta = {"arc": arc.label, "slews": list(slews), "loads": list(loads), "tables": tables, "vdd": vdd,
            "events": [{k: v for k, v in e.items() if k in ("table", "slew_table", "rising")} for e in events_all]}
    name = f"{cell.name}.{arc.pin}.{arc.timing_type}.delay"
    if points is not None:
        name += ".unseen"
        meta.update({"unseen": True, "points": [list(pair) for pair in pairs]})
    return Unit(name=name, cell=cell.name, kind="delay", deck=deck, options_line=values["options_line"],
                includes=bench.includes(), meta=meta, cost=len(pairs) + 20)


def _delay_stimulus(cell, arc, clock, slew, window, fast, levels, high=INIT_HIGH["tt"]):
    vdd = levels.vdd
    ramp = levels.ramp(slew, True)
    events = []

    if arc.timing_type == "rising_edge" and arc.related_pin == clock:
        data = data_pin(cell, arc)
        dc = side_levels(cell, arc, {clock, arc.related_pin, data}, vdd)
        clk = Wave(0.0)
        d = Wave(0.0)
        clk.edge(T_INIT, vdd, fast, levels.crossing(True))
        clk.edge(T_INIT + high, 0.0, fast, levels.crossing(False))
        # data settles DATA_LEAD before each measured edge, far outside any setup window
        d.edge(T_INIT + high + 0.2 * NS, vdd, fast, levels.crossing(True))
        t_first = T_INIT + high + 0.2 * NS + max(DATA_LEAD, window - 0.3 * NS) + ramp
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
        clk.edge(T_INIT + high, 0.0, fast, levels.crossing(False))
        t_first = T_INIT + max(high + 0.4 * NS, window) + ramp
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

@dataclass(frozen=True)
class Plan:
    """Logic levels around the measured edge of one constraint deck."""

    initial: dict                 # inputs during the initialising cycle, the clock excepted
    side: dict                    # side inputs at the measured edge
    before: int                   # data before and after its edge
    after: int
    out_before: int               # output just before and after the measured edge
    out_after: int
    after_data: tuple = ()        # side pins that take their level after the data pin's first move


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
    after_data = ()
    if cell.storage == "ff":
        initial = _initialising_levels(cell, levels_before, stored)
        after_data = _side_order(cell, initial, levels_before, arc.pin, stored)
    return Plan(initial=initial, side=side, before=before, after=after, out_before=out_before,
                out_after=out_after, after_data=after_data)


def _side_order(cell, initial, final, data, stored):
    """Side pins that must move after the data pin, so that no level set between the initialising edge and
    the measurement's own levels writes into the open master a level other than the stored one.

    Side pins move together 0.1 ns after the clock falls, the data pin 0.1 ns later, and the pins returned
    here 0.1 ns after that. Every level set on the way but the last must store the stored level, and pins
    that move together must do so whichever crosses its threshold first. The fewest pins after the data pin
    win, and among those the first in the cell's pin order.
    """
    moving = [pin for pin in cell.inputs if pin != data and pin in final and initial[pin] != final[pin]]
    data_moves = initial[data] != final[data]

    def holds(groups):
        levels = dict(initial)
        for number, group in enumerate(groups):
            for size in range(1, len(group) + 1):
                for subset in itertools.combinations(group, size):
                    trial = {**levels, **{pin: final[pin] for pin in subset}}
                    if trial == final:
                        continue
                    if cell.next_state(trial, stored) != stored:
                        return False
            levels.update({pin: final[pin] for pin in group})
        return True

    for count in range(len(moving) + 1):
        for later in itertools.combinations(moving, count):
            earlier = [pin for pin in moving if pin not in later]
            groups = [earlier, [data] if data_moves else [], list(later)]
            if holds([group for group in groups if group]):
                return later
    raise InputError(f"{cell.path}: no order of the side pins {', '.join(moving)} and {data} keeps the stored "
                     f"level {stored} in the open master")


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



@dataclass(frozen=True)
class ConstraintPoint:
    """One grid or unseen point of a constraint table, with what decides its result."""

    name: str
    related_slew: float
    data_slew: float
    row: object                   # grid row and column, None for an unseen point
    column: object
    group: tuple                  # points that share one relaxed run
    values: dict                  # template values that decide the result
    wide: tuple                   # wide bracket in seconds
    relaxed_is_end: bool          # the relaxed run is this point's own upper end
    key_text: str


@dataclass(frozen=True)
class ConstraintTable:
    """A constraint table of one side state with its unseen points; units are cut from it."""

    name: str
    cell: str
    head: dict
    points: tuple
    index_1: tuple
    index_2: tuple
    options_line: str
    includes: tuple
    meta: dict

    def grid(self):
        return {(point.row, point.column): point for point in self.points if point.row is not None}


def window_multiple(config):
    """Pass-fail settling window over the relaxed delay for the config's corner, 0 for the long window."""
    multiple = SETTLE_MULTIPLE.get(config.section, 0)
    if isinstance(multiple, bool) or not isinstance(multiple, (int, float)) or not math.isfinite(multiple):
        raise InputError(f"settling multiple {multiple!r} at {config.section} is not a finite number")
    if multiple != 0 and multiple < PUSHOUT_RATIO:
        raise InputError(f"settling multiple {multiple} at {config.section} lies below the pushout ratio")
    return multiple


def constraint_table(bench, cell, arc, index_1, index_2, load, data_rising, state_number, state, unseen=()):
    """Grid points of one table and its unseen points (x1, x2), each timed from its own transitions."""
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
    # the latch's delays start at D, because Q follows D while GATE is high
    from_data = cell.storage == "latch"
    if from_data and kind == "hold" and not still:
        raise InputError(f"{cell.path}: {arc.label} on a latch needs a still event")

    start = vdd * plan.initial[arc.pin]
    out_end = vdd * plan.out_after
    out_rail = vdd * plan.out_before
    fast = levels.ramp(min(index_1), True)
    high = init_high(bench.config.section)
    t_early = T_INIT + high + 0.2 * NS
    # the levels that the initialising cycle leaves, the level that a hold captures among them, stand 1 ns
    # ahead of both measured ramps, because 0.4 ns moved the extracted dfrtp_1's hold by 3.7 ps
    t_ready = t_early + fast + READY_GAP

    # initialising cycle, then the measured clock edge that each step moves
    clk = Wave(0.0)
    clk.edge(T_INIT, vdd, fast, levels.crossing(True))
    if clock_rising:
        clk.edge(T_INIT + high, 0.0, fast, levels.crossing(False))
        clk.edge(t_ready + fast, vdd, fast, levels.crossing(True))
    else:
        clk.edge(t_ready + fast, 0.0, fast, levels.crossing(False))
    last = len(clk.points) - 1
    clock_vector = [f"let pwl_clock = vector({2 * len(clk.points)})"]
    for number, (t, v) in enumerate(clk.points):
        clock_vector.append(f"let pwl_clock[{2 * number}] = {spice_number(t)}")
        clock_vector.append(f"let pwl_clock[{2 * number + 1}] = {spice_number(v)}")
    data = Wave(start)
    waves = {clock: clk, arc.pin: data}
    dc = {}
    for pin, level in plan.side.items():
        if plan.initial[pin] == level:
            dc[pin] = vdd * level
        else:
            t_move = t_early + 0.1 * NS if pin in plan.after_data else T_INIT + high + 0.1 * NS
            waves[pin] = Wave(vdd * plan.initial[pin]).edge(t_move, vdd * level, fast, levels.crossing(level == 1))

    out_rising = out_end > out_rail or (still and out_end > vdd / 2)
    v_out_threshold = levels.output_volts(out_end > vdd / 2)
    head = bench.common(cell)
    head.update({
        "kind": kind, "pin": arc.pin, "data_edge": edge, "related_pin": arc.related_pin,
        "clock_edge": clock_edge, "supplies": bench.supplies(), "sources": source_lines(waves, dc),
        "output": arc.output.lower(), "load": spice_number(load * 1e-12),
        "t_early": spice_number(t_early), "t_ready": spice_number(t_ready),
        "t_step": spice_number(largest_step(still)), "root_steps": ROOT_STEPS,
        "direction": 1 if kind == "setup" else -1,
        "p_in": spice_number(levels.crossing(data_rising)), "p_clock": spice_number(levels.crossing(clock_rising)),
        "v_start": spice_number(start), "v_before": spice_number(vdd * plan.before),
        "v_after": spice_number(vdd * plan.after), "r_fast": spice_number(fast),
        "v_out_threshold": spice_number(v_out_threshold), "v_out_end": spice_number(out_end),
        "v_out_rail": spice_number(out_rail), "glitch_bound": spice_number(GLITCH_SHARE * vdd),
        "pushout_ratio": spice_number(PUSHOUT_RATIO),
        "window_multiple": spice_number(window_multiple(bench.config)),
        "window_long": spice_number(WINDOW_LONG), "decided_band": spice_number(DECIDED_SHARE * vdd),
        "clock_vector": "\n".join(clock_vector)})
    name = f"{cell.name}.{arc.pin}.{arc.timing_type}.{edge}"
    if state_number is not None:
        name += f".state{state_number}"
        head["sources"] = (f"* side state {state_number}: "
                           + " ".join(f"{pin}={level}" for pin, level in sorted(state.items())) + "\n"
                           + head["sources"])
    canonical_head = render("constraint.sp", {**head, "part": "one point", "points_in_unit": 2,
                                              "groups_in_unit": 2, "points": ""})

    # the relaxed delay from the clock is measured once a clock transition, at the table's fastest data edge;
    # the latch's D to Q at each point's own edge; a still arc's at the tight end, where the output switches
    fastest = levels.ramp(min(index_2), data_rising)
    gap = relaxed_gap(bench.config.section)
    common = {
        "data_source": arc.pin.lower(), "clock_source": clock.lower(), "output": arc.output.lower(),
        "event": arc.event[edge], "still": int(still), "delay_base": "te" if from_data and not still else "tc",
        "relaxed_sign": -1 if still else 1,
        "relaxed_output_dir": ("rise" if out_rail < vdd / 2 else "fall") if still else ("rise" if out_rising else "fall"),
        "clock_at": 2 * (last - 2), "clock_cross": 2 * (last - 1), "clock_end": 2 * last}
    if from_data:
        common.update({"trigger_pin": arc.pin.lower(), "v_trigger": spice_number(levels.input_volts(data_rising)),
                       "trigger_dir": edge, "trigger_start": "te - pin * ramp"})
    else:
        common.update({"trigger_pin": clock.lower(), "v_trigger": spice_number(levels.input_volts(clock_rising)),
                       "trigger_dir": "rise" if clock_rising else "fall", "trigger_start": "tc - pclk * rc"})

    located = [(x1, x2, i, j) for i, x1 in enumerate(index_1) for j, x2 in enumerate(index_2)]
    located += [(x1, x2, None, None) for x1, x2 in unseen]
    points = []
    for x1, x2, row, column in located:
        clock_ramp = levels.ramp(x1, clock_rising)
        ramp = levels.ramp(x2, data_rising)
        n_wide = lattice_count(gap + clock_ramp + ramp)
        if from_data and not still:
            n_relaxed, r_relaxed, group = n_wide, ramp, (x1, x2)
        else:
            n_relaxed, r_relaxed, group = lattice_count(gap + clock_ramp + fastest), fastest, (x1,)
        values = {**common, "r_data": spice_number(ramp), "r_clock": spice_number(clock_ramp), "n_wide": n_wide,
                  "n_relaxed": n_relaxed, "r_relaxed": spice_number(r_relaxed)}
        at_end = not still and n_relaxed == n_wide and spice_number(r_relaxed) == spice_number(ramp)
        key_block = render("constraint_point.sp", {**values, **_POINT_PLACEHOLDERS})
        label = f"r{row}c{column}" if row is not None else f"at{x1:g}x{x2:g}"
        points.append(ConstraintPoint(name=f"{name}.{label}", related_slew=x1, data_slew=x2, row=row,
                                      column=column, group=group, values=values,
                                      wide=(-n_wide * LATTICE, n_wide * LATTICE), relaxed_is_end=at_end,
                                      key_text=canonical_head + key_block))
    meta = {"arc": arc.label, "table": f"{edge}_constraint", "load": load,
            "criterion": "glitch" if still else "pushout",
            "delay_from": arc.pin if from_data and not still else arc.related_pin,
            "state": state_number, "state_levels": dict(state), "stores": plan.out_after, "t_ready": t_ready}
    return ConstraintTable(name=name, cell=cell.name, head=head, points=tuple(points), index_1=tuple(index_1),
                           index_2=tuple(index_2), options_line=head["options_line"], includes=bench.includes(),
                           meta=meta)


# a point's key text holds these in place of what only decides where and how cheaply its search runs
_POINT_PLACEHOLDERS = {"index": "N", "relaxed_run": "R", "group": "G", "relaxed_is_end": "E",
                       "start": "S", "predict_pass_fail": "P", "predict_second": "Q"}


def table_unit(table, points, part, predictions=None):
    """One deck over some points of a table, in the order given; predictions, by point name, are
    (start, pass-fail expression, second expression)."""
    predictions = predictions or {}
    groups = {}
    blocks = []
    for index, point in enumerate(points):
        first = point.group not in groups
        groups.setdefault(point.group, len(groups))
        start, pass_fail, second = predictions.get(point.name, (START_WIDE, "0", "0"))
        blocks.append(render("constraint_point.sp", {
            **point.values, "index": index, "relaxed_run": int(first), "group": groups[point.group],
            "relaxed_is_end": int(first and point.relaxed_is_end), "start": start,
            "predict_pass_fail": pass_fail, "predict_second": second}))
    # a vector of one entry is a scalar to nutmeg and cannot be indexed
    deck = render("constraint.sp", {**table.head, "part": part, "points_in_unit": max(2, len(points)),
                                    "groups_in_unit": max(2, len(groups)), "points": "".join(blocks)})
    rows = sorted({point.row for point in points if point.row is not None})
    return Unit(name=f"{table.name}.{part}", cell=table.cell, kind="constraint", deck=deck,
                options_line=table.options_line, includes=table.includes,
                meta={**table.meta, "points": tuple(points), "table_name": table.name,
                      "row": rows[0] if len(rows) == 1 else None,
                      "unseen": all(point.row is None for point in points),
                      "columns": [point.column for point in points],
                      "related_slew": points[0].related_slew,
                      "data_slews": [point.data_slew for point in points],
                      "wide": [list(point.wide) for point in points]},
                cost=TRANSIENTS_A_POINT * len(points))


# PREDICTIONS

def _line(x, x1, x2):
    """Weights on the values at x1 and x2 of the line through them, at x."""
    share = (x - x1) / (x2 - x1)
    return 1 - share, share


def predictions(table, order, known, prior=None):
    """Where each point's search starts: (start, pass-fail expression, second expression) by point name.

    known holds cached results (seconds) by point name; a point earlier in order gives its result in the
    deck; prior reads an earlier run's table at (x1, x2)."""
    grid = table.grid()
    at = {point.name: index for index, point in enumerate(order)}
    found = {}
    for index, point in enumerate(order):
        def source(other):
            if other is None:
                return None
            if other.name in known:
                return known[other.name]
            if at.get(other.name, index) < index:
                return ("res_pf[%d]" % at[other.name], "res_sc[%d]" % at[other.name])
            return None

        found[point.name] = _predict(table, grid, point, source, prior)
    return found


def _predict(table, grid, point, source, prior):
    index_1, index_2 = table.index_1, table.index_2
    if point.row is not None:
        r, c = point.row, point.column

        def near(dr, dc):
            return source(grid.get((r + dr, c + dc)))

        choices = []
        if near(-1, 0) and near(1, 0):
            choices.append((START_TABLE, [(near(-1, 0), _line(index_1[r], index_1[r - 1], index_1[r + 1])[0]),
                                          (near(1, 0), _line(index_1[r], index_1[r - 1], index_1[r + 1])[1])]))
        if near(0, -1) and near(0, 1):
            choices.append((START_TABLE, [(near(0, -1), _line(index_2[c], index_2[c - 1], index_2[c + 1])[0]),
                                          (near(0, 1), _line(index_2[c], index_2[c - 1], index_2[c + 1])[1])]))
        if near(0, -1) and near(-1, 0) and near(-1, -1):
            choices.append((START_ROW, [(near(0, -1), 1.0), (near(-1, 0), 1.0), (near(-1, -1), -1.0)]))
        if near(0, -1) and near(0, -2):
            w1, w2 = _line(index_2[c], index_2[c - 1], index_2[c - 2])
            choices.append((START_ROW, [(near(0, -1), w1), (near(0, -2), w2)]))
        if near(-1, 0) and near(-2, 0):
            w1, w2 = _line(index_1[r], index_1[r - 1], index_1[r - 2])
            choices.append((START_COLUMN, [(near(-1, 0), w1), (near(-2, 0), w2)]))
        if near(0, -1):
            choices.append((START_ROW, [(near(0, -1), 1.0)]))
        if near(-1, 0):
            choices.append((START_COLUMN, [(near(-1, 0), 1.0)]))
        if choices:
            return _expressions(*choices[0])
    else:
        # an unseen point reads the table around it as OpenSTA does, from the corners at hand
        i, f1 = interval(list(index_1), point.related_slew)
        j, f2 = interval(list(index_2), point.data_slew)
        corners = []
        for di, w1 in ((0, 1 - f1), (1, f1)):
            for dj, w2 in ((0, 1 - f2), (1, f2)):
                if w1 * w2 != 0:
                    corners.append((grid.get((i + di, j + dj)), w1 * w2))
        have = [(source(corner), weight) for corner, weight in corners if source(corner)]
        if len(have) == len(corners):
            return _expressions(START_TABLE, have)
        if prior is None or prior(point.related_slew, point.data_slew) is None:
            # inside the grid every weight is positive, so the corners at hand can stand for the rest
            if have and all(weight > 0 for _, weight in have):
                total = sum(weight for _, weight in have)
                return _expressions(START_TABLE, [(value, weight / total) for value, weight in have])
    if prior is not None:
        found = prior(point.related_slew, point.data_slew)
        if found is not None:
            return _expressions(START_TABLE, [(found, 1.0)])
    return START_WIDE, "0", "0"


def _expressions(start, terms):
    def term(value, weight):
        text = value if isinstance(value, str) else f"{value:.9e}"
        return f"({weight:.12g}) * ({text})"
    pass_fail = " + ".join(term(values[0], weight) for values, weight in terms)
    second = " + ".join(term(values[1], weight) for values, weight in terms)
    return start, pass_fail, second


def row_blocks(table, points, parts):
    """Points cut into at most parts units of whole rows, each unseen point with the row at or below it."""
    index_1 = list(table.index_1)

    def row_of(point):
        return point.row if point.row is not None else interval(index_1, point.related_slew)[0]

    rows = sorted({row_of(point) for point in points})
    parts = max(1, min(parts, len(rows)))
    counts = {row: sum(row_of(point) == row for point in points) for row in rows}
    total = sum(counts.values())
    blocks, current, taken = [], [], 0
    for row in rows:
        current.append(row)
        taken += counts[row]
        if len(blocks) < parts - 1 and taken >= total * (len(blocks) + 1) / parts:
            blocks.append(current)
            current = []
    if current:
        blocks.append(current)
    result = []
    for block in blocks:
        grid = sorted((point for point in points if point.row in block), key=lambda point: (point.row, point.column))
        off = sorted((point for point in points if point.row is None and row_of(point) in block),
                     key=lambda point: (point.related_slew, point.data_slew))
        result.append((block, grid + off))
    return result


def parts_for(tables_points, jobs, least=MIN_POINTS_A_UNIT):
    """Units a table is cut into, so that a run keeps its cores busy and each unit holds enough points
    for the model loading to stay a small share of its CPU."""
    total = sum(len(points) for points in tables_points.values())
    parts = {}
    for name, points in tables_points.items():
        wanted = round(jobs * len(points) / total) if total else 1
        parts[name] = max(1, min(wanted, len(points) // least))
    return parts


# ROW DECKS

def constraint_units(bench, cell, arc, related_slews, data_slews, load, rows=None, points=None,
                     data_edges=(True, False)):
    """One deck a data edge, side state and row, each point starting from the row before it."""
    units = []
    for data_rising in data_edges:
        for number, state in enumerate(arc.states):
            tag = number if len(arc.states) > 1 else None
            table = constraint_table(bench, cell, arc, related_slews, data_slews, load, data_rising, tag, state)
            grid = table.grid()
            for row in range(len(related_slews)):
                if rows is not None and row not in rows:
                    continue
                columns = list(range(len(data_slews))) if points is None else list(points)
                chosen = [grid[(row, column)] for column in columns]
                part = f"row{row}" + ("" if points is None else ".point" + "_".join(map(str, columns)))
                units.append(table_unit(table, chosen, part, predictions(table, chosen, {})))
    return units


def unseen_units(bench, cell, arc, related_slews, load, data_rising, points, data_index=None):
    """Direct runs at points off a table's grid, one deck a side state and related-pin transition.

    data_index is the table's own data axis, whose fastest edge the relaxed run takes, as the grid decks do."""
    index_2 = list(data_index) if data_index else sorted({x2 for _, x2 in points})
    units = []
    for number, state in enumerate(arc.states):
        tag = number if len(arc.states) > 1 else None
        table = constraint_table(bench, cell, arc, related_slews, index_2, load, data_rising, tag, state,
                                 unseen=points)
        off = [point for point in table.points if point.row is None]
        for count, related_slew in enumerate(sorted({point.related_slew for point in off})):
            chosen = sorted((point for point in off if point.related_slew == related_slew),
                            key=lambda point: point.data_slew)
            units.append(table_unit(table, chosen, f"unseen{count}", predictions(table, chosen, {})))
    return units


def with_hints(unit, hints):
    """The unit with predicted results (seconds) for some of its points, {index: (pass_fail, second)}, where
    None starts that point from the wide bracket. A prediction only decides where a search starts."""
    deck = unit.deck
    for index, hint in sorted(hints.items()):
        head = f"\n* POINT {index}\n"
        if head not in deck:
            raise ValueError(f"{unit.name}: no point {index} to predict")
        at = deck.index(head)
        block_end = deck.find("\n* POINT ", at + len(head))
        block_end = len(deck) if block_end < 0 else block_end
        block = PREDICTION.sub("", deck[at:block_end])
        if hint is None:
            lines = f"let start = {START_WIDE}\nlet ppf = 0\nlet psc = 0\n"
        else:
            lines = f"let start = {START_TABLE}\nlet ppf = {hint[0]:.9e}\nlet psc = {hint[1]:.9e}\n"
        block = block.replace("* PREDICTION\n", "* PREDICTION\n" + lines, 1)
        deck = deck[:at] + block + deck[block_end:]
    return dataclasses.replace(unit, deck=deck)


def without_hints(deck):
    return PREDICTION.sub("", deck)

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
