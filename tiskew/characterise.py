import math
from dataclasses import dataclass, replace
from pathlib import Path

from . import benches, kit, report, tables
from .arcs import CharacteriseError, delay, pulse_width, setup_hold
from .search import two_rounds
from .spice import jobs
from .spice.deck import PS
from .variation import devices, models, montecarlo, surface

# the cells that make run characterises and CI rebuilds
SAMPLE = ("sky130_fd_sc_hd__dfxtp_1",)


@dataclass
class Characterised:
    setup: benches.Setup
    record: dict            # the Liberty record of the cell, measured tables only
    results: dict           # the cell report
    left_out: dict          # pending key: reason, of every table left out of the record


@dataclass
class Planned:
    setup: benches.Setup
    bench: benches.Bench
    axes: tuple             # the committed constraint grid, clock and data slews
    axis: list              # the committed pulse-width slews


def plan(name):
    """A cell's bench and committed grids, read before any session, so that a cell whose arcs are not measured yet
    or a garbled grid fails at once."""
    setup = benches.prepare(name)
    bench = benches.measured(setup)
    axes = setup_hold.grid_axes(setup, bench)
    axis = pulse_width.pulse_axis(setup, bench)
    setup_hold.grid_seeds(setup, bench)
    return Planned(setup, bench, axes, axis)


def characterise(planned, build):
    """Every arc of one cell, measured on its committed grids."""
    setup, bench = planned.setup, planned.bench
    delays, delay_failures, capacitance, delay_arc = delay.delay_tables(setup, bench, build)
    constraint_arcs, operating = setup_hold.constraint_tables(setup, bench, build, planned.axes)
    pulse_arcs, pulses = pulse_width.pulse_tables(setup, bench, build, planned.axis)
    contours = setup_hold.contours(setup, bench, build, operating)
    results = report.results(setup, bench, delay_failures, capacitance, constraint_arcs, contours, pulse_arcs)
    record = cell_record(setup, bench, operating.pct, delays, delay_failures, capacitance, delay_arc, constraint_arcs,
                         pulse_arcs, pulses.pct)
    return Characterised(setup, record, results, left_out(setup, bench, delay_failures, constraint_arcs, pulse_arcs))


def model_range(setup, build):
    """(length-offset model library, device geometries, valid offset interval of each polarity) at the corner in use."""
    library = models.offset_library(setup.paths.models, setup.paths.section, Path(build) / "runs" / "models")
    geometries = models.geometries(kit.devices(setup.paths.spice, setup.cell.name))
    text, keys = models.range_deck(setup.cell.name, geometries, setup.conditions, library, setup.paths.section)
    session = jobs.Session(f"{setup.cell.name}-range-{setup.paths.section}", [jobs.Entry(key) for key in keys])
    found = jobs.sessions([session], lambda _: text, lambda _, measurement: measurement, build, valued=None)
    return library, geometries, models.read_range(geometries, found)


def surfaces(setup, bench, build, operating, arcs):
    """(library, geometries, intervals, surface of each arc), each point searched warm about the arc's nominal far end."""
    library, geometries, intervals = model_range(setup, build)
    pair = setup_hold.study_pair(operating.unit)
    committed = setup_hold.grid_seeds(setup, bench)
    slew_clock, slew_data = operating.key("setup", "rise", *pair)[2:]
    plans, wanted = {}, {}
    for kind, edge in arcs:
        seed = committed(kind, edge, *pair) if committed else None
        if seed is None:
            operating.measure([pair], f"{setup.cell.name}-{bench.pin}-study")
            nominal = operating.measured[operating.key(kind, edge, *pair)]
            seed = nominal.value if nominal.status == "ok" else math.nan
        else:
            seed *= operating.unit
        plans[(kind, edge)] = surface.plan(setup.cell.name, bench.pin, kind, edge, slew_clock, slew_data, intervals)
        for point, search in surface.searches(plans[(kind, edge)], setup.conditions, operating.pct, seed).items():
            wanted[(kind, edge, point)] = search

    def run(searches, label):
        return setup_hold.run_searches(setup, bench, searches, build, label, operating.load, models=library)

    def again(search, result):
        return setup_hold.cold_again(setup.conditions, search, result)

    found = two_rounds(wanted, run, again, f"{setup.cell.name}-{bench.pin}-surface", "cold")
    for (kind, edge, point), result in found.items():
        plans[(kind, edge)].measured[point] = result
    return library, geometries, intervals, {arc: surface.evaluate(plan) for arc, plan in plans.items()}


