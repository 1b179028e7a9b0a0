import json

import numpy as np
import pytest

from nudge import surrogate
from nudge.sampler import log_grid

BOUNDS = (0.01, 1.5, 0.0005, 0.16)
OFFSET = 1 / 1.2


def grid(count):
    slews = log_grid(BOUNDS[0], BOUNDS[1], count)
    loads = log_grid(BOUNDS[2], BOUNDS[3], count)
    slew, load = np.meshgrid(slews, loads, indexing="ij")
    return slew.ravel(), load.ravel()


def smooth(slew, load):
    return 0.02 + 3.0 * load + 0.2 * slew + 0.1 * np.sqrt(slew * load)


def quadratic(slew, load):
    x, y = np.log(slew), np.log(load)
    return np.exp(-1.0 + 0.3 * x + 0.5 * y + 0.02 * x * x + 0.03 * y * y - 0.01 * x * y
                  + 0.004 * x * x * y - 0.002 * x * y * y + 0.0005 * x * x * y * y)


# exact polynomial

def test_no_knots_reproduce_quadratic():
    slew, load = grid(5)
    fit = surrogate.fit(slew, load, quadratic(slew, load), 0.0, 0, BOUNDS)
    assert fit.surface.predict(0.1, 0.01) == pytest.approx(quadratic(0.1, 0.01), rel=1e-6)


# negative delay

def crossing_delay(slew, load):
    return 0.025 + 4.5 * load - slew / 30


def test_offset_fits_negative_delay():
    slew, load = grid(9)
    delay = crossing_delay(slew, load)
    negative = delay < 0
    assert negative.any() and np.all(delay + OFFSET * slew > 0)
    fit = surrogate.fit(slew, load, delay, OFFSET, 3, BOUNDS)
    assert np.abs(fit.surface.predict(slew[negative], load[negative]) - delay[negative]).max() < 0.002


@pytest.mark.xfail(strict=True, reason=(
    "with the negative nodes of delay = 0.025 + 4.5*load - slew/30 left out (four nodes on the slowest "
    "slew row of a 9x9 grid), the 3-knot fit is held in that corner only by the 1e-8 difference "
    "penalty and misses the left-out nodes by about 8 ps, against 0.2 ps when they are fitted; "
    "this is why the sampler keeps negative delays in the fit"))
def test_removed_negative_nodes_predicted():
    slew, load = grid(9)
    delay = crossing_delay(slew, load)
    negative = delay < 0
    assert negative.any() and np.all(delay + OFFSET * slew > 0)
    fit = surrogate.fit(slew[~negative], load[~negative], delay[~negative], OFFSET, 3, BOUNDS)
    assert np.abs(fit.surface.predict(slew[negative], load[negative]) - delay[negative]).max() < 0.002


def test_kept_negative_nodes_fill_within_the_bound():
    def delay(slew, load):
        return 0.021 + 4.2 * load - slew / 28 + 0.3 * load * slew

    slew, load = grid(9)
    value = delay(slew, load)
    assert len({round(float(delay(s, c)), 9) for s in BOUNDS[:2] for c in BOUNDS[2:]}) == 4
    negative = value < 0
    assert negative.sum() >= 3 and np.all(value + OFFSET * slew > 0)
    fit = surrogate.fit(slew, load, value, OFFSET, 3, BOUNDS)
    bound = np.maximum(0.05 * np.abs(value[negative]), 0.002)
    assert np.all(np.abs(fit.surface.predict(slew[negative], load[negative]) - value[negative]) <= bound)

    # off the grid, between the negative nodes and their neighbours
    between_s = np.sqrt(slew[negative] * 1.5)
    between_l = load[negative] * 1.3
    expected = delay(between_s, between_l)
    assert np.all(np.abs(fit.surface.predict(between_s, between_l) - expected)
                  <= np.maximum(0.05 * np.abs(expected), 0.002))


def test_qr_fit_matches_the_normal_equations_on_a_well_posed_case():
    slew, load = grid(6)
    value = smooth(slew, load)
    fit = surrogate.fit(slew, load, value, OFFSET, 1, BOUNDS)
    rows = fit.rows
    count = 4
    penalty = surrogate._difference_rows(count, count)
    normal = rows.T @ rows + surrogate.PENALTY * penalty.T @ penalty
    coefficients = np.linalg.solve(normal, rows.T @ np.log(value + OFFSET * slew))
    assert fit.surface.coefficients == pytest.approx(coefficients, rel=1e-7, abs=1e-9)
    leverage = np.einsum("ij,jk,ik->i", rows, np.linalg.inv(normal), rows)
    assert fit.leverage == pytest.approx(leverage, rel=1e-7)


def test_too_few_rows_for_the_coefficients_fail():
    slew, load = grid(3)
    with pytest.raises(surrogate.FitError, match="undetermined"):
        surrogate.fit(slew[:3], load[:3], smooth(slew[:3], load[:3]), OFFSET, 0, BOUNDS)


def test_value_below_offset_is_refused():
    slew, load = grid(3)
    value = smooth(slew, load)
    value[0] = -OFFSET * slew[0]
    with pytest.raises(surrogate.FitError):
        surrogate.fit(slew, load, value, OFFSET, 0, BOUNDS)


# leverage

def test_seed_is_saturated():
    slew, load = grid(3)
    fit = surrogate.fit(slew, load, smooth(slew, load), OFFSET, 0, BOUNDS)
    assert fit.saturated


