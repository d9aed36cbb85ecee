import json
import math
import sys
from dataclasses import dataclass

from ..search import (KEPT_BAND, Found, bracketed, counts, has_value, judge_lines, known_lines, lockstep, reference_lines,
                      state, trial_lines, trials_for, two_rounds, voided)
from ..spice import deck as decks
from ..spice import jobs
from ..spice.jobs import tally
from ..spice.deck import NS, PS, DeckError, Waveform, number, split_ps
from . import (GRIDS, NOTE, REFINE_ROUNDS, ArcResult, CharacteriseError, midpoints, read_grid, width_misses,
               write_record)
from . import setup_hold
from .setup_hold import COMPLETE_MARGIN, STUDY_SLEWS, constraint_setup

PULSE_FAR = 1 * NS         # the reference and widest pulse, beyond its own ramp
NARROWEST = 1 * PS         # narrow end of a triangle bracket
CLOCK_REST = 0.5 * NS      # clock at a rail between the pulse and the other edges
SETTLE = setup_hold.SETTLE

# high pulse: store, fall, the pulse (rise then fall), next rise
# low pulse: store, the pulse (fall then rise), fall, next rise
TIMES = {"high": ("t_store", "t_fall", "t_data", "t_pulse", "t_back", "t_next"),
         "low": ("t_store", "t_data", "t_pulse", "t_back", "t_fall", "t_next")}
TABLES = {"high": "rise_constraint", "low": "fall_constraint"}
SHAPES = ("trapezoid", "triangle")


@dataclass(frozen=True)
class PulseSearch:
    """One search of the clock pulse width at one clock slew, or one probe at a given width."""
    kind: str                   # high or low pulse of the clock
    edge: str                   # rise: the pulse stores a 1, so Q rises
    slew_clock: float
    slew_data: float
    shape: str                  # trapezoid wider than the clock ramp, triangle up to it
    narrow: float = math.nan
    wide: float = math.nan
    trials: int = 0             # trials allowed inside the bracket
    pct: float = 10.0
    width: float = math.nan     # a probe's width
    reference: float = math.nan  # a delay measured by an earlier search, in place of the reference trial

    @property
    def probe(self):
        return math.isfinite(self.width)

    @property
    def key(self):
        parts = ["pulse", self.kind, self.edge, f"c{self.slew_clock / PS:.6g}", self.shape[:3]]
        if self.probe:
            parts.append(f"w{self.width / PS:.9g}")
        return "/".join(parts)


def widest(conditions, slew_clock):
    return conditions.ramp(slew_clock) + PULSE_FAR


def trapezoid(conditions, kind, edge, slew_clock, slew_data, pct=10.0):
    ramp = conditions.ramp(slew_clock)
    narrow, wide = ramp + COMPLETE_MARGIN, widest(conditions, slew_clock)
    return PulseSearch(kind, edge, slew_clock, slew_data, "trapezoid", narrow, wide, trials_for(wide - narrow), pct)


def triangle(conditions, kind, edge, slew_clock, slew_data, reference, pct=10.0):
    """Below the ramp, with the reference delay of the trapezoid search whose narrow end passed."""
    wide = conditions.ramp(slew_clock)
    return PulseSearch(kind, edge, slew_clock, slew_data, "triangle", NARROWEST, wide, trials_for(wide - NARROWEST), pct,
                       reference=reference)


def probe(conditions, kind, edge, slew_clock, slew_data, width, pct=10.0, reference=math.nan):
    shape = "trapezoid" if width > conditions.ramp(slew_clock) else "triangle"
    return PulseSearch(kind, edge, slew_clock, slew_data, shape, pct=pct, width=width, reference=reference)


