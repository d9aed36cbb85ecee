import math
from dataclasses import dataclass

import numpy as np
from sklearn.linear_model import LinearRegression

COLUMNS = ("A", "B", "C", "D", "E", "F", "G", "H", "I")
AGREEMENT = 1e-9
MINIMUM_POINTS = 10


class FitError(ValueError):
    pass


def _offsets(values, name) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"{name} is not a list of numbers") from error
    if array.ndim != 1:
        raise FitError(f"{name} is not a flat list of numbers")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds a non-finite value")
    return array


def design(x, y) -> np.ndarray:
    """Columns of equation 3 of the variance-equation paper, in the order of COLUMNS, from offsets in nm."""
    x = _offsets(x, "x")
    y = _offsets(y, "y")
    if len(x) != len(y):
        raise FitError(f"x has {len(x)} offsets and y has {len(y)}")
    return np.column_stack([x, y, x**2 / 2, y**2 / 2, x**3 / 6, y**3 / 6, x * y, x**2 * y / 2, x * y**2 / 2])


def _checked(matrix, z) -> tuple[np.ndarray, np.ndarray]:
    try:
        matrix = np.asarray(matrix, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError("the design matrix is not a table of numbers") from error
    if matrix.ndim != 2 or matrix.shape[1] != len(COLUMNS):
        raise FitError(f"the design matrix is {' by '.join(map(str, matrix.shape))}, not n by {len(COLUMNS)}")
    z = _offsets(z, "z")
    if len(z) != matrix.shape[0]:
        raise FitError(f"the design matrix has {matrix.shape[0]} rows and z has {len(z)} values")
    if matrix.shape[0] < MINIMUM_POINTS:
        raise FitError(f"{matrix.shape[0]} points, fewer than the {MINIMUM_POINTS} a fit needs")
    if not np.all(np.isfinite(matrix)):
        raise FitError("the design matrix holds a non-finite value")

    # a rank-deficient design still gives a minimum-norm answer, which is not the surface's derivatives
    rank = np.linalg.matrix_rank(matrix)
    if rank < len(COLUMNS):
        raise FitError(f"the design matrix has rank {rank} of {len(COLUMNS)}, so the coefficients are not determined")
    return matrix, z


def least_squares(matrix, z) -> np.ndarray:
    matrix, z = _checked(matrix, z)
    return np.linalg.lstsq(matrix, z, rcond=None)[0]


def regression(matrix, z) -> np.ndarray:
    matrix, z = _checked(matrix, z)
    return LinearRegression(fit_intercept=False).fit(matrix, z).coef_.astype(float)


def agree(first, second, tolerance=AGREEMENT):
    """Raises unless every coefficient of the two sets agrees within the relative tolerance."""
    if len(first) != len(COLUMNS) or len(second) != len(COLUMNS):
        raise FitError(f"coefficient sets of {len(first)} and {len(second)} values, not {len(COLUMNS)}")
    for name, one, other in zip(COLUMNS, first, second):
        one, other = float(one), float(other)
        if not abs(one - other) <= tolerance * max(abs(one), abs(other)):
            raise FitError(f"coefficient {name}: lstsq gives {one!r} and LinearRegression {other!r}, "
                           f"more than {tolerance:g} apart relative")


def solve(matrix, z) -> np.ndarray:
    """Coefficients A to I by lstsq, after LinearRegression has given the same set."""
    found = least_squares(matrix, z)
    agree(found, regression(matrix, z))
    return found


def r_squared(z, predicted) -> float:
    z = np.asarray(z, dtype=float)
    total = float(np.sum((z - z.mean()) ** 2))
    if not total > 0:
        raise FitError("z does not vary, so r² is not defined")
    return 1.0 - float(np.sum((z - predicted) ** 2)) / total


@dataclass(frozen=True)
class Fit:
    coefficients: dict          # name: value, ps per nm to the power of the order
    r_squared: float
    held_out_error: float       # ps, largest magnitude
    held_out_index: int
    held_out_point: tuple       # (x, y) in nm

    def predict(self, x, y):
        scalar = np.ndim(x) == 0 and np.ndim(y) == 0
        values = design(np.atleast_1d(x), np.atleast_1d(y)) @ np.array([self.coefficients[name] for name in COLUMNS])
        return float(values[0]) if scalar else values


def fit(x, y, z) -> Fit:
    """Equation 3 fitted to z (ps) over offsets x and y (nm), with the worst error at a point left out of its own fit."""
    matrix = design(x, y)
    matrix, z = _checked(matrix, z)
    found = solve(matrix, z)

    # leave one out
    worst, worst_index = -1.0, None
    for index in range(len(z)):
        keep = np.arange(len(z)) != index
        try:
            coefficients = solve(matrix[keep], z[keep])
        except FitError as error:
            raise FitError(f"without point {index} ({matrix[index, 0]:g}, {matrix[index, 1]:g}): {error}") from None
        error = abs(float(matrix[index] @ coefficients) - float(z[index]))
        if not math.isfinite(error):
            raise FitError(f"the held-out error at point {index} is {error}")
        if error > worst:
            worst, worst_index = error, index

    return Fit(coefficients=dict(zip(COLUMNS, map(float, found))),
               r_squared=r_squared(z, matrix @ found),
               held_out_error=worst,
               held_out_index=worst_index,
               held_out_point=(float(matrix[worst_index, 0]), float(matrix[worst_index, 1])))
