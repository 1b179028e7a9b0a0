import dataclasses

import pytest

from nudge.edge import LINEAR
from nudge import decks, measure
from nudge.kit import Conventions
from nudge.logic import NEGATIVE, Arc, State
from nudge.measure import CellContext, Row, Thresholds
from nudge.runner import SimulationError


def conventions():
    fields = {name: None for name in Conventions.__dataclass_fields__}
    fields.update(time_unit="1ns", capacitive_load_unit=(1.0, "pf"), slew_derate_from_library=1.0,
                  input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
                  output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
                  slew_lower_threshold_pct_rise=20.0, slew_lower_threshold_pct_fall=20.0,
                  slew_upper_threshold_pct_rise=80.0, slew_upper_threshold_pct_fall=80.0)
    return Conventions(**fields)


class Ports:
    inputs = ("A",)


class Logic:
    ports = Ports()


class Corner:
    name = "tt"
    temperature = 25.0


ARC = Arc("sky130_fd_sc_hd__inv_1", "A", "Y", [State((), NEGATIVE)])
CONTEXT = CellContext("sky130_fd_sc_hd__inv_1", Corner(), Thresholds(conventions(), 1.8, LINEAR), "cell.spice",
                      ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), "* models", Logic())


class Scripted:
    """Answers each deck with the next scripted set of rows and keeps the jobs."""

    def __init__(self, answers):
        self.answers = list(answers)
        self.jobs = []

    @property
    def decks(self):
        return [job.deck for job in self.jobs]

    def run(self, job):
        self.jobs.append(job)
        return self.answers.pop(0)


def steps(deck):
    return [float(line.split()[1].rstrip("n")) for line in deck.splitlines() if line.startswith("tran ")]


def stops(deck):
    return [float(line.split()[2].rstrip("n")) for line in deck.splitlines() if line.startswith("tran ")]


ROW = Row((0, 0), 0.1, 0.002, 0, "rise")


def test_fine_step_is_kept():
    runner = Scripted([["row 0 3e-11 4e-11"]])
    values = measure.measure_rows(runner, CONTEXT, ARC, [ROW], "round 1", lambda row: (0.03, 0.04))
    assert values == [(pytest.approx(0.03), pytest.approx(0.04))]
    assert len(runner.decks) == 1


def test_coarse_step_is_rerun_at_a_twentieth_of_the_slew():
    runner = Scripted([["row 0 3e-11 4e-12"], ["row 0 3.1e-11 5e-12"]])
    values = measure.measure_rows(runner, CONTEXT, ARC, [ROW], "round 1", lambda row: (0.03, 0.04))
    assert steps(runner.decks[0]) == [pytest.approx(0.002)]
    assert steps(runner.decks[1]) == [pytest.approx(0.004 / 20)]
    assert values == [(pytest.approx(0.031), pytest.approx(0.005))]


# 9.9, 10, 10.1 and 15 steps of the 0.002 ns step that the predicted 0.04 ns slew gives
@pytest.mark.parametrize("slew, reruns", [("1.98e-11", 1), ("2e-11", 0), ("2.02e-11", 0), ("3e-11", 0)])
def test_slew_of_fewer_than_ten_steps_is_rerun(slew, reruns):
    runner = Scripted([[f"row 0 3e-11 {slew}"], [f"row 0 3e-11 {slew}"]])
    measure.measure_rows(runner, CONTEXT, ARC, [ROW], "round 1", lambda row: (0.03, 0.04))
    assert steps(runner.decks[0]) == [pytest.approx(0.002)]
    assert len(runner.jobs) == 1 + reruns


# ngspice's echo prints nothing for a failed measure, so these are the rows of a missing crossing
@pytest.mark.parametrize("missing", ["row 0  ", "row 0  4e-11", "row 0 3e-11 "])
def test_missing_crossing_is_rerun_with_four_times_the_stop(missing):
    runner = Scripted([[missing], ["row 0 3e-11 4e-11"]])
    values = measure.measure_rows(runner, CONTEXT, ARC, [ROW], "round 1", lambda row: (0.03, 0.04))
    assert stops(runner.decks[1])[0] == pytest.approx(4 * stops(runner.decks[0])[0], abs=4 * steps(runner.decks[1])[0])
    assert values == [(pytest.approx(0.03), pytest.approx(0.04))]


def test_second_missing_crossing_stops_the_run():
    runner = Scripted([["row 0  "], ["row 0  "]])
    with pytest.raises(SimulationError, match="no crossing"):
        measure.measure_rows(runner, CONTEXT, ARC, [ROW], "round 1", lambda row: (0.03, 0.04))


# garbled rows: each is answered once more with a good row, which the old reading reran to

