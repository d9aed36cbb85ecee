import json
import math
import sys
from dataclasses import dataclass, field, replace

from .. import tables
from ..search import (Found, bracketed, counts, has_value, judge_lines, lockstep, reference_lines, split_lines, state,
                      trial_lines, trials_for, two_rounds, voided)
from ..spice import deck as decks
from ..spice import jobs
from ..spice.deck import MAX_STEP, NS, PS, DeckError, Waveform, number, split_ps
from ..spice.jobs import tally
from . import (GRIDS, NOTE, REFINE_ROUNDS, ArcResult, CharacteriseError, interpolation_misses, kit_arc, kit_delay_arc,
               midpoints, read_grid, write_record)

# brackets and contours
FAR_BASE = 2 * NS              # far skew is this plus the constrained pin's ramp
NARROW_BASE = 1 * NS           # narrow end of a cold bracket, plus half the clock ramp
CONTOUR_SETTLED = 0.1 * PS     # far end against its neighbour
SETTLE = 1 * NS
COMPLETE_MARGIN = 1 * PS
WARM_HALF = 10 * PS            # a warm bracket spans this either side of its seed

# partner offsets (ps) of a contour branch from the far end of the other arc, halving toward the bend
BRANCH_OFFSETS = (1000, 500, 250, 125, 64, 32, 16, 8, 4, 2, 1)

STUDY_SLEWS = (50 * PS, 50 * PS)
CONSTRAINT_LOAD_INDEX = 0      # constraints are measured at the lightest load of the delay grid


@dataclass(frozen=True)
class Search:
    """A far-end search with the other skew fixed, a knee search along the diagonal, or one probe at both skews."""
    kind: str                 # setup, hold, knee or probe
    edge: str                 # rise: the pulse rises first
    slew_clock: float
    slew_data: float
    partner: float = math.nan  # the fixed skew, or a probe's hold skew
    narrow: float = math.nan   # for a probe the setup skew
    wide: float = math.nan
    trials: int = 0            # trials allowed inside the bracket
    pct: float = 10.0
    warm: bool = False
    shortest: bool = False     # the narrow end is the shortest complete pulse
    method: str = "illinois"
    seed: float = math.nan     # a warm bracket's centre before clipping, proved first
    corner: tuple = ()         # knee only: the far setup and hold, which the searched offset is added to
    parameters: tuple = ()     # (name, value) of deck parameters altered for the whole search, such as process offsets

    @property
    def key(self):
        parts = [self.kind, self.edge, f"c{self.slew_clock / PS:.6g}", f"d{self.slew_data / PS:.6g}"]
        if self.kind == "knee":
            parts.append("k" + ",".join(f"{value / PS:.9g}" for value in self.corner))
        else:
            parts.append(f"p{self.partner / PS:.9g}")
        if self.kind == "probe":
            parts.append(f"s{self.narrow / PS:.9g}")
        if self.warm:
            parts.append("warm")
        if self.method != "illinois":
            parts.append(self.method)
        # a differenced search is run from several bracket centres, which must not share a key
        if self.method == "fine" and math.isfinite(self.seed):
            parts.append(f"seed{self.seed / PS:.9g}")
        if self.parameters:
            parts.append(",".join(f"{name.removeprefix('tiskew_')}{value:.6g}" for name, value in self.parameters))
        return "/".join(parts)


def far_skew(conditions, slew_data):
    return FAR_BASE + conditions.ramp(slew_data)


def cold(conditions, kind, edge, slew_clock, slew_data, partner=None, pct=10.0, method="illinois"):
    far = far_skew(conditions, slew_data)
    partner = far if partner is None else partner
    ramp_data = conditions.ramp(slew_data)
    limit = -(NARROW_BASE + conditions.ramp(slew_clock) / 2)
    shortest = ramp_data - partner + COMPLETE_MARGIN
    narrow = max(limit, shortest)
    wide = far
    return Search(kind, edge, slew_clock, slew_data, partner, narrow, wide, trials_for(wide - narrow, method), pct,
                  shortest=shortest >= limit, method=method)


