import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import ArithExpression, EscapedString, Group, NameBitSelection, WithUnit


class KitError(Exception):
    pass


@dataclass(frozen=True)
class KitPaths:
    root: Path
    liberty: Path
    spice: Path
    lef: Path
    models: Path
    section: str


def kit_paths(kit: str = "sky130A", library: str = "sky130_fd_sc_hd",
              corner: str = "tt_025C_1v80") -> KitPaths:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the kit cannot be found")

    root = Path(pdk_root) / kit
    reference = root / "libs.ref" / library
    paths = KitPaths(
        root=root,
        liberty=reference / "lib" / f"{library}__{corner}.lib",
        spice=reference / "spice" / f"{library}.spice",
        lef=reference / "lef" / f"{library}.lef",
        models=root / "libs.tech" / "combined" / "sky130.lib.spice",
        section=corner.split("_")[0],
    )

    if not root.is_dir():
        raise KitError(f"kit {kit} not found: {root} does not exist")
    missing = [str(path) for path in (paths.liberty, paths.spice, paths.lef, paths.models)
               if not path.is_file()]
    if missing:
        raise KitError(f"kit {kit} is incomplete, missing {', '.join(missing)}")

    # an unknown corner would otherwise only show up as an ngspice error
    models = _read(paths.models)
    if not paths.section or not re.search(rf"^\s*\.lib\s+{re.escape(paths.section)}\s*$",
                                          models, re.M | re.I):
        raise KitError(f"{paths.models}: no .lib section {paths.section!r} for corner {corner}")
    return paths


# file access

def _read(path: Path) -> str:
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {path}: {error}") from error


def _line(text: str, position: int) -> int:
    return text.count("\n", 0, position) + 1


# brace matching

# strings and comments are consumed inside the pattern, so python only sees
# braces and a scan of the whole kit file stays near a tenth of a second
_BRACE = re.compile(r'(?:[^{}"/]++|"[^"\\]*+(?:\\.[^"\\]*+)*+"|/\*.*?\*/|//[^\n]*+|/(?![*/]))*+'
                    r'([{}]|"|/\*|\Z)', re.S)
_HEAD = re.compile(r'(\w+)\s*\(([^(){};]*)\)\s*\Z')


def _braces(text: str, start: int, path):
    position = start
    while True:
        token = _BRACE.match(text, position)
        mark = token.group(1)
        if not mark:
            return
        if mark in ('"', "/*"):
            kind = "string" if mark == '"' else "comment"
            raise KitError(f"{path}: unterminated {kind} at line {_line(text, token.start(1))}")
        yield token.start(1), mark
        position = token.end()


def _match(text: str, opening: int, path) -> tuple[int, list]:
    if text[opening:opening + 1] != "{":
        raise KitError(f"{path}: no opening brace at line {_line(text, opening)}")
    depth = 0
    children = []
    for position, mark in _braces(text, opening, path):
        if mark == "{":
            depth += 1
            if depth == 2:
                child = position
        else:
            depth -= 1
            if depth == 1:
                children.append((child, position))
            elif depth == 0:
                return position, children
    raise KitError(f"{path}: unbalanced braces, the group opened at line "
                   f"{_line(text, opening)} is never closed")


def closing_brace(text: str, opening: int, path="text") -> int:
    return _match(text, opening, path)[0]


@dataclass(frozen=True)
class _Liberty:
    text: str
    opening: str
    header: Group
    cells: dict


@functools.lru_cache(maxsize=2)
def _load(path: Path, stamp: tuple) -> _Liberty:
    text = _read(path)

    first = next(_braces(text, 0, path), None)
    if first is None or first[1] != "{":
        raise KitError(f"{path}: no library group")
    library_open = first[0]
    library_close, groups = _match(text, library_open, path)
    stray = next(_braces(text, library_close + 1, path), None)
    if stray is not None:
        raise KitError(f"{path}: unbalanced braces, stray {stray[1]} at line "
                       f"{_line(text, stray[0])} after the library group")

    # cell groups
    cells = {}
    header_end = library_close
    for opening, closing in groups:
        head = _HEAD.search(text[max(0, opening - 256):opening])
        if head is None or head.group(1) != "cell":
            continue
        name = _argument(head.group(2))
        if name in cells:
            raise KitError(f"{path}: cell {name} is defined twice")
        start = opening - len(head.group(0))
        cells[name] = (start, closing + 1)
        header_end = min(header_end, start)

    header = _parse(text[:header_end] + "\n}\n", path, "the library header")
    return _Liberty(text=text, opening=text[:library_open + 1], header=header, cells=cells)


