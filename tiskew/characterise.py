import json
import math
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import contour, delay, jobs, kit, pulse, tables
from .variation import devices, models, montecarlo, surface
from .contour import PS

STUDY_SLEWS = (50 * PS, 50 * PS)
CONSTRAINT_LOAD_INDEX = 0          # constraints are measured at the lightest load of the delay grid
ACCURACY_PCT = 5.0
ACCURACY_PS = 2.0
REFINE_ROUNDS = 2


class CharacteriseError(Exception):
    pass


@dataclass
class Setup:
    paths: kit.KitPaths
    kit_conditions: kit.Conditions
    conditions: contour.Conditions
    cell: kit.Cell
    ports: tuple
    size: tuple


def prepare(cell_name):
    paths = kit.kit_paths()
    found = kit.read_conditions(paths.liberty)
    pairs = [(found.input_threshold_rise, found.input_threshold_fall), (found.output_threshold_rise, found.output_threshold_fall),
             (found.slew_lower_rise, found.slew_lower_fall), (found.slew_upper_rise, found.slew_upper_fall)]
    if any(rise != fall for rise, fall in pairs):
        raise CharacteriseError("the decks take one threshold for both edges, and the kit header states different ones")
    if found.input_threshold_rise != found.output_threshold_rise:
        raise CharacteriseError("the decks take one delay threshold for input and output")
    conditions = contour.Conditions(found.voltage, found.temperature, found.input_threshold_rise, found.output_threshold_rise,
                                    found.slew_derate, found.slew_lower_rise, found.slew_upper_rise)
    cell = kit.read_cell(paths.liberty, cell_name)
    return Setup(paths, found, conditions, cell, kit.subcircuit(paths.spice, cell_name), kit.cell_size(paths.lef, cell_name))


def _arc(cell, pin, timing_type):
    for arc in cell.arcs:
        if arc.pin == pin and arc.timing_type == timing_type:
            return arc
    raise CharacteriseError(f"{cell.name} has no {timing_type} arc on {pin} in the kit's Liberty")


def _delay_arc(cell, related, output):
    for arc in cell.arcs:
        if arc.pin == output and arc.related_pin == related and arc.timing_type in ("rising_edge", "falling_edge"):
            return arc
    raise CharacteriseError(f"{cell.name} has no {related} to {output} arc in the kit's Liberty")


def flip_flop_bench(setup, data="D", clock="CLK", output="Q"):
    return contour.Bench(setup.cell.name, setup.ports, clock, data, output)


def tally(label, found, log=sys.stderr, nouns=("search", "searches")):
    """One line of the searches of a stage and their transients, counted by the control script."""
    counts = [result.transients for result in found]
    if counts:
        print(f"tiskew: {label}: {len(counts)} {nouns[1]}, {sum(counts) / len(counts):.2f} transients a {nouns[0]}, "
              f"worst {max(counts)}", file=log, flush=True)


def without_value(groups, read):
    """For the progress line: how many searches of session number gave no value."""
    def count(number, result):
        return sum(1 for search in groups[number] if read(search, result[search.key]).status != "ok")
    return count


def run_searches(setup, bench, searches, build, label, load, max_step=contour.MAX_STEP, models=None, netlist=None,
                 groups=None):
    """Every search's result by key, in sessions of jobs.CHUNK searches unless the groups are given."""
    deck_jobs = []
    groups = jobs.chunks(searches) if groups is None else groups

    # results are read back by key, so two searches under one key would both get the last one's result
    keys = [search.key for chunk in groups for search in chunk]
    if len(set(keys)) != len(keys):
        shared = sorted({key for key in keys if keys.count(key) > 1})
        raise CharacteriseError(f"{label}: more than one search has the key {shared[0]}")

    for number, chunk in enumerate(groups):
        text = contour.session_deck(bench, setup.conditions, chunk, str(models or setup.paths.models), setup.paths.section,
                                    str(netlist or setup.paths.spice), load, max_step)
        deck_jobs.append(jobs.Job(f"{label}-{number:03d}", text, [search.key for search in chunk]))
    results = jobs.run(deck_jobs, build, empty=without_value(groups, contour.read))
    found = {}
    for chunk, result in zip(groups, results):
        for search in chunk:
            found[search.key] = contour.read(search, result[search.key])
    tally(label, found.values())
    return found