def warm(conditions, kind, edge, slew_clock, slew_data, seed, pct=10.0, method="illinois", half=WARM_HALF):
    """A far-end search in a narrow bracket about a seed, which the bracket check proves or rejects."""
    if not math.isfinite(seed):
        raise DeckError(f"a warm {kind} search needs a finite seed, not {seed}")
    far = far_skew(conditions, slew_data)
    ramp_data = conditions.ramp(slew_data)
    narrow = max(seed - half, ramp_data - far + COMPLETE_MARGIN)
    wide = min(seed + half, far)
    if wide - narrow < half:
        return cold(conditions, kind, edge, slew_clock, slew_data, pct=pct, method=method)
    return Search(kind, edge, slew_clock, slew_data, far, narrow, wide, trials_for(wide - narrow, method), pct, True,
                  method=method, seed=seed)


def cold_again(conditions, search, result):
    """The cold search, with the same parameters, that replaces a warm one whose bracket missed, or None."""
    if search.warm and result.status == "bad bracket":
        found = cold(conditions, search.kind, search.edge, search.slew_clock, search.slew_data, pct=search.pct,
                     method=search.method)
        return replace(found, parameters=search.parameters)
    return None


def knee(conditions, edge, slew_clock, slew_data, far_setup, far_hold, pct=10.0):
    """An offset added to both far ends, from the corner or the shortest complete pulse to where one skew reaches the far skew."""
    far = far_skew(conditions, slew_data)
    shortest = (conditions.ramp(slew_data) + COMPLETE_MARGIN - far_setup - far_hold) / 2
    narrow = max(0.0, shortest)
    wide = far - max(far_setup, far_hold)
    if not wide > narrow:
        raise DeckError(f"the far ends {far_setup / PS:.4g} ps and {far_hold / PS:.4g} ps leave no diagonal "
                        f"inside the far skew of {far / PS:.4g} ps")
    return Search("knee", edge, slew_clock, slew_data, math.nan, narrow, wide, trials_for(wide - narrow), pct,
                  shortest=shortest >= 0, corner=(far_setup, far_hold))


def knee_point(found):
    """Setup and hold of a knee search's passing end."""
    far_setup, far_hold = found.search.corner
    return far_setup + found.value, far_hold + found.value


def probe(conditions, edge, slew_clock, slew_data, setup, hold, pct=10.0, method="illinois"):
    return Search("probe", edge, slew_clock, slew_data, hold, setup, math.nan, 0, pct, method=method)


@dataclass
class Timing:
    values: dict = field(default_factory=dict)
    t_stop: float = 0.0


def timing(conditions, search):
    """Edge times of one search, checked at both ends of its bracket."""
    ramp_clock = conditions.ramp(search.slew_clock)
    ramp_data = conditions.ramp(search.slew_data)
    if search.kind == "probe":
        setups, holds = [search.narrow], [search.partner]
    elif search.kind == "setup":
        setups, holds = [search.narrow, search.wide], [search.partner]
    elif search.kind == "hold":
        setups, holds = [search.partner], [search.narrow, search.wide]
    elif search.kind == "knee":
        far_setup, far_hold = search.corner
        setups = [far_setup + search.narrow, far_setup + search.wide]
        holds = [far_hold + search.narrow, far_hold + search.wide]
    else:
        raise DeckError(f"unknown search kind {search.kind}")
    far = far_skew(conditions, search.slew_data)
    setups, holds = setups + [far], holds + [far]
    t_store = 0.1 * NS + ramp_clock / 2
    t_fall = t_store + ramp_clock + 0.5 * NS
    quiet = t_fall + ramp_clock / 2 + 0.2 * NS
    t_clock = max(quiet + max(setups) + ramp_data / 2, t_fall + ramp_clock + 0.5 * NS)
    t_stop = t_clock + max(max(holds) + ramp_data / 2, ramp_clock / 2) + SETTLE + ramp_clock / 2
    values = dict(vdd=conditions.voltage, ramp_clock=ramp_clock, ramp_data=ramp_data,
                  t_store=t_store, t_fall=t_fall, t_clock=t_clock, level_before=0.0, level_pulse=conditions.voltage)
    for setup in setups:
        for hold in holds:
            if setup + hold < ramp_data:
                raise DeckError(f"{search.key}: setup {setup / PS:.4g} ps and hold {hold / PS:.4g} ps "
                                f"leave the pulse shorter than its ramp ({ramp_data / PS:.4g} ps)")
            if search.kind == "probe" and (setup, hold) not in ((search.narrow, search.partner), (far, far)):
                continue
            for waveform in sources_of():
                waveform.check(values | dict(setup=setup, hold=hold), f" in {search.key}")
    return Timing(values, t_stop)


