import math
import statistics
from pathlib import Path

from . import findings

BAR = 40
MOST_BINS = 1000
EDGE = 1e-9
SIZE_INCHES = (8, 5)
DPI = 100


class HistogramError(ValueError):
    pass


def _checked(values):
    values = list(values)
    if not values:
        raise HistogramError("no values to count")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HistogramError(f"{value!r} is not a finite number")
    return [float(value) for value in values]


def _index(value, width):
    # a value within rounding of an edge goes to the bin above it, because 0.3 / 0.1 is 2.9999999999999996
    ratio = value / width
    nearest = round(ratio)
    if abs(ratio - nearest) <= EDGE * max(1.0, abs(ratio)):
        return int(nearest)
    return math.floor(ratio)


def bins(values, width):
    """(low, high, count) of every bin from the lowest value to the highest, each width wide and starting on a
    multiple of width. A value on an edge counts in the bin above it."""
    values = _checked(values)
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not (math.isfinite(width) and width > 0):
        raise HistogramError(f"the bin width is {width!r}, not a positive number")
    indices = [_index(value, width) for value in values]
    low, high = min(indices), max(indices)
    if high - low >= MOST_BINS:
        raise HistogramError(f"a width of {width:g} would need {high - low + 1} bins")
    counts = [0] * (high - low + 1)
    for index in indices:
        counts[index - low] += 1
    return [(index * width, (index + 1) * width, counts[index - low]) for index in range(low, high + 1)]


def percentile(values, share):
    """Linear interpolation between the closest ranks, as numpy's default."""
    ordered = sorted(_checked(values))
    position = share * (len(ordered) - 1)
    below = math.floor(position)
    above = min(below + 1, len(ordered) - 1)
    return ordered[below] + (position - below) * (ordered[above] - ordered[below])


def summary(values):
    values = _checked(values)
    return {"count": len(values), "median": statistics.median(values), "p10": percentile(values, 0.1),
            "p90": percentile(values, 0.9)}


def text(title, values, width, unit):
    """A text histogram with one line per bin, then the count, median and the 10th and 90th percentiles."""
    found = bins(values, width)
    figures = summary(values)
    tallest = max(count for _, _, count in found)
    ranges = [f"{low:g} to {high:g} {unit}" for low, high, _ in found]
    span = max(len(label) for label in ranges)
    digits = len(str(tallest))
    lines = [title]
    for label, (_, _, count) in zip(ranges, found):
        bar = "#" * (math.ceil(BAR * count / tallest) if count else 0)
        lines.append(f"{label:>{span}} {count:>{digits}} {bar}".rstrip())
    lines.append(f"count {figures['count']}, median {figures['median']:.2f} {unit}, "
                 f"10th percentile {figures['p10']:.2f} {unit}, 90th percentile {figures['p90']:.2f} {unit}")
    return "\n".join(lines)


def png(path, title, values, width, unit):
    """One bar chart of the bins with the median marked, written by Agg."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    found = bins(values, width)
    middle = statistics.median(_checked(values))
    figure = Figure(figsize=SIZE_INCHES, dpi=DPI)
    canvas = FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.bar([low for low, _, _ in found], [count for _, _, count in found], width=width, align="edge",
             color="tab:blue", edgecolor="black", linewidth=0.5)
    axes.axvline(middle, color="tab:red", linestyle="--", label=f"median {middle:.2f} {unit}")
    axes.set_xlabel(f"difference against the kit ({unit})")
    axes.set_ylabel("entries")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.set_title(title)
    axes.legend()
    figure.tight_layout()
    path = Path(path)
    canvas.print_png(str(path))
    return path


# the differences

def constraint_differences(cells):
    """shipped − measured in ps at every common grid entry of every arc of the cells."""
    return [entry["difference_ps"] for cell in cells for arc in findings.arcs(cell)
            for entry in findings.compare(cell, arc)["entries"]]


def relative_differences(path):
    """{table: [100 × (own − kit) / kit]} of the delay and slew rows of signoff's reference comparison."""
    from . import DELAY_TABLES, reference_rows

    found = {table: [] for table in DELAY_TABLES}
    for row in reference_rows(path):
        if row["table"] not in found:
            continue
        if row["kit_ps"] == 0:
            raise HistogramError(f"{row['cell']} {row['arc']} {row['table']} at {row['index']}: the kit's value is 0")
        found[row["table"]].append(100 * (row["own_ps"] - row["kit_ps"]) / row["kit_ps"])
    if not any(found.values()):
        raise HistogramError(f"{path} holds no delay or slew rows")
    return found


def section(cells, reference_path, folder, constraint_width_ps=2.0, delay_width_pct=2.0):
    """The histograms as markdown, with both charts written into folder and linked by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    constraints = constraint_differences(cells)
    delays = relative_differences(reference_path)
    pooled = [value for values in delays.values() for value in values]

    constraint_title = "Constraint differences, shipped − measured"
    delay_title = "Delay and slew differences, own against kit"
    png(folder / "constraint_differences.png", constraint_title, constraints, constraint_width_ps, "ps")
    png(folder / "delay_differences.png", delay_title, pooled, delay_width_pct, "%")

    lines = ["## Differences against the kit", "",
             "Constraint differences are shipped − measured in ps at every common grid entry of every arc. Delay and "
             "slew differences are 100 × (own − kit) / kit in percent, taken from the rows of signoff's reference "
             "comparison of the written library and pooled over the four tables.", "",
             f"![{constraint_title}](constraint_differences.png)", "", "```", text(constraint_title, constraints,
                                                                                    constraint_width_ps, "ps"), "```", "",
             f"![{delay_title}](delay_differences.png)", "", "```", text(delay_title, pooled, delay_width_pct, "%"),
             "```", "", "| table | entries | median (%) | 10th percentile (%) | 90th percentile (%) |",
             "|---|---|---|---|---|"]
    for table, values in delays.items():
        if values:
            figures = summary(values)
            lines.append(f"| {table} | {figures['count']} | {figures['median']:.2f} | {figures['p10']:.2f} | "
                         f"{figures['p90']:.2f} |")
        else:
            lines.append(f"| {table} | 0 | n/a | n/a | n/a |")
    lines.append("")
    return "\n".join(lines)
