import json
import re
import shutil
import subprocess
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

ROOT = Path(__file__).resolve().parent.parent
MAP_SCRIPT = ROOT / "yosys" / "map.ys"
READ_SCRIPT = ROOT / "yosys" / "read.ys"
READ_TCL = ROOT / "tcl" / "read.tcl"
DESIGN = ROOT / "tests" / "cases" / "mapping" / "accumulator.v"

WRITTEN = "written.lib"
KIT = "kit.lib"

# yosys's own flip-flop and latch cells, coarse and fine
FLOP = re.compile(r"^\$_?(?:s|a|al)?(?:dff|dlatch|sr)", re.I)
HEADING = re.compile(r"^(\d+)\. Executing (.*)$")
WARNING = re.compile(r"\bWarning\b")


class MappingError(Exception):
    pass


def library_cells(path):
    """Library name and cell names of a Liberty file."""
    try:
        library = parse_liberty(Path(path).read_text())
    except OSError as error:
        raise MappingError(f"cannot read {path}: {error.strerror}") from None
    except LibertyParserError as error:
        raise MappingError(f"{path} is not Liberty: {error}") from None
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
    """Every flop of the synthesised design must become a cell of the written library."""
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
    """OpenSTA sources the script after setting its variables; gives the exit status and every line printed."""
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
