import math

import numpy as np
import pytest

from tiskew.variation import fit

KNOWN = {"A": 2.1, "B": -1.3, "C": 0.031, "D": -0.017, "E": 0.0021, "F": -0.0013, "G": 0.011, "H": -0.0007, "I": 0.0005}


def grid():
    x, y = np.meshgrid(np.arange(-30, 31, 10), [0, 10, 20, 30], indexing="ij")
    return x.ravel().astype(float), y.ravel().astype(float)


def surface(x, y):
    return fit.design(x, y) @ np.array([KNOWN[name] for name in fit.COLUMNS])


def assert_recovered(found):
    for name, value in zip(fit.COLUMNS, found):
        assert abs(value - KNOWN[name]) <= 1e-9 * abs(KNOWN[name]), name


def test_both_fits_recover_a_known_surface():
    x, y = grid()
    matrix, z = fit.design(x, y), surface(x, y)
    assert matrix.shape == (28, 9)
    assert_recovered(fit.least_squares(matrix, z))
    assert_recovered(fit.regression(matrix, z))

    result = fit.fit(x, y, z)
    assert_recovered([result.coefficients[name] for name in fit.COLUMNS])
    assert math.isclose(result.r_squared, 1.0, abs_tol=1e-12)
    assert result.held_out_error < 1e-9
    assert math.isclose(result.predict(15.0, 5.0), float(surface([15.0], [5.0])[0]), rel_tol=1e-12)


def test_noise_shows_in_the_held_out_error():
    x, y = grid()
    noise = 0.05 * np.sin(np.arange(len(x)) * 1.7)
    result = fit.fit(x, y, surface(x, y) + noise)
    assert result.held_out_error > 1e-3
    assert result.r_squared < 1.0


def test_held_out_worst_follows_the_larger_spike_in_both_orders():
    x, y = grid()
    for large, small in ((5, 17), (17, 5)):
        z = surface(x, y)
        z[large] += 0.5
        z[small] += 0.3
        result = fit.fit(x, y, z)
        assert result.held_out_index == large
        assert result.held_out_point == (x[large], y[large])


def test_missing_column_fails():
    x, y = grid()
    with pytest.raises(fit.FitError, match="not n by 9"):
        fit.solve(fit.design(x, y)[:, :8], surface(x, y))


@pytest.mark.parametrize("where", ["x", "y", "z"])
def test_non_finite_input_fails(where):
    x, y = grid()
    z = surface(x, y)
    {"x": x, "y": y, "z": z}[where][3] = math.nan
    with pytest.raises(fit.FitError, match="non-finite"):
        fit.fit(x, y, z)


def test_too_few_or_mismatched_points_fail():
    x, y = grid()
    z = surface(x, y)
    with pytest.raises(fit.FitError, match="fewer than"):
        fit.fit(x[:9], y[:9], z[:9])
    with pytest.raises(fit.FitError, match="offsets"):
        fit.fit(x, y[:-1], z)
    with pytest.raises(fit.FitError, match="z has"):
        fit.fit(x, y, z[:-1])


def test_rank_deficient_design_fails():
    x = np.arange(-30, 31, 5, dtype=float)
    y = np.zeros_like(x)
    with pytest.raises(fit.FitError, match="rank"):
        fit.fit(x, y, 2 * x)


def test_agreement_limit_in_both_orders():
    base = [KNOWN[name] for name in fit.COLUMNS]
    for step, passes in ((0.9e-9, True), (1.1e-9, False)):
        moved = list(base)
        moved[7] = base[7] * (1 + step)
        for first, second in ((base, moved), (moved, base)):
            if passes:
                fit.agree(first, second)
            else:
                with pytest.raises(fit.FitError, match="coefficient H"):
                    fit.agree(first, second)


def test_agreement_with_a_missing_coefficient_fails():
    base = [KNOWN[name] for name in fit.COLUMNS]
    with pytest.raises(fit.FitError):
        fit.agree(base, base[:8])
    with pytest.raises(fit.FitError, match="coefficient C"):
        fit.agree(base, base[:2] + [math.nan] + base[3:])


def test_r_squared_of_a_fit_that_is_not_exact_against_hand_figures():
    # total 2.25 + 0.25 + 0.25 + 2.25 = 5.0 about the mean of 2.5
    # residuals -0.5, 0, 0, 1.0 give 1.25, r² = 1 - 1.25 / 5.0 = 0.75
    assert fit.r_squared([1.0, 2.0, 3.0, 4.0], np.array([1.5, 2.0, 3.0, 3.0])) == 0.75

    # residuals 2, -1, -1, 2 give 10, r² = 1 - 10 / 5.0 = -1
    assert fit.r_squared([1.0, 2.0, 3.0, 4.0], np.array([-1.0, 3.0, 4.0, 2.0])) == -1.0
