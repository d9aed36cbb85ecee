import itertools
import math
from dataclasses import dataclass, field, replace

import numpy as np

from ..arcs import setup_hold
from ..spice.deck import PS
from . import fit as fitting
from . import variance
from .models import GRID_NM, NM, PARAMETER

SIGMA_NM = 10.0
UNSEEN_COUNT = 12
UNSEEN_PS = 2.0
# a warm bracket about the nominal far end that holds the whole grid of dfxtp_1 D, whose far ends move by up to 14 ps
SURFACE_HALF = 20 * PS
ARCS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))
CI_ARCS = (("setup", "rise"),)


class SurfaceError(Exception):
    pass


def grid_points(intervals, grid=GRID_NM):
    """Grid points inside both valid intervals, and the reason each other point is left out."""
    valid, outside = [], {}
    for nmos, pmos in itertools.product(grid, grid):
        reasons = [f"{polarity.upper()} {offset:+d} nm: {intervals[polarity].outside[offset]}"
                   for polarity, offset in (("nmos", nmos), ("pmos", pmos)) if offset not in intervals[polarity]]
        if reasons:
            outside[(nmos, pmos)] = "; ".join(reasons)
        else:
            valid.append((nmos, pmos))
    return valid, outside


def unseen_points(intervals, count=UNSEEN_COUNT):
    """Fixed off-grid points at odd multiples of 5 nm inside both intervals, spread over both axes."""
    axes = []
    for polarity in ("nmos", "pmos"):
        interval = intervals[polarity]
        axes.append([offset for offset in range(-95, 100, 10) if interval.low < offset < interval.high])
    candidates = list(itertools.product(*axes))
    if len(candidates) < count:
        raise SurfaceError(f"the valid intervals hold {len(candidates)} off-grid points at odd multiples of 5 nm, "
                           f"fewer than the {count} unseen points")

    # farthest-point order from the first candidate spreads the points over both axes, ties going to the earlier one
    chosen = [candidates[0]]
    while len(chosen) < count:
        distance = [min((a - c) ** 2 + (b - d) ** 2 for c, d in chosen) for a, b in candidates]
        chosen.append(candidates[int(np.argmax(distance))])
    return sorted(chosen)


def offsets(point):
    nmos, pmos = point
    return ((PARAMETER["nmos"], nmos * NM), (PARAMETER["pmos"], pmos * NM))


@dataclass
class Surface:
    """The far end of one arc measured again at every valid process point, with the partner skew at the far skew."""
    cell: str
    pin: str
    kind: str
    edge: str
    slew_clock: float
    slew_data: float
    intervals: dict
    valid: list
    outside: dict
    unseen: list
    measured: dict = field(default_factory=dict)        # point: Found
    fit: object = None
    errors: dict = field(default_factory=dict)          # unseen point: fitted minus direct, ps
    split: object = None
    exact: float = math.nan
    problems: list = field(default_factory=list)

    @property
    def arc(self):
        return setup_hold.constraint_arc(self.kind, self.edge)

    @property
    def key(self):
        timing_type, table = self.arc
        return f"spec:surface:{self.cell}/{self.pin}/{timing_type}/{table}"

    @property
    def worst(self):
        """The unseen point whose fit lies furthest from its direct run, and that distance in ps."""
        if not self.errors:
            return None, math.nan
        unknown = [point for point, error in self.errors.items() if not math.isfinite(error)]
        if unknown:
            return unknown[0], math.nan
        point = max(self.errors, key=lambda item: abs(self.errors[item]))
        return point, abs(self.errors[point])

    @property
    def missed(self):
        worst = self.worst[1]
        return bool(self.problems) or not math.isfinite(worst) or worst > UNSEEN_PS


def plan(cell, pin, kind, edge, slew_clock, slew_data, intervals):
    valid, outside = grid_points(intervals)
    if (0, 0) not in valid:
        raise SurfaceError("the nominal point lies outside the valid intervals")
    return Surface(cell, pin, kind, edge, slew_clock, slew_data, intervals, valid, outside, unseen_points(intervals))


def searches(surface, conditions, pct, seed):
    """One search of every valid grid point and unseen point, warm about the nominal value where it has one."""
    found = {}
    for point in surface.valid + surface.unseen:
        if math.isfinite(seed):
            search = setup_hold.warm(conditions, surface.kind, surface.edge, surface.slew_clock, surface.slew_data, seed,
                                  pct=pct, half=SURFACE_HALF)
        else:
            search = setup_hold.cold(conditions, surface.kind, surface.edge, surface.slew_clock, surface.slew_data, pct=pct)
        found[point] = replace(search, parameters=offsets(point))
    return found


def evaluate(surface, sigma_nm=SIGMA_NM):
    """Fit the valid grid, check it at the unseen points and apply equation 2."""
    missing = [point for point in surface.valid + surface.unseen if point not in surface.measured
               or surface.measured[point].status != "ok" or not math.isfinite(surface.measured[point].value)]
    for point in missing:
        status = surface.measured[point].status if point in surface.measured else "not run"
        status = "not finite" if status == "ok" else status
        surface.problems.append(f"no value at NMOS {point[0]:+d} nm, PMOS {point[1]:+d} nm ({status})")
    if missing:
        return surface
    nominal = surface.measured[(0, 0)].value
    grid = np.array(surface.valid, dtype=float)
    response = np.array([(surface.measured[point].value - nominal) / PS for point in surface.valid])
    try:
        surface.fit = fitting.fit(grid[:, 0], grid[:, 1], response)
    except fitting.FitError as error:
        surface.problems.append(f"the fit failed: {error}")
        return surface
    for point in surface.unseen:
        direct = (surface.measured[point].value - nominal) / PS
        surface.errors[point] = surface.fit.predict(*point) - direct
    surface.split = variance.eq2(surface.fit.coefficients, sigma_nm, sigma_nm)
    surface.exact = variance.exact(surface.fit.coefficients, sigma_nm, sigma_nm)
    return surface
