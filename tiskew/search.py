import math
from dataclasses import dataclass

from .spice.deck import PS, DeckError, number, split_ps

# search settings
PROOF = 0.01 * PS              # an interpolated trial sits this far beside its estimate
SETTLED = 2 * PROOF            # a search stops once its bracket is this narrow
FINAL_STEP = 0.015 * PS        # the first build's bisection halved down to this
FINE_STEP = 0.001 * PS         # device sensitivities and their baseline halve down to this
CONVERGED = 0.05 * PS          # widest final bracket that counts as converged
EXTRA_TRIALS = 3               # trials allowed beyond the halvings down to CONVERGED
KEPT_BAND = 0.10               # share of the swing a kept level may stray
ROUNDING = 1e-6                # ps, as skews pass through control variables of six digits
FIRST_OFFSET = 4               # the first interpolated trial goes this share of the bracket past its estimate

# interpolation and stop width
METHODS = {"illinois": (True, SETTLED), "halving": (False, SETTLED), "bisection": (False, FINAL_STEP),
           "fine": (False, FINE_STEP)}


def halvings(width, final):
    return max(1, math.ceil(math.log2(width / final)))


def trials_for(width, method="illinois"):
    if method not in METHODS:
        raise DeckError(f"unknown search method {method!r}")
    if method in ("bisection", "fine"):
        return halvings(width, METHODS[method][1])
    return halvings(width, CONVERGED) + EXTRA_TRIALS


def judge_lines(conditions, member, output, edge, t_stop, limit, clock, watch, before=(), until=None):
    """Judges one output of the last transient into tiskew_pass_N, tiskew_kept_N and tiskew_delay_N (seconds)."""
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
    """One transient that leaves tiskew_ran at 1 when complete, 0 when aborted and -1 without a plot (a model fatal)."""
    complete = number(t_stop * (1 - 1e-6))
    return ['set tiskew_before = "$curplot"', "reset", f"tran 1p {number(t_stop)} 0 {number(max_step)}",
            'set tiskew_after = "$curplot"', 'strcmp tiskew_same "$tiskew_before" "$tiskew_after"',
            "let runs = $tiskew_runs + 1", 'set tiskew_runs = "$&runs"',
            "set tiskew_ran = 0", "if $tiskew_same = 0", "set tiskew_ran = -1", "else",
            "let rows = length(time)", "if rows > 0", "let last = time[rows - 1]", f"if last >= {complete}",
            "set tiskew_ran = 1", "end", "end", "end"]


def retried_lines(t_stop, max_step):
    return [*transient_lines(t_stop, max_step),
            "if $tiskew_ran = 0", 'echo "tiskew aborted retry=1"', "destroy all",
            *transient_lines(t_stop, max_step / 4),
            "if $tiskew_ran = 0", 'echo "tiskew aborted retry=2"', "end", "end"]


def trial_lines(t_stop, max_step, judges, limits):
    """One transient judged for every member of a group, where a second abort voids the whole group."""
    lines = ["if $tiskew_void = 0"]
    for member in range(len(judges)):
        lines += [f"set tiskew_pass_{member} = 0", f"set tiskew_kept_{member} = 0", f"set tiskew_delay_{member} = -1"]
    lines += retried_lines(t_stop, max_step) + ["if $tiskew_ran < 1", "set tiskew_void = 1", "else"]
    for judge, limit in zip(judges, limits):
        lines += judge(limit)
    return lines + ["end", "destroy all", "end"]


def reference_lines(pcts):
    lines = []
    for member, pct in enumerate(pcts):
        lines += [f'set tiskew_reference_{member} = "$tiskew_delay_{member}"',
                  f"set tiskew_reference_pass_{member} = $tiskew_pass_{member}",
                  f"let limit = $tiskew_reference_{member} * {number(1 + pct / 100)}",
                  f'set tiskew_limit_{member} = "$&limit"']
    return lines


def known_lines(references, pcts):
    """In place of the reference trial, from reference delays in seconds that an earlier search measured."""
    lines = []
    for member, (reference, pct) in enumerate(zip(references, pcts)):
        lines += [f'set tiskew_reference_{member} = "{number(reference)}"', f"set tiskew_reference_pass_{member} = 1",
                  f"let limit = {number(reference)} * {number(1 + pct / 100)}", f'set tiskew_limit_{member} = "$&limit"']
    return lines


