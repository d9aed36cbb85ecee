import json
import math
from pathlib import Path

import pytest
import sympy

from tiskew.variation import variance

PAPER = Path(__file__).parent / "fixtures" / "variance_paper" / "coefficients.json"
DIFFERENT = {"A": 1.7, "B": -0.9, "C": 0.45, "D": -0.35, "E": 0.12, "F": -0.08, "G": 0.27, "H": -0.06, "I": 0.05}


def gaussian_variance(coefficients, sigma_x, sigma_y):
    """E[z²] - E[z]² of the cubic, from the moments E[x^2k] = (2k-1)!! σ^2k of independent x and y."""
    x, y = sympy.symbols("x y")
    c = {name: sympy.Rational(str(value)) for name, value in coefficients.items()}
    z = (c["A"] * x + c["B"] * y + c["C"] * x**2 / 2 + c["D"] * y**2 / 2 + c["E"] * x**3 / 6 + c["F"] * y**3 / 6
         + c["G"] * x * y + c["H"] * x**2 * y / 2 + c["I"] * x * y**2 / 2)
    sigmas = (sympy.Rational(str(sigma_x)), sympy.Rational(str(sigma_y)))

    def mean(expression):
        total = 0
        for (power_x, power_y), factor in sympy.Poly(sympy.expand(expression), x, y).terms():
            moment = 1
            for power, sigma in ((power_x, sigmas[0]), (power_y, sigmas[1])):
                moment *= 0 if power % 2 else sympy.factorial2(power - 1) * sigma**power
            total += factor * moment
        return total

    return mean(z**2) - mean(z) ** 2, sigmas


@pytest.mark.parametrize("sigma_x, sigma_y", [(0.3, 7.0), (7.0, 0.3)])
def test_exact_moments(sigma_x, sigma_y):
    moments, (sx, sy) = gaussian_variance(DIFFERENT, sigma_x, sigma_y)
    assert math.isclose(variance.exact(DIFFERENT, sigma_x, sigma_y), float(moments), rel_tol=1e-12)

    # equation 2 carries 1/3 where the pure cubic terms need 5/12
    gap = (sympy.Rational(str(DIFFERENT["E"])) ** 2 * sx**6 + sympy.Rational(str(DIFFERENT["F"])) ** 2 * sy**6) / 12
    printed = variance.eq2(DIFFERENT, sigma_x, sigma_y).third
    assert math.isclose(float(moments) - printed, float(gap), rel_tol=1e-12)
    assert math.isclose(printed, float(moments - gap), rel_tol=1e-12)


def test_split_against_hand_figures():
    coefficients = dict(zip("ABCDEFGHI", range(1, 10)))
    split = variance.eq2(coefficients, 1.0, 2.0)
    # first 1 + 16, second lines 9.5 and 320, σx²σy² line 296, third lines 25/3 and 768, cubic mixed 282 and 1356
    assert split.first == 17.0
    assert split.second == 17.0 + 9.5 + 320.0 + 296.0
    assert math.isclose(split.third, 642.5 + 25 / 3 + 768.0 + 282.0 + 1356.0, rel_tol=1e-15)
    assert split.mixed == 296.0 + 282.0 + 1356.0
    assert math.isclose(split.x_alone, 1.0 + 9.5 + 25 / 3, rel_tol=1e-15)
    assert split.y_alone == 16.0 + 320.0 + 768.0
    assert math.isclose(split.x_alone + split.y_alone + split.mixed, split.third, rel_tol=1e-15)
    assert split.x_alone == variance.eq2(coefficients, 1.0, 0.0).third
    assert math.isclose(split.shares["first"], 17.0 / split.third, rel_tol=1e-15)


def test_first_order_flag_limit():
    linear = dict.fromkeys("ABCDEFGHI", 0.0) | {"A": 1.0, "B": 2.0}
    equal = variance.eq2(linear, 1.0, 1.0)
    assert equal.first == equal.third and not variance.flagged(equal)

    # C²σ⁴/2 = 2e-8 puts the third-order sigma just above the first-order one
    above = variance.eq2(linear | {"C": 2e-4}, 1.0, 1.0)
    assert math.sqrt(above.first) < math.sqrt(above.third) and variance.flagged(above)


