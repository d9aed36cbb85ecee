import csv
import hashlib
import json
import math
import statistics
import subprocess
from pathlib import Path

from .. import kit
from ..arcs import setup_hold
from ..spice import deck
from ..variation import surface as surfaces_module, variance

KIT_MEDIAN_PCT = 25.0


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
REFERENCE_COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]


class MedianError(Exception):
    pass


def reference_rows(path):
    """The rows of signoff's reference comparison; a missing file, another header or a value that is not a finite
    number fails."""
    path = Path(path)
    if not path.exists():
        raise MedianError(f"{path} is missing, so no kit median can be read")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != REFERENCE_COLUMNS:
            raise MedianError(f"{path}: the header is {header}, not {REFERENCE_COLUMNS}")
        rows = []
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(REFERENCE_COLUMNS):
                raise MedianError(f"{path} line {number}: {len(fields)} fields, not {len(REFERENCE_COLUMNS)}")
            row = dict(zip(REFERENCE_COLUMNS, fields))
            for name in ("own_ps", "kit_ps"):
                try:
                    row[name] = float(row[name])
                except ValueError:
                    raise MedianError(f"{path} line {number}: {name} {row[name]!r} is not a number") from None
                if not math.isfinite(row[name]):
                    raise MedianError(f"{path} line {number}: {name} is {row[name]}")
            rows.append(row)
    return rows


def reference_report(folder, library):
    """signoff's pooled median from the report.json of its reference comparison, which must be of this library."""
    path = folder / "report.json"
    if not path.exists():
        raise MedianError(f"{path} is missing, so signoff's reference comparison did not run")
    try:
        found = json.loads(path.read_text())
        digest = found["inputs"][str(library)]
        pooled = float(found["figures"]["kit_median_error_tt_plain_pct"])
    except (ValueError, KeyError, TypeError) as error:
        raise MedianError(f"{path} does not give the digest of {library} and the pooled median ({error})") from None
    if digest != hashlib.sha256(library.read_bytes()).hexdigest():
        raise MedianError(f"{path} judged another {library} than the one now written")
    return pooled


def cell_medians(rows):
    """{cell: (median error in %, entries)} of each cell's delays and slews against the kit's tables."""
    errors = {}
    for row in rows:
        if row["table"] not in DELAY_TABLES:
            continue
        if not (math.isfinite(row["own_ps"]) and math.isfinite(row["kit_ps"])):
            raise MedianError(f"{row['cell']} {row['arc']} {row['table']} at {row['index']}: own {row['own_ps']} ps "
                              f"against the kit's {row['kit_ps']} ps")
        if row["kit_ps"] == 0:
            raise MedianError(f"{row['cell']} {row['arc']} {row['table']} at {row['index']}: the kit's value is 0")
        errors.setdefault(row["cell"], []).append(100 * abs(row["own_ps"] - row["kit_ps"]) / abs(row["kit_ps"]))
    return {cell: (statistics.median(values), len(values)) for cell, values in errors.items()}


def median_met(median_pct):
    """Whether a cell's own median error against the kit meets the bar; a missing median never does."""
    return math.isfinite(median_pct) and median_pct <= KIT_MEDIAN_PCT


def worst_cell(medians):
    """The cell whose own median error is largest."""
    if not medians:
        raise ValueError("no cell medians to compare")
    for name, value in medians.items():
        if not math.isfinite(value):
            raise ValueError(f"the median of {name} is {value}")
    return max(medians, key=lambda name: medians[name])


def median_verdicts(medians, cells, pending):
    """Messages, exit status and the cells to leave out of the library. A cell whose own median misses the bar
    must stand on the list under signoff's key of a missing cell, and a listed cell must miss."""
    messages, status, leave = [], 0, []
    for cell in cells:
        key = f"tiskew:liberty:{cell}/tt/present"
        if cell not in medians:
            messages.append(f"{cell} has no delay or slew rows in signoff's reference comparison")
            status = 1
            continue
        median, entries = medians[cell]
        figure = f"{cell}: {median:.2f} % over {entries} delay and slew entries against a bar of {KIT_MEDIAN_PCT:g} %"
        if median_met(median):
            messages.append(figure)
            if key in pending:
                messages.append(f"{cell} meets the bar, so {key} must leave signoff/pending")
                status = 1
        elif key in pending:
            messages.append(f"{figure}, missed, so the cell is left out of the library as {key}")
            leave.append(cell)
        else:
            messages.append(f"{figure}, missed, and {key} is not on signoff/pending")
            status = 1
    if medians:
        furthest = worst_cell({cell: value[0] for cell, value in medians.items()})
        messages.append(f"furthest from the kit: {furthest} at {medians[furthest][0]:.2f} %")
    return messages, status, leave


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


