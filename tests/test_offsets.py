import dataclasses
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from tiskew import benches, characterise, kit
from tiskew.arcs import setup_hold
from tiskew.variation import models, surface

PS = 1e-12
XL_BOUND = 0.2 * PS
SHIFT = 1 * PS          # +10 nm must move the setup by more than this, or the check would pass on no offset at all
CELL = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    setup = benches.prepare(CELL)
    bench = benches.measured(setup)
    library, geometries, intervals = characterise.model_range(setup, build)
    pct = setup_hold.constraint_setup(setup, bench)[1]
    load = setup_hold.constraint_setup(setup, bench)[2]
    slew_clock, slew_data = setup_hold.STUDY_SLEWS
    plain = [setup_hold.cold(setup.conditions, kind, "rise", slew_clock, slew_data, pct=pct) for kind in ("setup", "hold")]
    points = {"zero": (0, 0), "nmos": (10, 0), "pmos": (0, 10)}
    offset = [dataclasses.replace(search, parameters=surface.offsets(point)) for search in plain for point in points.values()]
    calls = {"nominal": (setup, plain, None), "through": (setup, offset, library)}
    for polarity in ("nmos", "pmos"):
        netlist = build / f"{polarity}.spice"
        netlist.write_text(longer(setup.paths.spice, CELL, polarity))
        longer_setup = dataclasses.replace(setup, paths=dataclasses.replace(setup.paths, spice=netlist))
        calls[polarity] = (longer_setup, plain[:1], None)

    # the four sessions run side by side
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = {name: pool.submit(setup_hold.run_searches, call[0], bench, call[1], build, name, load, models=call[2])
                   for name, call in calls.items()}
        found = {name: future.result() for name, future in futures.items()}
    return dict(plain=plain, offset=offset, nominal=found["nominal"], through=found["through"],
                drawn={polarity: found[polarity] for polarity in ("nmos", "pmos")}, points=points,
                intervals=intervals, geometries=geometries)


def longer(spice, cell, polarity):
    """The cell's subcircuit alone, with every transistor of one polarity drawn 10 nm longer."""
    text = spice.read_text()
    start = re.search(rf"^\.subckt {cell} .*$", text, re.M | re.I).start()
    end = text.index(".ends", start) + len(".ends")
    lines = []
    for line in text[start:end].splitlines():
        words = line.split()
        if len(words) > 5 and models.POLARITY.get(words[5]) == polarity:
            assert "l=150000u" in line
            line = line.replace("l=150000u", "l=160000u")
        lines.append(line)
    return "\n".join(lines) + "\n"


def by_point(runs, kind, name):
    search = next(search for search in runs["offset"] if search.kind == kind
                  and search.parameters == surface.offsets(runs["points"][name]))
    return runs["through"][search.key]


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_zero_offset_through_the_copies_is_the_nominal_result(runs, kind):
    plain = runs["nominal"][next(search.key for search in runs["plain"] if search.kind == kind)]
    zero = by_point(runs, kind, "zero")
    assert plain.status == zero.status == "ok"
    assert (zero.value, zero.failing, zero.reference, zero.transients) == \
        (plain.value, plain.failing, plain.reference, plain.transients)


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_xl_matches_a_longer_drawn_channel(runs, polarity):
    nominal = by_point(runs, "setup", "zero")
    offset = by_point(runs, "setup", polarity)
    drawn = runs["drawn"][polarity][runs["plain"][0].key]
    assert offset.status == drawn.status == "ok"
    print(f"{polarity}: nominal {nominal.value / PS:.3f} ps, XL +10 nm {offset.value / PS:.3f} ps, "
          f"drawn 0.16 µm {drawn.value / PS:.3f} ps")
    assert abs(offset.value - drawn.value) <= XL_BOUND
    assert abs(offset.value - nominal.value) > SHIFT


def test_ngspice_stops_outside_the_valid_interval(runs):
    intervals = runs["intervals"]
    stops = [(polarity, offset) for polarity, interval in intervals.items()
             for offset, reason in interval.outside.items() if reason.startswith("ngspice stops")]
    assert ("pmos", -30) in stops
    for polarity, offset in stops:
        assert offset not in intervals[polarity]
    assert (intervals["nmos"].low, intervals["nmos"].high) == (-30, 30)
    assert intervals["pmos"].high == 30 and intervals["pmos"].low > -30


def test_every_geometry_of_the_cell_is_checked(runs):
    devices = kit.devices(benches.prepare(CELL).paths.spice, CELL)
    assert len(devices) == 24
    assert {(device.model, device.width) for device in devices} == \
        {(geometry.model, geometry.width) for geometry in runs["geometries"]}