# draws are rounded before they reach a deck, so that the deck text and the prediction use one value
DRAW_DIGITS = 3


# a Monte Carlo bracket either side of the fitted value, twice the bound on the fit
DRAW_HALF = 4 * PS


def monte_carlo(setup, bench, build, operating, found, library):
    """(draws, outside, {index: (point, result)}) of one arc, each valid draw searched warm about its fitted value."""
    if found.fit is None or (0, 0) not in found.measured:
        raise CharacteriseError(f"{found.key} has no fitted surface to draw against")
    nominal = found.measured[(0, 0)].value
    box = {polarity: (found.intervals[polarity].low, found.intervals[polarity].high) for polarity in models.POLARITIES}
    points = montecarlo.draws()
    groups, outside = montecarlo.chunks(points, box)
    wanted, chunked = {}, []
    for chunk in groups:
        group = []
        for index, point in chunk:
            point = tuple(round(float(offset), DRAW_DIGITS) for offset in point)
            seed = nominal + found.fit.predict(*point) * PS
            search = setup_hold.warm(setup.conditions, found.kind, found.edge, found.slew_clock, found.slew_data, seed,
                                  pct=operating.pct, half=DRAW_HALF)
            search = replace(search, parameters=surface.offsets(point))
            wanted[index] = (point, search)
            group.append(search)
        chunked.append(group)
    label = f"{setup.cell.name}-{bench.pin}-montecarlo"
    results = setup_hold.run_searches(setup, bench, [search for group in chunked for search in group], build, label,
                                      operating.load, models=library, groups=chunked)
    retries = {}
    for index, (point, search) in wanted.items():
        again = setup_hold.cold_again(setup.conditions, search, results[search.key])
        if again is not None:
            retries[index] = again
    if retries:
        second = setup_hold.run_searches(setup, bench, list(retries.values()), build, f"{label}-cold",
                                         operating.load, models=library)
        results |= {wanted[index][1].key: second[search.key] for index, search in retries.items()}
    measured = {index: (point, results[search.key]) for index, (point, search) in wanted.items()}
    return points, outside, measured


def device_shifts(setup, bench, build, operating, surfaces_found):
    """(devices, {arc: {key: result}}) of each arc's device searches, halving to 0.001 ps about its nominal far end."""
    listed = kit.devices(setup.paths.spice, setup.cell.name)
    netlist = devices.netlist(setup.paths.spice, setup.cell.name, listed, Path(build).resolve() / "runs" / "devices")
    wanted = {}
    for arc, found in surfaces_found.items():
        nominal = found.measured.get((0, 0))
        if nominal is None or nominal.status != "ok" or not math.isfinite(nominal.value):
            raise CharacteriseError(f"{found.key} has no nominal value to centre the device searches on")
        for index, search in devices.searches(setup.conditions, found.kind, found.edge, found.slew_clock,
                                              found.slew_data, operating.pct, nominal.value, listed).items():
            wanted[(arc, index)] = search

    def run(searches, label):
        return setup_hold.run_searches(setup, bench, searches, build, label, operating.load, netlist=netlist)

    def again(search, result):
        return setup_hold.cold_again(setup.conditions, search, result)

    found = two_rounds(wanted, run, again, f"{setup.cell.name}-{bench.pin}-devices", "cold")
    measured = {arc: {} for arc in surfaces_found}
    for (arc, index), result in found.items():
        measured[arc][index] = result
    return listed, measured


def _finite_table(table):
    return all(math.isfinite(value) for row in table["values"] for value in row)


