"""Active sampler of one arc over input slew and output load.

Every sampled point carries a value for each surface of the arc (delay and
output slew, for every side state and input edge). The sampler starts on the
3x3 seed, fits every surface, and keeps adding batches of the grid nodes with
the largest predicted leave-one-out error until the stop rule holds on every
surface or the point cap is reached. Its decisions depend only on the values
it was given, never on the order in which runs finished.
"""

from dataclasses import dataclass, field

import numpy as np

from . import surrogate

GRID = 17
SEED = (0, GRID // 2, GRID - 1)
CAP = 64
BATCH = 4
MAX_KNOTS = 3
SPARE_ROWS = 4

PEAK_SHARE = 0.02
POINT_SHARE = 0.025
POINT_FLOOR_NS = 0.001


def log_grid(low: float, high: float, count: int = GRID) -> np.ndarray:
    return np.exp(np.linspace(np.log(low), np.log(high), count))


def point_bound(value):
    return np.maximum(POINT_SHARE * np.abs(value), POINT_FLOOR_NS)


def stop_rule(values: np.ndarray, loo_errors: np.ndarray) -> bool:
    """Largest LOO error within 2 % of the peak, and every point within 2.5 % or 1 ps of itself."""
    values = np.asarray(values, dtype=float)
    loo_errors = np.asarray(loo_errors, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(loo_errors)):
        return False
    peak = np.max(np.abs(values))
    if loo_errors.max() > PEAK_SHARE * peak:
        return False
    return bool(np.all(loo_errors <= point_bound(values)))


def non_physical(points: list[tuple[int, int]], delays: dict, slews: dict, offset: float,
                 slew_axis: np.ndarray) -> tuple[set, set]:
    """Rows to keep out of the delay and slew fits.

    A delay is dropped when negative, or when the time from the ramp start is not
    positive. A slew is dropped when it is lower than the slew at the next smaller
    sampled load on the same input slew.
    """
    bad_delay = {p for p in points if delays[p] < 0 or delays[p] + offset * slew_axis[p[0]] <= 0}
    bad_slew = set()
    by_slew: dict[int, list[tuple[int, int]]] = {}
    for p in points:
        by_slew.setdefault(p[0], []).append(p)
    for row in by_slew.values():
        row.sort(key=lambda p: p[1])
        for smaller, larger in zip(row, row[1:]):
            if slews[larger] < slews[smaller]:
                bad_slew.add(larger)
    return bad_delay, bad_slew


@dataclass
class SurfaceState:
    key: tuple
    quantity: str
    offset: float
    values: dict = field(default_factory=dict)
    dropped: set = field(default_factory=set)
    fit: surrogate.Fit | None = None


class Sampler:
    """keys: one per (state, input edge); offsets: the delay offset of each key."""

    def __init__(self, slew_range, load_range, keys: list, offsets: dict, cap: int = CAP, batch: int = BATCH):
        self.slews = log_grid(*slew_range)
        self.loads = log_grid(*load_range)
        self.bounds = (slew_range[0], slew_range[1], load_range[0], load_range[1])
        self.cap = cap
        self.batch = batch
        self.knots = 0
        self.points: list[tuple[int, int]] = []
        self.surfaces: dict[tuple, SurfaceState] = {}
        for key in keys:
            self.surfaces[key + ("delay",)] = SurfaceState(key, "delay", offsets[key])
            self.surfaces[key + ("slew",)] = SurfaceState(key, "slew", 0.0)
        self.rounds = 0
        self.done = False
        self.reason = ""

    def seed(self) -> list[tuple[int, int]]:
        return [(i, j) for i in SEED for j in SEED]

    def at(self, point) -> tuple[float, float]:
        return float(self.slews[point[0]]), float(self.loads[point[1]])

    def add(self, point, values: dict) -> None:
        """values: key -> (delay, slew) in ns."""
        if point in self.points:
            raise ValueError(f"point {point} sampled twice")
        self.points.append(point)
        for key, (delay, slew) in values.items():
            self.surfaces[key + ("delay",)].values[point] = delay
            self.surfaces[key + ("slew",)].values[point] = slew

    # non-physical rows

    def flag(self) -> None:
        points = sorted(self.points)
        for key in {s.key for s in self.surfaces.values()}:
            delay = self.surfaces[key + ("delay",)]
            slew = self.surfaces[key + ("slew",)]
            delay.dropped, slew.dropped = non_physical(points, delay.values, slew.values, delay.offset, self.slews)

    def dropped_count(self) -> int:
        return sum(len(s.dropped) for s in self.surfaces.values())

    def kept(self, surface: SurfaceState) -> list[tuple[int, int]]:
        return [p for p in sorted(self.points) if p not in surface.dropped]

    # fitting

    def _fit(self, surface: SurfaceState, knots: int) -> surrogate.Fit:
        kept = self.kept(surface)
        slew = np.array([self.slews[p[0]] for p in kept])
        load = np.array([self.loads[p[1]] for p in kept])
        value = np.array([surface.values[p] for p in kept])
        return surrogate.fit(slew, load, value, surface.offset, knots, self.bounds)

    def refit(self) -> None:
        self.flag()
        for surface in self.surfaces.values():
            surface.fit = self._fit(surface, self.knots)

    def can_grow(self) -> bool:
        if self.knots >= MAX_KNOTS:
            return False
        need = surrogate.coefficient_count(self.knots + 1) + SPARE_ROWS
        for surface in self.surfaces.values():
            kept = self.kept(surface)
            if len(kept) < need:
                return False
            slew = np.array([self.slews[p[0]] for p in kept])
            load = np.array([self.loads[p[1]] for p in kept])
            if not surrogate.full_rank(slew, load, self.knots + 1, self.bounds):
                return False
        return True

    def met(self) -> bool:
        return all(stop_rule(s.fit.values, s.fit.loo_errors()) for s in self.surfaces.values())

    # next batch

    def scores(self, candidates: list[tuple[int, int]]) -> np.ndarray:
        x = np.log([self.slews[c[0]] for c in candidates])
        y = np.log([self.loads[c[1]] for c in candidates])
        score = np.zeros(len(candidates))
        for surface in self.surfaces.values():
            rows = surrogate.design(x, y, surface.fit.surface.knots_x, surface.fit.surface.knots_y)
            if surface.fit.saturated:
                part = surface.fit.variance(rows)
            else:
                prediction = np.exp(rows @ surface.fit.surface.coefficients) - surface.offset * np.exp(x)
                part = surface.fit.loo_change(rows) / point_bound(prediction)
            score = np.maximum(score, part)
        return score

    def pick(self, count: int) -> list[tuple[int, int]]:
        taken = set(self.points)
        candidates = [(i, j) for i in range(GRID) for j in range(GRID) if (i, j) not in taken]
        if not candidates or count <= 0:
            return []
        score = self.scores(candidates)
        order = sorted(range(len(candidates)), key=lambda n: (-score[n], candidates[n]))
        picked: list[tuple[int, int]] = []
        for n in order:
            c = candidates[n]
            if any(max(abs(c[0] - p[0]), abs(c[1] - p[1])) <= 1 for p in picked):
                continue
            picked.append(c)
            if len(picked) == count:
                break
        return picked

    def next_points(self) -> list[tuple[int, int]]:
        """Fit, test the stop rule, grow the knots, and return the next batch ([] when done)."""
        self.rounds += 1
        self.refit()
        if not self.met() and self.can_grow():
            self.knots += 1
            self.refit()
        if self.met():
            self.done, self.reason = True, "stop rule met"
            return []
        room = self.cap - len(self.points)
        if room <= 0:
            self.done, self.reason = True, "point cap"
            return []
        batch = self.pick(min(self.batch, room))
        if not batch:
            self.done, self.reason = True, "no candidate left"
        return batch

    # predictions for stop times

    def predict(self, slew: float, load: float, key: tuple) -> tuple[float, float] | None:
        delay = self.surfaces[key + ("delay",)]
        slew_surface = self.surfaces[key + ("slew",)]
        if delay.fit is not None and not delay.fit.saturated and not slew_surface.fit.saturated:
            return float(delay.fit.surface.predict(slew, load)), float(slew_surface.fit.surface.predict(slew, load))
        if not self.points:
            return None
        x, y = np.log(slew), np.log(load)
        nearest = min(sorted(self.points), key=lambda p: (np.log(self.slews[p[0]]) - x) ** 2 + (np.log(self.loads[p[1]]) - y) ** 2)
        return delay.values[nearest], slew_surface.values[nearest]
