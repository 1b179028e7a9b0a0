import numpy as np
import pytest

from nudge import surrogate
from nudge.sampler import (CAP, CHANGE_LIMIT, GRID, SPARE_ROWS, Sampler, grid_distance, non_physical, peak_ratio, point_bound,
                           residual_ratio)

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


# stop rule: the specification's peak clause

def test_peak_clause_inside_and_past():
    assert peak_ratio([1.0, 0.2], [0.0199, 0.0]) == pytest.approx(0.995)
    assert peak_ratio([1.0, 0.2], [0.0201, 0.0]) == pytest.approx(1.005)


def test_peak_is_the_largest_value_in_either_order():
    assert peak_ratio([0.2, 1.0], [0.0, 0.0199]) < 1 < peak_ratio([0.2, 1.0], [0.0, 0.0201])
    assert peak_ratio([1.0, 0.2], [0.0199, 0.0]) < 1 < peak_ratio([1.0, 0.2], [0.0201, 0.0])
    assert peak_ratio([0.2, 0.5, 1.0, 0.4], [0.0, 0.0, 0.0199, 0.0]) < 1


def test_peak_clause_takes_the_largest_error_in_either_order():
    assert peak_ratio([1.0, 0.2], [0.0201, 0.001]) == peak_ratio([0.2, 1.0], [0.001, 0.0201]) > 1


def test_peak_of_negative_values_is_their_magnitude():
    assert peak_ratio([-0.05, 1.0], [0.0, 0.0199]) < 1
    assert peak_ratio([1.0, -2.0], [0.0, 0.0401]) > 1


@pytest.mark.parametrize("values, errors", [([], []), ([1.0, 0.5], [0.0, np.inf]), ([1.0, 0.5], [0.0, np.nan]),
                                            ([1.0, 0.5], [0.0]), ([0.0, 0.0], [0.0, 0.0])])
def test_peak_clause_of_an_empty_or_garbled_fit_fails(values, errors):
    assert peak_ratio(values, errors) == float("inf")


# stop rule: the fit at every sampled value, 2.5 % or 1 ps

def test_residual_clause_inside_and_past():
    assert residual_ratio([1.0, 0.5], [0.0, 0.0124]) == pytest.approx(0.992)
    assert residual_ratio([1.0, 0.5], [0.0, 0.0126]) == pytest.approx(1.008)


def test_residual_clause_floor_inside_and_past():
    assert point_bound(0.02) == pytest.approx(0.001)
    assert residual_ratio([1.0, 0.02], [0.0, 0.00099]) < 1 < residual_ratio([1.0, 0.02], [0.0, 0.00101])


def test_residual_clause_takes_the_worst_point_in_either_order():
    assert residual_ratio([0.02, 1.0], [0.00101, 0.0]) == residual_ratio([1.0, 0.02], [0.0, 0.00101]) > 1


@pytest.mark.parametrize("values, errors", [([], []), ([1.0], [np.inf]), ([1.0], [np.nan]), ([1.0, 2.0], [0.0])])
def test_residual_clause_of_an_empty_or_garbled_fit_fails(values, errors):
    assert residual_ratio(values, errors) == float("inf")


def test_residual_errors_are_the_distance_of_the_fit_from_each_value():
    slew = np.array([0.01, 0.1, 1.0, 0.01, 0.1, 1.0, 0.01, 0.1, 1.0, 0.3])
    load = np.array([0.001, 0.001, 0.001, 0.01, 0.01, 0.01, 0.1, 0.1, 0.1, 0.03])
    value = delay_at(slew, load) * np.r_[np.ones(9), 1.1]
    fit = surrogate.fit(slew, load, value, OFFSET, 0, (0.01, 1.0, 0.001, 0.1))
    fitted = fit.surface.predict(slew, load)
    assert fit.residual_errors() == pytest.approx(np.abs(fitted - value), rel=1e-9)


# non-physical rows

def slew_row(values):
    points = [(1, j) for j in range(len(values))]
    return points, dict(zip(points, values))


