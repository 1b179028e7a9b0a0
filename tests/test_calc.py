from pathlib import Path

import numpy as np
import pytest

from nudge import calc, effort
from nudge.edge import LINEAR
from nudge.calc import CalcError, Calculator, NotTimed
from nudge.effort import ArcSurfaces, Model

BOUNDS = (0.01, 1.5, 0.0005, 0.5)
NEG, POS = "negative_unate", "positive_unate"


class Linear:
    """value (ns) = base + per_pf * load + per_ns * slew"""

    def __init__(self, base, per_pf, per_ns):
        self.base, self.per_pf, self.per_ns = base, per_pf, per_ns

    def predict(self, slew, load):
        return self.base + self.per_pf * np.asarray(load, dtype=float) + self.per_ns * np.asarray(slew, dtype=float)

    def at(self, slew, load):
        return float(self.predict(slew, load))


def state(sense, rise_delay, fall_delay, slew=Linear(0.02, 4.0, 0.1)):
    """rise_delay is the surface for a rising input."""
    return {"sense": sense, ("rise", "delay"): rise_delay, ("fall", "delay"): fall_delay,
            ("rise", "slew"): slew, ("fall", "slew"): slew}


def arc(cell, pin, states, written=True):
    surfaces: dict = {}
    for found in states.values():
        for key, surface in found.items():
            if key != "sense":
                surfaces.setdefault((found["sense"], *key), []).append(surface)
    return ArcSurfaces(cell, pin, "Y", written, BOUNDS, surfaces, states)


INV = "sky130_fd_sc_hd__inv_1"
SLOW = "slow_inv"
MUX = "mux"
NAND = "nand"
CAPS = {INV: {"A": {"rise": 0.0024, "fall": 0.0020}}, SLOW: {"A": {"rise": 0.0030, "fall": 0.0030}},
        MUX: {"A": {"rise": 0.0040, "fall": 0.0036}, "C": {"rise": 0.0050, "fall": 0.0050}},
        NAND: {"A": {"rise": 0.0040, "fall": 0.0040}, "B": {"rise": 0.0040, "fall": 0.0040}}}


def model(mux_written=True) -> Model:
    arcs = [
        arc(INV, "A", {(): state(NEG, Linear(0.006, 4.0, 0.3), Linear(0.010, 7.0, 0.2))}),
        arc(SLOW, "A", {(): state(NEG, Linear(0.030, 4.0, 0.3), Linear(0.040, 7.0, 0.2))}),
        # two states of one sense at A; C=1 is slower for a rising A, C=0 for a falling A
        arc(MUX, "A", {(("C", 0),): state(NEG, Linear(0.010, 5.0, 0.2), Linear(0.030, 6.0, 0.2)),
                       (("C", 1),): state(NEG, Linear(0.020, 5.0, 0.2), Linear(0.020, 6.0, 0.2))}, mux_written),
        arc(MUX, "C", {(("A", 0),): state(POS, Linear(0.010, 5.0, 0.2), Linear(0.010, 6.0, 0.2)),
                       (("A", 1),): state(NEG, Linear(0.012, 5.0, 0.2), Linear(0.012, 6.0, 0.2))}, mux_written),
        arc(NAND, "A", {(("B", 1),): state(NEG, Linear(0.010, 5.0, 0.2), Linear(0.012, 6.0, 0.2))}),
        arc(NAND, "B", {(("A", 1),): state(NEG, Linear(0.010, 5.0, 0.2), Linear(0.012, 6.0, 0.2))}),
    ]
    outputs = {cell: {"Y": 0.0017} for cell in CAPS}
    return Model(Path("model.json"), arcs, CAPS, outputs, LINEAR)


def write(tmp_path, text, name="design.v") -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


CHAIN = """\
// two inverters
module chain (a, y);
  input a;
  output y;
  wire n1;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y));
endmodule
"""


def calculator(tmp_path, text, caps, written=True) -> Calculator:
    found = model(written)
    _, entries = effort.derive(found)
    return Calculator(calc.read_netlist(write(tmp_path, text), found), found, caps, entries)