def _argument(arguments: str) -> str:
    return arguments.split(",")[0].strip().strip('"')


def _liberty(path: Path) -> _Liberty:
    path = Path(path)
    try:
        status = path.stat()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from error
    return _load(path, (status.st_mtime_ns, status.st_size))


def _parse(text: str, path, what: str, shift: int = 0) -> Group:
    try:
        return parse_liberty(text)
    except LibertyParserError as error:
        # the parser counts lines from zero within the piece it was given
        if hasattr(error, "line_num"):
            raise KitError(f"{path}: cannot parse {what}, line {error.line_num + shift + 1}: "
                           f"{error.e!r}") from error
        raise KitError(f"{path}: cannot parse {what}: {error}") from error


def _cell_group(path: Path, name: str) -> tuple[_Liberty, Group]:
    kit = _liberty(path)
    if name not in kit.cells:
        raise KitError(f"{path}: no cell {name}")
    start, end = kit.cells[name]
    shift = _line(kit.text, start) - kit.opening.count("\n") - 2
    library = _parse(f"{kit.opening}\n{kit.text[start:end]}\n}}\n", path, f"cell {name}", shift)
    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise KitError(f"{path}: cell {name} did not parse as one cell group")
    return kit, cells[0]


# attribute values

def _plain(value):
    if isinstance(value, (EscapedString, ArithExpression)):
        return value.value
    if isinstance(value, (WithUnit, NameBitSelection)):
        return str(value)
    if isinstance(value, list):
        return tuple(_plain(item) for item in value)
    return value


def _optional(group: Group, key: str, path, where: str):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise KitError(f"{path}: {key} is given {len(values)} times in {where}")
    return values[0] if values else None


def _required(group: Group, key: str, path, where: str):
    value = _optional(group, key, path, where)
    if value is None:
        raise KitError(f"{path}: {key} is missing from {where}")
    return value


def _text(value, key: str, path) -> str:
    value = _plain(value)
    if not isinstance(value, str):
        raise KitError(f"{path}: {key} is {value!r}, not a name or string")
    return value


def _number(value, key: str, path) -> float:
    value = _plain(value)
    if isinstance(value, bool):
        raise KitError(f"{path}: {key} is {value!r}, not a number")
    try:
        return float(value)
    except (TypeError, ValueError) as error:
        raise KitError(f"{path}: {key} is {value!r}, not a number") from error


def _flag(value, key: str, path) -> bool:
    text = _text(value, key, path).lower()
    if text not in ("true", "false"):
        raise KitError(f"{path}: {key} is {text!r}, not true or false")
    return text == "true"


def _floats(value, key: str, path) -> tuple[float, ...]:
    rows = _rows(value, key, path)
    return tuple(number for row in rows for number in row)


def _rows(value, key: str, path) -> list[list[float]]:
    items = value if isinstance(value, list) else [value]
    rows = []
    for item in items:
        text = str(_plain(item)).replace("\\\n", " ")
        try:
            rows.append([float(field) for field in text.split(",") if field.strip()])
        except ValueError as error:
            raise KitError(f"{path}: {key} holds {text!r}, not a list of numbers") from error
    return rows


def _name(group: Group, path, where: str) -> str:
    if len(group.args) != 1:
        raise KitError(f"{path}: {group.group_name} in {where} has {len(group.args)} names, not one")
    return _text(group.args[0], group.group_name, path)


def _attributes(group: Group, path, where: str) -> dict:
    attributes = {}
    for attribute in group.attributes:
        if attribute.name in attributes:
            raise KitError(f"{path}: {attribute.name} is given twice in {where}")
        attributes[attribute.name] = _plain(attribute.value)
    return attributes


_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_MEASURE = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([A-Za-z]+)\s*$")


def _scaled(number: float, unit: str, base: str, key: str, path) -> float:
    unit = unit.lower()
    prefix = unit[:-len(base)]
    if not unit.endswith(base) or prefix not in _PREFIX:
        raise KitError(f"{path}: {key} has unit {unit!r}, expected a multiple of {base}")
    return number * _PREFIX[prefix]


# operating conditions

