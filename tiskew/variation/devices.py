import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from .. import contour, kit
from ..deck import number
from .models import POLARITY

PS = contour.PS
STEP_NM = 5.0
RANK_NM = 10.0
PARAMETER = "tiskew_device"
BASELINE = -1
# every transistor of one polarity drawn longer together, the shift that the fitted surface describes
TOGETHER = {"nmos": -2, "pmos": -3}
# a device bracket either side of the nominal far end; one transistor 5 nm longer moves dfxtp_1 D by under 1 ps
HALF = 4 * PS
LENGTH = re.compile(r"(?<=\s)l=\S+", re.I)
COEFFICIENTS = {"nmos": ("A", "C"), "pmos": ("B", "D")}


class DevicesError(Exception):
    pass


def netlist(spice_path, cell, devices, folder) -> Path:
    """A copy of the cell's subcircuit in which the transistor numbered tiskew_device, or every transistor of the
    polarity that TOGETHER numbers, is drawn 5 nm longer, and every other one as the kit draws it."""
    cards = kit.cell_cards(spice_path, cell)
    lines = [f"* {cell} with one drawn length raised by tiskew_device, copied from {spice_path}",
             f".param {PARAMETER}={BASELINE}", cards[0]]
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
        chosen = f"({PARAMETER}=={index})+({PARAMETER}=={TOGETHER[POLARITY[model.lower()]]})"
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


def searches(conditions, kind, edge, slew_clock, slew_data, pct, seed, count):
    """The baseline, one search for each transistor and one for each polarity together, all halving to 0.001 ps
    from one bracket about the seed."""
    found = {}
    for index in [BASELINE, *TOGETHER.values(), *range(count)]:
        search = contour.warm(conditions, kind, edge, slew_clock, slew_data, seed, pct=pct, method="fine", half=HALF)
        found[index] = replace(search, parameters=((PARAMETER, index),))
    return found


@dataclass
class Sensitivity:
    device: kit.Device
    polarity: str
    shift: float                  # ps, with the device 5 nm longer

    @property
    def per_nm(self):
        return self.shift / STEP_NM

    @property
    def ranked(self):
        return abs(self.per_nm) * RANK_NM


def sensitivities(devices, measured):
    """Each transistor's shift against the baseline; a transistor without a finite value fails."""
    baseline = measured.get(BASELINE)
    if baseline is None or baseline.status != "ok" or not math.isfinite(baseline.value):
        raise DevicesError(f"the baseline has no value ({baseline.status if baseline else 'not run'})")
    found = []
    for index, device in enumerate(devices):
        result = measured.get(index)
        if result is None:
            raise DevicesError(f"transistor {device.instance} was not measured")
        if result.status != "ok" or not math.isfinite(result.value):
            raise DevicesError(f"transistor {device.instance} has no value ({result.status})")
        if device.model.lower() not in POLARITY:
            raise DevicesError(f"transistor {device.instance} is a {device.model}, which has no length offset")
        found.append(Sensitivity(device, POLARITY[device.model.lower()], (result.value - baseline.value) / PS))
    unknown = sorted(set(measured) - {BASELINE, *TOGETHER.values(), *range(len(devices))})
    if unknown:
        raise DevicesError(f"results for transistors {unknown} that the device list does not hold")
    return found


@dataclass
class Sum:
    polarity: str
    count: int
    total: float                  # ps, the shifts of every transistor of the polarity
    expected: float               # ps, the fitted first-order shift over one step
    tolerance: float              # ps
    together: float = math.nan    # ps, every transistor of the polarity drawn longer at once

    @property
    def error(self):
        return self.total - self.expected

    @property
    def met(self):
        return math.isfinite(self.error) and abs(self.error) <= self.tolerance


def sums(found, coefficients, measured=None):
    """The shifts of each polarity summed and held against the fitted first-order term over one 5 nm step,
    within the curvature term |C| h²/2 (|D| for PMOS) and one search resolution for each transistor and the
    baseline, beside the shift of every transistor of the polarity together where it was measured."""
    result = {}
    baseline = measured.get(BASELINE) if measured else None
    for polarity, (linear, curvature) in COEFFICIENTS.items():
        members = [entry for entry in found if entry.polarity == polarity]
        if not members:
            raise DevicesError(f"the cell has no {polarity.upper()} transistor")
        for name in (linear, curvature):
            if name not in coefficients or not math.isfinite(coefficients[name]):
                raise DevicesError(f"coefficient {name} is missing or not finite")
        tolerance = abs(coefficients[curvature]) * STEP_NM ** 2 / 2 + (len(members) + 1) * contour.FINE_STEP / PS
        together = math.nan
        if baseline is not None:
            group = measured.get(TOGETHER[polarity])
            if group is None or group.status != "ok" or not math.isfinite(group.value):
                raise DevicesError(f"every {polarity.upper()} drawn longer together has no value "
                                   f"({group.status if group else 'not run'})")
            together = (group.value - baseline.value) / PS
        result[polarity] = Sum(polarity, len(members), sum(entry.shift for entry in members),
                               coefficients[linear] * STEP_NM, tolerance, together)
    return result


def ranking(found):
    """Transistors by sensitivity times 10 nm, largest first, ties by instance name."""
    return sorted(found, key=lambda entry: (-entry.ranked, entry.device.instance))
