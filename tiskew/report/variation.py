import math
import statistics

from ..spice import deck
from ..variation import devices as devices_module, models, montecarlo
from ..search import FINE_STEP

PS = deck.PS


def eq2_key(section):
    return f"spec:proof:{section}/eq2-against-monte-carlo"


def montecarlo_key(found):
    timing_type, table = found.arc
    return f"spec:montecarlo:{found.cell}/{found.pin}/{timing_type}/{table}"


def _covers(intervals):
    return all(intervals[polarity].low <= min(models.GRID_NM) and intervals[polarity].high >= max(models.GRID_NM)
               for polarity in models.POLARITIES)


def montecarlo_record(found, section, points, outside, measured, pending):
    """The record of one arc's Monte Carlo run, with each verdict against the list of unmet figures."""
    messages, status = [], 0
    timing_type, table = found.arc
    nominal = found.measured[(0, 0)].value
    box = tuple((found.intervals[polarity].low, found.intervals[polarity].high) for polarity in models.POLARITIES)
    responses, predicted, draws, problems = {}, {}, [], []
    for index, (point, result) in sorted(measured.items()):
        value = (result.value - nominal) / PS if result.status == "ok" and math.isfinite(result.value) else None
        if value is None:
            problems.append(f"draw {index} at NMOS {point[0]:+.3f} nm, PMOS {point[1]:+.3f} nm has no value ({result.status})")
        responses[index] = value
        predicted[index] = found.fit.predict(*point)
        draws.append({"index": index, "nmos_nm": point[0], "pmos_nm": point[1], "value_ps": value,
                      "fitted_ps": predicted[index], "status": result.status, "transients": result.transients})
    worst_index, worst_error, within = montecarlo.paired(predicted, responses)
    record = {"cell": found.cell, "pin": found.pin, "kind": found.kind, "edge": found.edge, "timing_type": timing_type,
              "table": table, "section": section, "seed": montecarlo.SEED, "draws": len(points),
              "sigma_nm": montecarlo.SIGMA_NM, "chunk": montecarlo.CHUNK,
              "slew_clock_ps": found.slew_clock / PS, "slew_data_ps": found.slew_data / PS, "nominal_ps": nominal / PS,
              "box_nm": {polarity: list(bounds) for polarity, bounds in zip(models.POLARITIES, box)},
              "valid": len(measured), "outside": len(outside),
              "outside_pmos": sum("PMOS" in reason for reason in outside.values()),
              "outside_nmos": sum("NMOS" in reason for reason in outside.values()),
              "worst_draw": {"index": worst_index, "error_ps": worst_error,
                             "point_nm": list(measured[worst_index][0]) if worst_index in measured else None},
              "within": within, "problems": problems, "draw_results": draws,
              "transients": statistics.fmean(entry["transients"] for entry in draws) if draws else math.nan}
    if not within:
        messages.append(f"{found.key}: the fit misses Monte Carlo draw {worst_index} by {worst_error:.3f} ps, beyond "
                        f"{montecarlo.PAIRED_PS:g} ps")
        status = 1
    if problems:
        messages += [f"{found.key}: {problem}" for problem in problems]
        return record, messages, 1

    truncated = montecarlo.truncated_variance(found.fit.coefficients, montecarlo.SIGMA_NM, montecarlo.SIGMA_NM, box)
    result = montecarlo.summarise(responses, found.split.third, truncated)
    alarms = montecarlo.false_alarms(found.fit.coefficients, box)
    record |= {"sample_ps2": result.variance, "interval_ps2": [result.low, result.high],
               "confidence": result.confidence, "resolution": list(result.resolution),
               "eq2_ps2": result.eq2, "eq2_inside": result.eq2_inside,
               "truncated_ps2": result.truncated, "truncated_inside": result.truncated_inside,
               "false_alarms": {"seeds": alarms.seeds, "above": alarms.above, "below": alarms.below,
                                "share": alarms.share},
               "first_ps2": found.split.first, "covers_grid": _covers(found.intervals)}

    # the truncated figure is the one these draws can test
    key = montecarlo_key(found)
    if not result.truncated_inside and key not in pending:
        messages.append(f"{key}: the exact variance of the fitted cubic over the valid region, {truncated:.4g} ps², "
                        f"lies outside the interval [{result.low:.4g}, {result.high:.4g}] ps², and it is not on "
                        f"signoff/pending")
        status = 1
    elif result.truncated_inside and key in pending:
        messages.append(f"{key}: the truncated figure lies inside the interval, so it must leave signoff/pending")
        status = 1
    else:
        messages.append(f"{key}: the truncated figure {truncated:.4g} ps² lies "
                        f"{'inside' if result.truncated_inside else 'outside'} [{result.low:.4g}, {result.high:.4g}] ps²")

    # equation 2 assumes the whole Gaussian, so it is tested only where the valid region covers the grid
    key = eq2_key(section)
    if not record["covers_grid"] and key not in pending:
        messages.append(f"the valid region does not cover the grid, so {key} must stand on signoff/pending")
        status = 1
    elif record["covers_grid"] and key in pending and result.eq2_inside:
        messages.append(f"the valid region covers the grid and equation 2 lies inside, so {key} must leave signoff/pending")
        status = 1
    elif record["covers_grid"] and not result.eq2_inside and key not in pending:
        messages.append(f"equation 2 lies outside the interval over a region that covers the grid, and {key} is not "
                        f"on signoff/pending")
        status = 1
    return record, messages, status