def run_delays(setup, bench, points, build, label, capacitance_load, max_step=contour.MAX_STEP):
    deck_jobs = []
    groups = jobs.chunks(points, 12)
    for number, chunk in enumerate(groups):
        extra = capacitance_load if number == 0 else None
        text = delay.session_deck(bench, setup.conditions, chunk, str(setup.paths.models), setup.paths.section,
                                  str(setup.paths.spice), max_step, extra)
        keys = [point.key for point in chunk] + ["capacitance"] * (extra is not None)
        deck_jobs.append(jobs.Job(f"{label}-{number:03d}", text, keys))
    results = jobs.run(deck_jobs, build)
    found, capacitance = {}, None
    for chunk, result in zip(groups, results):
        for point in chunk:
            found[point.key] = delay.read(point, result[point.key])
        if "capacitance" in result:
            measurement = result["capacitance"]
            if measurement.void:
                raise CharacteriseError("the capacitance run voided")
            capacitance = {name: float(value) for name, value in measurement.fields.items()}
    return found, capacitance


def has_value(found):
    return found.status == "ok" and math.isfinite(found.value)


def state(found):
    """The status of a search, told apart from an "ok" that carries no finite value."""
    return "ok without a finite value" if found.status == "ok" and not has_value(found) else found.status


def _estimate(lookup, name, point, direct):
    """The interpolated value at a check point; a table entry or direct value that is not finite fails."""
    try:
        estimate = lookup()
    except ValueError as error:
        raise CharacteriseError(f"{name} at {point}: {error}") from None
    if not (math.isfinite(direct) and math.isfinite(estimate)):
        raise CharacteriseError(f"{name} at {point}: the direct value is {direct} and the interpolated one {estimate}")
    return estimate


def interpolation_misses(index_1, index_2, values, checks, name="table"):
    """Check points (x, y, direct) whose interpolated value misses by more than 5 % or 2 ps; ns throughout. A value
    that is not finite fails the check."""
    misses = []
    for x, y, direct in checks:
        estimate = _estimate(lambda: tables.lookup(index_1, index_2, values, x, y), name, (x, y), direct)
        bound = max(ACCURACY_PCT / 100 * abs(direct), ACCURACY_PS * 1e-3)
        if abs(estimate - direct) > bound:
            misses.append((x, y, direct, estimate))
    return misses


def midpoints(index):
    return [round((low + high) / 2, 9) for low, high in zip(index, index[1:])]


@dataclass
class ArcResult:
    timing_type: str
    table: str
    index_1: list
    index_2: list
    values: list = None
    failures: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    misses: list = field(default_factory=list)


def constraint_setup(setup, bench):
    arc = _arc(setup.cell, bench.pin, "setup_rising")
    if arc.violation_delay_degrade_pct is None:
        raise CharacteriseError(f"{setup.cell.name} {bench.pin}: the kit states no violation_delay_degrade_pct")
    delay_arc = _delay_arc(setup.cell, bench.related, bench.output)
    load = delay_arc.index_2[CONSTRAINT_LOAD_INDEX] * setup.kit_conditions.capacitive_load_unit
    return arc, arc.violation_delay_degrade_pct, load


def two_rounds(wanted, run, again, label, suffix):
    """Results by key of a round of searches, where again(search, result) gives a search to run in its place in a
    second round, or None to keep the result."""
    if not wanted:
        return {}
    found = run(list(wanted.values()), label)
    results, second = {}, {}
    for key, search in wanted.items():
        replacement = again(search, found[search.key])
        if replacement is None:
            results[key] = found[search.key]
        else:
            second[key] = replacement
    if second:
        found = run(list(second.values()), f"{label}-{suffix}")
        results |= {key: found[search.key] for key, search in second.items()}
    return results


