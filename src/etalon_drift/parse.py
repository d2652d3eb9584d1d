import math
import re

from .errors import UnitError

FAILURE = re.compile(r"error|abort|failed|timestep too small|singular|no convergence", re.IGNORECASE)
FIELD = re.compile(r"(\w+)=(\S*)")
STOP_ABORT = re.compile(r"doAnalyses: TRAN:\s+Timestep too small; time = (\S+), timestep = (\S+):")
STOP_STEP = 1e-20           # s, the largest step of an abort at the stop time
MID_ABORT = re.compile(r"doAnalyses: TRAN:\s+Timestep too small; time = (\S+), timestep = ")
RESOLUTION = 1e-12
SETTLED_SHARE = 0.10
STARTS = {0: "wide", 1: "row", 2: "table", 3: "column"}  # how a point's search found its first bracket


def number(unit, line, key, text, error=UnitError):
    try:
        value = float(text)
    except ValueError:
        raise error(f"{unit}: {key}={text!r} is not a number in: {line.strip()}") from None
    if not math.isfinite(value):
        raise error(f"{unit}: {key} is not finite in: {line.strip()}")
    return value


def _fields(unit, line, keys):
    found = {}
    for key, text in FIELD.findall(line):
        if key in found:
            raise UnitError(f"{unit}: {key} appears twice in: {line.strip()}")
        found[key] = text
    missing = [key for key in keys if key not in found or found[key] == ""]
    if missing:
        raise UnitError(f"{unit}: {', '.join(missing)} missing in: {line.strip()}")
    return found


def check_log(unit, text):
    """Fail on any line that reports an ngspice error, abort or failed measurement."""
    for line in without_stop_aborts(text).splitlines():
        if FAILURE.search(line):
            raise UnitError(f"{unit}: ngspice reported: {line.strip()}")


def without_stop_aborts(text):
    """The log less every abort that ngspice 45 makes at a transient's own stop time.

    Its last natural step can land about 1e-22 s short of the stop time, and it then takes a step of 0
    (1.25e-23 s at the 14.255 ns and 52.345 ns stop times of the ss decks) and aborts. Such an abort is
    dropped only when it reports a step of at most STOP_STEP at a time equal to the stop time of the
    next reported step, is followed by ngspice's "aborted" line, and that step's last time point
    reaches its stop time. Every other abort stays and fails the unit."""
    lines = text.splitlines()
    dropped = _stop_aborts(lines)
    return "\n".join(line for index, line in enumerate(lines) if index not in dropped)


def _stop_aborts(lines):
    """Line numbers of the stop-time aborts and their "aborted" lines."""
    dropped = set()
    for at_line, line in enumerate(lines):
        found = STOP_ABORT.search(line)
        if not found:
            continue
        later = [(index, text) for index, text in enumerate(lines[at_line + 1:], at_line + 1) if text.strip()]
        if not later or later[0][1].strip() != "tran simulation(s) aborted":
            continue
        step = next((text for _, text in later[1:] if " tstop=" in text and " tlast=" in text), None)
        if step is None:
            continue
        fields = dict(FIELD.findall(step))
        try:
            at, tstop, tlast = float(found.group(1)), float(fields["tstop"]), float(fields["tlast"])
            step_size = float(found.group(2))
        except (KeyError, ValueError):
            continue
        if step_size <= STOP_STEP and abs(at - tstop) <= 1e-5 * tstop and tlast >= tstop * (1 - 1e-6):
            dropped.update((at_line, later[0][0]))
    return dropped


BATCH_END = ["Error: incomplete or empty netlist",
             'or no ".plot", ".print", or ".fourier" lines in batch mode;',
             "no simulations run!"]


def without_batch_end(text):
    """The log less ngspice's batch-mode complaint when the deck's last transient aborted at its own stop
    time, else None.

    ngspice 45 ends such a deck with the three lines of BATCH_END and exits 1 (seen at ss_100C_1v60),
    although the transient reached its stop time. The complaint is taken off only when it closes the
    log and the log's last abort is one that without_stop_aborts drops."""
    lines = text.rstrip().splitlines()
    if [line.strip() for line in lines[-len(BATCH_END):]] != BATCH_END:
        return None
    lines = lines[:-len(BATCH_END)]
    aborts = [number for number, line in enumerate(lines) if MID_ABORT.search(line)]
    if not aborts or aborts[-1] not in _stop_aborts(lines):
        return None
    return "\n".join(lines) + "\n"