@pytest.mark.parametrize("values, dropped", [
    ((1.0, 0.5, 0.8), {1, 2}),
    ((0.5, 1.0, 0.8), {2}),
    ((1.0, 0.8, 0.5), {1, 2}),
    ((0.8, 1.0, 0.5), {2}),
    ((0.5, 0.8, 1.0), set()),
    ((0.3, 0.2, 0.4), {1}),
])
def test_falling_slew_compares_with_nearest_kept_load(values, dropped):
    points, slews = slew_row(values)
    assert non_physical(points, slews) == {(1, j) for j in dropped}


def test_slew_just_below_the_kept_slew_is_dropped():
    points, slews = slew_row((0.2, 0.2 - 1e-12, 0.2))
    assert non_physical(points, slews) == {(1, 1)}


@pytest.mark.xfail(strict=True, reason=(
    "the rule flags only a slew that falls as load grows, so a high outlier at a middle load is "
    "kept and the good row above it is dropped; both are still judged as sampled nodes"))
def test_high_outlier_at_middle_load_is_dropped_instead_of_the_row_above():
    points, slews = slew_row((1.0, 5.0, 2.0))
    assert non_physical(points, slews) == {(1, 1)}


def test_other_input_slews_not_compared():
    points = [(0, 0), (1, 1)]
    slews = {(0, 0): 0.5, (1, 1): 0.1}
    assert non_physical(points, slews) == set()


def test_negative_delays_are_kept_and_counted():
    sampler = new_sampler()
    measure(sampler, sampler.seed())
    corner = sampler.surfaces[KEY + ("delay",)]
    corner.values[(16, 0)] = -0.02
    corner.values[(16, 8)] = -0.001
    sampler.refit()
    assert corner.dropped == set()
    assert (16, 0) in sampler.kept(corner)
    assert sampler.negative_count() == 2
    assert sampler.dropped_count() == 0


# seed and picks

def test_seed():
    assert new_sampler().seed() == [(i, j) for i in (0, 8, 16) for j in (0, 8, 16)]


def seeded():
    sampler = new_sampler()
    measure(sampler, sampler.seed())
    sampler.refit()
    return sampler


def test_saturated_seed_picks_the_cell_middles():
    sampler = seeded()
    assert sampler.saturated()
    assert sampler.pick(4) == [(4, 4), (4, 12), (12, 4), (12, 12)]


def test_last_pick_of_a_round_is_the_farthest_free_node(monkeypatch):
    sampler = new_sampler()
    measure(sampler, [(i, j) for i in (0, 4, 8, 12, 16) for j in (0, 4, 8, 12, 16)])
    sampler.refit()
    assert not sampler.saturated()
    scored(monkeypatch, {(5, 5): 3.0, (9, 9): 2.0, (13, 13): 1.0, (14, 2): 0.5})
    monkeypatch.setattr(Sampler, "support", lambda self: [])
    batch = sampler.batch_points(4)
    assert batch[:3] == [(5, 5), (9, 9), (13, 13)]
    # (2, 2) is one of the free nodes at distance 8 from every taken point; it has the lowest index
    assert batch[3] == (2, 2)
    assert grid_distance((2, 2), set(sampler.points) | set(batch[:3])) == 8


@pytest.mark.parametrize("taken, farthest", [({(0, 0)}, (16, 16)), ({(16, 16)}, (0, 0)),
                                             ({(0, 16), (16, 0)}, (0, 0))])
def test_farthest_node_ties_fall_to_the_lower_index(taken, farthest):
    assert new_sampler().farthest(taken) == [farthest]


def test_farthest_pick_keeps_the_round_spacing():
    sampler = new_sampler()
    taken = {(i, j) for i in range(GRID) for j in range(GRID)} - {(5, 1), (9, 9)}
    assert sampler.farthest(taken, [(6, 0)]) == [(9, 9)]
    assert sampler.farthest(taken | {(9, 9)}, [(6, 0)]) == []


