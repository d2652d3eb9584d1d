import math

from .errors import InputError
from .interpolate import lookup

BOUND_NS = 0.002                      # setup and hold within 2 ps of a direct run
FIGURES = 4                           # significant figures of a new index value
TARGET_SHARE = 0.75                   # a split aims at this share of the bound
MAX_LEVELS = 2                        # halvings of one interval in one round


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
    """A grid that splits every interval where an unseen point misses, on the axis the point lies off.

    Kit index values inside such an interval come first. Otherwise the interval is halved k times, with
    k the least that brings its error to TARGET_SHARE of the bound, taking the error of a straight line
    to fall fourfold with each halving, and at most MAX_LEVELS. Returns None when nothing misses."""
    bound = judged["bound"]
    grids = {1: list(index_1), 2: list(index_2)}
    misses = {1: {}, 2: {}}
    for point in judged["points"]:
        if point["direct"] is None:
            raise InputError(f"an unseen point at {point['index_1']:g}, {point['index_2']:g} has no direct run, "
                             "so the grid cannot be refined from it")
        error = abs(point["error"])
        if error <= bound:
            continue
        for axis in ((1, 2) if point["axis"] == 0 else (point["axis"],)):
            interval = _interval_of(grids[axis], point[f"index_{axis}"])
            misses[axis][interval] = max(misses[axis].get(interval, 0.0), error)
    if not misses[1] and not misses[2]:
        return None
    for axis, kit in ((1, kit_1), (2, kit_2)):
        added = []
        for (low, high), error in sorted(misses[axis].items()):
            inside = [value for value in kit if low < value < high and value not in grids[axis]]
            if inside:
                added += inside
                continue
            levels = 1
            while error / 4 ** levels > TARGET_SHARE * bound and levels < MAX_LEVELS:
                levels += 1
            parts = 2 ** levels
            for step in range(1, parts):
                value = float(f"{low + (high - low) * step / parts:.{FIGURES}g}")
                if not low < value < high:
                    raise InputError(f"index_{axis} interval {low:g} to {high:g} is too narrow to split")
                added.append(value)
        grids[axis] = sorted(set(grids[axis] + added))
    return grids[1], grids[2]


def _interval_of(index, x):
    for low, high in zip(index, index[1:]):
        if low < x < high:
            return low, high
    raise InputError(f"{x:g} lies in no interval of {index}")


# REFINEMENT

MAX_POINTS = 12                       # per axis; a table at its cap stays a miss


def refine_run(results, run_id, found):
    """New grids for every table of a run whose unseen points miss; returns (changes, tables at their cap)."""
    changes, capped = [], []
    for result in results:
        for arc in result["arcs"]:
            for table, judged in sorted(arc.get("unseen", {}).items()):
                if judged is None:
                    raise InputError(f"run {run_id}: {result['cell']} {arc['pin']} {arc['timing_type']} {table} "
                                     "has no unseen-point runs")
                grid = arc["grids"][table]
                new = refined(grid["index_1"], grid["index_2"], judged, arc["index_1"], arc["index_2"])
                if new is None:
                    continue
                label = f"{arc['pin']}:{arc['timing_type']}"
                key = (result["cell"], label, table)
                if max(len(new[0]), len(new[1])) > MAX_POINTS:
                    capped.append((key, judged["worst"]))
                    continue
                runs = found.get(key, {}).get("runs", []) + [run_id]
                found[key] = {"index_1": new[0], "index_2": new[1], "runs": runs}
                changes.append((key, grid, new, judged["worst"]))
    return changes, capped
