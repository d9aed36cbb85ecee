import ast
import math
import operator
import string
from dataclasses import dataclass, field
from pathlib import Path

DECKS = Path(__file__).parent / "decks"

PS = 1e-12
NS = 1e-9
MAX_STEP = 50 * PS

OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 noinit"
# for searches whose results are differenced, because at OPTIONS their pass test flips back and forth within 0.01 ps
FINE_OPTIONS = "method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15 noinit"


class DeckError(Exception):
    pass


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression: str, values: dict) -> float:
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in values:
                raise DeckError(f"parameter {node.id} has no value in {expression!r}")
            return float(values[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise DeckError(f"cannot evaluate {expression!r}")

    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError as error:
        raise DeckError(f"cannot parse {expression!r}") from error
    return walk(tree)


@dataclass
class Waveform:
    """A PWL source whose time points are parameter expressions."""
    name: str
    node: str
    points: list = field(default_factory=list)

    def add(self, time: str, level: str):
        self.points.append((time, level))
        return self

    def times(self, values: dict) -> list[float]:
        return [evaluate(time, values) for time, _ in self.points]

    def check(self, values: dict, where: str = ""):
        # ngspice only warns about a time point that goes back and then clips the waveform
        times = self.times(values)
        for before, after in zip(times, times[1:]):
            if not (math.isfinite(after) and after > before):
                raise DeckError(f"waveform {self.name} has time points that do not increase "
                                f"({before:.6g} s then {after:.6g} s){where}")

    def card(self) -> str:
        pairs = " ".join(f"{{{time}}} {{{level}}}" if not _plain(time) else f"{time} {{{level}}}" for time, level in self.points)
        return f"{self.name} {self.node} 0 pwl({pairs})"


def _plain(text: str) -> bool:
    try:
        float(text)
        return True
    except ValueError:
        return False


def render(template: str, **fields) -> str:
    text = (DECKS / template).read_text()
    try:
        return string.Template(text).substitute(fields)
    except KeyError as error:
        raise DeckError(f"deck {template} needs {error.args[0]}") from None


def number(value: float) -> str:
    if not math.isfinite(value):
        raise DeckError(f"non-finite value {value} in a deck")
    return repr(float(value))


def split_ps(seconds: float) -> tuple[str, str]:
    """Whole and fractional picoseconds, so that the control script never prints a value to six digits and reads it back."""
    picoseconds = seconds * 1e12
    whole = math.floor(picoseconds)
    return str(whole), repr(picoseconds - whole)


SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


def hookup(bench, voltage):
    """Sources of the side pins and the node of every port of the cell instance."""
    sides = [f"vside_{pin.lower()} {pin.lower()} 0 {number(voltage * level)}" for pin, level in bench.side]
    levels = dict(bench.side)
    ports = []
    for port in bench.ports:
        if port in SUPPLIES:
            ports.append(SUPPLIES[port])
        elif port in (bench.related, bench.pin, bench.output) or port in levels:
            ports.append(port.lower())
        else:
            raise DeckError(f"{bench.cell}: port {port} is neither driven, observed nor a supply")
    return sides, ports


@dataclass(frozen=True)
class Conditions:
    voltage: float
    temperature: float
    input_threshold: float
    output_threshold: float
    derate: float
    slew_lower: float
    slew_upper: float

    def ramp(self, slew):
        return slew * self.derate / (self.slew_upper - self.slew_lower)