# netlist errors, each with its file and line

@pytest.mark.parametrize("change, problem", [
    (lambda t: t.replace("sky130_fd_sc_hd__inv_1 u2", "sky130_fd_sc_hd__inv_9 u2"),
     ":7: sky130_fd_sc_hd__inv_9 is not a characterised cell"),
    (lambda t: t.replace("u2 (.A(n1)", "u2 (.Q(n1)"), ":7: sky130_fd_sc_hd__inv_1 has no pin Q"),
    (lambda t: t.replace("u2 (.A(n1)", "u2 (.A(n9)"), ":7: net n9 at u2 A has no driver"),
    (lambda t: t.replace("u1 (.A(a)", "u1 (.A(y)"), ": combinational loop through"),
    (lambda t: t.replace("wire n1;", "wire n1"), ":6: not a structural Verilog netlist"),
    (lambda t: t.replace("u2 (.A(n1), .Y(y))", "u2 (n1, y)"), ":7: u2 connects by position"),
    (lambda t: t.replace("u2 (.A(n1), .Y(y))", "u2 (.A(n1), .Y(n1))"), ":7: net n1 has a second driver"),
    (lambda t: t.replace("u2 (.A(n1), .Y(y))", "u2 (.Y(y))"), ":7: input A of u2 is not connected"),
    (lambda t: t.replace("u1 (.A(a), .Y(n1))", "u1 (.A(a), .Y(1'b0))"), ":6: output Y of u1 is tied to a constant"),
])
def test_netlist_errors_name_the_file_and_line(tmp_path, change, problem):
    path = write(tmp_path, change(CHAIN))
    with pytest.raises(CalcError) as error:
        calc.read_netlist(path, model())
    assert str(error.value).startswith(str(path))
    assert problem in str(error.value)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CalcError, match="netlist not found"):
        calc.read_netlist(tmp_path / "absent.v", model())


@pytest.mark.parametrize("caps, problem", [
    ({"a": 0.0, "n1": 0.001}, "no capacitance for the nets y"),
    ({"a": 0.0, "n1": 0.001, "y": 0.002, "n7": 0.001}, "names nets that .* does not: n7"),
])
def test_spef_and_netlist_must_name_the_same_nets(tmp_path, caps, problem):
    with pytest.raises(CalcError, match=problem):
        calculator(tmp_path, CHAIN, caps)


# stage values against a hand calculation

def test_two_inverters_against_a_hand_calculation(tmp_path):
    timed = calculator(tmp_path, CHAIN, {"a": 0.0, "n1": 0.001, "y": 0.004})
    found = {path.input_edge: path for path in calc.paths(timed, {"rise": 0.1, "fall": 0.05})}
    rising = found["rise"]
    assert (rising.output_edge, len(rising.stages)) == ("rise", 2)
    first, second = rising.stages
    # u1: rising A, falling n1; n1 carries 1 fF of wire and u2's falling capacitance 2.0 fF
    assert first.load_ff == pytest.approx(3.0)
    assert first.surrogate_ps == pytest.approx(1e3 * (0.006 + 4.0 * 0.003 + 0.3 * 0.1))
    assert first.output_slew_ps == pytest.approx(1e3 * (0.02 + 4.0 * 0.003 + 0.1 * 0.1))
    # u2 takes u1's output slew and drives 4 fF with a rising output
    assert second.input_slew_ps == pytest.approx(first.output_slew_ps)
    assert second.load_ff == pytest.approx(4.0)
    assert second.surrogate_ps == pytest.approx(1e3 * (0.010 + 7.0 * 0.004 + 0.2 * first.output_slew_ps * 1e-3))
    assert rising.surrogate_ps == pytest.approx(first.surrogate_ps + second.surrogate_ps)
    # h over C_in of the causing edge (a rising input, 2.4 fF), and LE through the effort table
    assert first.h == pytest.approx(3.0 / 2.4)
    assert first.le_ps == pytest.approx(effort.le_delay(_row(timed, INV, "fall"), 3.0))
    assert rising.le_ps == pytest.approx(first.le_ps + second.le_ps)


