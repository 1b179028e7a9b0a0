"""Tensor-product quadratic spline in log-log space, fitted by penalised least squares.

x = ln(input slew), y = ln(load), and the fitted quantity is ln(value + offset).
The offset is zero for output slew and the input edge's lead to its delay
threshold for delay, so the fitted delay runs from the start of the input edge
and stays positive where the table delay goes negative. The fit is a QR
factorisation of the rows stacked on the penalty rows, never the normal
equations, so that last-bit differences between BLAS kernels stay in the last bits.
"""

import math
from bisect import bisect_right
from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np
from scipy import linalg
from scipy.interpolate import BSpline
from threadpoolctl import threadpool_limits

DEGREE = 2
PENALTY = 1e-8

# Rank and leverage 1 are judged on the rows without the penalty, where they are exact: a
# singular value that is zero in exact arithmetic comes out near 1e-16 of the largest, and an
# interpolating point's leverage within 1e-15 of 1, far inside these margins.
RANK_TOLERANCE = 1e-9
PINNED = 1 - 1e-9


# one BLAS thread for the whole process: a threaded kernel may split sums differently from run to run
_BLAS_LIMIT = threadpool_limits(limits=1, user_api="blas")


class FitError(Exception):
    pass


def numeric_environment() -> dict:
    """The BLAS kernels in force and numpy's dispatched CPU features, for the run's summary."""
    from numpy._core._multiarray_umath import __cpu_dispatch__, __cpu_features__
    from threadpoolctl import threadpool_info
    blas = sorted({f"{info.get('internal_api')} {info.get('architecture')} ({info.get('num_threads')} thread)"
                   for info in threadpool_info() if info.get("user_api") == "blas"})
    return {"blas": blas, "numpy_dispatch": [name for name in __cpu_dispatch__ if __cpu_features__.get(name)]}


def knot_vector(low: float, high: float, interior: int) -> np.ndarray:
    """Breakpoints of one axis: both ends and the evenly spaced interior knots."""
    return np.linspace(low, high, interior + 2)


def coefficient_count(interior: int) -> int:
    return (DEGREE + 1 + interior) ** 2


@lru_cache(maxsize=256)
def _transformer(knots: tuple[float, ...]):
    # scikit-learn takes a second to import, so only a fit loads it
    from sklearn.preprocessing import SplineTransformer
    column = np.array(knots).reshape(-1, 1)
    return SplineTransformer(degree=DEGREE, knots=column, extrapolation="constant").fit(column)


@lru_cache(maxsize=1024)
def _basis(breakpoints: tuple[float, ...]) -> BSpline:
    """Every B-spline of one axis as one scipy spline with identity coefficients, on the knot
    vector that scikit-learn's transformer builds, so that it gives the transformer's rows."""
    base = np.array(breakpoints)
    low, high = base[1] - base[0], base[-1] - base[-2]
    knots = np.r_[np.linspace(base[0] - DEGREE * low, base[0] - low, num=DEGREE), base,
                  np.linspace(base[-1] + high, base[-1] + DEGREE * high, num=DEGREE)]
    return BSpline.construct_fast(knots, np.eye(len(knots) - DEGREE - 1), DEGREE, extrapolate=False)


def evaluation_rows(x: np.ndarray, y: np.ndarray, knots_x: np.ndarray, knots_y: np.ndarray) -> np.ndarray:
    """The rows of design() from scipy alone, for evaluating a stored surface without a fit."""
    bx = _basis(tuple(float(k) for k in knots_x))(np.clip(np.atleast_1d(x), knots_x[0], knots_x[-1]))
    by = _basis(tuple(float(k) for k in knots_y))(np.clip(np.atleast_1d(y), knots_y[0], knots_y[-1]))
    return np.einsum("ij,ik->ijk", bx, by).reshape(len(bx), -1)


def _axis_basis(values: np.ndarray, knots: np.ndarray) -> np.ndarray:
    clipped = np.clip(values, knots[0], knots[-1]).reshape(-1, 1)
    return _transformer(tuple(float(k) for k in knots)).transform(clipped)


def _nonzero(knots: tuple, value: float) -> tuple[int, float, float, float]:
    """The first of the three quadratic B-splines that are not zero at the value, clipped to the
    breakpoint range, and their values (Cox-de Boor, written out for degree 2)."""
    count = len(knots) - 3
    value = min(max(value, knots[2]), knots[count])
    span = min(bisect_right(knots, value) - 1, count - 1)
    left1, right1 = value - knots[span], knots[span + 1] - value
    left2, right2 = value - knots[span - 1], knots[span + 2] - value
    first = right1 / (right1 + left1)
    second = left1 / (right1 + left1)
    term = first / (right1 + left2)
    low = right1 * term
    saved = left2 * term
    term = second / (right2 + left1)
    return span - 2, low, saved + right2 * term, left1 * term


