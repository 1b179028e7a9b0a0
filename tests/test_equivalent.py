import re

import pytest

from nudge.edge import LINEAR
from nudge import decks, equivalent
from nudge.logic import NEGATIVE, POSITIVE, Arc, State
from nudge.measure import CellContext, Thresholds

from test_rows import conventions

VDD = 1.8
INV = "sky130_fd_sc_hd__inv_1"
CELL = "sky130_fd_sc_hd__xor2_1"


class Corner:
    name = "tt"
    temperature = 25.0


class DriverPorts:
    inputs = ("A",)
    outputs = ("Y",)


class DriverLogic:
    ports = DriverPorts()
    arcs = [Arc(INV, "A", "Y", [State((), NEGATIVE)])]


class CellPorts:
    inputs = ("A", "B")
    outputs = ("X",)


class CellLogic:
    ports = CellPorts()
    arcs = [Arc(CELL, "A", "X", [State((("B", 0),), POSITIVE), State((("B", 1),), NEGATIVE)]),
            Arc(CELL, "B", "X", [State((("A", 0),), POSITIVE), State((("A", 1),), NEGATIVE)])]


THRESHOLDS = Thresholds(conventions(), VDD, LINEAR)
DRIVER = CellContext(INV, Corner(), THRESHOLDS, "inv.spice", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                     "* models", DriverLogic())
CONTEXT = CellContext(CELL, Corner(), THRESHOLDS, "xor.spice", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X"),
                      "* models", CellLogic())

# the real pin behaves as these capacitors in pF, and the driver as a line in ns per pF
PIN = {"rise": 0.0031, "fall": 0.0047}
LINES = {"rise": (0.012, 6.0), "fall": (0.009, 3.5)}


def driver_delay(capacitance: float, edge: str) -> float:
    intercept, slope = LINES[edge]
    return (intercept + slope * capacitance) * 1e-9


class Scripted:
    """Answers every deck with the driver's delay, read from each row's own comment."""

    def __init__(self, pin=PIN, rewrite=lambda job, lines: lines):
        self.pin = pin
        self.rewrite = rewrite
        self.jobs = []

    def run(self, job):
        self.jobs.append(job)
        lines = []
        for index, receiver, edge in re.findall(r"^\* row (\d+): (.+), pin (\w+)$", job.deck, re.MULTILINE):
            found = re.fullmatch(r"capacitor (\S+) pF", receiver)
            capacitance = float(found.group(1)) if found else self.pin[edge]
            lines.append(f"row {index} {driver_delay(capacitance, edge)!r}")
        return self.rewrite(job, lines)

    def run_all(self, jobs):
        return [self.run(job) for job in jobs]


def capacitance(runner):
    return equivalent.equivalent_capacitance(runner, DRIVER, CONTEXT, "A", 0.1, {"X": 0.005})


def test_bisection_finds_the_capacitor_of_each_edge():
    runner = Scripted()
    result = capacitance(runner)
    assert result["rise"] == pytest.approx(PIN["rise"], rel=1e-3)
    assert result["fall"] == pytest.approx(PIN["fall"], rel=1e-3)
    assert result["delay"] == pytest.approx({edge: driver_delay(PIN[edge], edge) * 1e9 for edge in PIN})
    assert result["state"] == "B=0"
    assert len(runner.jobs) == 4 + 2 * equivalent.HALVINGS


def test_decks_drive_the_pin_through_the_inverter():
    runner = Scripted()
    capacitance(runner)
    real = {job.name.split()[3]: job.deck for job in runner.jobs if job.name.endswith("real pin")}
    assert "xdriver drive vgnd vnb vpb vpwr a sky130_fd_sc_hd__inv_1" in real["rise"]
    assert "xcell a b vgnd vnb vpb vpwr x sky130_fd_sc_hd__xor2_1" in real["rise"]
    assert "clx x 0 0.005p" in real["rise"]
    assert "alter @vb[dc] = 0\n" in real["rise"]

    # the pin rises when the driver's input falls
    assert "alter @vdrive[pulse] = [ 1.8 0 0.01n 0.166667n 0.166667n 1 2 ]" in real["rise"]
    assert "trig v(drive) val=0.9 fall=1 targ v(a) val=0.9 rise=1" in real["rise"]
    assert "alter @vdrive[pulse] = [ 0 1.8 0.01n 0.166667n 0.166667n 1 2 ]" in real["fall"]
    assert "trig v(drive) val=0.9 rise=1 targ v(a) val=0.9 fall=1" in real["fall"]


def test_every_deck_of_an_edge_runs_the_same_transient():
    runner = Scripted()
    capacitance(runner)
    for edge in PIN:
        lines = {line for job in runner.jobs if f" {edge} equivalent" in job.name
                 for line in job.deck.splitlines() if line.startswith("tran ")}
        assert len(lines) == 1


def test_bracket_is_checked_before_bisecting():
    runner = Scripted()
    capacitance(runner)
    purposes = [job.name.split(", ")[-1] for job in runner.jobs]
    assert purposes[:6] == ["real pin", "real pin", "bracket", "bracket", "step 1", "step 1"]
    for job in runner.jobs[2:4]:
        assert "capacitor 0.0001 pF" in job.deck and "capacitor 0.2 pF" in job.deck


@pytest.mark.parametrize("pin", [{"rise": 0.0031, "fall": 0.3}, {"rise": 5e-5, "fall": 0.0047}])
def test_bracket_that_does_not_hold_fails(pin):
    runner = Scripted(pin)
    with pytest.raises(equivalent.BracketError, match="lies outside the delays"):
        capacitance(runner)
    assert not any("step" in job.name for job in runner.jobs)


def drop(name, change):
    return lambda job, lines: change(lines) if job.name.endswith(name) else lines


@pytest.mark.parametrize("rewrite, problem", [
    (drop("bracket", lambda lines: lines[:1]), "bracket: no line printed for rows [1]"),
    (drop("step 5", lambda lines: []), "step 5: no line printed for rows [0]"),
    (drop("real pin", lambda lines: ["row 0 "]), "real pin: a measure failed"),
    (drop("step 3", lambda lines: [lines[0] + "x"]), "step 3: unparsed line"),
    (drop("bracket", lambda lines: [lines[0] + " 1e-11", lines[1]]), "bracket: 2 values where 1 belong"),
])
def test_missing_or_garbled_delay_fails(rewrite, problem):
    with pytest.raises(decks.DeckError, match=re.escape(problem)):
        capacitance(Scripted(rewrite=rewrite))
