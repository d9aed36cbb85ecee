import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..spice import ngspice
from ..spice.deck import NS, PS, DeckError, number

SETTLE = 1.5 * NS
# share of the swing a kept level may stray, set here again so that these benches share no judge with the searches
BAND = 0.10
OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 noinit"
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}

# clock pulse benches
REFERENCE_BEYOND = 1.5 * NS    # the reference pulse is its ramp and this much wider
DATA_SLEW = 0.05 * NS
LEAD = 1.5 * NS                # data settled this long before the pulse, and back this long after it
REST = 0.6 * NS                # clock at a rail between edges outside the pulse


@dataclass(frozen=True)
class Case:
    """One copy of the cell with a data pulse at fixed skews."""
    name: str
    edge: str          # rise: the pulse rises first
    setup: float
    hold: float


@dataclass(frozen=True)
class PulseCase:
    """One copy of the cell clocked by its own high or low pulse, with its width between the 50 % points."""
    name: str
    kind: str          # high or low
    edge: str          # rise: the pulse captures a 1
    width: float


@dataclass
class Outcome:
    name: str
    delay: float          # seconds, nan when the output never crossed
    kept: bool            # stayed within the band of its rail after reaching it


@dataclass
class PulseOutcome:
    name: str
    delay: float          # seconds from the capturing clock edge, nan when the output never crossed
    kept: bool            # held the captured level up to the next rising clock edge
    recaptured: bool      # the next rising edge brought back the old level, which then held to the end


def _pwl(points, where):
    if any(after <= before for (before, _), (after, _) in zip(points, points[1:])):
        raise DeckError(f"{where}: the source has time points that do not increase")
    return "pwl(" + " ".join(f"{number(time)} {number(level)}" for time, level in points) + ")"


def _pulse(conditions, case, t_clock, ramp_data):
    low, high = (0.0, conditions.voltage) if case.edge == "rise" else (conditions.voltage, 0.0)
    times = [0.0, t_clock - case.setup - ramp_data / 2, t_clock - case.setup + ramp_data / 2,
             t_clock + case.hold - ramp_data / 2, t_clock + case.hold + ramp_data / 2]
    levels = [low, low, high, high, low]
    return _pwl(list(zip(times, levels)), f"case {case.name}")


def _header(bench, conditions, models, section, netlist, title):
    return [f"* tiskew {bench.cell} {title}", f'.lib "{models}" {section}', f'.include "{netlist}"',
            f".option {OPTIONS}", f".temp {number(conditions.temperature)}",
            f"vpwr vpwr 0 {number(conditions.voltage)}", "vgnd vgnd 0 0"]


def _copy(bench, index, clock, data, load):
    ports = []
    side = dict(bench.side)
    for port in bench.ports:
        if port in SUPPLIES:
            ports.append(SUPPLIES[port])
        elif port == bench.related:
            ports.append(clock)
        elif port == bench.pin:
            ports.append(data)
        elif port == bench.output:
            ports.append(f"out{index}")
        elif port in side:
            ports.append(f"side_{port.lower()}")
        else:
            raise DeckError(f"{bench.cell}: port {port} is neither driven, observed nor a supply")
    return [f"xcell{index} {' '.join(ports)} {bench.cell}", f"cload{index} out{index} 0 {number(load)}"]


def _footer(bench, conditions, saved, t_stop, max_step):
    lines = [f"vside_{pin.lower()} side_{pin.lower()} 0 {number(conditions.voltage * level)}" for pin, level in bench.side]
    return lines + [".control", "set num_threads=1", "set wr_singlescale", f"save {' '.join(saved)}",
                    f"tran 1p {number(t_stop)} 0 {number(max_step)}", f"wrdata waves.txt {' '.join(saved)}",
                    'echo "tiskew end"', "quit", ".endc", ".end"]


