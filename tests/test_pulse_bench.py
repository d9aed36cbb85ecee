import math

import pytest

from tiskew.spice.deck import DeckError
from tiskew.verify import direct

PS = 1e-12
VDD = 1.8
RAMP = 100 * PS
PCT = 10.0
POINTS = 0.2


def crossings(points, level):
    """50 % times of a piecewise-linear wave, solved on each segment."""
    times = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            times.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return times


@pytest.mark.parametrize("kind", ["high", "low"])
@pytest.mark.parametrize("width", [40 * PS, 100 * PS, 100.5 * PS, 300 * PS])
def test_pulse_crosses_half_supply_at_its_width(kind, width):
    start = 1000 * PS
    points = direct.pulse_shape(VDD, RAMP, kind, start, width)
    first, second = crossings(points, VDD / 2)
    assert first == pytest.approx(start, abs=1e-18) and second == pytest.approx(start + width, abs=1e-18)
    far = max(level for _, level in points) if kind == "high" else min(level for _, level in points)
    reaches = width > RAMP
    assert (far == VDD if kind == "high" else far == 0.0) == reaches


def test_triangle_peak_by_hand():
    # edges of 100 ps from rail to rail that cross 0.9 V 40 ps apart meet 20 ps past the first crossing, at 0.9 + 0.36 V
    points = direct.pulse_shape(VDD, RAMP, "high", 0.0, 40 * PS)
    assert points[1][0] == pytest.approx(20 * PS) and points[1][1] == pytest.approx(1.26)


def test_pulse_without_width_fails():
    for width in (0.0, -PS, math.nan):
        with pytest.raises(DeckError):
            direct.pulse_shape(VDD, RAMP, "high", 0.0, width)
    with pytest.raises(DeckError):
        direct.pulse_shape(VDD, RAMP, "middle", 0.0, 50 * PS)


def outcome(delay_ps, kept=True, recaptured=True):
    return direct.PulseOutcome("case", delay_ps * PS, kept, recaptured)


def outcomes(rise, fall, narrower=(112.0, 100.0)):
    """Written delays of the rise and fall level against references of 100 ps."""
    found = {}
    for edge, written, thin in (("rise", rise, narrower[0]), ("fall", fall, narrower[1])):
        found[(edge, "reference")] = outcome(100.0)
        found[(edge, "written")] = written if isinstance(written, direct.PulseOutcome) else outcome(written)
        found[(edge, "narrower")] = thin if isinstance(thin, direct.PulseOutcome) else outcome(thin)
    return found


def test_written_width_within_the_criterion_agrees():
    assert direct.pulse_misses(outcomes(110.0, 103.0), PCT, POINTS) == []
    assert direct.pulse_misses(outcomes(110.19, 103.0), PCT, POINTS) == []
    assert direct.pulse_misses(outcomes(105.0, 103.0), PCT, POINTS) == []


def test_larger_pushout_just_past_the_criterion_misses_in_either_order():
    larger = 110.21
    for rise, fall in ((larger, 110.19), (110.19, larger)):
        misses = direct.pulse_misses(outcomes(rise, fall), PCT, POINTS)
        edge = "rise" if rise == larger else "fall"
        assert len(misses) == 1 and misses[0].startswith(f"{edge}: the written width gives a pushout of {larger - 100:.2f}")


def test_written_width_that_loses_a_level_misses():
    for broken, reason in ((outcome(math.nan), "never moves"), (outcome(105.0, kept=False), "loses"),
                           (outcome(105.0, recaptured=False), "does not restore")):
        misses = direct.pulse_misses(outcomes(110.0, broken), PCT, POINTS)
        assert len(misses) == 1 and reason in misses[0] and misses[0].startswith("fall")


def test_narrower_width_that_passes_both_levels_misses():
    assert direct.pulse_misses(outcomes(110.0, 103.0, narrower=(110.01, 100.0)), PCT, POINTS) == []
    misses = direct.pulse_misses(outcomes(110.0, 103.0, narrower=(109.99, 104.0)), PCT, POINTS)
    assert misses == ["the narrower width passes both levels, with a pushout of 9.99 % at most"]
    assert direct.pulse_misses(outcomes(110.0, 103.0, narrower=(105.0, outcome(101.0, kept=False))), PCT, POINTS) == []


def test_reference_that_fails_or_is_missing_stops_the_check():
    for broken in (outcome(math.nan), outcome(100.0, kept=False), outcome(0.0)):
        found = outcomes(110.0, 103.0)
        found[("rise", "reference")] = broken
        with pytest.raises(ValueError):
            direct.pulse_misses(found, PCT, POINTS)
    found = outcomes(110.0, 103.0)
    del found[("fall", "narrower")]
    with pytest.raises(KeyError):
        direct.pulse_misses(found, PCT, POINTS)
