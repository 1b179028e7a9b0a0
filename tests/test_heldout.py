import numpy as np
import pytest

from nudge import characterise, liberty
from nudge.logic import NEGATIVE, Arc, State

ARC = Arc("sky130_fd_sc_hd__inv_1", "A", "Y", [State((), NEGATIVE)])


class Analytic:
    def __init__(self, function):
        self.function = function

    def predict(self, slew, load):
        return self.function(np.asarray(slew, dtype=float), np.asarray(load, dtype=float))


class Fitted:
    def __init__(self, function):
        self.surface = Analytic(function)


class FakeSampler:
    def __init__(self, delay, slew, bounds=(0.01, 1.5, 0.0005, 0.18)):
        self.bounds = bounds
        self.surfaces = {}
        for edge in ("rise", "fall"):
            self.surfaces[(0, edge, "delay")] = type("S", (), {"fit": Fitted(delay)})()
            self.surfaces[(0, edge, "slew")] = type("S", (), {"fit": Fitted(slew)})()


def item(ratio, what, sense=NEGATIVE):
    return {"ratio": ratio, "what": what, "sense": sense}


def test_gate_is_three_and_a_half_percent_or_one_and_a_half_ps():
    assert characterise.arc_bound(0.1) == pytest.approx(0.0035)
    assert characterise.arc_bound(-0.1) == pytest.approx(0.0035)
    assert characterise.arc_bound(0.02) == pytest.approx(0.0015)
    assert characterise.arc_bound(0.0015 / 0.035 + 1e-6) > 0.0015
    assert characterise.arc_bound(0.0015 / 0.035 - 1e-6) == 0.0015
    assert characterise.gate_text() == "3.5 % or 1.5 ps"


def test_point_bound_is_five_percent_or_two_ps():
    assert characterise.spec_bound(0.1) == pytest.approx(0.005)
    assert characterise.spec_bound(-0.02) == pytest.approx(0.002)


def test_miss_just_past_the_bound():
    result = characterise.ArcResult(ARC, None)
    result.held_out = [item(0.999, "a")]
    assert result.passed
    result.held_out = [item(0.999, "a"), item(1.001, "b")]
    assert result.missed == [NEGATIVE]


def test_worst_is_the_larger_in_either_order():
    result = characterise.ArcResult(ARC, None)
    result.held_out = [item(0.3, "first"), item(0.7, "second")]
    assert result.worst_of(NEGATIVE)["what"] == "second"
    result.held_out = [item(0.7, "first"), item(0.3, "second")]
    assert result.worst_of(NEGATIVE)["what"] == "first"


def test_bilinear_surface_needs_the_smallest_table():
    result = characterise.ArcResult(ARC, FakeSampler(lambda s, c: 0.02 + 0.3 * s + 4 * c + 2 * s * c,
                                                     lambda s, c: 0.01 + 0.1 * s + 6 * c))
    characterise.choose_table(result)
    assert (len(result.table_slews), len(result.table_loads)) == (8, 8)
    assert result.grid_error <= 1.0


def test_curved_surface_gains_points_until_every_middle_agrees():
    delay = lambda s, c: 0.02 + 0.5 * np.sqrt(s * (c + 0.01)) + 3 * c
    slew = lambda s, c: 0.01 + 0.2 * s ** 0.7 + 6 * c
    result = characterise.ArcResult(ARC, FakeSampler(delay, slew))
    characterise.choose_table(result)
    slews, loads = result.table_slews, result.table_loads
    assert len(slews) > 8
    table = result.tables[(NEGATIVE, "cell_rise")]
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            s = (slews[i] + slews[i + 1]) / 2
            c = (loads[j] + loads[j + 1]) / 2
            exact = delay(s, c)
            assert abs(liberty.bilinear(slews, loads, table, s, c) - exact) <= max(0.01 * exact, 0.0005)


def test_negative_delays_choose_the_table_of_their_mirror():
    curved = lambda s, c: 0.02 + 0.5 * np.sqrt(s * (c + 0.01)) + 3 * c
    slew = lambda s, c: 0.01 + 0.1 * s + 6 * c
    positive = characterise.ArcResult(ARC, FakeSampler(curved, slew))
    negative = characterise.ArcResult(ARC, FakeSampler(lambda s, c: -curved(s, c), slew))
    characterise.choose_table(positive)
    characterise.choose_table(negative)

    assert len(positive.table_slews) > 8
    assert negative.table_slews.tolist() == positive.table_slews.tolist()
    assert negative.table_loads.tolist() == positive.table_loads.tolist()
    assert negative.grid_error == pytest.approx(positive.grid_error, rel=1e-9)
    assert negative.grid_errors == pytest.approx(positive.grid_errors, rel=1e-9)


def test_table_axes_keep_the_kit_range():
    result = characterise.ArcResult(ARC, FakeSampler(lambda s, c: 0.02 + s + c, lambda s, c: 0.01 + s + c))
    characterise.choose_table(result)
    assert result.table_slews[0] == pytest.approx(0.01) and result.table_slews[-1] == pytest.approx(1.5)
    assert result.table_loads[0] == pytest.approx(0.0005) and result.table_loads[-1] == pytest.approx(0.18)


def test_table_growth_stops_at_the_axis_limit():
    kinked = lambda s, c: 0.05 + 0.2 * np.abs(np.sin(40 * np.log(s))) + 3 * c
    result = characterise.ArcResult(ARC, FakeSampler(kinked, kinked))
    characterise.choose_table(result)
    assert len(result.table_slews) == characterise.TABLE_LIMIT
    assert len(result.table_loads) <= characterise.TABLE_LIMIT
    assert result.grid_error > 1.0