def without_retried_aborts(text):
    """The log less every mid-transient abort that the deck ran again: an abort, then ngspice's "aborted"
    line, then the deck's retry line. The retry line stays, and an abort that is not retried stays and
    fails the unit."""
    lines = text.splitlines()
    dropped = set()
    for at_line, line in enumerate(lines):
        if not MID_ABORT.search(line):
            continue
        later = [index for index in range(at_line + 1, len(lines)) if lines[index].strip()][:2]
        if len(later) == 2 and lines[later[0]].strip() == "tran simulation(s) aborted" \
                and lines[later[1]].startswith("retry "):
            dropped.update((at_line, later[0]))
    return "\n".join(line for index, line in enumerate(lines) if index not in dropped)


def _index(unit, line, fields):
    value = number(unit, line, "index", fields["index"])
    if value != int(value) or value < 0:
        raise UnitError(f"{unit}: index {fields['index']!r} is not a point number in: {line.strip()}")
    return int(value)


def _flag(unit, line, key, text):
    value = number(unit, line, key, text)
    if value not in (0, 1):
        raise UnitError(f"{unit}: {key}={text!r} is neither 0 nor 1 in: {line.strip()}")
    return int(value)


def _check_points(unit, results, points):
    missing = [index for index in range(points) if index not in results]
    if missing:
        raise UnitError(f"{unit}: no result for point {', '.join(map(str, missing))}")
    extra = sorted(set(results) - set(range(points)))
    if extra:
        raise UnitError(f"{unit}: unexpected point {extra[0]}")


def _check_step_end(unit, line, fields):
    tlast = number(unit, line, "tlast", fields["tlast"])
    tstop = number(unit, line, "tstop", fields["tstop"])
    if tlast < tstop * (1 - 1e-6):
        raise UnitError(f"{unit}: a step stopped at {tlast:.6g} s short of {tstop:.6g} s")


def parse_points(unit, text, points, wides, edge=True):
    """Points of a constraint deck in order, up to the first step that fails, and that failure.

    Each point holds its pass-fail and second-criterion results, relaxed delay and window scale in seconds,
    how its search started, the longest settling over the scale in its final bracket, its transients and
    its reruns with the long window. A failure is None when every point came through."""
    results = []
    steps = 0
    counts = {}
    reruns = {}
    retries = {}
    simulated = {}      # seconds of transient time a point, and of its settling windows
    windows = {}
    retried = False     # the transient under way has been run again
    lines = without_retried_aborts(without_stop_aborts(text)).splitlines()
    try:
        for line in lines:
            if FAILURE.search(line):
                raise UnitError(f"{unit}: ngspice reported: {line.strip()}")
            if line.startswith("retry "):
                fields = _fields(unit, line, ["point", "phase", "t", "tlast", "tstop"])
                point = _index(unit, line, {"index": fields["point"]})
                if point != len(results):
                    raise UnitError(f"{unit}: a retry of point {point} while point {len(results)} is open")
                if number(unit, line, "tlast", fields["tlast"]) >= number(unit, line, "tstop", fields["tstop"]):
                    raise UnitError(f"{unit}: a retry of a transient that reached its stop time: {line.strip()}")
                if retried:
                    raise UnitError(f"{unit}: a second retry of one transient of point {point}")
                retried = True
                retries[point] = retries.get(point, 0) + 1
                continue
            if line.startswith("step "):
                fields = _fields(unit, line, ["point", "phase", "t", "tlast", "tstop", "window", "defined",
                                              "undecided", "pass", "q", "qend", "settle"])
                _check_step_end(unit, line, fields)
                retried = False
                for key in ("phase", "t", "q", "qend", "settle", "window"):
                    number(unit, line, key, fields[key])
                _flag(unit, line, "pass", fields["pass"])
                if number(unit, line, "defined", fields["defined"]) != 1:
                    raise UnitError(f"{unit}: a measurement is undefined in: {line.strip()}")
                point = _index(unit, line, {"index": fields["point"]})
                if point >= points:
                    raise UnitError(f"{unit}: a step of point {point} past the deck's last point {points - 1}")
                if point != len(results):
                    raise UnitError(f"{unit}: a step of point {point} while point {len(results)} is open")
                steps += 1
                counts[point] = counts.get(point, 0) + 1
                simulated[point] = simulated.get(point, 0.0) + float(fields["tstop"])
                windows[point] = windows.get(point, 0.0) + float(fields["window"])
                reruns[point] = reruns.get(point, 0) + _flag(unit, line, "undecided", fields["undecided"])
            elif line.startswith("point "):
                fields = _fields(unit, line, ["index", "pass_fail", "second", "relaxed_delay", "scale", "start",
                                              "settle"])
                index = _index(unit, line, fields)
                if index != len(results):
                    raise UnitError(f"{unit}: point {index} reported where point {len(results)} was due")
                if index >= points:
                    raise UnitError(f"{unit}: unexpected point {index}")
                if index not in counts:
                    raise UnitError(f"{unit}: point {index} is reported without a step")
                results.append(_point(unit, line, fields, index, wides[index], edge, counts[index],
                                      reruns[index]))
                results[-1].update({"simulated": simulated[index], "windows": windows[index]})
                if index in retries:
                    results[-1]["retries"] = retries[index]
        if len(results) < points:
            raise UnitError(f"{unit}: no result for point {', '.join(map(str, range(len(results), points)))}")
    except UnitError as error:
        return results, steps, str(error)
    return results, steps, None