def _row(timed, cell, out_edge, state_text="no side inputs"):
    return timed.effort[(cell, "A", "Y", state_text, out_edge)]


def test_slew_and_line_parts(tmp_path):
    timed = calculator(tmp_path, CHAIN, {"a": 0.0, "n1": 0.001, "y": 0.004})
    stage = calc.paths(timed, {"rise": 0.1, "fall": 0.05})[0].stages[1]
    # the surface is linear in slew, so the slew part is 0.2 times the slew difference
    reference = timed.reference[stage.input_edge]
    assert stage.slew_part_ps == pytest.approx(0.2 * (stage.input_slew_ps - reference * 1e3))
    assert stage.line_part_ps == pytest.approx(stage.le_ps - stage.reference_ps)


# the latest path and the slowest state, in both orders

RECONVERGENT = """\
module fork (a, y);
  input a;
  output y;
  wire n1, n2;
  {first} u1 (.A(a), .Y(n1));
  {second} u2 (.A(a), .Y(n2));
  nand u3 (.A(n1), .B(n2), .Y(y));
endmodule
"""


@pytest.mark.parametrize("first, second, slow", [(INV, SLOW, "u2"), (SLOW, INV, "u1")])
def test_latest_path_follows_the_slow_branch_in_either_order(tmp_path, first, second, slow):
    text = RECONVERGENT.format(first=first, second=second)
    timed = calculator(tmp_path, text, {"a": 0.0, "n1": 0.001, "n2": 0.001, "y": 0.003})
    for path in calc.paths(timed, {"rise": 0.1, "fall": 0.05}):
        assert path.stages[0].instance == slow


MUXED = """\
module muxed (a, c, y);
  input a, c;
  output y;
  mux u1 (.A(a), .C({tie}), .Y(y));
endmodule
"""


@pytest.mark.parametrize("edge, slowest", [("rise", "C=1"), ("fall", "C=0")])
def test_logic_driven_side_input_takes_the_slowest_state(tmp_path, edge, slowest):
    timed = calculator(tmp_path, MUXED.format(tie="c"), {"a": 0.0, "c": 0.0, "y": 0.003})
    path = next(p for p in calc.paths(timed, {"rise": 0.1, "fall": 0.05}) if p.input == "a" and p.input_edge == edge)
    assert path.stages[0].state == slowest
    # and LE takes the larger of the two states' LE delays
    load = path.stages[0].load_ff
    rows = [timed.effort[(MUX, "A", "Y", f"C={level}", path.output_edge)] for level in (0, 1)]
    assert path.stages[0].le_ps == pytest.approx(max(effort.le_delay(row, load) for row in rows))


@pytest.mark.parametrize("tie", [0, 1])
def test_tied_side_input_selects_its_state(tmp_path, tie):
    timed = calculator(tmp_path, MUXED.format(tie=f"1'b{tie}").replace("input a, c;", "input a, c;"),
                       {"a": 0.0, "c": 0.0, "y": 0.003})
    for path in calc.paths(timed, {"rise": 0.1, "fall": 0.05}):
        if path.input == "a":
            assert path.stages[0].state == f"C={tie}"
            row = timed.effort[(MUX, "A", "Y", f"C={tie}", path.output_edge)]
            assert path.stages[0].le_ps == pytest.approx(effort.le_delay(row, path.stages[0].load_ff))


def test_non_unate_arc_under_logic_gives_both_output_edges(tmp_path):
    text = MUXED.replace(".A(a), .C({tie})", ".A(c), .C(a)").format()
    timed = calculator(tmp_path, text, {"a": 0.0, "c": 0.0, "y": 0.003})
    found = calc.paths(timed, {"rise": 0.1, "fall": 0.05}, start="a")
    assert sorted(p.output_edge for p in found) == ["fall", "rise"]
    # each output edge keeps the later of the arrivals from the two input edges
    arrival = timed.propagate(["a"], {"rise": 0.1, "fall": 0.05})
    for path in found:
        assert arrival[("y", path.output_edge)][0] * 1e3 == pytest.approx(path.surrogate_ps)


