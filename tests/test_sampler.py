import numpy as np
import pytest

from nudge import surrogate
from nudge.sampler import CAP, GRID, SPARE_ROWS, Sampler, non_physical, point_bound, stop_rule

SLEWS = (0.01, 1.5)
LOADS = (0.0005, 0.16)
KEY = (0, "rise")
OFFSET = 1 / 1.2


def delay_at(input_slew, load):
    return 0.015 + 4.5 * load + 0.12 * input_slew


def slew_at(input_slew, load):
    return 0.01 + 8.0 * load + 0.05 * input_slew


def new_sampler(cap=CAP):
    return Sampler(SLEWS, LOADS, [KEY], {KEY: OFFSET}, cap)


def measure(sampler, points):
    for point in points:
        input_slew, load = sampler.at(point)
        sampler.add(point, {KEY: (delay_at(input_slew, load), slew_at(input_slew, load))})


def run_loop():
    sampler = new_sampler()
    points = sampler.seed()
    while points:
        measure(sampler, points)
        points = sampler.next_points()
    return sampler


# stop rule: peak clause

def test_peak_clause_inside():
    assert stop_rule([1.0, 0.2], [0.0199, 0.0])


def test_peak_clause_past():
    assert 0.0201 <= point_bound(1.0)
    assert not stop_rule([1.0, 0.2], [0.0201, 0.0])


# stop rule: point clause

def test_point_clause_inside():
    assert stop_rule([1.0, 0.5], [0.0, 0.0124])


def test_point_clause_past():
    assert 0.0126 <= 0.02 * 1.0
    assert not stop_rule([1.0, 0.5], [0.0, 0.0126])


# stop rule: floor

def test_floor_inside():
    assert stop_rule([1.0, 0.02], [0.0, 0.00099])


def test_floor_past():
    assert 0.00101 <= 0.02 * 1.0
    assert not stop_rule([1.0, 0.02], [0.0, 0.00101])


def test_floor_does_not_loosen_peak_clause():
    assert point_bound(0.02) == pytest.approx(0.001)
    assert not stop_rule([0.03, 0.02], [0.0, 0.00099])


def test_infinite_loo_fails():
    assert not stop_rule([1.0, 0.5], [0.0, np.inf])


def test_empty_surface_fails():
    assert not stop_rule([], [])


# non-physical rows

AXIS = np.array([0.1, 0.2, 0.4])


def test_negative_delay_flagged():
    points = [(0, 0), (0, 1)]
    delays = {(0, 0): -0.01, (0, 1): 0.05}
    slews = {(0, 0): 0.1, (0, 1): 0.2}
    bad_delay, bad_slew = non_physical(points, delays, slews, OFFSET, AXIS)
    assert bad_delay == {(0, 0)}
    assert bad_slew == set()


def test_falling_slew_flags_larger_load():
    points = [(1, 0), (1, 2)]
    delays = {(1, 0): 0.05, (1, 2): 0.06}
    slews = {(1, 0): 0.3, (1, 2): 0.2}
    assert non_physical(points, delays, slews, OFFSET, AXIS)[1] == {(1, 2)}


def test_rising_slew_not_flagged():
    points = [(1, 0), (1, 2)]
    delays = {(1, 0): 0.05, (1, 2): 0.06}
    slews = {(1, 0): 0.2, (1, 2): 0.3}
    assert non_physical(points, delays, slews, OFFSET, AXIS)[1] == set()


def test_other_input_slews_not_compared():
    points = [(0, 0), (1, 1)]
    delays = {(0, 0): 0.05, (1, 1): 0.06}
    slews = {(0, 0): 0.5, (1, 1): 0.1}
    assert non_physical(points, delays, slews, OFFSET, AXIS)[1] == set()


# seed and picks

def test_seed():
    assert new_sampler().seed() == [(i, j) for i in (0, 8, 16) for j in (0, 8, 16)]


def seeded():
    sampler = new_sampler()
    measure(sampler, sampler.seed())
    sampler.refit()
    return sampler


