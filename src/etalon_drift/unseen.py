import math

from .errors import InputError
from .interpolate import lookup

BOUND_NS = 0.002                      # setup and hold within 2 ps of a direct run
FIGURES = 4                           # significant figures of a new index value
TARGET_NS = 0.0015                    # the bound less the written values' precision
BEND_FLOOR_NS = 0.0001                # a miss below this reads as this when comparing curvatures
BEND_RATIO = 16.0                     # largest curvature ratio across one interval


def midpoint(low, high):
    return float(f"{(low + high) / 2:.{FIGURES}g}")


def _intervals(index):
    """Midpoint of every interval of an axis, so a refined grid keeps its middle intervals checked."""
    return [midpoint(low, high) for low, high in zip(index, index[1:])]


def _interior(index):
    """Midpoint of the interval that holds the middle of the axis's range."""
    centre = (index[0] + index[-1]) / 2
    for low, high in zip(index, index[1:]):
        if low <= centre <= high:
            return midpoint(low, high)
    raise InputError(f"index {index} holds no interval")


def unseen_points(index_1, index_2):
    """Points off the grid one axis at a time along the edge rows and columns, in every interval, plus
    one interior point.

    Each point is (x1, x2, axis), where axis names the index it lies off: 1, 2 or 0 for both."""
    _check_index(index_1, 1)
    _check_index(index_2, 2)
    points = []
    for x1 in sorted({index_1[0], index_1[-1]}):
        points += [(x1, x2, 2) for x2 in _intervals(index_2)]
    for x2 in sorted({index_2[0], index_2[-1]}):
        points += [(x1, x2, 1) for x1 in _intervals(index_1)]
    if len(index_1) > 1 and len(index_2) > 1:
        points.append((_interior(index_1), _interior(index_2), 0))
    seen, unique = set(), []
    for point in points:
        if point[:2] not in seen:
            seen.add(point[:2])
            unique.append(point)
    return unique


def _check_index(index, axis):
    if not index or any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in index):
        raise InputError(f"index_{axis} {index!r} is not a list of finite numbers")
    if any(high <= low for low, high in zip(index, index[1:])):
        raise InputError(f"index_{axis} {index!r} is not strictly increasing")


def judge(index_1, index_2, values, direct, bound=BOUND_NS):
    """Each direct run against the written table at its point; the worst error decides.

    direct holds (x1, x2, axis, value in ns or None for a run that gave nothing)."""
    if not direct:
        raise InputError("no unseen point to judge")
    points, missing = [], []
    worst = None
    for x1, x2, axis, value in direct:
        record = {"index_1": x1, "index_2": x2, "axis": axis, "direct": value}
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            record["direct"] = None
            missing.append(record)
            points.append(record)
            continue
        table = lookup(index_1, index_2, values, x1, x2)
        record.update({"table": table, "error": value - table})
        points.append(record)
        if worst is None or abs(record["error"]) > abs(worst["error"]):
            worst = record
    passed = not missing and worst is not None and abs(worst["error"]) <= bound
    return {"points": points, "worst": worst, "missing": len(missing), "passed": passed, "bound": bound}


def refined(index_1, index_2, judged, kit_1=(), kit_2=()):
    """A grid that splits every interval whose unseen points miss the target, on the axis each point lies off.

    Kit index values inside such an interval come first. Otherwise an interval that misses by e is cut
    into ceil(sqrt(e / target)) parts, because a straight line's error falls with the square of its
    width, and the parts are shortened toward the end where the table bends most. Returns None when
    every interval holds."""
    grids = {1: list(index_1), 2: list(index_2)}
    misses = {1: {}, 2: {}}
    for point in judged["points"]:
        if point["direct"] is None:
            raise InputError(f"an unseen point at {point['index_1']:g}, {point['index_2']:g} has no direct run, "
                             "so the grid cannot be refined from it")
        error = abs(point["error"])
        if parts_for(error) < 2:
            continue
        for axis in ((1, 2) if point["axis"] == 0 else (point["axis"],)):
            interval = _interval_of(grids[axis], point[f"index_{axis}"])
            misses[axis][interval] = max(misses[axis].get(interval, 0.0), error)
    if not misses[1] and not misses[2]:
        return None

    for axis, kit in ((1, kit_1), (2, kit_2)):
        bends = _misses_off(grids[axis], judged["points"], axis)
        added = []
        for (low, high), error in sorted(misses[axis].items()):
            inside = [value for value in kit if low < value < high and value not in grids[axis]]
            if inside:
                added += inside
                continue
            for value in _cuts(low, high, parts_for(error), *_end_bends(grids[axis], bends, low, high)):
                rounded = float(f"{value:.{FIGURES}g}")
                if not low < rounded < high or rounded in added:
                    raise InputError(f"index_{axis} interval {low:g} to {high:g} is too narrow to split")
                added.append(rounded)
        grids[axis] = sorted(set(grids[axis] + added))
    return grids[1], grids[2]


