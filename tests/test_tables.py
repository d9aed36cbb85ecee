import math

import pytest

from tiskew.tables import load_at, lookup, lookup_1d, max_capacitance

# unequal steps on both axes, and values[i][j] = 1 + 2*i + 10*j + 7*i*j is not a plane
INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [0.0, 2.0, 7.0]
VALUES = [
    [1.0, 11.0, 21.0],
    [3.0, 20.0, 37.0],
    [5.0, 29.0, 53.0],
]


def test_values_all_differ():
    entries = [value for row in VALUES for value in row]
    assert len(set(entries)) == 9
    assert all(VALUES[i][j] == 1 + 2 * i + 10 * j + 7 * i * j for i in range(3) for j in range(3))


def test_exact_at_grid_points():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert lookup(INDEX_1, INDEX_2, VALUES, x, y) == VALUES[i][j]


def test_off_grid_on_both_axes():
    # x = 0.25 is a quarter into [0, 1], y = 3.0 is a fifth into [2, 7]
    # row 0: 11 + 0.2 * (21 - 11) = 13.0
    # row 1: 20 + 0.2 * (37 - 20) = 23.4
    # along x: 13.0 + 0.25 * (23.4 - 13.0) = 15.6
    assert lookup(INDEX_1, INDEX_2, VALUES, 0.25, 3.0) == pytest.approx(15.6, rel=1e-12)


def test_last_interval_of_each_axis():
    # x = 2.0 and y = 4.5 are both halfway, so the result is the mean of the four corners
    # (20 + 37 + 29 + 53) / 4 = 34.75
    assert lookup(INDEX_1, INDEX_2, VALUES, 2.0, 4.5) == pytest.approx(34.75, rel=1e-12)


def test_extrapolated_beyond_last_index():
    # x = 4.0 is 1.5 intervals along [1, 3], y = 9.5 is 1.5 intervals along [2, 7]
    # row 1: 20 + 1.5 * (37 - 20) = 45.5
    # row 2: 29 + 1.5 * (53 - 29) = 65.0
    # along x: 45.5 + 1.5 * (65.0 - 45.5) = 74.75
    assert lookup(INDEX_1, INDEX_2, VALUES, 4.0, 9.5) == pytest.approx(74.75, rel=1e-12)


def test_extrapolated_below_first_index():
    # x = -1 and y = -2 are one interval before [0, 1] and [0, 2]
    # row 0: 1 - (11 - 1) = -9
    # row 1: 3 - (20 - 3) = -14
    # along x: -9 - (-14 + 9) = -4
    assert lookup(INDEX_1, INDEX_2, VALUES, -1.0, -2.0) == pytest.approx(-4.0, rel=1e-12)


def test_single_point_axis_is_constant():
    values = [[2.0, 6.0]]
    assert lookup([0.5], [1.0, 3.0], values, 9.0, 2.0) == pytest.approx(4.0)
    assert lookup([0.5], [1.0, 3.0], values, -9.0, 5.0) == pytest.approx(10.0)
    assert lookup_1d([0.5], [7.0], 3.0) == 7.0


def test_lookup_1d():
    assert lookup_1d([0.0, 1.0, 3.0], [1.0, 3.0, 5.0], 2.0) == pytest.approx(4.0)
    assert lookup_1d([0.0, 1.0, 3.0], [1.0, 3.0, 5.0], 5.0) == pytest.approx(7.0)
    assert lookup_1d([0.0, 1.0, 3.0], [1.0, 3.0, 5.0], -1.0) == pytest.approx(-1.0)


def test_mismatched_shape_raises():
    with pytest.raises(ValueError):
        lookup(INDEX_1, INDEX_2, VALUES[:2], 1.0, 1.0)
    with pytest.raises(ValueError):
        lookup(INDEX_1, INDEX_2, [row[:2] for row in VALUES], 1.0, 1.0)
    with pytest.raises(ValueError):
        lookup_1d(INDEX_1, [1.0, 2.0], 1.0)


def test_decreasing_index_raises():
    with pytest.raises(ValueError):
        lookup([3.0, 1.0, 0.0], INDEX_2, VALUES, 1.0, 1.0)
    with pytest.raises(ValueError):
        lookup(INDEX_1, [0.0, 2.0, 2.0], VALUES, 1.0, 1.0)


def test_non_finite_value_raises():
    values = [row[:] for row in VALUES]
    values[1][2] = math.nan
    with pytest.raises(ValueError):
        lookup(INDEX_1, INDEX_2, values, 1.0, 1.0)
    with pytest.raises(ValueError):
        lookup(INDEX_1, [0.0, 2.0, math.inf], VALUES, 1.0, 1.0)


