import argparse
import json
import math
import sys
from pathlib import Path

from . import characterise, kit, liberty, mapping, paths, report, study, tables
from .report import findings, histograms, variation as variation_report
from .variation import surface, variance

LIBRARY = "tiskew__tt_025C_1v80"
BUILT = Path("build") / "lib" / "tt" / f"{LIBRARY}.lib"
SIGNOFF = Path("build") / "signoff" / "tiskew"


def _finite_table(table):
    return all(math.isfinite(value) for row in table["values"] for value in row)


PENDING = Path("signoff") / "pending"


def left_out(setup, bench, delay_failures, constraint_arcs, pulse_arcs=None):
    """{pending key: reason} of every table that the written library leaves out."""
    found = {}
    for pin, result in [(bench.pin, result) for result in constraint_arcs.values()] + \
            [(bench.related, result) for result in (pulse_arcs or {}).values()]:
        key = f"spec:left-out:{setup.cell.name}/{pin}/{result.timing_type}/{result.table}"
        if result.failures:
            found[key] = f"{len(result.failures)} searches gave no value"
        elif result.misses:
            worst = max(result.misses, key=lambda miss: abs(miss[3] - miss[2]))
            at = f"({worst[0]:g}, {worst[1]:g}) ns" if worst[1] is not None else f"{worst[0]:g} ns"
            found[key] = (f"interpolation misses at {len(result.misses)} off-grid points, worst by "
                          f"{abs(worst[3] - worst[2]) * 1000:.2f} ps at {at}")
    if delay_failures:
        found[f"spec:left-out:{setup.cell.name}/delay-tables"] = f"{len(delay_failures)} delay entries without a value"
    return found


def listed(path=PENDING):
    """The keys of the pending list; a missing list fails, since every listed miss would then read as met."""
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")}


def output_limits(delays):
    """max_transition at the last slew index of the delay tables, and max_capacitance where the output's own
    transition reaches it, capped at the last load index."""
    transitions = [delays[name] for name in ("rise_transition", "fall_transition")]
    index_1, index_2 = transitions[0]["index_1"], transitions[0]["index_2"]
    if any(table["index_1"] != index_1 or table["index_2"] != index_2 for table in transitions):
        raise ValueError("the transition tables of one output do not share their index")
    limit = index_1[-1]
    return {"max_transition": limit,
            "max_capacitance": tables.max_capacitance(index_1, index_2, [table["values"] for table in transitions], limit)}


def cell_record(setup, bench, pct, delays, delay_failures, capacitance, delay_arc, constraint_arcs, pulse_arcs=None,
                pulse_pct=None):
    """The Liberty record of one flip-flop, holding measured tables only."""
    cell = setup.cell
    width, height = setup.size
    delays_written = not delay_failures and all(_finite_table(table) for table in delays.values())
    pins = []
    for pin in cell.pins:
        record = {"name": pin.name, "direction": pin.direction}
        if pin.related_power_pin:
            record["related_power_pin"] = pin.related_power_pin
        if pin.related_ground_pin:
            record["related_ground_pin"] = pin.related_ground_pin
        if pin.direction == "input":
            prefix = "clock" if pin.clock else "data"
            rise, fall = capacitance[f"{prefix}_rise"], capacitance[f"{prefix}_fall"]
            unit = setup.kit_conditions.capacitive_load_unit
            record |= {"clock": pin.clock, "capacitance": (rise + fall) / 2 / unit,
                       "rise_capacitance": rise / unit, "fall_capacitance": fall / unit,
                       "max_transition": setup.kit_conditions.default_max_transition}
        if pin.function:
            record["function"] = pin.function
        if pin.name == delay_arc.pin and delays_written and {"rise_transition", "fall_transition"} <= set(delays):
            record |= output_limits(delays)
        pins.append(record)
    arcs = []
    by_type = {}
    for result in constraint_arcs.values():
        if result.failures or result.misses:
            continue
        by_type.setdefault(result.timing_type, {})[result.table] = {
            "kind": "constraint", "index_1": result.index_1, "index_2": result.index_2, "values": result.values}
    for timing_type in ("setup_rising", "hold_rising"):
        if timing_type in by_type:
            arcs.append({"pin": bench.pin, "related_pin": bench.related, "timing_type": timing_type,
                         "violation_delay_degrade_pct": pct, "tables": by_type[timing_type]})
    widths = {result.table: {"kind": "pulse", "index_1": result.index_1, "values": result.values}
              for result in (pulse_arcs or {}).values() if not (result.failures or result.misses)}
    if widths:
        arcs.append({"pin": bench.related, "related_pin": bench.related, "timing_type": "min_pulse_width",
                     "violation_delay_degrade_pct": pulse_pct, "tables": widths})
    if delays_written:
        arcs.append({"pin": delay_arc.pin, "related_pin": delay_arc.related_pin, "timing_type": delay_arc.timing_type,
                     "timing_sense": delay_arc.timing_sense, "tables": delays})
    return {"name": cell.name, "area": round(width * height, 6), "pg_pins": list(cell.pg_pins),
            "storage": list(cell.storage), "pins": pins, "arcs": arcs}


