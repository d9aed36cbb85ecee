import math
import os

import numpy as np
import pytest
from scipy import integrate, special, stats

from tiskew.variation import montecarlo, variance

DIFFERENT = {"A": 1.7, "B": -0.9, "C": 0.45, "D": -0.35, "E": 0.12, "F": -0.08, "G": 0.27, "H": -0.06, "I": 0.05}
TT = {"nmos": (-30, 30), "pmos": (0, 30)}
BOX = ((-30.0, 30.0), (0.0, 30.0))


def cubic(c, x, y):
    return (c["A"] * x + c["B"] * y + c["C"] * x**2 / 2 + c["D"] * y**2 / 2 + c["E"] * x**3 / 6 + c["F"] * y**3 / 6
            + c["G"] * x * y + c["H"] * x**2 * y / 2 + c["I"] * x * y**2 / 2)


@pytest.mark.parametrize("count", [100, 198])
def test_chi_square_interval_against_scipy(count):
    low, high = montecarlo.chi_square_interval(2.5, count)
    freedom = count - 1
    assert math.isclose(low, freedom * 2.5 / stats.chi2.ppf(0.975, freedom), rel_tol=1e-12)
    assert math.isclose(high, freedom * 2.5 / stats.chi2.ppf(0.025, freedom), rel_tol=1e-12)


def test_chi_square_interval_against_table():
    low, high = montecarlo.chi_square_interval(1.0, 100)
    assert round(99 / high, 3) == 73.361
    assert round(99 / low, 3) == 128.422


def test_figures_at_the_interval_ends():
    values = np.random.default_rng(7).normal(0.0, 3.0, size=100)
    low, high = montecarlo.chi_square_interval(float(np.var(values, ddof=1)), 100)

    outside = montecarlo.summarise(values, np.nextafter(high, math.inf), np.nextafter(low, 0.0))
    assert not outside.eq2_inside and not outside.truncated_inside
    inside = montecarlo.summarise(values, high, low)
    assert inside.eq2_inside and inside.truncated_inside
    assert inside.count == 100 and (inside.low, inside.high) == (low, high)

    # about -23 % and +35 % at a hundred draws
    assert round(inside.resolution[0], 2) == -0.23
    assert round(inside.resolution[1], 2) == 0.35


def test_truncated_variance_against_integration():
    sigma_x, sigma_y = 10.0, 7.0
    (x_low, x_high), (y_low, y_high) = BOX

    def mean(function):
        def weighted(y, x):
            return function(x, y) * math.exp(-(x / sigma_x) ** 2 / 2 - (y / sigma_y) ** 2 / 2)
        return integrate.dblquad(weighted, x_low, x_high, y_low, y_high, epsabs=0, epsrel=1e-12)[0]

    mass = mean(lambda x, y: 1.0)
    average = mean(lambda x, y: cubic(DIFFERENT, x, y)) / mass
    expected = mean(lambda x, y: (cubic(DIFFERENT, x, y) - average) ** 2) / mass
    found = montecarlo.truncated_variance(DIFFERENT, sigma_x, sigma_y, BOX)
    assert math.isclose(found, expected, rel_tol=1e-7)


@pytest.mark.parametrize("sigma_x, sigma_y", [(10.0, 7.0), (0.3, 7.0)])
def test_untruncated_variance_is_exact(sigma_x, sigma_y):
    whole = ((-math.inf, math.inf), (-math.inf, math.inf))
    assert math.isclose(montecarlo.truncated_variance(DIFFERENT, sigma_x, sigma_y, whole),
                        variance.exact(DIFFERENT, sigma_x, sigma_y), rel_tol=1e-12)


@pytest.mark.parametrize("low, high", [(0.0, 30.0), (0.0, math.inf), (-math.inf, -25.0), (40.0, 60.0)])
def test_truncated_moments_against_scipy(low, high):
    moments = montecarlo.truncated_moments(10.0, low, high, 6)
    reference = stats.truncnorm(low / 10, high / 10, scale=10.0)
    assert moments[0] == 1.0
    for order in range(1, 7):
        assert math.isclose(moments[order], reference.moment(order), rel_tol=1e-12)


def test_far_tail_keeps_its_digits():
    # the mass beyond 40 sigma underflows, the Mills ratio does not
    mean = 10.0 * math.sqrt(2 / math.pi) / special.erfcx(40 / math.sqrt(2))
    assert math.isclose(montecarlo.truncated_moments(10.0, 400.0, math.inf, 1)[1], mean, rel_tol=1e-13)
    assert math.isclose(montecarlo.truncated_moments(10.0, -math.inf, -400.0, 1)[1], -mean, rel_tol=1e-13)


