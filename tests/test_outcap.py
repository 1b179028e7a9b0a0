import math
import re
from pathlib import Path

import pytest

from nudge.edge import LINEAR
from nudge import decks, kit, outcap
from nudge.logic import CellLogic
from nudge.measure import CellContext, Thresholds
from nudge.netlist import Ports, subckt_ports
from nudge.runner import Runner, SimulationError

from test_rows import conventions

VDD = 1.8
CELL = "sky130_fd_sc_hd__ha_1"
ORDER = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM")
KNOWN_LOAD = Path(__file__).parent / "cases" / "outcap" / "known_load.spice"


class Corner:
    name = "tt"
    temperature = 25.0


def half_adder() -> CellLogic:
    truth = {(a, b): {"COUT": a & b, "SUM": a ^ b} for a in (0, 1) for b in (0, 1)}
    return CellLogic(CELL, Ports(CELL, ORDER, ("A", "B"), ("COUT", "SUM")), truth, {})


CONTEXT = CellContext(CELL, Corner(), Thresholds(conventions(), VDD, LINEAR), "cell.spice", ORDER, "* models", half_adder())

# imaginary part of the output source current in A at 1 MHz, by input vector; every one differs
CURRENTS = {"A=0 B=0": -2.1e-8, "A=0 B=1": -3.0e-8, "A=1 B=0": -3.4e-8, "A=1 B=1": -2.6e-8}


def picofarads(current: float, frequency: float = outcap.FREQUENCY_HZ) -> float:
    return -current / (2 * math.pi * frequency) * 1e12


class Scripted:
    """Answers the output deck with the current of each row, read from the row's own comment."""

    def __init__(self, rewrite=lambda lines: lines):
        self.rewrite = rewrite
        self.jobs = []

    def run(self, job):
        self.jobs.append(job)
        lines = []
        for index, vector in re.findall(r"^\* row (\d+): (.+), output \w+$", job.deck, re.MULTILINE):
            lines.append(f"row {index} {CURRENTS[vector]!r}")
        return self.rewrite(lines[::-1])


# averaging

def test_levels_average_their_own_vectors():
    runner = Scripted()
    result = outcap.output_capacitance(runner, CONTEXT, "SUM")
    assert len(runner.jobs) == 1
    rows = re.findall(r"^\* row \d+: (.+), output (\w+)$", runner.jobs[0].deck, re.MULTILINE)
    assert rows == [("A=0 B=0", "low"), ("A=0 B=1", "high"), ("A=1 B=0", "high"), ("A=1 B=1", "low")]
    low = (picofarads(-2.1e-8) + picofarads(-2.6e-8)) / 2
    high = (picofarads(-3.0e-8) + picofarads(-3.4e-8)) / 2
    assert result["low"] == pytest.approx(low, rel=1e-12)
    assert result["high"] == pytest.approx(high, rel=1e-12)
    assert result["capacitance"] == pytest.approx((low + high) / 2, rel=1e-12)


def test_uneven_levels_weigh_each_level_once():
    result = outcap.output_capacitance(Scripted(), CONTEXT, "COUT")
    low = (picofarads(-2.1e-8) + picofarads(-3.0e-8) + picofarads(-3.4e-8)) / 3
    assert result["low"] == pytest.approx(low, rel=1e-12)
    assert result["high"] == pytest.approx(picofarads(-2.6e-8), rel=1e-12)
    assert result["capacitance"] == pytest.approx((low + picofarads(-2.6e-8)) / 2, rel=1e-12)


def test_deck_probes_the_output_at_its_driven_level_and_leaves_the_other_open():
    job, _ = outcap.outcap_deck(CONTEXT, "SUM")
    assert "vout sum 0 dc 0 ac 1" in job.deck
    assert not re.search(r"^c", job.deck, re.MULTILINE | re.IGNORECASE)
    assert re.findall(r"alter @vout\[dc\] = (\S+)", job.deck) == ["0", "1.8", "1.8", "0"]
    assert job.deck.count("ac lin 1 1e+06 1e+06") == 4
    assert decks.echoed(job.deck, job.name) == [("reactive",)] * 4


# bad rows

@pytest.mark.parametrize("rewrite, problem", [
    (lambda lines: lines[1:], "no line printed for rows [3]"),
    (lambda lines: [lines[0] + " -1e-8"] + lines[1:], "2 values where 1 belong"),
    (lambda lines: [lines[0][:-3] + "x08"] + lines[1:], "unparsed line"),
    (lambda lines: ["row 3 inf"] + lines[1:], "unparsed line"),
    (lambda lines: ["row 3 "] + lines[1:], "a measure failed"),
    (lambda lines: lines + lines[:1], "row 3 printed twice"),
])
def test_missing_or_garbled_current_fails(rewrite, problem):
    with pytest.raises(decks.DeckError, match=re.escape(f"{CELL}/tt output SUM capacitance: {problem}")):
        outcap.output_capacitance(Scripted(rewrite), CONTEXT, "SUM")


@pytest.mark.parametrize("current", ["2.6e-08", "0"])
def test_non_positive_capacitance_fails(current):
    rewrite = lambda lines: [f"row 3 {current}"] + lines[1:]
    with pytest.raises(SimulationError, match=re.escape(f"{CELL}/tt output SUM capacitance: ")
                       + r".* pF at A=1 B=1 .*only a positive capacitance"):
        outcap.output_capacitance(Scripted(rewrite), CONTEXT, "SUM")


def test_input_pin_is_refused():
    with pytest.raises(SimulationError, match="A is not an output"):
        outcap.output_capacitance(Scripted(), CONTEXT, "A")


def test_constant_output_fails():
    logic = half_adder()
    logic.truth = {vector: {"COUT": 0, "SUM": 1} for vector in logic.truth}
    context = CellContext(CELL, Corner(), Thresholds(conventions(), VDD, LINEAR), "cell.spice", ORDER, "* models", logic)
    with pytest.raises(SimulationError, match="no input vector drives the output high"):
        outcap.output_capacitance(Scripted(), context, "COUT")


# hand reference in ngspice

@pytest.mark.tools
@pytest.mark.parametrize("cell, farads", [("known_load_5f", 5e-15), ("known_load_10f", 10e-15)])
@pytest.mark.parametrize("frequency", [1e6, 1e8])
def test_known_capacitor_is_measured(tmp_path, cell, farads, frequency):
    order = subckt_ports(KNOWN_LOAD, cell)
    truth = {(a, b): {"Y": a} for a in (0, 1) for b in (0, 1)}
    logic = CellLogic(cell, Ports(cell, order, ("A", "B"), ("Y",)), truth, {})
    corner = kit.corner("tt")
    context = CellContext(cell, corner, Thresholds(conventions(), corner.vdd, LINEAR), KNOWN_LOAD.resolve(), order,
                          "* no models", logic)
    result = outcap.output_capacitance(Runner(tmp_path), context, "Y", frequency)
    for key in ("low", "high", "capacitance"):
        assert result[key] == pytest.approx(farads * 1e12, rel=0.01)
