import math
from dataclasses import dataclass, field

from . import deck as decks
from .deck import DeckError, Waveform, number, split_ps

PS = 1e-12
NS = 1e-9

# search settings
FAR_BASE = 2 * NS              # far skew is this plus the constrained pin's ramp
NARROW_BASE = 1 * NS           # narrow end of a cold bracket, plus half the clock ramp
FINAL_STEP = 0.015 * PS        # a cold search halves its bracket down to this
CONVERGED = 0.05 * PS          # widest final bracket that counts as converged
CONTOUR_SETTLED = 0.1 * PS     # far end against its neighbour
KEPT_BAND = 0.10               # share of the swing a kept level may stray
MAX_STEP = 50 * PS
SETTLE = 1 * NS
COMPLETE_MARGIN = 1 * PS
WARM_HALF = 10 * PS            # a warm bracket spans this either side of its seed

# partner offsets of a contour branch from the far end of the other arc, halving toward the bend
BRANCH_OFFSETS = (1000, 500, 250, 125, 64, 32, 16, 8, 4, 2, 1)


@dataclass(frozen=True)
class Bench:
    """How one constrained pin of a cell is driven."""
    cell: str
    ports: tuple
    related: str
    pin: str
    output: str
    side: tuple = ()              # (pin, level 0 or 1) held for the whole run
    inverted: bool = False        # output takes the complement of the pin


@dataclass(frozen=True)
class Conditions:
    voltage: float
    temperature: float
    input_threshold: float
    output_threshold: float
    derate: float
    slew_lower: float
    slew_upper: float

    def ramp(self, slew):
        return slew * self.derate / (self.slew_upper - self.slew_lower)


@dataclass(frozen=True)
class Search:
    """One bisection of the setup or hold skew with the other skew fixed, or one probe at both."""
    kind: str                 # setup, hold or probe
    edge: str                 # rise: the pulse rises first
    slew_clock: float
    slew_data: float
    partner: float = math.nan  # the fixed skew; for a probe the hold skew
    narrow: float = math.nan   # for a probe the setup skew
    wide: float = math.nan
    steps: int = 0
    pct: float = 10.0
    warm: bool = False
    shortest: bool = False     # the narrow end is the shortest complete pulse

    @property
    def key(self):
        parts = [self.kind, self.edge, f"c{self.slew_clock / PS:.6g}", f"d{self.slew_data / PS:.6g}",
                 f"p{self.partner / PS:.9g}"]
        if self.kind == "probe":
            parts.append(f"s{self.narrow / PS:.9g}")
        if self.warm:
            parts.append("warm")
        return "/".join(parts)


def far_skew(conditions, slew_data):
    return FAR_BASE + conditions.ramp(slew_data)


def steps_for(width):
    return max(1, math.ceil(math.log2(width / FINAL_STEP)))


def cold(conditions, kind, edge, slew_clock, slew_data, partner=None, pct=10.0):
    """A search from the cold bracket, with the partner skew at the far skew unless given."""
    far = far_skew(conditions, slew_data)
    partner = far if partner is None else partner
    ramp_data = conditions.ramp(slew_data)
    limit = -(NARROW_BASE + conditions.ramp(slew_clock) / 2)
    shortest = ramp_data - partner + COMPLETE_MARGIN
    narrow = max(limit, shortest)
    wide = far
    return Search(kind, edge, slew_clock, slew_data, partner, narrow, wide, steps_for(wide - narrow), pct,
                  shortest=shortest >= limit)


def warm(conditions, kind, edge, slew_clock, slew_data, seed, pct=10.0):
    """A far-end search in a narrow bracket about a seed, which the bracket check proves or rejects."""
    far = far_skew(conditions, slew_data)
    ramp_data = conditions.ramp(slew_data)
    narrow = max(seed - WARM_HALF, ramp_data - far + COMPLETE_MARGIN)
    wide = min(seed + WARM_HALF, far)
    if wide - narrow < WARM_HALF:
        return cold(conditions, kind, edge, slew_clock, slew_data, pct=pct)
    return Search(kind, edge, slew_clock, slew_data, far, narrow, wide, steps_for(wide - narrow), pct, True)


def probe(conditions, edge, slew_clock, slew_data, setup, hold, pct=10.0):
    return Search("probe", edge, slew_clock, slew_data, hold, setup, math.nan, 0, pct)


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


def judge_lines(conditions, member, output, edge, t_stop, limit, clock, watch, before=(), until=None):
    """Whether one output passes in the transient just run, left in tiskew_pass_N with its delay in tiskew_delay_N.
    The delay runs from `clock` and the output is watched from `watch`, both numbers or control-language
    values that the `before` lines measure. The output must keep its level up to `until`, or to the end."""
    vdd = conditions.voltage
    middle = vdd * conditions.output_threshold
    if edge == "rise":
        band, worst, compare, extreme = vdd * (1 - KEPT_BAND), -vdd, ">=", "min"
    else:
        band, worst, compare, extreme = vdd * KEPT_BAND, 2 * vdd, "<=", "max"
    return [
        *before,
        "let crossing = -1",
        f"meas tran crossing when {output}={number(middle)} {edge}=1 td={watch}",
        "let settled = -1",
        f"meas tran settled when {output}={number(band)} {edge}=1 td={watch}",
        f"let extreme = {number(worst)}",
        "if settled > 0",
        "let after = settled + 1e-12",
        f"meas tran extreme {extreme} {output} from=$&after to={number(t_stop if until is None else until)}",
        "end",
        f"let delay = crossing - {clock}",
        "if crossing > 0",
        f'set tiskew_delay_{member} = "$&delay"',
        f"if delay <= {limit}",
        f"if extreme {compare} {number(band)}",
        f"set tiskew_pass_{member} = 1",
        "end",
        "end",
        "end",
    ]


