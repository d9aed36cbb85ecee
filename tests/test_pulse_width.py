import pytest

from tiskew import characterise, pulse

PS = 1e-12
INSIDE = 0.5 * PS
FASTEST, SLOW = 0.01, 0.5      # clock slews in ns; at 0.5 ns the pulse is a triangle


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    setup = characterise.prepare("sky130_fd_sc_hd__dfxtp_1")
    bench = characterise.flip_flop_bench(setup)
    pulses = characterise.Pulses(setup, bench, tmp_path_factory.mktemp("build"))
    pulses.measure([FASTEST, SLOW], "pulse")
    conditions, unit = setup.conditions, pulses.unit

    # the reference of every direct run is a trapezoid of the widest width, run again here
    references = {}
    for kind in pulse.TABLES:
        for edge in ("rise", "fall"):
            for slew in (FASTEST, SLOW):
                widest = pulse.widest(conditions, slew * unit)
                references[(kind, edge, slew)] = pulse.probe(conditions, kind, edge, slew * unit, pulses.slew_data, widest,
                                                             pulses.pct)
    found = characterise.run_pulses(setup, bench, list(references.values()), pulses.build, "reference", pulses.load)
    delays = {key: found[search.key] for key, search in references.items()}

    probes = {}
    for kind in pulse.TABLES:
        for slew in (FASTEST, SLOW):
            written = pulses.width(kind, slew)
            assert written is not None, f"{kind} pulse at {slew} ns has no width"
            for edge in ("rise", "fall"):
                reference = delays[(kind, edge, slew)]
                assert reference.passed, f"the widest {kind} pulse fails to store {edge} at {slew} ns"
                for name, width in (("written", written), ("inside", written - INSIDE)):
                    probes[(kind, edge, slew, name)] = pulse.probe(conditions, kind, edge, slew * unit, pulses.slew_data,
                                                                   width, pulses.pct, reference.delay)
    found = characterise.run_pulses(setup, bench, list(probes.values()), pulses.build, "direct", pulses.load)
    return pulses, {key: found[search.key] for key, search in probes.items()}


CASES = [(kind, slew) for kind in pulse.TABLES for slew in (FASTEST, SLOW)]


@pytest.mark.parametrize("kind, slew", CASES)
def test_written_width_works_for_either_level(runs, kind, slew):
    _, outcomes = runs
    for edge in ("rise", "fall"):
        outcome = outcomes[(kind, edge, slew, "written")]
        assert outcome.status == "ok" and outcome.passed, f"{kind} pulse storing {edge} at {slew} ns"


@pytest.mark.parametrize("kind, slew", CASES)
def test_half_picosecond_narrower_fails(runs, kind, slew):
    pulses, outcomes = runs
    setting = max(("rise", "fall"), key=lambda edge: pulses.measured[pulses.key(kind, edge, slew)].value)
    outcome = outcomes[(kind, setting, slew, "inside")]
    assert outcome.status == "ok" and not outcome.passed


def test_slow_clock_pulse_is_a_triangle(runs):
    pulses, _ = runs
    for kind in pulse.TABLES:
        ramp = pulses.setup.conditions.ramp(SLOW * pulses.unit)
        assert pulses.width(kind, SLOW) < ramp
        assert all(pulses.measured[pulses.key(kind, edge, SLOW)].search.shape == "triangle" for edge in ("rise", "fall"))
