import math

from .cells import ROOT, load_cell
from .errors import InputError
from .interpolate import interval as interval_at, lookup

BOUND_NS = 0.002                      # setup and hold within 2 ps of a direct run, the floor of delays and slews
DELAY_SHARE = 0.05                    # delays and slews within max(5 %, 2 ps) of a direct run
FIGURES = 4                           # significant figures of a new index value
TARGET_NS = 0.0015                    # the bound less the written values' precision
BEND_FLOOR_NS = 0.0001                # a miss below this reads as this when comparing curvatures
BEND_RATIO = 16.0                     # largest curvature ratio across one interval
CREASE_EDGE = 0.02                    # of an interval's width: a crossing this near an end is cut nowhere
CREASE_ROUNDS = 24                    # parts that one crease cell may add, both axes: twice the cap
CREASE_SAMPLES = 32                   # places an axis where a cell's crease is searched


def midpoint(low, high):
    """The middle of an interval at FIGURES significant figures, or at more where that lands on an end
    (3.7495 ns between 3.749 and 3.75 ns)."""
    for figures in range(FIGURES, 13):
        value = float(f"{(low + high) / 2:.{figures}g}")
        if low < value < high:
            return value
    raise InputError(f"interval {low:g} to {high:g} is too narrow to hold a point")


def _intervals(index):
    """Midpoint of every interval of an axis, so a refined grid keeps its middle intervals checked."""
    return [midpoint(low, high) for low, high in zip(index, index[1:])]


def unseen_points(index_1, index_2, crease=()):
    """Points off the grid one axis at a time along the edge rows and columns, in every interval, the
    geometric middle of every grid cell, off both axes at once, and the crease points of a table of two
    stored levels (crease_points).

    Each point is (x1, x2, axis), where axis names the index it lies off: 1, 2 or 0 for both."""
    _check_index(index_1, 1)
    _check_index(index_2, 2)
    points = []
    for x1 in sorted({index_1[0], index_1[-1]}):
        points += [(x1, x2, 2) for x2 in _intervals(index_2)]
    for x2 in sorted({index_2[0], index_2[-1]}):
        points += [(x1, x2, 1) for x1 in _intervals(index_1)]
    points += [(x1, x2, 0) for x1 in _middles(index_1) for x2 in _middles(index_2)]
    for x1, x2 in crease:
        if x1 in index_1 or x2 in index_2 or not (index_1[0] < x1 < index_1[-1] and index_2[0] < x2 < index_2[-1]):
            raise InputError(f"crease point {x1:g}, {x2:g} ns lies on no grid cell's inside")
        points.append((x1, x2, 0))
    seen, unique = set(), []
    for point in points:
        if point[:2] not in seen:
            seen.add(point[:2])
            unique.append(point)
    return unique


def _middles(index):
    return [geometric_middle(low, high) for low, high in zip(index, index[1:])]


def geometric_middle(low, high):
    """The geometric middle of an interval at FIGURES significant figures, the plain middle where an end
    is not positive."""
    if low <= 0:
        return midpoint(low, high)
    for figures in range(FIGURES, 13):
        value = float(f"{math.sqrt(low * high):.{figures}g}")
        if low < value < high:
            return value
    raise InputError(f"interval {low:g} to {high:g} is too narrow to hold a point")


def delay_unseen_points(index_1, index_2, kit_1, kit_2):
    """Points that a delay table does not hold: on each axis the kit's index values that it lacks inside
    its range and the geometric middle of each of its intervals, crossed with each other and with the
    table's own values.

    Each point is (x1, x2, axis), where axis names the index it lies off: 1, 2 or 0 for both."""
    _check_index(index_1, 1)
    _check_index(index_2, 2)

    def off(index, kit):
        values = {value for value in kit if index[0] < value < index[-1] and value not in index}
        values |= {geometric_middle(low, high) for low, high in zip(index, index[1:])}
        return values

    points = []
    for x1 in sorted(set(index_1) | off(index_1, kit_1)):
        for x2 in sorted(set(index_2) | off(index_2, kit_2)):
            on_1, on_2 = x1 in index_1, x2 in index_2
            if not (on_1 and on_2):
                points.append((x1, x2, 2 if on_1 else 1 if on_2 else 0))
    return points