def test_garbled_flag_input_fails():
    with pytest.raises(variance.VarianceError):
        variance.flagged(variance.Split(1.0, 1.0, math.nan, 0.0, 1.0, 0.0))
    with pytest.raises(variance.VarianceError):
        variance.flagged(variance.Split(-1.0, 1.0, 1.0, 0.0, 1.0, 0.0))


@pytest.mark.parametrize("change, sigmas", [
    ({"E": math.nan}, (1.0, 1.0)),
    ({"G": math.inf}, (1.0, 1.0)),
    ({"H": "x"}, (1.0, 1.0)),
    ({}, (math.nan, 1.0)),
    ({}, (1.0, -0.1)),
])
def test_bad_input_fails(change, sigmas):
    for function in (variance.eq2, variance.exact):
        with pytest.raises(variance.VarianceError):
            function(DIFFERENT | change, *sigmas)


def test_missing_coefficient_fails():
    missing = {name: value for name, value in DIFFERENT.items() if name != "I"}
    for function in (variance.eq2, variance.exact):
        with pytest.raises(variance.VarianceError, match="I is missing"):
            function(missing, 1.0, 1.0)


def test_paper_table_two():
    table = variance.table_two(variance.load_paper(PAPER))
    assert table.row("Å", "first").reproduced
    assert math.isclose(table.row("Å", "first").recomputed, 1.6162e-3, rel_tol=5e-4)
    assert math.isclose(table.row("Å", "third").recomputed, 1.2549e-3, rel_tol=5e-4)
    for unit, _ in variance.UNITS:
        assert not table.row(unit, "third").reproduced
    assert "1.6162e-03, reproduced" in variance.table_two_markdown(table)

    readings = {(reading.quantity, reading.where): reading for reading in table.readings}
    assert round(readings["nonlinear share", "section V"].value, 1) == 18.1
    assert round(readings["nonlinear share", "abstract"].value, 1) == 18.7
    assert readings["mixed share", "section V"].value is None


def test_missing_or_garbled_paper_fails(tmp_path):
    with pytest.raises(variance.VarianceError):
        variance.load_paper(tmp_path / "none.json")

    found = json.loads(PAPER.read_text())
    garbled = [
        "{ not json",
        json.dumps(found | {"coefficients": {name: value for name, value in found["coefficients"].items() if name != "E"}}),
        json.dumps(found | {"coefficients": found["coefficients"] | {"C": "-4.290e-6"}}),
        json.dumps(found | {"sigma_nm": {"T": 0, "L": 10}}),
        json.dumps(found | {"table_two_v2": found["table_two_v2"] | {"mixed": None}}),
        json.dumps({name: value for name, value in found.items() if name != "source"}),
    ]
    for number, text in enumerate(garbled):
        path = tmp_path / f"garbled{number}.json"
        path.write_text(text)
        with pytest.raises(variance.VarianceError):
            variance.load_paper(path)


def test_flag_and_shares_at_a_variance_of_zero_and_just_past_it():
    # 5e-324 is the smallest positive float
    assert variance.flagged(variance.Split(0.0, 1.0, 1.0, 0.0, 1.0, 0.0))
    assert not variance.flagged(variance.Split(0.0, 0.0, 0.0, 0.0, 0.0, 0.0))
    assert variance.flagged(variance.Split(0.0, 5e-324, 5e-324, 0.0, 5e-324, 0.0))
    assert not variance.flagged(variance.Split(5e-324, 0.0, 0.0, 0.0, 0.0, 0.0))
    for first, third in ((-5e-324, 1.0), (1.0, -5e-324)):
        with pytest.raises(variance.VarianceError, match="-5e-324, so it has no sigma"):
            variance.flagged(variance.Split(first, 1.0, third, 0.0, 1.0, 0.0))

    with pytest.raises(variance.VarianceError, match="the complete variance is 0.0"):
        variance.Split(0.0, 0.0, 0.0, 0.0, 0.0, 0.0).shares
    assert variance.Split(5e-324, 5e-324, 5e-324, 0.0, 5e-324, 0.0).shares == {
        "third": 1.0, "second": 1.0, "first": 1.0, "mixed": 0.0, "x_alone": 1.0, "y_alone": 0.0}