def _value(value, digits=4):
    return "n/a" if value is None or not math.isfinite(value) else f"{value:.{digits}g}"


def _inside(record, name):
    return "inside" if record[f"{name}_inside"] else "outside"


def render_montecarlo(record, command, revision):
    box = record["box_nm"]
    lines = [f"# {record['cell']} Monte Carlo of {record['pin']} {record['timing_type']} {record['table']}", "",
             f"Written by `{command}` at {revision}, at the {record['section']} corner and slews of "
             f"{record['slew_clock_ps']:g} ps (clock) and {record['slew_data_ps']:g} ps (data). {record['draws']} pairs "
             f"of drawn-length offsets are drawn from `numpy.random.default_rng({record['seed']})`, each from "
             f"N(0, ({record['sigma_nm']:g} nm)²), and applied as the BSIM4 XL of every NMOS and every PMOS. A draw "
             f"outside the valid intervals (NMOS {box['nmos'][0]:+g} nm to {box['nmos'][1]:+g} nm, PMOS "
             f"{box['pmos'][0]:+g} nm to {box['pmos'][1]:+g} nm) is counted and not simulated. The valid draws run in "
             f"sessions of the fixed chunks of {record['chunk']} draws, each a far-end search about its fitted value.",
             "", "| figure | value |", "|---|---|",
             f"| draws | {record['draws']} |",
             f"| valid, simulated | {record['valid']} |",
             f"| outside the valid intervals | {record['outside']} (NMOS side {record['outside_nmos']}, PMOS side "
             f"{record['outside_pmos']}) |",
             f"| transients a search | {_value(record['transients'], 3)} |"]
    worst = record["worst_draw"]
    point = worst["point_nm"]
    at = f" at draw {worst['index']} (NMOS {point[0]:+.3f} nm, PMOS {point[1]:+.3f} nm)" if point else ""
    lines.append(f"| worst draw against the fit | {_value(worst['error_ps'], 3)} ps{at}, bound "
                 f"{montecarlo.PAIRED_PS:g} ps |")
    if "sample_ps2" in record:
        low, high = record["interval_ps2"]
        share = 100 * (1 - record["first_ps2"] / record["eq2_ps2"])
        alarms = record["false_alarms"]
        lines += [f"| sample variance of the valid draws (ps²) | {_value(record['sample_ps2'])} |",
                  f"| two-sided {100 * record['confidence']:g} % chi-square interval (ps²) | {_value(low)} to {_value(high)} |",
                  f"| interval against the sample variance | {100 * record['resolution'][0]:+.1f} % to "
                  f"{100 * record['resolution'][1]:+.1f} % |",
                  f"| equation 2 over the whole Gaussian (ps²) | {_value(record['eq2_ps2'])}, {_inside(record, 'eq2')} |",
                  f"| exact variance of the fitted cubic over the valid region (ps²) | {_value(record['truncated_ps2'])}, "
                  f"{_inside(record, 'truncated')} |",
                  f"| seeds drawn on the fitted cubic in place of ngspice | {alarms['seeds']} |",
                  f"| share of those seeds with the truncated figure outside its interval | "
                  f"{100 * alarms['share']:.2f} % ({alarms['above']} above, {alarms['below']} below) |",
                  "", f"The interval spans {100 * record['resolution'][0]:+.1f} % to {100 * record['resolution'][1]:+.1f} % "
                  f"of the sample variance, which is what this test can resolve. The nonlinear share of equation 2 for "
                  f"this arc is {share:.2f} %, so the draws cannot tell equation 2 from its first-order term. Equation 2 "
                  f"integrates the cubic over the whole Gaussian, while the draws cover the valid region only, so the "
                  f"truncated figure is the one the draws test"
                  + (", and equation 2 against the draws stays on the list of unmet figures." if not record["covers_grid"] else ".")
                  + f" A {100 * record['confidence']:g} % interval misses the true variance by chance at about one seed "
                  f"in {1 / (1 - record['confidence']):.0f}, so a miss at the committed seed is weighed against the share "
                  f"of seeds in the table whose truncated figure falls outside when the draws are taken on the fitted "
                  f"cubic itself."]
    for problem in record["problems"]:
        lines.append(f"- {problem}")
    return "\n".join(lines) + "\n"


