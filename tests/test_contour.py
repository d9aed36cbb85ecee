import math

import pytest

from tiskew import arcs, benches, characterise
from tiskew.arcs import setup_hold
from tiskew.search import CONVERGED, EXTRA_TRIALS, halvings, judge_lines, trial_lines
from tiskew.spice import deck as deck_module, ngspice
from tiskew.spice.deck import DeckError
from tiskew.spice.ngspice import Measurement

CONDITIONS = deck_module.Conditions(1.8, 25.0, 0.5, 0.5, 1.0, 0.2, 0.8)
BENCH = benches.Bench("cell", ("CLK", "D", "Q"), "CLK", "D", "Q")
PS = 1e-12


def search(kind="setup", edge="rise"):
    return setup_hold.cold(CONDITIONS, kind, edge, 50 * PS, 50 * PS)


def measurement(**fields):
    return Measurement("key", {name: str(value) for name, value in fields.items()})


def test_wide_end_failing_is_bad_bracket():
    found = setup_hold.read(search(), measurement(bad_bracket=1, wide=0, narrow=0, reference_pass=1))
    assert found.status == "bad bracket" and math.isnan(found.value)


def test_narrow_end_passing_is_bad_bracket():
    found = setup_hold.read(search(), measurement(bad_bracket=1, wide=1, narrow=1, reference_pass=1))
    assert found.status == "bad bracket" and math.isnan(found.value)


def test_failed_reference_gives_no_value():
    found = setup_hold.read(search(), measurement(bad_bracket=1, wide=0, narrow=0, reference_pass=0))
    assert found.status == "reference failed" and math.isnan(found.value)


def test_bracket_just_past_limit_is_not_converged():
    found = setup_hold.read(search(), measurement(pass_whole=38, pass_part=0.051, fail_whole=38, fail_part=0.0,
                                               reference=1.8e-10))
    assert not found.converged and found.status == "not converged"


def test_bracket_at_limit_is_converged_and_just_past_is_not():
    found = setup_hold.read(search(), measurement(pass_whole=38, pass_part=0.05, fail_whole=38, fail_part=0.0,
                                               reference=1.8e-10))
    assert found.converged and found.status == "ok"
    assert abs(found.value - 38.05 * PS) < 1e-18
    # the control variables carry six decimals of a picosecond
    found = setup_hold.read(search(), measurement(pass_whole=38, pass_part=0.050001, fail_whole=38, fail_part=0.0,
                                               reference=1.8e-10))
    assert not found.converged and found.status == "not converged"


def test_pulses_name_their_arcs():
    assert setup_hold.constraint_arc("setup", "rise") == ("setup_rising", "rise_constraint")
    assert setup_hold.constraint_arc("setup", "fall") == ("setup_rising", "fall_constraint")
    assert setup_hold.constraint_arc("hold", "rise") == ("hold_rising", "fall_constraint")
    assert setup_hold.constraint_arc("hold", "fall") == ("hold_rising", "rise_constraint")


def test_cold_bracket_keeps_pulse_complete():
    hold = 20 * PS
    found = setup_hold.cold(CONDITIONS, "setup", "rise", 50 * PS, 1.5e-9, partner=hold)
    assert found.narrow + hold >= CONDITIONS.ramp(1.5e-9)
    assert found.wide - found.narrow > 0
    assert found.trials == halvings(found.wide - found.narrow, CONVERGED) + EXTRA_TRIALS


FAR = setup_hold.far_skew(CONDITIONS, 50 * PS)
SHORTEST = CONDITIONS.ramp(50 * PS) - FAR + setup_hold.COMPLETE_MARGIN


def warm(seed):
    return setup_hold.warm(CONDITIONS, "setup", "rise", 50 * PS, 50 * PS, seed)


def test_warm_bracket_is_clamped_at_the_shortest_complete_pulse():
    found = warm(SHORTEST + 5 * PS)
    assert found.warm and found.narrow == SHORTEST
    assert math.isclose(found.wide, SHORTEST + 15 * PS, rel_tol=1e-12)


def test_warm_bracket_is_clamped_at_the_far_skew():
    found = warm(FAR - 5 * PS)
    assert found.warm and found.wide == FAR
    assert math.isclose(found.narrow, FAR - 15 * PS, rel_tol=1e-12)


@pytest.mark.parametrize("seed", [SHORTEST + 0.01 * PS, FAR - 0.01 * PS])
def test_clamped_warm_bracket_just_wider_than_half_stays_warm(seed):
    found = warm(seed)
    assert found.warm and found.seed == seed
    assert math.isclose(found.wide - found.narrow, setup_hold.WARM_HALF + 0.01 * PS, rel_tol=1e-9)


@pytest.mark.parametrize("seed", [SHORTEST - 0.01 * PS, FAR + 0.01 * PS])
def test_clamped_warm_bracket_just_narrower_than_half_falls_back_to_cold(seed):
    assert warm(seed) == setup_hold.cold(CONDITIONS, "setup", "rise", 50 * PS, 50 * PS)


def test_warm_search_without_a_seed_fails():
    with pytest.raises(DeckError):
        warm(math.nan)


