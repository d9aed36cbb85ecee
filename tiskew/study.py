import math
import os
import shutil
import statistics
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import benches, characterise, kit, report
from .arcs import setup_hold
from .spice import jobs
from .report import variation as variation_report
from .variation import models, surface, variance
from .search import CONVERGED

METHODS = ("bisection", "illinois")
NAMES = {"bisection": "bisection of the first build", "illinois": "Illinois regula falsi"}


def compare_searches(setup, bench, build):
    """Both searches over the cell's committed grid and off-grid sample, each from an empty cache."""
    runs = {}
    for method in METHODS:
        folder = Path(build) / "study" / "searches" / method
        shutil.rmtree(folder, ignore_errors=True)
        started = time.monotonic()
        _, operating = setup_hold.constraint_tables(setup, bench, folder, method=method)
        runs[method] = (operating, time.monotonic() - started)
    return summary(runs, setup.kit_conditions.time_unit)


def summary(runs, unit):
    """Transients a search, wall time and the largest difference between the two searches' values."""
    figures = {"methods": {}, "workers": jobs.workers(), "cores": os.cpu_count()}
    for method, (operating, seconds) in runs.items():
        counts = [found.transients for found in operating.history]
        if not counts or any(count <= 0 for count in counts):
            raise ValueError(f"the {method} run has a search without a transient count")
        failed = {"/".join(map(str, key)): found.status for key, found in operating.measured.items() if found.status != "ok"}
        figures["methods"][method] = {"searches": len(counts), "entries": len(operating.measured),
                                      "mean": statistics.fmean(counts), "worst": max(counts),
                                      "transients": sum(counts), "seconds": seconds, "without_value": failed}
    first, second = (runs[method][0].measured for method in METHODS)
    if set(first) != set(second):
        raise ValueError("the two searches measured different entries")
    differences = []
    for key in first:
        if first[key].status == "ok" and second[key].status == "ok":
            differences.append((abs(first[key].value - second[key].value) / unit * 1000, key))
    if not differences:
        raise ValueError("no entry has a value from both searches")
    worst, key = max(differences)
    figures["difference_ps"] = worst
    figures["difference_at"] = key
    figures["compared"] = len(differences)
    bound = CONVERGED / unit * 1000
    figures["beyond"] = sorted(((difference, key) for difference, key in differences if difference > bound), reverse=True)
    return figures


def render(figures, cell, pin, command, revision):
    lines = [f"# Constraint search counts of {cell}", "",
             f"Made by `{command}` at {revision}, with {figures['workers']} ngspice sessions at once on a machine of "
             f"{figures['cores']} cores.", "",
             f"Both searches ran over the committed constraint grid of {pin} and its fixed off-grid sample, each from "
             "an empty cache and with the same warm brackets. A search's transients count its reference, both bracket "
             "ends, every trial inside and every retry of an aborted transient; a warm search that was run again from "
             "the cold bracket counts as two searches.", "",
             "| search | searches | mean transients | worst | all transients | wall time (s) | entries without a value |",
             "|---|---|---|---|---|---|---|"]
    for method in METHODS:
        entry = figures["methods"][method]
        lines.append(f"| {NAMES[method]} | {entry['searches']} | {entry['mean']:.2f} | {entry['worst']} | "
                     f"{entry['transients']} | {entry['seconds']:.0f} | {len(entry['without_value'])} |")
    first, second = (figures["methods"][method] for method in METHODS)
    kind, edge, slew_clock, slew_data = figures["difference_at"]
    lines += ["", f"The Illinois search takes {second['mean'] / first['mean']:.2f} times the transients of the "
              f"bisection on average and {second['seconds'] / first['seconds']:.2f} times its wall time. Over the "
              f"{figures['compared']} entries with a value from both, the largest difference is "
              f"{figures['difference_ps']:.4f} ps ({kind} {edge}, clock slew {slew_clock * 1e12:g} ps, data slew "
              f"{slew_data * 1e12:g} ps)."]
    beyond = figures["beyond"]
    lines += ["", f"Entries further apart than the convergence bound of {CONVERGED * 1e12:g} ps: "
              f"{len(beyond)} of {figures['compared']}."]
    if beyond:
        lines += ["", "| arc | clock slew (ps) | data slew (ps) | difference (ps) |", "|---|---|---|---|"]
        for difference, (kind, edge, slew_clock, slew_data) in beyond:
            lines.append(f"| {kind} {edge} | {slew_clock * 1e12:g} | {slew_data * 1e12:g} | {difference:.4f} |")
    lines.append("")
    for method in METHODS:
        for key, status in sorted(figures["methods"][method]["without_value"].items()):
            lines.append(f"- {NAMES[method]} gave no value at {key}: {status}")
    return "\n".join(lines) + "\n"


# the study over a list of cells

@dataclass
class CellStudy:
    name: str
    findings: dict                  # the cell as the findings report reads it
    surfaces: dict                  # the record of report.surface_results
    montecarlo: dict
    devices: list
    messages: list = field(default_factory=list)
    status: int = 0


