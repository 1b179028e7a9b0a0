import re

import pytest

from nudge.edge import LINEAR
from nudge import decks, fanout
from nudge.logic import NEGATIVE, Arc, State
from nudge.measure import CellContext, Thresholds

from test_rows import conventions

INV = "sky130_fd_sc_hd__inv_1"


class Corner:
    name = "tt"
    temperature = 25.0


class Ports:
    inputs = ("A",)
    outputs = ("Y",)


class Logic:
    ports = Ports()
    arcs = [Arc(INV, "A", "Y", [State((), NEGATIVE)])]


INVERTER = CellContext(INV, Corner(), Thresholds(conventions(), 1.8, LINEAR), "inv.spice",
                       ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), "* models", Logic())
SLEWS = {"rise": 0.06, "fall": 0.09}
LOAD = 0.00968

# delays in ns by output edge and fanout, off any line and different per edge
DELAYS = {"rise": {2: 0.031, 3: 0.0385, 4: 0.0472, 5: 0.0548, 6: 0.0631},
          "fall": {2: 0.024, 3: 0.0302, 4: 0.0355, 5: 0.0421, 6: 0.047}}
OUTPUT = {"fall": "rise", "rise": "fall"}


class Scripted:
    """Answers each deck with the delays of its fanout, read from the title and row comments."""

    def __init__(self, rewrite=lambda job, lines: lines):
        self.rewrite = rewrite
        self.jobs = []

    def run(self, job):
        self.jobs.append(job)
        count = int(re.match(r"\* \S+ driving (\d+) copies", job.deck).group(1))
        lines = [f"row {index} {DELAYS[OUTPUT[edge]][count] * 1e-9!r}"
                 for index, edge in re.findall(r"^\* row (\d+): input (\w+),", job.deck, re.MULTILINE)]
        return self.rewrite(job, lines)

    def run_all(self, jobs):
        return [self.run(job) for job in jobs]


def test_line_fit_against_hand_calculation():
    # mean fanout 4 and a spread of 10, so slope = (-2 d2 - d3 + d5 + 2 d6) / 10 and
    # intercept = mean delay - 4 slope
    result = fanout.fanout_delays(Scripted(), INVERTER, SLEWS, LOAD)
    assert result["rise"]["slope"] == pytest.approx(0.00805, rel=1e-9)
    assert result["rise"]["intercept"] == pytest.approx(0.01472, rel=1e-9)
    assert result["fall"]["slope"] == pytest.approx(0.00579, rel=1e-9)
    assert result["fall"]["intercept"] == pytest.approx(0.0126, rel=1e-9)


def test_output_edges_keep_their_own_delays():
    result = fanout.fanout_delays(Scripted(), INVERTER, SLEWS, LOAD)
    for edge in ("rise", "fall"):
        assert result[edge]["delays"] == pytest.approx(DELAYS[edge], rel=1e-12)
        assert result[edge]["fo4"] == pytest.approx(DELAYS[edge][4], rel=1e-12)


def test_decks_hold_the_fanout_gates_and_ramps():
    runner = Scripted()
    fanout.fanout_delays(runner, INVERTER, SLEWS, LOAD)
    assert [job.name for job in runner.jobs] == [f"{INV}/tt fanout {n}" for n in fanout.FANOUTS]
    deck = runner.jobs[2].deck
    assert "xdut drive vgnd vnb vpb vpwr out sky130_fd_sc_hd__inv_1" in deck
    assert re.findall(r"^xgate\d+ out vgnd vnb vpb vpwr (y\d+) ", deck, re.MULTILINE) == ["y1", "y2", "y3", "y4"]
    assert re.findall(r"^cgate\d+ (y\d+) 0 0.00968p$", deck, re.MULTILINE) == ["y1", "y2", "y3", "y4"]

    # each input edge ramps at its own slew
    assert "alter @vdrive[pulse] = [ 0 1.8 0.01n 0.1n 0.1n 1 2 ]" in deck
    assert "alter @vdrive[pulse] = [ 1.8 0 0.01n 0.15n 0.15n 1 2 ]" in deck
    assert "trig v(drive) val=0.9 fall=1 targ v(out) val=0.9 rise=1" in deck
    assert len({line for job in runner.jobs for line in job.deck.splitlines() if line.startswith("tran ")}) == 1


def test_fanouts_without_four_are_refused():
    with pytest.raises(ValueError, match="hold 4"):
        fanout.fanout_delays(Scripted(), INVERTER, SLEWS, LOAD, fanouts=(2, 3, 5))


def only(name, change):
    return lambda job, lines: change(lines) if job.name.endswith(name) else lines


@pytest.mark.parametrize("rewrite, problem", [
    (only("fanout 3", lambda lines: lines[1:]), "fanout 3: no line printed for rows [0]"),
    (only("fanout 6", lambda lines: [lines[0], "row 1 "]), "fanout 6: a measure failed"),
    (only("fanout 2", lambda lines: [lines[0], lines[1] + "e"]), "fanout 2: unparsed line"),
    (only("fanout 4", lambda lines: lines + lines[:1]), "fanout 4: row 0 printed twice"),
])
def test_missing_or_garbled_delay_fails(rewrite, problem):
    with pytest.raises(decks.DeckError, match=re.escape(problem)):
        fanout.fanout_delays(Scripted(rewrite), INVERTER, SLEWS, LOAD)