def _simulate(text, folder, columns, t_stop):
    """Time and every saved wave of one transient, one row a time point."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run([str(ngspice.executable()), *ngspice.COMMAND, "deck.sp"], cwd=folder, capture_output=True,
                          text=True)
    (folder / "session.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "tiskew end" not in done.stdout:
        raise ngspice.SessionError(f"the direct run failed; see {folder / 'session.log'}")
    data = np.loadtxt(folder / "waves.txt", ndmin=2)
    if data.shape[1] != columns + 1 or data[-1, 0] < t_stop * 0.999 or not np.all(np.isfinite(data)):
        raise ngspice.SessionError(f"the direct run left an incomplete waveform file in {folder}")
    return data[:, 0], data[:, 1:]


def deck(bench, conditions, cases, slew_clock, slew_data, models, section, netlist, load, max_step):
    """(deck text, t_clock, t_stop) of one transient with a copy of the cell for each case, all on one clock."""
    ramp_clock, ramp_data = conditions.ramp(slew_clock), conditions.ramp(slew_data)
    longest = max(case.setup for case in cases)
    t_store = 0.1 * NS + ramp_clock / 2
    t_fall = t_store + ramp_clock + 0.5 * NS
    t_clock = t_fall + ramp_clock + 0.5 * NS + longest + ramp_data
    t_stop = t_clock + max(max(case.hold for case in cases) + ramp_data / 2, 0) + SETTLE + ramp_clock
    vdd = conditions.voltage
    clock = [(0, 0), (t_store - ramp_clock / 2, 0), (t_store + ramp_clock / 2, vdd), (t_fall - ramp_clock / 2, vdd),
             (t_fall + ramp_clock / 2, 0), (t_clock - ramp_clock / 2, 0), (t_clock + ramp_clock / 2, vdd)]
    lines = _header(bench, conditions, models, section, netlist, "direct runs") + [f"vclock clock 0 {_pwl(clock, 'the clock')}"]
    saved = ["v(clock)"]
    for index, case in enumerate(cases):
        lines.append(f"vdata{index} data{index} 0 {_pulse(conditions, case, t_clock, ramp_data)}")
        lines += _copy(bench, index, "clock", f"data{index}", load)
        saved.append(f"v(out{index})")
    return "\n".join(lines + _footer(bench, conditions, saved, t_stop, max_step)) + "\n", t_clock, t_stop


def crossing(times, values, level, rising, after):
    """First crossing of the level after `after` in the given sense, linearly interpolated, or None."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            share = (level - before) / (now - before)
            found = times[index - 1] + share * (times[index] - times[index - 1])
            if found > after:
                return found
    return None


def _holds(times, values, rising, vdd, start, end):
    """Whether the wave, once inside the band of the rail it moves to after start, stays there up to end."""
    band = vdd * (1 - BAND) if rising else vdd * BAND
    reached = crossing(times, values, band, rising, start)
    if reached is None or reached > end:
        return False
    window = (times > reached + PS) & (times <= end)
    return bool(np.all(values[window] >= band) if rising else np.all(values[window] <= band))


def run(bench, conditions, cases, slew_clock, slew_data, models, section, netlist, load, folder: Path, max_step=50 * PS):
    text, t_clock, t_stop = deck(bench, conditions, cases, slew_clock, slew_data, models, section, netlist, load, max_step)
    times, waves = _simulate(text, folder, len(cases) + 1, t_stop)
    vdd = conditions.voltage
    watch = t_clock - conditions.ramp(slew_clock) / 2
    outcomes = []
    for index, case in enumerate(cases):
        values = waves[:, 1 + index]
        rising = (case.edge == "rise") != bench.inverted
        crossed = crossing(times, values, vdd * conditions.output_threshold, rising, watch)
        kept = _holds(times, values, rising, vdd, watch, times[-1])
        outcomes.append(Outcome(case.name, crossed - t_clock if crossed is not None else math.nan, kept))
    return outcomes


# clock pulse benches

def pulse_shape(vdd, ramp, kind, start, width):
    """(time, level) points with 50 % points at start and start + width, short of the far rail when narrower than the ramp."""
    if not width > 0:
        raise DeckError(f"a pulse of {width / PS:.6g} ps has no width")
    if width > ramp:
        points = [(start - ramp / 2, 0.0), (start + ramp / 2, vdd), (start + width - ramp / 2, vdd),
                  (start + width + ramp / 2, 0.0)]
    else:
        peak = vdd / 2 + vdd * (width / 2) / ramp
        points = [(start - ramp / 2, 0.0), (start + width / 2, peak), (start + width + ramp / 2, 0.0)]
    if kind == "low":
        return [(time, vdd - level) for time, level in points]
    if kind != "high":
        raise DeckError(f"a clock pulse is high or low, not {kind!r}")
    return points


def pulse_timeline(conditions, kind, slew_clock, widest):
    """50 % times of a copy's edges by name, with room for its widest pulse."""
    ramp, ramp_data = conditions.ramp(slew_clock), conditions.ramp(DATA_SLEW)
    store = 0.1 * NS + ramp / 2
    if kind == "high":
        rest = store + ramp + REST                      # clock falls after storing
        data = rest + ramp / 2 + ramp_data
        start = data + LEAD
        back = start + widest + ramp / 2 + LEAD
        following = back + LEAD
    else:
        data = store + ramp / 2 + ramp_data + REST
        start = data + LEAD
        back = start + widest + ramp / 2 + LEAD
        rest = back + LEAD                              # clock falls before the next rise
        following = rest + ramp + REST
    return dict(store=store, rest=rest, data=data, start=start, back=back, following=following,
                stop=following + ramp / 2 + SETTLE)


def pulse_clock(conditions, case, slew_clock, timeline):
    vdd, ramp = conditions.voltage, conditions.ramp(slew_clock)
    store = [(0.0, 0.0), (timeline["store"] - ramp / 2, 0.0), (timeline["store"] + ramp / 2, vdd)]
    rest = [(timeline["rest"] - ramp / 2, vdd), (timeline["rest"] + ramp / 2, 0.0)]
    pulse = pulse_shape(vdd, ramp, case.kind, timeline["start"], case.width)
    following = [(timeline["following"] - ramp / 2, 0.0), (timeline["following"] + ramp / 2, vdd)]
    if case.kind == "high":
        return store + rest + pulse + following
    return store + pulse + rest + following


