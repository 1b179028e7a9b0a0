import dataclasses
import re

import pytest

from nudge.edge import LINEAR
from nudge import decks, equivalent, measure
from nudge.logic import NEGATIVE, POSITIVE, Arc, State
from nudge.measure import CellContext, Thresholds

from test_equivalent import CONTEXT as RECEIVER, DRIVER
from test_rows import conventions

VDD = 1.8
CELL = "sky130_fd_sc_hd__xor2_1"


class Ports:
    inputs = ("A", "B")


class Logic:
    ports = Ports()
    arcs = [Arc(CELL, "A", "X", [State((("B", 0),), POSITIVE), State((("B", 1),), NEGATIVE)]),
            Arc(CELL, "B", "X", [State((("A", 0),), POSITIVE), State((("A", 1),), NEGATIVE)])]


class Corner:
    name = "tt"
    temperature = 25.0


CONTEXT = CellContext(CELL, Corner(), Thresholds(conventions(), VDD, LINEAR), "cell.spice",
                      ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X"), "* models", Logic())

# charge drawn from the input source in C, by side state of B and input edge; every one differs
CHARGES = {("B=0", "rise"): -2.7e-15, ("B=0", "fall"): 4.5e-15,
           ("B=1", "rise"): -3.3e-15, ("B=1", "fall"): 5.1e-15}


class Scripted:
    """Answers the pin deck with the charge of each row, read from the row's own comment."""

    def __init__(self, rewrite=lambda lines: lines):
        self.rewrite = rewrite
        self.jobs = []

    def run(self, job):
        self.jobs.append(job)
        lines = []
        for index, state, edge in re.findall(r"^\* row (\d+): (.+), input (\w+)$", job.deck, re.MULTILINE):
            lines.append(f"row {index} {CHARGES[(state, edge)]!r}")
        return self.rewrite(lines[::-1])


def capacitance(runner):
    return measure.pin_capacitance(runner, CONTEXT, "A", 0.1, {"X": 0.005})


def test_rise_and_fall_are_charge_over_vdd_averaged_over_states():
    runner = Scripted()
    rise, fall = capacitance(runner)
    assert len(runner.jobs) == 1
    assert re.findall(r"^\* row \d+: (.+), input (\w+)$", runner.jobs[0].deck, re.MULTILINE) == list(CHARGES)
    # charge to the input's 50 % crossing over the half swing moved by then
    assert rise == pytest.approx((2.7e-15 + 3.3e-15) / 2 / (VDD / 2) * 1e12, rel=1e-12)
    assert fall == pytest.approx((4.5e-15 + 5.1e-15) / 2 / (VDD / 2) * 1e12, rel=1e-12)


@pytest.mark.parametrize("rewrite, problem", [
    (lambda lines: lines[1:], "no line printed for rows [3]"),
    (lambda lines: [lines[0] + " 1e-15"] + lines[1:], "2 values where 1 belong"),
    (lambda lines: [lines[0][:-3] + "x15"] + lines[1:], "unparsed line"),
    (lambda lines: ["row 3 nan"] + lines[1:], "unparsed line"),
    (lambda lines: ["row 3 "] + lines[1:], "a measure failed"),
    (lambda lines: lines + lines[:1], "row 3 printed twice"),
])
def test_missing_or_garbled_charge_fails(rewrite, problem):
    with pytest.raises(decks.DeckError, match=re.escape(f"{CELL}/tt pin A capacitance: {problem}")):
        capacitance(Scripted(rewrite))


def test_charge_is_integrated_to_the_inputs_delay_threshold():
    runner = Scripted()
    capacitance(runner)
    deck = runner.jobs[0].deck
    windows = re.findall(r"^meas tran charge integ i\(vin\) from=(\S+) to=(\S+)$", deck, re.MULTILINE)
    ramps = re.findall(r"^alter @vin\[pulse\] = \[ \S+ \S+ (\S+) (\S+) ", deck, re.MULTILINE)
    assert len(windows) == len(ramps) == 4
    for (start, end), (ramp_start, ramp) in zip(windows, ramps):
        assert start == ramp_start == "0.01n"
        # halfway along the linear ramp, where its 50 % crossing lies
        assert float(end[:-1]) == pytest.approx(0.01 + float(ramp[:-1]) / 2, rel=1e-5)


def test_charge_window_ends_at_the_shaped_edges_own_crossing():
    from nudge.edge import read
    shaped = dataclasses.replace(CONTEXT, thresholds=dataclasses.replace(CONTEXT.thresholds, waveform=read()))
    runner = Scripted()
    measure.pin_capacitance(runner, shaped, "A", 0.1, {"X": 0.005})
    ends = re.findall(r"^meas tran charge integ i\(vin\) from=\S+ to=(\S+)n$", runner.jobs[0].deck, re.MULTILINE)
    crossing = 0.01 + read().time_at(0.5) / (read().time_at(0.8) - read().time_at(0.2)) * 0.1
    assert [float(end) for end in ends] == pytest.approx([crossing] * 4, rel=1e-5)


# netlists

def test_deck_includes_the_cells_netlist():
    runner = Scripted()
    capacitance(runner)
    assert '.include "cell.spice"' in runner.jobs[0].deck.splitlines()


def test_real_pin_deck_includes_the_cells_netlist_once():
    state = RECEIVER.logic.arcs[0].states[0]
    job, _ = equivalent.real_pin_deck(DRIVER, RECEIVER, "A", state, 0.1, {"X": 0.005}, "rise")
    assert job.deck.count('.include "xor.spice"') == 1

    # a driver of its own cell reads its netlist once
    own = DRIVER.logic.arcs[0].states[0]
    job, _ = equivalent.real_pin_deck(DRIVER, DRIVER, "A", own, 0.1, {"Y": 0.005}, "rise")
    assert job.deck.count('.include "inv.spice"') == 1