def design(x: np.ndarray, y: np.ndarray, knots_x: np.ndarray, knots_y: np.ndarray) -> np.ndarray:
    bx = _axis_basis(np.atleast_1d(x), knots_x)
    by = _axis_basis(np.atleast_1d(y), knots_y)
    return np.einsum("ij,ik->ijk", bx, by).reshape(len(bx), -1)


def _difference_rows(count_x: int, count_y: int) -> np.ndarray:
    """Rows L with L.T @ L the second-difference penalty along both axes of the coefficient grid."""
    def second(count):
        return np.diff(np.eye(count), n=2, axis=0) if count > 2 else np.zeros((0, count))
    return np.vstack([np.kron(second(count_x), np.eye(count_y)), np.kron(np.eye(count_x), second(count_y))])


def full_knots(breakpoints: np.ndarray) -> np.ndarray:
    """The knot vector behind the basis, with the ends extended by the boundary spacing."""
    return _basis(tuple(float(k) for k in breakpoints)).t


@dataclass
class Surface:
    """One fitted surface: delay or output slew of one state and output edge."""
    knots_x: np.ndarray
    knots_y: np.ndarray
    coefficients: np.ndarray
    offset: float

    _scalar: tuple | None = field(default=None, init=False, repr=False, compare=False)

    def at(self, slew: float, load: float) -> float:
        """predict at one point, in plain Python: the calculator calls it for every stage, where
        the array path costs more in call overhead than in arithmetic."""
        if DEGREE != 2:
            raise FitError("the one-point evaluation is written out for quadratic splines")
        if self._scalar is None:
            knots_x = tuple(float(k) for k in full_knots(self.knots_x))
            knots_y = tuple(float(k) for k in full_knots(self.knots_y))
            count_y = len(knots_y) - DEGREE - 1
            rows = [list(map(float, self.coefficients[i * count_y:(i + 1) * count_y]))
                    for i in range(len(knots_x) - DEGREE - 1)]
            self._scalar = (knots_x, knots_y, rows)
        knots_x, knots_y, rows = self._scalar
        first_x, *basis_x = _nonzero(knots_x, math.log(slew))
        first_y, y0, y1, y2 = _nonzero(knots_y, math.log(load))
        total = 0.0
        for a, bx in enumerate(basis_x):
            row = rows[first_x + a]
            total += bx * (y0 * row[first_y] + y1 * row[first_y + 1] + y2 * row[first_y + 2])
        return math.exp(total) - self.offset * slew

    def predict(self, slew, load) -> np.ndarray:
        slew = np.asarray(slew, dtype=float)
        load = np.asarray(load, dtype=float)
        shape = np.broadcast(slew, load).shape
        slew, load = np.broadcast_arrays(slew, load)
        rows = evaluation_rows(np.log(slew.ravel()), np.log(load.ravel()), self.knots_x, self.knots_y)
        value = np.exp(rows @ self.coefficients) - self.offset * slew.ravel()
        return value.reshape(shape)

    @classmethod
    def from_json(cls, data: dict) -> "Surface":
        return cls(np.array(data["breakpoints_x"]), np.array(data["breakpoints_y"]),
                   np.array(data["coefficients"]), float(data["offset"]))

    def to_json(self) -> dict:
        return {
            "basis": ("tensor product of B-splines of degree 2 on the full knot vectors, x = ln(slew / ns) "
                      "and y = ln(load / pF) clipped to the breakpoint range; coefficient [i * len(y basis) + j] "
                      "belongs to x basis i and y basis j; value = exp(spline) - offset * slew"),
            "breakpoints_x": [float(v) for v in self.knots_x],
            "breakpoints_y": [float(v) for v in self.knots_y],
            "knots_x": [float(v) for v in full_knots(self.knots_x)],
            "knots_y": [float(v) for v in full_knots(self.knots_y)],
            "coefficients": [float(v) for v in self.coefficients],
            "offset": self.offset,
        }