def times(conditions, kind, slew_clock, slew_data):
    """(50 % time of every clock and data edge, stop time), with room left for the widest pulse."""
    ramp, ramp_data = conditions.ramp(slew_clock), conditions.ramp(slew_data)
    far = setup_hold.far_skew(conditions, slew_data)
    wide = widest(conditions, slew_clock)
    values = dict(vdd=conditions.voltage, ramp_clock=ramp, ramp_data=ramp_data)
    values["t_store"] = t_store = 0.1 * NS + ramp / 2
    if kind == "high":
        values["t_fall"] = t_fall = t_store + ramp + CLOCK_REST
        values["t_data"] = t_data = max(t_store + far, t_fall + ramp / 2 + ramp_data / 2 + 0.1 * NS)
        values["t_pulse"] = t_pulse = max(t_data + far, t_fall + ramp + CLOCK_REST)
        values["t_back"] = t_back = t_pulse + far
        values["t_next"] = t_next = max(t_back + far, t_pulse + wide + ramp + CLOCK_REST)
    elif kind == "low":
        values["t_data"] = t_data = t_store + far
        values["t_pulse"] = t_pulse = max(t_data + far, t_store + ramp + CLOCK_REST)
        values["t_back"] = t_back = t_pulse + wide + far
        values["t_fall"] = t_fall = max(t_back, t_pulse + wide + ramp + CLOCK_REST)
        values["t_next"] = t_next = max(t_back + far, t_fall + ramp + CLOCK_REST)
    else:
        raise DeckError(f"a clock pulse is high or low, not {kind!r}")
    return values, t_next + ramp / 2 + SETTLE


def sources_of(bench, kind, shape):
    clock = Waveform("vclock", bench.related.lower())
    low, high = ("0", "vdd") if kind == "high" else ("vdd", "0")

    # pulse shape
    if shape == "trapezoid":
        pulse = [("t_pulse-ramp_clock/2", low), ("t_pulse+ramp_clock/2", high),
                 ("t_pulse+width-ramp_clock/2", high), ("t_pulse+width+ramp_clock/2", low)]
    elif shape == "triangle":
        peak = "vdd*(width+ramp_clock)/(2*ramp_clock)" if kind == "high" else "vdd*(ramp_clock-width)/(2*ramp_clock)"
        pulse = [("t_pulse-ramp_clock/2", low), ("t_pulse+width/2", peak), ("t_pulse+width+ramp_clock/2", low)]
    else:
        raise DeckError(f"a pulse is a trapezoid or a triangle, not {shape!r}")

    # clock edges
    clock.add("0", "0").add("t_store-ramp_clock/2", "0").add("t_store+ramp_clock/2", "vdd")
    if kind == "high":
        clock.add("t_fall-ramp_clock/2", "vdd").add("t_fall+ramp_clock/2", "0")
        for time, level in pulse:
            clock.add(time, level)
    else:
        for time, level in pulse:
            clock.add(time, level)
        clock.add("t_fall-ramp_clock/2", "vdd").add("t_fall+ramp_clock/2", "0")
    clock.add("t_next-ramp_clock/2", "0").add("t_next+ramp_clock/2", "vdd")

    # data edges
    data = Waveform("vdata", bench.pin.lower())
    data.add("0", "level_old")
    data.add("t_data-ramp_data/2", "level_old").add("t_data+ramp_data/2", "level_new")
    data.add("t_back-ramp_data/2", "level_new").add("t_back+ramp_data/2", "level_old")
    return [clock, data]


def check_width(conditions, shape, width, slew_clock, where=""):
    ramp = conditions.ramp(slew_clock)
    if shape == "trapezoid" and not width > ramp:
        raise DeckError(f"a trapezoid pulse of {width / PS:.6g} ps is no wider than its ramp ({ramp / PS:.6g} ps){where}")
    if shape == "triangle" and not 0 < width <= ramp:
        raise DeckError(f"a triangle pulse of {width / PS:.6g} ps does not cross its 50 % level twice below its ramp "
                        f"({ramp / PS:.6g} ps){where}")


