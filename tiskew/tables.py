import math
from bisect import bisect_right


def check_index(index, name: str) -> list[float]:
    try:
        points = [float(point) for point in index]
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of numbers") from error
    if not points:
        raise ValueError(f"{name} is empty")
    if not all(math.isfinite(point) for point in points):
        raise ValueError(f"{name} holds a non-finite value")
    for before, after in zip(points, points[1:]):
        if not after > before:
            raise ValueError(f"{name} does not strictly increase ({before!r} then {after!r})")
    return points


def _row(values, length: int, name: str) -> list[float]:
    try:
        row = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of numbers") from error
    if len(row) != length:
        raise ValueError(f"{name} has {len(row)} values where the index has {length}")
    if not all(math.isfinite(value) for value in row):
        raise ValueError(f"{name} holds a non-finite value")
    return row


def _point(value, name: str) -> float:
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def _interval(points: list[float], x: float) -> tuple[int, int, float]:
    if len(points) == 1:
        return 0, 0, 0.0

    # outside the grid the nearest edge interval is extended
    lower = min(max(bisect_right(points, x) - 1, 0), len(points) - 2)
    fraction = (x - points[lower]) / (points[lower + 1] - points[lower])
    return lower, lower + 1, fraction


def lookup_1d(index, values, x) -> float:
    points = check_index(index, "index")
    row = _row(values, len(points), "values")
    lower, upper, fraction = _interval(points, _point(x, "x"))
    return row[lower] + fraction * (row[upper] - row[lower])


def lookup(index_1, index_2, values, x, y) -> float:
    points_1 = check_index(index_1, "index_1")
    points_2 = check_index(index_2, "index_2")
    try:
        rows = list(values)
    except TypeError as error:
        raise ValueError("values is not a list of rows") from error
    if len(rows) != len(points_1):
        raise ValueError(f"values has {len(rows)} rows where index_1 has {len(points_1)}")
    grid = [_row(row, len(points_2), f"values row {number}") for number, row in enumerate(rows)]

    low_1, high_1, fraction_1 = _interval(points_1, _point(x, "x"))
    low_2, high_2, fraction_2 = _interval(points_2, _point(y, "y"))
    return ((1 - fraction_1) * (1 - fraction_2) * grid[low_1][low_2]
            + (1 - fraction_1) * fraction_2 * grid[low_1][high_2]
            + fraction_1 * (1 - fraction_2) * grid[high_1][low_2]
            + fraction_1 * fraction_2 * grid[high_1][high_2])