def left_out(setup, bench, delay_failures, constraint_arcs, pulse_arcs=None):
    """{pending key: reason} of every table that the written library leaves out."""
    found = {}
    for pin, result in [(bench.pin, result) for result in constraint_arcs.values()] + \
            [(bench.related, result) for result in (pulse_arcs or {}).values()]:
        key = f"spec:left-out:{setup.cell.name}/{pin}/{result.timing_type}/{result.table}"
        if result.failures:
            found[key] = f"{len(result.failures)} searches gave no value"
        elif result.misses:
            worst = max(result.misses, key=lambda miss: abs(miss[3] - miss[2]))
            at = f"({worst[0]:g}, {worst[1]:g}) ns" if worst[1] is not None else f"{worst[0]:g} ns"
            found[key] = (f"interpolation misses at {len(result.misses)} off-grid points, worst by "
                          f"{abs(worst[3] - worst[2]) * 1000:.2f} ps at {at}")
    if delay_failures:
        found[f"spec:left-out:{setup.cell.name}/delay-tables"] = f"{len(delay_failures)} delay entries without a value"
    return found


def output_limits(delays):
    """max_transition at the last slew index, and max_capacitance where the output transition reaches it or the last load."""
    transitions = [delays[name] for name in ("rise_transition", "fall_transition")]
    index_1, index_2 = transitions[0]["index_1"], transitions[0]["index_2"]
    if any(table["index_1"] != index_1 or table["index_2"] != index_2 for table in transitions):
        raise ValueError("the transition tables of one output do not share their index")
    limit = index_1[-1]
    return {"max_transition": limit,
            "max_capacitance": tables.max_capacitance(index_1, index_2, [table["values"] for table in transitions], limit)}


def cell_record(setup, bench, pct, delays, delay_failures, capacitance, delay_arc, constraint_arcs, pulse_arcs=None,
                pulse_pct=None):
    """The Liberty record of one flip-flop, holding measured tables only."""
    cell = setup.cell
    width, height = setup.size
    delays_written = not delay_failures and all(_finite_table(table) for table in delays.values())
    pins = []
    for pin in cell.pins:
        record = {"name": pin.name, "direction": pin.direction}
        if pin.related_power_pin:
            record["related_power_pin"] = pin.related_power_pin
        if pin.related_ground_pin:
            record["related_ground_pin"] = pin.related_ground_pin
        if pin.direction == "input":
            prefix = "clock" if pin.clock else "data"
            rise, fall = capacitance[f"{prefix}_rise"], capacitance[f"{prefix}_fall"]
            unit = setup.kit_conditions.capacitive_load_unit
            record |= {"clock": pin.clock, "capacitance": (rise + fall) / 2 / unit,
                       "rise_capacitance": rise / unit, "fall_capacitance": fall / unit,
                       "max_transition": setup.kit_conditions.default_max_transition}
        if pin.function:
            record["function"] = pin.function
        if pin.name == delay_arc.pin and delays_written and {"rise_transition", "fall_transition"} <= set(delays):
            record |= output_limits(delays)
        pins.append(record)
    arcs = []
    by_type = {}
    for result in constraint_arcs.values():
        if result.failures or result.misses:
            continue
        by_type.setdefault(result.timing_type, {})[result.table] = {
            "kind": "constraint", "index_1": result.index_1, "index_2": result.index_2, "values": result.values}
    for timing_type in ("setup_rising", "hold_rising"):
        if timing_type in by_type:
            arcs.append({"pin": bench.pin, "related_pin": bench.related, "timing_type": timing_type,
                         "violation_delay_degrade_pct": pct, "tables": by_type[timing_type]})
    widths = {result.table: {"kind": "pulse", "index_1": result.index_1, "values": result.values}
              for result in (pulse_arcs or {}).values() if not (result.failures or result.misses)}
    if widths:
        arcs.append({"pin": bench.related, "related_pin": bench.related, "timing_type": "min_pulse_width",
                     "violation_delay_degrade_pct": pulse_pct, "tables": widths})
    if delays_written:
        arcs.append({"pin": delay_arc.pin, "related_pin": delay_arc.related_pin, "timing_type": delay_arc.timing_type,
                     "timing_sense": delay_arc.timing_sense, "tables": delays})
    return {"name": cell.name, "area": round(width * height, 6), "pg_pins": list(cell.pg_pins),
            "storage": list(cell.storage), "pins": pins, "arcs": arcs}