def trial_lines(t_stop, max_step, judges, limits):
    """One transient judged for every member of a search group; judges[n](limit) gives member n's lines."""
    lines = ["if $tiskew_void = 0", 'set tiskew_before = "$curplot"', "reset",
             f"tran 1p {number(t_stop)} 0 {number(max_step)}",
             'set tiskew_after = "$curplot"', 'strcmp tiskew_same "$tiskew_before" "$tiskew_after"']
    for member in range(len(judges)):
        lines += [f"set tiskew_pass_{member} = 0", f"set tiskew_delay_{member} = -1"]
    lines += ["if $tiskew_same = 0", "set tiskew_void = 1", "else"]
    for judge, limit in zip(judges, limits):
        lines += judge(limit)
    return lines + ["destroy all", "end", "end"]


def _set_skews(setup, hold):
    lines = []
    for name, seconds in (("setup", setup), ("hold", hold)):
        whole, part = split_ps(seconds)
        lines += [f"alterparam {name}_whole = {whole}", f"alterparam {name}_part = {part}"]
    return lines


def control(bench, conditions, search, max_step=MAX_STEP):
    """The control lines of one search."""
    found = timing(conditions, search)
    values = found.values
    key = search.key
    far = far_skew(conditions, search.slew_data)
    level_before, level_pulse = (0.0, conditions.voltage) if search.edge == "rise" else (conditions.voltage, 0.0)
    lines = [f"* {key}", f'echo "tiskew {key} begin=1"', "set tiskew_void = 0"]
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
        return _set_skews(value, search.partner) if searched == "setup" else _set_skews(search.partner, value)

    def assign(member, whole, part):
        return [f"alterparam {searched}_whole = {whole}", f"alterparam {searched}_part = {part}"]

    return lines + lockstep([key], [search.wide], [search.narrow], [search.pct], search.steps, reference, ends, assign,
                            trial)


def reference_lines(pcts):
    """After the reference trial: each member's delay, whether it passed, and the delay limit of its later trials."""
    lines = []
    for member, pct in enumerate(pcts):
        lines += [f'set tiskew_reference_{member} = "$tiskew_delay_{member}"',
                  f"set tiskew_reference_pass_{member} = $tiskew_pass_{member}",
                  f"let limit = $tiskew_reference_{member} * {number(1 + pct / 100)}",
                  f'set tiskew_limit_{member} = "$&limit"']
    return lines


def known_lines(references, pcts):
    """In place of the reference trial: reference delays in seconds that an earlier search measured."""
    lines = []
    for member, (reference, pct) in enumerate(zip(references, pcts)):
        lines += [f'set tiskew_reference_{member} = "{number(reference)}"', f"set tiskew_reference_pass_{member} = 1",
                  f"let limit = {number(reference)} * {number(1 + pct / 100)}", f'set tiskew_limit_{member} = "$&limit"']
    return lines