# device sensitivities

def devices_key(found, polarity):
    timing_type, table = found.arc
    return f"spec:devices:{found.cell}/{found.pin}/{timing_type}/{table}/{polarity}"


def devices_record(found, listed, measured, pending):
    """Each transistor's sensitivity and interaction for one arc, the sums of each polarity against A and B beside
    the shift of all at once, and their verdicts."""
    messages, status = [], 0
    timing_type, table = found.arc
    entries = devices_module.sensitivities(listed, measured)
    sums = devices_module.sums(entries, found.fit.coefficients, measured)
    base = devices_module.baseline(measured)
    record = {"kind": found.kind, "edge": found.edge, "timing_type": timing_type, "table": table,
              "baseline_ps": base.mean, "baseline_centres_ps": list(base.values), "baseline_spread_ps": base.spread,
              "search_sigma_ps": base.sigma,
              "transients": statistics.fmean(result.transients for result in measured.values()),
              "devices": [{"device": entry.device.instance, "model": entry.device.model, "polarity": entry.polarity,
                           "width_um": entry.device.width, "shift_ps": entry.shift,
                           "sensitivity_ps_per_nm": entry.per_nm, "ranked_ps": entry.ranked,
                           "interaction_ps": entry.interaction, "interaction_noise_ps": entry.noise}
                          for entry in devices_module.ranking(entries)],
              "sums": {}}
    for polarity, found_sum in sums.items():
        record["sums"][polarity] = {"count": found_sum.count, "total_ps": found_sum.total,
                                    "expected_ps": found_sum.expected, "tolerance_ps": found_sum.tolerance,
                                    "error_ps": found_sum.error, "met": found_sum.met,
                                    "noise_ps": found_sum.noise, "together_ps": found_sum.together,
                                    "gap_ps": found_sum.gap, "gap_noise_ps": found_sum.gap_noise,
                                    "interacts": found_sum.interacts,
                                    "interacting": [[entry.device.instance, entry.interaction]
                                                    for entry in devices_module.interacting(entries, polarity)]}
        key = devices_key(found, polarity)
        said = (f"{found_sum.count} {polarity.upper()} shifts sum to {found_sum.total:.4f} ps against "
                f"{found_sum.expected:.4f} ps from the fit, within {found_sum.tolerance:.4f} ps")
        if not found_sum.met and key not in pending:
            messages.append(f"{key}: {said} is missed by {abs(found_sum.error):.4f} ps, and it is not on signoff/pending")
            status = 1
        elif found_sum.met and key in pending:
            messages.append(f"{key}: {said} holds, so it must leave signoff/pending")
            status = 1
        else:
            messages.append(f"{key}: {said} {'holds' if found_sum.met else 'is missed, listed'}")
    return record, messages, status


def _arc_name(record):
    return f"{record['timing_type']} {record['table']}"