def check(bench, conditions, search):
    """Both bracket ends, or the probe's width, and the reference width give increasing time points."""
    values, _ = times(conditions, search.kind, search.slew_clock, search.slew_data)
    widths = [search.width] if search.probe else [search.narrow, search.wide]
    for width in widths:
        check_width(conditions, search.shape, width, search.slew_clock, f" in {search.key}")
    if not math.isfinite(search.reference):
        if search.shape != "trapezoid":
            raise DeckError(f"{search.key}: a triangle pulse takes the reference delay of a trapezoid search")
        widths.append(widest(conditions, search.slew_clock))
    for width in widths:
        for waveform in sources_of(bench, search.kind, search.shape):
            waveform.check(values | dict(width=width, level_old=0.0, level_new=conditions.voltage), f" in {search.key}")
    return values


def _next_lines(conditions, output, edge, t_watch, t_stop):
    """Whether the clock edge after the pulse brings Q back to the old level, left in next_ok."""
    vdd = conditions.voltage
    if edge == "rise":
        band, worst, compare, extreme, back = vdd * KEPT_BAND, 2 * vdd, "<=", "max", "fall"
    else:
        band, worst, compare, extreme, back = vdd * (1 - KEPT_BAND), -vdd, ">=", "min", "rise"
    return ["let next_settled = -1",
            f"meas tran next_settled when {output}={number(band)} {back}=1 td={number(t_watch)}",
            f"let next_extreme = {number(worst)}",
            "if next_settled > 0",
            "let next_after = next_settled + 1e-12",
            f"meas tran next_extreme {extreme} {output} from=$&next_after to={number(t_stop)}",
            "end",
            "set next_ok = 0",
            f"if next_extreme {compare} {number(band)}",
            "set next_ok = 1",
            "end"]


def control(bench, conditions, search, max_step=decks.MAX_STEP):
    values = check(bench, conditions, search)
    _, t_stop = times(conditions, search.kind, search.slew_clock, search.slew_data)
    key = search.key
    level_old, level_new = (0.0, conditions.voltage) if search.edge == "rise" else (conditions.voltage, 0.0)
    lines = [f"* {key}", f'echo "tiskew {key} begin=1"', "set tiskew_void = 0"]
    for name in ("ramp_clock", "ramp_data") + TIMES[search.kind]:
        lines.append(f"alterparam {name} = {number(values[name])}")
    lines += [f"alterparam level_old = {number(level_old)}", f"alterparam level_new = {number(level_new)}"]

    # the delay runs from the clock's second rise, the pulse's first edge when high and its last when low
    ramp = values["ramp_clock"]
    output = f"v({bench.output.lower()})"
    middle = conditions.voltage * conditions.input_threshold
    until = values["t_next"] - ramp / 2
    before = [f"let pulse_edge = {number(values['t_pulse'])}",
              f"meas tran pulse_edge when v({bench.related.lower()})={number(middle)} rise=2",
              *_next_lines(conditions, output, search.edge, until, t_stop)]

    def judge(limit):
        return judge_lines(conditions, 0, output, search.edge, t_stop, limit, "pulse_edge", "$&pulse_edge",
                                   before, until=until) + ["if $next_ok = 0", "set tiskew_pass_0 = 0",
                                                           "set tiskew_kept_0 = 0", "end"]

    def trial(limits):
        return trial_lines(t_stop, max_step, [judge], limits)

    def ends(chosen):
        width, = chosen
        return assign(0, *split_ps(width))

    def assign(member, whole, part):
        return [f"alterparam width_whole = {whole}", f"alterparam width_part = {part}"]

    reference = ends([widest(conditions, search.slew_clock)])
    known = [search.reference] if math.isfinite(search.reference) else None
    if search.probe:
        if known:
            lines += known_lines(known, [search.pct])
        else:
            lines += reference + trial(["1"]) + reference_lines([search.pct])
        lines += ends([search.width]) + trial(["$tiskew_limit_0"])
        return lines + ["if $tiskew_void = 1", f'echo "tiskew {key} void=1"', "else",
                        f'echo "tiskew {key} reference=$tiskew_reference_0 reference_pass=$tiskew_reference_pass_0 '
                        f'pass=$tiskew_pass_0 delay=$tiskew_delay_0"', "end"]
    return lines + lockstep([key], [search.wide], [search.narrow], [search.pct], search.trials, reference, ends,
                                    assign, trial, known)