def lockstep(keys, wides, narrows, pcts, steps, reference, ends, assign, trial, known=None):
    """Control lines of one or more searches that share every transient, each checking and halving its own bracket.
    reference sets the skews of the reference trial, ends(values) sets every member's skew in seconds,
    assign(member, whole, part) one member's skew in picoseconds, and trial(limits) runs one transient.
    Given known reference delays, the reference trial is left out."""
    members = range(len(keys))
    limits = [f"$tiskew_limit_{member}" for member in members]
    if known is None:
        lines = reference + trial(["1"] * len(keys)) + reference_lines(pcts)
    else:
        lines = known_lines(known, pcts)
    lines += ends(wides) + trial(limits) + [f"set tiskew_wide_{member} = $tiskew_pass_{member}" for member in members]
    lines += ends(narrows) + trial(limits) + [f"set tiskew_narrow_{member} = $tiskew_pass_{member}" for member in members]
    lines.append("set tiskew_any = 0")
    for member, wide, narrow in zip(members, wides, narrows):
        wide_whole, wide_part = split_ps(wide)
        narrow_whole, narrow_part = split_ps(narrow)
        lines += [f"set hi_whole_{member} = {wide_whole}", f"set hi_part_{member} = {wide_part}",
                  f"set lo_whole_{member} = {narrow_whole}", f"set lo_part_{member} = {narrow_part}",
                  f"set tiskew_good_{member} = 0",
                  f"if $tiskew_wide_{member} = 1", f"if $tiskew_narrow_{member} = 0",
                  f"if $tiskew_reference_pass_{member} = 1",
                  f"set tiskew_good_{member} = 1", "set tiskew_any = 1",
                  "end", "end", "end"]

    # halve every good bracket in each shared transient
    lines += ["if $tiskew_any = 1", f"repeat {steps}", "if $tiskew_void = 0"]
    for member in members:
        lines += [f"if $tiskew_good_{member} = 1",
                  f"let middle = (($lo_whole_{member}) + ($lo_part_{member}) + ($hi_whole_{member}) + ($hi_part_{member})) / 2",
                  "let middle_whole = floor(middle)",
                  "let middle_part = middle - middle_whole",
                  f'set middle_whole_{member} = "$&middle_whole"',
                  f'set middle_part_{member} = "$&middle_part"',
                  *assign(member, f"$middle_whole_{member}", f"$middle_part_{member}"),
                  "end"]
    lines += trial(limits)
    for member in members:
        lines += [f"if $tiskew_good_{member} = 1", f"if $tiskew_pass_{member} = 1",
                  f"set hi_whole_{member} = $middle_whole_{member}", f"set hi_part_{member} = $middle_part_{member}",
                  "else",
                  f"set lo_whole_{member} = $middle_whole_{member}", f"set lo_part_{member} = $middle_part_{member}",
                  "end", "end"]
    lines += ["end", "end", "end"]

    lines += ["if $tiskew_void = 1", *[f'echo "tiskew {key} void=1"' for key in keys], "else"]
    for member, key in zip(members, keys):
        lines += [f"if $tiskew_good_{member} = 1",
                  f'echo "tiskew {key} pass_whole=$hi_whole_{member} pass_part=$hi_part_{member} '
                  f'fail_whole=$lo_whole_{member} fail_part=$lo_part_{member} reference=$tiskew_reference_{member}"',
                  "else",
                  f'echo "tiskew {key} bad_bracket=1 wide=$tiskew_wide_{member} narrow=$tiskew_narrow_{member} '
                  f'reference_pass=$tiskew_reference_pass_{member} reference=$tiskew_reference_{member}"',
                  "end"]
    return lines + ["end"]


def session_deck(bench, conditions, searches, models, section, netlist, load, max_step=MAX_STEP, title=None):
    """One deck whose control section runs every search of the list in turn."""
    if not searches:
        raise DeckError("a session needs at least one search")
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
        models=models, section=section, netlist=netlist, options=decks.OPTIONS,
        temperature=number(conditions.temperature), voltage=number(conditions.voltage),
        ramp_clock=number(first["ramp_clock"]), ramp_data=number(first["ramp_data"]),
        t_store=number(first["t_store"]), t_fall=number(first["t_fall"]), t_clock=number(first["t_clock"]),
        setup_whole=far_whole, setup_part=far_part, hold_whole=far_whole, hold_part=far_part,
        level_before="0", level_pulse=number(conditions.voltage),
        sources="\n".join(sources), ports=" ".join(ports), output=bench.output.lower(), load=number(load),
        measurements="\n".join(measurements),
    )


@dataclass
class Found:
    """What one search gave."""
    search: Search
    value: float = math.nan       # passing end, seconds
    failing: float = math.nan
    reference: float = math.nan
    converged: bool = False
    status: str = "ok"            # ok, bad bracket, void, reference failed
    notes: tuple = ()
    passed: bool | None = None    # probes only
    delay: float = math.nan       # probes only

    @property
    def width(self):
        return abs(self.value - self.failing)


def read(search, measurement):
    """A Found from one parsed result. Nothing missing turns into a number."""
    fields = measurement.fields
    notes = tuple(measurement.notes)
    if measurement.void:
        return Found(search, status="void", notes=notes)
    if search.kind == "probe":
        return probed(search, fields, notes)
    if fields.get("bad_bracket") == "1":
        status = "reference failed" if fields.get("reference_pass") != "1" else "bad bracket"
        if status == "bad bracket" and fields.get("narrow") == "1" and search.shortest:
            status = "shortest complete pulse passes"
        return Found(search, status=status, notes=notes)
    return bracketed(search, fields, notes)


def probed(search, fields, notes):
    """A Found of one trial at a given point, judged against its reference."""
    return Found(search, reference=float(fields["reference"]), notes=notes,
                 status="ok" if fields["reference_pass"] == "1" else "reference failed",
                 passed=fields["pass"] == "1", delay=float(fields["delay"]))


def bracketed(search, fields, notes):
    """A Found from the two ends of a halved bracket; one wider than 0.05 ps is not converged."""
    value = (float(fields["pass_whole"]) + float(fields["pass_part"])) * PS
    failing = (float(fields["fail_whole"]) + float(fields["fail_part"])) * PS
    found = Found(search, value=value, failing=failing, reference=float(fields["reference"]), notes=notes)
    found.converged = found.width <= CONVERGED
    if not found.converged:
        found.status = "not converged"
    return found


def branch_searches(conditions, edge, slew_clock, slew_data, far_setup, far_hold, pct=10.0):
    """Contour points: setup searched at hold skews closing in on the hold limit, and the reverse."""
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
