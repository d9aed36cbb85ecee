import argparse
import json
import math
import sys
from pathlib import Path

from . import benches, characterise, kit, liberty, report, study
from .arcs import CharacteriseError, pulse_width, setup_hold
from .report import findings, histograms, variation as variation_report
from .spice.cache import CacheError
from .spice.deck import DeckError
from .spice.ngspice import SessionError
from .variation import surface, variance
from .verify import mapping, paths

LIBRARY = "tiskew__tt_025C_1v80"
BUILT = Path("build") / "lib" / "tt" / f"{LIBRARY}.lib"
CELL_FILES = Path("lib") / "tt" / "cells"
COMMITTED = Path("liberty") / "cells"
SIGNOFF = Path("build") / "signoff" / "tiskew"


PENDING = Path("signoff") / "pending"


def listed(path=PENDING):
    """The keys of the pending list; a missing list fails, since every listed miss would then read as met."""
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")}


def _library_files(build):
    """The cell files of the library in name order: each cell's fresh file where this build wrote one, else its
    committed file."""
    files = {path.name: path for path in sorted(COMMITTED.glob("*.lib"))}
    files |= {path.name: path for path in sorted((build / CELL_FILES).glob("*.lib"))}
    return [files[name] for name in sorted(files)]


def run_characterise(arguments):
    build = Path(arguments.build)
    pending = listed()
    planned = [characterise.plan(name) for name in arguments.cells]
    unlisted = {}
    for cell in planned:
        name = cell.setup.cell.name
        found = characterise.characterise(cell, build)
        path = build / CELL_FILES / f"{name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        command = f"tiskew characterise {name}"
        path.write_text(liberty.render_cell(found.record, f"written by: {command}"))
        results_path = build / "results" / f"{name}.json"
        results_path.parent.mkdir(parents=True, exist_ok=True)
        found.results["command"] = command
        results_path.write_text(json.dumps(found.results, indent=1))
        text = report.render(found.results, command)
        (build / "results" / f"{name}.md").write_text(text)
        print(text)
        print(f"tiskew: wrote {path}")
        unlisted |= {key: reason for key, reason in found.left_out.items() if key not in pending}

    library = build / "lib" / "tt" / f"{LIBRARY}.lib"
    files = _library_files(build)
    library.write_text(liberty.assemble(LIBRARY, planned[0].setup.kit_conditions, files,
                                        f"written by: tiskew characterise {' '.join(arguments.cells)}"))
    print(f"tiskew: wrote {library} of {len(files)} cell files")
    for key, reason in unlisted.items():
        print(f"tiskew: left out and not on signoff/pending: {key} ({reason})")
    return 1 if unlisted else 0


def run_surface(arguments):
    build = Path(arguments.build)
    setup = benches.prepare(arguments.cell)
    bench = benches.measured(setup)
    operating = setup_hold.Operating(setup, bench, build)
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
    setup = benches.prepare(arguments.cell)
    bench = benches.measured(setup)
    operating = setup_hold.Operating(setup, bench, build)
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
    setup = benches.prepare(arguments.cell)
    bench = benches.measured(setup)
    command = f"tiskew grid {arguments.cell} --arcs {arguments.arcs}"
    status = 0
    if arguments.arcs in ("constraint", "both"):
        axis_clock, axis_data, found = setup_hold.refine_grid(setup, bench, build)
        misses = sum(len(result.misses) for result in found.values())
        if misses:
            print(f"tiskew: the grid still misses at {misses} points after the last round, so it is not written")
            status = 1
        else:
            path = setup_hold.write_grid(setup, bench, (axis_clock, axis_data), found, command)
            print(f"tiskew: {len(axis_clock)} by {len(axis_data)} grid written to {path}")
    if arguments.arcs in ("pulse", "both"):
        axis, found = pulse_width.refine_pulse_axis(setup, bench, build)
        misses = sum(len(result.misses) + len(result.failures) for result in found.values())
        if misses:
            print(f"tiskew: the pulse-width axis still misses or lacks a value at {misses} slews, so it is not written")
            status = 1
        else:
            path = pulse_width.write_pulse_axis(setup, bench, axis, found, command)
            print(f"tiskew: {len(axis)} pulse-width slews written to {path}")
    return status


