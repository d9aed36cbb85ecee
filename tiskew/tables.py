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


def _grid(index_1, index_2, values, name: str = "values"):
    points_1 = check_index(index_1, "index_1")
    points_2 = check_index(index_2, "index_2")
    try:
        rows = list(values)
    except TypeError as error:
        raise ValueError(f"{name} is not a list of rows") from error
    if len(rows) != len(points_1):
        raise ValueError(f"{name} has {len(rows)} rows where index_1 has {len(points_1)}")
    grid = [_row(row, len(points_2), f"{name} row {number}") for number, row in enumerate(rows)]
    return points_1, points_2, grid


def lookup(index_1, index_2, values, x, y) -> float:
    points_1, points_2, grid = _grid(index_1, index_2, values)

    low_1, high_1, fraction_1 = _interval(points_1, _point(x, "x"))
    low_2, high_2, fraction_2 = _interval(points_2, _point(y, "y"))
    return ((1 - fraction_1) * (1 - fraction_2) * grid[low_1][low_2]
            + (1 - fraction_1) * fraction_2 * grid[low_1][high_2]
            + fraction_1 * (1 - fraction_2) * grid[high_1][low_2]
            + fraction_1 * fraction_2 * grid[high_1][high_2])


# output limits

def _reach(points: list[float], row: list[float], limit: float) -> float | None:
    if row[0] >= limit:
        return points[0]
    for column in range(1, len(points)):
        if row[column] >= limit:
            before, after = row[column - 1], row[column]
            fraction = (limit - before) / (after - before)
            return points[column - 1] + fraction * (points[column] - points[column - 1])
    return None


def load_at(index_1, index_2, values, slew, limit) -> float | None:
    points_1, points_2, grid = _grid(index_1, index_2, values)
    limit = _point(limit, "limit")

    lower, upper, fraction = _interval(points_1, _point(slew, "slew"))
    row = [(1 - fraction) * low + fraction * high for low, high in zip(grid[lower], grid[upper])]
    return _reach(points_2, row, limit)


def max_capacitance(index_1, index_2, tables, limit) -> float:
    try:
        tables = list(tables)
    except TypeError as error:
        raise ValueError("tables is not a list of tables") from error
    if not tables:
        raise ValueError("no transition table to take max_capacitance from")
    limit = _point(limit, "limit")

    # a row between two rows is their weighted mean, so it reaches the limit no
    # sooner than the earlier of the two and the table rows alone decide
    loads = []
    for number, values in enumerate(tables):
        _, points_2, grid = _grid(index_1, index_2, values, f"table {number}")
        for row in grid:
            load = _reach(points_2, row, limit)
            if load is not None:
                loads.append(load)
    return min(loads, default=points_2[-1])
