import json
import math
from dataclasses import dataclass
from pathlib import Path

from .fit import COLUMNS

COMPONENTS = ("third", "second", "first", "mixed", "x_alone", "y_alone")
NAMES = {"third": "complete", "second": "second order", "first": "first order", "mixed": "mixed terms",
         "x_alone": "thickness alone", "y_alone": "gate length alone"}
UNITS = (("m", 1.0), ("µm", 1e-6), ("nm", 1e-9), ("Å", 1e-10))
REPRODUCED = 5e-4


class VarianceError(ValueError):
    pass


def _checked(coefficients, sigma_x, sigma_y):
    try:
        names = set(coefficients)
    except TypeError:
        raise VarianceError("the coefficients are not a mapping of A to I") from None
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise VarianceError(f"coefficient {', '.join(missing)} is missing")
    unknown = sorted(names - set(COLUMNS))
    if unknown:
        raise VarianceError(f"unknown coefficient {', '.join(map(str, unknown))}")
    values = {}
    for name in COLUMNS:
        try:
            values[name] = float(coefficients[name])
        except (TypeError, ValueError):
            raise VarianceError(f"coefficient {name} is {coefficients[name]!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise VarianceError(f"coefficient {name} is {values[name]}")
    sigmas = []
    for name, sigma in (("sigma_x", sigma_x), ("sigma_y", sigma_y)):
        try:
            sigma = float(sigma)
        except (TypeError, ValueError):
            raise VarianceError(f"{name} is {sigma!r}, not a number") from None
        if not math.isfinite(sigma) or sigma < 0:
            raise VarianceError(f"{name} is {sigma}, not a finite standard deviation")
        sigmas.append(sigma)
    return values, sigmas[0], sigmas[1]


def _lines(c, sigma_x, sigma_y):
    x2 = sigma_x ** 2
    y2 = sigma_y ** 2
    return {
        "first": x2 * c["A"] ** 2 + y2 * c["B"] ** 2,
        "second_x": x2 ** 2 * (c["C"] ** 2 / 2 + c["A"] * c["E"]),
        "second_y": y2 ** 2 * (c["D"] ** 2 / 2 + c["B"] * c["F"]),
        "third_x": x2 ** 3 * (c["E"] ** 2 / 3),
        "third_y": y2 ** 3 * (c["F"] ** 2 / 3),
        "mixed_xy": x2 * y2 * (c["G"] ** 2 + c["A"] * c["I"] + c["B"] * c["H"]),
        "mixed_xxy": x2 ** 2 * y2 * (3 / 4 * c["H"] ** 2 + c["E"] * c["I"] / 2),
        "mixed_xyy": x2 * y2 ** 2 * (3 / 4 * c["I"] ** 2 + c["F"] * c["H"] / 2),
    }


@dataclass(frozen=True)
class Split:
    first: float
    second: float
    third: float
    mixed: float
    x_alone: float
    y_alone: float

    @property
    def shares(self) -> dict:
        """Each part as a fraction of the complete equation."""
        if not (math.isfinite(self.third) and self.third > 0):
            raise VarianceError(f"the complete variance is {self.third}, so no share can be taken of it")
        return {name: getattr(self, name) / self.third for name in COMPONENTS}


def eq2(coefficients, sigma_x, sigma_y) -> Split:
    """Equation 2 of the variance-equation paper as printed, split into the parts of its Table II. The
    sigma_x² sigma_y² term is of second order in the input variances, so it counts in the second-order part as
    well as in the mixed part."""
    c, sigma_x, sigma_y = _checked(coefficients, sigma_x, sigma_y)
    lines = _lines(c, sigma_x, sigma_y)
    first = lines["first"]
    second = first + lines["second_x"] + lines["second_y"] + lines["mixed_xy"]
    third = second + lines["third_x"] + lines["third_y"] + lines["mixed_xxy"] + lines["mixed_xyy"]
    mixed = lines["mixed_xy"] + lines["mixed_xxy"] + lines["mixed_xyy"]

    # each input alone is the complete equation with the other sigma at zero
    alone_x = _lines(c, sigma_x, 0.0)
    alone_y = _lines(c, 0.0, sigma_y)
    split = Split(first=first, second=second, third=third, mixed=mixed,
                  x_alone=sum(alone_x.values()), y_alone=sum(alone_y.values()))
    for name in COMPONENTS:
        if not math.isfinite(getattr(split, name)):
            raise VarianceError(f"the {NAMES[name]} variance overflows to {getattr(split, name)}")
    return split


def exact(coefficients, sigma_x, sigma_y) -> float:
    """Variance of the cubic of equation 3 in independent zero-mean Gaussian inputs."""
    c, sigma_x, sigma_y = _checked(coefficients, sigma_x, sigma_y)
    x2 = sigma_x ** 2
    y2 = sigma_y ** 2

    # terms odd in x and even in y, even in x and odd in y, even in both, odd in both
    odd_x = (c["A"] ** 2 * x2 + c["A"] * c["E"] * x2 ** 2 + 5 / 12 * c["E"] ** 2 * x2 ** 3
             + c["A"] * c["I"] * x2 * y2 + c["E"] * c["I"] / 2 * x2 ** 2 * y2 + 3 / 4 * c["I"] ** 2 * x2 * y2 ** 2)
    odd_y = (c["B"] ** 2 * y2 + c["B"] * c["F"] * y2 ** 2 + 5 / 12 * c["F"] ** 2 * y2 ** 3
             + c["B"] * c["H"] * x2 * y2 + c["F"] * c["H"] / 2 * x2 * y2 ** 2 + 3 / 4 * c["H"] ** 2 * x2 ** 2 * y2)
    even = c["C"] ** 2 / 2 * x2 ** 2 + c["D"] ** 2 / 2 * y2 ** 2
    odd_both = c["G"] ** 2 * x2 * y2
    variance = odd_x + odd_y + even + odd_both
    if not math.isfinite(variance):
        raise VarianceError(f"the exact variance overflows to {variance}")
    return variance


def flagged(split: Split) -> bool:
    """True when the first-order sigma is smaller than the third-order sigma."""
    for name in ("first", "third"):
        value = getattr(split, name)
        if not (math.isfinite(value) and value >= 0):
            raise VarianceError(f"the {NAMES[name]} variance is {value}, so it has no sigma")
    return math.sqrt(split.first) < math.sqrt(split.third)


# table II of the variance-equation paper

@dataclass(frozen=True)
class Paper:
    source: str
    coefficients: dict      # name: printed value, V/m to the power of the order
    sigma_t: float          # nm, thickness, the first input
    sigma_l: float          # nm, gate length, the second input
    printed: dict           # component: V²
    readings: tuple         # (quantity, where, percent)


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise VarianceError(f"{where} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise VarianceError(f"{where} is {value}")
    return value


def load_paper(path) -> Paper:
    """The printed coefficients, sigmas, Table II values and shares of the variance-equation paper."""
    path = Path(path)
    try:
        found = json.loads(path.read_text())
    except OSError as error:
        raise VarianceError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise VarianceError(f"{path} is not JSON ({error})") from None
    try:
        source = found["source"]
        if not isinstance(source, str) or not source.strip():
            raise VarianceError(f"{path}: the source is {source!r}")
        coefficients = found["coefficients"]
        if set(coefficients) != set(COLUMNS):
            raise VarianceError(f"{path}: the coefficients are {sorted(coefficients)}, not {list(COLUMNS)}")
        coefficients = {name: _number(coefficients[name], f"{path}: coefficient {name}") for name in COLUMNS}
        sigma_t = _number(found["sigma_nm"]["T"], f"{path}: sigma of T")
        sigma_l = _number(found["sigma_nm"]["L"], f"{path}: sigma of L")
        if not (sigma_t > 0 and sigma_l > 0):
            raise VarianceError(f"{path}: the sigmas are {sigma_t} and {sigma_l} nm")
        table = found["table_two_v2"]
        if set(table) != set(COMPONENTS):
            raise VarianceError(f"{path}: Table II holds {sorted(table)}, not {list(COMPONENTS)}")
        printed = {name: _number(table[name], f"{path}: Table II {name}") for name in COMPONENTS}
        readings = tuple((str(reading["quantity"]), str(reading["where"]),
                          _number(reading["percent"], f"{path}: share in {reading['where']}"))
                         for reading in found["readings"])
    except (KeyError, TypeError) as error:
        raise VarianceError(f"{path} does not hold the paper's coefficients, sigmas and Table II ({error!r})") from None
    return Paper(source, coefficients, sigma_t, sigma_l, printed, readings)


@dataclass(frozen=True)
class PaperRow:
    unit: str
    component: str
    recomputed: float       # V²
    printed: float          # V²

    @property
    def gap(self) -> float:
        return (self.recomputed - self.printed) / abs(self.printed)

    @property
    def reproduced(self) -> bool:
        return abs(self.gap) <= REPRODUCED


@dataclass(frozen=True)
class Reading:
    quantity: str
    where: str
    printed: float          # %
    ratio: str | None
    value: float | None     # %, the ratio of printed values


@dataclass(frozen=True)
class PaperTable:
    rows: tuple
    readings: tuple

    def row(self, unit, component) -> PaperRow:
        for row in self.rows:
            if row.unit == unit and row.component == component:
                return row
        raise KeyError((unit, component))


def _ratios(printed):
    return {
        ("nonlinear share", "section V"):
            ("1 - first / complete", 100 * (1 - printed["first"] / printed["third"])),
        ("nonlinear share", "abstract"):
            ("1 - first / (thickness alone + gate length alone)",
             100 * (1 - printed["first"] / (printed["x_alone"] + printed["y_alone"]))),
        ("mixed share", "Table II"): ("mixed / complete", 100 * printed["mixed"] / printed["third"]),
        ("mixed share", "abstract"): ("mixed / complete", 100 * printed["mixed"] / printed["third"]),
    }


def table_two(paper: Paper) -> PaperTable:
    """Table II recomputed by equation 2 from the printed coefficients, with the printed number of each coefficient
    read as V per unit to the power of its order and the sigmas given in the same unit."""
    rows = []
    for unit, metres in UNITS:
        scale = 1e-9 / metres
        split = eq2(paper.coefficients, paper.sigma_t * scale, paper.sigma_l * scale)
        rows += [PaperRow(unit, name, getattr(split, name), paper.printed[name]) for name in COMPONENTS]

    ratios = _ratios(paper.printed)
    readings = []
    for quantity, where, percent in paper.readings:
        ratio, value = ratios.get((quantity, where), (None, None))
        readings.append(Reading(quantity, where, percent, ratio, value))
    return PaperTable(tuple(rows), tuple(readings))


def table_two_markdown(table: PaperTable) -> str:
    units = [unit for unit, _ in UNITS]
    lines = [
        "## Table II of the variance-equation paper",
        "",
        "Table II of \"Derivation of a Nonlinear Variance Equation and Its Application to SOI Technology\" is "
        "recomputed by equation 2 from the coefficients printed in section III. The printed numbers are given in "
        "V/m, V/m² and V/m³, and each is read here as V per unit to the power of its order, with σ_T = 7.5 nm and "
        "σ_L = 10 nm in the same unit. Converting the coefficients consistently would leave every variance as in the "
        f"m row. A value counts as reproduced within {100 * REPRODUCED:g} % of the printed one. Values are in V².",
        "",
        "| unit | " + " | ".join(NAMES[name] for name in COMPONENTS) + " |",
        "|---" * (len(COMPONENTS) + 1) + "|",
        "| printed | " + " | ".join(f"{table.row(units[0], name).printed:.4e}" for name in COMPONENTS) + " |",
    ]
    for unit in units:
        cells = []
        for name in COMPONENTS:
            row = table.row(unit, name)
            verdict = "reproduced" if row.reproduced else f"gap {100 * row.gap:+.3g} %"
            cells.append(f"{row.recomputed:.4e}, {verdict}")
        lines.append(f"| {unit} | " + " | ".join(cells) + " |")

    lines += ["", "The paper gives two readings of the nonlinear share and of the mixed share. Beside each is the "
              "ratio of printed Table II values that comes nearest to it, where one was found. No ratio of two "
              "printed values, or of their sums and differences, comes within 0.005 points of the 0.86 % in section V, "
              "which holds the digits of the 0.68 % in Table II in reverse order.", "",
              "| share | where | printed | ratio of printed values | value |", "|---|---|---|---|---|"]
    for reading in table.readings:
        ratio = reading.ratio or "none found"
        value = "" if reading.value is None else f"{reading.value:.3f} %"
        lines.append(f"| {reading.quantity} | {reading.where} | {reading.printed:g} % | {ratio} | {value} |")
    return "\n".join(lines) + "\n"