@dataclass(frozen=True)
class Conditions:
    library: str
    operating_conditions: str
    voltage: float
    temperature: float
    process: float
    time_unit: float
    capacitive_load_unit: float
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    input_threshold_rise: float
    input_threshold_fall: float
    output_threshold_rise: float
    output_threshold_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate: float
    default_max_transition: float
    voltage_map: tuple[tuple[str, float], ...]

    def full_ramp(self, slew: float, edge: str) -> float:
        if edge == "rise":
            lower, upper = self.slew_lower_rise, self.slew_upper_rise
        elif edge == "fall":
            lower, upper = self.slew_lower_fall, self.slew_upper_fall
        else:
            raise KitError(f"edge must be rise or fall, not {edge!r}")
        return slew * self.slew_derate / (upper - lower)


def read_conditions(liberty_path: Path) -> Conditions:
    path = liberty_path
    library = _liberty(path).header
    where = "the library header"

    def value(key):
        return _required(library, key, path, where)

    def number(key):
        return _number(value(key), key, path)

    def text(key):
        return _text(value(key), key, path)

    def fraction(key):
        return number(key) / 100.0

    # units
    time = _MEASURE.match(text("time_unit"))
    if time is None:
        raise KitError(f"{path}: time_unit is {text('time_unit')!r}, not a number and unit")
    time_unit = _scaled(float(time.group(1)), time.group(2), "s", "time_unit", path)

    load = value("capacitive_load_unit")
    if not isinstance(load, list) or len(load) != 2:
        raise KitError(f"{path}: capacitive_load_unit is {_plain(load)!r}, not (number, unit)")
    load_unit = _scaled(_number(load[0], "capacitive_load_unit", path),
                        _text(load[1], "capacitive_load_unit", path), "f",
                        "capacitive_load_unit", path)

    # supply names
    voltage_map = []
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise KitError(f"{path}: voltage_map {_plain(entry)!r} is not (name, voltage)")
        voltage_map.append((_text(entry[0], "voltage_map", path),
                            _number(entry[1], "voltage_map", path)))
    if not voltage_map:
        raise KitError(f"{path}: voltage_map is missing from {where}")

    if not library.args:
        raise KitError(f"{path}: the library group has no name")

    conditions = Conditions(
        library=_text(library.args[0], "library", path),
        operating_conditions=text("default_operating_conditions"),
        voltage=number("nom_voltage"),
        temperature=number("nom_temperature"),
        process=number("nom_process"),
        time_unit=time_unit,
        capacitive_load_unit=load_unit,
        voltage_unit=text("voltage_unit"),
        current_unit=text("current_unit"),
        leakage_power_unit=text("leakage_power_unit"),
        pulling_resistance_unit=text("pulling_resistance_unit"),
        input_threshold_rise=fraction("input_threshold_pct_rise"),
        input_threshold_fall=fraction("input_threshold_pct_fall"),
        output_threshold_rise=fraction("output_threshold_pct_rise"),
        output_threshold_fall=fraction("output_threshold_pct_fall"),
        slew_lower_rise=fraction("slew_lower_threshold_pct_rise"),
        slew_lower_fall=fraction("slew_lower_threshold_pct_fall"),
        slew_upper_rise=fraction("slew_upper_threshold_pct_rise"),
        slew_upper_fall=fraction("slew_upper_threshold_pct_fall"),
        slew_derate=number("slew_derate_from_library"),
        default_max_transition=number("default_max_transition"),
        voltage_map=tuple(voltage_map),
    )

    for edge in ("rise", "fall"):
        lower = getattr(conditions, f"slew_lower_{edge}")
        upper = getattr(conditions, f"slew_upper_{edge}")
        if not 0.0 <= lower < upper <= 1.0:
            raise KitError(f"{path}: slew thresholds for {edge} are {lower} and {upper}, "
                           f"not an increasing pair within the swing")
    return conditions


# cells

@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    tables: tuple[str, ...]
    violation_delay_degrade_pct: float | None
    template: str | None
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    clock: bool
    function: str | None
    related_power_pin: str | None
    related_ground_pin: str | None
    state_function: str | None = None      # an output driven from a statetable's internal node
    internal_node: str | None = None


@dataclass(frozen=True)
class Cell:
    name: str
    pins: tuple[Pin, ...]
    pg_pins: tuple[tuple[str, dict], ...]
    storage: tuple[tuple[str, tuple[str, ...], dict], ...]
    arcs: tuple[Arc, ...]

    def pin(self, name: str) -> Pin:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise KitError(f"cell {self.name} has no pin {name}")