class Operating:
    """Far-end searches of the four constraint arcs of one pin, measured at slew pairs as they are asked for."""

    def __init__(self, setup, bench, build, method="illinois", max_step=contour.MAX_STEP):
        self.setup, self.bench, self.build, self.method, self.max_step = setup, bench, build, method, max_step
        self.unit = setup.kit_conditions.time_unit
        self.arc, self.pct, self.load = constraint_setup(setup, bench)
        self.measured = {}
        self.history = []          # every search run, retries included

    def key(self, kind, edge, slew_clock, slew_data):
        return (kind, edge, slew_clock * self.unit, slew_data * self.unit)

    def measure(self, pairs, label, seeds=None):
        """Search every arc at the pairs not measured yet, from warm brackets where a seed is known."""
        wanted = {}
        for slew_clock, slew_data in pairs:
            for kind in ("setup", "hold"):
                for edge in ("rise", "fall"):
                    key = self.key(kind, edge, slew_clock, slew_data)
                    if key in self.measured or key in wanted:
                        continue
                    seed = seeds(kind, edge, slew_clock, slew_data) if seeds else None
                    if seed is None:
                        wanted[key] = contour.cold(self.setup.conditions, kind, edge, *key[2:], pct=self.pct,
                                                   method=self.method)
                    else:
                        wanted[key] = contour.warm(self.setup.conditions, kind, edge, *key[2:], seed * self.unit,
                                                   pct=self.pct, method=self.method)

        def run(searches, name):
            found = run_searches(self.setup, self.bench, searches, self.build, name, self.load, self.max_step)
            self.history += [found[search.key] for search in searches]
            return found

        def again(search, result):
            return contour.cold_again(self.setup.conditions, search, result)

        self.measured |= two_rounds(wanted, run, again, label, "cold")

    def table(self, kind, edge, axis_clock, axis_data):
        values, failures = [], []
        for slew_clock in axis_clock:
            row = []
            for slew_data in axis_data:
                found = self.measured[self.key(kind, edge, slew_clock, slew_data)]
                if not has_value(found):
                    failures.append((slew_clock, slew_data, state(found)))
                    row.append(math.nan)
                else:
                    row.append(found.value / self.unit)
            values.append(row)
        return values, failures

    def arcs(self, axis_clock, axis_data, checks):
        """ArcResult of each search kind and edge, with its interpolation checked at the given off-grid pairs."""
        found = {}
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                timing_type, name = contour.constraint_arc(kind, edge)
                values, failures = self.table(kind, edge, axis_clock, axis_data)
                result = ArcResult(timing_type, name, list(axis_clock), list(axis_data), values, failures)
                if not failures:
                    direct = []
                    for slew_clock, slew_data in checks:
                        search = self.measured[self.key(kind, edge, slew_clock, slew_data)]
                        if has_value(search):
                            direct.append((slew_clock, slew_data, search.value / self.unit))
                        else:
                            result.failures.append((slew_clock, slew_data, state(search)))
                    result.checks = direct
                    result.misses = interpolation_misses(axis_clock, axis_data, values, direct,
                                                         f"{self.bench.pin} {timing_type} {name}")
                found[(kind, edge)] = result
        return found


def sample_checks(axis_clock, axis_data):
    """Off-grid pairs that visit every interval of both axes, the last intervals in both, and the study slews."""
    middle_clock, middle_data = midpoints(axis_clock), midpoints(axis_data)
    pairs = []
    for step in range(max(len(middle_clock), len(middle_data))):
        pairs.append((middle_clock[min(step, len(middle_clock) - 1)], middle_data[min(step, len(middle_data) - 1)]))
    pairs += [(middle_clock[0], middle_data[-1]), (middle_clock[-1], middle_data[0]), (middle_clock[-1], middle_data[-1])]
    return list(dict.fromkeys(pairs))


