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
GLITCH_SHARE = 0.10                   # still arcs: bound on the output's excursion
PUSHOUT_RATIO = 1.10                  # edge arcs: delay bound against the relaxed delay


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


def clock_pin(cell):
    if cell.storage != "ff":
        raise InputError(f"{cell.path}: decks for storage {cell.storage} are not written yet")
    return cell.storage_group["clocked_on"]


# DELAY

def delay_unit(bench, cell, arc, slews, loads, fastest=None):
    """One deck over the slew-by-load grid of a delay arc; the initialising cycle runs at the fastest slew."""
    levels = bench.levels
    vdd = levels.vdd
    clock = clock_pin(cell)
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
    dc = side_levels(cell, arc, {clock, arc.related_pin, cell.storage_group["next_state"]}, vdd)
    data = cell.storage_group["next_state"]
    events = []

    if arc.timing_type == "rising_edge" and arc.related_pin == clock:
        clk = Wave(0.0)
        d = Wave(0.0)
        clk.edge(T_INIT, vdd, fast, levels.crossing(True))
        clk.edge(T_INIT + 0.4 * NS, 0.0, fast, levels.crossing(False))
        d.edge(T_INIT + 0.6 * NS, vdd, fast, levels.crossing(True))
        t_first = T_INIT + max(0.9 * NS, window) + ramp
        clk.edge(t_first, vdd, ramp, levels.crossing(True))
        clk.edge(t_first + window, 0.0, fast, levels.crossing(False))
        d.edge(t_first + window + 0.3 * NS, 0.0, fast, levels.crossing(False))
        t_second = t_first + window + 0.6 * NS + ramp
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

def constraint_units(bench, cell, arc, related_slews, data_slews, load, rows=None, points=None):
    """One deck a data edge and row: a fixed related-pin transition over the data transitions."""
    units = []
    for data_rising in (True, False):
        for row, related_slew in enumerate(related_slews):
            if rows is not None and row not in rows:
                continue
            columns = list(range(len(data_slews))) if points is None else list(points)
            units.append(_constraint_unit(bench, cell, arc, related_slews, row, related_slew,
                                          [data_slews[j] for j in columns], columns,
                                          load, data_rising, points is not None))
    return units


def _constraint_unit(bench, cell, arc, related_slews, row, related_slew, data_slews, columns, load,
                     data_rising, selected):
    levels = bench.levels
    vdd = levels.vdd
    clock = clock_pin(cell)
    if arc.related_pin != clock:
        raise InputError(f"{cell.path}: arc {arc.label} is not related to the clock {clock}")
    kind, clock_edge = arc.timing_type.split("_")
    clock_rising = clock_edge == "rising"
    if not clock_rising:
        raise InputError(f"{cell.path}: {arc.timing_type} on a flip-flop clocked on {clock} rising")
    still = arc.event == "still"

    # levels of the data pin: start (captured by the initialising cycle), before and after the edge
    after = vdd if data_rising else 0.0
    before = vdd - after
    captured = after if kind == "setup" else before
    start = captured if still else vdd - captured
    out_end = captured
    out_rail = start

    fast = levels.ramp(min(related_slews), True)
    clock_ramp = levels.ramp(related_slew, True)
    data_ramps = [levels.ramp(slew, data_rising) for slew in data_slews]
    widest = max(data_ramps)
    span = 0.4 * NS + clock_ramp + widest
    wide_lo, wide_hi = -span, span

    t_early = T_INIT + 0.6 * NS
    t_clock = t_early + fast + 0.1 * NS + max(span + widest, clock_ramp)
    t_stop = stop_time(t_clock + max(clock_ramp, span + widest) + CONSTRAINT_SETTLE)

    clk = Wave(0.0)
    clk.edge(T_INIT, vdd, fast, levels.crossing(True))
    clk.edge(T_INIT + 0.4 * NS, 0.0, fast, levels.crossing(False))
    clk.edge(t_clock, vdd, clock_ramp, levels.crossing(True))
    data = Wave(start)
    dc = side_levels(cell, arc, {clock, arc.pin}, vdd)

    out_rising = out_end > out_rail or (still and out_end > vdd / 2)
    v_out_threshold = levels.output_volts(out_end > vdd / 2)

    values = bench.common(cell)
    points = []
    for index, (column, ramp) in enumerate(zip(columns, data_ramps)):
        points.append(render("constraint_point.sp", {
            "index": index, "r_data": spice_number(ramp), "data_source": arc.pin.lower(),
            "output": arc.output.lower(), "event": arc.event, "still": 1 if still else 0,
            "related_pin": arc.related_pin.lower(),
            "v_in_related": spice_number(levels.input_volts(clock_rising)),
            "related_dir": "rise" if clock_rising else "fall",
            "output_dir": "rise" if out_rising else "fall",
            "t_related_start": spice_number(t_clock - levels.crossing(True) * clock_ramp - PS)}))

    values.update({
        "kind": kind, "pin": arc.pin, "data_edge": "rise" if data_rising else "fall",
        "related_pin": arc.related_pin, "clock_edge": clock_edge, "row": row,
        "supplies": bench.supplies(),
        "sources": source_lines({clock: clk, arc.pin: data}, dc),
        "output": arc.output.lower(), "load": spice_number(load * 1e-12),
        "t_clock": spice_number(t_clock), "t_early": spice_number(t_early), "t_stop": spice_number(t_stop),
        "t_step": spice_number(T_STEP), "wide_lo": spice_number(wide_lo), "wide_hi": spice_number(wide_hi),
        "direction": 1 if kind == "setup" else -1,
        "p_in": spice_number(levels.crossing(data_rising)),
        "v_start": spice_number(start), "v_before": spice_number(before), "v_after": spice_number(after),
        "r_fast": spice_number(fast),
        "v_out_threshold": spice_number(v_out_threshold), "v_out_end": spice_number(out_end),
        "v_out_rail": spice_number(out_rail), "glitch_bound": spice_number(GLITCH_SHARE * vdd),
        "pushout_ratio": spice_number(PUSHOUT_RATIO), "points": "".join(points)})
    deck = render("constraint.sp", values)
    edge = "rise" if data_rising else "fall"
    steps = math.ceil(math.log2((wide_hi - wide_lo) / PS)) + 2
    name = f"{cell.name}.{arc.pin}.{arc.timing_type}.{edge}.row{row}"
    if selected:
        name += ".point" + "_".join(map(str, columns))
    return Unit(name=name, cell=cell.name, kind="constraint",
                deck=deck, options_line=values["options_line"], includes=bench.includes(),
                meta={"arc": arc.label, "table": f"{edge}_constraint", "row": row,
                      "columns": columns, "related_slew": related_slew, "data_slews": list(data_slews),
                      "wide": [wide_lo, wide_hi], "t_stop": t_stop, "load": load,
                      "criterion": "glitch" if still else "pushout"},
                cost=2 * steps + 14 * (len(columns) - 1))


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