def knee_row(setup, found):
    """The knee of one contour in ns, or the status that left it without a value."""
    if found is None:
        return {"status": "not searched"}
    unit = setup.kit_conditions.time_unit
    far_setup, far_hold = found.search.corner
    row = {"status": found.status, "far_setup_ns": far_setup / unit, "far_hold_ns": far_hold / unit,
           "ramp_ns": setup.conditions.ramp(found.search.slew_data) / unit}
    if found.status == "ok":
        knee_setup, knee_hold = setup_hold.knee_point(found)
        row |= {"setup_ns": knee_setup / unit, "hold_ns": knee_hold / unit, "window_ns": (knee_setup + knee_hold) / unit,
                "excess_ns": found.value / unit}
    elif found.status == "shortest complete pulse passes":
        row |= {"shortest_setup_ns": (far_setup + found.search.narrow) / unit,
                "shortest_hold_ns": (far_hold + found.search.narrow) / unit}
    elif found.status == "corner passes":
        row |= {"setup_ns": far_setup / unit, "hold_ns": far_hold / unit, "window_ns": (far_setup + far_hold) / unit,
                "excess_ns": 0.0}
    return row


def results(setup, bench, delay_failures, capacitance, constraint_arcs, contours, pulse_arcs=None):
    cell = setup.cell.name
    shipped = kit.read_kit_tables(setup.paths.liberty, cell)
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
    unit = setup.kit_conditions.time_unit
    for edge, entry in contours.items():
        ends = entry["ends"]
        contour_rows[edge] = {
            "setup_end_ns": ends["setup"].value / unit if ends["setup"].status == "ok" else None,
            "hold_end_ns": ends["hold"].value / unit if ends["hold"].status == "ok" else None,
            "branches": entry.get("branches", {}),
            "knee": knee_row(setup, entry.get("knee")),
        }
    return {
        "cell": cell,
        "delay_failures": [list(failure) for failure in delay_failures],
        "capacitance_pf": {name: value / setup.kit_conditions.capacitive_load_unit for name, value in capacitance.items()},
        "constraints": constraint_rows,
        "contours": contour_rows,
        "pulse_widths": pulse_rows(setup, bench, pulse_arcs or {}, shipped),
    }


def source_revision():
    """The commit of the sources that ran, marked when the work tree differs from it."""
    root = Path(__file__).resolve().parents[2]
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
    made = f"`{command}`"
    if found.get("kit_median") is not None:
        made += " and `tiskew median`"
    lines = [f"# {found['cell']}", "", f"Made by {made} at {source_revision()}.", ""]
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
    lines += ["", "The knee is where the contour crosses the diagonal through the corner of the two far ends, found by one "
              "search along that diagonal. Both skews of the knee pass together. The excess is the distance of each "
              "knee coordinate from its far end, which is the same on both axes along the diagonal. The knee is not "
              "written into the Liberty.", "",
              "| pulse | knee setup (ps) | knee hold (ps) | window (ps) | excess (ps) | data ramp (ps) | note |",
              "|---|---|---|---|---|---|---|"]
    for edge, row in found["contours"].items():
        knee = row.get("knee", {"status": "not searched"})
        if "setup_ns" in knee:
            note = "the corner itself passes" if knee["status"] == "corner passes" else ""
            lines.append(f"| {edge} first | {_ps(knee['setup_ns'])} | {_ps(knee['hold_ns'])} | {_ps(knee['window_ns'])} | "
                         f"{_ps(knee['excess_ns'])} | {_ps(knee['ramp_ns'])} | {note} |")
        elif "shortest_setup_ns" in knee:
            lines.append(f"| {edge} first | n/a | n/a | n/a | n/a | {_ps(knee['ramp_ns'])} | the knee lies where the pulse "
                         f"is incomplete: the shortest complete pulse on the diagonal ({_ps(knee['shortest_setup_ns'])} ps, "
                         f"{_ps(knee['shortest_hold_ns'])} ps) already passes |")
        else:
            lines.append(f"| {edge} first | n/a | n/a | n/a | n/a | {_ps(knee.get('ramp_ns'))} | no value: {knee['status']} |")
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
    median = found.get("kit_median")
    if found["delay_failures"]:
        lines.append(f"{len(found['delay_failures'])} delay entries have no value, so the delay tables are not written.")
    elif median is None:
        lines.append("The kit median is taken by `tiskew median` from signoff's reference comparison, "
                     "which has not run on this report.")
    else:
        lines.append(f"The median error of the {median['entries']} delay and slew entries of this cell against the kit's "
                     f"tt tables is {median['median_pct']:.2f} %, against a bar of {KIT_MEDIAN_PCT:g} %, "
                     f"taken from the rows of signoff's reference comparison of the written library. "
                     f"signoff's median over the whole library is {median['library_pct']:.2f} %.")
        if not median_met(median["median_pct"]):
            lines.append("The cell misses the bar and is left out of the written library.")
    lines += ["", "## Pin capacitance", "", "| measurement | pF |", "|---|---|"]
    for name, value in found["capacitance_pf"].items():
        lines.append(f"| {name} | {value:.6f} |")
    lines.append("")
    return "\n".join(lines)