def _check_index(index, axis):
    if not index or any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in index):
        raise InputError(f"index_{axis} {index!r} is not a list of finite numbers")
    if any(high <= low for low, high in zip(index, index[1:])):
        raise InputError(f"index_{axis} {index!r} is not strictly increasing")


def judge(index_1, index_2, values, direct, bound=BOUND_NS, share=0.0, unsampled=()):
    """Each direct run against the written table at its point; the worst error decides.

    A point holds within the larger of bound and share of the direct run's magnitude, and the worst
    point is the one furthest past that, as a multiple of it. direct holds (x1, x2, axis, value in ns or
    None for a run that gave nothing). unsampled lists the crease points that the table's own levels
    give and the run lacks, and any of them fails the table, which has not been judged where its error
    is largest."""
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
        allowed = max(bound, share * abs(value))
        record.update({"table": table, "error": value - table, "allowed": allowed})
        points.append(record)
        if worst is None or abs(record["error"]) / allowed > abs(worst["error"]) / worst["allowed"]:
            worst = record
    passed = not missing and not unsampled and worst is not None and abs(worst["error"]) <= worst["allowed"]
    found = {"points": points, "worst": worst, "missing": len(missing), "passed": passed, "bound": bound}
    if unsampled:
        found["unsampled"] = [list(point) for point in unsampled]
    if share:
        found["share"] = share
    return found


def refined(index_1, index_2, judged, kit_1=(), kit_2=(), creases=None, shared=False, levels=None):
    """A grid that splits every interval whose unseen points miss the target.

    An interval of creases ({axis: {(low, high): cut}}, from crease_cuts) is cut at the crossing of its
    two stored levels first. A point off one axis asks its interval on that axis for
    ceil(sqrt(e / target)) parts, because a straight line's error falls with the square of its width,
    but one in a creased interval asks for none, since the crossing gives its line a node at the
    crease. A point inside a grid cell whose corners' two levels (levels, the two tables on the grid)
    cross is a crease cell, and its intervals take the parts that crease_parts gives. Any other point
    inside a cell, where shared is set, has its miss shared between the axes as axis_shares gives, and
    joint_parts places the parts of both axes together; else each axis takes the whole miss. Kit index
    values inside an interval that needs parts come first; a creased interval or one of a crease cell
    is then cut evenly, so that no part is wider than its share, and any other interval has its parts
    shortened toward the end where the table bends most. Returns None when every interval holds."""
    grids = {1: list(index_1), 2: list(index_2)}
    creases = creases or {1: {}, 2: {}}
    parts = {1: {}, 2: {}}
    even = {1: set(), 2: set()}
    cells = []
    for axis, found in _missing(grids, judged).items():
        for interval, points in found.items():
            for point in points:
                if point["axis"] == 0:
                    crease = _crease_cell(grids, levels, point) if levels else None
                    if crease is not None:
                        asked = crease_parts(*crease, creases, point)
                        _ask(parts[axis], interval, asked[axis - 1])
                        even[axis].add(interval)
                        continue
                    if shared:
                        if axis == 1:
                            cells.append(point)
                        continue
                elif interval in creases[axis]:
                    continue
                _ask(parts[axis], interval, parts_for(abs(point["error"])))
    if cells:
        joint_parts(grids, judged["points"], cells, parts)
    for axis in (1, 2):
        parts[axis] = {interval: count for interval, count in parts[axis].items() if count > 1}
    if not any(parts[axis] or creases[axis] for axis in (1, 2)):
        return None

    for axis, kit in ((1, kit_1), (2, kit_2)):
        bends = _misses_off(grids[axis], judged["points"], axis)
        added = []
        for low, high in sorted(set(parts[axis]) | set(creases[axis])):
            count = parts[axis].get((low, high), 1)
            inside = [value for value in kit if low < value < high and value not in grids[axis]]
            if (low, high) in creases[axis]:
                values = crease_split(low, high, creases[axis][low, high], count)
            elif inside:
                added += inside
                continue
            elif (low, high) in even[axis]:
                values = crease_split(low, high, None, count)
            else:
                values = _cuts(low, high, count, *_end_bends(grids[axis], bends, low, high))
            for number, value in enumerate(values):
                rounded = value if number == 0 and (low, high) in creases[axis] else float(f"{value:.{FIGURES}g}")
                if not low < rounded < high or rounded in added:
                    raise InputError(f"index_{axis} interval {low:g} to {high:g} is too narrow to split")
                added.append(rounded)
        grids[axis] = sorted(set(grids[axis] + added))
    return grids[1], grids[2]