def sources_of(bench=None):
    clock = Waveform("vclock", bench.related.lower() if bench else "clock")
    clock.add("0", "0")
    clock.add("t_store-ramp_clock/2", "0").add("t_store+ramp_clock/2", "vdd")
    clock.add("t_fall-ramp_clock/2", "vdd").add("t_fall+ramp_clock/2", "0")
    clock.add("t_clock-ramp_clock/2", "0").add("t_clock+ramp_clock/2", "vdd")
    data = Waveform("vdata", bench.pin.lower() if bench else "data")
    data.add("0", "level_before")
    data.add("t_clock-setup-ramp_data/2", "level_before").add("t_clock-setup+ramp_data/2", "level_pulse")
    data.add("t_clock+hold-ramp_data/2", "level_pulse").add("t_clock+hold+ramp_data/2", "level_before")
    return [clock, data]


def _output_edge(bench, search):
    rises = search.edge == "rise"
    return "rise" if rises != bench.inverted else "fall"


def _set_skews(setup, hold):
    lines = []
    for name, seconds in (("setup", setup), ("hold", hold)):
        whole, part = split_ps(seconds)
        lines += [f"alterparam {name}_whole = {whole}", f"alterparam {name}_part = {part}"]
    return lines


def control(bench, conditions, search, max_step=MAX_STEP):
    found = timing(conditions, search)
    values = found.values
    key = search.key
    far = far_skew(conditions, search.slew_data)
    level_before, level_pulse = (0.0, conditions.voltage) if search.edge == "rise" else (conditions.voltage, 0.0)
    lines = [f"* {key}", f'echo "tiskew {key} begin=1"', "set tiskew_void = 0"]
    lines += [f"alterparam {name} = {number(value)}" for name, value in search.parameters]
    for name in ("ramp_clock", "ramp_data", "t_store", "t_fall", "t_clock"):
        lines.append(f"alterparam {name} = {number(values[name])}")
    lines += [f"alterparam level_before = {number(level_before)}", f"alterparam level_pulse = {number(level_pulse)}"]
    t_clock = values["t_clock"]
    watch = t_clock - conditions.ramp(search.slew_clock) / 2
    output = f"v({bench.output.lower()})"

    def judge(limit):
        return judge_lines(conditions, 0, output, _output_edge(bench, search), found.t_stop, limit, number(t_clock),
                           number(watch))

    def trial(limits):
        return trial_lines(found.t_stop, max_step, [judge], limits)

    reference = _set_skews(far, far)
    if search.kind == "probe":
        lines += reference + trial(["1"]) + reference_lines([search.pct])
        lines += _set_skews(search.narrow, search.partner)
        lines += trial(["$tiskew_limit_0"])
        lines += ["if $tiskew_void = 1", f'echo "tiskew {key} void=1"', "else",
                  f'echo "tiskew {key} reference=$tiskew_reference_0 reference_pass=$tiskew_reference_pass_0 '
                  f'pass=$tiskew_pass_0 delay=$tiskew_delay_0"', "end"]
        return lines

    searched = search.kind

    def ends(values):
        value, = values
        if searched == "knee":
            return _set_skews(search.corner[0] + value, search.corner[1] + value)
        return _set_skews(value, search.partner) if searched == "setup" else _set_skews(search.partner, value)

    def assign(member, whole, part):
        if searched != "knee":
            return [f"alterparam {searched}_whole = {whole}", f"alterparam {searched}_part = {part}"]
        lines = []
        for name, end in zip(("setup", "hold"), search.corner):
            lines += [f"let {name}_knee = ({whole}) + ({part}) + {number(end / PS)}", *split_lines(f"{name}_knee", f"{name}_knee"),
                      f"alterparam {name}_whole = ${name}_knee_whole", f"alterparam {name}_part = ${name}_knee_part"]
        return lines

    return lines + lockstep([key], [search.wide], [search.narrow], [search.pct], search.trials, reference, ends, assign,
                            trial, method=search.method, seeds=[search.seed])


