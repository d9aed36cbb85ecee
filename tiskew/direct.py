import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice
from .contour import KEPT_BAND, NS, PS
from .deck import DeckError, number

SETTLE = 1.5 * NS


@dataclass(frozen=True)
class Case:
    """One copy of the cell with a data pulse at fixed skews."""
    name: str
    edge: str          # rise: the pulse rises first
    setup: float
    hold: float


def _pulse(conditions, case, t_clock, ramp_data):
    low, high = (0.0, conditions.voltage) if case.edge == "rise" else (conditions.voltage, 0.0)
    times = [0.0, t_clock - case.setup - ramp_data / 2, t_clock - case.setup + ramp_data / 2,
             t_clock + case.hold - ramp_data / 2, t_clock + case.hold + ramp_data / 2]
    levels = [low, low, high, high, low]
    if any(after <= before for before, after in zip(times, times[1:])):
        raise DeckError(f"case {case.name}: the pulse has time points that do not increase")
    return " ".join(f"{number(time)} {number(level)}" for time, level in zip(times, levels))


def deck(bench, conditions, cases, slew_clock, slew_data, models, section, netlist, load, max_step):
    """A plain deck with one copy of the cell for each case, all clocked by one source and run in one transient."""
    ramp_clock, ramp_data = conditions.ramp(slew_clock), conditions.ramp(slew_data)
    longest = max(case.setup for case in cases)
    t_store = 0.1 * NS + ramp_clock / 2
    t_fall = t_store + ramp_clock + 0.5 * NS
    t_clock = t_fall + ramp_clock + 0.5 * NS + longest + ramp_data
    t_stop = t_clock + max(max(case.hold for case in cases) + ramp_data / 2, 0) + SETTLE + ramp_clock
    vdd = conditions.voltage
    clock = [(0, 0), (t_store - ramp_clock / 2, 0), (t_store + ramp_clock / 2, vdd), (t_fall - ramp_clock / 2, vdd),
             (t_fall + ramp_clock / 2, 0), (t_clock - ramp_clock / 2, 0), (t_clock + ramp_clock / 2, vdd)]
    lines = [f"* tiskew {bench.cell} direct runs", f'.lib "{models}" {section}', f'.include "{netlist}"',
             ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 noinit", f".temp {number(conditions.temperature)}",
             f"vpwr vpwr 0 {number(vdd)}", "vgnd vgnd 0 0",
             "vclock clock 0 pwl(" + " ".join(f"{number(time)} {number(level)}" for time, level in clock) + ")"]
    supplies = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    side = dict(bench.side)
    saved = ["v(clock)"]
    for number_, case in enumerate(cases):
        lines.append(f"vdata{number_} data{number_} 0 pwl({_pulse(conditions, case, t_clock, ramp_data)})")
        ports = []
        for port in bench.ports:
            if port in supplies:
                ports.append(supplies[port])
            elif port == bench.related:
                ports.append("clock")
            elif port == bench.pin:
                ports.append(f"data{number_}")
            elif port == bench.output:
                ports.append(f"out{number_}")
            elif port in side:
                ports.append(f"side_{port.lower()}")
            else:
                raise DeckError(f"{bench.cell}: port {port} is neither driven, observed nor a supply")
        lines.append(f"xcell{number_} {' '.join(ports)} {bench.cell}")
        lines.append(f"cload{number_} out{number_} 0 {number(load)}")
        saved.append(f"v(out{number_})")
    for pin, level in bench.side:
        lines.append(f"vside_{pin.lower()} side_{pin.lower()} 0 {number(vdd * level)}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", f"save {' '.join(saved)}",
              f"tran 1p {number(t_stop)} 0 {number(max_step)}", f"wrdata waves.txt {' '.join(saved)}",
              'echo "tiskew end"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", t_clock, t_stop


def crossing(times, values, level, rising, after):
    """First time after `after` at which the wave crosses the level in the given sense, by linear interpolation."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            share = (level - before) / (now - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None


@dataclass
class Outcome:
    name: str
    delay: float          # seconds, nan when the output never crossed
    kept: bool            # stayed within the band of its rail after reaching it


def run(bench, conditions, cases, slew_clock, slew_data, models, section, netlist, load, folder: Path, max_step=50 * PS):
    text, t_clock, t_stop = deck(bench, conditions, cases, slew_clock, slew_data, models, section, netlist, load, max_step)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run([str(ngspice.executable()), *ngspice.COMMAND, "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "session.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "tiskew end" not in done.stdout:
        raise ngspice.SessionError(f"the direct run failed; see {folder / 'session.log'}")
    data = np.loadtxt(folder / "waves.txt")
    if data.ndim != 2 or data.shape[1] != len(cases) + 2 or data[-1, 0] < t_stop * 0.999:
        raise ngspice.SessionError("the direct run left an incomplete waveform file")
    times = data[:, 0]
    vdd = conditions.voltage
    outcomes = []
    for number_, case in enumerate(cases):
        values = data[:, 2 + number_]
        rising = case.edge == "rise"
        if bench.inverted:
            rising = not rising
        watch = t_clock - conditions.ramp(slew_clock) / 2
        crossed = crossing(times, values, vdd * conditions.output_threshold, rising, watch)
        band = vdd * (1 - KEPT_BAND) if rising else vdd * KEPT_BAND
        settled = crossing(times, values, band, rising, watch)
        kept = settled is not None and bool(
            np.all(values[times > settled + PS] >= band) if rising else np.all(values[times > settled + PS] <= band))
        outcomes.append(Outcome(case.name, crossed - t_clock if crossed is not None else math.nan, kept))
    return outcomes