def study_pair(unit):
    return (round(STUDY_SLEWS[0] / unit, 9), round(STUDY_SLEWS[1] / unit, 9))


def grid_pairs(setup, axis_clock, axis_data):
    """The slew pairs of a grid and its fixed off-grid sample with the study slews."""
    checks = sample_checks(axis_clock, axis_data) + [study_pair(setup.kit_conditions.time_unit)]
    return [(slew_clock, slew_data) for slew_clock in axis_clock for slew_data in axis_data], checks


def constraint_tables(setup, bench, build, axes=None, method="illinois"):
    """Operating points on the cell's committed grid, checked at a fixed sample of off-grid pairs."""
    operating = Operating(setup, bench, build, method)
    axis_clock, axis_data = axes or grid_axes(setup, bench)
    grid, checks = grid_pairs(setup, axis_clock, axis_data)
    operating.measure(grid + checks, f"{setup.cell.name}-{bench.pin}-{'grid' if method == 'illinois' else method}",
                      grid_seeds(setup, bench))
    return operating.arcs(axis_clock, axis_data, checks), operating


def refine_grid(setup, bench, build, log=sys.stderr):
    """Grow the kit's constraint grid until interpolation meets the bound at every both-axes midpoint."""
    operating = Operating(setup, bench, build)
    axis_clock, axis_data = list(operating.arc.index_1), list(operating.arc.index_2)
    for round_number in range(REFINE_ROUNDS + 1):
        checks = [(x, y) for x in midpoints(axis_clock) for y in midpoints(axis_data)] + [study_pair(operating.unit)]
        grid = [(slew_clock, slew_data) for slew_clock in axis_clock for slew_data in axis_data]
        operating.measure(grid + checks, f"{setup.cell.name}-{bench.pin}-refine{round_number}")
        found = operating.arcs(axis_clock, axis_data, checks)
        wider_clock = {miss[0] for result in found.values() for miss in result.misses}
        wider_data = {miss[1] for result in found.values() for miss in result.misses}
        misses = sum(len(result.misses) for result in found.values())
        print(f"tiskew: round {round_number}, {len(axis_clock)} by {len(axis_data)} grid, {misses} misses", file=log)
        if not misses or round_number == REFINE_ROUNDS:
            return axis_clock, axis_data, found
        axis_clock = sorted(set(axis_clock) | wider_clock)
        axis_data = sorted(set(axis_data) | wider_data)


GRIDS = Path(__file__).parent / "grids"
NOTE = ("generated; seeds_ns are the operating points measured on this grid and only centre warm brackets, "
        "and widths_ns are the pulse widths measured on their axis, kept for the record")


def grid_axes(setup, bench):
    """The committed constraint grid of a pin, or the kit's own where none is committed."""
    path = GRIDS / f"{setup.cell.name}.json"
    if path.exists():
        entry = json.loads(path.read_text())["pins"].get(bench.pin)
        if entry:
            return list(entry["related_pin_transition"]), list(entry["constrained_pin_transition"])
    arc = _arc(setup.cell, bench.pin, "setup_rising")
    return list(arc.index_1), list(arc.index_2)


def grid_seeds(setup, bench):
    """Seeds for warm brackets from the committed grid's own measured tables, or None where there are none."""
    path = GRIDS / f"{setup.cell.name}.json"
    if not path.exists():
        return None
    entry = json.loads(path.read_text())["pins"].get(bench.pin)
    if not entry or "seeds_ns" not in entry:
        return None
    index_1, index_2 = entry["related_pin_transition"], entry["constrained_pin_transition"]

    def seed(kind, edge, slew_clock, slew_data):
        values = entry["seeds_ns"].get(f"{kind}/{edge}")
        if values is None or not (index_1[0] <= slew_clock <= index_1[-1] and index_2[0] <= slew_data <= index_2[-1]):
            return None
        return tables.lookup(index_1, index_2, values, slew_clock, slew_data)

    return seed


