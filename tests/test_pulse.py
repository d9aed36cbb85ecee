import math
import string
from pathlib import Path
from types import SimpleNamespace

import pytest

from tiskew import arcs, benches, characterise
from tiskew.arcs import pulse_width, setup_hold
from tiskew.search import CONVERGED, EXTRA_TRIALS, Found, state, two_rounds
from tiskew.spice import deck, ngspice
from tiskew.spice.deck import DeckError
from tiskew.spice.ngspice import Measurement

CONDITIONS = deck.Conditions(1.8, 25.0, 0.5, 0.5, 1.0, 0.2, 0.8)
BENCH = benches.Bench("cell", ("CLK", "D", "Q"), "CLK", "D", "Q")
PS = 1e-12
SLOW = 500 * PS
RAMP = CONDITIONS.ramp(SLOW)
NEXT_EDGE = Path(__file__).parent / "cases" / "pulse" / "next_edge.sp"


def measurement(**fields):
    return Measurement("key", {name: str(value) for name, value in fields.items()})


def test_triangle_whose_half_points_do_not_increase_is_rejected():
    with pytest.raises(DeckError, match="50 %"):
        pulse_width.check_width(CONDITIONS, "triangle", 0.0, SLOW)
    pulse_width.check_width(CONDITIONS, "triangle", 0.01 * PS, SLOW)


def test_triangle_past_its_ramp_is_rejected():
    with pytest.raises(DeckError):
        pulse_width.check_width(CONDITIONS, "triangle", RAMP + 0.01 * PS, SLOW)
    pulse_width.check_width(CONDITIONS, "triangle", RAMP, SLOW)


def test_trapezoid_no_wider_than_its_ramp_is_rejected():
    # at the ramp itself its two top points would coincide, and the triangle takes that width
    with pytest.raises(DeckError, match="no wider than its ramp"):
        pulse_width.check_width(CONDITIONS, "trapezoid", RAMP, SLOW)
    pulse_width.check_width(CONDITIONS, "trapezoid", RAMP + 0.01 * PS, SLOW)
    assert pulse_width.probe(CONDITIONS, "high", "rise", SLOW, 50 * PS, RAMP).shape == "triangle"
    assert pulse_width.probe(CONDITIONS, "high", "rise", SLOW, 50 * PS, RAMP + 0.01 * PS).shape == "trapezoid"


@pytest.mark.parametrize("kind", ["high", "low"])
def test_triangle_time_points_must_increase(kind):
    values, _ = pulse_width.times(CONDITIONS, kind, SLOW, 50 * PS)
    clock, _ = pulse_width.sources_of(BENCH, kind, "triangle")
    clock.check(values | {"width": 0.01 * PS})
    with pytest.raises(DeckError, match="do not increase"):
        clock.check(values | {"width": -RAMP})


@pytest.mark.parametrize("kind", ["high", "low"])
def test_triangle_stops_short_of_the_rail(kind):
    values, _ = pulse_width.times(CONDITIONS, kind, SLOW, 50 * PS)
    clock, _ = pulse_width.sources_of(BENCH, kind, "triangle")
    width = RAMP / 4
    times = clock.times(values | {"width": width})
    peak_time = values["t_pulse"] + width / 2
    assert any(abs(time - peak_time) < 1e-18 for time in times)
    # the apex sits on the straight edges through both 50 % points, so it reaches (1 + 1/4) / 2 of the swing
    apex = next(level for time, level in clock.points if "width/2" in time)
    from tiskew.spice.deck import evaluate
    reached = evaluate(apex, values | {"width": width}) / CONDITIONS.voltage
    assert abs(reached - (0.625 if kind == "high" else 0.375)) < 1e-12


def test_searches_of_each_shape_keep_their_pulse_complete():
    wide = pulse_width.trapezoid(CONDITIONS, "high", "rise", SLOW, 50 * PS)
    narrow = pulse_width.triangle(CONDITIONS, "low", "fall", SLOW, 50 * PS, 2e-10)
    for search in (wide, narrow):
        pulse_width.check(BENCH, CONDITIONS, search)
        assert (search.wide - search.narrow) / 2 ** (search.trials - EXTRA_TRIALS) <= CONVERGED
    assert narrow.wide == wide.narrow - setup_hold.COMPLETE_MARGIN


def test_triangle_without_a_reference_is_refused():
    search = pulse_width.triangle(CONDITIONS, "high", "rise", SLOW, 50 * PS, math.nan)
    with pytest.raises(DeckError, match="reference"):
        pulse_width.check(BENCH, CONDITIONS, search)


def test_sessions_hold_one_kind_and_shape():
    searches = [pulse_width.trapezoid(CONDITIONS, "high", "rise", SLOW, 50 * PS),
                pulse_width.trapezoid(CONDITIONS, "low", "rise", SLOW, 50 * PS)]
    with pytest.raises(DeckError, match="share kind and shape"):
        pulse_width.session_deck(BENCH, CONDITIONS, searches, "models", "tt", "netlist", 1e-15)


def test_shortest_trapezoid_passing_calls_for_a_triangle():
    search = pulse_width.trapezoid(CONDITIONS, "high", "rise", SLOW, 50 * PS)
    found = pulse_width.read(search, measurement(bad_bracket=1, wide=1, narrow=1, reference_pass=1, reference=2.5e-10))
    assert found.status == "shortest complete pulse passes" and found.reference == 2.5e-10
    search = pulse_width.triangle(CONDITIONS, "high", "rise", SLOW, 50 * PS, 2.5e-10)
    found = pulse_width.read(search, measurement(bad_bracket=1, wide=1, narrow=1, reference_pass=1, reference=2.5e-10))
    assert found.status == "bad bracket" and math.isnan(found.value)