_STORAGE = ("ff", "ff_bank", "latch", "latch_bank", "statetable")


def _timings(cell: Group, name: str, path):
    for group in cell.get_groups("pin"):
        for argument in group.args:
            pin = _text(argument, "pin", path)
            where = f"pin {pin} of cell {name}"
            for timing in group.get_groups("timing"):
                related_pin = _text(_required(timing, "related_pin", path, where),
                                    "related_pin", path)
                timing_type = _optional(timing, "timing_type", path, where)
                # liberty's own default for an unstated timing_type
                timing_type = "combinational" if timing_type is None else \
                    _text(timing_type, "timing_type", path)
                tables = [table for table in timing.groups if "values" in table]
                yield pin, related_pin, timing_type, timing, tables, f"{where}, {timing_type}"


def _grid(table: Group, templates: dict, path, where: str):
    template = _name(table, path, where) if table.args else None
    indices = []
    for key in ("index_1", "index_2"):
        value = _optional(table, key, path, where)
        # a table without its own index uses the template's
        if value is None and template not in (None, "scalar"):
            if template not in templates:
                raise KitError(f"{path}: template {template} of {where} is not in the header")
            value = _optional(templates[template], key, path, f"template {template}")
        indices.append(() if value is None else _floats(value, key, path))
    return template, indices[0], indices[1]


def _templates(kit: _Liberty, path) -> dict:
    return {_name(group, path, "the library header"): group
            for group in kit.header.get_groups("lu_table_template")}


def read_cell(liberty_path: Path, name: str) -> Cell:
    path = liberty_path
    kit, cell = _cell_group(path, name)
    where = f"cell {name}"

    pins = []
    for group in cell.get_groups("pin"):
        for argument in group.args:
            pin = _text(argument, "pin", path)
            pin_where = f"pin {pin} of {where}"
            clock = _optional(group, "clock", path, pin_where)
            function = _optional(group, "function", path, pin_where)
            power = _optional(group, "related_power_pin", path, pin_where)
            ground = _optional(group, "related_ground_pin", path, pin_where)
            state_function = _optional(group, "state_function", path, pin_where)
            internal_node = _optional(group, "internal_node", path, pin_where)
            pins.append(Pin(
                name=pin,
                direction=_text(_required(group, "direction", path, pin_where), "direction", path),
                clock=False if clock is None else _flag(clock, "clock", path),
                function=None if function is None else _text(function, "function", path),
                related_power_pin=None if power is None else _text(power, "related_power_pin", path),
                related_ground_pin=None if ground is None else _text(ground, "related_ground_pin", path),
                state_function=None if state_function is None else
                _text(state_function, "state_function", path),
                internal_node=None if internal_node is None else _text(internal_node, "internal_node", path),
            ))

    pg_pins = tuple((_name(group, path, where), _attributes(group, path, f"pg_pin of {where}"))
                    for group in cell.get_groups("pg_pin"))

    # storage
    storage = []
    gating = _optional(cell, "clock_gating_integrated_cell", path, where)
    if gating is not None:
        storage.append(("clock_gating_integrated_cell",
                        (_text(gating, "clock_gating_integrated_cell", path),), {}))
    for group in cell.groups:
        if group.group_name in _STORAGE:
            storage.append((group.group_name,
                            tuple(_text(argument, group.group_name, path) for argument in group.args),
                            _attributes(group, path, f"{group.group_name} of {where}")))

    # timing arcs
    templates = _templates(kit, path)
    arcs = []
    for pin, related_pin, timing_type, timing, tables, arc_where in _timings(cell, name, path):
        sense = _optional(timing, "timing_sense", path, arc_where)
        degrade = _optional(timing, "violation_delay_degrade_pct", path, arc_where)
        template, index_1, index_2 = (_grid(tables[0], templates, path, arc_where)
                                      if tables else (None, (), ()))
        arcs.append(Arc(
            pin=pin,
            related_pin=related_pin,
            timing_type=timing_type,
            timing_sense=None if sense is None else _text(sense, "timing_sense", path),
            tables=tuple(table.group_name for table in tables),
            violation_delay_degrade_pct=None if degrade is None else
            _number(degrade, "violation_delay_degrade_pct", path),
            template=template,
            index_1=index_1,
            index_2=index_2,
        ))

    return Cell(name=name, pins=tuple(pins), pg_pins=pg_pins, storage=tuple(storage),
                arcs=tuple(arcs))


