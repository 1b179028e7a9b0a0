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
CAP = 96
BATCH = 4
EXPLORE = 1
MAX_KNOTS = 4
SPARE_ROWS = 4

PEAK_SHARE = 0.02
POINT_SHARE = 0.025
POINT_FLOOR_NS = 0.001
CHANGE_LIMIT = 0.45


def log_grid(low: float, high: float, count: int = GRID) -> np.ndarray:
    return np.exp(np.linspace(np.log(low), np.log(high), count))


def point_bound(value):
    return np.maximum(POINT_SHARE * np.abs(value), POINT_FLOOR_NS)


def peak_ratio(values: np.ndarray, loo_errors: np.ndarray) -> float:
    """The specification's clause as a multiple of its limit: the largest LOO error over 2 % of
    the surface's peak."""
    values = np.asarray(values, dtype=float)
    loo_errors = np.asarray(loo_errors, dtype=float)
    if len(values) == 0 or len(loo_errors) != len(values) or not np.all(np.isfinite(loo_errors)):
        return float("inf")
    peak = PEAK_SHARE * np.max(np.abs(values))
    if not peak > 0:
        return float("inf")
    return float(loo_errors.max() / peak)


def residual_ratio(values: np.ndarray, errors: np.ndarray) -> float:
    """The largest distance of the fit from a sampled value over 2.5 % or 1 ps of that value."""
    values = np.asarray(values, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(values) == 0 or len(errors) != len(values) or not np.all(np.isfinite(errors)):
        return float("inf")
    return float(np.max(errors / point_bound(values)))


def non_physical(points: list[tuple[int, int]], slews: dict) -> set:
    """Slew rows to keep out of the fit: a slew lower than the slew at the nearest smaller
    kept load on the same input slew. Delay rows are never dropped."""
    dropped = set()
    by_slew: dict[int, list[tuple[int, int]]] = {}
    for p in points:
        by_slew.setdefault(p[0], []).append(p)
    for row in by_slew.values():
        row.sort(key=lambda p: p[1])
        kept = row[0]
        for point in row[1:]:
            if slews[point] < slews[kept]:
                dropped.add(point)
            else:
                kept = point
    return dropped


def grid_distance(candidate: tuple[int, int], points) -> int:
    """Squared distance in grid steps to the nearest point; an integer, so ties are exact."""
    return min((candidate[0] - p[0]) ** 2 + (candidate[1] - p[1]) ** 2 for p in points)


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
        self.record: list[dict] = []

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
        for surface in self.surfaces.values():
            surface.dropped = non_physical(points, surface.values) if surface.quantity == "slew" else set()

    def dropped_count(self) -> int:
        return sum(len(s.dropped) for s in self.surfaces.values())

    def negative_count(self) -> int:
        """Delay rows below zero, fitted like the rest."""
        return sum(1 for s in self.surfaces.values() if s.quantity == "delay" for v in s.values.values() if v < 0)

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

    def free(self) -> list[tuple[int, int]]:
        taken = set(self.points)
        return [(i, j) for i in range(GRID) for j in range(GRID) if (i, j) not in taken]

    def clauses(self) -> dict:
        """Each clause of the stop rule as a multiple of its limit, the worst over surfaces: the
        specification's clause (the largest LOO error within 2 % of the surface's peak), the fit
        within 2.5 % or 1 ps of every sampled value, and the largest change of the prediction at
        a free node when one sampled point is left out, within CHANGE_LIMIT of 2.5 % or 1 ps there."""
        surfaces = list(self.surfaces.values())
        free = self.free()
        return {"peak": max(peak_ratio(s.fit.values, s.fit.loo_errors()) for s in surfaces),
                "residual": max(residual_ratio(s.fit.values, s.fit.residual_errors()) for s in surfaces),
                "change": float(np.max(self.scores(free))) / CHANGE_LIMIT if free and not self.saturated()
                else float("inf")}

    def worst_clause(self) -> float:
        return max(self.clauses().values())

    def met(self) -> bool:
        return self.worst_clause() <= 1.0

    # next batch

    def saturated(self) -> bool:
        return any(surface.fit.saturated for surface in self.surfaces.values())

    def scores(self, candidates: list[tuple[int, int]]) -> np.ndarray:
        """Predicted LOO error over its point bound, the largest over surfaces. While any fit has
        a point of leverage 1 the LOO error is undefined, and a candidate scores by its grid
        distance to the nearest sampled point instead."""
        if self.saturated():
            return np.array([float(grid_distance(c, self.points)) for c in candidates])
        x = np.log([self.slews[c[0]] for c in candidates])
        y = np.log([self.loads[c[1]] for c in candidates])
        score = np.zeros(len(candidates))
        for surface in self.surfaces.values():
            rows = surrogate.design(x, y, surface.fit.surface.knots_x, surface.fit.surface.knots_y)
            prediction = np.exp(rows @ surface.fit.surface.coefficients) - surface.offset * np.exp(x)
            score = np.maximum(score, surface.fit.loo_change(rows) / point_bound(prediction))
        return score

    def pick(self, count: int, chosen=()) -> list[tuple[int, int]]:
        """The chosen nodes, then the free nodes of largest score, none within one grid step of
        another, up to count."""
        picked = list(chosen)[:count]
        taken = set(self.points)
        candidates = [(i, j) for i in range(GRID) for j in range(GRID) if (i, j) not in taken and (i, j) not in picked]
        if not candidates or len(picked) >= count:
            return picked
        score = self.scores(candidates)
        order = sorted(range(len(candidates)), key=lambda n: (-score[n], candidates[n]))
        for n in order:
            c = candidates[n]
            if any(max(abs(c[0] - p[0]), abs(c[1] - p[1])) <= 1 for p in picked):
                continue
            picked.append(c)
            if len(picked) == count:
                break
        return picked

    def support(self) -> list[tuple[int, int]]:
        """While the peak clause fails, the free node nearest the sampled point with the worst LOO
        error over 2 % of its surface's peak; ties to the lower slew index, then load index."""
        if self.saturated():
            return []
        worst, where = 1.0, None
        for surface in self.surfaces.values():
            errors = surface.fit.loo_errors()
            peak = PEAK_SHARE * np.max(np.abs(surface.fit.values))
            kept = self.kept(surface)
            for n in range(len(kept)):
                ratio = errors[n] / peak
                if ratio > worst or (ratio == worst and where is not None and kept[n] < where):
                    worst, where = ratio, kept[n]
        if where is None:
            return []
        free = self.free()
        if not free:
            return []
        return [min(free, key=lambda c: ((c[0] - where[0]) ** 2 + (c[1] - where[1]) ** 2, c))]

    def farthest(self, taken: set, round_picks=()) -> list[tuple[int, int]]:
        """The free node farthest from every taken point, in whole grid steps, and more than one
        step from each pick of the round; ties to the lower slew index, then load index."""
        free = [(i, j) for i in range(GRID) for j in range(GRID) if (i, j) not in taken
                and all(max(abs(i - p[0]), abs(j - p[1])) > 1 for p in round_picks)]
        if not free:
            return []
        return [max(free, key=lambda c: (grid_distance(c, taken), -c[0], -c[1]))]

    def batch_points(self, count: int) -> list[tuple[int, int]]:
        """A round's picks: the support pick while the specification's clause fails, the largest
        predicted LOO errors, and the last EXPLORE picks by grid distance, because the LOO change
        stays small in a gap whose neighbours fit well. A short round (near the cap) also ends with
        its farthest pick, and a round whose free nodes all touch its picks ends short."""
        support = self.support()[:max(count - EXPLORE, 0)]
        batch = self.pick(max(count - EXPLORE, 0), support)
        while len(batch) < count:
            far = self.farthest(set(self.points) | set(batch), batch)
            if not far:
                break
            batch += far
        return batch

    def next_points(self) -> list[tuple[int, int]]:
        """Fit, test the stop rule, grow the knots, and return the next batch ([] when done)."""
        self.rounds += 1
        self.refit()
        grown = False
        if not self.met() and self.can_grow():
            self.knots += 1
            grown = True
            self.refit()
        entry = {"round": self.rounds, "points": len(self.points), "knots": self.knots, "knot_added": grown,
                 "stop_rule_met": self.met(), "saturated": self.saturated(),
                 "dropped": {"/".join(map(str, key)): sorted([list(p) for p in s.dropped])
                             for key, s in self.surfaces.items() if s.dropped}}
        self.record.append(entry)
        if entry["stop_rule_met"]:
            self.done, self.reason = True, "stop rule met"
            entry["picks"] = []
            return []
        room = self.cap - len(self.points)
        if room <= 0:
            self.done, self.reason = True, "point cap"
            entry["picks"] = []
            return []
        batch = self.batch_points(min(self.batch, room))
        entry["picks"] = [list(p) for p in batch]
        if not batch:
            self.done, self.reason = True, "no candidate left"
        return batch

    # predictions for stop times

    def predict(self, slew: float, load: float, key: tuple, point=None) -> tuple[float, float] | None:
        """Delay and slew from the fit, or from the nearest sampled point while a fit of this key
        has leverage 1. A grid node finds its nearest point in whole grid steps, so a tie is
        exact and falls to the lower slew index, then load index."""
        delay = self.surfaces[key + ("delay",)]
        slew_surface = self.surfaces[key + ("slew",)]
        if delay.fit is not None and not delay.fit.saturated and not slew_surface.fit.saturated:
            return float(delay.fit.surface.predict(slew, load)), float(slew_surface.fit.surface.predict(slew, load))
        if not self.points:
            return None
        if isinstance(point, tuple) and all(isinstance(i, (int, np.integer)) for i in point):
            nearest = min(sorted(self.points), key=lambda p: (p[0] - point[0]) ** 2 + (p[1] - point[1]) ** 2)
        else:
            x, y = np.log(slew), np.log(load)
            nearest = min(sorted(self.points),
                          key=lambda p: (np.log(self.slews[p[0]]) - x) ** 2 + (np.log(self.loads[p[1]]) - y) ** 2)
        return delay.values[nearest], slew_surface.values[nearest]

    def decisions(self) -> dict:
        """Every decision of the run, for the model file and the comparison between machines."""
        return {"rounds": self.record, "knots": self.knots, "points": [list(p) for p in self.points],
                "stop": self.reason}
