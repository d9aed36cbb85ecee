import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np
from scipy import special

from . import variance

COUNT = 200
SEED = 20001224
SIGMA_NM = 10.0
CHUNK = 25
CONFIDENCE = 0.95
PAIRED_PS = 2.0
POLARITIES = ("nmos", "pmos")
SEEDS = range(20000)
LOG_ROOT_TWO_PI = 0.5 * math.log(2 * math.pi)


class MonteCarloError(ValueError):
    pass


def _real(value, where) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MonteCarloError(f"{where} is {value!r}, not a number")
    return float(value)


def _finite(value, where) -> float:
    value = _real(value, where)
    if not math.isfinite(value):
        raise MonteCarloError(f"{where} is {value}")
    return value


def _whole(value, where, least) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise MonteCarloError(f"{where} is {value!r}, not a whole number")
    if value < least:
        raise MonteCarloError(f"{where} is {value}, below {least}")
    return int(value)


def _bounds(pair, where, infinite=False) -> tuple[float, float]:
    try:
        low, high = (pair.low, pair.high) if hasattr(pair, "low") else pair
    except (TypeError, ValueError):
        raise MonteCarloError(f"{where} is {pair!r}, not a pair of bounds") from None
    low, high = _real(low, f"the low end of {where}"), _real(high, f"the high end of {where}")
    if math.isnan(low) or math.isnan(high) or not (infinite or math.isfinite(low) and math.isfinite(high)):
        raise MonteCarloError(f"{where} runs from {low} to {high}")
    if low > high:
        raise MonteCarloError(f"{where} runs from {low:g} to {high:g}, so its low end is above its high end")
    return low, high


# draws and chunks

def draws(count=COUNT, seed=SEED, sigma_nm=SIGMA_NM) -> np.ndarray:
    """NMOS and PMOS length offsets in nm, one draw a row."""
    count = _whole(count, "the draw count", 1)
    seed = _whole(seed, "the seed", 0)
    sigma_nm = _finite(sigma_nm, "the sigma")
    if sigma_nm <= 0:
        raise MonteCarloError(f"the sigma is {sigma_nm} nm")
    return np.random.default_rng(seed).normal(0.0, sigma_nm, size=(count, 2))


