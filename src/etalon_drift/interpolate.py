import math
from bisect import bisect_right
from numbers import Real

from .errors import InputError

# This follows Table::findValue and findValueIndex in OpenSTA's liberty/TableModel.cc (Table2::findValue,
# Table1::findValue and TableAxis::findAxisIndex in older releases). Each axis picks the interval by
# bisection, a point at or below the first index takes the first interval and one at or above the last
# takes the last, and the same weights then extrapolate linearly outside the grid, never clamping.
# An axis with a single index is constant along it. OpenSTA 3.1.0 only warns about a non-increasing
# index and then bisects it anyway, so such an index is refused here.


def point(value, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise InputError(f"{name} {value!r} is not a finite number")
    return float(value)


def checked_index(index, name):
    if isinstance(index, (str, bytes)):
        raise InputError(f"{name} {index!r} is not a list of numbers")
    try:
        numbers = [point(value, f"{name} entry") for value in index]
    except TypeError:
        raise InputError(f"{name} {index!r} is not a list of numbers") from None
    if not numbers:
        raise InputError(f"{name} is empty")
    for lower, upper in zip(numbers, numbers[1:]):
        if upper <= lower:
            raise InputError(f"{name} {numbers} is not strictly increasing ({lower:g} then {upper:g})")
    return numbers


def checked_row(row, size, name):
    if isinstance(row, (str, bytes)):
        raise InputError(f"{name} {row!r} is not a list of numbers")
    try:
        numbers = [point(value, f"{name} entry") for value in row]
    except TypeError:
        raise InputError(f"{name} {row!r} is not a list of numbers") from None
    if len(numbers) != size:
        raise InputError(f"{name} holds {len(numbers)} entries, its index holds {size}")
    return numbers


def interval(index, x):
    """Lower point of the interval used for x, and x's fraction of it (below 0 or above 1 outside)."""
    if len(index) == 1:
        return 0, 0.0
    if x <= index[0]:
        lower = 0
    elif x >= index[-1]:
        lower = len(index) - 2
    else:
        lower = bisect_right(index, x) - 1
    return lower, (x - index[lower]) / (index[lower + 1] - index[lower])


def lookup_1d(index, values, x):
    index = checked_index(index, "index")
    values = checked_row(values, len(index), "values")
    x = point(x, "lookup point")

    lower, fraction = interval(index, x)
    if len(index) == 1:
        return values[0]
    return (1 - fraction) * values[lower] + fraction * values[lower + 1]


def lookup(index_1, index_2, values, x1, x2):
    """Value of a two-axis table, values[i][j] at index_1[i] and index_2[j], at (x1, x2)."""
    index_1 = checked_index(index_1, "index_1")
    index_2 = checked_index(index_2, "index_2")
    if isinstance(values, (str, bytes)):
        raise InputError(f"values {values!r} is not a list of rows")
    try:
        rows = list(values)
    except TypeError:
        raise InputError(f"values {values!r} is not a list of rows") from None
    if len(rows) != len(index_1):
        raise InputError(f"values holds {len(rows)} rows, index_1 holds {len(index_1)}")
    table = [checked_row(row, len(index_2), f"values row {number}") for number, row in enumerate(rows)]
    x1 = point(x1, "index_1 lookup point")
    x2 = point(x2, "index_2 lookup point")

    # ONE-POINT AXES
    if len(index_1) == 1:
        return lookup_1d(index_2, table[0], x2)
    if len(index_2) == 1:
        return lookup_1d(index_1, [row[0] for row in table], x1)

    # BILINEAR
    row, fraction_1 = interval(index_1, x1)
    column, fraction_2 = interval(index_2, x2)
    return ((1 - fraction_1) * (1 - fraction_2) * table[row][column]
            + fraction_1 * (1 - fraction_2) * table[row + 1][column]
            + fraction_1 * fraction_2 * table[row + 1][column + 1]
            + (1 - fraction_1) * fraction_2 * table[row][column + 1])