def write_grid(setup, bench, axes, found, command):
    path = GRIDS / f"{setup.cell.name}.json"
    record = json.loads(path.read_text()) if path.exists() else {"generated_by": command, "pins": {}}
    record["generated_by"] = command
    record["note"] = NOTE
    record["pins"][bench.pin] = {"related_pin_transition": axes[0], "constrained_pin_transition": axes[1],
                                 "seeds_ns": {f"{kind}/{edge}": [[round(value, 7) for value in row] for row in result.values]
                                              for (kind, edge), result in found.items()}}
    _write_record(path, record)
    return path


def _pulse_arc(cell, pin):
    for arc in cell.arcs:
        if arc.pin == pin and arc.related_pin == pin and arc.timing_type == "min_pulse_width":
            return arc
    raise CharacteriseError(f"{cell.name} has no min_pulse_width arc on {pin} in the kit's Liberty")


def pulse_pct(setup, bench):
    """The pushout criterion of the clock pulse width, from the kit's min_pulse_width arc."""
    pct = _pulse_arc(setup.cell, bench.related).violation_delay_degrade_pct
    if pct is None:
        raise CharacteriseError(f"{setup.cell.name} {bench.related}: the kit states no violation_delay_degrade_pct "
                                "for its pulse width")
    return pct


def run_pulses(setup, bench, searches, build, label, load):
    groups = {}
    for search in searches:
        groups.setdefault((search.kind, search.shape), []).append(search)
    deck_jobs, order = [], []
    for (kind, shape), members in groups.items():
        for number, chunk in enumerate(jobs.chunks(members)):
            text = pulse.session_deck(bench, setup.conditions, chunk, str(setup.paths.models), setup.paths.section,
                                      str(setup.paths.spice), load)
            deck_jobs.append(jobs.Job(f"{label}-{kind}-{shape}-{number:03d}", text, [search.key for search in chunk]))
            order.append(chunk)
    found = {}
    for chunk, result in zip(order, jobs.run(deck_jobs, build, empty=without_value(order, pulse.read))):
        for search in chunk:
            found[search.key] = pulse.read(search, result[search.key])
    tally(label, found.values())
    return found


def worst_width(found):
    """The widest of the pulses that store either level, or None where one of them gave no finite value."""
    if not found or not all(has_value(result) for result in found):
        return None
    return max(result.value for result in found)