@pytest.mark.parametrize("line", [
    "row 0 3e-11 4e-11 7",
    "row 0 3e-11 4e-1x",
    "row 0 nan 4e-11",
    "row 0 3e-11 inf",
    "row 0",
    "row zero 3e-11 4e-11",
    "row 1 3e-11 4e-11",
])
def test_garbled_row_fails(line):
    runner = Scripted([[line], ["row 0 3e-11 4e-11"]])
    with pytest.raises(decks.DeckError, match="round 1") as error:
        measure.measure_rows(runner, CONTEXT, ARC, [ROW], "round 1", lambda row: (0.03, 0.04))
    assert repr(line) in str(error.value)
    assert len(runner.jobs) == 1


def test_repeated_row_fails():
    runner = Scripted([["row 0 3e-11 4e-11", "row 0 3.1e-11 4e-11"], ["row 0 3e-11 4e-11"]])
    with pytest.raises(decks.DeckError, match="row 0 printed twice, again in 'row 0 3.1e-11 4e-11'"):
        measure.measure_rows(runner, CONTEXT, ARC, [ROW], "round 1", lambda row: (0.03, 0.04))


def test_missing_row_fails():
    second = Row((0, 1), 0.2, 0.004, 0, "rise")
    runner = Scripted([["row 0 3e-11 4e-11"], ["row 0 3e-11 4e-11"]])
    with pytest.raises(decks.DeckError, match=r"round 1: no line printed for rows \[1\]"):
        measure.measure_rows(runner, CONTEXT, ARC, [ROW, second], "round 1", lambda row: (0.03, 0.04))


# output crossings against the start of the input ramp

def ramp_start_delay(shift):
    """Delay in seconds whose output crossing falls `shift` ns after the start of ROW's input ramp."""
    return (shift - CONTEXT.thresholds.offset(ROW.input_edge) * ROW.slew) * 1e-9


def test_crossing_just_after_ramp_start_is_kept():
    delay = ramp_start_delay(1e-6)
    # a second answer, so that a wrong rerun shows as a wrong value, not as an empty script
    runner = Scripted([[f"row 0 {delay!r} 4e-11"], ["row 0 3e-11 4e-11"]])
    values = measure.measure_rows(runner, CONTEXT, ARC, [ROW], "round 1", lambda row: (0.03, 0.04))
    assert delay < 0
    assert values == [(pytest.approx(delay * 1e9), pytest.approx(0.04))]
    assert len(runner.jobs) == 1


def test_crossing_before_ramp_start_is_rerun_with_four_times_the_stop():
    runner = Scripted([[f"row 0 {ramp_start_delay(-1e-6)!r} 4e-11"], ["row 0 3e-11 4e-11"]])
    values = measure.measure_rows(runner, CONTEXT, ARC, [ROW], "round 1", lambda row: (0.03, 0.04))
    assert stops(runner.decks[1])[0] == pytest.approx(4 * stops(runner.decks[0])[0], abs=4 * steps(runner.decks[1])[0])
    assert values == [(pytest.approx(0.03), pytest.approx(0.04))]


def test_second_crossing_before_ramp_start_stops_the_run():
    early = [f"row 0 {ramp_start_delay(-1e-6)!r} 4e-11"]
    runner = Scripted([early, early])
    with pytest.raises(SimulationError) as error:
        measure.measure_rows(runner, CONTEXT, ARC, [ROW], "round 1", lambda row: (0.03, 0.04))
    message = str(error.value)
    assert message.startswith(runner.jobs[1].name)
    for part in ("before the input edge starts", "netlist cell.spice", "slew 0.1 ns", "load 0.002 pF",
                 "no side inputs", "input rise"):
        assert part in message


# delay levels

def test_delay_runs_between_the_fifty_percent_crossings():
    deck = measure.arc_deck(CONTEXT, ARC, [ROW], "round 1", [(1.0, 0.002)]).deck
    assert "meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1" in deck.splitlines()


@pytest.mark.parametrize("edge, line", [
    ("rise", "meas tran delay trig v(a) val=0.72 rise=1 targ v(y) val=1.08 fall=1"),
    ("fall", "meas tran delay trig v(a) val=0.81 fall=1 targ v(y) val=0.99 rise=1"),
], ids=["rise", "fall"])
def test_delay_levels_follow_each_edges_threshold(edge, line):
    levels = dataclasses.replace(conventions(), input_threshold_pct_rise=40.0, input_threshold_pct_fall=45.0,
                                 output_threshold_pct_rise=55.0, output_threshold_pct_fall=60.0)
    context = dataclasses.replace(CONTEXT, thresholds=Thresholds(levels, 1.8, LINEAR))
    row = dataclasses.replace(ROW, input_edge=edge)
    deck = measure.arc_deck(context, ARC, [row], "round 1", [(1.0, 0.002)]).deck
    assert line in deck.splitlines()
