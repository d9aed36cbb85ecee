import math
import re
from decimal import Decimal
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from tiskew import kit
from tiskew.tables import check_index

TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}

CAPACITANCE_UNITS = {"pf": 1e-12, "ff": 1e-15}

THRESHOLDS = (
    ("input_threshold_rise", "input_threshold_pct_rise"),
    ("input_threshold_fall", "input_threshold_pct_fall"),
    ("output_threshold_rise", "output_threshold_pct_rise"),
    ("output_threshold_fall", "output_threshold_pct_fall"),
    ("slew_lower_rise", "slew_lower_threshold_pct_rise"),
    ("slew_lower_fall", "slew_lower_threshold_pct_fall"),
    ("slew_upper_rise", "slew_upper_threshold_pct_rise"),
    ("slew_upper_fall", "slew_upper_threshold_pct_fall"),
)

TEMPLATE_VARIABLES = {
    "constraint": ("related_pin_transition", "constrained_pin_transition"),
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "pulse": ("related_pin_transition",),
}

TABLE_KINDS = {
    "rise_constraint": ("constraint", "pulse"),
    "fall_constraint": ("constraint", "pulse"),
    "cell_rise": ("delay",),
    "cell_fall": ("delay",),
    "rise_transition": ("delay",),
    "fall_transition": ("delay",),
}

CONSTRAINT_TYPES = ("setup_", "hold_", "recovery_", "removal_", "skew_", "non_seq_setup_", "non_seq_hold_",
                    "nochange_")

STORAGE_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")

DIRECTIONS = ("input", "output", "inout", "internal")


class _Text:
    def __init__(self, depth: int = 0):
        self.lines = []
        self.depth = depth

    def add(self, line: str):
        self.lines.append("    " * self.depth + line if line else "")

    def simple(self, name: str, value: str):
        self.add(f"{name} : {value};")

    def complex(self, name: str, *values: str):
        self.add(f"{name} ({', '.join(values)});")

    def open(self, name: str, *values: str):
        self.add(f"{name} ({', '.join(values)}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.add("}")


def _finite(value, where: str) -> float:
    if value is None:
        raise ValueError(f"{where} has no value")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where} is not a number ({value!r})")
    if not math.isfinite(value):
        raise ValueError(f"{where} is {value}")
    return float(value)


def _positional(text: str) -> str:
    text = format(Decimal(text), "f")
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _number(value, where: str) -> str:
    return _positional(f"{_finite(value, where):.7g}")


def _exact(value, where: str) -> str:
    return _positional(repr(_finite(value, where)))


def _quote(text, where: str) -> str:
    if not isinstance(text, str) or not text:
        raise ValueError(f"{where} is not a name or string ({text!r})")
    if '"' in text or "\n" in text:
        raise ValueError(f"{where} holds a quote or a line break ({text!r})")
    return f'"{text}"'


def _value(value, where: str) -> str:
    if isinstance(value, bool):
        return '"true"' if value else '"false"'
    if isinstance(value, str):
        return _quote(value, where)
    return _number(value, where)


def _required(record, key: str, where: str):
    if not isinstance(record, dict):
        raise ValueError(f"{where} is not a dict")
    if record.get(key) is None:
        raise ValueError(f"{where} has no {key}")
    return record[key]


def _condition(conditions, name: str):
    value = getattr(conditions, name, None)
    if value is None:
        raise ValueError(f"conditions have no {name}")
    return value


def _unit(seconds_or_farads: float, units: dict, name: str) -> str:
    value = _finite(seconds_or_farads, f"conditions {name}")
    for unit, scale in units.items():
        if math.isclose(value, scale, rel_tol=1e-9):
            return unit
    raise ValueError(f"conditions {name} of {value!r} is not one of {', '.join(units)}")


