import math
import statistics

from ..variation.surface import SIGMA_NM

MATCH_NS = 1e-9
# ns values are not exact in binary, and differences within this count as equal
EQUAL_PS = 1e-6
LEADERS = 3
KINDS = ("setup", "hold")
EDGES = ("rise", "fall")
TABLE_II = ("first", "second", "third", "mixed", "x_alone", "y_alone")
LEFT_OUT = "left out of the timing library"
SKIPPED = {"unmeasured": "common grid entries without a measured value",
           "unshipped": "common grid entries without a value in the kit's table",
           "unpaired": "window entries without a value in the other arc of the pulse",
           "devices": "devices without a sensitivity"}


class FindingsError(ValueError):
    pass


# reading the records

def _field(record, key, where):
    try:
        return record[key]
    except (KeyError, TypeError):
        raise FindingsError(f"{where}: {key} is missing") from None


def _value(value, where):
    """A finite number, or None where nothing was measured."""
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FindingsError(f"{where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise FindingsError(f"{where} is {value}")
    return float(value)


def _number(value, where):
    if value is None:
        raise FindingsError(f"{where} is missing")
    return _value(value, where)


def _flag(value, where):
    if not isinstance(value, bool):
        raise FindingsError(f"{where} is {value!r}, not true or false")
    return value


def _pair(value, where):
    if not isinstance(value, (list, tuple)) or len(value) != 2:
        raise FindingsError(f"{where} is {value!r}, not a pair")
    return _number(value[0], where), _number(value[1], where)


def _same(first, second):
    return abs(first - second) <= MATCH_NS


def _at(clock_ns, data_ns):
    return f"clock {clock_ns:g} ns, data {data_ns:g} ns"


def cell_name(cell):
    name = _field(cell, "cell", "a cell record")
    if not isinstance(name, str) or not name:
        raise FindingsError(f"a cell record is named {name!r}")
    return name


def arc_name(cell, arc):
    """The pin, timing type and table of an arc, as the ranking names it."""
    where = cell_name(cell)
    return f"{_field(cell, 'pin', where)} {_field(arc, 'timing_type', where)} {_field(arc, 'table', where)}"


def arcs(cell):
    return _field(cell, "arcs", cell_name(cell))


def pulse_name(cell, edge):
    return f"{_field(cell, 'pin', cell_name(cell))} {edge} first"


def _grid(where, table, name):
    """(clock, data, value) of every entry of a table, with None where it holds no value."""
    clock = _field(table, "clock_ns", f"{where}, {name} table")
    data = _field(table, "data_ns", f"{where}, {name} table")
    rows = _field(table, "values_ns", f"{where}, {name} table")
    clock = [_number(x, f"{where}: a clock slew of the {name} table") for x in clock]
    data = [_number(y, f"{where}: a data slew of the {name} table") for y in data]
    for slews, axis in ((clock, "clock"), (data, "data")):
        if any(_same(a, b) for index, a in enumerate(slews) for b in slews[index + 1:]):
            raise FindingsError(f"{where}: the {name} table repeats a {axis} slew in {slews}")
    if len(rows) != len(clock) or any(len(row) != len(data) for row in rows):
        raise FindingsError(f"{where}: the {name} table is not {len(clock)} rows of {len(data)} values")
    return [(x, y, _value(value, f"{where} at {_at(x, y)}: the {name} value"))
            for x, row in zip(clock, rows) for y, value in zip(data, row)]


def _arcs(cell):
    """{(kind, edge): arc} of a cell, with both arcs of every pulse."""
    name = cell_name(cell)
    found = {}
    for arc in arcs(cell):
        kind, edge = _field(arc, "kind", name), _field(arc, "edge", name)
        if kind not in KINDS or edge not in EDGES:
            raise FindingsError(f"{name}: an arc of kind {kind!r} and edge {edge!r}")
        if (kind, edge) in found:
            raise FindingsError(f"{name}: two {kind} arcs of the {edge}-first pulse")
        found[kind, edge] = arc
    if not found:
        raise FindingsError(f"{name} has no arcs")
    for edge in EDGES:
        present = [kind for kind in KINDS if (kind, edge) in found]
        if len(present) == 1:
            raise FindingsError(f"{name}: the {edge}-first pulse has a {present[0]} arc and no other")
    return found


def surface(cell, arc):
    """The arc's process surface with its sigmas in ps, or None where it has none."""
    found = _field(arc, "surface", cell_name(cell))
    if found is None:
        return None
    where = f"{cell_name(cell)} {arc_name(cell, arc)}"
    clock, data = _pair(_field(found, "slews_ns", where), f"{where}: the slews of the surface")
    where = f"{where} at {_at(clock, data)}"
    split = _field(found, "variance_ps2", where)
    variances = {name: _number(_field(split, name, where), f"{where}: the {name} variance") for name in TABLE_II}
    for name in ("first", "third"):
        if variances[name] < 0:
            raise FindingsError(f"{where}: the {name} variance is {variances[name]}, so it has no sigma")
    return {"slews_ns": (clock, data), "nominal_ns": _value(found.get("nominal_ns"), f"{where}: the nominal far end"),
            "variance_ps2": variances, "exact_ps2": _value(found.get("exact_ps2"), f"{where}: the exact variance"),
            "flagged": _flag(_field(found, "flagged", where), f"{where}: the first-order flag"),
            "worst_unseen_ps": _value(found.get("worst_unseen_ps"), f"{where}: the worst unseen error"),
            "sigma_first_ps": math.sqrt(variances["first"]), "sigma_ps": math.sqrt(variances["third"])}


def sigma_ratio(cell, arc, clock_ns, data_ns, difference_ps):
    """A difference in units of the arc's third-order sigma, or None away from the slews of its surface."""
    found = surface(cell, arc)
    if found is None or not (_same(clock_ns, found["slews_ns"][0]) and _same(data_ns, found["slews_ns"][1])):
        return None
    where = f"{cell_name(cell)} {arc_name(cell, arc)} at {_at(clock_ns, data_ns)}"
    difference_ps = _number(difference_ps, f"{where}: the difference")
    if found["sigma_ps"] == 0:
        raise FindingsError(f"{where}: the third-order sigma is 0, so no difference can be given in it")
    return difference_ps / found["sigma_ps"]


# comparison with the kit

def compare(cell, arc):
    """shipped − measured at every slew pair of both grids, with the worst optimistic entry."""
    label = arc_name(cell, arc)
    where = f"{cell_name(cell)} {label}"
    found = {"cell": cell_name(cell), "arc": label, "shipped": False, "entries": [], "unmeasured": [],
             "unshipped": [], "worst": None}
    measured = _grid(where, _field(arc, "measured", where), "measured")
    kit = _field(arc, "kit", where)
    if kit is None:
        return found
    found["shipped"] = True
    kit = _grid(where, kit, "kit")

    common = 0
    for clock, data, ours in measured:
        theirs = [value for x, y, value in kit if _same(x, clock) and _same(y, data)]
        if not theirs:
            continue
        common += 1
        if ours is None:
            found["unmeasured"].append((clock, data))
        if theirs[0] is None:
            found["unshipped"].append((clock, data))
        if ours is not None and theirs[0] is not None:
            found["entries"].append({"clock_ns": clock, "data_ns": data, "measured_ns": ours, "shipped_ns": theirs[0],
                                     "difference_ps": (theirs[0] - ours) * 1000})
    if not common:
        raise FindingsError(f"{where}: the measured and the kit grid share no slew pair")
    found["worst"] = worst_optimistic(found["entries"])
    return found


def _entry_key(entry):
    return entry["clock_ns"], entry["data_ns"]


def worst_optimistic(entries):
    """The entry whose shipped value lies furthest below the measured one, or None when none lies below."""
    for entry in entries:
        _number(entry["difference_ps"], f"the difference at {_at(*_entry_key(entry))}")
    below = [entry for entry in entries if entry["difference_ps"] < -EQUAL_PS]
    if not below:
        return None
    worst = min(below, key=lambda entry: (entry["difference_ps"], _entry_key(entry)))
    return worst | {"optimistic_ps": -worst["difference_ps"]}


def windows(cell):
    """{edge: pulse} with the shipped and measured window and the shift at every common slew pair."""
    by_kind = _arcs(cell)
    found = {}
    for edge in EDGES:
        if ("setup", edge) not in by_kind:
            continue
        setup, hold = compare(cell, by_kind["setup", edge]), compare(cell, by_kind["hold", edge])
        pulse = {"cell": cell_name(cell), "pulse": pulse_name(cell, edge), "shipped": setup["shipped"] and hold["shipped"],
                 "entries": [], "unpaired": 0, "worst": None}
        if pulse["shipped"]:
            partners = []
            for early in setup["entries"]:
                late = [entry for entry in hold["entries"]
                        if _same(entry["clock_ns"], early["clock_ns"]) and _same(entry["data_ns"], early["data_ns"])]
                if not late:
                    pulse["unpaired"] += 1
                    continue
                late = late[0]
                partners.append(late)
                shipped = early["shipped_ns"] + late["shipped_ns"]
                measured = early["measured_ns"] + late["measured_ns"]
                shift = ((late["shipped_ns"] - late["measured_ns"]) - (early["shipped_ns"] - early["measured_ns"])) / 2
                pulse["entries"].append({"clock_ns": early["clock_ns"], "data_ns": early["data_ns"], "shipped_ns": shipped,
                                         "measured_ns": measured, "narrowing_ps": (measured - shipped) * 1000,
                                         "shift_ps": shift * 1000})
            pulse["unpaired"] += len(hold["entries"]) - len(partners)
            narrowed = [entry for entry in pulse["entries"] if entry["narrowing_ps"] > EQUAL_PS]
            if narrowed:
                pulse["worst"] = min(narrowed, key=lambda entry: (-entry["narrowing_ps"], _entry_key(entry)))
        found[edge] = pulse
    return found


def median_shift(cell, pulses=None):
    """The median shift in ps over every pulse entry of the cell, or None when no entry can be paired."""
    pulses = windows(cell) if pulses is None else pulses
    shifts = [entry["shift_ps"] for pulse in pulses.values() for entry in pulse["entries"]]
    return statistics.median(shifts) if shifts else None


def devices(cell, arc):
    """The arc's devices with a sensitivity, largest first, and the count of those without one."""
    where = f"{cell_name(cell)} {arc_name(cell, arc)}"
    listed = _field(arc, "devices", where)
    if listed is None:
        return None, 0
    found, missing = [], 0
    for device in listed:
        name = _field(device, "device", where)
        sensitivity = _value(_field(device, "sensitivity_ps_per_nm", where), f"{where}: the sensitivity of {name}")
        if sensitivity is None:
            missing += 1
            continue
        found.append({"device": name, "model": device.get("model"), "polarity": device.get("polarity"),
                      "width_um": _value(device.get("width_um"), f"{where}: the width of {name}"),
                      "sensitivity_ps_per_nm": sensitivity, "figure_ps": abs(sensitivity) * SIGMA_NM})
    found.sort(key=lambda device: (-device["figure_ps"], device["device"]))
    return found, missing


# the ranking

def ranking(cells):
    """The four ranked lists over the cells, each largest first, and the counts of entries without a value."""
    narrowed, optimistic, sigmas, ranked = [], [], [], {}
    skipped = {"unmeasured": 0, "unshipped": 0, "unpaired": 0, "devices": 0}
    names = set()
    for cell in cells:
        name = cell_name(cell)
        if name in names:
            raise FindingsError(f"{name} is given twice")
        names.add(name)
        mark = {"cell": name, "in_library": _flag(_field(cell, "in_library", name), f"{name}: in_library")}

        pulses = windows(cell)
        shift = median_shift(cell, pulses)
        for pulse in pulses.values():
            skipped["unpaired"] += pulse["unpaired"]
            worst = pulse["worst"]
            if worst:
                narrowed.append(mark | {"pulse": pulse["pulse"], "narrowing_ps": worst["narrowing_ps"],
                                        "clock_ns": worst["clock_ns"], "data_ns": worst["data_ns"]})

        for arc in arcs(cell):
            label = arc_name(cell, arc)
            found = compare(cell, arc)
            skipped["unmeasured"] += len(found["unmeasured"])
            skipped["unshipped"] += len(found["unshipped"])
            worst = found["worst"]
            if worst:
                optimistic.append(mark | {"arc": label, "optimistic_ps": worst["optimistic_ps"],
                                          "clock_ns": worst["clock_ns"], "data_ns": worst["data_ns"],
                                          "sigma_ratio": sigma_ratio(cell, arc, worst["clock_ns"], worst["data_ns"],
                                                                     worst["optimistic_ps"]),
                                          "median_shift_ps": shift})
            process = surface(cell, arc)
            if process:
                sigmas.append(mark | {"arc": label, "sigma_ps": process["sigma_ps"], "flagged": process["flagged"],
                                      "slews_ns": process["slews_ns"]})

            listed, missing = devices(cell, arc)
            skipped["devices"] += missing
            for place, device in enumerate(listed or []):
                entry = ranked.setdefault((name, device["device"]), mark | {
                    "device": device["device"], "model": device["model"], "polarity": device["polarity"],
                    "width_um": device["width_um"], "figure_ps": None, "arc": None, "leads": []})
                if entry["model"] != device["model"] or entry["polarity"] != device["polarity"]:
                    raise FindingsError(f"{name}: {device['device']} is a {entry['polarity']} {entry['model']} in one arc "
                                        f"and a {device['polarity']} {device['model']} in {label}")
                if entry["figure_ps"] is None or (-device["figure_ps"], label) < (-entry["figure_ps"], entry["arc"]):
                    entry["figure_ps"], entry["arc"] = device["figure_ps"], label
                if place < LEADERS:
                    entry["leads"] = sorted(entry["leads"] + [label])

    narrowed.sort(key=lambda entry: (-entry["narrowing_ps"], entry["cell"], entry["pulse"]))
    optimistic.sort(key=lambda entry: (-entry["optimistic_ps"], entry["cell"], entry["arc"]))
    sigmas.sort(key=lambda entry: (-entry["sigma_ps"], entry["cell"], entry["arc"]))
    ranked = sorted(ranked.values(), key=lambda entry: (-entry["figure_ps"], entry["cell"], entry["device"]))
    return {"narrowed": narrowed, "optimistic": optimistic, "sigmas": sigmas, "devices": ranked, "skipped": skipped}


# the report

def _ps(value_ns):
    return "n/a" if value_ns is None else f"{value_ns * 1000:.2f}"


def _fixed(value, digits=2):
    return "n/a" if value is None else f"{value:.{digits}f}"


def _general(value, digits=4):
    return "n/a" if value is None else f"{value:.{digits}g}"


def _signed(value, digits=2):
    if value is None:
        return "n/a"
    return f"{0.0:.{digits}f}" if round(value, digits) == 0 else f"{value:+.{digits}f}"


def _slews(clock_ns, data_ns):
    return f"{clock_ns:g}, {data_ns:g}"


def _cell_label(entry):
    return entry["cell"] if entry["in_library"] else f"{entry['cell']} ({LEFT_OUT})"


def _inside(value):
    return "n/a" if value is None else ("inside" if value else "outside")


def study_point(cell, arc):
    """The far end and the kit's value at the study slews, or at the nearest common grid entry where the kit's
    grid does not hold them, with the difference and its sigma ratio."""
    name = cell_name(cell)
    label = arc_name(cell, arc)
    clock, data = _pair(_field(cell, "study_slews_ns", name), f"{name}: the study slews")
    where = f"{name} {label}"
    measured = _grid(where, _field(arc, "measured", where), "measured")
    far = [value for x, y, value in measured if _same(x, clock) and _same(y, data)]
    process = surface(cell, arc)
    far_end = far[0] if far else None
    if far_end is None and process and _same(process["slews_ns"][0], clock) and _same(process["slews_ns"][1], data):
        far_end = process["nominal_ns"]
    found = {"clock_ns": clock, "data_ns": data, "far_end_ns": far_end, "shipped_ns": None, "measured_ns": None,
             "difference_ps": None, "sigma_ratio": None, "nearest": False}
    if _field(arc, "kit", where) is None:
        return found

    kit = _grid(where, arc["kit"], "kit")
    shipped = [value for x, y, value in kit if _same(x, clock) and _same(y, data)]
    if shipped and shipped[0] is not None and far_end is not None:
        found |= {"shipped_ns": shipped[0], "measured_ns": far_end}
    else:
        entries = compare(cell, arc)["entries"]
        if not entries:
            return found
        nearest = min(entries, key=lambda entry: (math.hypot(entry["clock_ns"] - clock, entry["data_ns"] - data),
                                                  _entry_key(entry)))
        found |= {"clock_ns": nearest["clock_ns"], "data_ns": nearest["data_ns"], "shipped_ns": nearest["shipped_ns"],
                  "measured_ns": nearest["measured_ns"], "nearest": True}
    found["difference_ps"] = (found["shipped_ns"] - found["measured_ns"]) * 1000
    found["sigma_ratio"] = sigma_ratio(cell, arc, found["clock_ns"], found["data_ns"], found["difference_ps"])
    return found


def _listed(title, header, rows, empty):
    lines = ["", f"### {title}", ""]
    if not rows:
        return lines + [empty]
    return lines + [header, "|---" * header.count(" | ") + "|---|", *rows]


def _ranking_lines(found):
    lines = _listed("Narrowed windows", "| cell | pulse | narrowing (ps) | slews (ns) |",
                    [f"| {_cell_label(entry)} | {entry['pulse']} | {entry['narrowing_ps']:.2f} | "
                     f"{_slews(entry['clock_ns'], entry['data_ns'])} |" for entry in found["narrowed"]],
                    "No shipped window is narrower than the measured one.")[1:]
    lines += _listed("Optimistic arcs",
                     "| cell | arc | measured − shipped (ps) | slews (ns) | in third-order σ | cell's median shift (ps) |",
                     [f"| {_cell_label(entry)} | {entry['arc']} | {entry['optimistic_ps']:.2f} | "
                      f"{_slews(entry['clock_ns'], entry['data_ns'])} | {_fixed(entry['sigma_ratio'])} | "
                      f"{_signed(entry['median_shift_ps'])} |" for entry in found["optimistic"]],
                     "No shipped value is smaller than the measured one.")
    lines += _listed("Third-order sigma", "| cell | arc | σ complete (ps) | slews (ns) | first-order flag |",
                     [f"| {_cell_label(entry)} | {entry['arc']} | {entry['sigma_ps']:.3f} | {_slews(*entry['slews_ns'])} | "
                      f"{'flagged' if entry['flagged'] else 'no'} |" for entry in found["sigmas"]],
                     "No arc has a process surface.")
    lines += _listed("Devices", "| cell | device | model | W (µm) | at 10 nm (ps) | largest in | leads |",
                     [f"| {_cell_label(entry)} | {entry['device']} | {entry['model'] or 'n/a'} | "
                      f"{_general(entry['width_um'], 3)} | {entry['figure_ps']:.3f} | {entry['arc']} | "
                      f"{', '.join(entry['leads']) or 'none'} |" for entry in found["devices"]],
                     "No arc has device sensitivities.")
    skipped = found["skipped"]
    notes = [(SKIPPED[name], count) for name, count in skipped.items() if count]
    if notes:
        lines += ["", "Entries left out of the ranking because the data holds no value:", ""]
        lines += [f"- {text}: {count}" for text, count in notes]
    return lines


def _cell_lines(cell):
    name = cell_name(cell)
    listed_arcs = arcs(cell)
    clock, data = _pair(_field(cell, "study_slews_ns", name), f"{name}: the study slews")
    lines = [f"## {name}", "",
             f"Pin {_field(cell, 'pin', name)} against {_field(cell, 'related', name)}, studied at a clock slew of "
             f"{clock:g} ns and a data slew of {data:g} ns."]
    if not _flag(_field(cell, "in_library", name), f"{name}: in_library"):
        lines.append(f"The cell is {LEFT_OUT}.")

    lines += ["", "### Kit comparison", "",
              "Values in ps and slews in ns. The difference is shipped − measured, and where the kit's grid does not "
              "hold the study slews it is taken at the nearest common grid entry.", "",
              "| arc | far end at study slews | knee setup, hold | kit's entry | shipped | measured there | difference | "
              "in third-order σ | worst optimistic | at | entries compared | without a value |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for arc in listed_arcs:
        label = arc_name(cell, arc)
        knee = _field(arc, "knee_ns", name)
        if knee is None:
            knee = arc.get("knee_status") or "n/a"
        else:
            knee = ", ".join(_ps(value) for value in _pair(knee, f"{name} {label}: the knee"))
        point = study_point(cell, arc)
        found = compare(cell, arc)
        if not found["shipped"]:
            lines.append(f"| {label} | {_ps(point['far_end_ns'])} | {knee} | the kit ships no table | n/a | n/a | n/a | "
                         f"n/a | n/a | n/a | n/a | n/a |")
            continue
        entry = "n/a" if point["shipped_ns"] is None else (
            f"nearest, {_slews(point['clock_ns'], point['data_ns'])}" if point["nearest"] else "study slews")
        worst = found["worst"]
        missing = ", ".join(part for part in (f"{len(found['unmeasured'])} measured" if found["unmeasured"] else "",
                                              f"{len(found['unshipped'])} kit" if found["unshipped"] else "") if part)
        lines.append(f"| {label} | {_ps(point['far_end_ns'])} | {knee} | {entry} | {_ps(point['shipped_ns'])} | "
                     f"{_ps(point['measured_ns'])} | {_signed(point['difference_ps'])} | {_signed(point['sigma_ratio'])} | "
                     f"{_fixed(worst['optimistic_ps']) if worst else 'none'} | "
                     f"{_slews(worst['clock_ns'], worst['data_ns']) if worst else 'n/a'} | {len(found['entries'])} | "
                     f"{missing or 'none'} |")

    lines += ["", "### Windows", "",
              "Windows (setup + hold) in ps at every common slew pair (ns). The narrowing is measured − shipped, and "
              "the shift is positive where the kit's window lies later.", ""]
    pulses = windows(cell)
    rows = [(pulse, entry) for pulse in pulses.values() for entry in pulse["entries"]]
    if rows:
        lines += ["| pulse | slews | shipped | measured | narrowing | shift |", "|---|---|---|---|---|---|"]
        lines += [f"| {pulse['pulse']} | {_slews(entry['clock_ns'], entry['data_ns'])} | {_ps(entry['shipped_ns'])} | "
                  f"{_ps(entry['measured_ns'])} | {_signed(entry['narrowing_ps'])} | {_signed(entry['shift_ps'])} |"
                  for pulse, entry in rows]
    else:
        lines.append("No pulse has an entry with values in both arcs and in the kit's tables.")
    lines += ["", f"The cell's median shift is {_signed(median_shift(cell, pulses))} ps."]
    for pulse in pulses.values():
        if not pulse["shipped"]:
            lines.append(f"The kit ships no table for one arc of the {pulse['pulse']} pulse.")
        if pulse["unpaired"]:
            lines.append(f"Entries of the {pulse['pulse']} pulse without a value in its other arc: {pulse['unpaired']}.")

    lines += ["", "### Variance", "",
              "Equation 2 of the variance-equation paper at σ = 10 nm, split as its Table II (ps², with the share of "
              "the complete equation), at the slews of each surface. NMOS is the first input and PMOS the second.", ""]
    surfaces = [(arc_name(cell, arc), surface(cell, arc)) for arc in listed_arcs]
    if any(found for _, found in surfaces):
        lines += ["| arc | slews (ns) | first order | second order | complete | mixed | NMOS alone | PMOS alone | "
                  "σ first, complete (ps) | flag | worst unseen (ps) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for label, found in surfaces:
            if found is None:
                lines.append(f"| {label} | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |")
                continue
            split = found["variance_ps2"]
            shares = [f"{split[name]:.4g} ({100 * split[name] / split['third']:.2f} %)" if split["third"] > 0
                      else f"{split[name]:.4g} (n/a)" for name in TABLE_II]
            lines.append(f"| {label} | {_slews(*found['slews_ns'])} | " + " | ".join(shares) +
                         f" | {found['sigma_first_ps']:.3f}, {found['sigma_ps']:.3f} | "
                         f"{'flagged' if found['flagged'] else 'no'} | {_fixed(found['worst_unseen_ps'], 3)} |")
    else:
        lines.append("No arc of this cell has a process surface.")

    holes = _field(cell, "range_holes", name) or []
    lines += ["", "### Model range", ""]
    lines += [f"- {hole}" for hole in holes] if holes else ["The kit's models hold over the whole offset grid."]

    lines += ["", "### Monte Carlo", "",
              "Variances in ps². The interval is that of the sample variance, and its width is what the test can "
              "resolve, also given relative to the sample variance.", ""]
    carlo = [(arc_name(cell, arc), _field(arc, "montecarlo", name)) for arc in listed_arcs]
    if any(found for _, found in carlo):
        lines += ["| arc | valid draws | outside the models | sample | interval | width | resolution | equation 2 | "
                  "truncated | worst draw (ps) |", "|---|---|---|---|---|---|---|---|---|---|"]
        for label, found in carlo:
            if found is None:
                lines.append(f"| {label} | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a |")
                continue
            where = f"{name} {label}, Monte Carlo"
            figures = {key: _value(found.get(key), f"{where}: {key}")
                       for key in ("valid", "outside", "sample_ps2", "eq2_ps2", "truncated_ps2", "worst_draw_ps")}
            interval = found.get("interval_ps2")
            interval = None if interval is None else _pair(interval, f"{where}: the interval")
            resolution = found.get("resolution")
            resolution = None if resolution is None else _pair(resolution, f"{where}: the resolution")
            counts = ["n/a" if figures[key] is None else f"{figures[key]:.0f}" for key in ("valid", "outside")]
            lines.append(
                f"| {label} | {counts[0]} | {counts[1]} | {_general(figures['sample_ps2'])} | "
                + ("n/a" if interval is None else f"{interval[0]:.4g} to {interval[1]:.4g}")
                + f" | {'n/a' if interval is None else f'{interval[1] - interval[0]:.4g}'} | "
                + ("n/a" if resolution is None else f"{100 * resolution[0]:+.0f} % to {100 * resolution[1]:+.0f} %")
                + f" | {_general(figures['eq2_ps2'])}, {_inside(found.get('eq2_inside'))} | "
                f"{_general(figures['truncated_ps2'])}, {_inside(found.get('truncated_inside'))} | "
                f"{_fixed(figures['worst_draw_ps'], 3)} |")
    else:
        lines.append("No arc of this cell has a Monte Carlo run.")

    lines += ["", "### Leading devices", "",
              f"The three devices with the largest sensitivity of each arc, and the far-end shift of a "
              f"{SIGMA_NM:g} nm length offset.", ""]
    listed = [(arc_name(cell, arc), *devices(cell, arc)) for arc in listed_arcs]
    if any(found for _, found, _ in listed):
        lines += ["| arc | device | model | polarity | W (µm) | ps/nm | at 10 nm (ps) |", "|---|---|---|---|---|---|---|"]
        for label, found, missing in listed:
            for device in (found or [])[:LEADERS]:
                lines.append(f"| {label} | {device['device']} | {device['model'] or 'n/a'} | {device['polarity'] or 'n/a'} | "
                             f"{_general(device['width_um'], 3)} | {device['sensitivity_ps_per_nm']:+.4f} | "
                             f"{device['figure_ps']:.3f} |")
            if found is None:
                lines.append(f"| {label} | n/a | n/a | n/a | n/a | n/a | n/a |")
        notes = [f"Devices of {label} without a sensitivity: {missing}." for label, _, missing in listed if missing]
        if notes:
            lines += ["", " ".join(notes)]
    else:
        lines.append("No arc of this cell has device sensitivities.")
    lines.append("")
    return lines


def render(cells, command, revision):
    found = ranking(cells)
    lines = ["# Findings against the kit", "", f"Written by `{command}` at {revision}.", "",
             "Each constraint arc measured on the plain netlist is set against the kit's shipped table at every slew "
             "pair of both grids. The kit's tables were taken from extracted layouts, so a difference can come from "
             "parasitics that the plain netlist lacks as well as from the table itself, and the report claims no more "
             "than the difference. A shipped value is optimistic where it is smaller than the measured one, because a "
             "timer would then pass what the netlist fails, and pessimistic where it is larger.", "",
             "Many differences are one shift of the whole capture window. The shift at one entry of a pulse is "
             "((hold_kit − hold_measured) − (setup_kit − setup_measured)) / 2, positive where the kit's window lies "
             "later than the measured one, and the cell's median shift is the median over every entry of both pulses. "
             "A pulse is named by the edge on which the data pin moves first, and its window is the setup plus the hold of its "
             "two arcs.", "",
             "## Ranking", "",
             "1. Pulses whose shipped window is narrower than the measured one come first, by the narrowing at the "
             "worst grid entry, because no common offset makes a window narrower.",
             "2. Arcs whose shipped value is optimistic follow, by measured − shipped at the worst grid entry, with the "
             "cell's median shift beside them.",
             "3. Arcs with a process surface are then ranked by their third-order sigma at the slews of the surface, "
             "with the first-order flag.",
             f"4. Devices are ranked last by |sensitivity| × {SIGMA_NM:g} nm at their largest over the arcs, with the "
             "arcs they lead, where a device leads an arc when it is among that arc's three largest.", "",
             "Each list is sorted largest first, with ties by cell and name. A difference is given in units of the "
             "arc's third-order sigma only at the slews where its surface was measured, because the sigma at one slew "
             "pair says nothing about another. A cell left out of the timing library keeps its place and is marked.",
             ""]
    lines += _ranking_lines(found)
    lines.append("")
    for cell in cells:
        lines += _cell_lines(cell)
    return "\n".join(lines)