def session_deck(bench, conditions, searches, models, section, netlist, load, max_step=decks.MAX_STEP):
    if not searches:
        raise DeckError("a session needs at least one search")
    first = searches[0]
    if any((search.kind, search.shape) != (first.kind, first.shape) for search in searches):
        raise DeckError("the searches of a pulse session must share kind and shape")
    values, _ = times(conditions, first.kind, first.slew_clock, first.slew_data)
    measurements = []
    for search in searches:
        measurements += control(bench, conditions, search, max_step)
    width = first.width if first.probe else first.wide
    whole, part = split_ps(width)
    parameters = [f".param {name}={number(values[name])}" for name in ("ramp_clock", "ramp_data") + TIMES[first.kind]]
    sources = [waveform.card() for waveform in sources_of(bench, first.kind, first.shape)]
    sides, ports = decks.hookup(bench, conditions.voltage)
    return decks.render(
        "pulse.sp", cell=bench.cell, title=f"{first.kind} pulse of {bench.related}, {first.shape}",
        models=models, section=section, netlist=netlist, options=decks.OPTIONS,
        temperature=number(conditions.temperature), voltage=number(conditions.voltage),
        parameters="\n".join(parameters), width_whole=whole, width_part=part,
        sources="\n".join(sources + sides), ports=" ".join(ports), output=bench.output.lower(), load=number(load),
        measurements="\n".join(measurements))


def read(search, measurement):
    """A Found from one parsed result, where a missing field raises rather than turning into a number."""
    fields = measurement.fields
    notes = tuple(measurement.notes)
    if measurement.void:
        return voided(search, measurement)
    if search.probe:
        return setup_hold.probed(search, fields, notes)
    if fields.get("bad_bracket") == "1":
        status = "reference failed" if fields.get("reference_pass") != "1" else "bad bracket"
        reference = float(fields["reference"]) if status == "bad bracket" else math.nan
        if status == "bad bracket" and fields.get("narrow") == "1" and fields.get("wide") == "1" and search.shape == "trapezoid":
            status = "shortest complete pulse passes"
        return Found(search, status=status, reference=reference, notes=notes, **counts(measurement))
    return bracketed(search, fields, notes, counts(measurement))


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
    shapes = {}
    for search in searches:
        shapes.setdefault((search.kind, search.shape), []).append(search)
    batch = [session for (kind, shape), members in shapes.items()
             for session in jobs.numbered(f"{label}-{kind}-{shape}", members)]

    def render(session):
        return session_deck(bench, setup.conditions, session.items, str(setup.paths.models), setup.paths.section,
                            str(setup.paths.spice), load)

    found = jobs.sessions(batch, render, read, build)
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
            for kind in TABLES:
                for edge in ("rise", "fall"):
                    key = self.key(kind, edge, slew)
                    if key not in self.measured and key not in wanted:
                        wanted[key] = trapezoid(conditions, kind, edge, key[2], self.slew_data, self.pct)

        def run(searches, name):
            return run_pulses(self.setup, self.bench, searches, self.build, name, self.load)

        def again(search, result):
            if result.status == "shortest complete pulse passes":
                return triangle(conditions, search.kind, search.edge, search.slew_clock, self.slew_data,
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
        for kind, name in TABLES.items():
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


def pulse_axis(setup, bench, folder=None):
    """The committed clock slew axis of the pulse widths, or the kit's own where none is committed."""
    record = read_grid(setup.cell.name, folder)
    entry = record.get("pulse_widths", {}).get(bench.related) if record else None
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
        "widths_ns": {kind: [round(value, 7) for value in found[kind].values] for kind in TABLES}}
    record["pulse_widths_by"] = command
    record["note"] = NOTE
    write_record(path, record)
    return path
