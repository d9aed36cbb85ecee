import math
from dataclasses import dataclass, field, replace

from . import deck as decks
from .deck import DeckError, Waveform, number, split_ps

PS = 1e-12
NS = 1e-9

# search settings
FAR_BASE = 2 * NS              # far skew is this plus the constrained pin's ramp
NARROW_BASE = 1 * NS           # narrow end of a cold bracket, plus half the clock ramp
PROOF = 0.01 * PS              # an interpolated trial sits this far beside its estimate
SETTLED = 2 * PROOF            # a search stops once its bracket is this narrow
FINAL_STEP = 0.015 * PS        # the first build's bisection halved down to this
FINE_STEP = 0.001 * PS         # device sensitivities and their baseline halve down to this
CONVERGED = 0.05 * PS          # widest final bracket that counts as converged
EXTRA_TRIALS = 3               # trials allowed beyond the halvings down to CONVERGED
CONTOUR_SETTLED = 0.1 * PS     # far end against its neighbour
KEPT_BAND = 0.10               # share of the swing a kept level may stray
MAX_STEP = 50 * PS
SETTLE = 1 * NS
COMPLETE_MARGIN = 1 * PS
WARM_HALF = 10 * PS            # a warm bracket spans this either side of its seed

ROUNDING = 1e-6                # ps; skews pass through control variables of six digits
FIRST_OFFSET = 4               # the first interpolated trial goes this share of the bracket past its estimate
# whether a method interpolates, and the bracket width at which it stops
METHODS = {"illinois": (True, SETTLED), "halving": (False, SETTLED), "bisection": (False, FINAL_STEP),
           "fine": (False, FINE_STEP)}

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
    """One search of the setup or hold skew with the other skew fixed, of the knee along the diagonal through the
    corner of the far ends, or one probe at both skews."""
    kind: str                 # setup, hold, knee or probe
    edge: str                 # rise: the pulse rises first
    slew_clock: float
    slew_data: float
    partner: float = math.nan  # the fixed skew; for a probe the hold skew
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


def halvings(width, final):
    return max(1, math.ceil(math.log2(width / final)))


def trials_for(width, method="illinois"):
    """Trials allowed inside a bracket: the halvings of the first build's bisection or of the fine search, or the
    halvings down to the convergence bound and three more."""
    if method not in METHODS:
        raise DeckError(f"unknown search method {method!r}")
    if method in ("bisection", "fine"):
        return halvings(width, METHODS[method][1])
    return halvings(width, CONVERGED) + EXTRA_TRIALS


def cold(conditions, kind, edge, slew_clock, slew_data, partner=None, pct=10.0, method="illinois"):
    """A search from the cold bracket, with the partner skew at the far skew unless given."""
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
    """The knee search: an offset added to both far ends, from the corner or the shortest complete pulse on the
    diagonal out to where one skew reaches the far skew."""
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
        f"if extreme {compare} {number(band)}",
        f"set tiskew_kept_{member} = 1",
        f"if delay <= {limit}",
        f"set tiskew_pass_{member} = 1",
        "end",
        "end",
        "end",
    ]


def transient_lines(t_stop, max_step):
    """One transient, leaving tiskew_ran at 1 when it reached its stop time, 0 when it aborted on the way and -1
    when it made no plot at all (a model fatal)."""
    complete = number(t_stop * (1 - 1e-6))
    return ['set tiskew_before = "$curplot"', "reset", f"tran 1p {number(t_stop)} 0 {number(max_step)}",
            'set tiskew_after = "$curplot"', 'strcmp tiskew_same "$tiskew_before" "$tiskew_after"',
            "let runs = $tiskew_runs + 1", 'set tiskew_runs = "$&runs"',
            "set tiskew_ran = 0", "if $tiskew_same = 0", "set tiskew_ran = -1", "else",
            "let rows = length(time)", "if rows > 0", "let last = time[rows - 1]", f"if last >= {complete}",
            "set tiskew_ran = 1", "end", "end", "end"]


def retried_lines(t_stop, max_step):
    """One transient, run once more with a quarter of the step where it aborts; tiskew_ran is 1 only when one of
    the two reached its stop time."""
    return [*transient_lines(t_stop, max_step),
            "if $tiskew_ran = 0", 'echo "tiskew aborted retry=1"', "destroy all",
            *transient_lines(t_stop, max_step / 4),
            "if $tiskew_ran = 0", 'echo "tiskew aborted retry=2"', "end", "end"]


