import math
import string
from dataclasses import dataclass
from pathlib import Path

import pytest

from tiskew import benches
from tiskew.arcs import setup_hold
from tiskew.search import (CONVERGED, FINAL_STEP, PROOF, SETTLED, halvings, lockstep, retried_lines, trial_lines,
                           trials_for)
from tiskew.spice import deck, jobs, ngspice
from tiskew.spice.deck import number, split_ps

PS = 1e-12
BENCH = Path(__file__).parent / "cases" / "search" / "toy.sp"
T_STOP = 2e-9
REFERENCE = 200 * PS
FAR = 2083.333333
PCT = 10.0
GAINS = {"none": 1e8, "once": 3e10, "twice": 1e12}
WARM = (26.3, 46.3)
COLD = (-1041.666667, FAR)


@dataclass(frozen=True)
class Curve:
    """Delay of a synthetic output against the searched skew s in ps; no capture at or below `captures`."""
    name: str
    captures: float
    delay: object          # python function of s, seconds
    lines: tuple           # control lines that leave the delay in the vector delay


def hyperbolic(k):
    return Curve(f"hyperbolic {k} ps", 30.0, lambda s: REFERENCE * (1 + k / (s - 30.0)),
                 (f"let delay = {number(REFERENCE)} * (1 + {k} / (s - 30))",))


FLAT = Curve("flat", 30.0, lambda s: REFERENCE, (f"let delay = {number(REFERENCE)}",))
# pushout steps from 3 % to 40 % at 40 ps
STEP = Curve("step", 35.0, lambda s: REFERENCE * (1.03 if s >= 40 else 1.4),
             ("if s >= 40", f"let delay = {number(REFERENCE * 1.03)}", "else", f"let delay = {number(REFERENCE * 1.4)}",
              "end"))
CURVES = [hyperbolic(1.0), hyperbolic(0.1), FLAT, STEP]


def root(curve):
    """The least skew that passes, against a limit taken from the six-digit reference that ngspice prints."""
    limit = float(f"{curve.delay(FAR):.5E}") * (1 + PCT / 100)
    low, high = curve.captures, FAR
    for _ in range(200):
        middle = (low + high) / 2
        if curve.delay(middle) <= limit:
            high = middle
        else:
            low = middle
    return high


def judge(curve):
    def lines(limit):
        return ["let s = ($skew_whole_0) + ($skew_part_0)", f"if s > {curve.captures}", *curve.lines,
                'set tiskew_delay_0 = "$&delay"', "set tiskew_kept_0 = 1", f"if delay <= {limit}",
                "set tiskew_pass_0 = 1", "end", "end"]
    return lines


def search_lines(key, curve, narrow, wide, trials, abort_at=None, gain="none", method="illinois", seed=math.nan):
    def skew(whole, part, abort=False):
        return [f"set skew_whole_0 = {whole}", f"set skew_part_0 = {part}",
                f"alterparam gain = {number(GAINS[gain] if abort else GAINS['none'])}"]

    def ends(values):
        value, = values
        return skew(*split_ps(value), abort=abort_at is not None and value == abort_at * PS)

    def assign(member, whole, part):
        return skew(whole, part)

    def trial(limits):
        return trial_lines(T_STOP, deck.MAX_STEP, [judge(curve)], limits)

    lines = [f"* {key}", f'echo "tiskew {key} begin=1"', "set tiskew_void = 0"]
    return lines + lockstep([key], [wide * PS], [narrow * PS], [PCT], trials, ends([FAR * PS]), ends, assign,
                                    trial, method=method, seeds=[seed * PS])


def run(entries, folder):
    """Parsed results of one session of synthetic searches, each entry (key, lines)."""
    text = string.Template(BENCH.read_text()).substitute(
        measurements="\n".join(line for _, lines in entries for line in lines))
    return ngspice.run(text, folder, [key for key, _ in entries])


def read(measurement, narrow, wide, trials):
    search = setup_hold.Search("setup", "rise", 50 * PS, 50 * PS, FAR * PS, narrow * PS, wide * PS, trials, PCT)
    return setup_hold.read(search, measurement)


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    entries, cases = [], {}
    for number_, curve in enumerate(CURVES):
        for label, (narrow, wide) in (("warm", WARM), ("cold", COLD)):
            key = f"curve{number_}/{label}"
            trials = trials_for((wide - narrow) * PS)
            entries.append((key, search_lines(key, curve, narrow, wide, trials)))
            cases[(curve.name, label)] = (key, narrow, wide, trials)
    found = run(entries, tmp_path_factory.mktemp("curves"))
    return {case: read(found[key], narrow, wide, trials) for case, (key, narrow, wide, trials) in cases.items()}