def _point(unit, line, fields, index, wide, edge, transients, reruns):
    pass_fail = number(unit, line, "pass_fail", fields["pass_fail"])
    second = number(unit, line, "second", fields["second"])
    relaxed = number(unit, line, "relaxed_delay", fields["relaxed_delay"])
    scale = number(unit, line, "scale", fields["scale"])
    settle = number(unit, line, "settle", fields["settle"])
    start = number(unit, line, "start", fields["start"])
    if start not in STARTS:
        raise UnitError(f"{unit}: point {index} start {fields['start']!r} is not one of "
                        f"{', '.join(map(str, STARTS))} in: {line.strip()}")
    wide_lo, wide_hi = wide
    for key, value in (("pass_fail", pass_fail), ("second", second)):
        if not wide_lo <= value <= wide_hi:
            raise UnitError(f"{unit}: point {index} {key} {value:.6g} s lies outside the bracket "
                            f"{wide_lo:.6g} to {wide_hi:.6g} s")
    if edge and relaxed <= 0:
        raise UnitError(f"{unit}: point {index} relaxed delay {relaxed:.6g} s is not positive")
    if scale <= 0:
        raise UnitError(f"{unit}: point {index} window scale {scale:.6g} s is not positive")
    if settle < 0:
        raise UnitError(f"{unit}: point {index} settling {settle:.6g} is negative")
    if second < pass_fail - RESOLUTION:
        raise UnitError(f"{unit}: point {index} second criterion {second:.6g} s is below "
                        f"pass-fail {pass_fail:.6g} s")
    return {"pass_fail": pass_fail, "second": second, "relaxed_delay": relaxed, "scale": scale,
            "start": STARTS[start], "settle": settle, "transients": transients, "reruns": reruns}


def parse_constraint(unit, text, points, wides, edge=True):
    """Every point of a constraint deck, or UnitError at the first that failed."""
    results, steps, error = parse_points(unit, text, points, wides, edge)
    if error is not None:
        raise UnitError(error)
    if steps == 0:
        raise UnitError(f"{unit}: no step was reported")
    return results, steps