def session_deck(bench, conditions, searches, models, section, netlist, load, max_step=MAX_STEP, title=None):
    if not searches:
        raise DeckError("a session needs at least one search")
    # an altered parameter stays altered for the rest of the session, so every search must set the same ones
    if len({tuple(name for name, _ in search.parameters) for search in searches}) > 1:
        raise DeckError("the searches of one session alter different deck parameters")
    options = decks.OPTIONS
    fine = {search.method == "fine" for search in searches}
    if fine == {True, False}:
        raise DeckError("a session cannot hold fine searches beside others, because they run at other transient settings")
    if fine == {True}:
        options = decks.FINE_OPTIONS
    first = timing(conditions, searches[0]).values
    far_whole, far_part = split_ps(far_skew(conditions, searches[0].slew_data))
    measurements = []
    for search in searches:
        measurements += control(bench, conditions, search, max_step)
    sources = [waveform.card() for waveform in sources_of(bench)]
    sides, ports = decks.hookup(bench, conditions.voltage)
    sources += sides
    return decks.render(
        "constraint.sp",
        cell=bench.cell, title=title or f"{bench.pin} against {bench.related}",
        models=models, section=section, netlist=netlist, options=options,
        temperature=number(conditions.temperature), voltage=number(conditions.voltage),
        ramp_clock=number(first["ramp_clock"]), ramp_data=number(first["ramp_data"]),
        t_store=number(first["t_store"]), t_fall=number(first["t_fall"]), t_clock=number(first["t_clock"]),
        setup_whole=far_whole, setup_part=far_part, hold_whole=far_whole, hold_part=far_part,
        level_before="0", level_pulse=number(conditions.voltage),
        sources="\n".join(sources), ports=" ".join(ports), output=bench.output.lower(), load=number(load),
        measurements="\n".join(measurements),
    )


def read(search, measurement):
    """A Found from one parsed result, where a missing field raises rather than turning into a number."""
    fields = measurement.fields
    notes = tuple(measurement.notes)
    if measurement.void:
        return voided(search, measurement)
    if search.kind == "probe":
        return probed(search, fields, notes)
    if fields.get("bad_bracket") == "1":
        status = "reference failed" if fields.get("reference_pass") != "1" else "bad bracket"
        if status == "bad bracket" and fields.get("narrow") == "1" and search.shortest:
            status = "shortest complete pulse passes"
        elif status == "bad bracket" and fields.get("narrow") == "1" and search.kind == "knee":
            status = "corner passes"
        return Found(search, status=status, notes=notes, **counts(measurement))
    return bracketed(search, fields, notes, counts(measurement))


def probed(search, fields, notes):
    return Found(search, reference=float(fields["reference"]), notes=notes,
                 status="ok" if fields["reference_pass"] == "1" else "reference failed",
                 passed=fields["pass"] == "1", delay=float(fields["delay"]))


def branch_searches(conditions, edge, slew_clock, slew_data, far_setup, far_hold, pct=10.0):
    """Contour points, with setup searched at hold skews closing in on the hold limit, and the reverse."""
    far = far_skew(conditions, slew_data)
    searches = []
    for offset in BRANCH_OFFSETS:
        hold = far_hold + offset * PS
        if hold < far:
            searches.append(cold(conditions, "setup", edge, slew_clock, slew_data, partner=hold, pct=pct))
        setup = far_setup + offset * PS
        if setup < far:
            searches.append(cold(conditions, "hold", edge, slew_clock, slew_data, partner=setup, pct=pct))
    return searches


def constraint_arc(kind, edge):
    """(timing_type, table) of a search: a pulse that rises first gives the setup rise and the hold fall."""
    if kind == "setup":
        return "setup_rising", f"{edge}_constraint"
    other = "fall" if edge == "rise" else "rise"
    return "hold_rising", f"{other}_constraint"


