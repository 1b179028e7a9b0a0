import pytest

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
CONTEXT = CellContext("sky130_fd_sc_hd__inv_1", Corner(), Thresholds(conventions(), 1.8), "cell.spice",
                      ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), "* models", Logic())


class Scripted:
    """Answers each deck with the next scripted set of rows and keeps the decks."""

    def __init__(self, answers):
        self.answers = list(answers)
        self.decks = []

    def run(self, job):
        self.decks.append(job.deck)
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


def test_missing_crossing_is_rerun_with_four_times_the_stop():
    runner = Scripted([["row 0"], ["row 0 3e-11 4e-11"]])
    measure.measure_rows(runner, CONTEXT, ARC, [ROW], "round 1", lambda row: (0.03, 0.04))
    assert stops(runner.decks[1])[0] == pytest.approx(4 * stops(runner.decks[0])[0])


def test_second_missing_crossing_stops_the_run():
    runner = Scripted([["row 0"], ["row 0"]])
    with pytest.raises(SimulationError, match="no crossing"):
        measure.measure_rows(runner, CONTEXT, ARC, [ROW], "round 1", lambda row: (0.03, 0.04))


def test_garbled_row_fails():
    runner = Scripted([["row zero 3e-11 4e-11"]])
    with pytest.raises(decks.DeckError, match="unparsed"):
        measure.measure_rows(runner, CONTEXT, ARC, [ROW], "round 1", lambda row: (0.03, 0.04))
