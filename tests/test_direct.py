import numpy as np
import pytest

from tiskew import benches
from tiskew.arcs import setup_hold
from tiskew.spice import deck, ngspice
from tiskew.spice.deck import DeckError
from tiskew.verify import direct

PS = 1e-12
NS = 1e-9
VDD = 1.8
CONDITIONS = deck.Conditions(VDD, 25.0, 0.5, 0.5, 1.0, 0.2, 0.8)
BENCH = benches.Bench("cell", ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"), "CLK", "D", "Q")


def test_rising_crossing_by_hand():
    # 0.4 V at 1 ns to 1.2 V at 2 ns reaches 0.9 V at 1 + 0.5 / 0.8 = 1.625 ns
    found = direct.crossing([0, NS, 2 * NS, 3 * NS], [0.0, 0.4, 1.2, 1.8], 0.9, True, 0.0)
    assert found == pytest.approx(1.625 * NS, abs=1e-21)


def test_falling_crossing_by_hand():
    # 1.5 V at 1 ns to 0.3 V at 2 ns reaches 0.9 V at 1 + 0.6 / 1.2 = 1.5 ns
    found = direct.crossing([0, NS, 2 * NS, 3 * NS], [1.8, 1.5, 0.3, 0.0], 0.9, False, 0.0)
    assert found == pytest.approx(1.5 * NS, abs=1e-21)


def test_crossing_of_the_last_sample_and_just_past_it():
    times, values = [0, NS, 2 * NS, 3 * NS], [0.0, 0.4, 1.2, 1.8]
    assert direct.crossing(times, values, 1.8, True, 0.0) == 3 * NS
    assert direct.crossing(times, values, 1.8 + 1e-9, True, 0.0) is None
    assert direct.crossing(times, values[::-1], -1e-9, False, 0.0) is None


@pytest.mark.parametrize("after, expected", [(0.4999, 0.5), (0.5001, 2.5), (1.0, 2.5)])
def test_crossing_before_after_is_passed_over(after, expected):
    found = direct.crossing([0, NS, 2 * NS, 3 * NS], [0.0, 1.8, 0.0, 1.8], 0.9, True, after * NS)
    assert found == pytest.approx(expected * NS, abs=1e-21)


def held(rising, stray):
    """A wave that reaches its rail after 1 ns and strays once at 2.05 ns by the given share of the swing."""
    start, end = (0.0, VDD) if rising else (VDD, 0.0)
    peak = VDD * (1 - stray) if rising else VDD * stray
    times = np.array([0, NS, 1.03 * NS, 2 * NS, 2.05 * NS, 2.1 * NS, 3 * NS])
    return times, np.array([start, start, end, end, peak, end, end])


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("stray, kept", [(0.098, True), (0.102, False)])
def test_kept_level_band(rising, stray, kept):
    times, values = held(rising, stray)
    assert direct._holds(times, values, rising, VDD, 0.5 * NS, 3 * NS) is kept


@pytest.mark.parametrize("rising", [True, False])
def test_level_never_reached_is_not_kept(rising):
    times, values = held(rising, 0.0)
    assert not direct._holds(times, values, not rising, VDD, 0.5 * NS, 3 * NS)


def empty_path(monkeypatch, tmp_path):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))


def test_direct_run_without_ngspice_fails(monkeypatch, tmp_path):
    empty_path(monkeypatch, tmp_path)
    cases = [direct.Case("one", "rise", 100 * PS, 100 * PS)]
    with pytest.raises(ngspice.SessionError, match="not on PATH"):
        direct.run(BENCH, CONDITIONS, cases, 50 * PS, 50 * PS, "models.lib", "tt", "cell.spice", 1e-15,
                   tmp_path / "run")


def test_pulse_run_without_ngspice_fails(monkeypatch, tmp_path):
    empty_path(monkeypatch, tmp_path)
    cases = [direct.PulseCase("one", "high", "rise", 300 * PS)]
    with pytest.raises(ngspice.SessionError, match="not on PATH"):
        direct.pulse_run(BENCH, CONDITIONS, cases, 50 * PS, "models.lib", "tt", "cell.spice", 1e-15, tmp_path / "run")


def test_data_pulse_shorter_than_its_ramp_fails_with_its_case_named():
    cases = [direct.Case("short", "rise", 10 * PS, 10 * PS)]
    with pytest.raises(DeckError, match="case short: the source has time points that do not increase"):
        direct.deck(BENCH, CONDITIONS, cases, 50 * PS, 50 * PS, "models.lib", "tt", "cell.spice", 1e-15, 50 * PS)