# CREASE CELLS

def _crease_cell(grids, levels, point):
    """(interval_1, interval_2, corners) of the cell that holds a point inside it, when its two levels
    cross at its corners, else None."""
    intervals = [_interval_of(grids[axis], point[f"index_{axis}"]) for axis in (1, 2)]
    i, k = (grids[axis].index(intervals[axis - 1][0]) for axis in (1, 2))
    corners = _corners(levels, i, k, *intervals)
    return None if corners is None else (intervals[0], intervals[1], corners)


def crease_parts(interval_1, interval_2, corners, creases, point=None):
    """Parts of both intervals of a crease cell that bring its every part within the target.

    Each part's error is the crease's, from _crease_worst at the part's geometric middle and along the
    crease, plus the rest of the point's measured miss (its miss less the crease's own error there),
    which falls with the square of the narrower part. One part at a time goes to the axis that lowers
    the worst error most, axis 1 on a tie. A crossing cut of creases stays in place, so a crease that
    runs along a grid line needs nothing more. At most CREASE_ROUNDS parts are added; a cell that still
    misses keeps what it has, and the cap then judges the table."""
    cuts = (creases[1].get(interval_1), creases[2].get(interval_2))
    rest = 0.0
    if point is not None:
        at = tuple((point[f"index_{axis}"] - low) / (high - low)
                   for axis, (low, high) in ((1, interval_1), (2, interval_2)))
        rest = max(0.0, abs(point["error"]) - _crease_error_at(corners, *at))
    counts = [1, 1]

    def error(count_1, count_2):
        worst = crease_error(interval_1, interval_2, corners, crease_split(*interval_1, cuts[0], count_1),
                             crease_split(*interval_2, cuts[1], count_2))
        return worst + rest / min(count_1, count_2) ** 2

    now = error(*counts)
    for _ in range(CREASE_ROUNDS):
        if now <= TARGET_NS * (1 + 1e-9):
            break
        trials = [error(counts[0] + 1, counts[1]), error(counts[0], counts[1] + 1)]
        axis = 0 if trials[0] <= trials[1] else 1
        counts[axis] += 1
        now = trials[axis]
    return tuple(counts)


def crease_error(interval_1, interval_2, corners, cuts_1, cuts_2):
    """Largest error of the parts of a crease cell cut at cuts_1 and cuts_2, each part's at its
    geometric middle and along the crease."""
    worst = 0.0
    edges = []
    for (low, high), cuts in ((interval_1, cuts_1), (interval_2, cuts_2)):
        values = [low] + sorted(cuts) + [high]
        edges.append([((first - low) / (high - low), (second - low) / (high - low),
                       (_exact_middle(first, second) - low) / (high - low)) for first, second in zip(values, values[1:])])
    for a, b, middle_1 in edges[0]:
        for c, d, middle_2 in edges[1]:
            worst = max(worst, _crease_worst(corners, ((a, b), (c, d)), (middle_1, middle_2))[0])
    return worst


def _crease_error_at(corners, u, v):
    """The crease's own error at (u, v) of the whole cell."""
    return _crease_worst(corners, ((0.0, 1.0), (0.0, 1.0)), (u, v), along=False)[0]