def montecarlo_arc(surfaces):
    """The arc whose complete third-order variance is largest, ties to the earlier arc of surface.ARCS."""
    fitted = [arc for arc in surface.ARCS if arc in surfaces and not surfaces[arc].missed]
    if not fitted:
        raise ValueError("no arc of the cell has a fitted surface")
    for arc in fitted:
        if not math.isfinite(surfaces[arc].split.third):
            raise ValueError(f"{surfaces[arc].key} has a variance of {surfaces[arc].split.third}")
    return max(fitted, key=lambda arc: (surfaces[arc].split.third, -surface.ARCS.index(arc)))


def _table(index_1, index_2, values):
    return {"clock_ns": list(index_1), "data_ns": list(index_2),
            "values_ns": [[value if value is not None and math.isfinite(value) else None for value in row] for row in values]}


def _holes(intervals):
    return [f"{polarity.upper()} {offset:+d} nm: {reason}" for polarity in models.POLARITIES
            for offset, reason in sorted(intervals[polarity].outside.items())]


def _knee(setup, contours, edge):
    """The knee of one pulse in ns, or None with the status that left it without one."""
    row = report.knee_row(setup, (contours.get(edge) or {}).get("knee"))
    if "setup_ns" in row:
        return [row["setup_ns"], row["hold_ns"]], None
    return None, row["status"]


def cell_findings(setup, bench, constraint_arcs, contours, intervals, surfaces, montecarlo_record, device_records, unit,
                  in_library):
    shipped = kit.read_kit_tables(setup.paths.liberty, setup.cell.name)
    arcs = []
    for (kind, edge), result in constraint_arcs.items():
        theirs = shipped.get((bench.pin, bench.related, result.timing_type, result.table))
        knee, knee_status = _knee(setup, contours, edge)
        entry = {"kind": kind, "edge": edge, "timing_type": result.timing_type, "table": result.table,
                 "measured": _table(result.index_1, result.index_2, result.values),
                 "kit": _table(*theirs) if theirs else None, "knee_ns": knee, "knee_status": knee_status,
                 "surface": None, "montecarlo": None, "devices": None}
        found = surfaces.get((kind, edge))
        if found is not None and not found.missed:
            entry["surface"] = {"slews_ns": [found.slew_clock / unit, found.slew_data / unit],
                                "nominal_ns": found.measured[(0, 0)].value / unit,
                                "variance_ps2": {name: getattr(found.split, name) for name in
                                                 ("first", "second", "third", "mixed", "x_alone", "y_alone")},
                                "exact_ps2": found.exact, "flagged": variance.flagged(found.split),
                                "worst_unseen_ps": found.worst[1]}
        if montecarlo_record and (montecarlo_record["kind"], montecarlo_record["edge"]) == (kind, edge) \
                and "sample_ps2" in montecarlo_record:
            record = montecarlo_record
            entry["montecarlo"] = {"valid": record["valid"], "outside": record["outside"],
                                   "sample_ps2": record["sample_ps2"], "interval_ps2": record["interval_ps2"],
                                   "eq2_ps2": record["eq2_ps2"], "eq2_inside": record["eq2_inside"],
                                   "truncated_ps2": record["truncated_ps2"],
                                   "truncated_inside": record["truncated_inside"],
                                   "resolution": record["resolution"], "worst_draw_ps": record["worst_draw"]["error_ps"]}
        devices = device_records.get((kind, edge))
        if devices is not None:
            entry["devices"] = [{key: item[key] for key in ("device", "model", "polarity", "width_um",
                                                            "sensitivity_ps_per_nm")} for item in devices["devices"]]
        arcs.append(entry)
    return {"cell": setup.cell.name, "in_library": in_library, "pin": bench.pin, "related": bench.related,
            "study_slews_ns": list(setup_hold.study_pair(unit)), "range_holes": _holes(intervals), "arcs": arcs}


def study_cell(name, build, pending, in_library=True):
    """Nominal tables, contours, surfaces, one Monte Carlo arc and the device sensitivities of one cell."""
    setup = benches.prepare(name)
    bench = benches.measured(setup)
    unit = setup.kit_conditions.time_unit
    constraint_arcs, operating = setup_hold.constraint_tables(setup, bench, build)
    contours = setup_hold.contours(setup, bench, build, operating)
    library, geometries, intervals, surfaces = characterise.surfaces(setup, bench, build, operating, surface.ARCS)
    surface_record, messages, status = report.surface_results(name, setup.paths.section, geometries, intervals,
                                                              surfaces, pending)

    arc = montecarlo_arc(surfaces)
    points, outside, measured = characterise.monte_carlo(setup, bench, build, operating, surfaces[arc], library)
    montecarlo_record, said, failed = variation_report.montecarlo_record(surfaces[arc], setup.paths.section, points,
                                                                         outside, measured, pending)
    messages += said
    status |= failed

    fitted = {arc: found for arc, found in surfaces.items() if not found.missed}
    listed, shifts = characterise.device_shifts(setup, bench, build, operating, fitted)
    device_records = {}
    for arc, found in fitted.items():
        device_records[arc], said, failed = variation_report.devices_record(found, listed, shifts[arc], pending)
        messages += said
        status |= failed

    findings = cell_findings(setup, bench, constraint_arcs, contours, intervals, surfaces, montecarlo_record,
                             device_records, unit, in_library)
    return CellStudy(name, findings, surface_record, montecarlo_record, list(device_records.values()), messages, status)
