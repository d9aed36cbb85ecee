from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tiskew import benches, characterise, cli, kit
from tiskew.arcs import pulse_width, setup_hold
from tiskew.spice import jobs
from tiskew.verify import direct

PS = 1e-12
CELL = "sky130_fd_sc_hd__dfxtp_1"
ROOT = Path(__file__).parent.parent
LIBRARY = ROOT / "liberty" / "tiskew__tt_025C_1v80.lib"
PENDING = ROOT / "signoff" / "pending"
NARROWER = 0.5 * PS
CRITERION_POINTS = 0.2
# at a 50 ps step the low pulses of the slow slews moved by up to 13 points at the written width
STEP = 5 * PS


def written_widths():
    """{kind: (clock slews in ns, widths in ns)} of the committed library."""
    tables = kit.read_kit_tables(LIBRARY, CELL)
    found = {}
    for kind, table in pulse_width.TABLES.items():
        index_1, _, values = tables[("CLK", "CLK", "min_pulse_width", table)]
        found[kind] = (list(index_1), list(values[0]))
    return found


def key(kind, slew):
    return f"spec:pulse-width:dfxtp_1/CLK/{kind}/{slew:g}"


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """The misses of every written width, from a bench that shares no deck or judge with the search."""
    setup = benches.prepare(CELL)
    bench = benches.measured(setup)
    _, _, load = setup_hold.constraint_setup(setup, bench)
    pct = pulse_width.pulse_pct(setup, bench)
    unit = setup.kit_conditions.time_unit
    widths = written_widths()
    slews = widths["high"][0]
    assert widths["low"][0] == slews
    folder = tmp_path_factory.mktemp("pulses")

    def one(slew):
        reference = setup.conditions.ramp(slew * unit) + direct.REFERENCE_BEYOND
        cases = []
        for kind, (_, values) in widths.items():
            written = values[slews.index(slew)] * unit
            for edge in ("rise", "fall"):
                for name, width in (("reference", reference), ("written", written), ("narrower", written - NARROWER),
                                    ("wider", written + NARROWER)):
                    cases.append(direct.PulseCase(f"{kind}/{edge}/{name}", kind, edge, width))
        outcomes = direct.pulse_run(bench, setup.conditions, cases, slew * unit, setup.paths.models, setup.paths.section,
                                    setup.paths.spice, load, folder / f"c{slew:g}", max_step=STEP)
        found = {}
        for kind in widths:
            by_name = {tuple(outcome.name.split("/")[1:]): outcome for outcome in outcomes
                       if outcome.name.startswith(kind + "/")}
            misses = direct.pulse_misses(by_name, pct, CRITERION_POINTS)
            if misses:
                # how far the miss reaches, for the pending row
                wider = {edge: direct.pushout(by_name[(edge, "wider")], by_name[(edge, "reference")])
                         for edge in ("rise", "fall")}
                misses.append("0.5 ps wider: " + ", ".join(f"{edge} {value:.2f} %" for edge, value in wider.items()))
            found[key(kind, slew)] = misses
        return found

    misses = {}
    with ThreadPoolExecutor(max_workers=jobs.workers()) as pool:
        for found in pool.map(one, slews):
            misses |= found
    return misses


def test_every_slew_of_the_axis_is_run(second):
    slews = written_widths()["high"][0]
    assert len(second) == 2 * len(slews) and len(slews) >= 3


def test_written_widths_agree_with_a_second_simulation_or_stand_on_the_list(second):
    listed = {name for name in cli.listed(PENDING) if name.startswith("spec:pulse-width:")}
    missed = {name: reasons for name, reasons in second.items() if reasons}
    print("", *(f"{name}: {'; '.join(reasons)}" for name, reasons in sorted(missed.items())), sep="\n")
    assert set(missed) - listed == set(), f"misses not on signoff/pending: {missed}"
    assert listed - set(missed) == set(), f"listed widths that now agree must leave signoff/pending: {listed - set(missed)}"


def test_slow_clock_pulse_is_a_triangle():
    setup = benches.prepare(CELL)
    unit = setup.kit_conditions.time_unit
    for kind, (slews, values) in written_widths().items():
        assert values[slews.index(0.5)] * unit < setup.conditions.ramp(0.5 * unit), kind