def trial_lines(t_stop, max_step, judges, limits):
    """One transient judged for every member of a search group; judges[n](limit) gives member n's lines.
    A second abort of the transient voids the group."""
    lines = ["if $tiskew_void = 0"]
    for member in range(len(judges)):
        lines += [f"set tiskew_pass_{member} = 0", f"set tiskew_kept_{member} = 0", f"set tiskew_delay_{member} = -1"]
    lines += retried_lines(t_stop, max_step) + ["if $tiskew_ran < 1", "set tiskew_void = 1", "else"]
    for judge, limit in zip(judges, limits):
        lines += judge(limit)
    return lines + ["end", "destroy all", "end"]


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
            lines += [f"let {name}_knee = ({whole}) + ({part}) + {number(end / PS)}", *_split(f"{name}_knee", f"{name}_knee"),
                      f"alterparam {name}_whole = ${name}_knee_whole", f"alterparam {name}_part = ${name}_knee_part"]
        return lines

    return lines + lockstep([key], [search.wide], [search.narrow], [search.pct], search.trials, reference, ends, assign,
                            trial, method=search.method, seeds=[search.seed])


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


def _split(name, target):
    """Set target_whole and target_part from the vector name, in picoseconds."""
    return [f"let {name}_whole = floor({name})", f"let {name}_part = {name} - {name}_whole",
            f'set {target}_whole = "$&{name}_whole"', f'set {target}_part = "$&{name}_part"']


def _reciprocal(member, pct, target):
    """Set target to the reciprocal pushout of the trial just run less that of the criterion, where the output
    was captured, kept its level and came later than the reference; otherwise leave has_target at 0."""
    return [f"set has_{target} = 0", f"if $tiskew_kept_{member} = 1",
            f"let pushout = ($tiskew_delay_{member}) / ($tiskew_reference_{member}) - 1", "if pushout > 0",
            f"let reciprocal = 1 / pushout - {number(100 / pct)}", f'set {target} = "$&reciprocal"',
            f"set has_{target} = 1", "end", "end"]


def _choose(member, stop, interpolate):
    """Place the next trial of one member, or mark it done once its bracket is narrow enough or its count is spent."""
    m = member
    proof, slack = number(PROOF / PS), number(PROOF / PS + ROUNDING)
    lines = [f"set active_{m} = 0",
             f"if $tiskew_good_{m} = 1", f"if $done_{m} = 0",
             f"let low = ($lo_whole_{m}) + ($lo_part_{m})", f"let high = ($hi_whole_{m}) + ($hi_part_{m})",
             "let width = high - low",
             f"if width <= {number(stop / PS + ROUNDING)}", f"set done_{m} = 1", "end",
             f"if $done_{m} = 0", f"if $count_{m} < $trials_{m}",
             f"set active_{m} = 1", "set tiskew_busy = 1", f'set width_{m} = "$&width"',
             f"let count = $count_{m} + 1", f'set count_{m} = "$&count"',
             "let middle = low + width / 2", "let trial = middle", f"set interpolated_{m} = 0",
             f"set illinois_{m} = 0"]
    if interpolate:
        lines += [f"if $halve_{m} = 0",

                  # a new illinois estimate on the reciprocal pushout, settled once it moves by half a proof trial
                  f"if $proving_{m} = 0", f"if $has_high_{m} = 1", f"if $has_low_{m} = 1",
                  f"set interpolated_{m} = 1", f"set illinois_{m} = 1",
                  f"let estimate = low + width * ($low_{m}) / (($low_{m}) - ($high_{m}))",
                  f"let offset = width / {FIRST_OFFSET}",
                  f"if $estimated_{m} = 1",
                  f"let offset = 2 * abs(estimate - ($estimate_{m}_whole) - ($estimate_{m}_part))",
                  f"if offset <= {proof}", f"set proving_{m} = 1", "end",
                  "end",
                  *_split("estimate", f"estimate_{m}"), f"set estimated_{m} = 1",

                  # past the estimate toward the farther end, so that a right estimate halves the bracket
                  f"if $proving_{m} = 0",
                  "if estimate - low < high - estimate",
                  "let trial = estimate + offset", f"if trial > middle + {proof}", f"let trial = middle + {proof}", "end",
                  "else",
                  "let trial = estimate - offset", f"if trial < middle - {proof}", f"let trial = middle - {proof}", "end",
                  "end", "end",
                  "end", "end", "end",

                  # a settled estimate or a seed is proved by a trial 0.01 ps on each side, the farther side first
                  f"if $proving_{m} = 1",
                  f"set interpolated_{m} = 1", f"set illinois_{m} = 0",
                  # a seed that proves wrong is no interpolation, so it leaves interpolation on
                  f"if $seeded_{m} = 1", f"set interpolated_{m} = 0", "end",
                  f"let estimate = ($estimate_{m}_whole) + ($estimate_{m}_part)",
                  f"if high - estimate <= {slack}", f"let trial = estimate - {proof}", "else",
                  f"if estimate - low <= {slack}", f"let trial = estimate + {proof}", "else",
                  "if estimate - low < high - estimate", f"let trial = estimate + {proof}", "else",
                  f"let trial = estimate - {proof}", "end",
                  "end", "end",
                  "end",
                  "end"]
    lines += _split("trial", f"trial_{m}")
    return lines + ["end", "end", "end", "end"]