def crease_split(low, high, cut, count):
    """Inner ends of the parts of an interval cut at its crossing cut (None for none) first, then evenly
    on each side so that no part is wider than 1/count of the interval. The crossing comes first."""
    if cut is None:
        return [low + (high - low) * step / count for step in range(1, count)]
    values = [cut]
    for start, end in ((low, cut), (cut, high)):
        pieces = math.ceil(round(count * (end - start) / (high - low), 9))
        values += [start + (end - start) * step / pieces for step in range(1, pieces)]
    return values


def crease_points(index_1, index_2, levels):
    """The point of every crease cell where the written table stands furthest from the larger of its two
    levels, each level bilinear over the cell from its corners: [(x1, x2)], at FIGURES significant figures.

    The largest error of a crease lies on the crease, which the cell's middle can miss by most of the
    cell (one that clips a corner), so the gate runs this point too. It is searched along the crease at
    CREASE_SAMPLES places an axis. A cell whose point rounds onto its middle or its edges gives none."""
    points = []
    for i, (low_1, high_1) in enumerate(zip(index_1, index_1[1:])):
        for k, (low_2, high_2) in enumerate(zip(index_2, index_2[1:])):
            corners = _corners(levels, i, k, (low_1, high_1), (low_2, high_2))
            if corners is None:
                continue
            _, place = _crease_worst(corners)
            if place is None:
                continue
            u, v = place
            x1 = float(f"{low_1 + u * (high_1 - low_1):.{FIGURES}g}")
            x2 = float(f"{low_2 + v * (high_2 - low_2):.{FIGURES}g}")
            middle = (geometric_middle(low_1, high_1), geometric_middle(low_2, high_2))
            if low_1 < x1 < high_1 and low_2 < x2 < high_2 and (x1, x2) != middle:
                points.append((x1, x2))
    return sorted(points)


def _corners(levels, i, k, interval_1, interval_2):
    """The two levels at the corners of cell (i, k), corners[n][a][b], when they cross there, else None."""
    corners = []
    for number, table in enumerate(levels):
        values = [[table[i + a][k + b] for b in (0, 1)] for a in (0, 1)]
        if not all(_finite(value) for row in values for value in row):
            raise InputError(f"side state {number} has no value at a corner of the cell "
                             f"{interval_1[0]:g}-{interval_1[1]:g} x {interval_2[0]:g}-{interval_2[1]:g} ns")
        corners.append(values)
    differences = [corners[0][a][b] - corners[1][a][b] for a in (0, 1) for b in (0, 1)]
    if not min(differences) < 0 < max(differences):
        return None
    return corners


def _crease_worst(corners, box=((0.0, 1.0), (0.0, 1.0)), middle=None, along=True):
    """Largest error of a part (box, in the cell's own units) of a crease cell, and where: the part's
    own bilinear table of the larger level against the larger of the two bilinear levels, at middle
    (none for none) and, where along is set, on the crease."""
    (a, b), (c, d) = box

    def level(number, u, v):
        table = corners[number]
        return (table[0][0] * (1 - u) * (1 - v) + table[1][0] * u * (1 - v) + table[0][1] * (1 - u) * v
                + table[1][1] * u * v)

    # a part that one level holds throughout is that level's own bilinear table, exactly
    differences = [level(0, u, v) - level(1, u, v) for u in (a, b) for v in (c, d)]
    if not min(differences) < 0 < max(differences):
        return 0.0, None

    def larger(u, v):
        return max(level(0, u, v), level(1, u, v))

    ends = [[larger(a, c), larger(a, d)], [larger(b, c), larger(b, d)]]

    def error(u, v):
        s, t = (u - a) / (b - a), (v - c) / (d - c)
        table = (ends[0][0] * (1 - s) * (1 - t) + ends[1][0] * s * (1 - t) + ends[0][1] * (1 - s) * t
                 + ends[1][1] * s * t)
        return abs(table - larger(u, v))

    places = [middle] if middle is not None else []
    for step in range(CREASE_SAMPLES if along else 0):
        share = (step + 0.5) / CREASE_SAMPLES
        for axis in (1, 2):
            fixed = a + (b - a) * share if axis == 1 else c + (d - c) * share
            # the levels' difference is straight along the other axis at a fixed place on this one
            if axis == 1:
                low, high = (level(0, fixed, y) - level(1, fixed, y) for y in (c, d))
            else:
                low, high = (level(0, y, fixed) - level(1, y, fixed) for y in (a, b))
            if low * high < 0:
                other = low / (low - high)
                other = c + (d - c) * other if axis == 1 else a + (b - a) * other
                places.append((fixed, other) if axis == 1 else (other, fixed))
    return max(((error(u, v), (u, v)) for u, v in places), default=(0.0, None))


