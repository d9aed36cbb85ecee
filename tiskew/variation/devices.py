import math
import re
import statistics
from dataclasses import dataclass, replace
from pathlib import Path

from .. import kit
from ..arcs import setup_hold
from ..spice.deck import PS, number
from .models import POLARITY
from ..search import FINE_STEP

STEP_NM = 5.0
RANK_NM = 10.0
PARAMETER = "tiskew_device"
EXCEPT = "tiskew_except"
BASELINE = -1
# every transistor of one polarity drawn longer together, the shift that the fitted surface describes
TOGETHER = {"nmos": -2, "pmos": -3}
# a device bracket either side of the nominal far end; one transistor 5 nm longer moves dfxtp_1 D by under 1 ps
HALF = 4 * PS
# the baseline is searched from bracket centres moved by these (ps), and their scatter is the noise of one search
CENTRES = (0.0, 0.1, -0.1, 0.3, -0.3, 0.7, -0.7)
# a pass end lies anywhere in its last bracket, which sets the least noise a search can have
LEAST_SIGMA = FINE_STEP / PS / math.sqrt(12)
# a gap between the shift of all at once and the sum of single shifts counts as interaction beyond this many sigma
INTERACTING = 3.0
LENGTH = re.compile(r"(?<=\s)l=\S+", re.I)
COEFFICIENTS = {"nmos": ("A", "C"), "pmos": ("B", "D")}


class DevicesError(Exception):
    pass


def netlist(spice_path, cell, devices, folder) -> Path:
    """A copy of the cell's subcircuit in which the transistor numbered tiskew_device, or every transistor of the
    polarity that TOGETHER numbers but the one numbered tiskew_except, is drawn 5 nm longer, and every other one as
    the kit draws it."""
    cards = kit.cell_cards(spice_path, cell)
    lines = [f"* {cell} with drawn lengths raised by tiskew_device and tiskew_except, copied from {spice_path}",
             f".param {PARAMETER}={BASELINE} {EXCEPT}={BASELINE}", cards[0]]
    index = 0
    for card in cards[1:-1]:
        words = card.split()
        if words[0][0].lower() not in "xm":
            lines.append(card)
            continue
        where = f"{spice_path}: {words[0]} of {cell}"
        instance, model, _ = kit.device_card(card, where)
        if index >= len(devices) or devices[index].instance != instance:
            raise DevicesError(f"{where} is not transistor {index} of the device list")
        if model.lower() not in POLARITY:
            raise DevicesError(f"{where} is a {model}, which has no length offset")
        # the kit's lengths are in the units of its scale option (µm)
        length = number(devices[index].length)
        step = number(STEP_NM * 1e-3)
        together = TOGETHER[POLARITY[model.lower()]]
        chosen = f"({PARAMETER}=={index})+({PARAMETER}=={together})*({EXCEPT}!={index})"
        card, count = LENGTH.subn(f"l={{{length}+{step}*({chosen})}}", card)
        if count != 1:
            raise DevicesError(f"{where} has {count} length parameters")
        lines.append(card)
        index += 1
    if index != len(devices):
        raise DevicesError(f"{spice_path}: {cell} has {index} transistors and the device list {len(devices)}")
    lines.append(cards[-1])
    path = Path(folder) / f"{cell}.devices.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = "\n".join(lines) + "\n"
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def polarity_of(device):
    if device.model.lower() not in POLARITY:
        raise DevicesError(f"transistor {device.instance} is a {device.model}, which has no length offset")
    return POLARITY[device.model.lower()]


def searches(conditions, kind, edge, slew_clock, slew_data, pct, seed, listed):
    """Every search of one arc by its key: the baseline from each bracket centre, each polarity drawn longer at once,
    and for each transistor itself drawn longer and every other one of its polarity drawn longer, all halving to
    0.001 ps about the seed."""
    def search(key, centre, device, excepted=BASELINE):
        found = setup_hold.warm(conditions, kind, edge, slew_clock, slew_data, centre, pct=pct, method="fine", half=HALF)
        return key, replace(found, parameters=((PARAMETER, device), (EXCEPT, excepted)))

    wanted = [search(("baseline", move), seed + move * PS, BASELINE) for move in CENTRES]
    wanted += [search(("together", polarity), seed, code) for polarity, code in TOGETHER.items()]
    for index, device in enumerate(listed):
        wanted.append(search(("single", index), seed, index))
        wanted.append(search(("except", index), seed, TOGETHER[polarity_of(device)], index))
    return dict(wanted)


def expected_keys(listed):
    return {*(("baseline", move) for move in CENTRES), *(("together", polarity) for polarity in TOGETHER),
            *(("single", index) for index in range(len(listed))), *(("except", index) for index in range(len(listed)))}