def chunks(points, intervals, size=CHUNK) -> tuple[list, dict]:
    """The valid draws in chunks fixed by their index, and the reason each other draw is left out."""
    size = _whole(size, "the chunk size", 1)
    try:
        points = np.asarray(points, dtype=float)
    except (TypeError, ValueError):
        raise MonteCarloError("the draws are not a table of numbers") from None
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 1:
        raise MonteCarloError(f"the draws are {' by '.join(map(str, points.shape))}, not n by 2 with n at least 1")
    if not np.all(np.isfinite(points)):
        index = int(np.flatnonzero(~np.all(np.isfinite(points), axis=1))[0])
        raise MonteCarloError(f"draw {index} is {tuple(points[index])}")
    if not isinstance(intervals, Mapping) or set(POLARITIES) - set(intervals):
        raise MonteCarloError(f"the intervals are {intervals!r}, not one per polarity")
    bounds = {polarity: _bounds(intervals[polarity], f"the {polarity.upper()} interval") for polarity in POLARITIES}

    groups, outside = {}, {}
    for index, point in enumerate(points):
        reasons = []
        for polarity, offset in zip(POLARITIES, point):
            low, high = bounds[polarity]
            if not low <= offset <= high:
                reasons.append(f"{polarity.upper()} {offset:+.2f} nm: outside the valid interval "
                               f"[{low:g}, {high:g}] nm")
        if reasons:
            outside[index] = "; ".join(reasons)
        else:
            groups.setdefault(index // size, []).append((index, (float(point[0]), float(point[1]))))
    return [groups[number] for number in sorted(groups)], outside


# statistics

def chi_square_interval(variance, count, confidence=CONFIDENCE) -> tuple[float, float]:
    """Two-sided interval of the variance of a normal population from the sample variance of count values."""
    variance = _finite(variance, "the sample variance")
    if variance < 0:
        raise MonteCarloError(f"the sample variance is {variance}")
    count = _whole(count, "the sample count", 2)
    confidence = _finite(confidence, "the confidence")
    if not 0 < confidence < 1:
        raise MonteCarloError(f"the confidence is {confidence}, not between 0 and 1")

    # chdtri takes the upper tail, so the upper quantile comes from the smaller probability
    freedom = count - 1
    tail = (1 - confidence) / 2
    upper = float(special.chdtri(freedom, tail))
    lower = float(special.chdtri(freedom, 1 - tail))
    return freedom * variance / upper, freedom * variance / lower


def _log_mass(alpha, beta) -> float:
    """log(Φ(β) - Φ(α)), taken in the tail the interval lies in so that a far interval keeps its digits."""
    if alpha >= 0:
        near, far = float(special.log_ndtr(-alpha)), float(special.log_ndtr(-beta))
    elif beta <= 0:
        near, far = float(special.log_ndtr(beta)), float(special.log_ndtr(alpha))
    else:
        root = math.sqrt(2)
        return math.log(0.5 * (float(special.erf(beta / root)) - float(special.erf(alpha / root))))
    share = -math.expm1(far - near) if math.isfinite(near) else math.nan
    if not share > 0:
        raise MonteCarloError(f"the interval from {alpha:g} to {beta:g} sigma holds no probability in double precision")
    return near + math.log(share)


def truncated_moments(sigma, low, high, order) -> np.ndarray:
    """Raw moments E[x^k], k = 0 to order, of N(0, sigma²) truncated to [low, high]."""
    sigma = _finite(sigma, "the sigma")
    if sigma < 0:
        raise MonteCarloError(f"the sigma is {sigma}")
    low, high = _bounds((low, high), "the truncation interval", infinite=True)
    if low == high:
        raise MonteCarloError(f"the truncation interval is the single point {low:g}")
    order = _whole(order, "the moment order", 0)
    moments = np.zeros(order + 1)
    moments[0] = 1.0

    # no spread leaves all the probability at zero
    if sigma == 0:
        if not low <= 0 <= high:
            raise MonteCarloError(f"the interval [{low:g}, {high:g}] misses the only value, zero")
        return moments

    # density over mass at each end, zero at an infinite end
    log_mass = _log_mass(low / sigma, high / sigma)
    ends = []
    for end in (low, high):
        if math.isinf(end):
            ends.append((0.0, 0.0))
        else:
            scaled = end / sigma
            ends.append((end, math.exp(-scaled * scaled / 2 - LOG_ROOT_TWO_PI - log_mass)))
    (a, ratio_a), (b, ratio_b) = ends

    try:
        for k in range(1, order + 1):
            previous = (k - 1) * sigma * sigma * moments[k - 2] if k >= 2 else 0.0
            moments[k] = previous - sigma * (b ** (k - 1) * ratio_b - a ** (k - 1) * ratio_a)
    except OverflowError:
        raise MonteCarloError(f"moment {k} over [{low:g}, {high:g}] overflows") from None
    if not np.all(np.isfinite(moments)):
        raise MonteCarloError(f"the moments over [{low:g}, {high:g}] are not finite")
    return moments


def _cubic(c) -> np.ndarray:
    """Coefficient of x^i y^j of equation 3 at [i, j]."""
    table = np.zeros((4, 4))
    table[1, 0], table[0, 1] = c["A"], c["B"]
    table[2, 0], table[0, 2] = c["C"] / 2, c["D"] / 2
    table[3, 0], table[0, 3] = c["E"] / 6, c["F"] / 6
    table[1, 1], table[2, 1], table[1, 2] = c["G"], c["H"] / 2, c["I"] / 2
    return table


def truncated_variance(coefficients, sigma_x, sigma_y, box) -> float:
    """Variance of the cubic of equation 3 in independent zero-mean Gaussian inputs, each truncated to its side of
    box = ((x_low, x_high), (y_low, y_high))."""
    try:
        c, sigma_x, sigma_y = variance._checked(coefficients, sigma_x, sigma_y)
    except variance.VarianceError as error:
        raise MonteCarloError(str(error)) from None
    try:
        x_box, y_box = box
    except (TypeError, ValueError):
        raise MonteCarloError(f"the box is {box!r}, not one interval for x and one for y") from None
    x_moments = truncated_moments(sigma_x, *_bounds(x_box, "the x interval", infinite=True), 6)
    y_moments = truncated_moments(sigma_y, *_bounds(y_box, "the y interval", infinite=True), 6)

    # z² as the product of the two coefficient tables
    cubic = _cubic(c)
    square = np.zeros((7, 7))
    for (i, j), value in np.ndenumerate(cubic):
        square[i:i + 4, j:j + 4] += value * cubic

    mean = x_moments[:4] @ cubic @ y_moments[:4]
    result = float(x_moments @ square @ y_moments - mean * mean)
    if not math.isfinite(result):
        raise MonteCarloError(f"the truncated variance overflows to {result}")
    return result


@dataclass(frozen=True)
class Result:
    count: int
    variance: float         # ps², sample, ddof 1
    low: float              # ps², interval at the confidence
    high: float
    confidence: float
    eq2: float              # ps², equation 2 over the whole Gaussian
    truncated: float        # ps², exact over the valid box
    eq2_inside: bool
    truncated_inside: bool
    resolution: tuple       # (low, high) as fractions of the sample variance, less 1


def summarise(values_ps, eq2_variance, truncated, confidence=CONFIDENCE) -> Result:
    """The sample variance of the responses, its interval and whether each analytic figure lies inside it."""
    items = values_ps.items() if isinstance(values_ps, Mapping) else enumerate(values_ps)
    name = "draw" if isinstance(values_ps, Mapping) else "value"
    values = []
    for position, value in items:
        if value is None:
            raise MonteCarloError(f"{name} {position} has no response")
        values.append(_finite(value, f"the response of {name} {position}"))
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} responses, fewer than the 2 a sample variance needs")
    figures = []
    for where, figure in (("the equation 2 variance", eq2_variance), ("the truncated variance", truncated)):
        figure = _finite(figure, where)
        if figure < 0:
            raise MonteCarloError(f"{where} is {figure}")
        figures.append(figure)

    sample = float(np.var(values, ddof=1))
    if not sample > 0:
        raise MonteCarloError("the responses do not vary, so the interval has no width to resolve")
    low, high = chi_square_interval(sample, len(values), confidence)
    return Result(count=len(values), variance=sample, low=low, high=high, confidence=confidence,
                  eq2=figures[0], truncated=figures[1],
                  eq2_inside=low <= figures[0] <= high, truncated_inside=low <= figures[1] <= high,
                  resolution=(low / sample - 1, high / sample - 1))