def _nm(offset):
    return f"{offset:+d} nm" if offset else "0 nm"


def surface_results(cell, section, geometries, intervals, surfaces, pending):
    """The record of one cell's surfaces, with each verdict against the list of unmet figures."""
    messages, status = [], 0
    ranges = {}
    for polarity, interval in intervals.items():
        ranges[polarity] = {"low_nm": interval.low, "high_nm": interval.high,
                            "outside": {str(offset): reason for offset, reason in sorted(interval.outside.items())}}
        for side, covered in (("shortening", interval.low == min(surfaces_module.GRID_NM)),
                              ("lengthening", interval.high == max(surfaces_module.GRID_NM))):
            key = f"spec:range:{section}/{polarity}-{side}"
            if not covered and key not in pending:
                messages.append(f"the {polarity.upper()} {side} side ends at {_nm(interval.low if side == 'shortening' else interval.high)} "
                                f"and {key} is not on signoff/pending")
                status = 1
            elif covered and key in pending:
                messages.append(f"the {polarity.upper()} {side} side covers the grid, so {key} must leave signoff/pending")
                status = 1
    arcs = []
    for (kind, edge), found in surfaces.items():
        timing_type, table = found.arc
        point, worst = found.worst
        record = {"kind": kind, "edge": edge, "timing_type": timing_type, "table": table, "key": found.key,
                  "slew_clock_ps": found.slew_clock / deck.PS, "slew_data_ps": found.slew_data / deck.PS,
                  "problems": found.problems,
                  "grid": [{"nmos_nm": n, "pmos_nm": p, "value_ps": found.measured[(n, p)].value / deck.PS,
                            "status": found.measured[(n, p)].status, "transients": found.measured[(n, p)].transients}
                           for n, p in found.valid if (n, p) in found.measured],
                  "outside": [{"nmos_nm": n, "pmos_nm": p, "reason": reason} for (n, p), reason in found.outside.items()],
                  "unseen": [{"nmos_nm": n, "pmos_nm": p, "value_ps": found.measured[(n, p)].value / deck.PS,
                              "error_ps": found.errors.get((n, p))} for n, p in found.unseen if (n, p) in found.measured],
                  "worst_unseen": {"point_nm": list(point) if point else None, "error_ps": worst}}
        if found.fit is not None:
            record["fit"] = {"coefficients": found.fit.coefficients, "r_squared": found.fit.r_squared,
                             "held_out_ps": found.fit.held_out_error, "held_out_point_nm": list(found.fit.held_out_point)}
        if found.split is not None:
            record["variance"] = {name: getattr(found.split, name) for name in variance.COMPONENTS}
            record["variance"]["exact"] = found.exact
            record["flagged"] = variance.flagged(found.split)
        if found.missed and found.key in pending:
            record["left_out"] = True
            messages.append(f"{found.key}: {surface_miss(found)}, listed, so the arc is left out of the variance results")
        elif found.missed:
            messages.append(f"{found.key}: {surface_miss(found)}, and it is not on signoff/pending")
            status = 1
        elif found.key in pending:
            messages.append(f"{found.key}: the fit is within {surfaces_module.UNSEEN_PS:g} ps at every unseen point "
                            f"(worst {worst:.3f} ps), so it must leave signoff/pending")
            status = 1
        else:
            messages.append(f"{found.key}: the fit is within {surfaces_module.UNSEEN_PS:g} ps at every unseen point "
                            f"(worst {worst:.3f} ps at NMOS {_nm(point[0])}, PMOS {_nm(point[1])})")
        arcs.append(record)
    record = {"cell": cell, "section": section,
              "geometries": [{"model": geometry.model, "width_um": geometry.width, "length_um": geometry.length}
                             for geometry in geometries],
              "range": ranges, "arcs": arcs}
    return record, messages, status


def surface_miss(found):
    if found.problems:
        return "; ".join(found.problems)
    point, worst = found.worst
    return f"the fit misses the direct run by {worst:.3f} ps at NMOS {_nm(point[0])}, PMOS {_nm(point[1])}"


def _number(value, digits=4):
    return "n/a" if value is None or not math.isfinite(value) else f"{value:.{digits}g}"


