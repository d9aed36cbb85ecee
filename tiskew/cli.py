import argparse
import json
import math
import sys
from pathlib import Path

from . import characterise, kit, liberty, mapping, paths, report

LIBRARY = "tiskew__tt_025C_1v80"
BUILT = Path("build") / "lib" / "tt" / f"{LIBRARY}.lib"


def _finite_table(table):
    return all(math.isfinite(value) for row in table["values"] for value in row)


PENDING = Path("signoff") / "pending"


def left_out(setup, bench, delay_failures, median_met, constraint_arcs):
    """{pending key: reason} of every table that the written library leaves out."""
    found = {}
    for result in constraint_arcs.values():
        key = f"spec:left-out:{setup.cell.name}/{bench.pin}/{result.timing_type}/{result.table}"
        if result.failures:
            found[key] = f"{len(result.failures)} searches gave no value"
        elif result.misses:
            worst = max(result.misses, key=lambda miss: abs(miss[3] - miss[2]))
            found[key] = (f"interpolation misses at {len(result.misses)} off-grid pairs, worst by "
                          f"{abs(worst[3] - worst[2]) * 1000:.2f} ps at ({worst[0]:g}, {worst[1]:g}) ns")
    if delay_failures or not median_met:
        found[f"spec:left-out:{setup.cell.name}/delay-tables"] = "delay entries without a value, or the cell's own kit median misses"
    return found


def listed(path=PENDING):
    if not path.exists():
        return set()
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")}


def cell_record(setup, bench, pct, delays, delay_failures, capacitance, delay_arc, constraint_arcs, median_met=True):
    """The Liberty record of one flip-flop, holding measured tables only."""
    cell = setup.cell
    width, height = setup.size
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
                       "rise_capacitance": rise / unit, "fall_capacitance": fall / unit}
        if pin.function:
            record["function"] = pin.function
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
    if median_met and not delay_failures and all(_finite_table(table) for table in delays.values()):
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
    contours = characterise.contours(setup, bench, build, operating)
    results = report.results(setup, bench, delays, delay_failures, capacitance, constraint_arcs, contours)
    record = cell_record(setup, bench, operating.pct, delays, delay_failures, capacitance, delay_arc, constraint_arcs,
                         results["kit_median_met"])
    library = {"name": LIBRARY, "conditions": setup.kit_conditions, "cells": [record]}
    path = build / "lib" / "tt" / f"{LIBRARY}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(path, library, f"written by: tiskew characterise {arguments.cell}")
    results_path = build / "results" / f"{arguments.cell}.json"
    results_path.parent.mkdir(parents=True, exist_ok=True)
    results_path.write_text(json.dumps(results, indent=1))
    text = report.render(results, f"tiskew characterise {arguments.cell}")
    (build / "results" / f"{arguments.cell}.md").write_text(text)
    print(text)
    print(f"tiskew: wrote {path}")
    unlisted = {key: reason for key, reason in left_out(setup, bench, delay_failures, results["kit_median_met"],
                                                         constraint_arcs).items() if key not in listed()}
    for key, reason in unlisted.items():
        print(f"tiskew: left out and not on signoff/pending: {key} ({reason})")
    return 1 if unlisted else 0


def run_grid(arguments):
    build = Path(arguments.build)
    setup = characterise.prepare(arguments.cell)
    bench = characterise.flip_flop_bench(setup)
    axis_clock, axis_data, found = characterise.refine_grid(setup, bench, build)
    misses = sum(len(result.misses) for result in found.values())
    if misses:
        print(f"tiskew: the grid still misses at {misses} points after the last round, so it is not written")
        return 1
    path = characterise.write_grid(setup, bench, (axis_clock, axis_data), found, f"tiskew grid {arguments.cell}")
    print(f"tiskew: {len(axis_clock)} by {len(axis_data)} grid written to {path}")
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


def run_read(arguments):
    library, kit_library = Path(arguments.library), kit.kit_paths().liberty
    folder = Path(arguments.build) / "runs" / "read"
    said = {"opensta": mapping.sta_after_kit(library, kit_library, folder / "opensta"),
            "yosys": mapping.yosys_after_kit(library, kit_library, folder / "yosys")}
    messages, status = read_verdicts(said, listed())
    for message in messages:
        print(f"tiskew: {message}")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tiskew")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("characterise", help="measure one cell and write its Liberty")
    command.add_argument("cell", nargs="?", default="sky130_fd_sc_hd__dfxtp_1")
    command.add_argument("--build", default="build")
    command.set_defaults(run=run_characterise)
    command = commands.add_parser("grid", help="grow a cell's constraint grid until interpolation meets the bound")
    command.add_argument("cell", nargs="?", default="sky130_fd_sc_hd__dfxtp_1")
    command.add_argument("--build", default="build")
    command.set_defaults(run=run_grid)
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