def _exact_middle(low, high):
    return math.sqrt(low * high) if low > 0 else (low + high) / 2


def _ask(parts, interval, count):
    parts[interval] = max(parts.get(interval, 1), count)


def axis_shares(index_1, index_2, points, point):
    """Shares of a miss inside a grid cell that each axis gives.

    A bilinear table's error inside a cell is about the sum of the straight-line errors along each axis,
    and the edge rows and columns measure those in every interval. Each axis's error at the point is
    read from the unseen points that lie off that axis alone in the same interval, on the first and the
    last grid line of the other axis, taken linearly between the two by the point's place on that other
    axis, and each axis's share is its part of the sum. Where the sum lies under BEND_FLOOR_NS both
    axes take half."""
    grids = {1: index_1, 2: index_2}
    found = []
    for axis in (1, 2):
        other = 3 - axis
        interval = _interval_of(grids[axis], point[f"index_{axis}"])
        edges = {}
        for edge in points:
            if edge["axis"] == axis and edge["direct"] is not None \
                    and _interval_of(grids[axis], edge[f"index_{axis}"]) == interval:
                edges[edge[f"index_{other}"]] = abs(edge["error"])
        first, last = grids[other][0], grids[other][-1]
        if first not in edges or last not in edges:
            raise InputError(f"no unseen point off axis {axis} in {interval[0]:g} to {interval[1]:g} ns on both "
                             "edges, so a miss inside a cell cannot be shared")
        place = (point[f"index_{other}"] - first) / (last - first)
        found.append(edges[first] * (1 - place) + edges[last] * place)
    if sum(found) <= BEND_FLOOR_NS:
        return 0.5, 0.5
    return found[0] / sum(found), found[1] / sum(found)


def joint_parts(grids, points, cells, parts):
    """Parts for each interval of both axes that bring every missing point inside a cell to the target.

    A cell's miss e splits into e1 and e2 by axis_shares, and with its intervals cut into p1 and p2 parts
    it is taken to fall to e1 / p1**2 + e2 / p2**2. Starting from the parts that the points off one
    axis ask for, one part is added at a time to the interval whose extra part most lowers the sum, over
    every cell, of its excess over the target, the lower axis and then the lower interval first on a tie,
    until no cell exceeds it. An interval that rows of cells share is then split once for all of them."""
    found = []
    for point in cells:
        share_1, share_2 = axis_shares(grids[1], grids[2], points, point)
        error = abs(point["error"])
        found.append(((_interval_of(grids[1], point["index_1"]), error * share_1),
                      (_interval_of(grids[2], point["index_2"]), error * share_2)))

    def excess(changed=None):
        total = 0.0
        for (interval_1, error_1), (interval_2, error_2) in found:
            count_1 = parts[1].get(interval_1, 1) + (changed == (1, interval_1))
            count_2 = parts[2].get(interval_2, 1) + (changed == (2, interval_2))
            total += max(0.0, error_1 / count_1 ** 2 + error_2 / count_2 ** 2 - TARGET_NS * (1 + 1e-9))
        return total

    now = excess()
    while now > 0:
        candidates = sorted({(1, cell[0][0]) for cell in found} | {(2, cell[1][0]) for cell in found})
        best = max(candidates, key=lambda candidate: (now - excess(candidate), -candidates.index(candidate)))
        parts[best[0]][best[1]] = parts[best[0]].get(best[1], 1) + 1
        now = excess()


