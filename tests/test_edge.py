import tomllib
from pathlib import Path

import pytest

from nudge import cli, edge, measure
from nudge.edge import LINEAR, EdgeError, Waveform
from nudge.logic import NEGATIVE, Arc, State
from nudge.measure import START_NS, CellContext, Row, Thresholds
from nudge.netlist import repository
from nudge.runner import Runner
from test_rows import Corner, Logic, conventions

SHAPED = edge.read()
VDD = 1.8


def crossings(values: str, levels: list[float]) -> list[float]:
    """First times in ns at which a PWL value list reaches each level."""
    words = values.split()
    points = [(float(t.rstrip("n")), float(v)) for t, v in zip(words[::2], words[1::2])]
    found = []
    for level in levels:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
                found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
                break
        else:
            raise AssertionError(f"level {level} never reached")
    return found


# the committed polyline

def test_committed_edge_is_the_one_signoff_drives():
    configured = tomllib.loads((repository() / "signoff" / "effort.toml").read_text())
    assert [tuple(point) for point in configured["models"]["waveform"]] == list(SHAPED.points)


def test_committed_edge_has_a_real_tail():
    # a linear ramp takes 0.25 of its 20 to 80 % time to go from 80 to 95 %
    assert LINEAR.tail() == pytest.approx(0.25)
    assert 0.5 < SHAPED.tail() < 1.0


@pytest.mark.parametrize("slew", [0.01, 0.2, 1.5])
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_scaled_edge_spans_the_requested_slew(slew, direction):
    th = Thresholds(conventions(), VDD, SHAPED)
    fields = th.source(direction, slew)
    assert fields["source_kind"] == "pwl"
    low, middle, high = crossings(fields["source_values"], [0.2 * VDD, 0.5 * VDD, 0.8 * VDD])
    assert abs(high - low) == pytest.approx(slew, rel=1e-5)
    # the delay threshold lies where offset says, the polyline's own 50 % point, not half its length
    assert middle == pytest.approx(START_NS + th.offset(direction) * slew, rel=1e-5)
    assert th.offset(direction) == pytest.approx(SHAPED.time_at(0.5) / (SHAPED.time_at(0.8) - SHAPED.time_at(0.2)))
    assert th.ramp(slew, direction) == pytest.approx(SHAPED.length * slew
                                                      / (SHAPED.time_at(0.8) - SHAPED.time_at(0.2)))


def test_falling_edge_is_the_mirror_of_the_rising_one():
    th = Thresholds(conventions(), VDD, SHAPED)
    rise = th.source("rise", 0.1)["source_values"].split()
    fall = th.source("fall", 0.1)["source_values"].split()
    assert rise[::2] == fall[::2]
    assert [float(v) for v in rise[1::2]] == pytest.approx([VDD - float(v) for v in fall[1::2]])


def test_linear_edge_keeps_the_pulse_source():
    th = Thresholds(conventions(), VDD, LINEAR)
    assert th.declaration == "pulse(0 1.8 0 1p 1p 1 2)"
    assert th.source("fall", 0.06) == {"source_kind": "pulse", "source_values": "1.8 0 0.01n 0.1n 0.1n 1 2"}
    assert th.offset("rise") == pytest.approx(0.5 / 0.6)


def test_derate_scales_the_edge():
    import dataclasses
    th = Thresholds(dataclasses.replace(conventions(), slew_derate_from_library=0.5), VDD, SHAPED)
    low, high = crossings(th.source("rise", 0.2)["source_values"], [0.2 * VDD, 0.8 * VDD])
    assert high - low == pytest.approx(0.1, rel=1e-5)


# the polyline between its points

def test_time_at_between_points_and_in_the_last_interval():
    wave = Waveform("probe", ((0, 0), (1, 0.3), (2.5, 0.9), (4, 1)))
    assert wave.time_at(0.15) == pytest.approx(0.5)
    assert wave.time_at(0.6) == pytest.approx(1.75)
    assert wave.time_at(0.95) == pytest.approx(3.25)
    assert wave.time_at(1.0) == pytest.approx(4.0)
    with pytest.raises(EdgeError, match="outside 0 to 1"):
        wave.time_at(1.01)


@pytest.mark.parametrize("points, message", [
    ([[0, 0]], "at least two"),
    ([[0.1, 0], [1, 1]], "starts at"),
    ([[0, 0], [1, 0.99]], "ends at share"),
    ([[0, 0], [1, 0.5], [1, 1]], "does not rise"),
    ([[0, 0], [1, 0.5], [2, 0.4], [3, 1]], "does not rise"),
    ([[0, 0], ["1", 1]], "not a \\[time, share\\] pair"),
    ([[0, 0], [True, 1]], "not a \\[time, share\\] pair"),
    ([[0, 0], [float("nan"), 1]], "not a \\[time, share\\] pair"),
    ("0 0 1 1", "at least two"),
])
def test_garbled_polyline_fails(points, message):
    with pytest.raises(EdgeError, match=message):
        Waveform("probe", points)