def test_one_point_round_is_the_farthest_node(monkeypatch):
    sampler = new_sampler()
    measure(sampler, [(i, j) for i in (0, 4, 8, 12, 16) for j in (0, 4, 8, 12, 16)])
    sampler.refit()
    scored(monkeypatch, {(5, 5): 3.0})
    assert sampler.batch_points(1) == [(2, 2)]


# support pick for the specification's clause

def loo_sampler(monkeypatch, errors):
    """A fitted sampler on a 5 x 5 lattice whose LOO errors are given per point."""
    sampler = new_sampler()
    measure(sampler, [(i, j) for i in (0, 4, 8, 12, 16) for j in (0, 4, 8, 12, 16)])
    sampler.refit()
    for surface in sampler.surfaces.values():
        kept = sampler.kept(surface)
        found = np.array([errors.get(p, 0.0) * np.max(np.abs(surface.fit.values)) for p in kept])
        monkeypatch.setattr(surface.fit, "loo_errors", lambda found=found: found)
    return sampler


def test_support_is_the_free_node_nearest_the_worst_loo_point(monkeypatch):
    sampler = loo_sampler(monkeypatch, {(16, 16): 0.03, (8, 8): 0.025})
    assert sampler.support() == [(15, 16)]
    sampler = loo_sampler(monkeypatch, {(16, 16): 0.025, (8, 8): 0.03})
    assert sampler.support() == [(7, 8)]


def test_no_support_pick_while_the_peak_clause_holds(monkeypatch):
    assert loo_sampler(monkeypatch, {(16, 16): 0.0199}).support() == []
    assert loo_sampler(monkeypatch, {(16, 16): 0.0201}).support() == [(15, 16)]


def test_support_pick_leads_the_round_and_keeps_its_spacing(monkeypatch):
    sampler = loo_sampler(monkeypatch, {(8, 8): 0.03})
    scored(monkeypatch, {(7, 7): 3.0, (5, 5): 2.0, (13, 13): 1.0})
    batch = sampler.batch_points(4)
    assert batch[0] == (7, 8)
    assert batch[1:3] == [(5, 5), (13, 13)]


def test_grid_distance_is_to_the_nearest_point():
    assert grid_distance((4, 4), [(0, 0), (8, 8), (5, 6)]) == 5
    assert grid_distance((4, 4), [(5, 6), (0, 0), (8, 8)]) == 5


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

def test_saturated_node_prediction_ties_fall_to_lower_index():
    sampler = seeded()
    input_slew, load = sampler.at((4, 4))
    delay = sampler.surfaces[KEY + ("delay",)].values[(0, 0)]
    assert sampler.predict(input_slew, load, KEY, (4, 4))[0] == delay
    input_slew, load = sampler.at((12, 12))
    delay = sampler.surfaces[KEY + ("delay",)].values[(8, 8)]
    assert sampler.predict(input_slew, load, KEY, (12, 12))[0] == delay


@pytest.mark.parametrize("order", [[(0, 0), (16, 16)], [(16, 16), (0, 0)]])
def test_nearest_point_tie_falls_to_the_lower_index_in_either_order(order):
    sampler = new_sampler()
    measure(sampler, order)
    input_slew, load = sampler.at((8, 8))
    delay = sampler.surfaces[KEY + ("delay",)].values[(0, 0)]
    assert sampler.predict(input_slew, load, KEY, (8, 8))[0] == delay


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


def test_record_holds_every_round():
    sampler = run_loop()
    record = sampler.decisions()
    assert len(record["rounds"]) == sampler.rounds
    picked = [tuple(p) for entry in record["rounds"] for p in entry["picks"]]
    assert sampler.seed() + picked == sampler.points
    assert record["rounds"][0]["saturated"] and record["rounds"][0]["points"] == 9
    assert record["rounds"][-1]["knots"] == sampler.knots == record["knots"]
    assert record["stop"] == sampler.reason


# score over surfaces

