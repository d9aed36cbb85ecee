import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import tables

ACCURACY_PCT = 5.0
ACCURACY_PS = 2.0
REFINE_ROUNDS = 2


class CharacteriseError(Exception):
    pass


def kit_arc(cell, pin, timing_type):
    for arc in cell.arcs:
        if arc.pin == pin and arc.timing_type == timing_type:
            return arc
    raise CharacteriseError(f"{cell.name} has no {timing_type} arc on {pin} in the kit's Liberty")


def kit_delay_arc(cell, related, output):
    for arc in cell.arcs:
        if arc.pin == output and arc.related_pin == related and arc.timing_type in ("rising_edge", "falling_edge"):
            return arc
    raise CharacteriseError(f"{cell.name} has no {related} to {output} arc in the kit's Liberty")


def _estimate(lookup, name, point, direct):
    try:
        estimate = lookup()
    except ValueError as error:
        raise CharacteriseError(f"{name} at {point}: {error}") from None
    if not (math.isfinite(direct) and math.isfinite(estimate)):
        raise CharacteriseError(f"{name} at {point}: the direct value is {direct} and the interpolated one {estimate}")
    return estimate


def interpolation_misses(index_1, index_2, values, checks, name="table"):
    """(x, y, direct, estimate) in ns of each check (x, y, direct) that interpolation misses by over 5 % or 2 ps."""
    misses = []
    for x, y, direct in checks:
        estimate = _estimate(lambda: tables.lookup(index_1, index_2, values, x, y), name, (x, y), direct)
        bound = max(ACCURACY_PCT / 100 * abs(direct), ACCURACY_PS * 1e-3)
        if abs(estimate - direct) > bound:
            misses.append((x, y, direct, estimate))
    return misses


def width_misses(axis, values, checks, name="pulse width"):
    """(slew, None, direct, estimate) in ns of each check (slew, direct) that interpolation misses by over 5 % or 2 ps."""
    misses = []
    for slew, direct in checks:
        estimate = _estimate(lambda: tables.lookup_1d(axis, values, slew), name, slew, direct)
        if abs(estimate - direct) > max(ACCURACY_PCT / 100 * abs(direct), ACCURACY_PS * 1e-3):
            misses.append((slew, None, direct, estimate))
    return misses


def midpoints(index):
    return [round((low + high) / 2, 9) for low, high in zip(index, index[1:])]


@dataclass
class ArcResult:
    timing_type: str
    table: str
    index_1: list
    index_2: list
    values: list = None
    failures: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    misses: list = field(default_factory=list)


GRIDS = Path(__file__).resolve().parents[1] / "grids"


def read_grid(cell, folder=None):
    """The committed grid record of a cell, or None without one. A garbled file fails naming the file and field."""
    path = Path(folder or GRIDS) / f"{cell}.json"
    if not path.exists():
        return None
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CharacteriseError(f"{path}: not readable as JSON ({error})") from None

    def fail(text):
        raise CharacteriseError(f"{path}: {text}")

    def group(value, name):
        if not isinstance(value, dict):
            fail(f"{name} is not a JSON object")
        return value

    def numbers(values, count=None, row=None):
        if not isinstance(values, list) or (count is not None and len(values) != count):
            return False
        if row is not None:
            return all(numbers(value, row) for value in values)
        return all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values)

    def axis(entry, name, key):
        if key not in entry:
            fail(f"{name}.{key} is missing")
        values = entry[key]
        if not numbers(values):
            fail(f"{name}.{key} is {values!r}, not a list of numbers")
        try:
            return tables.check_index(values, f"{name}.{key}")
        except ValueError as error:
            fail(str(error))

    group(record, "the record")
    if "pins" not in record:
        fail("pins is missing")

    # constraint grids and their seeds
    for pin, entry in group(record["pins"], "pins").items():
        name = f"pins.{pin}"
        group(entry, name)
        index_1 = axis(entry, name, "related_pin_transition")
        index_2 = axis(entry, name, "constrained_pin_transition")
        for arc, rows in group(entry.get("seeds_ns", {}), f"{name}.seeds_ns").items():
            if not numbers(rows, len(index_1), row=len(index_2)):
                fail(f"{name}.seeds_ns.{arc} is not {len(index_1)} rows of {len(index_2)} numbers")

    # pulse-width axes
    for pin, entry in group(record.get("pulse_widths", {}), "pulse_widths").items():
        axis(group(entry, f"pulse_widths.{pin}"), f"pulse_widths.{pin}", "related_pin_transition")
    return record


NOTE = ("generated; seeds_ns are the operating points measured on this grid and only centre warm brackets, "
        "and widths_ns are the pulse widths measured on their axis, kept for the record")


def write_record(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(record, indent=1)
    # one line per list
    text = re.sub(r"\[\s*([-0-9.e,\s]+?)\s*\]", lambda match: "[" + ", ".join(match[1].split()).replace(",,", ",") + "]", text)
    path.write_text(text + "\n")