def kept_level_deck(edge, stray):
    """A deck without models whose output reaches its rail after the clock and then strays by the given share."""
    vdd = CONDITIONS.voltage
    t_clock = 1e-9
    probe = setup_hold.probe(CONDITIONS, edge, 50 * PS, 50 * PS, 0.5e-9, 0.5e-9)
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    dip = vdd * (1 - stray) if edge == "rise" else vdd * stray
    times = [0, 1.10e-9, 1.13e-9, 1.40e-9, 1.45e-9, 1.50e-9]
    levels = [start, start, end, end, dip, end]
    lines = ["* kept level", "vclock clk 0 pwl(0 0 0.958e-9 0 1.042e-9 1.8)",
             "vq q 0 pwl(" + " ".join(f"{time!r} {level!r}" for time, level in zip(times, levels)) + ")",
             "r1 q 0 1k", ".option noinit", ".control", "set tiskew_void = 0", "set tiskew_runs = 0"]
    watch = t_clock - CONDITIONS.ramp(probe.slew_clock) / 2

    def judge(limit):
        return judge_lines(CONDITIONS, 0, f"v({BENCH.output.lower()})", edge, 2e-9, limit, repr(t_clock), repr(watch))

    lines += trial_lines(2e-9, 5 * PS, [judge], ["1"])
    lines += ['echo "tiskew kept pass=$tiskew_pass_0 kept=$tiskew_kept_0"', 'echo "tiskew end"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("stray, passes", [(0.102, False), (0.098, True)])
def test_kept_level_band(tmp_path, edge, stray, passes):
    found = ngspice.run(kept_level_deck(edge, stray), tmp_path, ["kept"])
    assert found["kept"].fields["pass"] == ("1" if passes else "0")
    assert found["kept"].fields["kept"] == found["kept"].fields["pass"]


def test_bad_bracket_at_shortest_pulse_is_named():
    short = setup_hold.cold(CONDITIONS, "setup", "rise", 50 * PS, 50 * PS, partner=20 * PS)
    assert short.shortest
    found = setup_hold.read(short, measurement(bad_bracket=1, wide=1, narrow=1, reference_pass=1))
    assert found.status == "shortest complete pulse passes"
    assert not search().shortest
    found = setup_hold.read(search(), measurement(bad_bracket=1, wide=1, narrow=1, reference_pass=1))
    assert found.status == "bad bracket"


def test_knee_starts_at_the_shortest_complete_pulse_when_the_corner_is_incomplete():
    ramp = CONDITIONS.ramp(50 * PS)
    found = setup_hold.knee(CONDITIONS, "fall", 50 * PS, 50 * PS, 85 * PS, -26 * PS)
    assert found.shortest
    assert math.isclose(found.narrow, (ramp + setup_hold.COMPLETE_MARGIN - 59 * PS) / 2, rel_tol=1e-12)
    assert math.isclose(found.wide, setup_hold.far_skew(CONDITIONS, 50 * PS) - 85 * PS, rel_tol=1e-12)
    setup, hold = found.corner[0] + found.narrow, found.corner[1] + found.narrow
    assert math.isclose(setup + hold, ramp + setup_hold.COMPLETE_MARGIN, rel_tol=1e-12)


def test_knee_starts_at_a_complete_corner():
    found = setup_hold.knee(CONDITIONS, "rise", 50 * PS, 50 * PS, 40 * PS, 60 * PS)
    assert not found.shortest and found.narrow == 0.0
    # the wide end stops where the larger far end meets the far skew
    assert math.isclose(found.wide, setup_hold.far_skew(CONDITIONS, 50 * PS) - 60 * PS, rel_tol=1e-12)


def test_knee_without_a_diagonal_fails():
    far = setup_hold.far_skew(CONDITIONS, 50 * PS)
    with pytest.raises(deck_module.DeckError):
        setup_hold.knee(CONDITIONS, "rise", 50 * PS, 50 * PS, far, 60 * PS)


def test_knee_point_adds_the_offset_to_both_far_ends():
    search = setup_hold.knee(CONDITIONS, "fall", 50 * PS, 50 * PS, 85 * PS, -26 * PS)
    found = setup_hold.read(search, measurement(pass_whole=36, pass_part=0.01, fail_whole=35, fail_part=0.995,
                                             reference=1.8e-10))
    setup, hold = setup_hold.knee_point(found)
    assert math.isclose(setup, 121.01 * PS, rel_tol=1e-12) and math.isclose(hold, 10.01 * PS, rel_tol=1e-12)


def test_knee_keys_differ_by_corner():
    first = setup_hold.knee(CONDITIONS, "fall", 50 * PS, 50 * PS, 85 * PS, -26 * PS)
    second = setup_hold.knee(CONDITIONS, "fall", 50 * PS, 50 * PS, -26 * PS, 85 * PS)
    assert first.key != second.key


def test_knee_passing_at_its_narrow_end_is_named():
    incomplete = setup_hold.knee(CONDITIONS, "rise", 50 * PS, 50 * PS, 38 * PS, -43 * PS)
    found = setup_hold.read(incomplete, measurement(bad_bracket=1, wide=1, narrow=1, reference_pass=1))
    assert found.status == "shortest complete pulse passes" and math.isnan(found.value)
    complete = setup_hold.knee(CONDITIONS, "rise", 50 * PS, 50 * PS, 40 * PS, 60 * PS)
    found = setup_hold.read(complete, measurement(bad_bracket=1, wide=1, narrow=1, reference_pass=1))
    assert found.status == "corner passes"
    found = setup_hold.read(complete, measurement(bad_bracket=1, wide=0, narrow=0, reference_pass=1))
    assert found.status == "bad bracket"


def test_knee_control_sets_both_skews_from_one_offset():
    search = setup_hold.knee(CONDITIONS, "fall", 50 * PS, 50 * PS, 85 * PS, -26 * PS)
    lines = setup_hold.control(BENCH, CONDITIONS, search)
    assert "let setup_knee = ($trial_0_whole) + ($trial_0_part) + 85.0" in lines
    assert "let hold_knee = ($trial_0_whole) + ($trial_0_part) + -26.0" in lines
    assert "alterparam setup_whole = $setup_knee_whole" in lines
    assert "alterparam hold_part = $hold_knee_part" in lines


@pytest.mark.parametrize("move", [0.0999e-3, -0.0999e-3])
def test_branch_end_just_inside_a_tenth_of_a_picosecond_is_settled(move):
    assert setup_hold.branch_settled([(2.0, 0.0383), (1.0, 0.0383 + move)], deck_module.NS)


@pytest.mark.parametrize("move", [0.1001e-3, -0.1001e-3])
def test_branch_end_just_past_a_tenth_of_a_picosecond_is_not_settled(move):
    assert not setup_hold.branch_settled([(2.0, 0.0383), (1.0, 0.0383 + move)], deck_module.NS)


def test_branch_of_fewer_than_two_points_is_not_settled():
    assert not setup_hold.branch_settled([], deck_module.NS)
    assert not setup_hold.branch_settled([(2.0, 0.0383)], deck_module.NS)


@pytest.mark.parametrize("traced", [[(2.0, math.nan), (1.0, 0.0383)], [(2.0, 0.0383), (1.0, math.nan)]])
def test_branch_point_without_a_value_fails(traced):
    with pytest.raises(arcs.CharacteriseError):
        setup_hold.branch_settled(traced, deck_module.NS)


def fine(seed):
    return setup_hold.warm(CONDITIONS, "hold", "rise", 50 * PS, 50 * PS, seed, method="fine", half=4 * PS)


def test_fine_searches_from_other_centres_have_other_keys():
    keys = {fine(-43.1 * PS + move * PS).key for move in (0, 0.1, -0.1)}
    assert len(keys) == 3
    assert warm(38 * PS).key == warm(38.1 * PS).key


def test_fine_searches_run_at_their_own_transient_settings():
    deck = setup_hold.session_deck(BENCH, CONDITIONS, [fine(-43.1 * PS)], "models.lib", "tt", "cell.spice", 1e-15)
    assert f".option {deck_module.FINE_OPTIONS}" in deck and deck_module.OPTIONS not in deck
    deck = setup_hold.session_deck(BENCH, CONDITIONS, [warm(38 * PS)], "models.lib", "tt", "cell.spice", 1e-15)
    assert f".option {deck_module.OPTIONS}" in deck and deck_module.FINE_OPTIONS not in deck


@pytest.mark.parametrize("order", [0, 1])
def test_one_session_cannot_mix_fine_searches_with_others(order):
    searches = [fine(-43.1 * PS), warm(38 * PS)][::1 if order == 0 else -1]
    with pytest.raises(DeckError, match="cannot hold fine searches beside others"):
        setup_hold.session_deck(BENCH, CONDITIONS, searches, "models.lib", "tt", "cell.spice", 1e-15)


@pytest.mark.parametrize("order", [0, 1])
def test_searches_that_share_a_key_fail_before_any_deck_is_run(order, tmp_path):
    first, second = warm(38 * PS), warm(38.1 * PS)
    assert first.key == second.key
    searches = [first, second, search()][::1 if order == 0 else -1]
    with pytest.raises(arcs.CharacteriseError, match="more than one search has the key setup/rise/.*/warm"):
        setup_hold.run_searches(None, BENCH, searches, tmp_path, "shared", 1e-15)
    with pytest.raises(arcs.CharacteriseError, match="more than one search has the key"):
        setup_hold.run_searches(None, BENCH, searches, tmp_path, "shared", 1e-15, groups=[searches[:1], searches[1:]])
    assert not any(tmp_path.iterdir())


def test_other_errors_of_the_runner_are_not_read_as_shared_keys(tmp_path, monkeypatch):
    setup = benches.prepare("sky130_fd_sc_hd__dfxtp_1")
    monkeypatch.setenv("TISKEW_JOBS", "three")
    with pytest.raises(ValueError, match="TISKEW_JOBS is 'three'") as raised:
        setup_hold.run_searches(setup, benches.measured(setup), [search()], tmp_path, "garbled", 1e-15)
    assert not isinstance(raised.value, arcs.CharacteriseError)
