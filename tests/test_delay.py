import pytest

from tiskew.arcs import delay
from tiskew.spice.ngspice import Measurement

PS = 1e-12
POINT = delay.Point(50 * PS, 1e-15)
GOOD = {"rise_delay": "3.1e-10", "rise_slew": "6.2e-11", "rise_ok": "1",
        "fall_delay": "2.9e-10", "fall_slew": "4.8e-11", "fall_ok": "1"}


def read(**changed):
    return delay.read(POINT, Measurement(POINT.key, GOOD | changed))


def test_good_measurement_gives_both_pairs():
    assert read() == {"rise": (3.1e-10, 6.2e-11), "fall": (2.9e-10, 4.8e-11)}


@pytest.mark.parametrize("name", sorted(GOOD))
def test_missing_field_fails(name):
    fields = {key: value for key, value in GOOD.items() if key != name}
    with pytest.raises(KeyError):
        delay.read(POINT, Measurement(POINT.key, fields))


@pytest.mark.parametrize("name", ["rise_delay", "fall_ok"])
def test_garbled_field_fails(name):
    with pytest.raises(ValueError):
        read(**{name: "abc"})


@pytest.mark.parametrize("name", ["rise_ok", "fall_ok"])
@pytest.mark.parametrize("flag", ["0", "0.5", "2"])
def test_crossing_not_found_gives_none(name, flag):
    assert read(**{name: flag}) is None


@pytest.mark.parametrize("name", ["rise_delay", "rise_slew", "fall_delay", "fall_slew"])
@pytest.mark.parametrize("value", ["0", "-1e-12", "nan", "inf"])
def test_delay_or_slew_not_positive_and_finite_gives_none(name, value):
    assert read(**{name: value}) is None


def test_void_point_gives_none():
    assert delay.read(POINT, Measurement(POINT.key, dict(GOOD), void=True)) is None
