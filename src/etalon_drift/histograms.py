import math
from pathlib import Path

from .errors import InputError

BINS = 10
SHADES = ("0.35", "0.7", "0.55", "0.15")


def histogram(values, bins=BINS, span=None):
    """Counts in equal bins from the least value to the greatest, one bin when all are equal. With a span
    (low, high), the bins cover it and two open bins at the ends count the values beyond."""
    low, high = span or (min(values), max(values))
    inside = [value for value in values if low <= value <= high]
    if high == low:
        rows = [(low, high, len(inside))]
    else:
        width = (high - low) / bins
        counts = [0] * bins
        for value in inside:
            counts[min(int((value - low) / width), bins - 1)] += 1
        rows = [(low + n * width, low + (n + 1) * width if n < bins - 1 else high, count)
                for n, count in enumerate(counts)]
    if span is None:
        return rows
    return [(-math.inf, low, sum(value < low for value in values))] + rows \
        + [(high, math.inf, sum(value > high for value in values))]


def common_bins(series, bins=BINS, limit=None):
    """One histogram a series on the same bins, over the values of all of them, within -limit to +limit
    when a limit is given. End bins that are empty in every series are dropped."""
    values = [value for one in series for value in one]
    low, high = min(values), max(values)
    if limit is not None:
        low, high = max(low, -limit), min(high, limit)
        if low > high:
            low, high = (-limit, -limit) if high < -limit else (limit, limit)
    columns = [histogram(one, bins, (low, high)) for one in series]
    keep = [n for n in range(len(columns[0]))
            if not math.isinf(columns[0][n][0] + columns[0][n][1]) or any(column[n][2] for column in columns)]
    return [[column[n] for n in keep] for column in columns]


def text_columns(columns, width=40):
    """Histograms on the same bins as text bars side by side, all on one scale."""
    most = max(count for column in columns for _, _, count in column) or 1
    digits = [max(len(str(count)) for _, _, count in column) for column in columns]
    lines = []
    for n, (low, high, _) in enumerate(columns[0]):
        bars = [f"{'#' * max(1 if count else 0, round(width * count / most)):<{width}} {count:<{size}}"
                for (_, _, count), size in zip((column[n] for column in columns), digits)]
        lines.append(f"{low:+10.3f} to {high:+10.3f} | " + " | ".join(bars).rstrip())
    return lines


def text_histogram(values, width=40):
    return text_columns([histogram(values)], width)


def draw(panels, title, xlabel, path):
    """Histograms as one PNG, a panel each: panels are (name, [(label, rows)]) with the rows of every label
    on the same bins. Open end bins are drawn hatched, one bin wide, beyond the others."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    if not panels:
        raise InputError("no histogram to draw")
    figure, axes = plt.subplots(1, len(panels), figsize=(4 * len(panels), 3.2), squeeze=False)
    for axis, (name, series) in zip(axes[0], panels):
        finite = [(low, high) for low, high, _ in series[0][1] if not math.isinf(low + high)]
        step = max((high - low for low, high in finite), default=0.0) or 1.0
        for number, (_, rows) in enumerate(series):
            for low, high, count in rows:
                hatch = None
                if math.isinf(low):
                    low, high, hatch = high - step, high, "//"
                elif math.isinf(high):
                    low, high, hatch = low, low + step, "//"
                elif low == high:
                    low, high = low - 0.5, high + 0.5
                share = (high - low) / len(series)
                axis.bar(low + number * share, count, width=share, align="edge", hatch=hatch,
                         color=SHADES[number % len(SHADES)], edgecolor="0.1" if hatch else None)
        axis.set_title(name)
        axis.set_xlabel(xlabel)
        axis.set_ylabel("points")
        if len(series) > 1:
            handles = [plt.Rectangle((0, 0), 1, 1, color=SHADES[number % len(SHADES)])
                       for number in range(len(series))]
            axis.legend(handles, [label for label, _ in series], fontsize="small")
    figure.suptitle(title)
    figure.tight_layout()
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, dpi=100, metadata={"Software": None})
    except OSError as error:
        raise InputError(f"{path}: the histograms cannot be written ({error})") from None
    finally:
        plt.close(figure)
    return path
