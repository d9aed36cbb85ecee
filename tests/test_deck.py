import pytest

from tiskew.arcs import setup_hold
from tiskew.spice import deck
from tiskew.spice.deck import DeckError, Waveform

CONDITIONS = deck.Conditions(1.8, 25.0, 0.5, 0.5, 1.0, 0.2, 0.8)


def test_increasing_waveform_passes():
    wave = Waveform("vdata", "data").add("0", "0").add("t-r/2", "0").add("t+r/2", "vdd")
    values = {"t": 1e-9, "r": 1e-10, "vdd": 1.8}
    assert wave.times(values) == pytest.approx([0.0, 0.95e-9, 1.05e-9], abs=1e-21)
    assert wave.check(values) is None


def test_decreasing_time_point_fails():
    wave = Waveform("vdata", "data").add("0", "0").add("t-r/2", "0").add("t+r/2", "vdd").add("t-s", "vdd")
    with pytest.raises(DeckError, match="do not increase"):
        wave.check({"t": 1e-9, "r": 1e-10, "s": 2e-10, "vdd": 1.8})


def test_repeated_time_point_fails():
    wave = Waveform("vdata", "data").add("0", "0").add("t", "0").add("t", "vdd")
    with pytest.raises(DeckError):
        wave.check({"t": 1e-9})


def test_incomplete_pulse_is_rejected_before_ngspice():
    ramp = CONDITIONS.ramp(1.5e-9)
    search = setup_hold.probe(CONDITIONS, "rise", 50e-12, 1.5e-9, 0.2e-9, ramp - 0.3e-9)
    with pytest.raises(DeckError, match="shorter than its ramp"):
        setup_hold.timing(CONDITIONS, search)


def test_expression_with_unknown_name_fails():
    with pytest.raises(DeckError, match="no value"):
        deck.evaluate("t_clock+nothing", {"t_clock": 1e-9})


def test_split_keeps_sub_femtosecond_digits():
    whole, part = deck.split_ps(-43.074291e-12)
    assert whole == "-44"
    assert abs(float(whole) + float(part) + 43.074291) < 1e-9


def test_ramp_follows_slew_thresholds():
    assert abs(CONDITIONS.ramp(0.05e-9) - 0.05e-9 / 0.6) < 1e-21
