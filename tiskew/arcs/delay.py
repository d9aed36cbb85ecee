import math
from dataclasses import dataclass

from ..search import retried_lines
from ..spice import deck as decks
from ..spice import jobs
from ..spice.deck import MAX_STEP, NS, PS, DeckError, Waveform, number
from . import CharacteriseError, kit_delay_arc

SETTLE = 4 * NS
QUICK_SLEW = 50 * PS


@dataclass(frozen=True)
class Point:
    """One transient in which the clock captures a one, then a zero."""
    slew: float
    load: float

    @property
    def key(self):
        return f"delay/s{self.slew / PS:.6g}/l{self.load * 1e15:.6g}"


def sources_of(bench):
    clock = Waveform("vclock", bench.related.lower())
    clock.add("0", "0")
    for name in ("t_first", "t_second", "t_third"):
        clock.add(f"{name}-ramp_clock/2", "0").add(f"{name}+ramp_clock/2", "vdd")
        clock.add(f"{name}+ramp_clock+settle-ramp_clock/2", "vdd").add(f"{name}+ramp_clock+settle+ramp_clock/2", "0")
    data = Waveform("vdata", bench.pin.lower())
    data.add("0", "0")
    data.add("t_first+2*ramp_clock+settle", "0").add("t_first+2*ramp_clock+settle+ramp_data", "vdd")
    data.add("t_second+2*ramp_clock+settle", "vdd").add("t_second+2*ramp_clock+settle+ramp_data", "0")
    return [clock, data]


def times(conditions, slew):
    ramp_clock = conditions.ramp(slew)
    period = 2 * (ramp_clock + SETTLE)
    t_first = 0.2 * NS + ramp_clock / 2
    values = dict(vdd=conditions.voltage, ramp_clock=ramp_clock, ramp_data=conditions.ramp(QUICK_SLEW), settle=SETTLE,
                  t_first=t_first, t_second=t_first + period, t_third=t_first + 2 * period)
    values["t_stop"] = values["t_third"] + ramp_clock + SETTLE
    return values


def control(bench, conditions, point, max_step):
    values = times(conditions, point.slew)
    for waveform in sources_of(bench):
        waveform.check(values, f" in {point.key}")
    vdd = conditions.voltage
    output = f"v({bench.output.lower()})"
    middle = vdd * conditions.output_threshold
    key = point.key
    lines = [f"* {key}", f'echo "tiskew {key} begin=1"']
    for name in ("ramp_clock", "ramp_data", "t_first", "t_second", "t_third"):
        lines.append(f"alterparam {name} = {number(values[name])}")
    lines += [f"alterparam load = {number(point.load)}", *retried_lines(values["t_stop"], max_step),
              "if $tiskew_ran < 1", f'echo "tiskew {key} void=1"', "else"]
    fields = []
    for edge, at in (("rise", "t_second"), ("fall", "t_third")):
        start = values[at] - conditions.ramp(point.slew) / 2
        measured, named = edge_lines(conditions, edge, output, edge, middle, start, values[at])
        lines += measured
        fields += named
    lines += [f'echo "tiskew {key} {" ".join(fields)}"', "destroy all", "end"]
    return lines


def edge_lines(conditions, name, wave, edge, middle, start, at):
    """(lines, echo fields) for name_delay from `at`, name_slew and name_ok of the wave's first edge after `start`."""
    vdd = conditions.voltage
    lines = []
    for label, level in (("cross", middle), ("low", vdd * conditions.slew_lower), ("high", vdd * conditions.slew_upper)):
        lines += [f"let {name}_{label} = -1",
                  f"meas tran {name}_{label} when {wave}={number(level)} {edge}=1 td={number(start)}"]
    lines += [f"let {name}_delay = {name}_cross - {number(at)}",
              f"let {name}_slew = abs({name}_high - {name}_low) / {number(conditions.derate)}",
              f"let {name}_ok = ({name}_cross gt 0) * ({name}_low gt 0) * ({name}_high gt 0)"]
    return lines, [f"{name}_delay=$&{name}_delay", f"{name}_slew=$&{name}_slew", f"{name}_ok=$&{name}_ok"]