def run_characterise(arguments):
    build = Path(arguments.build)
    setup = characterise.prepare(arguments.cell)
    bench = characterise.flip_flop_bench(setup)
    delays, delay_failures, capacitance, delay_arc = characterise.delay_tables(setup, bench, build)
    constraint_arcs, operating = characterise.constraint_tables(setup, bench, build)
    pulse_arcs, pulses = characterise.pulse_tables(setup, bench, build)
    contours = characterise.contours(setup, bench, build, operating)
    results = report.results(setup, bench, delay_failures, capacitance, constraint_arcs, contours, pulse_arcs)
    record = cell_record(setup, bench, operating.pct, delays, delay_failures, capacitance, delay_arc, constraint_arcs,
                         pulse_arcs, pulses.pct)
    library = {"name": LIBRARY, "conditions": setup.kit_conditions, "cells": [record]}
    path = build / "lib" / "tt" / f"{LIBRARY}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(path, library, f"written by: tiskew characterise {arguments.cell}")
    results_path = build / "results" / f"{arguments.cell}.json"
    results_path.parent.mkdir(parents=True, exist_ok=True)
    results["command"] = f"tiskew characterise {arguments.cell}"
    results_path.write_text(json.dumps(results, indent=1))
    text = report.render(results, results["command"])
    (build / "results" / f"{arguments.cell}.md").write_text(text)
    print(text)
    print(f"tiskew: wrote {path}")
    unlisted = {key: reason for key, reason in left_out(setup, bench, delay_failures, constraint_arcs,
                                                         pulse_arcs).items() if key not in listed()}
    for key, reason in unlisted.items():
        print(f"tiskew: left out and not on signoff/pending: {key} ({reason})")
    return 1 if unlisted else 0


def run_surface(arguments):
    build = Path(arguments.build)
    setup = characterise.prepare(arguments.cell)
    bench = characterise.flip_flop_bench(setup)
    operating = characterise.Operating(setup, bench, build)
    arcs = surface.CI_ARCS if arguments.arcs == "ci" else surface.ARCS
    _, geometries, intervals, found = characterise.surfaces(setup, bench, build, operating, arcs)
    record, messages, status = report.surface_results(setup.cell.name, setup.paths.section, geometries, intervals,
                                                      found, listed())
    command = f"tiskew surface {arguments.cell} --arcs {arguments.arcs}"
    record["command"] = command
    _results(build / "results" / f"{arguments.cell}.surface", record,
             report.render_surfaces(record, command, report.source_revision()), arguments.report, messages)
    return status


def _results(stem, record, text, copy, messages):
    """Write a stage's record and report under build/results, and the report again where asked, and print both."""
    stem.parent.mkdir(parents=True, exist_ok=True)
    Path(f"{stem}.json").write_text(json.dumps(record, indent=1, default=_json_number))
    Path(f"{stem}.md").write_text(text)
    if copy:
        Path(copy).write_text(text)
    print(text)
    for message in messages:
        print(f"tiskew: {message}")