def test_missing_or_garbled_edge_file_fails(tmp_path):
    with pytest.raises(EdgeError, match="not found"):
        edge.read(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("points = [[0, 0], [1,\n")
    with pytest.raises(EdgeError, match="not readable TOML"):
        edge.read(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text("cell = 'x'\n")
    with pytest.raises(EdgeError, match="no points"):
        edge.read(empty)


@pytest.mark.parametrize("record, message", [
    ({"shape": "linear", "points": [[0, 0], [1, 0.5], [2, 1]]}, "has the points of no linear ramp"),
    ({"shape": "shaped", "points": [[0, 0], [1, 1]]}, "has the points of a linear ramp"),
    ({"shape": "sine", "points": [[0, 0], [1, 1]]}, "not a shape"),
    ({"shape": "shaped"}, "not a shape"),
    ("shaped", "not a shape"),
])
def test_model_file_edge_record_must_agree(record, message):
    with pytest.raises(EdgeError, match=message):
        edge.from_record(record, "model.json")


def test_unknown_edge_name_fails():
    with pytest.raises(EdgeError, match="unknown input edge"):
        edge.named("square")
    assert edge.named("linear") is LINEAR


# the generator's arithmetic

THRESHOLDS = Thresholds(conventions(), VDD, LINEAR)


def test_shape_against_a_hand_calculation():
    # a rising edge at one time unit per level index and a falling one twice as slow: both
    # normalise to the same times, so the average is that of either
    rise = [float(number) for number in range(len(edge.SHARES))]
    fall = [2.0 * number + 7.0 for number in range(len(edge.SHARES))]
    at = {share: number for number, share in enumerate(edge.SHARES)}
    window = at[0.8] - at[0.2]
    result = edge.shape(rise, fall, THRESHOLDS)
    points = result["points"]
    assert points[0] == [0.0, 0.0]
    assert [share for _, share in points] == [0.0, *edge.SHARES, 1.0]
    # every level one unit apart after scaling to the 20 to 80 % window, and one more unit at each end
    assert [t for t, _ in points] == pytest.approx([round(n / window, 4) for n in range(len(edge.SHARES) + 2)],
                                                   abs=1e-4)
    tail = (at[0.95] - at[0.8]) / window
    assert result["tails"] == {"rise": pytest.approx(tail), "fall": pytest.approx(tail)}


def test_shape_averages_unequal_edges_in_either_order():
    slow_tail = [float(n) + (3.0 if share > 0.8 else 0.0) for n, share in enumerate(edge.SHARES)]
    plain = [float(n) for n in range(len(edge.SHARES))]
    one = edge.shape(slow_tail, plain, THRESHOLDS)
    other = edge.shape(plain, slow_tail, THRESHOLDS)
    assert one["points"] == other["points"]
    assert one["tails"]["rise"] == other["tails"]["fall"] > other["tails"]["rise"]
    # halfway between the two tails at 95 %
    at = {share: number for number, share in enumerate(edge.SHARES)}
    window = at[0.8] - at[0.2]
    wave = Waveform("probe", one["points"])
    expected = (at[0.95] - at[0.5] + 1.5) / window
    assert wave.time_at(0.95) - wave.time_at(0.5) == pytest.approx(expected, abs=2e-4)


def test_shape_of_times_that_do_not_rise_fails():
    times = [float(n) for n in range(len(edge.SHARES))]
    with pytest.raises(EdgeError, match="do not rise"):
        edge.shape(times, times[:-1], THRESHOLDS)
    with pytest.raises(EdgeError, match="do not rise"):
        edge.shape(times[::-1], times, THRESHOLDS)


# ngspice

PROBE = """* ideal inverting stage: the output mirrors the input with no delay
.subckt probe_inverse A VGND VNB VPB VPWR Y
e1 Y 0 VPWR A 1
.ends
"""


@pytest.mark.parametrize("waveform", [SHAPED, LINEAR], ids=["shaped", "linear"])
def test_deck_measures_from_the_edges_own_crossing(tmp_path, waveform):
    netlist = tmp_path / "probe.spice"
    netlist.write_text(PROBE)
    context = CellContext("probe_inverse", Corner(), Thresholds(conventions(), VDD, waveform), netlist,
                          ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), "* no device models", Logic())
    arc = Arc("probe_inverse", "A", "Y", [State((), NEGATIVE)])
    runner = Runner(tmp_path / "build", workers=1, use_cache=False)
    rows = [Row((n, 0), slew, 0.002, 0, direction) for n, slew in enumerate((0.01, 0.2, 1.5))
            for direction in ("rise", "fall")]
    values = measure.measure_rows(runner, context, arc, rows, "probe", lambda row: (0.0, row.slew))
    for row, (delay, slew) in zip(rows, values):
        assert abs(delay) < 1e-5, (row, delay)
        assert slew == pytest.approx(row.slew, rel=1e-4), row


def test_generator_reproduces_the_committed_edge(tmp_path):
    out = tmp_path / "edge.toml"
    assert cli.main(["--build", str(tmp_path / "build"), "edge", "--workers", "1", "--no-cache", "--out", str(out)]) == 0
    fresh = edge.read(out)
    assert [t for t, _ in fresh.points] == pytest.approx([t for t, _ in SHAPED.points], abs=2e-4)


def test_generator_refuses_another_corner(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path / "build"), "edge", "--corner", "ss", "--out",
                     str(tmp_path / "edge.toml")]) == 1
    assert "taken at tt" in capsys.readouterr().err
    assert not (tmp_path / "edge.toml").exists()


# tran lines

@pytest.mark.parametrize("step, stop, expected", [
    (0.0004, 16.316, "16.3160n"),
    (0.0004, 16.3161, "16.3164n"),
    (0.0004, 16.3163, "16.3164n"),
    (0.5, 0.1, "0.5n"),
    (0.00310618, 4.81613, "4.81768518n"),
])
def test_stop_is_a_whole_number_of_steps(step, stop, expected):
    from decimal import Decimal
    from nudge import decks
    fields = decks.transient(step, stop)
    assert fields["stop"] == expected
    assert fields["max_step"] == f"{decks.number(step)}n"
    assert (Decimal(fields["stop"][:-1]) / Decimal(fields["max_step"][:-1])) % 1 == 0