def constraint_setup(setup, bench):
    arc = kit_arc(setup.cell, bench.pin, "setup_rising")
    if arc.violation_delay_degrade_pct is None:
        raise CharacteriseError(f"{setup.cell.name} {bench.pin}: the kit states no violation_delay_degrade_pct")
    delay_arc = kit_delay_arc(setup.cell, bench.related, bench.output)
    load = delay_arc.index_2[CONSTRAINT_LOAD_INDEX] * setup.kit_conditions.capacitive_load_unit
    return arc, arc.violation_delay_degrade_pct, load


def run_searches(setup, bench, searches, build, label, load, max_step=MAX_STEP, models=None, netlist=None,
                 groups=None):
    """Every search's result by key, in sessions of jobs.CHUNK searches unless the groups are given."""
    if groups is None:
        batch = jobs.numbered(label, searches)
    else:
        batch = [jobs.Session(f"{label}-{count:03d}", group) for count, group in enumerate(groups)]

    def render(session):
        return session_deck(bench, setup.conditions, session.items, str(models or setup.paths.models),
                            setup.paths.section, str(netlist or setup.paths.spice), load, max_step)

    try:
        found = jobs.sessions(batch, render, read, build)
    except jobs.SharedKeyError as error:
        raise CharacteriseError(f"{label}: {error}") from None
    tally(label, found.values())
    return found


class Operating:
    """Far-end searches of the four constraint arcs of one pin, measured at slew pairs as they are asked for."""

    def __init__(self, setup, bench, build, method="illinois", max_step=MAX_STEP):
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
                        wanted[key] = cold(self.setup.conditions, kind, edge, *key[2:], pct=self.pct,
                                                   method=self.method)
                    else:
                        wanted[key] = warm(self.setup.conditions, kind, edge, *key[2:], seed * self.unit,
                                                   pct=self.pct, method=self.method)

        def run(searches, name):
            found = run_searches(self.setup, self.bench, searches, self.build, name, self.load, self.max_step)
            self.history += [found[search.key] for search in searches]
            return found

        def again(search, result):
            return cold_again(self.setup.conditions, search, result)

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
                timing_type, name = constraint_arc(kind, edge)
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


def grid_axes(setup, bench, folder=None):
    """The committed constraint grid of a pin, or the kit's own where none is committed."""
    record = read_grid(setup.cell.name, folder)
    entry = record["pins"].get(bench.pin) if record else None
    if entry:
        return list(entry["related_pin_transition"]), list(entry["constrained_pin_transition"])
    arc = kit_arc(setup.cell, bench.pin, "setup_rising")
    return list(arc.index_1), list(arc.index_2)


def grid_seeds(setup, bench, folder=None):
    """Seeds for warm brackets from the committed grid's own measured tables, or None where there are none."""
    record = read_grid(setup.cell.name, folder)
    if record is None:
        return None
    entry = record["pins"].get(bench.pin)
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
    write_record(path, record)
    return path


def contours(setup, bench, build, operating):
    """Both branches of the contour of each pulse at the study slews, from the far ends already measured."""
    unit = operating.unit
    pair = study_pair(unit)
    operating.measure([pair], f"{setup.cell.name}-{bench.pin}-study")
    key = operating.key("setup", "rise", *pair)
    slew_clock, slew_data = key[2:]
    far = far_skew(setup.conditions, slew_data)
    found = {}
    searches = []
    for edge in ("rise", "fall"):
        ends = {kind: operating.measured[operating.key(kind, edge, *pair)] for kind in ("setup", "hold")}
        found[edge] = {"ends": ends}
        if any(end.status != "ok" for end in ends.values()):
            continue
        searches += branch_searches(setup.conditions, edge, slew_clock, slew_data, ends["setup"].value,
                                            ends["hold"].value, pct=operating.pct)
        searches.append(knee(setup.conditions, edge, slew_clock, slew_data, ends["setup"].value,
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
    """Whether a branch's far end, its first point, lies within 0.1 ps of the next, from (partner, value) in library units."""
    if len(traced) < 2:
        return False
    move = abs(traced[0][1] - traced[1][1]) * unit
    if not math.isfinite(move):
        raise CharacteriseError(f"the branch point at {traced[0][0]} or {traced[1][0]} has no finite value")
    return move <= CONTOUR_SETTLED