def pulse_data(conditions, case, timeline):
    vdd, ramp = conditions.voltage, conditions.ramp(DATA_SLEW)
    old, new = (0.0, vdd) if case.edge == "rise" else (vdd, 0.0)
    return [(0.0, old), (timeline["data"] - ramp / 2, old), (timeline["data"] + ramp / 2, new),
            (timeline["back"] - ramp / 2, new), (timeline["back"] + ramp / 2, old)]


def pulse_deck(bench, conditions, cases, slew_clock, models, section, netlist, load, max_step):
    """(deck text, timelines, t_stop) of one transient with a copy of the cell for each case, each on its own clock."""
    widest = max(case.width for case in cases)
    timelines, lines, saved = [], _header(bench, conditions, models, section, netlist, "clock pulse runs"), []
    for index, case in enumerate(cases):
        timeline = pulse_timeline(conditions, case.kind, slew_clock, widest)
        where = f"case {case.name}"
        lines.append(f"vclock{index} clock{index} 0 {_pwl(pulse_clock(conditions, case, slew_clock, timeline), where)}")
        lines.append(f"vdata{index} data{index} 0 {_pwl(pulse_data(conditions, case, timeline), where)}")
        lines += _copy(bench, index, f"clock{index}", f"data{index}", load)
        saved.append(f"v(out{index})")
        timelines.append(timeline)
    t_stop = max(timeline["stop"] for timeline in timelines)
    return "\n".join(lines + _footer(bench, conditions, saved, t_stop, max_step)) + "\n", timelines, t_stop


def pulse_run(bench, conditions, cases, slew_clock, models, section, netlist, load, folder: Path, max_step=50 * PS):
    """The delay from each copy's capturing edge, the rising edge that ends a low pulse or starts a high one."""
    text, timelines, t_stop = pulse_deck(bench, conditions, cases, slew_clock, models, section, netlist, load, max_step)
    times, waves = _simulate(text, folder, len(cases), t_stop)
    vdd, ramp = conditions.voltage, conditions.ramp(slew_clock)
    outcomes = []
    for index, (case, timeline) in enumerate(zip(cases, timelines)):
        values = waves[:, index]
        rising = (case.edge == "rise") != bench.inverted
        capture = timeline["start"] + (case.width if case.kind == "low" else 0.0)
        crossed = crossing(times, values, vdd * conditions.output_threshold, rising, timeline["start"] - ramp / 2)
        kept = _holds(times, values, rising, vdd, timeline["start"] - ramp / 2, timeline["following"])
        recaptured = _holds(times, values, not rising, vdd, timeline["following"], times[-1])
        outcomes.append(PulseOutcome(case.name, crossed - capture if crossed is not None else math.nan, kept,
                                     recaptured))
    return outcomes


def pushout(outcome, reference):
    """Percent by which a delay exceeds its reference's, nan where the output never crossed."""
    return 100 * (outcome.delay / reference.delay - 1)


def _fails(outcome, reference, pct):
    return not (outcome.kept and outcome.recaptured and math.isfinite(outcome.delay)) or pushout(outcome, reference) > pct


def pulse_misses(outcomes, pct, points):
    """Reasons the written width disagrees with these runs, empty when it agrees. outcomes maps (edge, name) to a
    PulseOutcome, with name reference, written or narrower."""
    missing = [f"{edge} {name}" for edge in ("rise", "fall") for name in ("reference", "written", "narrower")
               if (edge, name) not in outcomes]
    if missing:
        raise KeyError(f"no outcome of {', '.join(missing)}")
    misses = []
    for edge in ("rise", "fall"):
        reference = outcomes[(edge, "reference")]
        if not (reference.delay > 0 and reference.kept and reference.recaptured and math.isfinite(reference.delay)):
            raise ValueError(f"the reference pulse storing {edge} does not store it cleanly ({reference})")

    # the written width
    pushouts = {}
    for edge in ("rise", "fall"):
        written = outcomes[(edge, "written")]
        if not math.isfinite(written.delay):
            misses.append(f"{edge}: the written width never moves the output")
        elif not written.kept:
            misses.append(f"{edge}: the written width loses the captured level")
        elif not written.recaptured:
            misses.append(f"{edge}: the clock edge after the written width does not restore the old level")
        else:
            pushouts[edge] = pushout(written, outcomes[(edge, "reference")])
    if len(pushouts) == 2:
        edge = max(pushouts, key=pushouts.get)
        if pushouts[edge] > pct + points:
            misses.append(f"{edge}: the written width gives a pushout of {pushouts[edge]:.2f} % against {pct:g} %")

    # the narrower width
    if not any(_fails(outcomes[(edge, "narrower")], outcomes[(edge, "reference")], pct) for edge in ("rise", "fall")):
        worst = max(pushout(outcomes[(edge, "narrower")], outcomes[(edge, "reference")]) for edge in ("rise", "fall"))
        misses.append(f"the narrower width passes both levels, with a pushout of {worst:.2f} % at most")
    return misses