def _missing(grids, judged):
    """The points that miss the target in each interval, by the axis they lie off (both for a point
    inside a grid cell)."""
    found = {1: {}, 2: {}}
    for point in judged["points"]:
        if point["direct"] is None:
            raise InputError(f"an unseen point at {point['index_1']:g}, {point['index_2']:g} has no direct run, "
                             "so the grid cannot be refined from it")
        if parts_for(abs(point["error"])) < 2:
            continue
        for axis in ((1, 2) if point["axis"] == 0 else (point["axis"],)):
            interval = _interval_of(grids[axis], point[f"index_{axis}"])
            found[axis].setdefault(interval, []).append(point)
    return found


def crease_cuts(index_1, index_2, judged, levels, where="the table"):
    """Where the two stored levels cross inside an interval that refine would split: {axis: {(low, high): cut}}.

    The written table is the larger of the two levels, so where they cross it has a crease, and a
    straight line's error there falls only with the first power of the interval's width. Each missing
    point of the interval is read on the line through it along the axis it lies off, from the two
    levels' own tables (levels[k][i][j] at index_1[i] and index_2[j]): a point of an edge row or column
    reads that grid line, and a point inside a cell reads the line through itself, each level taken
    linearly between the grid lines either side of it. A line crosses when the levels' difference
    changes sign strictly between the interval's two ends, and the crossing is where the straight line
    through those two differences meets zero. Of the lines that cross, the one of the largest miss gives
    the cut, rounded to FIGURES significant figures and kept strictly inside the interval, unless it lies
    within CREASE_EDGE of the interval's width from an end. Every line of a missing point is read, and
    an empty entry on one is an InputError."""
    cuts = {1: {}, 2: {}}
    for axis, found in _missing({1: list(index_1), 2: list(index_2)}, judged).items():
        for (low, high), points in sorted(found.items()):
            crossing = []
            for point in points:
                other = point[f"index_{3 - axis}"]
                ends = []
                for x in (low, high):
                    x1, x2 = (x, other) if axis == 1 else (other, x)
                    first, second = (_level(index_1, index_2, table, x1, x2, number, where)
                                     for number, table in enumerate(levels))
                    ends.append(first - second)
                if ends[0] < 0 < ends[1] or ends[1] < 0 < ends[0]:
                    crossing.append((abs(point["error"]), low + (high - low) * ends[0] / (ends[0] - ends[1])))
            # a crossing next to a grid line already has a node at its crease, and a cut there would
            # leave an interval too narrow for its own unseen point
            if crossing and CREASE_EDGE * (high - low) <= max(crossing)[1] - low <= (1 - CREASE_EDGE) * (high - low):
                cuts[axis][low, high] = _strictly_inside(max(crossing)[1], low, high, axis)
    return cuts


def _level(index_1, index_2, table, x1, x2, number, where):
    """One level at (x1, x2), a point on a grid line of at least one axis, linear between the grid
    lines either side along the other."""
    weights = []
    for index, x in ((index_1, x1), (index_2, x2)):
        if x in index:
            weights.append([(index.index(x), 1.0)])
        else:
            lower, fraction = interval_at(index, x)
            weights.append([(lower, 1 - fraction), (lower + 1, fraction)])
    value = 0.0
    for i, weight_1 in weights[0]:
        for j, weight_2 in weights[1]:
            entry = table[i][j]
            if not _finite(entry):
                raise InputError(f"{where}: side state {number} has no value at {index_1[i]:g}, {index_2[j]:g} ns, "
                                 "where the crossing of its two levels is read")
            value += weight_1 * weight_2 * entry
    return value