@dataclass(frozen=True)
class FalseAlarms:
    seeds: int
    above: int              # truncated figure above the interval
    below: int
    share: float            # outside either way, of the seeds


def false_alarms(coefficients, box, seeds=SEEDS, count=COUNT, sigma_nm=SIGMA_NM, confidence=CONFIDENCE,
                 digits=3) -> FalseAlarms:
    """How often the truncated figure falls outside the interval by chance, with the draws of every seed taken on
    the fitted cubic itself in place of the simulator."""
    digits = _whole(digits, "the rounding digits", 0)
    truncated = truncated_variance(coefficients, sigma_nm, sigma_nm, box)
    table = _cubic({name: float(value) for name, value in coefficients.items()})
    (x_low, x_high), (y_low, y_high) = (_bounds(side, f"the {polarity.upper()} interval", infinite=True)
                                        for side, polarity in zip(box, POLARITIES))
    try:
        seeds = list(seeds)
    except TypeError:
        raise MonteCarloError(f"the seeds are {seeds!r}, not a list") from None
    if not seeds:
        raise MonteCarloError("no seed to draw")

    # seeds go a thousand at a time to bound the memory of the stacked draws
    above = below = 0
    for first in range(0, len(seeds), 1000):
        block = seeds[first:first + 1000]
        points = np.stack([draws(count, seed, sigma_nm) for seed in block])
        x, y = points[..., 0], points[..., 1]
        inside = (x_low <= x) & (x <= x_high) & (y_low <= y) & (y <= y_high)
        counts = inside.sum(axis=1)
        short = np.flatnonzero(counts < 2)
        if short.size:
            raise MonteCarloError(f"seed {block[short[0]]} leaves {counts[short[0]]} valid draws, fewer than the 2 a "
                                  "sample variance needs")

        # rounded as characterise.DRAW_DIGITS rounds each valid draw for its deck
        points = np.round(points, digits)
        values = np.polynomial.polynomial.polyval2d(points[..., 0], points[..., 1], table)

        # sample variance of each seed's valid draws
        means = np.where(inside, values, 0.0).sum(axis=1) / counts
        samples = np.square(np.where(inside, values - means[:, None], 0.0)).sum(axis=1) / (counts - 1)
        for seed, sample, valid in zip(block, samples.tolist(), counts.tolist()):
            if not sample > 0:
                raise MonteCarloError(f"the cubic over the {valid} valid draws of seed {seed} has a sample variance "
                                      f"of {sample}")
            low, high = chi_square_interval(sample, valid, confidence)
            above += truncated > high
            below += truncated < low
    return FalseAlarms(seeds=len(seeds), above=above, below=below, share=(above + below) / len(seeds))


def paired(predicted, measured, bound_ps=PAIRED_PS) -> tuple[int, float, bool]:
    """The draw whose fitted value lies furthest from its direct run, that distance in ps, and whether every draw
    is within the bound. A draw without a measurement counts as the worst."""
    bound_ps = _finite(bound_ps, "the bound")
    if bound_ps < 0:
        raise MonteCarloError(f"the bound is {bound_ps} ps")
    if not isinstance(predicted, Mapping) or not isinstance(measured, Mapping):
        raise MonteCarloError("the predictions and measurements are not mappings of draw to ps")
    if set(predicted) != set(measured):
        unmatched = sorted(set(predicted) ^ set(measured), key=str)
        raise MonteCarloError(f"draws {', '.join(map(str, unmatched))} are not in both the predictions and the "
                              "measurements")
    if not predicted:
        raise MonteCarloError("no draw to compare")

    # sorted so that ties and unknowns go to the lowest index whatever the order given
    differences = {}
    for index in sorted(predicted):
        fitted = _finite(predicted[index], f"the prediction at draw {index}")
        direct = measured[index]
        direct = math.nan if direct is None else _real(direct, f"the measurement at draw {index}")
        differences[index] = abs(fitted - direct) if math.isfinite(direct) else math.nan

    unknown = [index for index, difference in differences.items() if math.isnan(difference)]
    if unknown:
        return unknown[0], math.nan, False
    worst = max(differences, key=differences.get)
    return worst, differences[worst], differences[worst] <= bound_ps