def parse_delay(unit, text, points, events, vdd):
    """Per point: each event's delay and transition (seconds), with the output's levels checked.

    A point whose transient aborted before its stop time reports a retry line, its abort and ngspice's
    "aborted" line before it, and is run once more at the smaller step; an abort not followed by its
    retry fails the unit, and so does a retry that is not of the next point or of a transient that
    reached its stop time."""
    text = without_retried_aborts(text)
    check_log(unit, text)
    results = {}
    retried = set()
    keys = ["index", "tlast", "tstop"]
    for event in events:
        name = event["table"]
        keys += [name, event["slew_table"], f"{name}_start", f"{name}_settled"]
    for line in text.splitlines():
        if line.startswith("retry "):
            fields = _fields(unit, line, ["point", "tlast", "tstop"])
            point = _index(unit, line, {"index": fields["point"]})
            if point in results or point in retried or point != len(results):
                raise UnitError(f"{unit}: a retry of point {point} while point {len(results)} is open")
            if number(unit, line, "tlast", fields["tlast"]) >= number(unit, line, "tstop", fields["tstop"]):
                raise UnitError(f"{unit}: a retry of a transient that reached its stop time: {line.strip()}")
            retried.add(point)
            continue
        if not line.startswith("point "):
            continue
        fields = _fields(unit, line, keys)
        _check_step_end(unit, line, fields)
        index = _index(unit, line, fields)
        if index in results:
            raise UnitError(f"{unit}: point {index} reported twice")
        values = {}
        for event in events:
            name = event["table"]
            delay = number(unit, line, name, fields[name])
            slew = number(unit, line, event["slew_table"], fields[event["slew_table"]])
            start = number(unit, line, f"{name}_start", fields[f"{name}_start"])
            settled = number(unit, line, f"{name}_settled", fields[f"{name}_settled"])
            if slew <= 0:
                raise UnitError(f"{unit}: point {index} {event['slew_table']} {slew:.6g} s is not positive")
            if delay <= 0:
                raise UnitError(f"{unit}: point {index} {name} {delay:.6g} s is not positive")
            start_rail, end_rail = (0.0, vdd) if event["rising"] else (vdd, 0.0)
            if abs(start - start_rail) > SETTLED_SHARE * vdd:
                raise UnitError(f"{unit}: point {index} output starts at {start:.4g} V, not at its rail "
                                f"{start_rail:.4g} V, before {name}")
            if abs(settled - end_rail) > SETTLED_SHARE * vdd:
                raise UnitError(f"{unit}: point {index} output at {settled:.4g} V has not settled to "
                                f"{end_rail:.4g} V after {name}")
            values[name] = delay
            values[event["slew_table"]] = slew
        results[index] = values
    _check_points(unit, results, points)
    return [results[index] for index in range(points)]


def parse_capacitance(unit, text, pin, swing):
    """Input capacitance in farads for the rising and falling ramps, charge over swing."""
    check_log(unit, text)
    if not swing > 0:
        raise UnitError(f"{unit}: swing {swing!r} V is not positive")
    found = None
    for line in text.splitlines():
        if line.startswith("capacitance "):
            if found is not None:
                raise UnitError(f"{unit}: capacitance reported twice")
            found = line
    if found is None:
        raise UnitError(f"{unit}: no capacitance line")
    fields = _fields(unit, found, ["pin", "tlast", "tstop", "first", "charge_first", "second", "charge_second"])
    _check_step_end(unit, found, fields)
    if fields["pin"] != pin:
        raise UnitError(f"{unit}: capacitance line names pin {fields['pin']}, expected {pin}")
    result = {}
    for order in ("first", "second"):
        edge = fields[order]
        if edge not in ("rise", "fall"):
            raise UnitError(f"{unit}: edge {edge!r} is neither rise nor fall")
        charge = number(unit, found, f"charge_{order}", fields[f"charge_{order}"])
        # the source's branch current is negative while it drives charge into the pin
        drawn = -charge if edge == "rise" else charge
        if drawn <= 0:
            raise UnitError(f"{unit}: the {edge} ramp drew {drawn:.4g} C from the source, expected a positive charge")
        result[f"{edge}_capacitance"] = drawn / swing
    if set(result) != {"rise_capacitance", "fall_capacitance"}:
        raise UnitError(f"{unit}: expected one rising and one falling ramp")
    return result