def capacitance_control(bench, conditions, max_step, load):
    """Charge over swing of the clock and data pins at a quick edge, from the same transient shape."""
    values = times(conditions, QUICK_SLEW)
    vdd = conditions.voltage
    key = "capacitance"
    lines = [f"* {key}", f'echo "tiskew {key} begin=1"']
    for name in ("ramp_clock", "ramp_data", "t_first", "t_second", "t_third"):
        lines.append(f"alterparam {name} = {number(values[name])}")
    lines += [f"alterparam load = {number(load)}", *retried_lines(values["t_stop"], max_step),
              "if $tiskew_ran < 1", f'echo "tiskew {key} void=1"', "else"]
    ramp = values["ramp_clock"]
    windows = {
        "clock_rise": ("vclock", values["t_second"] - ramp / 2),
        "clock_fall": ("vclock", values["t_second"] + ramp + SETTLE - ramp / 2),
        "data_rise": ("vdata", values["t_first"] + 2 * ramp + SETTLE),
        "data_fall": ("vdata", values["t_second"] + 2 * ramp + SETTLE),
    }
    fields = []
    for name, (source, start) in windows.items():
        lines += [f"let {name} = 0",
                  f"meas tran {name} integ i({source}) from={number(start)} to={number(start + SETTLE / 2)}",
                  f"let {name} = abs({name}) / {number(vdd)}"]
        fields.append(f"{name}=$&{name}")
    lines += [f'echo "tiskew {key} {" ".join(fields)}"', "destroy all", "end"]
    return lines


def session_deck(bench, conditions, points, models, section, netlist, max_step, capacitance_load=None):
    if not points and capacitance_load is None:
        raise DeckError("a session needs at least one point")
    first = times(conditions, points[0].slew if points else QUICK_SLEW)
    measurements = []
    for point in points:
        measurements += control(bench, conditions, point, max_step)
    if capacitance_load is not None:
        measurements += capacitance_control(bench, conditions, max_step, capacitance_load)
    sources = [waveform.card() for waveform in sources_of(bench)]
    sides, ports = decks.hookup(bench, conditions.voltage)
    sources += sides
    return decks.render(
        "delay.sp", cell=bench.cell, models=models, section=section, netlist=netlist, options=decks.OPTIONS,
        temperature=number(conditions.temperature), voltage=number(conditions.voltage),
        ramp_clock=number(first["ramp_clock"]), ramp_data=number(first["ramp_data"]), load="1e-15",
        t_first=number(first["t_first"]), t_second=number(first["t_second"]), t_third=number(first["t_third"]),
        settle=number(SETTLE), sources="\n".join(sources), ports=" ".join(ports), output=bench.output.lower(),
        measurements="\n".join(measurements))


def read(point, measurement):
    """{edge: (delay, slew)} in seconds, or None for a void or a failed measure."""
    if measurement.void:
        return None
    fields = measurement.fields
    ok = {edge: float(fields[f"{edge}_ok"]) for edge in ("rise", "fall")}
    found = {edge: (float(fields[f"{edge}_delay"]), float(fields[f"{edge}_slew"])) for edge in ("rise", "fall")}
    if any(value != 1 for value in ok.values()):
        return None
    for delay, slew in found.values():
        if not (math.isfinite(delay) and math.isfinite(slew) and delay > 0 and slew > 0):
            return None
    return found


@dataclass(frozen=True)
class Capacitance:
    """The input capacitance run, which the first delay session carries."""
    load: float
    key: str = "capacitance"


def _read(item, measurement):
    if not isinstance(item, Capacitance):
        return read(item, measurement)
    if measurement.void:
        raise CharacteriseError("the capacitance run voided")
    return {name: float(value) for name, value in measurement.fields.items()}


def run_delays(setup, bench, points, build, label, capacitance_load, max_step=MAX_STEP):
    batch = jobs.numbered(label, points, 12)
    batch[0].items = batch[0].items + [Capacitance(capacitance_load)]

    def render(session):
        extra = next((item.load for item in session.items if isinstance(item, Capacitance)), None)
        chunk = [item for item in session.items if not isinstance(item, Capacitance)]
        return session_deck(bench, setup.conditions, chunk, str(setup.paths.models), setup.paths.section,
                            str(setup.paths.spice), max_step, extra)

    found = jobs.sessions(batch, render, _read, build, valued=lambda result: result is not None)
    capacitance = found.pop("capacitance")
    return found, capacitance


def delay_tables(setup, bench, build):
    unit = setup.kit_conditions.time_unit
    load_unit = setup.kit_conditions.capacitive_load_unit
    arc = kit_delay_arc(setup.cell, bench.related, bench.output)
    slews, loads = list(arc.index_1), list(arc.index_2)
    points = [Point(slew * unit, load * load_unit) for slew in slews for load in loads]
    light = loads[0] * load_unit
    found, capacitance = run_delays(setup, bench, points, build, f"{setup.cell.name}-delay", light)
    tables_out, failures = {}, []
    for name, edge, column in (("cell_rise", "rise", 0), ("cell_fall", "fall", 0),
                               ("rise_transition", "rise", 1), ("fall_transition", "fall", 1)):
        values = []
        for slew in slews:
            row = []
            for load in loads:
                result = found[Point(slew * unit, load * load_unit).key]
                if result is None:
                    failures.append((name, slew, load))
                    row.append(math.nan)
                else:
                    row.append(result[edge][column] / unit)
            values.append(row)
        tables_out[name] = {"kind": "delay", "index_1": slews, "index_2": loads, "values": values}
    return tables_out, failures, capacitance, arc