def run_searches(arguments):
    setup = benches.prepare(arguments.cell)
    bench = benches.measured(setup)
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
    command = commands.add_parser("characterise", help="measure cells, rewrite their cell files and assemble the "
                                                        "library")
    command.add_argument("cells", nargs="*", default=list(characterise.SAMPLE),
                         help=f"full cell names (default: CI's sample, {' '.join(characterise.SAMPLE)})")
    command.add_argument("--build", default="build", help="the folder of the cache, run folders and results "
                                                          "(default: build)")
    command.set_defaults(run=run_characterise)
    command = commands.add_parser("grid", help="grow a cell's constraint grid and clock pulse-width axis until "
                                                "interpolation meets the bound")
    command.add_argument("cell", nargs="?", default=characterise.SAMPLE[0],
                         help=f"full cell name (default: {characterise.SAMPLE[0]})")
    command.add_argument("--arcs", choices=("constraint", "pulse", "both"), default="both",
                         help="grow the constraint grid, the clock pulse-width axis or both (default: both)")
    command.add_argument("--build", default="build", help="the folder of the cache, run folders and results "
                                                          "(default: build)")
    command.set_defaults(run=run_grid)
    command = commands.add_parser("searches", help="run the bisection and the Illinois search over a cell's grid and "
                                                    "compare their transients")
    command.add_argument("cell", nargs="?", default=characterise.SAMPLE[0],
                         help=f"full cell name (default: {characterise.SAMPLE[0]})")
    command.add_argument("--build", default="build", help="the folder of the cache, run folders and results "
                                                          "(default: build)")
    command.add_argument("--report", default="reports/searches.md",
                         help="the report of both searches (default: reports/searches.md)")
    command.set_defaults(run=run_searches)
    command = commands.add_parser("surface", help="measure the process surface of a cell's arcs, fit it and apply "
                                                   "equation 2")
    command.add_argument("cell", nargs="?", default=characterise.SAMPLE[0],
                         help=f"full cell name (default: {characterise.SAMPLE[0]})")
    command.add_argument("--arcs", choices=("ci", "all"), default="ci",
                         help="ci: D setup rise_constraint alone, all: the four constraint arcs of D (default: ci)")
    command.add_argument("--build", default="build", help="the folder of the cache, run folders and results "
                                                          "(default: build)")
    command.add_argument("--report", help="also write the report to this path (default: none)")
    command.set_defaults(run=run_surface)
    command = commands.add_parser("montecarlo", help="draw 200 process points of one arc, simulate the valid ones and "
                                                      "hold the variance figures against their chi-square interval")
    command.add_argument("cell", nargs="?", default=characterise.SAMPLE[0],
                         help=f"full cell name (default: {characterise.SAMPLE[0]})")
    command.add_argument("--arc", type=_arc, default=surface.CI_ARCS[0], help="kind/edge of the far-end search "
                                                                             "(default: setup/rise)")
    command.add_argument("--build", default="build", help="the folder of the cache, run folders and results "
                                                          "(default: build)")
    command.add_argument("--report", help="also write the report to this path (default: none)")
    command.set_defaults(run=run_montecarlo)
    command = commands.add_parser("study", help="run the surfaces, one Monte Carlo arc, the device sensitivities and "
                                                 "the findings report for a list of cells")
    command.add_argument("cells", nargs="*", default=list(characterise.SAMPLE),
                         help=f"full cell names (default: CI's sample, {' '.join(characterise.SAMPLE)})")
    command.add_argument("--library", default=str(BUILT), help=f"the written library (default: {BUILT})")
    command.add_argument("--signoff", default=str(SIGNOFF), help=f"signoff's folder of this run (default: {SIGNOFF})")
    command.add_argument("--build", default="build", help="the folder of the cache, run folders and results "
                                                          "(default: build)")
    command.add_argument("--reports", default="reports", help="the folder of the short reports (default: reports)")
    command.set_defaults(run=run_study)
    command = commands.add_parser("table-ii", help="recompute Table II of the variance-equation paper from its printed "
                                                    "coefficients")
    command.add_argument("paper", help="the printed coefficients, sigmas and Table II values (JSON, no default)")
    command.add_argument("--report", help="also write the section to this path (default: none)")
    command.set_defaults(run=run_table_two)
    command = commands.add_parser("median", help="read each cell's kit median from signoff's reference comparison, "
                                                  "and leave a listed cell that misses out of the library")
    command.add_argument("--library", default=str(BUILT), help=f"the written library (default: {BUILT})")
    command.add_argument("--signoff", default=str(SIGNOFF), help=f"signoff's folder of this run (default: {SIGNOFF})")
    command.add_argument("--build", default="build", help="the build folder with the cell results (default: build)")
    command.set_defaults(run=run_median)
    command = commands.add_parser("senses", help="check the arc senses of a written library against its functions")
    command.add_argument("library", help="the written library to check (no default)")
    command.set_defaults(run=run_senses)
    for name, run, text in (("paths", run_paths, "time register paths with OpenSTA against ngspice"),
                            ("map", run_map, "map a register design onto the written library with yosys"),
                            ("read", run_read, "read the written library after the kit's with OpenSTA and yosys")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--library", default=str(BUILT), help=f"the written library (default: {BUILT})")
        command.add_argument("--build", default="build", help="the folder of the cache, run folders and results "
                                                              "(default: build)")
        command.set_defaults(run=run)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (kit.KitError, CharacteriseError, DeckError, benches.BenchError, SessionError, CacheError,
            FileNotFoundError, paths.PathError, mapping.MappingError) as error:
        print("tiskew: " + " ".join(str(error).splitlines()), file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
