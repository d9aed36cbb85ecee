import math
from pathlib import Path

import pytest

from tiskew import benches, characterise, cli
from tiskew.arcs import setup_hold
from tiskew.spice import deck
from tiskew.verify import direct

PS = 1e-12
INSIDE = 0.5 * PS
CRITERION_POINTS = 0.2
BRANCH_OFFSET = 64 * PS
NOISE = 0.1 * PS
NOISE_KEY = "spec:arc:dfxtp_1/bisection-noise"
PENDING = Path(__file__).parent.parent / "signoff" / "pending"


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    setup = benches.prepare("sky130_fd_sc_hd__dfxtp_1")
    bench = benches.measured(setup)
    slew_clock, slew_data = setup_hold.STUDY_SLEWS
    operating = setup_hold.Operating(setup, bench, tmp_path_factory.mktemp("build"))
    pair = setup_hold.study_pair(operating.unit)
    operating.measure([pair], "study")
    found = {(kind, edge): operating.measured[operating.key(kind, edge, *pair)]
             for kind in ("setup", "hold") for edge in ("rise", "fall")}
    far = setup_hold.far_skew(setup.conditions, slew_data)
    # one point of the bent part of a contour branch, with its partner skew well inside the far skew
    partner = found[("hold", "fall")].value + BRANCH_OFFSET
    branch = setup_hold.cold(setup.conditions, "setup", "fall", slew_clock, slew_data, partner=partner, pct=operating.pct)
    knees = [setup_hold.knee(setup.conditions, edge, slew_clock, slew_data, found[("setup", edge)].value,
                          found[("hold", edge)].value, pct=operating.pct) for edge in ("rise", "fall")]
    searched = setup_hold.run_searches(setup, bench, [branch, *knees], operating.build, "branch", operating.load)
    found[("branch", "fall")] = searched[branch.key]
    cases = []
    for edge in ("rise", "fall"):
        cases.append(direct.Case(f"reference/{edge}", edge, far, far))
    for knee in knees:
        result = found[("knee", knee.edge)] = searched[knee.key]
        if result.status == "ok":
            knee_setup, knee_hold = setup_hold.knee_point(result)
            cases += [direct.Case(f"knee/{knee.edge}/value", knee.edge, knee_setup, knee_hold),
                      direct.Case(f"knee/{knee.edge}/setup inside", knee.edge, knee_setup - INSIDE, knee_hold),
                      direct.Case(f"knee/{knee.edge}/hold inside", knee.edge, knee_setup, knee_hold - INSIDE)]
        elif result.status == "shortest complete pulse passes":
            cases.append(direct.Case(f"knee/{knee.edge}/shortest", knee.edge, knee.corner[0] + knee.narrow,
                                     knee.corner[1] + knee.narrow))
    for (kind, edge), result in found.items():
        if kind == "knee":
            continue
        assert result.status == "ok", f"{kind} {edge}: {result.status}"
        for name, value in (("value", result.value), ("inside", result.value - INSIDE)):
            skews = {"setup": (value, far), "hold": (far, value), "branch": (value, partner)}[kind]
            cases.append(direct.Case(f"{kind}/{edge}/{name}", edge, *skews))
    outcomes = direct.run(bench, setup.conditions, cases, slew_clock, slew_data, setup.paths.models, setup.paths.section,
                          setup.paths.spice, operating.load, tmp_path_factory.mktemp("direct"))
    return found, {outcome.name: outcome for outcome in outcomes}, operating.pct


def pushout(outcomes, edge, name):
    return 100 * (outcomes[name].delay / outcomes[f"reference/{edge}"].delay - 1)


def fails(outcomes, edge, name, pct):
    outcome = outcomes[name]
    return not outcome.kept or math.isnan(outcome.delay) or pushout(outcomes, edge, name) > pct


KINDS = [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"), ("branch", "fall")]


@pytest.mark.parametrize("kind, edge", KINDS)
def test_written_value_sits_on_the_criterion(study, kind, edge):
    _, outcomes, pct = study
    outcome = outcomes[f"{kind}/{edge}/value"]
    assert outcome.kept
    assert abs(pushout(outcomes, edge, f"{kind}/{edge}/value") - pct) <= CRITERION_POINTS


@pytest.mark.parametrize("kind, edge", KINDS)
def test_half_picosecond_inside_fails(study, kind, edge):
    _, outcomes, pct = study
    name = f"{kind}/{edge}/inside"
    assert fails(outcomes, edge, name, pct)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_knee_passes_and_half_picosecond_inside_fails(study, edge):
    found, outcomes, pct = study
    result = found[("knee", edge)]
    if result.status == "shortest complete pulse passes":
        # the report then says the knee lies where the pulse is incomplete, which holds only if this point passes
        assert not fails(outcomes, edge, f"knee/{edge}/shortest", pct)
        return
    assert result.status == "ok", result.status
    assert not fails(outcomes, edge, f"knee/{edge}/value", pct)
    assert fails(outcomes, edge, f"knee/{edge}/setup inside", pct)
    assert fails(outcomes, edge, f"knee/{edge}/hold inside", pct)


@pytest.fixture(scope="module")
def halved(study, tmp_path_factory):
    """The four far ends again with half the maximum time step, from brackets about the first values."""
    found, _, _ = study
    setup = benches.prepare("sky130_fd_sc_hd__dfxtp_1")
    bench = benches.measured(setup)
    operating = setup_hold.Operating(setup, bench, tmp_path_factory.mktemp("halved"), max_step=deck.MAX_STEP / 2)
    pair = setup_hold.study_pair(operating.unit)
    operating.measure([pair], "halved", lambda kind, edge, *_: found[(kind, edge)].value / operating.unit)
    return {(kind, edge): operating.measured[operating.key(kind, edge, *pair)]
            for kind in ("setup", "hold") for edge in ("rise", "fall")}


def test_halved_time_step_moves_no_far_end_by_more_than_a_tenth_of_a_picosecond(study, halved):
    found, _, _ = study
    moves = {}
    for key, result in halved.items():
        assert result.status == "ok", f"{key}: {result.status}"
        moves[key] = abs(result.value - found[key].value)
    missed = {key: move / PS for key, move in moves.items() if move > NOISE}
    if NOISE_KEY in cli.listed(PENDING):
        assert missed, f"every far end moves by at most 0.1 ps, so {NOISE_KEY} must leave signoff/pending: {moves}"
    else:
        assert not missed, f"far ends that move by more than 0.1 ps with half the time step (ps): {missed}"