def test_pulse_bracket_just_past_limit_is_not_converged():
    search = pulse_width.trapezoid(CONDITIONS, "high", "rise", 10 * PS, 50 * PS)
    found = pulse_width.read(search, measurement(pass_whole=96, pass_part=0.051, fail_whole=96, fail_part=0.0, reference=1.7e-10))
    assert found.status == "not converged"
    found = pulse_width.read(search, measurement(pass_whole=96, pass_part=0.049, fail_whole=96, fail_part=0.0, reference=1.7e-10))
    assert found.status == "ok" and abs(found.value - 96.049 * PS) < 1e-18


def ok(value):
    return Found(None, value=value)


def test_worst_width_is_the_wider_in_either_order():
    assert pulse_width.worst_width([ok(96 * PS), ok(52 * PS)]) == 96 * PS
    assert pulse_width.worst_width([ok(52 * PS), ok(96 * PS)]) == 96 * PS


def test_worst_width_of_a_failed_search_is_none():
    assert pulse_width.worst_width([ok(96 * PS), Found(None, status="bad bracket")]) is None
    assert pulse_width.worst_width([]) is None


def test_worst_width_of_a_search_without_a_finite_value_is_none_in_either_order():
    assert pulse_width.worst_width([ok(96 * PS), ok(math.nan)]) is None
    assert pulse_width.worst_width([ok(math.nan), ok(96 * PS)]) is None
    assert state(ok(math.nan)) == "ok without a finite value" and state(ok(96 * PS)) == "ok"


def test_width_interpolation_just_past_the_bound_misses():
    axis, values = [0.01, 0.5, 1.5], [0.1, 0.2, 0.6]
    # 5 % of a direct 0.5 ns width is 25 ps, above 2 ps, in the last interval at 1.0 ns where the table gives 0.4 ns
    assert arcs.width_misses(axis, values, [(1.0, 0.4 / 0.95 - 1e-6)]) == []
    assert len(arcs.width_misses(axis, values, [(1.0, 0.4 / 0.95 + 1e-4)])) == 1
    # 2 ps dominates below 40 ps
    assert arcs.width_misses([0.01, 0.03], [0.010, 0.020], [(0.02, 0.0169)]) == []
    assert len(arcs.width_misses([0.01, 0.03], [0.010, 0.020], [(0.02, 0.0129)])) == 1


def test_width_interpolation_just_past_the_bound_from_below_misses():
    axis, values = [0.01, 0.5, 1.5], [0.1, 0.2, 0.6]
    assert arcs.width_misses(axis, values, [(1.0, 0.4 / 1.0499)]) == []
    assert len(arcs.width_misses(axis, values, [(1.0, 0.4 / 1.0501)])) == 1


def test_width_check_of_a_direct_value_that_is_not_finite_fails():
    with pytest.raises(arcs.CharacteriseError):
        arcs.width_misses([0.01, 0.5, 1.5], [0.1, 0.2, 0.6], [(1.0, math.nan)])


def test_width_check_of_a_table_entry_that_is_not_finite_fails():
    with pytest.raises(arcs.CharacteriseError):
        arcs.width_misses([0.01, 0.5, 1.5], [0.1, 0.2, math.nan], [(1.0, 0.4)])


def test_width_interpolation_off_the_grid_in_the_last_interval():
    axis, values = [0.01, 0.5, 1.5], [0.096, 0.186, 0.214]
    # 0.186 + (1.2 - 0.5) / (1.5 - 0.5) * (0.214 - 0.186) = 0.2056
    assert arcs.width_misses(axis, values, [(1.2, 0.2056)]) == []
    assert len(arcs.width_misses(axis, values, [(1.2, 0.2056 - 0.0105)])) == 1


def test_second_round_replaces_only_what_it_is_asked_to():
    warm, plain, cold = (SimpleNamespace(key=name) for name in ("warm", "plain", "cold"))
    calls = []

    def run(searches, label):
        calls.append((label, [search.key for search in searches]))
        return {search.key: Found(search, status="bad bracket" if search is warm else "ok") for search in searches}

    def again(search, result):
        return cold if result.status == "bad bracket" else None

    found = two_rounds({"a": warm, "b": plain}, run, again, "grid", "cold")
    assert calls == [("grid", ["warm", "plain"]), ("grid-cold", ["cold"])]
    assert found["a"].search is cold and found["b"].search is plain and found["a"].status == "ok"
    assert two_rounds({}, run, again, "grid", "cold") == {} and len(calls) == 2


def next_edge_deck(edge, stray):
    """The stand-in output captures the new level, goes back at the next clock edge near 1.2 ns and strays once at
    2.05 ns by the given share of the swing, or never goes back where stray is None."""
    vdd = CONDITIONS.voltage
    old, new = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    times = [0, 0.2e-9, 0.23e-9, 1.2e-9, 1.23e-9, 2e-9, 2.05e-9, 2.1e-9]
    if stray is None:
        levels = [old, old, new, new, new, new, new, new]
    else:
        peak = vdd * stray if edge == "rise" else vdd * (1 - stray)
        levels = [old, old, new, new, old, old, peak, old]
    points = " ".join(f"{time!r} {level!r}" for time, level in zip(times, levels))
    lines = pulse_width._next_lines(CONDITIONS, "v(out)", edge, 1e-9, 3e-9)
    return string.Template(NEXT_EDGE.read_text()).substitute(points=points, lines="\n".join(lines))


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("stray, restored", [(0.098, "1"), (0.102, "0"), (None, "0")])
def test_next_edge_band(tmp_path, edge, stray, restored):
    found = ngspice.run(next_edge_deck(edge, stray), tmp_path, ["next"])
    assert found["next"].fields["ok"] == restored
