import math
import statistics
import subprocess
from pathlib import Path

from . import kit

KIT_MEDIAN_PCT = 25.0


def kit_errors(ours, theirs):
    """Relative errors of our entries against the kit's at the same index points."""
    errors = []
    index_1, index_2, values = theirs
    for row_number, x in enumerate(ours["index_1"]):
        for column_number, y in enumerate(ours["index_2"]):
            if x in index_1 and y in index_2:
                wanted = values[index_1.index(x)][index_2.index(y)]
                given = ours["values"][row_number][column_number]
                errors.append(abs(given - wanted) / max(abs(wanted), 1e-15))
    return errors


def median_met(median_pct):
    """Whether a cell's own median error against the kit meets the bar; a missing median never does."""
    return math.isfinite(median_pct) and median_pct <= KIT_MEDIAN_PCT


def worst_cell(medians):
    """The cell whose own median error is largest."""
    if not medians:
        raise ValueError("no cell medians to compare")
    return max(medians, key=lambda name: medians[name])


def pulse_rows(setup, bench, pulse_arcs, shipped):
    """Each pulse table beside the kit's value and the clock ramp at the same slews."""
    unit = setup.kit_conditions.time_unit
    rows = []
    for kind, result in pulse_arcs.items():
        theirs = shipped.get((bench.related, bench.related, "min_pulse_width", result.table))
        kit_values = []
        for slew in result.index_1:
            kit_values.append(theirs[2][0][list(theirs[0]).index(slew)] if theirs and slew in theirs[0] else None)
        rows.append({"pulse": kind, "table": result.table, "index_1": result.index_1, "values": result.values,
                     "kit": kit_values, "ramp": [setup.conditions.ramp(slew * unit) / unit for slew in result.index_1],
                     "failures": [list(failure) for failure in result.failures], "checks": result.checks,
                     "misses": [list(miss) for miss in result.misses]})
    return rows


def results(setup, bench, delays, delay_failures, capacitance, constraint_arcs, contours, pulse_arcs=None):
    cell = setup.cell.name
    shipped = kit.read_kit_tables(setup.paths.liberty, cell)
    delay_arc = next(arc for arc in setup.cell.arcs if arc.timing_type in ("rising_edge", "falling_edge"))
    errors = []
    for name, table in delays.items():
        theirs = shipped.get((delay_arc.pin, delay_arc.related_pin, delay_arc.timing_type, name))
        if theirs and not delay_failures:
            errors += kit_errors(table, theirs)
    median = 100 * statistics.median(errors) if errors else math.nan
    constraint_rows = []
    for (kind, edge), result in constraint_arcs.items():
        theirs = shipped.get((bench.pin, bench.related, result.timing_type, result.table))
        kit_value = None
        if theirs and result.values:
            index_1, index_2, values = theirs
            if 0.01 in index_1 and 0.01 in index_2 and 0.01 in result.index_1 and 0.01 in result.index_2:
                kit_value = values[index_1.index(0.01)][index_2.index(0.01)]
        constraint_rows.append({
            "search": f"{kind}/{edge}", "timing_type": result.timing_type, "table": result.table,
            "index_1": result.index_1, "index_2": result.index_2, "values": result.values,
            "failures": result.failures, "checks": result.checks,
            "misses": [list(miss) for miss in result.misses], "kit_corner": kit_value,
        })
    contour_rows = {}
    for edge, entry in contours.items():
        ends = entry["ends"]
        contour_rows[edge] = {
            "setup_end_ns": ends["setup"].value / setup.kit_conditions.time_unit if ends["setup"].status == "ok" else None,
            "hold_end_ns": ends["hold"].value / setup.kit_conditions.time_unit if ends["hold"].status == "ok" else None,
            "branches": entry.get("branches", {}),
        }
    return {
        "cell": cell,
        "kit_median_pct": median,
        "kit_median_entries": len(errors),
        "kit_median_met": median_met(median),
        "delay_failures": [list(failure) for failure in delay_failures],
        "capacitance_pf": {name: value / setup.kit_conditions.capacitive_load_unit for name, value in capacitance.items()},
        "constraints": constraint_rows,
        "contours": contour_rows,
        "pulse_widths": pulse_rows(setup, bench, pulse_arcs or {}, shipped),
    }


def source_revision():
    """The commit of the sources that ran, marked when the work tree differs from it."""
    root = Path(__file__).resolve().parent.parent
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "tiskew"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git work tree"
    return f"commit {commit}" + (" with uncommitted changes to tiskew/" if changed else "")


def _ps(value_ns):
    return "n/a" if value_ns is None or (isinstance(value_ns, float) and math.isnan(value_ns)) else f"{value_ns * 1000:.2f}"


