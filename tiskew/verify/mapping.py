import json
import re
import shutil
import subprocess
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

ROOT = Path(__file__).resolve().parents[2]
MAP_SCRIPT = ROOT / "yosys" / "map.ys"
READ_SCRIPT = ROOT / "yosys" / "read.ys"
READ_TCL = ROOT / "tcl" / "read.tcl"
CAPACITANCE_TCL = ROOT / "tcl" / "capacitance.tcl"
DESIGN = ROOT / "tests" / "cases" / "mapping" / "accumulator.v"
ONE_FLOP = ROOT / "tests" / "cases" / "read" / "one_flop.v"
FLOP_CELL = "sky130_fd_sc_hd__dfxtp_1"
FLOP_OUTPUT = "flop/Q"

WRITTEN = "written.lib"
KIT = "kit.lib"

# yosys flop and latch cells
FLOP = re.compile(r"^\$_?(?:s|a|al)?(?:dff|dlatch|sr)", re.I)
HEADING = re.compile(r"^(\d+)\. Executing (.*)$")
WARNING = re.compile(r"\bWarning\b")


class MappingError(Exception):
    pass


def _library(path):
    try:
        return parse_liberty(Path(path).read_text())
    except OSError as error:
        raise MappingError(f"cannot read {path}: {error.strerror}") from None
    except LibertyParserError as error:
        raise MappingError(f"{path} is not Liberty: {error}") from None


def library_cells(path):
    """(library name, cell names) of a Liberty file."""
    library = _library(path)
    cells = [str(group.args[0]).strip('"') for group in library.get_groups("cell")]
    if not cells:
        raise MappingError(f"{path} holds no cell")
    return str(library.args[0]).strip('"'), cells


def _stage(folder, files):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, source in files.items():
        source = Path(source)
        if not source.is_file():
            raise MappingError(f"{source} does not exist")
        target = folder / name
        if target.is_symlink() or target.exists():
            target.unlink()
        target.symlink_to(source.resolve())
    return folder