@dataclass
class Fit:
    surface: Surface
    values: np.ndarray
    loo_values: np.ndarray
    leverage: np.ndarray
    factor: np.ndarray
    hat_rows: np.ndarray
    rows: np.ndarray
    log_residuals: np.ndarray
    pinned: np.ndarray

    @property
    def saturated(self) -> bool:
        return bool(np.any(self.pinned))

    def loo_errors(self) -> np.ndarray:
        """|value - prediction without the point|; infinite where the point has leverage 1."""
        errors = np.abs(self.values - self.loo_values)
        errors[self.pinned] = np.inf
        return errors

    def residual_errors(self) -> np.ndarray:
        """|value - fitted value| at every fitted point."""
        shifted = np.exp(self.rows @ self.surface.coefficients + self.log_residuals)
        return shifted * np.abs(np.expm1(-self.log_residuals))

    def influence(self, candidate_rows: np.ndarray) -> np.ndarray:
        """d prediction at each candidate / d value at each fitted point, in the log domain."""
        solved = linalg.solve_triangular(self.factor, candidate_rows.T, trans="T")
        return solved.T @ self.hat_rows.T

    def loo_change(self, candidate_rows: np.ndarray) -> np.ndarray:
        """Largest change of the prediction at each candidate when one fitted point is left out."""
        if self.saturated:
            return np.full(len(candidate_rows), np.inf)
        scale = self.log_residuals / (1 - self.leverage)
        change = np.abs(self.influence(candidate_rows) * scale[None, :]).max(axis=1)
        level = np.exp(candidate_rows @ self.surface.coefficients)
        return level * np.expm1(change)


def rank(rows: np.ndarray) -> int:
    if len(rows) == 0:
        return 0
    values = linalg.svdvals(rows)
    return int(np.sum(values > RANK_TOLERANCE * values[0]))


def pinned_points(rows: np.ndarray) -> np.ndarray:
    """Points with leverage 1 in the fit without the penalty: leaving one out lowers the rank,
    so its LOO error is undefined. Every point counts while the rows are short of full rank."""
    if rank(rows) < rows.shape[1]:
        return np.ones(len(rows), dtype=bool)
    q = linalg.qr(rows, mode="economic")[0]
    return np.einsum("ij,ij->i", q, q) > PINNED


def full_rank(slew, load, interior: int, bounds) -> bool:
    knots_x = knot_vector(np.log(bounds[0]), np.log(bounds[1]), interior)
    knots_y = knot_vector(np.log(bounds[2]), np.log(bounds[3]), interior)
    rows = design(np.log(slew), np.log(load), knots_x, knots_y)
    return rank(rows) == rows.shape[1]


def fit(slew, load, value, offset: float, interior: int, bounds) -> Fit:
    """Fit one surface. bounds = (slew_min, slew_max, load_min, load_max) of the table."""
    slew = np.asarray(slew, dtype=float)
    load = np.asarray(load, dtype=float)
    value = np.asarray(value, dtype=float)
    if not (len(slew) == len(load) == len(value)):
        raise FitError(f"{len(slew)} slews, {len(load)} loads and {len(value)} values do not pair up")
    if not np.all(np.isfinite(value)):
        raise FitError("a value to fit is not a finite number")
    shifted = value + offset * slew
    if np.any(shifted <= 0):
        raise FitError("a value at or below zero after the offset cannot be fitted in log space")
    knots_x = knot_vector(np.log(bounds[0]), np.log(bounds[1]), interior)
    knots_y = knot_vector(np.log(bounds[2]), np.log(bounds[3]), interior)
    rows = design(np.log(slew), np.log(load), knots_x, knots_y)
    if len(rows) == 0:
        raise FitError("no rows to fit")
    target = np.log(shifted)
    count = DEGREE + 1 + interior

    # QR of the stacked system [rows; sqrt(penalty) L]
    penalty = np.sqrt(PENALTY) * _difference_rows(count, count)
    stacked = np.vstack([rows, penalty])
    q, r = linalg.qr(stacked, mode="economic")
    diagonal = np.abs(np.diag(r))
    if diagonal.min() <= diagonal.max() * np.finfo(float).eps * stacked.shape[0]:
        raise FitError(f"{len(rows)} rows and the penalty leave the {stacked.shape[1]} coefficients undetermined")
    hat_rows = q[:len(rows)]
    coefficients = linalg.solve_triangular(r, hat_rows.T @ target)
    leverage = np.einsum("ij,ij->i", hat_rows, hat_rows)
    residuals = target - rows @ coefficients
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        loo_log = target - residuals / (1 - leverage)
        loo_values = np.exp(loo_log) - offset * slew
    surface = Surface(knots_x, knots_y, coefficients, offset)
    return Fit(surface, value, loo_values, leverage, r, hat_rows, rows, residuals, pinned_points(rows))
