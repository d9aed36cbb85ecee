from dataclasses import replace

import pytest

from tiskew import benches, characterise, kit
from tiskew.arcs import setup_hold
from tiskew.search import FINE_STEP, ROUNDING
from tiskew.variation import devices

PS = 1e-12
CELL = "sky130_fd_sc_hd__dfxtp_1"
# hold of the rising-first D pulse at the study slews, where the pass test flipped at the constraint decks' settings
KIND, EDGE = "hold", "rise"
SCAN = range(-10, 11)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    setup = benches.prepare(CELL)
    bench = benches.measured(setup)
    listed = kit.devices(setup.paths.spice, CELL)
    build = tmp_path_factory.mktemp("build")
    netlist = devices.netlist(setup.paths.spice, CELL, listed, build.resolve() / "runs" / "devices")
    _, pct, load = setup_hold.constraint_setup(setup, bench)
    unit = setup.kit_conditions.time_unit
    seed = setup_hold.grid_seeds(setup, bench)(KIND, EDGE, *setup_hold.study_pair(unit)) * unit
    return setup, bench, listed, build, netlist, pct, load, seed


def run(bench, searches, label, size=1):
    setup, bench_, _, build, netlist, _, load, _ = bench
    groups = [searches[start:start + size] for start in range(0, len(searches), size)]
    found = setup_hold.run_searches(setup, bench_, searches, build, label, load, netlist=netlist, groups=groups)
    return [found[search.key] for search in searches]


@pytest.fixture(scope="module")
def centred(bench):
    setup, _, listed, _, _, pct, _, seed = bench
    slew_clock, slew_data = setup_hold.STUDY_SLEWS
    wanted = devices.searches(setup.conditions, KIND, EDGE, slew_clock, slew_data, pct, seed, listed)
    return run(bench, [wanted[("baseline", move)] for move in devices.CENTRES], "centres")


def test_the_baseline_from_every_bracket_centre_agrees_within_the_resolution(centred):
    assert [found.status for found in centred] == ["ok"] * len(devices.CENTRES)
    assert len({found.search.key for found in centred}) == len(devices.CENTRES)
    values = [found.value for found in centred]
    assert max(values) - min(values) <= FINE_STEP + ROUNDING * PS, [value / PS for value in values]


def test_a_scan_across_the_boundary_changes_sign_once(bench, centred):
    setup, _, _, _, _, pct, _, _ = bench
    slew_clock, slew_data = setup_hold.STUDY_SLEWS
    far = setup_hold.far_skew(setup.conditions, slew_data)
    boundary = centred[0].value
    probes = []
    for step in SCAN:
        probe = setup_hold.probe(setup.conditions, EDGE, slew_clock, slew_data, far, boundary + step * FINE_STEP,
                              pct=pct, method="fine")
        probes.append(replace(probe, parameters=centred[0].search.parameters))
    # two sessions, because a probe costs two transients and a session start costs about as much
    passes = [found.passed for found in run(bench, probes, "scan", size=11)]
    shown = "".join("P" if passed else "f" for passed in passes)
    assert sum(first != second for first, second in zip(passes, passes[1:])) == 1, shown

    # a longer hold passes, and the sign changes within one resolution of the searched value
    assert passes[0] is False and passes[-1] is True, shown
    assert abs(SCAN[passes.index(True)]) <= 1, shown