def test_pick_rules():
    sampler = seeded()
    picked = sampler.pick(4)
    assert 0 < len(picked) <= 4
    assert not set(picked) & set(sampler.points)
    for n, first in enumerate(picked):
        for second in picked[n + 1:]:
            assert max(abs(first[0] - second[0]), abs(first[1] - second[1])) > 1


def scored(monkeypatch, values):
    def scores(self, candidates):
        return np.array([values.get(candidate, 0.0) for candidate in candidates])
    monkeypatch.setattr(Sampler, "scores", scores)


def test_pick_larger_score_first(monkeypatch):
    sampler = new_sampler()
    scored(monkeypatch, {(3, 3): 2.0, (12, 12): 1.0})
    assert sampler.pick(2) == [(3, 3), (12, 12)]
    scored(monkeypatch, {(3, 3): 1.0, (12, 12): 2.0})
    assert sampler.pick(2) == [(12, 12), (3, 3)]


def test_pick_ties_by_slew_then_load(monkeypatch):
    sampler = new_sampler()
    scored(monkeypatch, {(6, 2): 1.0, (2, 9): 1.0, (4, 12): 1.0, (4, 3): 1.0})
    assert sampler.pick(4) == [(2, 9), (4, 3), (4, 12), (6, 2)]


def test_pick_skips_neighbours(monkeypatch):
    sampler = new_sampler()
    scored(monkeypatch, {(3, 3): 3.0, (4, 4): 2.0, (6, 6): 1.0})
    assert sampler.pick(2) == [(3, 3), (6, 6)]


def test_pick_never_repeats_sampled(monkeypatch):
    sampler = new_sampler()
    measure(sampler, [(3, 3)])
    scored(monkeypatch, {(3, 3): 9.0})
    assert (3, 3) not in sampler.pick(4)


# knot growth

SPREAD = [(i, j) for i in (0, 4, 8, 12, 16) for j in (0, 5, 11, 16)]


def test_grow_refused_one_row_short():
    sampler = new_sampler()
    rows = SPREAD[:-1]
    assert len(rows) == surrogate.coefficient_count(1) + SPARE_ROWS - 1
    measure(sampler, rows)
    slews = np.array([sampler.at(p)[0] for p in rows])
    loads = np.array([sampler.at(p)[1] for p in rows])
    assert surrogate.full_rank(slews, loads, 1, sampler.bounds)
    assert not sampler.can_grow()


def test_grow_allowed_with_enough_rows():
    sampler = new_sampler()
    measure(sampler, SPREAD)
    assert sampler.can_grow()


# predictions

def test_saturated_predicts_nearest_point():
    sampler = seeded()
    assert sampler.surfaces[KEY + ("delay",)].fit.saturated
    input_slew, load = sampler.at((8, 8))
    delay = sampler.surfaces[KEY + ("delay",)].values[(8, 8)]
    slew = sampler.surfaces[KEY + ("slew",)].values[(8, 8)]
    assert sampler.predict(input_slew * 1.1, load * 0.9, KEY) == (delay, slew)


def test_fitted_predicts_from_surface():
    sampler = new_sampler()
    measure(sampler, [(i, j) for i in (0, 4, 8, 12, 16) for j in (0, 4, 8, 12, 16)])
    sampler.refit()
    assert not any(state.fit.saturated for state in sampler.surfaces.values())
    delay, slew = sampler.predict(0.2, 0.01, KEY)
    assert delay == pytest.approx(float(sampler.surfaces[KEY + ("delay",)].fit.surface.predict(0.2, 0.01)), rel=1e-12)
    assert slew == pytest.approx(float(sampler.surfaces[KEY + ("slew",)].fit.surface.predict(0.2, 0.01)), rel=1e-12)


# whole loop

def test_loop_ends_within_cap():
    sampler = run_loop()
    assert sampler.done
    assert sampler.reason in ("stop rule met", "point cap")
    assert len(sampler.points) <= CAP
    assert len(set(sampler.points)) == len(sampler.points)
    assert all(0 <= i < GRID and 0 <= j < GRID for i, j in sampler.points)


def test_loop_is_deterministic():
    assert run_loop().points == run_loop().points