def split_lines(name, target):
    """Sets target_whole and target_part from the vector name, in picoseconds."""
    return [f"let {name}_whole = floor({name})", f"let {name}_part = {name} - {name}_whole",
            f'set {target}_whole = "$&{name}_whole"', f'set {target}_part = "$&{name}_part"']


def _reciprocal(member, pct, target):
    """Sets target to the reciprocal pushout less the criterion's, and has_target to 1 only for a kept, late output."""
    return [f"set has_{target} = 0", f"if $tiskew_kept_{member} = 1",
            f"let pushout = ($tiskew_delay_{member}) / ($tiskew_reference_{member}) - 1", "if pushout > 0",
            f"let reciprocal = 1 / pushout - {number(100 / pct)}", f'set {target} = "$&reciprocal"',
            f"set has_{target} = 1", "end", "end"]


def _choose(member, stop, interpolate):
    """Places one member's next trial, or marks it done once its bracket is narrow or its trials are spent."""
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

                  # illinois estimate
                  f"if $proving_{m} = 0", f"if $has_high_{m} = 1", f"if $has_low_{m} = 1",
                  f"set interpolated_{m} = 1", f"set illinois_{m} = 1",
                  f"let estimate = low + width * ($low_{m}) / (($low_{m}) - ($high_{m}))",
                  f"let offset = width / {FIRST_OFFSET}",
                  f"if $estimated_{m} = 1",
                  f"let offset = 2 * abs(estimate - ($estimate_{m}_whole) - ($estimate_{m}_part))",
                  f"if offset <= {proof}", f"set proving_{m} = 1", "end",
                  "end",
                  *split_lines("estimate", f"estimate_{m}"), f"set estimated_{m} = 1",

                  # past the estimate toward the farther end, so that a right estimate halves the bracket
                  f"if $proving_{m} = 0",
                  "if estimate - low < high - estimate",
                  "let trial = estimate + offset", f"if trial > middle + {proof}", f"let trial = middle + {proof}", "end",
                  "else",
                  "let trial = estimate - offset", f"if trial < middle - {proof}", f"let trial = middle - {proof}", "end",
                  "end", "end",
                  "end", "end", "end",

                  # proof trials, farther side first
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
    lines += split_lines("trial", f"trial_{m}")
    return lines + ["end", "end", "end", "end"]


def _update(member, pct):
    """Moves one bracket end to the trial just run and applies the Illinois, proof and halving rules."""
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
            # fall back to halving
            f"if $interpolated_{m} = 1",
            f"let width = ($hi_whole_{m}) + ($hi_part_{m}) - ($lo_whole_{m}) - ($lo_part_{m})",
            f"if width > ($width_{m}) / 2 + {number(PROOF / PS + ROUNDING)}", f"set halve_{m} = 1", "end",
            "end",
            "end"]


def lockstep(keys, wides, narrows, pcts, trials, reference, ends, assign, trial, known=None, method="illinois",
             seeds=None):
    """Control lines of searches that share every transient. ends(values) sets every skew in seconds, and
    assign(member, whole, part) sets one in picoseconds. A seed (seconds) is proved before anything is interpolated."""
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

    # shared trials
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

    # results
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


@dataclass
class Found:
    search: object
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


def counts(measurement):
    transients = measurement.fields.get("transients")
    return dict(transients=int(float(transients)) if transients is not None else 0, aborts=measurement.aborts)


def voided(search, measurement):
    status = "aborted twice" if measurement.aborts >= 2 else "void"
    return Found(search, status=status, notes=tuple(measurement.notes), **counts(measurement))


def bracketed(search, fields, notes, counted=None):
    value = (float(fields["pass_whole"]) + float(fields["pass_part"])) * PS
    failing = (float(fields["fail_whole"]) + float(fields["fail_part"])) * PS
    found = Found(search, value=value, failing=failing, reference=float(fields["reference"]), notes=notes,
                  **(counted or {}))
    found.converged = found.width <= CONVERGED
    if not found.converged:
        found.status = "not converged"
    return found


def has_value(found):
    return found.status == "ok" and math.isfinite(found.value)


def state(found):
    return "ok without a finite value" if found.status == "ok" and not has_value(found) else found.status


def two_rounds(wanted, run, again, label, suffix):
    """Results by key, where again(search, result) gives a search for a second round, or None to keep the result."""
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
