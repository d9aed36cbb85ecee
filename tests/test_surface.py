import math

import numpy as np
import pytest

from tiskew import benches, report
from tiskew.arcs import setup_hold
from tiskew.search import Found
from tiskew.spice import deck
from tiskew.variation import models, surface

PS = 1e-12
TT = {"nmos": models.Interval("nmos", -30, 30),
      "pmos": models.Interval("pmos", 0, 30, {-10: "falls", -20: "falls", -30: "ngspice stops (Fatal)"})}
TRUE = {"A": 0.28, "B": 0.11, "C": 0.0046, "D": -0.0006, "E": -5.6e-6, "F": 8.2e-6, "G": 0.0012, "H": 2.6e-5,
        "I": -1.4e-5}
NOMINAL = 38.3


def test_grid_keeps_the_valid_points_and_names_the_rest():
    valid, outside = surface.grid_points(TT)
    assert len(valid) == 28 and len(outside) == 21
    assert all(pmos >= 0 for _, pmos in valid)
    assert outside[(10, -30)] == "PMOS -30 nm: ngspice stops (Fatal)"


def test_unseen_points_are_fixed_off_grid_and_inside():
    points = surface.unseen_points(TT)
    assert len(points) == 12 and len(set(points)) == 12 and points == surface.unseen_points(TT)
    for nmos, pmos in points:
        assert nmos % 10 == 5 and pmos % 10 == 5
        assert -30 < nmos < 30 and 0 < pmos < 30
    assert {nmos for nmos, _ in points} == {-25, -15, -5, 5, 15, 25} and {pmos for _, pmos in points} == {5, 15, 25}


def test_too_narrow_an_interval_for_twelve_unseen_points_fails():
    narrow = TT | {"pmos": models.Interval("pmos", 0, 10)}
    with pytest.raises(surface.SurfaceError, match="fewer than the 12"):
        surface.unseen_points(narrow)


def cubic(nmos, pmos, coefficients=TRUE):
    x, y = float(nmos), float(pmos)
    c = coefficients
    return (c["A"] * x + c["B"] * y + c["C"] * x * x / 2 + c["D"] * y * y / 2 + c["E"] * x ** 3 / 6 + c["F"] * y ** 3 / 6
            + c["G"] * x * y + c["H"] * x * x * y / 2 + c["I"] * x * y * y / 2)


def planned(response=cubic):
    found = surface.plan("cell", "D", "setup", "rise", 50 * PS, 50 * PS, TT)
    for point in found.valid + found.unseen:
        search = setup_hold.Search("setup", "rise", 50 * PS, 50 * PS, parameters=surface.offsets(point))
        value = (NOMINAL + response(*point)) * PS
        found.measured[point] = Found(search, value=value, failing=value - 0.02 * PS, converged=True)
    return found


def test_known_surface_is_fitted_and_meets_the_unseen_points():
    found = surface.evaluate(planned())
    assert not found.missed and found.worst[1] < 1e-9
    for name, value in TRUE.items():
        assert math.isclose(found.fit.coefficients[name], value, rel_tol=1e-6)
    assert found.split.first == pytest.approx(100 * TRUE["A"] ** 2 + 100 * TRUE["B"] ** 2, rel=1e-6)


@pytest.mark.parametrize("error, missed", [(2.0 - 1e-6, False), (2.0 + 1e-3, True), (-(2.0 + 1e-3), True)])
def test_unseen_gate_just_past_two_ps(error, missed):
    found = planned()
    point = found.unseen[5]
    found.measured[point].value -= error * PS
    found = surface.evaluate(found)
    assert found.missed == missed
    assert found.worst[0] == point and found.worst[1] == pytest.approx(abs(error), abs=1e-6)


@pytest.mark.parametrize("order", [(0, 7), (7, 0)])
def test_worst_unseen_point_in_both_orders(order):
    found = planned()
    larger, smaller = (found.unseen[place] for place in order)
    found.measured[larger].value += 1.5 * PS
    found.measured[smaller].value -= 1.0 * PS
    found = surface.evaluate(found)
    assert found.worst[0] == larger and not found.missed


@pytest.mark.parametrize("status", ["void", "bad bracket"])
def test_missing_value_fails_the_surface(status):
    found = planned()
    found.measured[(20, 10)].status = status
    found = surface.evaluate(found)
    assert found.missed and found.fit is None and "NMOS +20 nm, PMOS +10 nm" in found.problems[0]