def test_draws_and_chunks():
    points = montecarlo.draws()
    assert points.shape == (200, 2)
    assert abs(points[0, 0] - -8.993883033442813) < 1e-12 and abs(points[0, 1] - -9.262664777045062) < 1e-12

    groups, outside = montecarlo.chunks(points, TT)
    second = [index for index, _ in groups[1]]
    assert 30 in second and all(25 <= index < 50 for index in second)
    box = ((points[:, 0] >= -30) & (points[:, 0] <= 30) & (points[:, 1] >= 0) & (points[:, 1] <= 30))
    assert len(outside) == int(np.sum(~box)) and sum(map(len, groups)) == int(np.sum(box))
    assert outside[0] == "PMOS -9.26 nm: outside the valid interval [0, 30] nm"


def test_draws_accept_seed_zero_and_refuse_a_negative_seed():
    points = montecarlo.draws(seed=0)
    assert np.array_equal(points, np.random.default_rng(0).normal(0.0, 10.0, size=(200, 2)))
    with pytest.raises(montecarlo.MonteCarloError, match="the seed is -1, below 0"):
        montecarlo.draws(seed=-1)


def test_draws_accept_a_single_draw_and_refuse_none():
    assert montecarlo.draws(count=1).shape == (1, 2)
    with pytest.raises(montecarlo.MonteCarloError, match="the draw count is 0, below 1"):
        montecarlo.draws(count=0)


@pytest.mark.parametrize("sigma", [1e-300, 5e-324])
def test_draws_accept_the_smallest_sigma(sigma):
    points = montecarlo.draws(sigma_nm=sigma)
    assert points.shape == (200, 2) and np.all(np.abs(points) <= 10 * sigma)


@pytest.mark.parametrize("sigma", [0.0, -0.0, -5e-324])
def test_draws_refuse_a_sigma_of_zero_or_below(sigma):
    with pytest.raises(montecarlo.MonteCarloError, match="the sigma is"):
        montecarlo.draws(sigma_nm=sigma)


def test_chunks_ignore_the_core_count(monkeypatch):
    points = montecarlo.draws()
    monkeypatch.setattr(os, "cpu_count", lambda: 1)
    one = montecarlo.chunks(points, TT)
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    assert montecarlo.chunks(points, TT) == one
    for group in one[0]:
        assert len({index // 25 for index, _ in group}) == 1


@pytest.mark.parametrize("order", [(3, 8), (8, 3)])
def test_paired_worst_whatever_the_order(order):
    predicted = {index: {3: 1.0, 8: -1.0}[index] for index in order}
    measured = {index: 0.5 for index in reversed(order)}
    assert montecarlo.paired(predicted, measured) == (8, 1.5, True)

    # a failed run is the worst wherever it sits
    for failed in order:
        runs = measured | {failed: math.nan if failed == 3 else None}
        index, difference, within = montecarlo.paired(predicted, runs)
        assert index == failed and math.isnan(difference) and not within


def test_paired_bound():
    assert montecarlo.paired({0: 3.0, 1: 0.0}, {0: 1.0, 1: 0.0}) == (0, 2.0, True)
    assert montecarlo.paired({0: 3.0 + 1e-9, 1: 0.0}, {0: 1.0, 1: 0.0})[2] is False
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.paired({0: 1.0, 1: 1.0}, {0: 1.0, 2: 1.0})


@pytest.mark.parametrize("values, match", [([1.0, None, 2.0], "value 1"), ([1.0, 2.0, math.nan], "value 2"),
                                           ({4: 1.0, 9: math.inf}, "draw 9"), ([1.0], "fewer than")])
def test_garbled_responses_fail(values, match):
    with pytest.raises(montecarlo.MonteCarloError, match=match):
        montecarlo.summarise(values, 1.0, 1.0)


def test_garbled_input_fails():
    missing = {name: value for name, value in DIFFERENT.items() if name != "I"}
    with pytest.raises(montecarlo.MonteCarloError, match="I is missing"):
        montecarlo.truncated_variance(missing, 10.0, 10.0, BOX)
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.truncated_variance(DIFFERENT, 10.0, 10.0, ((30.0, -30.0), (0.0, 30.0)))
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.truncated_moments(10.0, 5.0, 5.0, 4)
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.chunks(montecarlo.draws(), {"nmos": (-30, 30), "pmos": (30, 0)})
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.chunks(montecarlo.draws(), {"nmos": (-30, math.inf), "pmos": (0, 30)})
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.chunks([[0.0, math.nan]], TT)
    for count in (0, 1):
        with pytest.raises(montecarlo.MonteCarloError):
            montecarlo.chi_square_interval(1.0, count)
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.chi_square_interval(math.nan, 100)
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.chi_square_interval(1.0, 100, confidence=1.0)
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.draws(count=0)
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.chunks(montecarlo.draws(), TT, size=0)
