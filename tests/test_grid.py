import math

import pytest

from tiskew import arcs, characterise, tables
from tiskew.arcs import setup_hold

AXIS_CLOCK = [0.01, 0.5, 1.5]
AXIS_DATA = [0.01, 0.2, 1.5]
# unequal corners and steps, so that no axis is mistaken for the other
VALUES = [[0.030, 0.060, 0.200],
          [0.010, 0.045, 0.150],
          [0.004, 0.020, 0.120]]


def estimate(x, y):
    return tables.lookup(AXIS_CLOCK, AXIS_DATA, VALUES, x, y)


def test_five_percent_just_past_misses():
    middle = estimate(1.0, 0.85)
    direct_inside = middle / 1.0499
    direct_past = middle / 1.0501
    assert arcs.interpolation_misses(AXIS_CLOCK, AXIS_DATA, VALUES, [(1.0, 0.85, direct_inside)]) == []
    assert len(arcs.interpolation_misses(AXIS_CLOCK, AXIS_DATA, VALUES, [(1.0, 0.85, direct_past)])) == 1


def test_two_picoseconds_just_past_misses():
    middle = estimate(0.25, 0.1)
    assert abs(middle) < 0.04
    assert arcs.interpolation_misses(AXIS_CLOCK, AXIS_DATA, VALUES, [(0.25, 0.1, middle + 0.00199)]) == []
    assert len(arcs.interpolation_misses(AXIS_CLOCK, AXIS_DATA, VALUES, [(0.25, 0.1, middle - 0.00201)])) == 1


def test_sample_visits_every_interval_and_the_last():
    clock = [0.01, 0.03, 0.05, 0.15, 0.5, 1.5]
    data = [0.01, 0.2, 1.5]
    pairs = setup_hold.sample_checks(clock, data)
    for axis, position in ((clock, 0), (data, 1)):
        for low, high in zip(axis, axis[1:]):
            assert any(low < pair[position] < high for pair in pairs)
    assert (arcs.midpoints(clock)[-1], arcs.midpoints(data)[-1]) in pairs
    assert all(pair[0] not in clock and pair[1] not in data for pair in pairs)


def test_five_percent_from_above_just_past_misses():
    middle = estimate(1.0, 0.85)
    assert middle > 0.04
    assert arcs.interpolation_misses(AXIS_CLOCK, AXIS_DATA, VALUES, [(1.0, 0.85, middle / 0.9501)]) == []
    assert len(arcs.interpolation_misses(AXIS_CLOCK, AXIS_DATA, VALUES, [(1.0, 0.85, middle / 0.9499)])) == 1


def test_check_of_a_direct_value_that_is_not_finite_fails():
    with pytest.raises(arcs.CharacteriseError):
        arcs.interpolation_misses(AXIS_CLOCK, AXIS_DATA, VALUES, [(1.0, 0.85, math.nan)])


def test_check_of_a_table_entry_that_is_not_finite_fails():
    values = [row[:] for row in VALUES]
    values[2][2] = math.nan
    with pytest.raises(arcs.CharacteriseError):
        arcs.interpolation_misses(AXIS_CLOCK, AXIS_DATA, values, [(1.0, 0.85, 0.1)])