@pytest.mark.parametrize("curve", CURVES, ids=[curve.name for curve in CURVES])
@pytest.mark.parametrize("bracket", ["warm", "cold"])
def test_search_converges_on_the_pass_end(searched, curve, bracket):
    result = searched[(curve.name, bracket)]
    assert result.status == "ok" and result.converged
    value = result.value / PS
    assert root(curve) - 1e-6 <= value <= root(curve) + 2 * PROOF / PS
    assert result.width <= SETTLED + 1e-6 * PS


@pytest.mark.parametrize("curve", CURVES, ids=[curve.name for curve in CURVES])
@pytest.mark.parametrize("bracket", ["warm", "cold"])
def test_search_stays_within_its_count(searched, curve, bracket):
    narrow, wide = WARM if bracket == "warm" else COLD
    result = searched[(curve.name, bracket)]
    # reference, both ends and the trials inside
    assert 3 < result.transients <= 3 + trials_for((wide - narrow) * PS)


def test_interpolation_beats_halving_on_a_hyperbolic_pushout(searched):
    halved = halvings((WARM[1] - WARM[0]) * PS, SETTLED)
    assert searched[("hyperbolic 1.0 ps", "warm")].transients < 3 + halved


def test_bad_bracket_gives_no_value(tmp_path):
    narrow, wide = 50.0, 60.0
    found = run([("bad", search_lines("bad", hyperbolic(1.0), narrow, wide, 9))], tmp_path)
    result = read(found["bad"], narrow, wide, 9)
    assert result.status == "bad bracket" and math.isnan(result.value)


def test_one_trial_short_of_the_count_is_not_converged(tmp_path):
    narrow, wide = WARM
    counts = range(1, trials_for((wide - narrow) * PS) + 1)
    entries = [(f"step/{count}", search_lines(f"step/{count}", STEP, narrow, wide, count)) for count in counts]
    found = run(entries, tmp_path)
    results = {count: read(found[f"step/{count}"], narrow, wide, count) for count in counts}
    least = min(count for count, result in results.items() if result.status == "ok")
    assert least > 1
    short = results[least - 1]
    assert short.status == "not converged" and not short.converged
    assert short.width > CONVERGED


def test_bisection_of_the_first_build_keeps_its_count(tmp_path):
    narrow, wide = WARM
    steps = trials_for((wide - narrow) * PS, "bisection")
    found = run([("old", search_lines("old", hyperbolic(1.0), narrow, wide, steps, method="bisection"))], tmp_path)
    result = read(found["old"], narrow, wide, steps)
    assert result.status == "ok" and result.transients == 3 + steps
    assert result.width <= FINAL_STEP


def test_aborted_trial_runs_again_with_a_quarter_step(tmp_path):
    narrow, wide = WARM
    trials = trials_for((wide - narrow) * PS)
    curve = hyperbolic(1.0)
    found = run([("plain", search_lines("plain", curve, narrow, wide, trials)),
                 ("once", search_lines("once", curve, narrow, wide, trials, abort_at=wide, gain="once"))], tmp_path)
    plain, once = (read(found[key], narrow, wide, trials) for key in ("plain", "once"))
    assert once.status == "ok" and once.aborts == 1
    assert once.value == plain.value and once.transients == plain.transients + 1
    assert any("Timestep too small" in note for note in once.notes)


def test_second_abort_voids_only_its_search(tmp_path):
    narrow, wide = WARM
    trials = trials_for((wide - narrow) * PS)
    curve = hyperbolic(1.0)
    found = run([("twice", search_lines("twice", curve, narrow, wide, trials, abort_at=wide, gain="twice")),
                 ("after", search_lines("after", curve, narrow, wide, trials))], tmp_path)
    twice, after = (read(found[key], narrow, wide, trials) for key in ("twice", "after"))
    assert twice.status == "aborted twice" and math.isnan(twice.value) and twice.aborts == 2
    assert after.status == "ok" and abs(after.value / PS - root(curve)) <= 2 * PROOF / PS


def test_transient_count_matches_the_session_log(tmp_path):
    narrow, wide = WARM
    trials = trials_for((wide - narrow) * PS)
    entries = [(key, search_lines(key, curve, narrow, wide, trials, abort_at=wide if key == "once" else None,
                                  gain="once"))
               for key, curve in (("step", STEP), ("once", hyperbolic(0.1)))]
    found = run(entries, tmp_path)
    # every transient, aborted or not, ends with the row count that ngspice prints
    runs, key = {}, None
    for line in (tmp_path / "session.log").read_text().splitlines():
        if line.startswith("tiskew ") and line.endswith("begin=1"):
            key = line.split()[1]
        elif line.startswith("No. of Data Rows"):
            runs[key] = runs.get(key, 0) + 1
    for key, _ in entries:
        assert read(found[key], narrow, wide, trials).transients == runs[key]
    assert found["once"].aborts == 1


