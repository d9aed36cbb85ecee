import os
import shutil
import statistics
import time
from pathlib import Path

from . import characterise, contour, jobs

METHODS = ("bisection", "illinois")
NAMES = {"bisection": "bisection of the first build", "illinois": "Illinois regula falsi"}


def compare_searches(setup, bench, build):
    """Both searches over the cell's committed grid and off-grid sample, each from an empty cache."""
    runs = {}
    for method in METHODS:
        folder = Path(build) / "study" / "searches" / method
        shutil.rmtree(folder, ignore_errors=True)
        started = time.monotonic()
        _, operating = characterise.constraint_tables(setup, bench, folder, method=method)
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
    bound = contour.CONVERGED / unit * 1000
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
    lines += ["", f"Entries further apart than the convergence bound of {contour.CONVERGED * 1e12:g} ps: "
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
