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


def grouped(axis, name, groups, series):
    width = 0.8 / max(len(series), 1)
    for number, (label, values) in enumerate(series):
        for position, value in enumerate(values):
            if value is not None:
                axis.bar(position + number * width, value, width=width, align="edge",
                         color=SHADES[number % len(SHADES)], hatch="//" if number % 2 else None, edgecolor="0.1",
                         label=label if position == 0 else None)
    axis.axhline(0.0, color="0.1", linewidth=0.8)
    axis.set_xticks([position + 0.4 for position in range(len(groups))], groups, rotation=20, fontsize="small")
    axis.set_title(name)
    axis.legend(fontsize="x-small")


def draw(panels, title, xlabel, path, bars=None):
    """Histograms as one PNG, a panel each: panels are (name, [(label, rows)]) with the rows of every label
    on the same bins. Open end bins are drawn hatched, one bin wide, beyond the others. bars, when given, is
    (name, groups, [(label, [value or None a group])]), drawn as grouped bars in a last panel."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    if not panels:
        raise InputError("no histogram to draw")
    count = len(panels) + (1 if bars else 0)
    figure, axes = plt.subplots(1, count, figsize=(4 * count, 3.2), squeeze=False)
    if bars:
        grouped(axes[0][-1], *bars)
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