def _arc(text):
    arc = tuple(text.split("/"))
    if arc not in surface.ARCS:
        raise argparse.ArgumentTypeError(f"{text} is not one of {', '.join('/'.join(arc) for arc in surface.ARCS)}")
    return arc


def run_montecarlo(arguments):
    build = Path(arguments.build)
    setup = characterise.prepare(arguments.cell)
    bench = characterise.flip_flop_bench(setup)
    operating = characterise.Operating(setup, bench, build)
    library, _, _, found = characterise.surfaces(setup, bench, build, operating, (arguments.arc,))
    found = found[arguments.arc]
    if found.missed:
        print(f"tiskew: {found.key}: the surface has no fit to draw against ({report.surface_miss(found)})")
        return 1
    points, outside, measured = characterise.monte_carlo(setup, bench, build, operating, found, library)
    record, messages, status = variation_report.montecarlo_record(found, setup.paths.section, points, outside,
                                                                  measured, listed())
    command = f"tiskew montecarlo {arguments.cell} --arc {'/'.join(arguments.arc)}"
    record["command"] = command
    _results(build / "results" / f"{arguments.cell}.montecarlo", record,
             variation_report.render_montecarlo(record, command, report.source_revision()), arguments.report, messages)
    return status


def run_study(arguments):
    build, folder, library = Path(arguments.build), Path(arguments.reports), Path(arguments.library)
    if not library.exists():
        print(f"tiskew: {library} is missing, so no cell can be marked in or out of the timing library")
        return 1
    in_library = set(liberty.cell_names(library.read_text()))
    reference = Path(arguments.signoff) / "models" / "reference.tt.csv"
    if not reference.exists():
        print(f"tiskew: {reference} is missing, so the delay and slew histograms cannot be drawn")
        return 1
    pending = listed()
    command = f"tiskew study {' '.join(arguments.cells)}"
    revision = report.source_revision()
    folder.mkdir(parents=True, exist_ok=True)
    results = build / "results"
    results.mkdir(parents=True, exist_ok=True)
    studies, status = [], 0
    for name in arguments.cells:
        found = study.study_cell(name, build, pending, name in in_library)
        studies.append(found)
        status |= found.status
        pin = found.findings["pin"]
        (folder / f"{name}.surface.md").write_text(report.render_surfaces(found.surfaces, command, revision))
        (folder / f"{name}.montecarlo.md").write_text(variation_report.render_montecarlo(found.montecarlo, command,
                                                                                         revision))
        (folder / f"{name}.devices.md").write_text(variation_report.render_devices(name, pin, found.devices, command,
                                                                                   revision))
        record = {"command": command, "surfaces": found.surfaces, "montecarlo": found.montecarlo,
                  "devices": found.devices, "findings": found.findings}
        (results / f"{name}.study.json").write_text(json.dumps(record, indent=1, default=_json_number))
    cells = [found.findings for found in studies]
    text = findings.render(cells, command, revision) + "\n" + histograms.section(cells, reference, folder, constraint_width_ps=10.0)
    (folder / "findings.md").write_text(text)
    print(text)
    for found in studies:
        for message in found.messages:
            print(f"tiskew: {message}")
    return status


def run_table_two(arguments):
    try:
        table = variance.table_two(variance.load_paper(Path(arguments.paper)))
    except (variance.VarianceError, OSError) as error:
        print(f"tiskew: Table II cannot be recomputed: {error}")
        return 1
    command = f"tiskew table-ii {arguments.paper}"
    text = f"{variance.table_two_markdown(table)}\nWritten by `{command}` at {report.source_revision()}.\n"
    if arguments.report:
        Path(arguments.report).write_text(text)
    print(text)
    return 0


