import math

import pytest

from tiskew import characterise, contour, direct

PS = 1e-12
INSIDE = 0.5 * PS
CRITERION_POINTS = 0.2
BRANCH_OFFSET = 64 * PS


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    setup = characterise.prepare("sky130_fd_sc_hd__dfxtp_1")
    bench = characterise.flip_flop_bench(setup)
    slew_clock, slew_data = characterise.STUDY_SLEWS
    operating = characterise.Operating(setup, bench, tmp_path_factory.mktemp("build"))
    pair = characterise.study_pair(operating.unit)
    operating.measure([pair], "study")
    found = {(kind, edge): operating.measured[operating.key(kind, edge, *pair)]
             for kind in ("setup", "hold") for edge in ("rise", "fall")}
    far = contour.far_skew(setup.conditions, slew_data)
    # one point of the bent part of a contour branch, with its partner skew well inside the far skew
    partner = found[("hold", "fall")].value + BRANCH_OFFSET
    branch = contour.cold(setup.conditions, "setup", "fall", slew_clock, slew_data, partner=partner, pct=operating.pct)
    found[("branch", "fall")] = characterise.run_searches(setup, bench, [branch], operating.build, "branch", operating.load)[branch.key]
    cases = []
    for edge in ("rise", "fall"):
        cases.append(direct.Case(f"reference/{edge}", edge, far, far))
    for (kind, edge), result in found.items():
        assert result.status == "ok", f"{kind} {edge}: {result.status}"
        for name, value in (("value", result.value), ("inside", result.value - INSIDE)):
            skews = {"setup": (value, far), "hold": (far, value), "branch": (value, partner)}[kind]
            cases.append(direct.Case(f"{kind}/{edge}/{name}", edge, *skews))
    outcomes = direct.run(bench, setup.conditions, cases, slew_clock, slew_data, setup.paths.models, setup.paths.section,
                          setup.paths.spice, operating.load, tmp_path_factory.mktemp("direct"))
    return found, {outcome.name: outcome for outcome in outcomes}, operating.pct


def pushout(outcomes, edge, name):
    return 100 * (outcomes[name].delay / outcomes[f"reference/{edge}"].delay - 1)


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
    outcome = outcomes[name]
    fails = not outcome.kept or math.isnan(outcome.delay) or pushout(outcomes, edge, name) > pct
    assert fails