def render_surfaces(record, command, revision):
    lines = [f"# {record['cell']} process surfaces", "",
             f"Written by `{command}` at {revision}, at the {record['section']} corner. Each arc's far end is searched "
             f"again at every valid point of the 7 by 7 grid of drawn-length offsets (NMOS and PMOS, -30 nm to +30 nm in "
             f"10 nm steps, applied as the BSIM4 XL of every bin) with the partner skew at the far skew, fitted with the "
             f"nine-term polynomial of equation 3 of the variance-equation paper, and checked against direct searches at "
             f"{surfaces_module.UNSEEN_COUNT} off-grid points that the fit never saw. Offsets are in nm and responses in ps.",
             "", "## Model range", "",
             "A DC operating point of every device geometry of the cell, with gate and drain at the full supply, at "
             "each grid offset of one polarity with the other at zero. An offset is valid when ngspice runs it and the "
             "saturation current of every geometry rises at each step as the channel shortens and falls as it lengthens.",
             "", "| polarity | valid offsets | left out |", "|---|---|---|"]
    for polarity, entry in record["range"].items():
        outside = "; ".join(f"{int(offset):+d} nm: {reason}" for offset, reason in entry["outside"].items()) or "none"
        lines.append(f"| {polarity.upper()} | {_nm(entry['low_nm'])} to {_nm(entry['high_nm'])} | {outside} |")
    widths = ", ".join(f"{geometry['model'].removeprefix('sky130_fd_pr__')} W {geometry['width_um']:g} µm"
                       for geometry in record["geometries"])
    lines += ["", f"Geometries checked (drawn length 0.15 µm): {widths}.", "",
              "## Surfaces", "",
              "| arc | slews (ps) | nominal far end (ps) | grid points | r² | worst held-out grid point | worst unseen point | verdict |",
              "|---|---|---|---|---|---|---|---|"]
    for arc in record["arcs"]:
        name = f"{arc['timing_type']} {arc['table']}"
        fitted = arc.get("fit")
        held = f"{fitted['held_out_ps']:.3f} ps at ({fitted['held_out_point_nm'][0]:g}, {fitted['held_out_point_nm'][1]:g})" if fitted else "n/a"
        worst = arc["worst_unseen"]
        unseen = (f"{abs(worst['error_ps']):.3f} ps at ({worst['point_nm'][0]:+d}, {worst['point_nm'][1]:+d})"
                  if worst["point_nm"] else "n/a")
        verdict = "left out" if arc.get("left_out") else ("missed" if arc["problems"] or not worst["point_nm"]
                                                           or abs(worst["error_ps"]) > surfaces_module.UNSEEN_PS else "within 2 ps")
        nominal = next((point["value_ps"] for point in arc["grid"] if point["nmos_nm"] == point["pmos_nm"] == 0), None)
        lines.append(f"| {name} | {arc['slew_clock_ps']:g}, {arc['slew_data_ps']:g} | {_number(nominal, 5)} | {len(arc['grid'])} | "
                     f"{_number(fitted['r_squared'], 6) if fitted else 'n/a'} | {held} | {unseen} | {verdict} |")
        for problem in arc["problems"]:
            lines.append(f"| | | | {problem} | | | | |")
    lines += ["", "## Coefficients", "", "Units are ps per nm to the power of each term's order.", "",
              "| arc | " + " | ".join("ABCDEFGHI") + " |", "|---|" + "---|" * 9]
    for arc in record["arcs"]:
        if "fit" in arc:
            lines.append(f"| {arc['timing_type']} {arc['table']} | "
                         + " | ".join(f"{arc['fit']['coefficients'][name]:.4g}" for name in "ABCDEFGHI") + " |")
    lines += ["", "## Variance", "",
              "Equation 2 as printed with σ = 10 nm for both inputs, split as Table II of the paper splits it (ps², with "
              "the share of the complete equation), beside the exact variance of the same cubic in Gaussian inputs. An "
              "arc is flagged when its first-order sigma is smaller than its third-order sigma.", "",
              "| arc | first order | second order | complete | mixed | NMOS alone | PMOS alone | exact | σ first, complete (ps) | flag |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for arc in record["arcs"]:
        found = arc.get("variance")
        if not found:
            continue
        third = found["third"]
        cells = [f"{found[name]:.4g} ({100 * found[name] / third:.2f} %)"
                 for name in ("first", "second", "third", "mixed", "x_alone", "y_alone")]
        lines.append(f"| {arc['timing_type']} {arc['table']} | " + " | ".join(cells) + f" | {found['exact']:.4g} | "
                     f"{math.sqrt(found['first']):.3f}, {math.sqrt(third):.3f} | {'flagged' if arc['flagged'] else 'no'} |")
    lines += ["", "The fit sees the PMOS offsets of the valid interval only, so where that interval stops at zero the "
              "PMOS terms are fitted on one side of the nominal point, and equation 2 and the exact figure integrate the "
              "cubic over the whole Gaussian, including offsets that the kit's models do not cover.", ""]
    return "\n".join(lines)