class Pulses:
    """Clock pulse widths, high and low, each the worst of the pulses that store a 1 and a 0."""

    def __init__(self, setup, bench, build):
        self.setup, self.bench, self.build = setup, bench, build
        self.unit = setup.kit_conditions.time_unit
        self.arc = _pulse_arc(setup.cell, bench.related)
        self.pct = pulse_pct(setup, bench)
        _, _, self.load = constraint_setup(setup, bench)
        self.slew_data = STUDY_SLEWS[1]
        self.measured = {}

    def key(self, kind, edge, slew):
        return (kind, edge, slew * self.unit)

    def measure(self, slews, label):
        """Trapezoids first, and triangles below the ramp where the shortest trapezoid still passes."""
        conditions = self.setup.conditions
        wanted = {}
        for slew in slews:
            for kind in pulse.TABLES:
                for edge in ("rise", "fall"):
                    key = self.key(kind, edge, slew)
                    if key not in self.measured and key not in wanted:
                        wanted[key] = pulse.trapezoid(conditions, kind, edge, key[2], self.slew_data, self.pct)

        def run(searches, name):
            return run_pulses(self.setup, self.bench, searches, self.build, name, self.load)

        def again(search, result):
            if result.status == "shortest complete pulse passes":
                return pulse.triangle(conditions, search.kind, search.edge, search.slew_clock, self.slew_data,
                                      result.reference, self.pct)
            return None

        self.measured |= two_rounds(wanted, run, again, label, "below")

    def width(self, kind, slew):
        return worst_width([self.measured[self.key(kind, edge, slew)] for edge in ("rise", "fall")])

    def statuses(self, kind, slew):
        return ", ".join(f"{edge}: {state(self.measured[self.key(kind, edge, slew)])}" for edge in ("rise", "fall"))

    def tables(self, axis, checks):
        """ArcResult of the high and low pulse, with the interpolation checked at the given off-grid slews."""
        found = {}
        for kind, name in pulse.TABLES.items():
            values, failures = [], []
            for slew in axis:
                width = self.width(kind, slew)
                if width is None:
                    failures.append((slew, None, self.statuses(kind, slew)))
                values.append(math.nan if width is None else width / self.unit)
            result = ArcResult("min_pulse_width", name, list(axis), [], values, failures)
            if not failures:
                direct = []
                for slew in checks:
                    width = self.width(kind, slew)
                    if width is None:
                        result.failures.append((slew, None, self.statuses(kind, slew)))
                    else:
                        direct.append((slew, width / self.unit))
                result.checks = direct
                result.misses = width_misses(axis, values, direct, f"{self.bench.related} {name}")
            found[kind] = result
        return found


def width_misses(axis, values, checks, name="pulse width"):
    """Check slews (slew, direct) whose interpolated width misses by more than 5 % or 2 ps; ns throughout. A value
    that is not finite fails the check."""
    misses = []
    for slew, direct in checks:
        estimate = _estimate(lambda: tables.lookup_1d(axis, values, slew), name, slew, direct)
        if abs(estimate - direct) > max(ACCURACY_PCT / 100 * abs(direct), ACCURACY_PS * 1e-3):
            misses.append((slew, None, direct, estimate))
    return misses


def pulse_axis(setup, bench):
    """The committed clock slew axis of the pulse widths, or the kit's own where none is committed."""
    path = GRIDS / f"{setup.cell.name}.json"
    if path.exists():
        entry = json.loads(path.read_text()).get("pulse_widths", {}).get(bench.related)
        if entry:
            return list(entry["related_pin_transition"])
    return list(_pulse_arc(setup.cell, bench.related).index_1)


def pulse_tables(setup, bench, build, axis=None):
    """Pulse widths on the committed axis, checked at the midpoint of every interval."""
    pulses = Pulses(setup, bench, build)
    axis = axis or pulse_axis(setup, bench)
    checks = midpoints(axis)
    pulses.measure(axis + checks, f"{setup.cell.name}-{bench.related}-pulse")
    return pulses.tables(axis, checks), pulses


def refine_pulse_axis(setup, bench, build, log=sys.stderr):
    """Grow the kit's pulse-width axis until interpolation meets the bound at every midpoint."""
    pulses = Pulses(setup, bench, build)
    axis = list(pulses.arc.index_1)
    for round_number in range(REFINE_ROUNDS + 1):
        checks = midpoints(axis)
        pulses.measure(axis + checks, f"{setup.cell.name}-{bench.related}-pulse-refine{round_number}")
        found = pulses.tables(axis, checks)
        misses = sorted({miss[0] for result in found.values() for miss in result.misses})
        failures = sum(len(result.failures) for result in found.values())
        print(f"tiskew: round {round_number}, {len(axis)} pulse-width slews, {len(misses)} misses, "
              f"{failures} without a value", file=log)
        if not misses or failures or round_number == REFINE_ROUNDS:
            return axis, found
        axis = sorted(set(axis) | set(misses))