# output limits

# a slower second table, all nine entries differ from each other and from VALUES
FALL = [
    [4.0, 9.0, 16.0],
    [7.0, 13.0, 22.0],
    [10.0, 17.0, 27.0],
]


def test_load_at_in_last_interval_of_both_axes():
    # slew 2.5 is three quarters into [1, 3]
    # row at 2.5: 3 + 0.75 * (5 - 3) = 4.5, 20 + 0.75 * (29 - 20) = 26.75, 37 + 0.75 * (53 - 37) = 49
    # limit 40 lies in [26.75, 49]: 2 + 5 * (40 - 26.75) / (49 - 26.75) = 2 + 66.25 / 22.25
    load = load_at(INDEX_1, INDEX_2, VALUES, 2.5, 40.0)
    assert load == pytest.approx(2.0 + 66.25 / 22.25, rel=1e-12)
    assert lookup(INDEX_1, INDEX_2, VALUES, 2.5, load) == pytest.approx(40.0, rel=1e-12)


def test_load_at_grid_row():
    # row 1 from 3 to 20 over [0, 2]: 2 * (10 - 3) / (20 - 3)
    assert load_at(INDEX_1, INDEX_2, VALUES, 1.0, 10.0) == pytest.approx(14.0 / 17.0, rel=1e-12)


def test_limit_never_reached():
    assert load_at(INDEX_1, INDEX_2, VALUES, 0.0, 60.0) is None
    assert load_at(INDEX_1, INDEX_2, VALUES, 3.0, 60.0) is None
    assert max_capacitance(INDEX_1, INDEX_2, [VALUES, FALL], 60.0) == 7.0


def test_limit_reached_at_first_load():
    assert load_at(INDEX_1, INDEX_2, VALUES, 2.0, 0.5) == 0.0
    assert max_capacitance(INDEX_1, INDEX_2, [VALUES], 0.5) == 0.0
    assert max_capacitance(INDEX_1, INDEX_2, [VALUES, FALL], 8.0) == 0.0


def test_least_of_two_tables():
    # limit 25: rise row 2 reaches at 2 * (25 - 5) / (29 - 5) = 5/3,
    # fall row 2 only at 2 + 5 * (25 - 17) / (27 - 17) = 6
    # limit 12: rise row 2 reaches at 2 * (12 - 5) / (29 - 5) = 7/12,
    # fall row 2 already at 2 * (12 - 10) / (17 - 10) = 4/7
    for tables in ([VALUES, FALL], [FALL, VALUES]):
        assert max_capacitance(INDEX_1, INDEX_2, tables, 25.0) == pytest.approx(5.0 / 3.0, rel=1e-12)
        assert max_capacitance(INDEX_1, INDEX_2, tables, 12.0) == pytest.approx(4.0 / 7.0, rel=1e-12)
    assert max_capacitance(INDEX_1, INDEX_2, [FALL], 25.0) == pytest.approx(6.0, rel=1e-12)
    assert max_capacitance(INDEX_1, INDEX_2, [VALUES], 12.0) == pytest.approx(7.0 / 12.0, rel=1e-12)


def test_rows_bound_every_slew():
    slews = [INDEX_1[0] + step * (INDEX_1[-1] - INDEX_1[0]) / 60 for step in range(61)]
    for limit in (6.0, 12.0, 25.0, 40.0):
        least = max_capacitance(INDEX_1, INDEX_2, [VALUES, FALL], limit)
        for slew in slews:
            for values in (VALUES, FALL):
                load = load_at(INDEX_1, INDEX_2, values, slew, limit)
                assert load is None or load >= least - 1e-12


def test_garbled_limit_tables_raise():
    short = [row[:] for row in VALUES]
    short[2] = short[2][:2]
    broken = [row[:] for row in VALUES]
    broken[1][0] = math.nan
    for values in (short, broken, VALUES[:2], None):
        with pytest.raises(ValueError):
            load_at(INDEX_1, INDEX_2, values, 1.0, 10.0)
        with pytest.raises(ValueError):
            max_capacitance(INDEX_1, INDEX_2, [VALUES, values], 10.0)
    with pytest.raises(ValueError):
        load_at(INDEX_1, INDEX_2, VALUES, 1.0, math.nan)
    with pytest.raises(ValueError):
        max_capacitance(INDEX_1, INDEX_2, [], 10.0)
    with pytest.raises(ValueError):
        max_capacitance([0.0, 0.0, 1.0], INDEX_2, [VALUES], 10.0)