def test_ties_that_block_every_path_fail(tmp_path):
    text = MUXED.replace(".A(a), .C({tie})", ".A(1'b1), .C(1'b0)").replace("input a, c;", "input a, c;")
    with pytest.raises(CalcError, match="no path from an input to an output"):
        calc.paths(calculator(tmp_path, text.format(), {"a": 0.0, "c": 0.0, "y": 0.003}))


def test_arc_left_out_of_the_library_is_not_timed(tmp_path):
    timed = calculator(tmp_path, MUXED.format(tie="1'b0"), {"a": 0.0, "c": 0.0, "y": 0.003}, written=False)
    with pytest.raises(NotTimed, match="not in the library"):
        calc.paths(timed)


def test_load_past_the_characterised_range_fails(tmp_path):
    with pytest.raises(CalcError, match="leave the characterised range"):
        calc.paths(calculator(tmp_path, CHAIN, {"a": 0.0, "n1": 0.001, "y": 0.9}))


# SPEF loads against the netlist

def _spef(tmp_path):
    from nudge.spef import write_spef
    pins = {"a": [("", "a", "I"), ("u1", "A", "I")], "n1": [("u1", "Y", "O"), ("u2", "A", "I")],
            "y": [("u2", "Y", "O"), ("", "y", "O")]}
    path = tmp_path / "chain.spef"
    write_spef(path, "chain", {"a": 0.0, "n1": 0.001, "y": 0.004}, pins)
    return path


def test_spef_of_the_netlist_gives_its_loads(tmp_path):
    design = calc.read_netlist(write(tmp_path, CHAIN), model())
    assert calc.spef_loads(design, _spef(tmp_path)) == {"a": 0.0, "n1": pytest.approx(0.001), "y": pytest.approx(0.004)}


@pytest.mark.parametrize("change, problem", [
    (lambda t: t.replace("1 u1:Y u2:A 0", "1 u1:Y u2:A 5000"), "5000 ohm between u1:Y and u2:A"),
    (lambda t: t.replace("1 u1:Y 0.001000", "1 u9:Q 0.001000"), "puts capacitance on u9:Q"),
    (lambda t: t.replace("*RES\n1 u1:Y u2:A 0\n", ""), "u2:A is not joined to the driver u1:Y"),
    (lambda t: t.replace("*I u2:A I\n", "*I u3:A I\n"), "connects u1:Y, u3:A, where"),
])
def test_spef_that_disagrees_with_the_netlist_fails(tmp_path, change, problem):
    design = calc.read_netlist(write(tmp_path, CHAIN), model())
    path = _spef(tmp_path)
    path.write_text(change(path.read_text()))
    with pytest.raises(CalcError, match=problem):
        calc.spef_loads(design, path)


def test_unconnected_output_written_empty_is_left_open(tmp_path):
    text = CHAIN.replace("u1 (.A(a), .Y(n1));", "u1 (.A(a), .Y(n1));\n  sky130_fd_sc_hd__inv_1 u3 (.A(n1),\n    .Y());")
    design = calc.read_netlist(write(tmp_path, text), model())
    assert [i.name for i in design.instances if "Y" not in i.pins] == ["u3"]
    # the blanked connection keeps the lines where they were
    with pytest.raises(CalcError, match=r"design.v:10: not a structural Verilog netlist"):
        calc.read_netlist(write(tmp_path, text.replace("endmodule", "  wrong;\nendmodule")), model())


def test_pin_connected_twice_fails(tmp_path):
    path = write(tmp_path, CHAIN.replace("u2 (.A(n1), .Y(y))", "u2 (.A(n1), .A(a), .Y(y))"))
    with pytest.raises(CalcError, match=":7: u2 connects pin A twice"):
        calc.read_netlist(path, model())