def render_devices(cell, pin, records, command, revision, count=5):
    centres = ", ".join(f"{move:+g}" for move in devices_module.CENTRES[1:])
    fine = FINE_STEP / PS
    lines = [f"# {cell} device sensitivities of {pin}", "",
             f"Written by `{command}` at {revision}. Each transistor's drawn length is raised by "
             f"{devices_module.STEP_NM:g} nm in a copy of the kit's netlist, and the far end is searched to {fine:g} ps "
             f"at the transient settings for differenced searches (`{deck.FINE_OPTIONS}`). The baseline is the mean of {len(devices_module.CENTRES)} searches "
             f"whose brackets are centred on the nominal far end and moved by {centres} ps, and their scatter gives "
             f"the noise of one search (at least that of a uniform error over one {fine:g} ps bracket). Each polarity is "
             f"also searched with all its transistors drawn longer at once and, for each transistor, with all but that "
             f"one. The shifts of each polarity are summed and held against the fitted A (NMOS) or B (PMOS) over one "
             f"step, within |C| h²/2 (|D| for PMOS) plus {fine:g} ps for each transistor and the baseline. Devices are "
             f"ranked by sensitivity times {devices_module.RANK_NM:g} nm.", "",
             "## Sums against the fit", "",
             "| arc | polarity | transistors | sum of shifts (ps) | fitted A h or B h (ps) | sum less fitted (ps) | bound (ps) | verdict |",
             "|---|---|---|---|---|---|---|---|"]
    for record in records:
        for polarity, entry in record["sums"].items():
            lines.append(f"| {_arc_name(record)} | {polarity.upper()} | {entry['count']} | {entry['total_ps']:.4f} | "
                         f"{entry['expected_ps']:.4f} | {entry['error_ps']:+.4f} | {entry['tolerance_ps']:.4f} | "
                         f"{'within' if entry['met'] else 'missed'} |")

    lines += ["", "## Interaction", "",
              f"A transistor's interaction is the shift of its whole polarity at once, less that of all but this one, "
              f"less its own shift. The transistors of a polarity are taken to interact where the shift of all at once "
              f"differs from the sum of single shifts by more than {devices_module.INTERACTING:g} times the noise of "
              f"that difference. Each noise figure is one sigma, propagated from the noise of one search.", "",
              "| arc | polarity | sum of shifts (ps) | noise of the sum (ps) | all at once (ps) | all at once less sum (ps) | noise of the difference (ps) | interaction | largest interactions (ps) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        for polarity, entry in record["sums"].items():
            largest = ", ".join(f"{name} {value:+.4f}" for name, value in entry["interacting"])
            lines.append(f"| {_arc_name(record)} | {polarity.upper()} | {entry['total_ps']:.4f} | "
                         f"{entry['noise_ps']:.4f} | {entry['together_ps']:.4f} | {entry['gap_ps']:+.4f} | "
                         f"{entry['gap_noise_ps']:.4f} | {'beyond the noise' if entry['interacts'] else 'within the noise'} | "
                         f"{largest} |")

    lines += ["", "## Baseline", "",
              "| arc | baseline (ps) | spread over the centres (ps) | noise of one search (ps) | transients a search |",
              "|---|---|---|---|---|"]
    for record in records:
        lines.append(f"| {_arc_name(record)} | {record['baseline_ps']:.4f} | {record['baseline_spread_ps']:.4f} | "
                     f"{record['search_sigma_ps']:.5f} | {record['transients']:.2f} |")

    lines += ["", "## Leading devices", "",
              f"The {count} largest of each arc, in ps for {devices_module.RANK_NM:g} nm of drawn length.", "",
              "| arc | device | model | W (µm) | shift for 5 nm (ps) | interaction (ps) | sensitivity × 10 nm (ps) |",
              "|---|---|---|---|---|---|---|"]
    for record in records:
        for entry in record["devices"][:count]:
            lines.append(f"| {_arc_name(record)} | {entry['device']} | "
                         f"{entry['model'].removeprefix('sky130_fd_pr__')} | {entry['width_um']:g} | "
                         f"{entry['shift_ps']:+.4f} | {entry['interaction_ps']:+.4f} | {entry['ranked_ps']:.4f} |")
    return "\n".join(lines) + "\n"