def test_missing_point_fails_the_surface():
    found = planned()
    del found.measured[found.unseen[0]]
    assert surface.evaluate(found).missed


def test_non_finite_value_fails_the_surface():
    found = planned()
    found.measured[(10, 10)].value = math.nan
    found = surface.evaluate(found)
    assert found.missed and found.fit is None and "NMOS +10 nm, PMOS +10 nm (not finite)" in found.problems[0]


def verdicts(found, pending):
    return report.surface_results("cell", "tt", [], TT, {("setup", "rise"): found}, pending)


RANGE_KEY = "spec:range:tt/pmos-shortening"


def test_unlisted_miss_fails_and_a_listed_one_is_left_out():
    found = planned()
    found.measured[found.unseen[2]].value += 3 * PS
    found = surface.evaluate(found)
    _, messages, status = verdicts(found, {RANGE_KEY})
    assert status == 1 and "not on signoff/pending" in messages[-1]
    record, messages, status = verdicts(found, {RANGE_KEY, found.key})
    assert status == 0 and record["arcs"][0]["left_out"] and "left out" in messages[-1]


def test_listed_surface_that_meets_the_bound_fails():
    found = surface.evaluate(planned())
    _, messages, status = verdicts(found, {RANGE_KEY, found.key})
    assert status == 1 and "must leave signoff/pending" in messages[-1]


def test_pmos_side_outside_the_models_must_be_listed():
    found = surface.evaluate(planned())
    _, messages, status = verdicts(found, set())
    assert status == 1 and any(RANGE_KEY in message for message in messages)
    covered = TT | {"pmos": models.Interval("pmos", -30, 30)}
    _, messages, status = report.surface_results("cell", "tt", [], covered, {("setup", "rise"): found}, {RANGE_KEY})
    assert status == 1 and any("must leave" in message for message in messages)


def test_one_session_cannot_mix_altered_parameters():
    conditions = deck.Conditions(1.8, 25.0, 0.5, 0.5, 1.0, 0.2, 0.8)
    plain = setup_hold.cold(conditions, "setup", "rise", 50 * PS, 50 * PS)
    offset = setup_hold.Search(**{**plain.__dict__, "parameters": surface.offsets((10, 0))})
    assert offset.key == plain.key + "/dl_nmos1e-08,dl_pmos0"
    bench = benches.Bench("cell", ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"), "CLK", "D", "Q")
    with pytest.raises(deck.DeckError, match="alter different deck parameters"):
        setup_hold.session_deck(bench, conditions, [plain, offset], "models.lib", "tt", "cell.spice", 1e-15)
    text = setup_hold.session_deck(bench, conditions, [offset], "models.lib", "tt", "cell.spice", 1e-15)
    assert "alterparam tiskew_dl_nmos = 1e-08" in text and "alterparam tiskew_dl_pmos = 0.0" in text


@pytest.mark.parametrize("place", [0, 11])
def test_unseen_point_without_a_finite_value_fails_in_either_place(place):
    found = planned()
    found.measured[found.unseen[place]].value = math.nan
    found = surface.evaluate(found)
    assert found.missed and "not finite" in found.problems[0]


@pytest.mark.parametrize("errors", [{(5, 5): math.nan, (15, 15): 0.1}, {(15, 15): 0.1, (5, 5): math.nan}])
def test_error_that_is_not_finite_is_the_worst_in_both_orders(errors):
    found = planned()
    found.errors = errors
    assert found.worst[0] == (5, 5) and math.isnan(found.worst[1]) and found.missed


def test_warm_search_that_missed_is_searched_cold_with_its_offsets():
    conditions = deck.Conditions(1.8, 25.0, 0.5, 0.5, 1.0, 0.2, 0.8)
    search = setup_hold.warm(conditions, "setup", "rise", 50 * PS, 50 * PS, 38 * PS, half=surface.SURFACE_HALF)
    search = setup_hold.Search(**{**search.__dict__, "parameters": surface.offsets((-30, 20))})
    cold = setup_hold.cold_again(conditions, search, Found(search, status="bad bracket"))
    assert not cold.warm and cold.parameters == search.parameters and cold.narrow < search.narrow
    assert setup_hold.cold_again(conditions, search, Found(search, status="void")) is None