# kit values, for comparison in reports only
def read_kit_tables(liberty_path: Path, name: str) -> dict:
    path = liberty_path
    kit, cell = _cell_group(path, name)
    templates = _templates(kit, path)
    result = {}
    for pin, related_pin, timing_type, timing, tables, where in _timings(cell, name, path):
        for table in tables:
            key = (pin, related_pin, timing_type, table.group_name)
            if key in result:
                raise KitError(f"{path}: {table.group_name} of {where} related to "
                               f"{related_pin} is given twice")
            _, index_1, index_2 = _grid(table, templates, path, where)
            values = _rows(_required(table, "values", path, where), "values", path)
            result[key] = (index_1, index_2, values)
    return result


def pin_capacitance(liberty_path: Path, name: str, pin: str) -> dict:
    """The capacitance attributes that one pin states, in the library's unit."""
    path = liberty_path
    _, cell = _cell_group(path, name)
    for group in cell.get_groups("pin"):
        if pin not in [_text(argument, "pin", path) for argument in group.args]:
            continue
        found = {}
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            value = _optional(group, key, path, f"pin {pin} of cell {name}")
            if value is not None:
                found[key] = _number(value, key, path)
        return found
    raise KitError(f"{path}: cell {name} has no pin {pin}")


# layout and netlist

def cell_size(lef_path: Path, name: str) -> tuple[float, float]:
    text = _read(lef_path)
    quoted = re.escape(name)
    macro = re.search(rf"^[ \t]*MACRO[ \t]+{quoted}[ \t]*$(.*?)^[ \t]*END[ \t]+{quoted}[ \t]*$",
                      text, re.M | re.S)
    if macro is None:
        raise KitError(f"{lef_path}: no MACRO {name}")
    size = re.search(r"^[ \t]*SIZE[ \t]+(\S+)[ \t]+BY[ \t]+(\S+)[ \t]*;", macro.group(1), re.M)
    if size is None:
        raise KitError(f"{lef_path}: MACRO {name} has no SIZE")
    try:
        return float(size.group(1)), float(size.group(2))
    except ValueError as error:
        raise KitError(f"{lef_path}: SIZE of MACRO {name} is {size.group(0).strip()!r}") from error


def _cards(text: str, path):
    card = None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if card is None:
                raise KitError(f"{path}: continuation line before any card")
            card += " " + stripped[1:]
            continue
        if card is not None:
            yield card
        card = stripped
    if card is not None:
        yield card


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.I)


def spice_number(text: str, where: str) -> float:
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise KitError(f"{where}: {text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


@dataclass(frozen=True)
class Device:
    instance: str
    model: str
    width: float       # as the netlist states it, in the units of the kit's scale option (µm)
    length: float


def cell_cards(spice_path: Path, name: str) -> list[str]:
    """The cards of one cell's subcircuit, from its .subckt card to its .ends, continuation lines joined."""
    found = None
    for card in _cards(_read(spice_path), spice_path):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            found = [card]
        elif found is not None:
            found.append(card)
            if head == ".ends":
                return found
    if found is None:
        raise KitError(f"{spice_path}: no .subckt {name}")
    raise KitError(f"{spice_path}: .subckt {name} has no .ends")


def device_card(card: str, where: str):
    """(instance, model, {parameter: text}) of one transistor card."""
    words = card.split()
    values = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
    models = [word for word in words[1:] if "=" not in word]
    if len(models) < 5 or "w" not in values or "l" not in values:
        raise KitError(f"{where} has no model, width or length: {card}")
    return words[0], models[4], values


def devices(spice_path: Path, name: str) -> list[Device]:
    """The transistors of one cell's subcircuit, each with its model, width and drawn length."""
    found = []
    for card in cell_cards(spice_path, name)[1:-1]:
        words = card.split()
        if words[0][0].lower() not in "xm":
            continue
        where = f"{spice_path}: {words[0]} of {name}"
        instance, model, values = device_card(card, where)
        found.append(Device(instance, model, spice_number(values["w"], where), spice_number(values["l"], where)))
    if not found:
        raise KitError(f"{spice_path}: no transistors in .subckt {name}")
    return found


def subcircuit(spice_path: Path, name: str) -> tuple[str, ...]:
    for card in _cards(_read(spice_path), spice_path):
        words = card.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != name.lower():
            continue
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word)
        return tuple(ports)
    raise KitError(f"{spice_path}: no .subckt {name}")
