import itertools
import re
from dataclasses import dataclass, field

from . import kit
from .spice.deck import Conditions


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    cell: str
    ports: tuple
    related: str
    pin: str
    output: str
    side: tuple = ()              # (pin, level 0 or 1) held from a far skew before the pulse
    inverted: bool = False        # output takes the complement of the pulse level
    store: tuple = ()             # (pin, level) at the store edge where it differs from the measure state
    kept: tuple = ()              # first edges of the pulses whose output must keep its level
    edge: str = "rise"            # active edge of the related pin


@dataclass(frozen=True)
class Constraint:
    pin: str
    related: str
    edge: str
    timing_types: tuple
    tables: tuple
    states: tuple                 # one Bench for every side state that sensitises the pin


@dataclass(frozen=True)
class Delay:
    related: str
    output: str
    timing_type: str
    sense: str | None


@dataclass(frozen=True)
class Pulse:
    pin: str
    tables: tuple                 # rise_constraint for the high pulse, fall_constraint for the low one


@dataclass(frozen=True)
class CellBench:
    cell: str
    kind: str                     # flip-flop, latch or clock gate
    output: str
    constraints: tuple
    delays: tuple
    pulses: tuple
    store_edge: bool
    model: object = field(repr=False, compare=False)


# boolean functions

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][\w.\[\]]*)|(?P<constant>[01](?!\w))|(?P<operator>[!'^&*|+()]))")


def _tokens(text: str, fail) -> list:
    tokens = []
    position = 0
    end = len(text.rstrip())
    while position < end:
        match = _TOKEN.match(text, position)
        if match is None:
            fail(f"{text[position:end].strip()[0]!r} is not an operator, name or constant")
        tokens.append((match.lastgroup, match.group(match.lastgroup)))
        position = match.end()
    return tokens


class _Reader:
    """Liberty precedence: inversion, then XOR, then AND, then OR, each left to right."""

    def __init__(self, text: str, fail):
        self.fail = fail
        self.tokens = _tokens(text, fail)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def read(self):
        tree = self.any()
        if self.peek() is not None:
            self.fail(f"{self.peek()[1]!r} is out of place")
        return tree

    def any(self):
        tree = self.all()
        while self.peek() in (("operator", "|"), ("operator", "+")):
            self.take()
            tree = ("or", tree, self.all())
        return tree

    def all(self):
        tree = self.either()
        while True:
            token = self.peek()
            if token in (("operator", "&"), ("operator", "*")):
                self.take()
            elif token is None or (token[0] == "operator" and token[1] not in "!("):
                return tree
            # anything else that opens an operand is an AND written as a space
            tree = ("and", tree, self.either())

    def either(self):
        tree = self.unary()
        while self.peek() == ("operator", "^"):
            self.take()
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        if self.peek() == ("operator", "!"):
            self.take()
            return ("not", self.unary())
        tree = self.operand()
        while self.peek() == ("operator", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def operand(self):
        token = self.take()
        if token is None:
            self.fail("it ends where an operand is expected")
        kind, value = token
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", int(value))
        if value == "(":
            tree = self.any()
            if self.take() != ("operator", ")"):
                self.fail("a parenthesis is never closed")
            return tree
        self.fail(f"{value!r} stands where an operand is expected")


def _names(tree) -> set:
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(_names(branch) for branch in tree[1:]))


def _value(tree, levels: dict) -> int:
    kind = tree[0]
    if kind == "name":
        return levels[tree[1]]
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - _value(tree[1], levels)
    left, right = _value(tree[1], levels), _value(tree[2], levels)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


@dataclass(frozen=True)
class _Function:
    text: str
    tree: tuple
    names: frozenset

    def __call__(self, levels: dict) -> int:
        return _value(self.tree, levels)


def _function(cell: str, what: str, text, known) -> _Function:
    def fail(reason):
        raise BenchError(f"{cell}: cannot read {what} {text!r}, {reason}")

    if not isinstance(text, str) or not text.strip():
        fail("it is empty")
    tree = _Reader(text, fail).read()
    names = _names(tree)
    unknown = sorted(names - set(known))
    if unknown:
        fail(f"{', '.join(unknown)} is neither an input nor a stored state")
    return _Function(text, tree, frozenset(names))


# statetables

_MATCH = {"L": (0,), "H": (1,), "-": (0, 1)}
_NEXT = {"L": 0, "H": 1, "N": None}


@dataclass(frozen=True)
class _Table:
    cell: str
    inputs: tuple
    node: str
    rows: tuple                   # (allowed input levels, allowed states, next state or None to hold)

    def step(self, levels: dict, state: int) -> int:
        found = set()
        for allowed, states, following in self.rows:
            if state in states and all(levels[name] in ok for name, ok in zip(self.inputs, allowed)):
                found.add(state if following is None else following)
        shown = " ".join(f"{name}={levels[name]}" for name in self.inputs)
        if not found:
            raise BenchError(f"{self.cell}: no statetable row covers {shown} with {self.node}={state}")
        if len(found) > 1:
            raise BenchError(f"{self.cell}: statetable rows disagree at {shown} with {self.node}={state}")
        return found.pop()


def _table(cell: str, header: tuple, text) -> _Table:
    def fail(reason):
        raise BenchError(f"{cell}: cannot read the statetable {text!r}, {reason}")

    if len(header) != 2 or not isinstance(text, str):
        fail("it needs inputs, internal nodes and a table")
    inputs, nodes = header[0].split(), header[1].split()
    if len(nodes) != 1:
        fail(f"it has {len(nodes)} internal nodes, not one")

    rows = []
    for row in text.replace("\\\n", " ").split(","):
        fields = [part.split() for part in row.split(":")]
        if len(fields) != 3 or len(fields[0]) != len(inputs) or len(fields[1]) != 1 or len(fields[2]) != 1:
            fail(f"row {row.strip()!r} is not {len(inputs)} inputs : state : next state")
        levels, [state], [following] = fields
        if any(level not in _MATCH for level in levels + [state]) or following not in _NEXT:
            fail(f"row {row.strip()!r} holds a value other than L, H, - or N")
        rows.append((tuple(_MATCH[level] for level in levels), _MATCH[state], _NEXT[following]))
    return _Table(cell, tuple(inputs), nodes[0], tuple(rows))


# storage models

@dataclass(frozen=True)
class _Model:
    cell: str
    kind: str
    related: str
    edge: str
    inputs: tuple                 # every input pin, in the order of the cell
    output: _Function
    states: tuple                 # names of the stored level, and of its complement second in an ff or latch
    next_state: _Function | None = None
    enable: _Function | None = None
    data_in: _Function | None = None
    clear: _Function | None = None
    preset: _Function | None = None
    both: int | None = None       # clear_preset_var1
    table: _Table | None = None

    @property
    def store_edge(self) -> bool:
        # a store edge would pulse the gated clock outside the window
        return self.kind != "clock gate"

    def at(self, levels: dict, after: bool) -> dict:
        active = 1 if self.edge == "rise" else 0
        return {**levels, self.related: active if after else 1 - active}

    def forced(self, levels: dict) -> int | None:
        clear = self.clear is not None and self.clear(levels)
        preset = self.preset is not None and self.preset(levels)
        if clear and preset:
            if self.both is None:
                raise BenchError(f"{self.cell}: clear and preset are asserted together and "
                                 f"clear_preset_var1 does not say what the state is")
            return self.both
        return 0 if clear else 1 if preset else None

    def settle(self, levels: dict, state: int) -> int:
        """The stored level with the inputs held, the related pin included."""
        if self.table is not None:
            # one node either settles within a change and its confirmation or flips for ever
            for _ in range(2):
                following = self.table.step(levels, state)
                if following == state:
                    return state
                state = following
            raise BenchError(f"{self.cell}: the statetable never settles at "
                             f"{' '.join(f'{name}={levels[name]}' for name in self.table.inputs)}")
        forced = self.forced(levels)
        if forced is not None:
            return forced
        if self.enable is not None and self.enable(levels):
            return self.data_in(levels)
        return state

    def clock(self, levels: dict, state: int) -> int:
        before = self.at(levels, False)
        state = self.settle(before, state)
        if self.next_state is not None:
            state = self.next_state(before | self.named(state))
        return self.settle(self.at(levels, True), state)

    def named(self, state: int) -> dict:
        if self.table is not None:
            return dict.fromkeys(self.states, state)
        return {self.states[0]: state, self.states[1]: 1 - state}

    def level(self, levels: dict, state: int, after: bool) -> int:
        return self.output(self.at(levels, after) | self.named(state))


_KINDS = {"ff": "flip-flop", "latch": "latch", "statetable": "clock gate"}


def _edge(cell: str, what: str, function: _Function, active: int) -> tuple[str, str]:
    """The pin of a one-pin clock or enable, and the edge at which it turns to active."""
    if len(function.names) != 1:
        raise BenchError(f"{cell}: {what} {function.text!r} is not a single pin")
    [pin] = function.names
    high = function({pin: 1})
    if high == function({pin: 0}):
        raise BenchError(f"{cell}: {what} {function.text!r} does not depend on {pin}")
    return pin, "rise" if high == active else "fall"


def _model(cell: kit.Cell) -> tuple[_Model, str]:
    name = cell.name
    inputs = tuple(pin.name for pin in cell.pins if pin.direction == "input")
    groups = [(group, arguments, attributes) for group, arguments, attributes in cell.storage
              if group != "clock_gating_integrated_cell"]
    gating = any(group == "clock_gating_integrated_cell" for group, _, _ in cell.storage)
    if not groups:
        raise BenchError(f"{name}: no ff, latch or statetable group, so the cell has no sequential function")
    if len(groups) > 1 or groups[0][0] not in _KINDS:
        raise BenchError(f"{name}: storage {', '.join(group for group, _, _ in groups)} is not one ff, latch "
                         f"or clock-gate statetable")
    group, arguments, attributes = groups[0]
    if (group == "statetable") != gating:
        raise BenchError(f"{name}: a statetable is read only as the latch of a clock gate")

    def function(key, known, required=True):
        text = attributes.get(key)
        if text is None:
            if required:
                raise BenchError(f"{name}: the {group} group has no {key}")
            return None
        return _function(name, key, text, known)

    # stored state
    if group == "statetable":
        table = _table(name, arguments, attributes.get("table"))
        missing = sorted(set(table.inputs) - set(inputs))
        if missing:
            raise BenchError(f"{name}: statetable input {', '.join(missing)} is not an input pin")
        states = (table.node,) + tuple(pin.name for pin in cell.pins if pin.internal_node == table.node)
        parts = dict(table=table)
        related, edge = _holding(name, table)
    else:
        if len(arguments) != 2:
            raise BenchError(f"{name}: the {group} group names {len(arguments)} states, not the state and its complement")
        states = tuple(arguments)
        known = inputs + states
        parts = dict(clear=function("clear", inputs, False), preset=function("preset", inputs, False))
        both = attributes.get("clear_preset_var1")
        if both is not None:
            if both not in ("L", "H"):
                raise BenchError(f"{name}: clear_preset_var1 is {both!r}, not L or H")
            parts["both"] = 1 if both == "H" else 0
        if group == "ff":
            parts["next_state"] = function("next_state", known)
            related, edge = _edge(name, "clocked_on", function("clocked_on", inputs), 1)
        else:
            parts["enable"] = function("enable", inputs)
            parts["data_in"] = function("data_in", inputs)
            # a latch is measured at the edge that closes it
            related, edge = _edge(name, "enable", parts["enable"], 0)

    # output
    for pin in cell.pins:
        text = pin.function if pin.function is not None else pin.state_function
        if pin.direction != "output" or text is None:
            continue
        output = _function(name, f"the function of {pin.name}", text, inputs + states)
        if output.names & set(states):
            return _Model(name, _KINDS[group], related, edge, inputs, output, states, **parts), pin.name
    raise BenchError(f"{name}: no output follows the stored state")


def _holding(cell: str, table: _Table) -> tuple[str, str]:
    """The table input at one level of which the node holds whatever the other inputs do."""
    found = []
    for pin in table.inputs:
        others = [name for name in table.inputs if name != pin]
        for level in (0, 1):
            if all(table.step(dict(zip(others, levels)) | {pin: level}, state) == state
                   for levels in itertools.product((0, 1), repeat=len(others)) for state in (0, 1)):
                found.append((pin, "rise" if level else "fall"))
    if len(found) != 1:
        raise BenchError(f"{cell}: the statetable has {len(found)} inputs that hold its node, not one clock")
    return found[0]


# side states

def _stores(pins: tuple, side: dict):
    """Levels at the store edge that differ from the measure state, fewest changes first."""
    for size in range(len(pins) + 1):
        for chosen in itertools.combinations(pins, size):
            for levels in itertools.product((0, 1), repeat=size):
                store = dict(zip(chosen, levels))
                if all(side.get(pin) != level for pin, level in store.items()):
                    yield store


def _outcome(model: _Model, pin: str, side: dict, store: dict):
    """(inverted, kept) when both pulses of pin decide the output from this side and store state, else None."""
    found = {}
    for first in ("rise", "fall"):
        pulse = 1 if first == "rise" else 0
        before = side | {pin: 1 - pulse}
        during = side | {pin: pulse}

        # starting level
        if model.store_edge:
            stored = {model.clock(before | store, prior) for prior in (0, 1)}
            if len(stored) != 1:
                return None
            state = stored.pop()
            if model.settle(model.at(before, False), state) != state:
                return None
            # a clear asserted by the pulse must find the output at its cleared level already
            if model.forced(model.at(during, False)) not in (None, state):
                return None
        else:
            settled = {model.settle(model.at(before, False), prior) for prior in (0, 1)}
            if len(settled) != 1:
                return None
            state = settled.pop()
        start = model.level(before, state, False)

        # active edge
        captured = model.level(during, model.clock(during, state), True)
        missed = model.level(before, model.clock(before, state), True)
        if captured == missed:
            return None
        found[first] = (captured, captured == start)

    if found["rise"][0] == found["fall"][0]:
        return None
    return found["rise"][0] == 0, tuple(first for first in ("rise", "fall") if found[first][1])


def _constraint(model: _Model, pin: str, ports: tuple, output: str):
    sides = tuple(name for name in model.inputs if name not in (pin, model.related))
    changeable = tuple(name for name in model.inputs if name != model.related)
    states = []
    for levels in itertools.product((0, 1), repeat=len(sides)):
        side = dict(zip(sides, levels))
        for store in _stores(changeable, side) if model.store_edge else ({},):
            outcome = _outcome(model, pin, side, store)
            if outcome is not None:
                inverted, kept = outcome
                states.append(Bench(model.cell, ports, model.related, pin, output, tuple(side.items()), inverted,
                                    tuple((name, store[name]) for name in changeable if name in store), kept,
                                    model.edge))
                break
    if not states:
        return None

    word = "rising" if model.edge == "rise" else "falling"
    asynchronous = [function for function in (model.clear, model.preset)
                    if function is not None and pin in function.names]
    if not asynchronous:
        return Constraint(pin, model.related, model.edge, (f"setup_{word}", f"hold_{word}"),
                          ("rise_constraint", "fall_constraint"), tuple(states))

    # recovery and removal constrain the edge that releases the clear or preset
    side = dict(states[0].side)
    released = model.forced(model.at(side | {pin: 1}, False)) is None
    table = "rise_constraint" if released else "fall_constraint"
    return Constraint(pin, model.related, model.edge, (f"recovery_{word}", f"removal_{word}"), (table,), tuple(states))


# kit arcs

_CONSTRAINTS = ("setup_", "hold_", "recovery_", "removal_")


def _shown(arcs) -> str:
    return "; ".join(f"{kind} of {pin} against {related} ({', '.join(sorted(tables))})"
                     for pin, related, kind, tables in sorted(arcs, key=lambda arc: arc[:3])) or "nothing"


def read(cell: kit.Cell, ports: tuple) -> CellBench:
    model, output = _model(cell)
    missing = [name for name in model.inputs + (output,) if name not in ports]
    if missing:
        raise BenchError(f"{cell.name}: the subcircuit has no port {', '.join(missing)}")

    constraints = []
    for pin in model.inputs:
        if pin == model.related:
            continue
        found = _constraint(model, pin, tuple(ports), output)
        if found is not None:
            constraints.append(found)

    derived = {(found.pin, found.related, kind, frozenset(found.tables))
               for found in constraints for kind in found.timing_types}
    stated = {(arc.pin, arc.related_pin, arc.timing_type, frozenset(arc.tables))
              for arc in cell.arcs if arc.timing_type.startswith(_CONSTRAINTS)}
    if derived != stated:
        raise BenchError(f"{cell.name}: the function gives {_shown(derived - stated)} where the kit's Liberty "
                         f"states {_shown(stated - derived)}")

    outputs = {pin.name for pin in cell.pins if pin.direction == "output"}
    delays = tuple(Delay(arc.related_pin, arc.pin, arc.timing_type, arc.timing_sense)
                   for arc in cell.arcs if arc.pin in outputs)
    pulses = tuple(Pulse(arc.pin, tuple(table for table in ("rise_constraint", "fall_constraint") if table in arc.tables))
                   for arc in cell.arcs if arc.timing_type == "min_pulse_width")
    return CellBench(cell.name, model.kind, output, tuple(constraints), delays, pulses, model.store_edge, model)


def next_state(bench: CellBench, levels: dict, state: int, edge: bool = True) -> int:
    """The output level just after the active edge from the stored level before it, or as the edge arrives when edge is False."""
    model = bench.model
    missing = [name for name in model.inputs if name != model.related and name not in levels]
    if missing:
        raise BenchError(f"{bench.cell}: no level given for {', '.join(missing)}")
    levels = {name: levels[name] for name in model.inputs if name != model.related}
    if edge:
        return model.level(levels, model.clock(levels, state), True)
    return model.level(levels, model.settle(model.at(levels, False), state), False)


# a cell in the kit

@dataclass
class Setup:
    paths: kit.KitPaths
    kit_conditions: kit.Conditions
    conditions: Conditions
    cell: kit.Cell
    ports: tuple
    size: tuple
    bench: CellBench


def prepare(cell_name):
    paths = kit.kit_paths()
    found = kit.read_conditions(paths.liberty)
    pairs = [(found.input_threshold_rise, found.input_threshold_fall), (found.output_threshold_rise, found.output_threshold_fall),
             (found.slew_lower_rise, found.slew_lower_fall), (found.slew_upper_rise, found.slew_upper_fall)]
    if any(rise != fall for rise, fall in pairs):
        raise BenchError("the decks take one threshold for both edges, and the kit header states different ones")
    if found.input_threshold_rise != found.output_threshold_rise:
        raise BenchError("the decks take one delay threshold for input and output")
    conditions = Conditions(found.voltage, found.temperature, found.input_threshold_rise, found.output_threshold_rise,
                            found.slew_derate, found.slew_lower_rise, found.slew_upper_rise)
    cell = kit.read_cell(paths.liberty, cell_name)
    ports = kit.subcircuit(paths.spice, cell_name)
    return Setup(paths, found, conditions, cell, ports, kit.cell_size(paths.lef, cell_name), read(cell, ports))


def measured(setup) -> Bench:
    """The bench of the one setup and hold pin of an edge flip-flop, the only arcs that the stages measure yet."""
    cell = setup.bench
    found = [constraint for constraint in cell.constraints
             if set(constraint.timing_types) == {"setup_rising", "hold_rising"} and constraint.edge == "rise"]
    missing = [f"a {cell.kind}"] if cell.kind != "flip-flop" else []
    missing += [f"{constraint.pin} {' and '.join(constraint.timing_types)}" for constraint in cell.constraints
                if constraint not in found]
    if len(found) > 1:
        missing.append(f"{len(found)} setup and hold pins")
    for constraint in found:
        if len(constraint.states) != 1:
            missing.append(f"{constraint.pin} in {len(constraint.states)} side states")
        if any(state.store for state in constraint.states):
            missing.append(f"{constraint.pin} with a store state of its own")
        if any(state.kept for state in constraint.states):
            missing.append(f"{constraint.pin} kept-level pulses")
    missing += [f"{delay.related} to {delay.output} {delay.timing_type}" for delay in cell.delays
                if delay.timing_type != "rising_edge"]
    if not found:
        missing.append("no setup and hold pin")
    if missing:
        raise BenchError(f"{setup.cell.name}: not measured yet: {', '.join(missing)}")
    return found[0].states[0]