def run_median(arguments):
    library, folder, build = Path(arguments.library), Path(arguments.signoff), Path(arguments.build)
    try:
        pooled = report.reference_report(folder, library)
        medians = report.cell_medians(report.reference_rows(folder / "models" / "reference.tt.csv"))
        cells = liberty.cell_names(library.read_text())
        messages, status, leave = report.median_verdicts(medians, cells, listed())
    except (report.MedianError, ValueError, OSError) as error:
        print(f"tiskew: the kit median cannot be read: {error}")
        return 1
    print(f"tiskew: signoff's median over the library is {pooled:.2f} %")
    for message in messages:
        print(f"tiskew: {message}")
    if status:
        return status
    if leave:
        library.write_text(liberty.without_cells(library.read_text(), leave))
        print(f"tiskew: rewrote {library} without {', '.join(leave)}")

    for cell, (median, entries) in medians.items():
        path = build / "results" / f"{cell}.json"
        if not path.exists():
            continue
        results = json.loads(path.read_text())
        results["kit_median"] = {"median_pct": median, "entries": entries, "library_pct": pooled}
        path.write_text(json.dumps(results, indent=1))
        path.with_suffix(".md").write_text(report.render(results, results["command"]))
    return 0


def run_grid(arguments):
    build = Path(arguments.build)
    setup = characterise.prepare(arguments.cell)
    bench = characterise.flip_flop_bench(setup)
    command = f"tiskew grid {arguments.cell} --arcs {arguments.arcs}"
    status = 0
    if arguments.arcs in ("constraint", "both"):
        axis_clock, axis_data, found = characterise.refine_grid(setup, bench, build)
        misses = sum(len(result.misses) for result in found.values())
        if misses:
            print(f"tiskew: the grid still misses at {misses} points after the last round, so it is not written")
            status = 1
        else:
            path = characterise.write_grid(setup, bench, (axis_clock, axis_data), found, command)
            print(f"tiskew: {len(axis_clock)} by {len(axis_data)} grid written to {path}")
    if arguments.arcs in ("pulse", "both"):
        axis, found = characterise.refine_pulse_axis(setup, bench, build)
        misses = sum(len(result.misses) + len(result.failures) for result in found.values())
        if misses:
            print(f"tiskew: the pulse-width axis still misses or lacks a value at {misses} slews, so it is not written")
            status = 1
        else:
            path = characterise.write_pulse_axis(setup, bench, axis, found, command)
            print(f"tiskew: {len(axis)} pulse-width slews written to {path}")
    return status


def run_searches(arguments):
    setup = characterise.prepare(arguments.cell)
    bench = characterise.flip_flop_bench(setup)
    figures = study.compare_searches(setup, bench, Path(arguments.build))
    text = study.render(figures, arguments.cell, bench.pin, f"tiskew searches {arguments.cell}", report.source_revision())
    path = Path(arguments.report)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text)
    return 0


def run_senses(arguments):
    problems = liberty.check_senses(Path(arguments.library))
    for problem in problems:
        print(f"tiskew: {problem}")
    if problems:
        print(f"tiskew: {len(problems)} arc senses do not fit the function")
        return 1
    print("tiskew: every arc sense fits the function")
    return 0


def _json_number(value):
    return None if isinstance(value, float) and not math.isfinite(value) else value


def run_paths(arguments):
    build = Path(arguments.build)
    found = paths.run(Path(arguments.library), build)
    folder = build / "results"
    folder.mkdir(parents=True, exist_ok=True)
    rows = [{key: _json_number(value) for key, value in row.items()} for row in found["rows"]]
    (folder / "paths.json").write_text(json.dumps(found | {"rows": rows}, indent=1))
    text = paths.render(found, f"tiskew paths --library {arguments.library}", report.source_revision())
    (folder / "paths.md").write_text(text)
    print(text)
    missed = [row for row in found["rows"] if not row["met"]]
    for row in missed:
        print(f"tiskew: timed path misses: {row['figure']} at {row['endpoint']} of {row['design']}, D {row['edge']}, "
              f"clock slew {row['clock_slew'] * 1e12:g} ps")
    return 1 if missed else 0