def _update(member, pct):
    """Move one bracket end to the trial just run, keep its reciprocal pushout, and apply the Illinois, proof and
    halving rules."""
    m = member
    return [f"if $active_{m} = 1",
            f"let above = ($trial_{m}_whole) + ($trial_{m}_part) - ($estimate_{m}_whole) - ($estimate_{m}_part)",
            f"if $tiskew_pass_{m} = 1",
            f"set hi_whole_{m} = $trial_{m}_whole", f"set hi_part_{m} = $trial_{m}_part",
            *_reciprocal(m, pct, f"high_{m}"),
            f"if $illinois_{m} = 1", f"if $side_{m} = 1", f"if $has_low_{m} = 1", f"let halved = ($low_{m}) / 2",
            f'set low_{m} = "$&halved"', "end", "end", f"set side_{m} = 1", "else", f"set side_{m} = 0", "end",
            "if above < 0", f"set proving_{m} = 0", f"set seeded_{m} = 0", "end",
            "else",
            f"set lo_whole_{m} = $trial_{m}_whole", f"set lo_part_{m} = $trial_{m}_part",
            *_reciprocal(m, pct, f"low_{m}"),
            f"if $illinois_{m} = 1", f"if $side_{m} = -1", f"if $has_high_{m} = 1", f"let halved = ($high_{m}) / 2",
            f'set high_{m} = "$&halved"', "end", "end", f"set side_{m} = -1", "else", f"set side_{m} = 0", "end",
            "if above > 0", f"set proving_{m} = 0", f"set seeded_{m} = 0", "end",
            "end",
            # an interpolated trial that leaves more than half the bracket and a proof trial ends interpolation
            f"if $interpolated_{m} = 1",
            f"let width = ($hi_whole_{m}) + ($hi_part_{m}) - ($lo_whole_{m}) - ($lo_part_{m})",
            f"if width > ($width_{m}) / 2 + {number(PROOF / PS + ROUNDING)}", f"set halve_{m} = 1", "end",
            "end",
            "end"]