def parts_for(error):
    """Parts that bring an interval's miss to the target. The ratio is rounded, because a miss is the
    difference of two written values, so one of exactly the target may come out a few ulps past it."""
    return math.ceil(math.sqrt(round(error / TARGET_NS, 9)))


def _misses_off(index, points, axis):
    """Largest miss in each interval of an axis, from the points off that axis alone."""
    found = {}
    for point in points:
        if point["axis"] == axis:
            interval = _interval_of(index, point[f"index_{axis}"])
            found[interval] = max(found.get(interval, 0.0), abs(point["error"]))
    return found


def _end_bends(index, misses, low, high):
    """Curvature at both ends of an interval, log-linear through the curvatures 8 e / h**2 of the
    interval centres around it.

    An interval at the end of its axis takes the trend of its one neighbour. One alone, or one whose
    edge rows do not miss (only the interior point does), bends evenly."""
    if misses.get((low, high), 0.0) <= BEND_FLOOR_NS:
        return 1.0, 1.0
    centres = [((a + b) / 2, math.log(8 * max(misses[a, b], BEND_FLOOR_NS) / (b - a) ** 2))
               for a, b in zip(index, index[1:]) if (a, b) in misses]
    if len(centres) < 2:
        return 1.0, 1.0

    def at(x):
        below = [centre for centre in centres if centre[0] < x]
        above = [centre for centre in centres if centre[0] > x]
        (x0, y0), (x1, y1) = (below[-1], above[0]) if below and above else (below[-2:] or above[:2])
        return math.exp(y0 + (y1 - y0) * (x - x0) / (x1 - x0))

    return at(low), at(high)


def _cuts(low, high, parts, bend_low, bend_high):
    """Inner ends of parts that share a straight line's error, for a curvature that changes
    geometrically from bend_low to bend_high; widths then go as curvature to the power -1/2."""
    ratio = min(max(bend_high / bend_low, 1 / BEND_RATIO), BEND_RATIO)
    rate = math.log(ratio) / 2
    cuts = []
    for step in range(1, parts):
        share = step / parts
        if abs(rate) < 1e-9:
            fraction = share
        else:
            fraction = math.log(1 + share * math.expm1(rate)) / rate
        cuts.append(low + (high - low) * fraction)
    return cuts


def _interval_of(index, x):
    for low, high in zip(index, index[1:]):
        if low < x < high:
            return low, high
    raise InputError(f"{x:g} lies in no interval of {index}")


# REFINEMENT

MAX_POINTS = 12                       # per axis; a table at its cap stays a miss


def refine_run(results, run_id, found):
    """New grids for every table of a run whose unseen points miss the target.

    Returns (changes, capped); a table at its cap keeps its grid, and its cell's pending row
    (the miss that leaves it out of the library) comes with it."""
    from .liberty import unseen_miss
    changes, capped = [], []
    for result in results:
        for arc in result["arcs"]:
            for table, judged in sorted(arc.get("unseen", {}).items()):
                where = f"run {run_id}: {result['cell']} {arc['pin']} {arc['timing_type']} {table}"
                grid = arc.get("grids", {}).get(table)
                _check_judged(judged, grid, where)
                new = refined(grid["index_1"], grid["index_2"], judged, arc["index_1"], arc["index_2"])
                if new is None:
                    continue
                label = f"{arc['pin']}:{arc['timing_type']}"
                key = (result["cell"], label, table)
                if max(len(new[0]), len(new[1])) > MAX_POINTS:
                    row = unseen_miss(result, {"run_id": run_id}) if not judged["passed"] else None
                    capped.append((key, judged["worst"], row))
                    continue
                runs = found.get(key, {}).get("runs", []) + [run_id]
                found[key] = {"index_1": new[0], "index_2": new[1], "runs": runs}
                changes.append((key, grid, new, judged["worst"]))
    return changes, capped


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _check_judged(judged, grid, where):
    if judged is None:
        raise InputError(f"{where} has no unseen-point runs")
    if not isinstance(judged, dict) or not isinstance(judged.get("points"), list) or not judged["points"] \
            or not isinstance(judged.get("passed"), bool):
        raise InputError(f"{where}: the unseen-point result is garbled")
    for point in judged["points"]:
        if not isinstance(point, dict) or point.get("axis") not in (0, 1, 2) \
                or not _finite(point.get("index_1")) or not _finite(point.get("index_2")):
            raise InputError(f"{where}: the unseen point {point!r} is garbled")
        at = f"{point['index_1']:g}, {point['index_2']:g}"
        if point.get("direct") is None:
            raise InputError(f"{where}: the unseen point at {at} has no direct run")
        if not _finite(point.get("error")):
            raise InputError(f"{where}: the unseen point at {at} has no error")
    for axis in ("index_1", "index_2"):
        index = grid.get(axis) if isinstance(grid, dict) else None
        if not isinstance(index, list) or len(index) < 2:
            raise InputError(f"{where}: the grid's {axis} is garbled")