def _strictly_inside(value, low, high, axis):
    """A cut at FIGURES significant figures, moved inward by one unit of its last figure when rounding
    lands it on an end of its interval."""
    rounded = float(f"{value:.{FIGURES}g}")
    if not low < rounded < high and rounded:
        unit = 10.0 ** (math.floor(math.log10(abs(rounded))) - FIGURES + 1)
        rounded = float(f"{(rounded + unit if rounded <= low else rounded - unit):.{FIGURES}g}")
    if not low < rounded < high:
        raise InputError(f"index_{axis} interval {low:g} to {high:g} is too narrow to cut at its crossing")
    return rounded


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
    edge rows do not miss (only points inside cells do), bends evenly."""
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

MAX_POINTS = 12                       # values refine adds an axis; a table at its cap stays a miss


def refine_run(results, run_id, found, root=ROOT):
    """New grids for every table of a run whose unseen points miss the target.

    Returns (changes, capped). A change is (key, old grid, new grid, worst point, crease cuts by axis),
    and found gains the new grid with its crease cuts. A table of two stored levels also gains the crease
    points of its grid, from its levels read on it, and a table whose grid holds changes when they do. The cap counts the values that refine added at the
    corner: the kit's own index values, crease cuts and the values a table started from at another
    corner's grids (start_1 and start_2 of the grids file) do not count against it, and the parts
    beside a crossing do. A table that would pass its cap keeps its grid, crossing cuts and all, and its
    cell's pending row (the miss that leaves it out of the library) comes with it."""
    from .cells import CONSTRAINT_TYPES
    from .liberty import unseen_miss
    changes, capped = [], []
    for result in results:
        cell = load_cell(result["cell"], root)
        for arc in result["arcs"]:
            if arc["timing_type"] not in CONSTRAINT_TYPES:
                _refine_delay(result, arc, run_id, found, changes, capped)
                continue
            for table, judged in sorted(arc.get("unseen", {}).items()):
                where = f"run {run_id}: {result['cell']} {arc['pin']} {arc['timing_type']} {table}"
                grid = arc.get("grids", {}).get(table)
                _check_judged(judged, grid, where)
                label = f"{arc['pin']}:{arc['timing_type']}"
                levels = _levels(arc, table, grid, len(cell.arc(label).states), where)
                cuts = crease_cuts(grid["index_1"], grid["index_2"], judged, levels, where) if levels \
                    else {1: {}, 2: {}}
                new = refined(grid["index_1"], grid["index_2"], judged, arc["index_1"], arc["index_2"], cuts,
                              shared=True, levels=levels)
                key = (result["cell"], label, table)
                ran = [tuple(pair) for pair in grid.get("crease_points", [])]
                if new is not None:
                    old = {axis: _creases_of(found.get(key, {}), grid, axis, where) for axis in (1, 2)}
                    creases = {axis: sorted(old[axis] + list(cuts[axis].values())) for axis in (1, 2)}
                    starts = {axis: found.get(key, {}).get(f"start_{axis}", []) for axis in (1, 2)}
                    if any(len(set(new[axis - 1]) - set(creases[axis]) - set(starts[axis])
                               - set(arc[f"index_{axis}"])) > MAX_POINTS for axis in (1, 2)):
                        row = unseen_miss(result, {"run_id": run_id}) if not judged["passed"] else None
                        capped.append((key, judged["worst"], row))
                        new = None
                points = []
                if levels:
                    on = new or (grid["index_1"], grid["index_2"])
                    points = crease_points(*on, [_on_grid(grid, level, *on) for level in levels])
                if new is None and points == ran:
                    continue
                entry = found.setdefault(key, {"index_1": list(grid["index_1"]), "index_2": list(grid["index_2"]),
                                               "runs": []})
                entry["runs"] = entry["runs"] + [run_id]
                if new is not None:
                    entry.update({"index_1": new[0], "index_2": new[1]})
                    entry.update({f"creases_{axis}": creases[axis] for axis in (1, 2) if creases[axis]})
                    entry.update({f"start_{axis}": starts[axis] for axis in (1, 2) if starts[axis]})
                entry.pop("crease_points", None)
                if points:
                    entry["crease_points"] = points
                changes.append((key, grid, new or (grid["index_1"], grid["index_2"]), judged["worst"],
                                {axis: sorted(cuts[axis].values()) if new else [] for axis in (1, 2)}))
    return changes, capped


def _on_grid(grid, level, index_1, index_2):
    """A level's table read on another grid, linear between the run's own points."""
    if (index_1, index_2) == (grid["index_1"], grid["index_2"]):
        return level
    return [[lookup(grid["index_1"], grid["index_2"], level, x1, x2) for x2 in index_2] for x1 in index_1]