def write_pulse_axis(setup, bench, axis, found, command):
    path = GRIDS / f"{setup.cell.name}.json"
    record = json.loads(path.read_text()) if path.exists() else {"generated_by": command, "pins": {}}
    record.setdefault("pulse_widths", {})[bench.related] = {
        "related_pin_transition": axis,
        "widths_ns": {kind: [round(value, 7) for value in found[kind].values] for kind in pulse.TABLES}}
    record["pulse_widths_by"] = command
    record["note"] = NOTE
    _write_record(path, record)
    return path


def _write_record(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(record, indent=1)
    # one line for each list of numbers keeps the file short
    text = re.sub(r"\[\s*([-0-9.e,\s]+?)\s*\]", lambda match: "[" + ", ".join(match[1].split()).replace(",,", ",") + "]", text)
    path.write_text(text + "\n")


def delay_tables(setup, bench, build):
    unit = setup.kit_conditions.time_unit
    load_unit = setup.kit_conditions.capacitive_load_unit
    arc = _delay_arc(setup.cell, bench.related, bench.output)
    slews, loads = list(arc.index_1), list(arc.index_2)
    points = [delay.Point(slew * unit, load * load_unit) for slew in slews for load in loads]
    light = loads[0] * load_unit
    found, capacitance = run_delays(setup, bench, points, build, f"{setup.cell.name}-delay", light)
    tables_out, failures = {}, []
    for name, edge, column in (("cell_rise", "rise", 0), ("cell_fall", "fall", 0),
                               ("rise_transition", "rise", 1), ("fall_transition", "fall", 1)):
        values = []
        for slew in slews:
            row = []
            for load in loads:
                result = found[delay.Point(slew * unit, load * load_unit).key]
                if result is None:
                    failures.append((name, slew, load))
                    row.append(math.nan)
                else:
                    row.append(result[edge][column] / unit)
            values.append(row)
        tables_out[name] = {"kind": "delay", "index_1": slews, "index_2": loads, "values": values}
    return tables_out, failures, capacitance, arc


def contours(setup, bench, build, operating):
    """Both branches of the contour of each pulse at the study slews, from the far ends already measured."""
    unit = operating.unit
    pair = study_pair(unit)
    operating.measure([pair], f"{setup.cell.name}-{bench.pin}-study")
    key = operating.key("setup", "rise", *pair)
    slew_clock, slew_data = key[2:]
    far = contour.far_skew(setup.conditions, slew_data)
    found = {}
    searches = []
    for edge in ("rise", "fall"):
        ends = {kind: operating.measured[operating.key(kind, edge, *pair)] for kind in ("setup", "hold")}
        found[edge] = {"ends": ends}
        if any(end.status != "ok" for end in ends.values()):
            continue
        searches += contour.branch_searches(setup.conditions, edge, slew_clock, slew_data, ends["setup"].value,
                                            ends["hold"].value, pct=operating.pct)
        searches.append(contour.knee(setup.conditions, edge, slew_clock, slew_data, ends["setup"].value,
                                     ends["hold"].value, pct=operating.pct))
    results = run_searches(setup, bench, searches, build, f"{setup.cell.name}-{bench.pin}-contour", operating.load) if searches else {}
    for edge, entry in found.items():
        ends = entry["ends"]
        entry["knee"] = next((results[search.key] for search in searches if search.edge == edge and search.kind == "knee"),
                             None)
        branches = {"setup": [(far, ends["setup"])], "hold": [(far, ends["hold"])]}
        for search in searches:
            if search.edge == edge and search.kind in branches:
                branches[search.kind].append((search.partner, results[search.key]))
        summary = {}
        for kind, points in branches.items():
            points.sort(key=lambda item: -item[0])
            traced, end_reason = [], "count limit"
            for partner, result in points:
                if not has_value(result):
                    end_reason = state(result)
                    break
                traced.append((partner / unit, result.value / unit))
            summary[kind] = {"points": traced, "end": end_reason, "converged": branch_settled(traced, unit)}
        entry["branches"] = summary
    return found


def branch_settled(traced, unit):
    """Whether the far end of a branch, its first point, lies within 0.1 ps of its neighbour; (partner, value) in
    library units."""
    if len(traced) < 2:
        return False
    move = abs(traced[0][1] - traced[1][1]) * unit
    if not math.isfinite(move):
        raise CharacteriseError(f"the branch point at {traced[0][0]} or {traced[1][0]} has no finite value")
    return move <= contour.CONTOUR_SETTLED


def model_range(setup, build):
    """The length-offset model library of the corner in use and the valid offset interval of each polarity, from
    a DC operating point of every device geometry of the cell at each grid offset."""
    library = models.offset_library(setup.paths.models, setup.paths.section, Path(build) / "runs" / "models")
    geometries = models.geometries(kit.devices(setup.paths.spice, setup.cell.name))
    text, keys = models.range_deck(setup.cell.name, geometries, setup.conditions, library, setup.paths.section)
    found = jobs.run([jobs.Job(f"{setup.cell.name}-range-{setup.paths.section}", text, keys)], build)[0]
    return library, geometries, models.read_range(geometries, found)


def surfaces(setup, bench, build, operating, arcs):
    """The model library of the offsets, the model range and the surface of each arc at the study slews, each point
    searched warm about the arc's nominal far end as the committed grid gives it, or as measured where the grid
    gives none."""
    library, geometries, intervals = model_range(setup, build)
    pair = study_pair(operating.unit)
    committed = grid_seeds(setup, bench)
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
        return run_searches(setup, bench, searches, build, label, operating.load, models=library)

    def again(search, result):
        return contour.cold_again(setup.conditions, search, result)

    found = two_rounds(wanted, run, again, f"{setup.cell.name}-{bench.pin}-surface", "cold")
    for (kind, edge, point), result in found.items():
        plans[(kind, edge)].measured[point] = result
    return library, geometries, intervals, {arc: surface.evaluate(plan) for arc, plan in plans.items()}


# draws are rounded before they reach a deck, so that the deck text and the prediction use one value
DRAW_DIGITS = 3
# a Monte Carlo bracket either side of the fitted value, twice the bound on the fit
DRAW_HALF = 4 * PS


def monte_carlo(setup, bench, build, operating, found, library):
    """Every valid draw of one arc searched warm about its fitted value, in sessions of the fixed chunks of draws."""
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
            search = contour.warm(setup.conditions, found.kind, found.edge, found.slew_clock, found.slew_data, seed,
                                  pct=operating.pct, half=DRAW_HALF)
            search = replace(search, parameters=surface.offsets(point))
            wanted[index] = (point, search)
            group.append(search)
        chunked.append(group)
    label = f"{setup.cell.name}-{bench.pin}-montecarlo"
    results = run_searches(setup, bench, [search for group in chunked for search in group], build, label,
                           operating.load, models=library, groups=chunked)
    retries = {}
    for index, (point, search) in wanted.items():
        again = contour.cold_again(setup.conditions, search, results[search.key])
        if again is not None:
            retries[index] = again
    if retries:
        second = run_searches(setup, bench, list(retries.values()), build, f"{label}-cold", operating.load,
                              models=library)
        results |= {wanted[index][1].key: second[search.key] for index, search in retries.items()}
    measured = {index: (point, results[search.key]) for index, (point, search) in wanted.items()}
    return points, outside, measured


def device_shifts(setup, bench, build, operating, surfaces_found):
    """Each arc's device searches (devices.searches) by arc and key, all halving to 0.001 ps at the settings for
    differenced searches about the arc's nominal far end."""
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
        return run_searches(setup, bench, searches, build, label, operating.load, netlist=netlist)

    def again(search, result):
        return contour.cold_again(setup.conditions, search, result)

    found = two_rounds(wanted, run, again, f"{setup.cell.name}-{bench.pin}-devices", "cold")
    measured = {arc: {} for arc in surfaces_found}
    for (arc, index), result in found.items():
        measured[arc][index] = result
    return listed, measured