def run_map(arguments):
    found = mapping.map_design(Path(arguments.library), kit.kit_paths().liberty, Path(arguments.build) / "runs" / "mapping")
    print(f"tiskew: yosys mapped {found['flops']} flops onto {found['mapped']} cells of {arguments.library}")
    for problem in found["problems"]:
        print(f"tiskew: mapping: {problem}")
    return 1 if found["problems"] else 0


READ_KEYS = {"opensta": "spec:read:opensta-after-kit", "yosys": "spec:read:yosys-after-kit"}


def read_verdicts(said, pending):
    """Messages and exit status of reading after the kit: a miss must be listed, and a listed reading must miss."""
    messages, status = [], 0
    for tool, lines in said.items():
        key = READ_KEYS[tool]
        if lines and key in pending:
            messages.append(f"{tool} warns reading the written library after the kit's, listed as {key}: {lines[0]}")
        elif lines:
            messages.append(f"{tool} warns reading the written library after the kit's: {lines[0]}")
            status = 1
        elif key in pending:
            messages.append(f"{tool} reads the written library after the kit's cleanly, so {key} must leave signoff/pending")
            status = 1
        else:
            messages.append(f"{tool} reads the written library after the kit's with no warning")
    return messages, status


LOAD_FACTORS = (1.5, 0.5)


def capacitance_verdicts(limit, found):
    """Messages and exit status of the load check: past Q's max_capacitance OpenSTA must name Q, below it nothing."""
    if limit is None:
        return [f"the written library gives {mapping.FLOP_CELL} Q no max_capacitance"], 1
    over, under = (found.get(factor) for factor in LOAD_FACTORS)
    if over is None or under is None:
        return ["the max_capacitance check did not run at both loads"], 1

    messages = []
    pins = [row[0] for row in over]
    if pins != [mapping.FLOP_OUTPUT]:
        messages.append(f"opensta reports {', '.join(pins) or 'no violator'} at a load of {1.5 * limit:g}, "
                        f"1.5 times Q's max_capacitance, where {mapping.FLOP_OUTPUT} alone must violate")
    # the report gives six decimals
    elif not math.isclose(over[0][1], limit, rel_tol=1e-6, abs_tol=5.1e-7):
        messages.append(f"opensta checks {mapping.FLOP_OUTPUT} against {over[0][1]:g}, "
                        f"not the written max_capacitance {limit:g}")
    if under:
        messages.append(f"opensta reports {', '.join(row[0] for row in under)} past max_capacitance at a load of "
                        f"{0.5 * limit:g}, half of Q's max_capacitance")
    if messages:
        return messages, 1
    return [f"opensta reports {mapping.FLOP_OUTPUT} past its max_capacitance {limit:g} at 1.5 times that load "
            f"and no violator at half"], 0


def load_check(library, kit_library, folder):
    """Q's max_capacitance in the kit's unit, which OpenSTA reports in, and the violators at each load factor."""
    limit = mapping.output_limit(library)
    if limit is None:
        return None, {}
    limit /= kit.read_conditions(kit_library).capacitive_load_unit
    return limit, {factor: mapping.sta_capacitance(library, kit_library, folder / f"load_{factor:g}", factor * limit)
                   for factor in LOAD_FACTORS}