def run_yosys(script, folder):
    executable = shutil.which("yosys")
    if executable is None:
        raise MappingError("yosys is not on PATH")
    done = subprocess.run([executable, "-s", str(Path(script).resolve())], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (Path(folder) / "yosys.out").write_text(log)
    if done.returncode != 0:
        tail = [line for line in log.splitlines() if line.strip()][-3:]
        raise MappingError(f"yosys exited with {done.returncode}: " + "; ".join(tail))
    if "End of script." not in log:
        raise MappingError("yosys did not reach the end of its script")
    return log


def written_warnings(log, library_name):
    """Warnings that Yosys printed while it read or mapped with the written library, or that name it."""
    found = []
    about_written = False
    for line in log.splitlines():
        heading = HEADING.match(line)
        if heading:
            step = heading[2]
            about_written = "DFFLIBMAP" in step or f"Liberty frontend: {WRITTEN}" in step
            continue
        if WARNING.search(line) and (about_written or WRITTEN in line or library_name in line):
            found.append(line.strip())
    return found


def _cell_counts(path):
    try:
        report = json.loads(Path(path).read_text())
        modules = report["modules"]
        if len(modules) != 1:
            raise MappingError(f"{path}: {len(modules)} modules where the flat design has one")
        counts = next(iter(modules.values()))["num_cells_by_type"]
    except OSError:
        raise MappingError(f"yosys wrote no {path}") from None
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise MappingError(f"{path} is not a yosys stat report ({error})") from None
    if not isinstance(counts, dict) or not all(isinstance(count, int) for count in counts.values()):
        raise MappingError(f"{path}: cell counts are not whole numbers")
    return counts


def flop_problems(before, after, written_cells):
    """(problems, flops, mapped), where every flop of the synthesised design must become a cell of the written library."""
    flops = sum(count for name, count in before.items() if FLOP.match(name))
    mapped = sum(count for name, count in after.items() if name in written_cells)
    problems = []
    if flops == 0:
        problems.append("the synthesised design has no flop to map")
    unmapped = sorted(name for name in after if name.startswith("$"))
    if unmapped:
        problems.append("cells left unmapped: " + ", ".join(unmapped))
    if mapped != flops:
        problems.append(f"{flops} flops, but {mapped} cells of the written library")
    return problems, flops, mapped


def map_design(written, kit_library, folder, design=DESIGN, script=MAP_SCRIPT):
    """Yosys maps the design's flops with the written library alone and its logic with the kit's."""
    library_name, cells = library_cells(written)
    folder = _stage(folder, {design.name: design, WRITTEN: written, KIT: kit_library})
    for stale in ("before.json", "after.json"):
        (folder / stale).unlink(missing_ok=True)
    log = run_yosys(script, folder)
    problems, flops, mapped = flop_problems(_cell_counts(folder / "before.json"), _cell_counts(folder / "after.json"), cells)
    warnings = written_warnings(log, library_name)
    problems += [f"yosys: {warning}" for warning in warnings]
    return {"problems": problems, "flops": flops, "mapped": mapped, "cells": cells}


def tcl_word(text):
    text = str(text)
    if any(character in text for character in "{}\\\n"):
        raise MappingError(f"{text!r} cannot be given to Tcl in braces")
    return "{" + text + "}"


def run_sta(folder, settings, script):
    """(exit status, every non-empty line printed) of OpenSTA sourcing the script after it sets the variables."""
    executable = shutil.which("sta")
    if executable is None:
        raise MappingError("sta (OpenSTA) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"set {name} {tcl_word(value)}" for name, value in settings.items()]
    lines.append(f"source {tcl_word(Path(script).resolve())}")
    (folder / "run.tcl").write_text("\n".join(lines) + "\n")
    done = subprocess.run([executable, "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    (folder / "sta.out").write_text(output)
    return done.returncode, [line.strip() for line in output.splitlines() if line.strip()]


def sta_after_kit(written, kit_library, folder, script=READ_TCL):
    """Every line that OpenSTA prints while it reads the kit's library and then the written one."""
    for value in (kit_library, written, script):
        if not Path(value).is_file():
            raise MappingError(f"{value} does not exist")
    status, said = run_sta(folder, {"kit": Path(kit_library).resolve(), "written": Path(written).resolve()}, script)
    if status != 0 and not said:
        said = [f"sta exited with {status}"]
    return list(dict.fromkeys(said))


def yosys_after_kit(written, kit_library, folder, script=READ_SCRIPT):
    library_name, _ = library_cells(written)
    folder = _stage(folder, {WRITTEN: written, KIT: kit_library})
    return list(dict.fromkeys(written_warnings(run_yosys(script, folder), library_name)))


# output load limit

FARADS = {"f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
CHECK_ROW = re.compile(rf"^(\S+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((VIOLATED|MET)\)$")
CHECK_HEADER = re.compile(r"^Pin\s+Limit\s+Cap\s+Slack$")
LIBRARIES_READ = "tiskew: libraries read"
REPORT_BEGINS = "tiskew: report begins"
REPORT_ENDS = "tiskew: report ends"


def output_limit(path, cell=FLOP_CELL, pin="Q"):
    """max_capacitance of one pin in farads, or None where the pin states none."""
    library = _library(path)

    # capacitance unit
    units = library.get_attributes("capacitive_load_unit")
    if len(units) != 1 or not isinstance(units[0], list) or len(units[0]) != 2:
        raise MappingError(f"{path}: capacitive_load_unit is not given once as (number, unit)")
    number, unit = units[0]
    unit = str(unit).strip('"').lower()
    try:
        scale = float(str(number)) * FARADS[unit]
    except (ValueError, KeyError):
        raise MappingError(f"{path}: capacitive_load_unit ({number}, {unit}) is not a capacitance") from None

    # limit of the pin
    groups = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(groups) != 1:
        raise MappingError(f"{path}: {len(groups)} cells named {cell}")
    pins = [group for group in groups[0].get_groups("pin") if pin in [str(name).strip('"') for name in group.args]]
    if len(pins) != 1:
        raise MappingError(f"{path}: {len(pins)} pins named {pin} in {cell}")
    limits = pins[0].get_attributes("max_capacitance")
    if not limits:
        return None
    if len(limits) > 1:
        raise MappingError(f"{path}: max_capacitance is given {len(limits)} times on {cell}/{pin}")
    try:
        return float(str(limits[0])) * scale
    except ValueError:
        raise MappingError(f"{path}: max_capacitance of {cell}/{pin} is {limits[0]!r}") from None


def capacitance_violators(lines):
    """(pin, limit, capacitance, slack) of every violator in report_check_types -max_capacitance -violators."""
    lines = [line.strip() for line in lines if line.strip()]
    for marker in (LIBRARIES_READ, REPORT_BEGINS, REPORT_ENDS):
        if lines.count(marker) != 1:
            raise MappingError(f"the OpenSTA output holds {marker!r} {lines.count(marker)} times, not once")
    read, begins, ends = (lines.index(marker) for marker in (LIBRARIES_READ, REPORT_BEGINS, REPORT_ENDS))
    if not read < begins < ends:
        raise MappingError("the OpenSTA markers are out of order")

    # lines before the first marker belong to the reading check
    stray = lines[read + 1:begins] + lines[ends + 1:]
    if stray:
        raise MappingError(f"OpenSTA printed outside the report: {stray[0]}")

    # a clean report is empty
    report = lines[begins + 1:ends]
    if not report:
        return []
    if len(report) < 4 or report[0] != "max capacitance" or not CHECK_HEADER.match(report[1]) \
            or set(report[2]) != {"-"}:
        raise MappingError(f"not a max capacitance report: {report[0]}")
    violators = []
    for line in report[3:]:
        row = CHECK_ROW.match(line)
        if row is None:
            raise MappingError(f"unparsed line in the max capacitance report: {line}")
        pin, limit, capacitance, slack = row[1], float(row[2]), float(row[3]), float(row[4])
        if row[5] != "VIOLATED" or slack >= 0:
            raise MappingError(f"a row that is no violation in a violators report: {line}")
        violators.append((pin, limit, capacitance, slack))
    return violators


def sta_capacitance(written, kit_library, folder, load, script=CAPACITANCE_TCL, design=ONE_FLOP):
    """Violators of max_capacitance in the one-flop design with load on its output, in the kit's unit."""
    for value in (kit_library, written, script, design):
        if not Path(value).is_file():
            raise MappingError(f"{value} does not exist")
    settings = {"kit": Path(kit_library).resolve(), "written": Path(written).resolve(),
                "verilog": Path(design).resolve(), "top": Path(design).stem, "load": f"{load:.9g}"}
    status, said = run_sta(folder, settings, script)
    if status != 0:
        raise MappingError(f"sta exited with {status}: " + (said[-1] if said else "no output"))
    return capacitance_violators(said)