def lockstep(keys, wides, narrows, pcts, trials, reference, ends, assign, trial, known=None, method="illinois",
             seeds=None):
    """Control lines of one or more searches that share every transient, each checking and closing its own bracket.
    reference sets the skews of the reference trial, ends(values) sets every member's skew in seconds,
    assign(member, whole, part) one member's skew in picoseconds, and trial(limits) runs one transient.
    trials gives each member's count of trials inside its bracket. Given known reference delays, the reference
    trial is left out. A member's seed in seconds, where it has one, is proved before anything is interpolated."""
    if method not in METHODS:
        raise DeckError(f"unknown search method {method!r}")
    interpolate, stop = METHODS[method]
    members = range(len(keys))
    trials = [trials] * len(keys) if isinstance(trials, int) else list(trials)
    seeds = [math.nan] * len(keys) if seeds is None else list(seeds)
    limits = [f"$tiskew_limit_{member}" for member in members]
    lines = ["set tiskew_runs = 0"]
    if known is None:
        lines += reference + trial(["1"] * len(keys)) + reference_lines(pcts)
    else:
        lines += known_lines(known, pcts)
    lines += ends(wides) + trial(limits) + [f"set tiskew_wide_{member} = $tiskew_pass_{member}" for member in members]
    for member, pct in zip(members, pcts):
        lines += _reciprocal(member, pct, f"high_{member}")
    lines += ends(narrows) + trial(limits) + [f"set tiskew_narrow_{member} = $tiskew_pass_{member}" for member in members]
    for member, pct in zip(members, pcts):
        lines += _reciprocal(member, pct, f"low_{member}")
    lines.append("set tiskew_any = 0")
    for member, wide, narrow, count, seed in zip(members, wides, narrows, trials, seeds):
        wide_whole, wide_part = split_ps(wide)
        narrow_whole, narrow_part = split_ps(narrow)
        seeded = interpolate and math.isfinite(seed) and narrow + PROOF < seed < wide - PROOF
        seed_whole, seed_part = split_ps(seed if seeded else narrow)
        lines += [f"set estimate_{member}_whole = {seed_whole}", f"set estimate_{member}_part = {seed_part}",
                  f"set estimated_{member} = {int(seeded)}", f"set proving_{member} = {int(seeded)}",
                  f"set seeded_{member} = {int(seeded)}"]
        lines += [f"set hi_whole_{member} = {wide_whole}", f"set hi_part_{member} = {wide_part}",
                  f"set lo_whole_{member} = {narrow_whole}", f"set lo_part_{member} = {narrow_part}",
                  f"set trials_{member} = {count}", f"set count_{member} = 0", f"set done_{member} = 0",
                  f"set side_{member} = 0", f"set halve_{member} = {0 if interpolate else 1}",
                  f"set tiskew_good_{member} = 0",
                  f"if $tiskew_wide_{member} = 1", f"if $tiskew_narrow_{member} = 0",
                  f"if $tiskew_reference_pass_{member} = 1",
                  f"set tiskew_good_{member} = 1", "set tiskew_any = 1",
                  "end", "end", "end"]

    # each member places its own trial in every shared transient until all are done or spent
    lines += ["if $tiskew_any = 1", f"repeat {max(trials)}", "set tiskew_busy = 0", "if $tiskew_void = 0"]
    for member in members:
        lines += _choose(member, stop, interpolate)
    lines += ["end", "if $tiskew_busy = 0", "break", "end"]
    for member in members:
        lines += [f"if $active_{member} = 1", *assign(member, f"$trial_{member}_whole", f"$trial_{member}_part"), "end"]
    lines += trial(limits)
    for member, pct in zip(members, pcts):
        lines += _update(member, pct)
    lines += ["end", "end"]

    lines += ["if $tiskew_void = 1", *[f'echo "tiskew {key} void=1 transients=$tiskew_runs"' for key in keys], "else"]
    for member, key in zip(members, keys):
        lines += [f"if $tiskew_good_{member} = 1",
                  f'echo "tiskew {key} pass_whole=$hi_whole_{member} pass_part=$hi_part_{member} '
                  f'fail_whole=$lo_whole_{member} fail_part=$lo_part_{member} reference=$tiskew_reference_{member} '
                  f'trials=$count_{member} transients=$tiskew_runs"',
                  "else",
                  f'echo "tiskew {key} bad_bracket=1 wide=$tiskew_wide_{member} narrow=$tiskew_narrow_{member} '
                  f'reference_pass=$tiskew_reference_pass_{member} reference=$tiskew_reference_{member} '
                  f'transients=$tiskew_runs"',
                  "end"]
    return lines + ["end"]


def session_deck(bench, conditions, searches, models, section, netlist, load, max_step=MAX_STEP, title=None):
    """One deck whose control section runs every search of the list in turn."""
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
    transients: int = 0           # run by the search, retries included
    aborts: int = 0               # transients that aborted and were run again

    @property
    def width(self):
        return abs(self.value - self.failing)


def read(search, measurement):
    """A Found from one parsed result. Nothing missing turns into a number."""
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


def counts(measurement):
    transients = measurement.fields.get("transients")
    return dict(transients=int(float(transients)) if transients is not None else 0, aborts=measurement.aborts)


def voided(search, measurement):
    """A search that a model fatal or a second abort of one transient voided."""
    status = "aborted twice" if measurement.aborts >= 2 else "void"
    return Found(search, status=status, notes=tuple(measurement.notes), **counts(measurement))


def probed(search, fields, notes):
    """A Found of one trial at a given point, judged against its reference."""
    return Found(search, reference=float(fields["reference"]), notes=notes,
                 status="ok" if fields["reference_pass"] == "1" else "reference failed",
                 passed=fields["pass"] == "1", delay=float(fields["delay"]))


def bracketed(search, fields, notes, counted=None):
    """A Found from the two ends of a closed bracket; one wider than 0.05 ps is not converged."""
    value = (float(fields["pass_whole"]) + float(fields["pass_part"])) * PS
    failing = (float(fields["fail_whole"]) + float(fields["fail_part"])) * PS
    found = Found(search, value=value, failing=failing, reference=float(fields["reference"]), notes=notes,
                  **(counted or {}))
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