def run_read(arguments):
    library, kit_library = Path(arguments.library), kit.kit_paths().liberty
    folder = Path(arguments.build) / "runs" / "read"
    said = {"opensta": mapping.sta_after_kit(library, kit_library, folder / "opensta"),
            "yosys": mapping.yosys_after_kit(library, kit_library, folder / "yosys")}
    messages, status = read_verdicts(said, listed())

    try:
        load_messages, load_status = capacitance_verdicts(*load_check(library, kit_library, folder / "capacitance"))
    except (mapping.MappingError, kit.KitError) as error:
        load_messages, load_status = [f"the max_capacitance check cannot run: {error}"], 1

    for message in messages + load_messages:
        print(f"tiskew: {message}")
    return max(status, load_status)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tiskew")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("characterise", help="measure one cell and write its Liberty")
    command.add_argument("cell", nargs="?", default="sky130_fd_sc_hd__dfxtp_1")
    command.add_argument("--build", default="build")
    command.set_defaults(run=run_characterise)
    command = commands.add_parser("grid", help="grow a cell's constraint grid until interpolation meets the bound")
    command.add_argument("cell", nargs="?", default="sky130_fd_sc_hd__dfxtp_1")
    command.add_argument("--arcs", choices=("constraint", "pulse", "both"), default="both")
    command.add_argument("--build", default="build")
    command.set_defaults(run=run_grid)
    command = commands.add_parser("searches", help="run the bisection and the Illinois search over a cell's grid and "
                                                    "compare their transients")
    command.add_argument("cell", nargs="?", default="sky130_fd_sc_hd__dfxtp_1")
    command.add_argument("--build", default="build")
    command.add_argument("--report", default="reports/searches.md")
    command.set_defaults(run=run_searches)
    command = commands.add_parser("surface", help="measure the process surface of a cell's arcs, fit it and apply "
                                                   "equation 2")
    command.add_argument("cell", nargs="?", default="sky130_fd_sc_hd__dfxtp_1")
    command.add_argument("--arcs", choices=("ci", "all"), default="ci",
                         help="ci: D setup rise_constraint alone; all: the four constraint arcs of D")
    command.add_argument("--build", default="build")
    command.add_argument("--report", help="also write the report to this path")
    command.set_defaults(run=run_surface)
    command = commands.add_parser("montecarlo", help="draw 200 process points of one arc, simulate the valid ones and "
                                                      "hold the variance figures against their chi-square interval")
    command.add_argument("cell", nargs="?", default="sky130_fd_sc_hd__dfxtp_1")
    command.add_argument("--arc", type=_arc, default=surface.CI_ARCS[0], help="kind/edge of the far-end search "
                                                                             "(default: setup/rise)")
    command.add_argument("--build", default="build")
    command.add_argument("--report", help="also write the report to this path")
    command.set_defaults(run=run_montecarlo)
    command = commands.add_parser("study", help="run the surfaces, one Monte Carlo arc, the device sensitivities and "
                                                 "the findings report for a list of cells")
    command.add_argument("cells", nargs="*", default=["sky130_fd_sc_hd__dfxtp_1"])
    command.add_argument("--library", default=str(BUILT))
    command.add_argument("--signoff", default=str(SIGNOFF), help=f"signoff's folder of this run (default: {SIGNOFF})")
    command.add_argument("--build", default="build")
    command.add_argument("--reports", default="reports", help="the folder of the short reports (default: reports)")
    command.set_defaults(run=run_study)
    command = commands.add_parser("table-ii", help="recompute Table II of the variance-equation paper from its printed "
                                                    "coefficients")
    command.add_argument("paper", help="the printed coefficients, sigmas and Table II values (JSON)")
    command.add_argument("--report", help="also write the section to this path")
    command.set_defaults(run=run_table_two)
    command = commands.add_parser("median", help="read each cell's kit median from signoff's reference comparison, "
                                                  "and leave a listed cell that misses out of the library")
    command.add_argument("--library", default=str(BUILT), help=f"the written library (default: {BUILT})")
    command.add_argument("--signoff", default=str(SIGNOFF), help=f"signoff's folder of this run (default: {SIGNOFF})")
    command.add_argument("--build", default="build", help="the build folder with the cell results (default: build)")
    command.set_defaults(run=run_median)
    command = commands.add_parser("senses", help="check the arc senses of a written library against its functions")
    command.add_argument("library")
    command.set_defaults(run=run_senses)
    for name, run, text in (("paths", run_paths, "time register paths with OpenSTA against ngspice"),
                            ("map", run_map, "map a register design onto the written library with yosys"),
                            ("read", run_read, "read the written library after the kit's with OpenSTA and yosys")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--library", default=str(BUILT))
        command.add_argument("--build", default="build")
        command.set_defaults(run=run)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