def render(found, command):
    lines = [f"# {found['cell']}", "", f"Made by `{command}` at {source_revision()}.", ""]
    lines += ["## Constraints", "",
              "Values are the far ends of the contour in ps, rows by clock slew and columns by data slew (ns).", ""]
    for row in found["constraints"]:
        lines.append(f"### {row['timing_type']} {row['table']} (pulse {row['search']})")
        lines.append("")
        lines.append("| clock slew | " + " | ".join(f"{y:g}" for y in row["index_2"]) + " |")
        lines.append("|---|" + "---|" * len(row["index_2"]))
        for x, values in zip(row["index_1"], row["values"]):
            lines.append(f"| {x:g} | " + " | ".join(_ps(value) for value in values) + " |")
        lines.append("")
        if row["kit_corner"] is not None:
            lines.append(f"The kit's value at 0.01 ns on both pins is {row['kit_corner'] * 1000:.2f} ps.")
        if row["failures"]:
            lines.append("Searches without a value: " + ", ".join(f"({x:g}, {y:g}) {status}" for x, y, status in row["failures"]) + ".")
        checked = len(row["checks"])
        if row["misses"]:
            lines.append(f"Interpolation misses the direct search at {len(row['misses'])} of {checked} off-grid points: "
                         + ", ".join(f"({x:g}, {y:g}) direct {direct * 1000:.2f} ps, table {estimate * 1000:.2f} ps"
                                     for x, y, direct, estimate in row["misses"]) + ".")
        elif checked:
            lines.append(f"Interpolation lies within 5 % or 2 ps of the direct search at all {checked} off-grid points.")
        lines.append("")
    lines += ["## Contours at the study slews", "",
              "| pulse | setup far end (ps) | hold far end (ps) | setup branch points | ends by | converged | hold branch points | ends by | converged |",
              "|---|---|---|---|---|---|---|---|---|"]
    for edge, row in found["contours"].items():
        setup_branch = row["branches"].get("setup", {})
        hold_branch = row["branches"].get("hold", {})
        lines.append(f"| {edge} first | {_ps(row['setup_end_ns'])} | {_ps(row['hold_end_ns'])} | "
                     f"{len(setup_branch.get('points', []))} | {setup_branch.get('end', 'n/a')} | {setup_branch.get('converged', False)} | "
                     f"{len(hold_branch.get('points', []))} | {hold_branch.get('end', 'n/a')} | {hold_branch.get('converged', False)} |")
    for edge, row in found["contours"].items():
        for kind, other in (("setup", "hold"), ("hold", "setup")):
            points = row["branches"].get(kind, {}).get("points", [])
            if not points:
                continue
            lines += ["", f"{edge.capitalize()}-first pulse, {kind} branch (ps):", "",
                      f"| {other} skew | {kind} skew | window |", "|---|---|---|"]
            lines += [f"| {partner * 1000:.2f} | {value * 1000:.3f} | {(partner + value) * 1000:.2f} |" for partner, value in points]
    lines += ["", "## Clock pulse width", "",
              "Each width is the wider of the pulses that store a 1 and a 0, between the 50 % points, in ps. "
              "A pulse narrower than the clock ramp is a triangle that stops short of the rail.", ""]
    for row in found.get("pulse_widths", []):
        lines += [f"### {row['pulse']} pulse, {row['table']}", "", "| clock slew (ns) | width | kit | clock ramp |",
                  "|---|---|---|---|"]
        for slew, value, kit_value, ramp in zip(row["index_1"], row["values"], row["kit"], row["ramp"]):
            lines.append(f"| {slew:g} | {_ps(value)} | {_ps(kit_value)} | {_ps(ramp)} |")
        lines.append("")
        if row["failures"]:
            lines.append("Searches without a value: " + ", ".join(f"{failure[0]:g} ns ({failure[2]})" for failure in row["failures"]) + ".")
        elif row["misses"]:
            lines.append(f"Interpolation misses the direct search at {len(row['misses'])} of {len(row['checks'])} midpoints: "
                         + ", ".join(f"{slew:g} ns direct {direct * 1000:.2f} ps, table {estimate * 1000:.2f} ps"
                                     for slew, _, direct, estimate in row["misses"]) + ".")
        elif row["checks"]:
            lines.append(f"Interpolation lies within 5 % or 2 ps of the direct search at all {len(row['checks'])} midpoints.")
        lines.append("")
    lines += ["## Clock to output", ""]
    if found["delay_failures"]:
        lines.append(f"{len(found['delay_failures'])} delay entries have no value, so the delay tables are not written.")
    else:
        lines.append(f"The median error of the {found['kit_median_entries']} delay and slew entries against the kit's tt tables "
                     f"is {found['kit_median_pct']:.1f} %, against a bar of {KIT_MEDIAN_PCT:g} %.")
    lines += ["", "## Pin capacitance", "", "| measurement | pF |", "|---|---|"]
    for name, value in found["capacitance_pf"].items():
        lines.append(f"| {name} | {value:.6f} |")
    lines.append("")
    return "\n".join(lines)
