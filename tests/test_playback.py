from types import SimpleNamespace

import pytest

from nudge import playback
from nudge.effort import Entry, le_delay
from nudge.logic import NEGATIVE, Arc, State
from nudge.playback import Point, PlaybackError

CELL = "sky130_fd_sc_hd__nand2_4"
RUNNER = SimpleNamespace(workers=1)


def entry(out_edge="rise", tau=18.0, g=1.0, p=2.0, c_in=9.0, state="B=1") -> Entry:
    cause = "fall" if out_edge == "rise" else "rise"
    return Entry(CELL, "A", "Y", state, NEGATIVE, out_edge, cause, 115.0 if cause == "rise" else 59.0, c_in, 4.8,
                 tau, g, p, 0.4, 1.0)


def point(error, h=1.0) -> Point:
    return Point(entry(), h, 9.0 * h, 100.0 * (1 + error), 100.0)


# the 10 % bound

def test_just_past_the_bound_misses():
    assert playback.misses(point(0.1001))
    assert playback.misses(point(-0.1001))


def test_at_and_just_inside_the_bound_passes():
    assert not playback.misses(point(0.0999))
    assert not playback.misses(point(-0.0999))
    assert not playback.misses(Point(entry(), 1, 9.0, 110.0, 100.0))


def test_error_is_relative_to_ngspice_with_its_sign():
    assert Point(entry(), 1, 9.0, 90.0, 100.0).error == pytest.approx(-0.10)
    assert Point(entry(), 1, 9.0, 100.0, 90.0).error == pytest.approx(0.1111111)


# worst of unequal errors, both orders

def test_worst_is_the_largest_magnitude_in_either_order():
    small, large = point(0.03, h=1), point(-0.08, h=2)
    assert playback.worst([small, large]) is large
    assert playback.worst([large, small]) is large


def test_worst_tie_takes_the_first():
    first, second = point(0.05, h=1), point(-0.05, h=2)
    assert playback.worst([first, second]) is first
    assert playback.worst([second, first]) is second


def test_worst_of_nothing_fails():
    with pytest.raises(PlaybackError, match="no playback point"):
        playback.worst([])


# playback through a scripted simulator

def _work(states):
    arc = Arc(CELL, "A", "Y", states)
    return [(SimpleNamespace(label=lambda: f"{CELL}/tt"), SimpleNamespace(arc=arc, played={}))]


def _scripted(monkeypatch, delay_of):
    calls = []

    def measure_rows(runner, context, arc, rows, label, predictor):
        calls.append((label, rows))
        return [(delay_of(row), 0.05) for row in rows]

    monkeypatch.setattr(playback, "measure_rows", measure_rows)
    return calls


@pytest.mark.parametrize("order", [0, 1])
def test_playback_compares_each_state_with_its_own_delay(monkeypatch, order):
    states = [State((("B", 1),), NEGATIVE), State((("B", 0),), NEGATIVE)][::1 if order == 0 else -1]
    # delay in ns grows with the load; the state B=0 is 10 ps later
    calls = _scripted(monkeypatch, lambda row: 0.05 + 2.0 * row.load + (0.010 if states[row.state].side == (("B", 0),) else 0.0))
    fast, slow = entry("rise", state="B=1"), entry("rise", state="B=0")
    points = playback.playback(RUNNER, _work(states), [fast, slow])

    label, rows = calls[0]
    assert label == "playback"
    assert sorted({row.point[1] for row in rows}) == [1, 2, 4, 8]
    assert {row.input_edge for row in rows} == {"fall"}
    assert all(row.slew == pytest.approx(0.059) for row in rows)
    for chosen, extra in ((fast, 0.0), (slow, 0.010)):
        found = points[chosen.key]
        assert [p.h for p in found] == [1, 2, 4, 8]
        for p in found:
            assert p.load_ff == pytest.approx(9.0 * p.h)
            assert p.ngspice_ps == pytest.approx(1e3 * (0.05 + 2.0 * p.load_ff * 1e-3 + extra))
            assert p.le_ps == pytest.approx(le_delay(chosen, p.load_ff))


def test_state_that_the_arc_lacks_fails(monkeypatch):
    _scripted(monkeypatch, lambda row: 0.05)
    with pytest.raises(PlaybackError, match="state B=0 is not a state of the arc"):
        playback.playback(RUNNER, _work([State((("B", 1),), NEGATIVE)]), [entry(state="B=0")])


def test_arc_misses_name_the_arc_and_its_worst_edge(monkeypatch):
    states = [State((("B", 1),), NEGATIVE)]
    _scripted(monkeypatch, lambda row: 0.020 + 2.0 * row.load)
    # LE of the rising edge is 18 (h + 2) ps: at h = 1, 54 ps against 38 ps in ngspice
    good = entry("fall", tau=2.0, g=1.0 * 9.0, p=10.0)
    bad = entry("rise")
    points = playback.playback(RUNNER, _work(states), [good, bad])
    measured = playback.arc_misses(points, "tt")
    assert list(measured) == [f"le-miss:{CELL}/tt/A-Y"]
    assert "B=1 rise output +42.1 % at h = 1" in measured[f"le-miss:{CELL}/tt/A-Y"]
    assert "fall output" not in measured[f"le-miss:{CELL}/tt/A-Y"]


def test_table_arc_missing_from_the_model_fails(monkeypatch):
    _scripted(monkeypatch, lambda row: 0.05)
    other = Entry(CELL, "B", "Y", "A=1", NEGATIVE, "rise", "fall", 59.0, 9.0, 4.8, 18.0, 1.0, 2.0, 0.4, 1.0)
    with pytest.raises(PlaybackError, match="holds arcs that the model file does not"):
        playback.playback(RUNNER, _work([State((("B", 1),), NEGATIVE)]), [other])