TWO = [(0, "rise"), (0, "fall")]


def two_surface_sampler(noisy_key):
    sampler = Sampler(SLEWS, LOADS, TWO, {key: OFFSET for key in TWO}, CAP)
    points = [(i, j) for i in (0, 4, 8, 12, 16) for j in (0, 4, 8, 12, 16)]
    for n, point in enumerate(points):
        input_slew, load = sampler.at(point)
        values = {}
        for key in TWO:
            wobble = 1 + (0.4 if n % 3 == 0 else -0.3) if key == noisy_key else 1.0
            values[key] = (delay_at(input_slew, load) * wobble, slew_at(input_slew, load))
        sampler.add(point, values)
    sampler.refit()
    return sampler


@pytest.mark.parametrize("noisy_key", TWO)
def test_score_is_the_largest_over_surfaces(noisy_key):
    sampler = two_surface_sampler(noisy_key)
    assert not sampler.saturated()
    candidates = [(2, 2), (6, 10), (14, 3)]
    parts = []
    for surface in sampler.surfaces.values():
        x = np.log([sampler.slews[c[0]] for c in candidates])
        y = np.log([sampler.loads[c[1]] for c in candidates])
        rows = surrogate.design(x, y, surface.fit.surface.knots_x, surface.fit.surface.knots_y)
        prediction = np.exp(rows @ surface.fit.surface.coefficients) - surface.offset * np.exp(x)
        parts.append(surface.fit.loo_change(rows) / point_bound(prediction))
    largest = np.max(parts, axis=0)
    noisy = parts[0] if noisy_key == TWO[0] else parts[2]
    assert np.all(noisy == largest) and np.all(largest > 3 * parts[-1])
    assert sampler.scores(candidates) == pytest.approx(largest, rel=1e-12)


@pytest.mark.parametrize("noisy_key", TWO)
def test_stop_clauses_take_the_worst_surface_in_either_order(noisy_key):
    sampler = two_surface_sampler(noisy_key)
    clauses = sampler.clauses()
    residual = {key: residual_ratio(s.fit.values, s.fit.residual_errors()) for key, s in sampler.surfaces.items()}
    peak = {key: peak_ratio(s.fit.values, s.fit.loo_errors()) for key, s in sampler.surfaces.items()}
    noisy = noisy_key + ("delay",)
    assert clauses["residual"] == residual[noisy] == max(residual.values()) > 3 * min(residual.values())
    assert clauses["peak"] == peak[noisy] == max(peak.values())
    assert clauses["change"] == pytest.approx(max(sampler.scores(sampler.free())) / CHANGE_LIMIT)


@pytest.mark.parametrize("name", ["peak", "residual", "change"])
def test_stop_rule_holds_only_with_every_clause_inside(name, monkeypatch):
    sampler = new_sampler()
    inside = {"peak": 0.999, "residual": 0.999, "change": 0.999}
    monkeypatch.setattr(Sampler, "clauses", lambda self: inside)
    assert sampler.met()
    monkeypatch.setattr(Sampler, "clauses", lambda self: {**inside, name: 1.001})
    assert not sampler.met()


def test_a_saturated_fit_never_meets_the_change_clause():
    sampler = seeded()
    assert sampler.saturated() and sampler.clauses()["change"] == float("inf") and not sampler.met()


@pytest.mark.parametrize("score, met", [(CHANGE_LIMIT * 0.999, True), (CHANGE_LIMIT * 1.001, False)])
def test_change_clause_just_inside_and_past_its_limit(score, met, monkeypatch):
    sampler = new_sampler()
    measure(sampler, [(i, j) for i in (0, 4, 8, 12, 16) for j in (0, 4, 8, 12, 16)])
    sampler.refit()
    monkeypatch.setattr(Sampler, "scores", lambda self, candidates: np.full(len(candidates), score))
    assert sampler.clauses()["change"] == pytest.approx(score / CHANGE_LIMIT)
    assert (sampler.clauses()["change"] <= 1.0) is met