def _value(measured, key, name):
    result = measured.get(key)
    if result is None:
        raise DevicesError(f"{name} was not measured")
    if result.status != "ok" or not math.isfinite(result.value):
        raise DevicesError(f"{name} has no value ({result.status})")
    return result.value / PS


@dataclass
class Baseline:
    values: tuple                 # ps, one for each bracket centre

    @property
    def mean(self):
        return statistics.fmean(self.values)

    @property
    def spread(self):
        return max(self.values) - min(self.values)

    @property
    def sigma(self):
        """The noise of one search in ps, the sample deviation of the baseline, or the bracket's own where larger."""
        return max(statistics.stdev(self.values), LEAST_SIGMA)


def baseline(measured):
    return Baseline(tuple(_value(measured, ("baseline", move), f"the baseline from the centre {move:+g} ps")
                          for move in CENTRES))


@dataclass
class Sensitivity:
    device: kit.Device
    polarity: str
    shift: float                  # ps, with the device 5 nm longer
    interaction: float            # ps, all of its polarity at once less all but this one, less its own shift
    noise: float                  # ps, one sigma of the interaction

    @property
    def per_nm(self):
        return self.shift / STEP_NM

    @property
    def ranked(self):
        return abs(self.per_nm) * RANK_NM


def sensitivities(devices, measured):
    """Each transistor's shift against the mean baseline and its interaction with the rest of its polarity; a
    search without a finite value fails."""
    unknown = set(measured) - expected_keys(devices)
    if unknown:
        raise DevicesError(f"results for searches {sorted(map(str, unknown))} that the device list does not hold")
    base = baseline(measured)
    together = {polarity: _value(measured, ("together", polarity), f"every {polarity.upper()} drawn longer at once")
                for polarity in TOGETHER}
    # together, all but one and the single search each carry one sigma, the mean baseline a seventh of it
    noise = base.sigma * math.sqrt(3 + 1 / len(CENTRES))
    found = []
    for index, device in enumerate(devices):
        polarity = polarity_of(device)
        single = _value(measured, ("single", index), f"transistor {device.instance}")
        rest = _value(measured, ("except", index), f"every {polarity.upper()} but {device.instance}")
        found.append(Sensitivity(device, polarity, single - base.mean, together[polarity] - rest - single + base.mean,
                                 noise))
    return found


@dataclass
class Sum:
    polarity: str
    count: int
    total: float                  # ps, the shifts of every transistor of the polarity
    expected: float               # ps, the fitted first-order shift over one step
    tolerance: float              # ps
    together: float               # ps, every transistor of the polarity drawn longer at once
    noise: float                  # ps, one sigma of the total
    gap_noise: float              # ps, one sigma of the gap

    @property
    def error(self):
        return self.total - self.expected

    @property
    def met(self):
        return math.isfinite(self.error) and abs(self.error) <= self.tolerance

    @property
    def gap(self):
        return self.together - self.total

    @property
    def interacts(self):
        return abs(self.gap) > INTERACTING * self.gap_noise


def sums(found, coefficients, measured):
    """The shifts of each polarity summed and held against the fitted first-order term over one 5 nm step,
    within the curvature term |C| h²/2 (|D| for PMOS) and one search resolution for each transistor and the
    baseline, beside the shift of every transistor of the polarity at once and the noise of both."""
    base = baseline(measured)
    centres = len(CENTRES)
    result = {}
    for polarity, (linear, curvature) in COEFFICIENTS.items():
        members = [entry for entry in found if entry.polarity == polarity]
        if not members:
            raise DevicesError(f"the cell has no {polarity.upper()} transistor")
        for name in (linear, curvature):
            if name not in coefficients or not math.isfinite(coefficients[name]):
                raise DevicesError(f"coefficient {name} is missing or not finite")
        count = len(members)
        tolerance = abs(coefficients[curvature]) * STEP_NM ** 2 / 2 + (count + 1) * FINE_STEP / PS
        together = _value(measured, ("together", polarity), f"every {polarity.upper()} drawn longer at once") - base.mean

        # the mean baseline enters the total count times and the gap count less one times
        noise = base.sigma * math.sqrt(count + count ** 2 / centres)
        gap_noise = base.sigma * math.sqrt(1 + count + (count - 1) ** 2 / centres)
        result[polarity] = Sum(polarity, count, sum(entry.shift for entry in members), coefficients[linear] * STEP_NM,
                               tolerance, together, noise, gap_noise)
    return result


def interacting(found, polarity, count=3):
    """The transistors of one polarity whose interaction is largest in magnitude, ties by instance name."""
    members = [entry for entry in found if entry.polarity == polarity]
    return sorted(members, key=lambda entry: (-abs(entry.interaction), entry.device.instance))[:count]


def ranking(found):
    """Transistors by sensitivity times 10 nm, largest first, ties by instance name."""
    return sorted(found, key=lambda entry: (-entry.ranked, entry.device.instance))