def _refine_delay(result, arc, run_id, found, changes, capped):
    """One grid for a delay arc's delay and slew tables, split where any of them misses.

    Each point's error is read as a share of its own bound, max(5 %, 2 ps), and scaled to the 2 ps of the
    constraint tables, so that the same target (three quarters of the bound) and the same rule of parts
    apply; the worst table at each point decides. Kit index values inside a missing interval come first."""
    from .grids import DELAY_TABLE
    from .liberty import unseen_miss
    where = f"run {run_id}: {result['cell']} {arc['pin']} {arc['timing_type']}"
    verdicts = arc.get("unseen")
    if not isinstance(verdicts, dict) or not verdicts:
        raise InputError(f"{where} has no unseen-point runs")
    kit = arc.get("kit_index")
    if not isinstance(kit, dict) or any(not isinstance(kit.get(axis), list) for axis in ("index_1", "index_2")):
        raise InputError(f"{where}: the result holds no kit index for its unseen points")
    grid = {"index_1": arc["index_1"], "index_2": arc["index_2"]}
    merged, worst = {}, None
    for table, judged in sorted(verdicts.items()):
        _check_judged(judged, grid, f"{where} {table}")
        for point in judged["points"]:
            allowed = point.get("allowed")
            if not _finite(allowed) or allowed <= 0:
                raise InputError(f"{where} {table}: the unseen point at {point['index_1']:g}, {point['index_2']:g} "
                                 "has no bound")
            scaled = abs(point["error"]) * BOUND_NS / allowed
            at = (point["index_1"], point["index_2"])
            if at not in merged or scaled > merged[at]["error"]:
                merged[at] = {**point, "error": scaled}
        if not judged["passed"] and (worst is None or abs(judged["worst"]["error"]) / judged["worst"]["allowed"]
                                     > abs(worst["error"]) / worst["allowed"]):
            worst = judged["worst"]
    new = refined(grid["index_1"], grid["index_2"], {"points": list(merged.values())}, kit["index_1"],
                  kit["index_2"])
    if new is None:
        return
    key = (result["cell"], f"{arc['pin']}:{arc['timing_type']}", DELAY_TABLE)
    worst = worst or max(merged.values(), key=lambda point: point["error"])
    if any(len(values) > MAX_POINTS for values in new):
        capped.append((key, worst, unseen_miss(result, {"run_id": run_id}) if not all(
            judged["passed"] for judged in verdicts.values()) else None))
        return
    runs = found.get(key, {}).get("runs", []) + [run_id]
    found[key] = {"index_1": new[0], "index_2": new[1], "runs": runs}
    changes.append((key, grid, new, worst, {1: [], 2: []}))


def _levels(arc, table, grid, count, where):
    """The two stored levels' own tables of an arc measured at two side states, else None."""
    if count == 1:
        return None
    if count != 2:
        raise InputError(f"{where}: refine reads the crossing of two stored levels, the cell has {count}")
    states = arc.get("states")
    if not isinstance(states, list) or len(states) != count:
        held = len(states) if isinstance(states, list) else 0
        raise InputError(f"{where}: the cell has {count} side states and the result holds the levels of {held}")
    levels = []
    for number, state in enumerate(states):
        values = state.get("tables") if isinstance(state, dict) else None
        values = values.get(table) if isinstance(values, dict) else None
        if not isinstance(values, list) or len(values) != len(grid["index_1"]) \
                or any(not isinstance(row, list) or len(row) != len(grid["index_2"]) for row in values):
            raise InputError(f"{where}: side state {number} has no table on the run's grid")
        levels.append(values)
    return levels


def _creases_of(entry, grid, axis, where):
    """Crease cuts of the grids file's entry, which must lie on the grid the run used."""
    creases = list(entry.get(f"creases_{axis}", []))
    lost = [value for value in creases if value not in grid[f"index_{axis}"]]
    if lost:
        raise InputError(f"{where}: the grids file's crease cut {lost[0]:g} is not on the run's index_{axis}; "
                         "run the config again")
    return creases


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