def _header(text: _Text, conditions):
    text.simple("delay_model", "table_lookup")
    text.simple("time_unit", f'"{_unit(_condition(conditions, "time_unit"), TIME_UNITS, "time_unit")}"')
    for name in ("voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        text.simple(name, _quote(_condition(conditions, name), f"conditions {name}"))
    text.complex("capacitive_load_unit", "1",
                 _unit(_condition(conditions, "capacitive_load_unit"), CAPACITANCE_UNITS, "capacitive_load_unit"))

    process = _number(_condition(conditions, "process"), "conditions process")
    voltage = _number(_condition(conditions, "voltage"), "conditions voltage")
    temperature = _number(_condition(conditions, "temperature"), "conditions temperature")
    corner = _quote(_condition(conditions, "operating_conditions"), "conditions operating_conditions")
    text.simple("nom_process", process)
    text.simple("nom_voltage", voltage)
    text.simple("nom_temperature", temperature)
    text.open("operating_conditions", corner)
    text.simple("process", process)
    text.simple("voltage", voltage)
    text.simple("temperature", temperature)
    text.close()
    text.simple("default_operating_conditions", corner)

    # thresholds
    for name, attribute in THRESHOLDS:
        fraction = _finite(_condition(conditions, name), f"conditions {name}")
        if not 0 <= fraction <= 1:
            raise ValueError(f"conditions {name} of {fraction!r} is not a fraction")
        text.simple(attribute, _number(100 * fraction, f"conditions {name}"))
    text.simple("slew_derate_from_library", _number(_condition(conditions, "slew_derate"), "conditions slew_derate"))
    text.simple("default_max_transition", _number(_condition(conditions, "default_max_transition"),
                                                  "conditions default_max_transition"))

    for rail, volts in _condition(conditions, "voltage_map"):
        text.complex("voltage_map", _quote(rail, "voltage_map name"), _number(volts, f"voltage_map {rail}"))


def _table(text: _Text, group: str, table, where: str, templates: dict, wanted: str):
    kind = _required(table, "kind", where)
    if kind != wanted:
        raise ValueError(f"{where} is a {kind!r} table where {group} needs a {wanted} table")
    index_1 = _required(table, "index_1", where)
    check_index(index_1, f"{where} index_1")
    values = _required(table, "values", where)

    # one axis: the clock slew of a pulse width
    if kind == "pulse":
        if table.get("index_2") is not None:
            raise ValueError(f"{where} is a pulse-width table and takes no index_2")
        if isinstance(values, (str, bytes)) or len(values) != len(index_1):
            raise ValueError(f"{where} needs one value for each of its {len(index_1)} index_1 points")
        row = ", ".join(_number(value, f"{where} value [{column}]") for column, value in enumerate(values))
        template = templates.setdefault((kind, len(index_1), 0), f"pulse_width_{len(index_1)}")
        text.open(group, f'"{template}"')
        text.complex("index_1", '"%s"' % ", ".join(_exact(value, f"{where} index_1") for value in index_1))
        text.complex("values", f'"{row}"')
        text.close()
        return

    index_2 = _required(table, "index_2", where)
    check_index(index_2, f"{where} index_2")
    if len(values) != len(index_1):
        raise ValueError(f"{where} has {len(values)} rows of values where index_1 has {len(index_1)}")
    rows = []
    for row_number, row in enumerate(values):
        if row is None or len(row) != len(index_2):
            raise ValueError(f"{where} row {row_number} has {0 if row is None else len(row)} values "
                             f"where index_2 has {len(index_2)}")
        rows.append(", ".join(_number(value, f"{where} value [{row_number}][{column}]")
                              for column, value in enumerate(row)))

    template = templates.setdefault((kind, len(index_1), len(index_2)), f"{kind}_{len(index_1)}x{len(index_2)}")
    text.open(group, f'"{template}"')
    text.complex("index_1", '"%s"' % ", ".join(_exact(value, f"{where} index_1") for value in index_1))
    text.complex("index_2", '"%s"' % ", ".join(_exact(value, f"{where} index_2") for value in index_2))
    continuation = ", \\\n" + "    " * text.depth + "        "
    text.add("values (" + continuation.join(f'"{row}"' for row in rows) + ");")
    text.close()


def _timing(text: _Text, arc: dict, where: str, templates: dict):
    related_pin = _required(arc, "related_pin", where)
    timing_type = _required(arc, "timing_type", where)
    where = f"{where} arc {timing_type} from {related_pin}"
    tables = _required(arc, "tables", where)
    if not isinstance(tables, dict) or not tables:
        raise ValueError(f"{where} has no tables")
    if timing_type == "min_pulse_width":
        wanted = "pulse"
    else:
        wanted = "constraint" if timing_type.startswith(CONSTRAINT_TYPES) else "delay"

    text.open("timing")
    text.simple("related_pin", _quote(related_pin, f"{where} related_pin"))
    text.simple("timing_type", _quote(timing_type, f"{where} timing_type"))
    for key, value in arc.items():
        if key not in ("pin", "related_pin", "timing_type", "tables"):
            text.simple(key, _value(value, f"{where} {key}"))
    for group, table in tables.items():
        if wanted not in TABLE_KINDS.get(group, ()):
            raise ValueError(f"{where} cannot hold a {group} table")
        _table(text, group, table, f"{where} {group}", templates, wanted)
    text.close()


def _pin(text: _Text, pin: dict, arcs: list, where: str, templates: dict):
    name = _required(pin, "name", f"{where} pin")
    where = f"{where} pin {name}"
    direction = _required(pin, "direction", where)
    if direction not in DIRECTIONS:
        raise ValueError(f"{where} has direction {direction!r}")
    if direction in ("input", "inout"):
        _required(pin, "capacitance", where)

    text.open("pin", _quote(name, where))
    for key, value in pin.items():
        if key != "name":
            text.simple(key, _value(value, f"{where} {key}"))
    for arc in arcs:
        _timing(text, arc, where, templates)
    text.close()


def _storage(text: _Text, entry, where: str):
    if not isinstance(entry, (tuple, list)) or len(entry) != 3:
        raise ValueError(f"{where} storage entry {entry!r} is not (kind, names, attributes)")
    kind, names, attributes = entry

    # a clock gate names its style with a simple attribute, not a group
    if kind == "clock_gating_integrated_cell":
        if attributes:
            raise ValueError(f"{where} {kind} takes no attributes")
        text.simple(kind, _quote(names, f"{where} {kind}"))
        return

    if kind not in STORAGE_GROUPS:
        raise ValueError(f"{where} has storage of unknown kind {kind!r}")
    if isinstance(names, str):
        names = (names,)
    arguments = [str(name) if isinstance(name, int) else _quote(name, f"{where} {kind}") for name in names]
    text.open(kind, *arguments)
    for key, value in (attributes or {}).items():
        text.simple(key, _value(value, f"{where} {kind} {key}"))
    text.close()


def _cell(text: _Text, cell: dict, templates: dict):
    name = _required(cell, "name", "cell")
    where = f"cell {name}"
    area = _number(_required(cell, "area", where), f"{where} area")
    pins = _required(cell, "pins", where)
    if not pins:
        raise ValueError(f"{where} has no pins")

    names = [_required(pin, "name", f"{where} pin") for pin in pins]
    if len(set(names)) != len(names):
        raise ValueError(f"{where} names a pin twice")
    arcs = {pin: [] for pin in names}
    for arc in cell.get("arcs") or []:
        pin = _required(arc, "pin", f"{where} arc")
        related_pin = _required(arc, "related_pin", f"{where} arc on {pin}")
        for known in [pin, *str(related_pin).split()]:
            if known not in arcs:
                raise ValueError(f"{where} arc on {pin} names pin {known}, which the cell does not have")
        arcs[pin].append(arc)

    text.open("cell", _quote(name, where))
    text.simple("area", area)
    for key, value in (cell.get("attributes") or {}).items():
        text.simple(key, _value(value, f"{where} {key}"))
    for entry in cell.get("storage") or []:
        _storage(text, entry, where)
    for pg_name, attributes in cell.get("pg_pins") or []:
        text.open("pg_pin", _quote(pg_name, f"{where} pg_pin"))
        for key, value in attributes.items():
            text.simple(key, _value(value, f"{where} pg_pin {pg_name} {key}"))
        text.close()
    for pin in pins:
        _pin(text, pin, arcs[pin["name"]], where, templates)
    text.close()


def _library(name, conditions, cells: list, templates: dict, note: str) -> str:
    """The library text around cell groups already rendered at depth 0, each a list of lines."""
    text = _Text()
    text.add(f"/* {note}, generated by tiskew, do not edit */")
    text.open("library", _quote(name, "library name"))
    if any("violation_delay_degrade_pct" in line for lines in cells for line in lines):
        text.complex("define", "violation_delay_degrade_pct", "timing", "string")
    _header(text, conditions)

    for (kind, size_1, size_2), template in sorted(templates.items()):
        variables = TEMPLATE_VARIABLES[kind]
        text.add("")
        text.open("lu_table_template", f'"{template}"')
        for number, variable in enumerate(variables, 1):
            text.simple(f"variable_{number}", variable)
        for number, size in enumerate((size_1, size_2)[:len(variables)], 1):
            text.complex(f"index_{number}", '"%s"' % ", ".join(str(point) for point in range(1, size + 1)))
        text.close()

    for lines in cells:
        text.add("")
        # a values group continues over several lines of one entry
        text.lines += ["\n".join("    " + part if part else part for part in line.split("\n")) for line in lines]
    text.close()
    return "\n".join(text.lines) + "\n"


def _note(note):
    if not isinstance(note, str) or "\n" in note or "*/" in note:
        raise ValueError(f"note {note!r} must be one line without */")
    return note


def render_library(library: dict, note: str) -> str:
    _note(note)
    name = _required(library, "name", "library")
    conditions = _required(library, "conditions", f"library {name}")
    cells = _required(library, "cells", f"library {name}")
    if not cells:
        raise ValueError(f"library {name} has no cells")

    # cells go first so that the templates they use are known
    templates, rendered = {}, []
    for cell in cells:
        body = _Text()
        _cell(body, cell, templates)
        rendered.append(body.lines)
    return _library(name, conditions, rendered, templates, note)


def write_library(path: Path, library: dict, note: str) -> None:
    text = render_library(library, note)
    Path(path).write_text(text)


# cell files

def render_cell(cell: dict, note: str) -> str:
    """One cell group on its own, as a cell file holds it."""
    text = _Text()
    text.add(f"/* {_note(note)}, generated by tiskew, do not edit */")
    _cell(text, cell, {})
    return "\n".join(text.lines) + "\n"


TEMPLATE_NAME = re.compile(r'^\s*\w+ \("((constraint|delay)_(\d+)x(\d+)|pulse_width_(\d+))"\) \{$')


def _cell_file(path: Path):
    """The name, lines and templates of one cell file; a missing, empty or garbled file fails with its path."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the cell file ({error.strerror})") from None
    lines = text.splitlines()
    while lines and (not lines[0].strip() or lines[0].lstrip().startswith("/*")):
        lines.pop(0)
    body = "\n".join(lines)
    try:
        group = parse_liberty(body)
    except LibertyParserError as error:
        raise ValueError(f"{path}: not a cell group ({str(error).splitlines()[0]})") from None
    if group.group_name != "cell" or len(group.args) != 1:
        raise ValueError(f"{path}: holds a {group.group_name} group where a cell file holds one cell group")
    templates = {}
    for line in lines:
        found = TEMPLATE_NAME.match(line)
        if found:
            key = ("pulse", int(found[5]), 0) if found[5] else (found[2], int(found[3]), int(found[4]))
            templates[key] = found[1]
    # the values of one table continue over several lines, which _library keeps as one entry
    entries = []
    for line in lines:
        if entries and entries[-1].endswith("\\"):
            entries[-1] += "\n" + line
        else:
            entries.append(line)
    return _text(group.args[0]), entries, templates


def assemble(name: str, conditions, paths, note: str) -> str:
    """A library of the cell files in the given order, with the kit header's attributes and the templates that
    the cells name."""
    _note(note)
    cells, templates, names = [], {}, []
    for path in paths:
        cell, lines, used = _cell_file(path)
        if cell in names:
            raise ValueError(f"{path}: cell {cell} is in the library already")
        names.append(cell)
        cells.append(lines)
        templates |= used
    if not cells:
        raise ValueError(f"library {name} has no cells")
    return _library(name, conditions, cells, templates, note)


def _text(value) -> str:
    return str(getattr(value, "value", value)).strip().strip('"')


def _literal(expression: str):
    text = expression.replace(" ", "")
    negated = False
    while text:
        if text.startswith("(") and text.endswith(")"):
            text = text[1:-1]
        elif text.startswith("!"):
            negated, text = not negated, text[1:]
        elif text.endswith("'"):
            negated, text = not negated, text[:-1]
        else:
            break
    if re.fullmatch(r"\w+(\[\d+\])?", text):
        return text, negated
    return None


def _cell_senses(cell) -> list[str]:
    name = _text(cell.args[0]) if cell.args else "?"
    asynchronous = {}
    clocks = {}
    readable = True
    for group in cell.groups:
        if group.group_name not in ("ff", "ff_bank", "latch", "latch_bank"):
            continue
        for role in ("clear", "preset"):
            if group.get(role) is None:
                continue
            literal = _literal(_text(group.get(role)))
            if literal is None:
                readable = False
            else:
                asynchronous[literal[0]] = (role, literal[1])
        if group.group_name.startswith("ff") and group.get("clocked_on") is not None:
            clocked_on = _text(group.get("clocked_on"))
            literal = _literal(clocked_on)
            if literal is not None:
                clocks[literal[0]] = (clocked_on, literal[1])

    problems = []
    for pin in cell.get_groups("pin"):
        pin_name = _text(pin.args[0])
        for timing in pin.get_groups("timing"):
            timing_type = _text(timing.get("timing_type", ""))
            check, _, edge = timing_type.rpartition("_")
            if check not in ("setup", "hold", "recovery", "removal") or edge not in ("rising", "falling"):
                continue
            related_pin = _text(timing.get("related_pin", ""))
            where = f"{name} pin {pin_name} {timing_type} from {related_pin}"
            tables = {group.group_name for group in timing.groups} & {"rise_constraint", "fall_constraint"}
            found = " and ".join(sorted(tables)) or "no constraint"

            # releasing edge of clear or preset
            if check in ("recovery", "removal"):
                if pin_name in asynchronous:
                    role, active_low = asynchronous[pin_name]
                    wanted = "rise_constraint" if active_low else "fall_constraint"
                    if tables != {wanted}:
                        level = "low" if active_low else "high"
                        problems.append(f"{where}: {role} is active {level}, so the arc needs {wanted} only "
                                        f"but has {found}")
                elif readable:
                    problems.append(f"{where}: the pin is neither clear nor preset of any storage group")
            elif pin_name not in asynchronous and tables != {"rise_constraint", "fall_constraint"}:
                problems.append(f"{where}: a data pin needs rise_constraint and fall_constraint but has {found}")

            # clock pin and edge
            if clocks:
                if related_pin not in clocks:
                    problems.append(f"{where}: related pin is not clocked_on ({', '.join(sorted(clocks))})")
                else:
                    clocked_on, negated = clocks[related_pin]
                    if (edge == "falling") != negated:
                        problems.append(f"{where}: clocked_on is {clocked_on}, so the arc must end in "
                                        f"_{'falling' if negated else 'rising'}")
    return problems


def check_senses(text_or_path) -> list[str]:
    if isinstance(text_or_path, Path) or "{" not in text_or_path:
        text = Path(text_or_path).read_text()
    else:
        text = text_or_path
    library = parse_liberty(text)
    problems = []
    for cell in library.get_groups("cell"):
        problems += _cell_senses(cell)
    return problems


def cell_names(text: str) -> list[str]:
    return [_text(cell.args[0]) for cell in parse_liberty(text).get_groups("cell")]


def without_cells(text: str, names) -> str:
    """The library text with the groups of the named cells cut out, blank line before each included."""
    for name in names:
        found = re.search(rf'\n\n?[ \t]*cell \("?{re.escape(name)}"?\) \{{', text)
        if found is None:
            raise ValueError(f"the library has no cell {name}")
        end = kit.closing_brace(text, found.end() - 1)
        text = text[:found.start()] + text[end + 1:]
    if not cell_names(text):
        raise ValueError("no cell would be left in the library")
    return text