def test_kept_level_search_halves_throughout(tmp_path):
    narrow, wide = WARM
    trials = trials_for((wide - narrow) * PS, "halving")
    curve = hyperbolic(1.0)
    found = run([("kept", search_lines("kept", curve, narrow, wide, trials, method="halving"))], tmp_path)
    result = read(found["kept"], narrow, wide, trials)
    assert result.status == "ok" and result.width <= SETTLED
    assert result.transients == 3 + halvings((wide - narrow) * PS, SETTLED)
    assert root(curve) - 1e-6 <= result.value / PS <= root(curve) + SETTLED / PS


@pytest.mark.parametrize("curve", CURVES, ids=[curve.name for curve in CURVES])
def test_seed_at_the_root_is_proved_by_two_trials(tmp_path, curve):
    seed = root(curve) + 0.001
    narrow, wide = seed - 10, seed + 10
    trials = trials_for((wide - narrow) * PS)
    found = run([("seeded", search_lines("seeded", curve, narrow, wide, trials, seed=seed))], tmp_path)
    result = read(found["seeded"], narrow, wide, trials)
    assert result.status == "ok" and result.transients == 5
    assert abs(result.value / PS - (seed + PROOF / PS)) < 1e-6


@pytest.mark.parametrize("curve", CURVES, ids=[curve.name for curve in CURVES])
@pytest.mark.parametrize("miss", [-3.0, 3.0])
def test_seed_off_the_root_still_converges(tmp_path, curve, miss):
    seed = root(curve) + miss
    narrow, wide = seed - 10, seed + 10
    trials = trials_for((wide - narrow) * PS)
    found = run([("seeded", search_lines("seeded", curve, narrow, wide, trials, seed=seed))], tmp_path)
    result = read(found["seeded"], narrow, wide, trials)
    assert result.status == "ok" and result.transients <= 3 + trials
    assert root(curve) - 1e-6 <= result.value / PS <= root(curve) + SETTLED / PS


@pytest.mark.parametrize("gain, aborts, ran", [("none", 0, True), ("once", 1, True), ("twice", 2, False)])
def test_lone_transient_runs_again_once(tmp_path, gain, aborts, ran):
    lines = ['echo "tiskew lone begin=1"', f"alterparam gain = {number(GAINS[gain])}",
             *retried_lines(T_STOP, deck.MAX_STEP),
             "if $tiskew_ran < 1", 'echo "tiskew lone void=1"', "else", 'echo "tiskew lone ran=1"', "end"]
    found = run([("lone", lines)], tmp_path)["lone"]
    assert found.aborts == aborts and found.void == (not ran)


def test_delay_and_arrival_controls_include_the_retry():
    from tiskew import characterise
    from tiskew.arcs import delay, setup_hold
    from tiskew.spice import deck
    from tiskew.verify import paths

    setup = benches.prepare("sky130_fd_sc_hd__dfxtp_1")
    bench = benches.measured(setup)
    point = delay.Point(50 * PS, 1e-15)
    retry = retried_lines(delay.times(setup.conditions, point.slew)["t_stop"], deck.MAX_STEP)
    text = "\n".join(delay.control(bench, setup.conditions, point, deck.MAX_STEP))
    assert "\n".join(retry) in text
    assert 'echo "tiskew aborted retry=1"' in "\n".join(paths.arrival_control(
        paths.read_design(paths.CASES, "one", bench, 1e-12), bench, setup.conditions, "rise", 50 * PS,
        deck.MAX_STEP))


def test_cached_session_reads_exactly_as_the_fresh_one(tmp_path):
    narrow, wide = WARM
    trials = trials_for((wide - narrow) * PS)
    curve = hyperbolic(1.0)
    entries = [(key, search_lines(key, curve, narrow, wide, trials, abort_at=wide, gain=key)) for key in ("twice", "once")]
    text = string.Template(BENCH.read_text()).substitute(
        measurements="\n".join(line for _, lines in entries for line in lines))
    job = jobs.Job("cached", text, [key for key, _ in entries])
    fresh, = jobs.run([job], tmp_path)
    cached, = jobs.run([job], tmp_path)
    for key, _ in entries:
        assert read(cached[key], narrow, wide, trials) == read(fresh[key], narrow, wide, trials)
    assert read(cached["twice"], narrow, wide, trials).status == "aborted twice"
    assert read(cached["once"], narrow, wide, trials).aborts == 1
