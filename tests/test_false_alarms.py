import inspect
import math

import numpy as np
import pytest
from scipy import stats

from tiskew import characterise
from tiskew.variation import montecarlo
from test_montecarlo import BOX, DIFFERENT, cubic

ZERO = dict.fromkeys(DIFFERENT, 0.0)
LINEAR = ZERO | {"A": 1.0}
WHOLE = ((-math.inf, math.inf), (-math.inf, math.inf))


def by_hand(coefficients, box, seeds, digits=3):
    """The gate at each seed written out from numpy and scipy alone."""
    (x_low, x_high), (y_low, y_high) = box
    figure = montecarlo.truncated_variance(coefficients, 10.0, 10.0, box)
    above = below = 0
    for seed in seeds:
        points = np.random.default_rng(seed).normal(0.0, 10.0, size=(200, 2))
        keep = (points[:, 0] >= x_low) & (points[:, 0] <= x_high) & (points[:, 1] >= y_low) & (points[:, 1] <= y_high)
        points = np.round(points[keep], digits)
        values = cubic(coefficients, points[:, 0], points[:, 1])
        freedom = len(values) - 1
        sample = np.var(values, ddof=1)
        above += figure > freedom * sample / stats.chi2.ppf(0.025, freedom)
        below += figure < freedom * sample / stats.chi2.ppf(0.975, freedom)
    return above, below


def test_a_linear_response_misses_as_the_chi_square_law_says():
    # every draw is valid and the response is normal, so the interval holds 95 % of seeds
    rate = montecarlo.false_alarms(LINEAR, WHOLE)
    assert rate.seeds == 20000 and rate.share == (rate.above + rate.below) / 20000
    assert abs(rate.share - 0.05) <= 0.005
    assert abs(rate.above / 20000 - 0.025) <= 0.004 and abs(rate.below / 20000 - 0.025) <= 0.004


# whole nanometres change the counts over these seeds, so the second case holds the rounding
@pytest.mark.parametrize("digits", [3, 0])
def test_counts_match_a_hand_loop_over_the_truncated_box(digits):
    seeds = range(400)
    rate = montecarlo.false_alarms(DIFFERENT, BOX, seeds=seeds, digits=digits)
    above, below = by_hand(DIFFERENT, BOX, seeds, digits)
    assert above > 0 and below > 0
    assert (rate.seeds, rate.above, rate.below) == (400, above, below)


def test_a_heavy_tailed_response_misses_mostly_above():
    # the cube of a normal input has a kurtosis of 46 against 3, so its sample variance spreads far wider than the
    # chi-square law allows and, being skewed, falls short of the figure more often than it overshoots
    rate = montecarlo.false_alarms(ZERO | {"E": 1.0}, WHOLE, seeds=range(2000))
    assert rate.share > 0.25 and rate.above > rate.below


@pytest.mark.parametrize("confidence, share", [(1e-9, 1.0), (1 - 1e-9, 0.0)])
def test_the_confidence_at_its_ends(confidence, share):
    rate = montecarlo.false_alarms(LINEAR, WHOLE, seeds=range(2000), confidence=confidence)
    assert rate.share == share


def test_the_rate_rounds_as_the_deck_does():
    default = inspect.signature(montecarlo.false_alarms).parameters["digits"].default
    assert default == characterise.DRAW_DIGITS


def edges(seed, column):
    """A box on one polarity that holds exactly two draws of the seed, at its two ends."""
    offsets = np.sort(montecarlo.draws(seed=seed)[:, column])
    widest = int(np.argmax(np.diff(offsets)))
    return float(offsets[widest]), float(offsets[widest + 1])


@pytest.mark.parametrize("column", [0, 1])
def test_a_box_holding_two_draws_at_its_ends(column):
    low, high = edges(0, column)
    side = list(WHOLE)
    coefficients = ZERO | {("A", "B")[column]: 1.0}

    side[column] = (low, high)
    rate = montecarlo.false_alarms(coefficients, tuple(side), seeds=[0])
    assert rate.seeds == 1 and rate.above + rate.below <= 1

    # either end pulled in by one ulp leaves a single draw
    for narrower in ((math.nextafter(low, math.inf), high), (low, math.nextafter(high, -math.inf))):
        side[column] = narrower
        with pytest.raises(montecarlo.MonteCarloError, match="seed 0 leaves 1 valid draws"):
            montecarlo.false_alarms(coefficients, tuple(side), seeds=[0])


@pytest.mark.parametrize("coefficients, box, seeds, match", [
    (LINEAR, WHOLE, [], "no seed"),
    (LINEAR, WHOLE, [3, -1], "below 0"),
    (LINEAR, WHOLE, None, "not a list"),
    (LINEAR, ((-30.0, 30.0), (60.0, 90.0)), range(5), "fewer than the 2"),
    (LINEAR, ((30.0, -30.0), (0.0, 30.0)), range(5), "above its high end"),
    (ZERO, WHOLE, range(5), "sample variance of 0"),
    (LINEAR | {"C": math.nan}, WHOLE, range(5), "coefficient C is nan"),
    (LINEAR | {"G": math.inf}, WHOLE, range(5), "coefficient G is inf"),
])
def test_garbled_input_fails(coefficients, box, seeds, match):
    with pytest.raises(montecarlo.MonteCarloError, match=match):
        montecarlo.false_alarms(coefficients, box, seeds=seeds)