def test_seed_leverage_counts_as_one():
    slew, load = grid(3)
    fit = surrogate.fit(slew, load, smooth(slew, load), OFFSET, 0, BOUNDS)
    assert np.all(fit.pinned)
    assert np.all(np.isinf(fit.loo_errors()))


def test_sixteen_points_are_not_saturated():
    slew, load = grid(4)
    fit = surrogate.fit(slew, load, smooth(slew, load), OFFSET, 0, BOUNDS)
    assert not np.any(fit.pinned)
    assert not fit.saturated
    assert np.all(np.isfinite(fit.loo_errors()))


def node_points(nodes):
    slews = log_grid(BOUNDS[0], BOUNDS[1])
    loads = log_grid(BOUNDS[2], BOUNDS[3])
    return np.array([slews[i] for i, _ in nodes]), np.array([loads[j] for _, j in nodes])


def test_lone_point_of_a_basis_function_has_leverage_one():
    # only (9, 9) reaches the top-right basis function of the 1-knot spline, with a weight of
    # about 6e-5; the penalised leverage there is only about 0.3
    nodes = [(i, j) for i in range(0, 17, 2) for j in range(0, 17, 2) if not (i >= 9 and j >= 9)] + [(9, 9)]
    slew, load = node_points(nodes)
    fit = surrogate.fit(slew, load, smooth(slew, load), OFFSET, 1, BOUNDS)
    assert fit.leverage[-1] < 0.9
    assert fit.pinned.tolist() == [False] * (len(nodes) - 1) + [True]
    assert np.isinf(fit.loo_errors()[-1]) and np.all(np.isfinite(fit.loo_errors()[:-1]))
    assert fit.saturated


def test_point_close_to_leverage_one_is_not_pinned():
    # the seed plus one node: the seed corners keep a leverage just under 1 without the penalty
    nodes = [(i, j) for i in (0, 8, 16) for j in (0, 8, 16)] + [(1, 1)]
    slew, load = node_points(nodes)
    fit = surrogate.fit(slew, load, smooth(slew, load), OFFSET, 0, BOUNDS)
    q = np.linalg.qr(fit.rows)[0]
    unpenalised = np.einsum("ij,ij->i", q, q)
    assert unpenalised.max() > 0.99 and unpenalised.max() < surrogate.PINNED
    assert not fit.saturated


def test_rank_ignores_last_bit_noise():
    slew, load = grid(3)
    rows = surrogate.design(np.log(slew), np.log(load), *[surrogate.knot_vector(np.log(a), np.log(b), 1)
                                                          for a, b in ((BOUNDS[0], BOUNDS[1]), (BOUNDS[2], BOUNDS[3]))])
    doubled = np.vstack([rows, rows * (1 + 1e-15)])
    assert surrogate.rank(doubled) == surrogate.rank(rows) < rows.shape[1]


def test_fewer_points_than_coefficients_are_saturated():
    slew, load = grid(4)
    fit = surrogate.fit(slew[:15], load[:15], smooth(slew[:15], load[:15]), OFFSET, 1, BOUNDS)
    assert fit.saturated
    assert np.all(np.isinf(fit.loo_errors()))


# leave one out

@pytest.mark.parametrize("left_out", [0, 12, 23])
def test_loo_matches_refit(left_out):
    slew, load = grid(5)
    value = smooth(slew, load)
    fit = surrogate.fit(slew, load, value, OFFSET, 0, BOUNDS)
    keep = np.arange(len(slew)) != left_out
    refit = surrogate.fit(slew[keep], load[keep], value[keep], OFFSET, 0, BOUNDS)
    expected = refit.surface.predict(slew[left_out], load[left_out])
    assert fit.loo_values[left_out] == pytest.approx(expected, rel=1e-6)


# rank

def test_full_rank_needs_coefficient_count():
    slew, load = grid(4)
    assert surrogate.coefficient_count(1) == 16
    assert surrogate.full_rank(slew, load, 1, BOUNDS)
    assert not surrogate.full_rank(slew[:15], load[:15], 1, BOUNDS)


def test_model_file_surface_rebuilds_with_scipy():
    from scipy.interpolate import BSpline

    slew = np.exp(np.linspace(np.log(0.01), np.log(1.5), 7))
    load = np.exp(np.linspace(np.log(0.0005), np.log(0.18), 7))
    grid_s, grid_l = np.meshgrid(slew, load, indexing="ij")
    value = 0.02 + 0.3 * grid_s + 4 * grid_l + 0.5 * np.sqrt(grid_s * grid_l)
    fitted = surrogate.fit(grid_s.ravel(), grid_l.ravel(), value.ravel(), 1 / 1.2, 1,
                           (0.01, 1.5, 0.0005, 0.18))
    data = json.loads(json.dumps(fitted.surface.to_json()))

    s, c = 0.37, 0.021
    bx = BSpline.design_matrix([np.log(s)], np.array(data["knots_x"]), 2).toarray()[0]
    by = BSpline.design_matrix([np.log(c)], np.array(data["knots_y"]), 2).toarray()[0]
    spline = np.outer(bx, by).ravel() @ np.array(data["coefficients"])
    rebuilt = np.exp(spline) - data["offset"] * s
    assert rebuilt == pytest.approx(float(fitted.surface.predict(s, c)), rel=1e-9)
    assert float(surrogate.Surface.from_json(data).predict(s, c)) == pytest.approx(rebuilt, rel=1e-12)
