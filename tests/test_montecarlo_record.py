import math

import pytest

from tiskew import study
from tiskew.arcs import setup_hold
from tiskew.report import variation as variation_report
from tiskew.search import Found
from tiskew.variation import montecarlo, surface
from test_surface import NOMINAL, cubic, planned

PS = 1e-12
TRUNCATED_KEY = "spec:montecarlo:cell/D/setup_rising/rise_constraint"
EQ2_KEY = "spec:proof:tt/eq2-against-monte-carlo"


def draws_of(found, shift=0.0, scale=1.0):
    """Direct results of the valid draws on the fitted cubic, optionally spread or moved."""
    groups, outside = montecarlo.chunks(montecarlo.draws(), found.intervals)
    measured = {}
    for group in groups:
        for index, point in group:
            point = tuple(round(float(offset), 3) for offset in point)
            value = (NOMINAL + scale * cubic(*point) + (shift if index == 4 else 0.0)) * PS
            search = setup_hold.Search("setup", "rise", 50 * PS, 50 * PS, parameters=surface.offsets(point))
            measured[index] = (point, Found(search, value=value, failing=value - 0.02 * PS, transients=6))
    return montecarlo.draws(), outside, measured


def record(found, measured, pending):
    points, outside, results = measured
    return variation_report.montecarlo_record(found, "tt", points, outside, results, pending)


def test_draws_on_the_fitted_cubic_pass_and_the_eq2_row_must_stay():
    found = surface.evaluate(planned())
    result, messages, status = record(found, draws_of(found), {EQ2_KEY})
    assert status == 0 and result["within"] and result["truncated_inside"]
    assert result["valid"] + result["outside"] == 200 and result["outside_nmos"] == 0
    result, messages, status = record(found, draws_of(found), set())
    assert status == 1 and any(EQ2_KEY in message and "must stand" in message for message in messages)


def test_the_false_alarm_rate_stands_beside_the_committed_seed():
    found = surface.evaluate(planned())
    result, messages, status = record(found, draws_of(found), {EQ2_KEY})
    rate = montecarlo.false_alarms(found.fit.coefficients, ((-30, 30), (0, 30)))
    assert result["false_alarms"] == {"seeds": 20000, "above": rate.above, "below": rate.below, "share": rate.share}

    lines = variation_report.render_montecarlo(result, "tiskew montecarlo cell", "commit 0").splitlines()
    row = (f"| share of those seeds with the truncated figure outside its interval | {100 * rate.share:.2f} % "
           f"({rate.above} above, {rate.below} below) |")
    assert lines.index(row) == lines.index("| seeds drawn on the fitted cubic in place of ngspice | 20000 |") + 1
    assert lines[lines.index(row) - 2].startswith("| exact variance of the fitted cubic over the valid region")


def test_a_listed_truncated_figure_inside_its_interval_must_leave():
    found = surface.evaluate(planned())
    _, messages, status = record(found, draws_of(found), {EQ2_KEY, TRUNCATED_KEY})
    assert status == 1 and any("must leave" in message for message in messages)


def test_a_spread_twice_as_wide_puts_the_truncated_figure_outside():
    found = surface.evaluate(planned())
    result, messages, status = record(found, draws_of(found, scale=2.0), {EQ2_KEY})
    # a doubled response misses the fit by more than 2 ps at some draw and quadruples the sample variance
    assert status == 1 and not result["truncated_inside"] and not result["within"]


@pytest.mark.parametrize("shift, within", [(2.0 - 1e-6, True), (2.0 + 1e-3, False)])
def test_one_draw_just_past_two_ps_fails(shift, within):
    found = surface.evaluate(planned())
    result, messages, status = record(found, draws_of(found, shift=shift), {EQ2_KEY})
    assert result["within"] == within and (status == 0) == within
    assert result["worst_draw"]["index"] == 4


def test_a_draw_without_a_value_fails_naming_it():
    found = surface.evaluate(planned())
    points, outside, measured = draws_of(found)
    point, result = measured[4]
    measured[4] = (point, Found(result.search, status="aborted twice"))
    result, messages, status = variation_report.montecarlo_record(found, "tt", points, outside, measured, {EQ2_KEY})
    assert status == 1 and "sample_ps2" not in result
    assert any("draw 4" in message and "aborted twice" in message for message in messages)


class Split:
    def __init__(self, third):
        self.third = third


class Fitted:
    def __init__(self, third, missed=False):
        self.split, self.missed, self.key = Split(third), missed, "key"


@pytest.mark.parametrize("first, second", [(9.1, 2.6), (2.6, 9.1)])
def test_the_monte_carlo_arc_has_the_largest_sigma_in_either_order(first, second):
    surfaces = {("setup", "rise"): Fitted(first), ("hold", "fall"): Fitted(second), ("setup", "fall"): Fitted(50.0, True)}
    assert study.montecarlo_arc(surfaces) == (("setup", "rise") if first > second else ("hold", "fall"))
    surfaces[("hold", "rise")] = Fitted(math.nan)
    with pytest.raises(ValueError, match="variance of nan"):
        study.montecarlo_arc(surfaces)
