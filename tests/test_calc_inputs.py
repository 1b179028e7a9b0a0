import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from nudge import calc, cli, effort
from nudge.calc import CalcError, Calculator
from nudge.spef import SpefError, read_nets, write_spef

from test_calc import CHAIN, INV, _spef, calculator, model, write
from test_effort_cli import model_data, write_model
from test_modelfile import inputs  # noqa: F401 (a fixture)


# the effort table tied to its model file

@pytest.fixture
def files(inputs):
    """A model file, the effort table nudge effort derives from it, and the chain with its SPEF."""
    return {key: Path(value) for key, value in inputs.items()}


def run_calc(files, model_path=None, table=None, corner="tt"):
    return cli.main(["--build", str(files["build"]), "calc", str(files["netlist"]), "--spef", str(files["spef"]),
                     "--model", str(model_path or files["model"]), "--effort", str(table or files["table"]),
                     "--corner", corner])


def one_line(capsys) -> str:
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("nudge: "), lines
    return lines[0]


def test_table_of_its_own_model_passes(files, capsys):
    assert run_calc(files) == 0
    assert capsys.readouterr().err == ""


def test_table_from_another_model_is_refused_naming_both_files(files, tmp_path, capsys):
    data = model_data()
    data["cells"][0]["capacitance"]["A"]["rise"] *= 1.2
    other = write_model(tmp_path, data, "other.json")
    capsys.readouterr()
    assert run_calc(files, model_path=other) == 1
    line = one_line(capsys)
    assert str(files["table"]) in line and str(other) in line and "another model file" in line


def test_table_of_one_corner_with_a_model_of_another_is_refused(files, tmp_path, capsys):
    data = model_data()
    data["corner"] = "ss"
    ss_model = write_model(tmp_path, data, "ss.json")
    capsys.readouterr()
    assert run_calc(files, model_path=ss_model, corner="ss") == 1
    assert "derived at corner tt" in one_line(capsys)


def test_table_without_a_stamp_is_refused(files, capsys):
    text = files["table"].read_text()
    files["table"].write_text(text.partition("\n")[2])
    capsys.readouterr()
    assert run_calc(files) == 1
    assert "has no stamp line" in one_line(capsys)


def test_garbled_stamp_is_refused(files, capsys):
    files["table"].write_text("# effort table of corner tt from somewhere\n" + files["table"].read_text().partition("\n")[2])
    capsys.readouterr()
    assert run_calc(files) == 1
    assert ":1: " in one_line(capsys)


def test_digest_ignores_held_out_records_and_follows_what_effort_reads():
    base = effort.model_digest(model_data())
    for change in (lambda d: d["cells"][0]["arcs"][0]["nodes"].clear(),
                   lambda d: d["cells"][0]["arcs"][0].update(misses={"negative_unate": "1 ps"}),
                   lambda d: d["cells"][0]["provenance"].update(held_out=16)):
        data = model_data()
        change(data)
        assert effort.model_digest(data) == base
    for change in (lambda d: d["cells"][0]["arcs"][0].update(written=False),
                   lambda d: d["cells"][0]["arcs"][0]["surfaces"][0]["coefficients"].__setitem__(0, 1.0),
                   lambda d: d["cells"][1]["capacitance"]["A"].update(fall=0.003),
                   lambda d: d.update(corner="ss")):
        data = model_data()
        change(data)
        assert effort.model_digest(data) != base


def test_byte_order_mark_before_the_table_is_read_past(files):
    files["table"].write_text("\ufeff" + files["table"].read_text(), encoding="utf-8")
    assert effort.read_stamp(files["table"]) is not None
    assert len(effort.read_table(files["table"])) == 4


# rows the playback may judge but no stage may use

def _entries():
    _, entries = effort.derive(model())
    return entries


@pytest.mark.parametrize("name, value", [("p", -50.0), ("p", 0.0), ("g", -0.5), ("g", 0.0)])
def test_calculator_refuses_an_effort_or_parasitic_at_or_below_zero(tmp_path, name, value):
    import dataclasses
    entries = [dataclasses.replace(e, **{name: value}) if e.cell == INV else e for e in _entries()]
    found = model()
    design = calc.read_netlist(write(tmp_path, CHAIN), found)
    with pytest.raises(CalcError, match=f"has {name} = {value:g}"):
        Calculator(design, found, {"a": 0.0, "n1": 0.001, "y": 0.004}, entries)


def test_shared_reader_keeps_a_row_with_p_zero_for_the_playback():
    entries = _entries()
    text = effort.table_text([entries[0].__class__(**{**entries[0].__dict__, "p": 0.0})])
    assert effort.parse_table(text, "table")[0].p == 0.0


@pytest.mark.parametrize("s_ref_ps", [9.0, 1501.0])
def test_reference_slew_off_the_arcs_axis_is_refused(tmp_path, s_ref_ps):
    import dataclasses
    entries = [dataclasses.replace(e, s_ref_ps=s_ref_ps) if e.cell == INV else e for e in _entries()]
    found = model()
    design = calc.read_netlist(write(tmp_path, CHAIN), found)
    with pytest.raises(CalcError, match="outside the arc's slew axis"):
        Calculator(design, found, {"a": 0.0, "n1": 0.001, "y": 0.004}, entries)


# SPEF

def _edited(tmp_path, old, new):
    path = _spef(tmp_path)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_negative_total_is_refused(tmp_path):
    path = _edited(tmp_path, "*D_NET n1 0.001000\n", "*D_NET n1 -0.003\n").read_text()
    (tmp_path / "neg.spef").write_text(path.replace("1 u1:Y 0.001000", "1 u1:Y 0"))
    with pytest.raises(SpefError, match="total capacitance -0.003 of net n1 is negative"):
        read_nets(tmp_path / "neg.spef")


def test_entry_written_as_a_whole_zero_is_no_rounding_of_the_total(tmp_path):
    text = _edited(tmp_path, "*D_NET n1 0.001000\n", "*D_NET n1 0.1\n").read_text()
    (tmp_path / "zero.spef").write_text(text.replace("1 u1:Y 0.001000", "1 u1:Y 0"))
    with pytest.raises(SpefError, match="net n1 totals 0.1 but its \\*CAP entries sum to 0"):
        read_nets(tmp_path / "zero.spef")


@pytest.mark.parametrize("entry, passes", [("0.0010004", True), ("0.0010006", False)])
def test_sum_check_allows_the_rounding_of_the_printed_digits(tmp_path, entry, passes):
    # the total 0.001000 stands for 0.0009995 to 0.0010005, the entry for itself within 5e-8
    path = _edited(tmp_path, "1 u1:Y 0.001000", f"1 u1:Y {entry}")
    if passes:
        assert read_nets(path)["n1"].total == pytest.approx(float(entry))
    else:
        with pytest.raises(SpefError, match="totals 0.001000"):
            read_nets(path)


def test_byte_order_mark_before_the_spef_is_read_past(tmp_path):
    path = _spef(tmp_path)
    path.write_text("\ufeff" + path.read_text(), encoding="utf-8")
    assert read_nets(path)["n1"].total == pytest.approx(0.001)


def test_direction_that_differs_is_shown(tmp_path):
    design = calc.read_netlist(write(tmp_path, CHAIN), model())
    path = _edited(tmp_path, "*I u2:A I\n", "*I u2:A B\n")
    with pytest.raises(CalcError) as error:
        calc.spef_loads(design, path)
    assert "connects u1:Y O, u2:A B, where" in str(error.value) and "connects u1:Y O, u2:A I" in str(error.value)


# netlists

def test_byte_order_mark_before_the_netlist_is_read_past(tmp_path):
    path = tmp_path / "bom.v"
    path.write_text("\ufeff" + CHAIN, encoding="utf-8")
    assert [i.name for i in calc.read_netlist(path, model()).instances] == ["u1", "u2"]


@pytest.mark.parametrize("tie", ["1'bx", "1'bz", "1'bX"])
def test_tie_that_is_no_logic_level_is_named(tmp_path, tie):
    text = CHAIN.replace("u2 (.A(n1), .Y(y))", "u2 (.A(n1), .Y(y))").replace(
        "sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));", f"sky130_fd_sc_hd__inv_1 u1 (.A({tie}), .Y(n1));")
    with pytest.raises(CalcError, match=f":6: the tie {tie} is not a logic level"):
        calc.read_netlist(write(tmp_path, text), model())


def test_tie_in_a_comment_is_no_tie(tmp_path):
    text = CHAIN.replace("// two inverters", "// side inputs are never 1'bx here")
    assert [i.name for i in calc.read_netlist(write(tmp_path, text), model()).instances] == ["u1", "u2"]


def test_folders_given_as_files_are_named_as_folders(files, tmp_path, capsys):
    folder = tmp_path / "folder"
    folder.mkdir()
    for key in ("netlist", "spef", "model", "table"):
        changed = {**files, key: folder}
        capsys.readouterr()
        assert run_calc(changed) == 1
        assert f"{folder} is a folder" in one_line(capsys), key


# cost

def test_reversed_long_chain_is_ordered_without_recursion(tmp_path):
    count = 1100
    lines = ["module long (a, y);", "  input a;", "  output y;"]
    lines += [f"  wire n{i};" for i in range(1, count)]
    for i in reversed(range(1, count + 1)):
        source = "a" if i == 1 else f"n{i - 1}"
        sink = "y" if i == count else f"n{i}"
        lines.append(f"  sky130_fd_sc_hd__inv_1 u{i} (.A({source}), .Y({sink}));")
    lines.append("endmodule")
    design = calc.read_netlist(write(tmp_path, "\n".join(lines) + "\n"), model())
    assert [i.name for i in design.instances][:3] == ["u1", "u2", "u3"]
    assert design.instances[-1].name == f"u{count}"


def _fanout(tmp_path, sinks: int):
    lines = ["module fan (a, y);", "  input a;", "  output y;", "  wire n;",
             "  sky130_fd_sc_hd__inv_1 d (.A(a), .Y(n));"]
    lines += [f"  sky130_fd_sc_hd__inv_1 s{i} (.A(n), .Y());" for i in range(sinks - 1)]
    lines += ["  sky130_fd_sc_hd__inv_1 last (.A(n), .Y(y));", "endmodule"]
    design = calc.read_netlist(write(tmp_path, "\n".join(lines) + "\n", f"fan{sinks}.v"), model())
    pins = {"a": [("", "a", "I"), ("d", "A", "I")],
            "n": [("d", "Y", "O")] + [(f"s{i}", "A", "I") for i in range(sinks - 1)] + [("last", "A", "I")],
            "y": [("last", "Y", "O"), ("", "y", "O")]}
    spef = tmp_path / f"fan{sinks}.spef"
    write_spef(spef, "fan", {"a": 0.0, "n": 0.001, "y": 0.001}, pins)
    return design, spef


def _steps(function, *args) -> int:
    """Python lines run by the call, a count that does not depend on the machine's speed."""
    count = 0

    def trace(frame, event, arg):
        nonlocal count
        if event == "line":
            count += 1
        return trace

    sys.settrace(trace)
    try:
        function(*args)
    finally:
        sys.settrace(None)
    return count


def test_a_net_with_4000_sinks_is_checked_in_linear_steps(tmp_path):
    small = _steps(calc.spef_loads, *_fanout(tmp_path, 1000))
    large = _steps(calc.spef_loads, *_fanout(tmp_path, 4000))
    # four times the sinks; a scan per node would take sixteen times the steps
    assert large < 5 * small


# the surrogate without scikit-learn

SURFACES = json.loads((Path(__file__).parent / "cases" / "surfaces" / "tt.json").read_text())


def test_scipy_rows_are_the_fits_rows_at_every_sampled_node():
    from nudge import surrogate
    for arc in SURFACES["arcs"]:
        slews, loads = np.array(arc["nodes"]).T
        for data in arc["surfaces"]:
            surface = surrogate.Surface.from_json(data)
            fitted = surrogate.design(np.log(slews), np.log(loads), surface.knots_x, surface.knots_y)
            stored = surrogate.evaluation_rows(np.log(slews), np.log(loads), surface.knots_x, surface.knots_y)
            assert np.array_equal(fitted, stored), arc["cell"]


def test_one_point_evaluation_agrees_with_predict_at_every_sampled_node():
    from nudge import surrogate
    worst = 0.0
    for arc in SURFACES["arcs"]:
        for data in arc["surfaces"]:
            surface = surrogate.Surface.from_json(data)
            for slew, load in arc["nodes"]:
                expected = float(surface.predict(slew, load))
                worst = max(worst, abs(surface.at(slew, load) - expected) / max(abs(expected), 1e-3))
    assert len(SURFACES["arcs"]) == 6 and worst < 1e-12


def test_one_point_evaluation_off_the_knots_and_past_the_range():
    from nudge import surrogate
    data = SURFACES["arcs"][0]["surfaces"][0]
    surface = surrogate.Surface.from_json(data)
    low_x, high_x = math.exp(surface.knots_x[0]), math.exp(surface.knots_x[-1])
    low_y, high_y = math.exp(surface.knots_y[0]), math.exp(surface.knots_y[-1])
    middle_x = math.exp((surface.knots_x[-2] + surface.knots_x[-1]) / 2)
    middle_y = math.exp((surface.knots_y[0] + surface.knots_y[1]) / 2)
    # between knots on both axes, in the last interval of one, and clipped beyond both ends
    for slew, load in ((middle_x, middle_y), (high_x * 0.99, middle_y), (low_x / 2, high_y * 2), (high_x * 3, low_y / 3)):
        assert surface.at(slew, load) == pytest.approx(float(surface.predict(slew, load)), rel=1e-12)


def test_calculator_imports_no_scikit_learn():
    import subprocess
    code = "import sys, nudge.calc, nudge.effort; print('sklearn' in sys.modules)"
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                          cwd=Path(__file__).resolve().parents[1])
    assert done.stdout.strip() == "False", done.stderr


RECONVERGENT = """\
module rejoin (a, b, y);
  input a, b;
  output y;
  wire n1, n2, n3, n4, n5, n6, n7, n8;
  slow_inv u1 (.A(a), .Y(n1));
  slow_inv u2 (.A(n1), .Y(n2));
  slow_inv u3 (.A(n2), .Y(n3));
  slow_inv u4 (.A(n3), .Y(n4));
  slow_inv u5 (.A(n4), .Y(n5));
  slow_inv u6 (.A(n5), .Y(n6));
  sky130_fd_sc_hd__inv_1 u7 (.A(b), .Y(n7));
  nand u8 (.A(n6), .B(n7), .Y(n8));
  sky130_fd_sc_hd__inv_1 u9 (.A(n8), .Y(y));
endmodule
"""


def test_worst_path_carries_the_largest_slew_as_sta_does(tmp_path):
    # a's six slow stages arrive later with a sharp edge, b's heavy net brings a slow one
    caps = {"a": 0.0, "b": 0.0, "n1": 0.001, "n2": 0.001, "n3": 0.001, "n4": 0.001, "n5": 0.001, "n6": 0.001,
            "n7": 0.040, "n8": 0.002, "y": 0.003}
    timed = calculator(tmp_path, RECONVERGENT, caps)
    slews = {"rise": 0.1, "fall": 0.05}
    every = {p.output_edge: p.surrogate_ps for p in calc.paths(timed, slews)}
    for start in ("a", "b"):
        for path in calc.paths(timed, slews, start=start):
            assert every[path.output_edge] >= path.surrogate_ps - 1e-9, (start, path.output_edge)
    arrival = timed.propagate(["a", "b"], slews)
    only_a = timed.propagate(["a"], slews)
    only_b = timed.propagate(["b"], slews)
    for edge in ("rise", "fall"):
        latest, slowest = only_a[("n8", edge)], only_b[("n8", edge)]
        assert latest[0] > slowest[0] and latest[1] < slowest[1], edge
        assert arrival[("n8", edge)][0] == latest[0] and arrival[("n8", edge)][1] == slowest[1]


def test_load_is_the_sum_of_the_cap_entries_as_opensta_reads_it(tmp_path):
    text = _edited(tmp_path, "*D_NET n1 0.001000\n", "*D_NET n1 0.002\n").read_text()
    text = text.replace("1 u1:Y 0.001000", "1 u1:Y 0.0014\n2 u2:A 0.0010")
    (tmp_path / "coarse.spef").write_text(text)
    assert read_nets(tmp_path / "coarse.spef")["n1"].total == pytest.approx(0.0024)


def test_whole_number_total_of_a_six_digit_writer_passes(tmp_path):
    # printf's %g writes a total of 2.0000042 as 2, beside entries written to six digits
    text = _spef(tmp_path).read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    text = text.replace("*D_NET n1 0.001000\n", "*D_NET n1 2\n").replace("1 u1:Y 0.001000", "1 u1:Y 1.23457\n2 u2:A 0.765437")
    (tmp_path / "g.spef").write_text(text)
    assert read_nets(tmp_path / "g.spef")["n1"].total == pytest.approx(0.0020000, rel=1e-5)
    (tmp_path / "g_off.spef").write_text(text.replace("*D_NET n1 2\n", "*D_NET n1 3\n"))
    with pytest.raises(SpefError, match="totals 3 but"):
        read_nets(tmp_path / "g_off.spef")


# forms that verilog-parser reads and the plain reader must leave to it

def test_escaped_instance_name_keeps_its_line_and_its_pin_check(tmp_path):
    text = CHAIN.replace("sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y));",
                         "sky130_fd_sc_hd__inv_1 \\u2[0]  (.A(n1), .A(a), .Y(y));")
    with pytest.raises(CalcError, match=r":7: u2\[0\] connects pin A twice"):
        calc.read_netlist(write(tmp_path, text), model())
    bad_pin = text.replace(".A(n1), .A(a), .Y(y)", ".Q(n1), .Y(y)")
    with pytest.raises(CalcError, match=r":7: sky130_fd_sc_hd__inv_1 has no pin Q"):
        calc.read_netlist(write(tmp_path, bad_pin), model())


def test_two_instances_in_one_statement_are_named(tmp_path):
    text = CHAIN.replace("sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y));",
                         "sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y)), u3 (.A(n1), .Y());")
    with pytest.raises(CalcError, match="instance u3 of sky130_fd_sc_hd__inv_1 is not written as a statement"):
        calc.read_netlist(write(tmp_path, text), model())


@pytest.mark.parametrize("attribute", ['(* src = "rtl//chain.v:3" *)', '(* src = "rtl/*.v" *)'])
def test_comment_marks_inside_a_string_are_no_comment(tmp_path, attribute):
    text = CHAIN.replace("  sky130_fd_sc_hd__inv_1 u2", f"  {attribute}\n  sky130_fd_sc_hd__inv_1 u2")
    assert [i.name for i in calc.read_netlist(write(tmp_path, text), model()).instances] == ["u1", "u2"]


def test_instance_before_the_module_is_refused(tmp_path):
    text = "sky130_fd_sc_hd__inv_1 u0 (.A(a), .Y(n1));\n" + CHAIN
    with pytest.raises(CalcError, match="not a structural Verilog netlist"):
        calc.read_netlist(write(tmp_path, text), model())


def test_name_outside_ascii_is_refused_in_the_plain_form_too(tmp_path):
    text = CHAIN.replace("u2 (.A(n1)", "u\u00fc2 (.A(n1)")
    with pytest.raises(CalcError):
        calc.read_netlist(write(tmp_path, text), model())


def test_digest_follows_the_output_capacitance():
    data = model_data()
    data["cells"][0]["output_capacitance"]["Y"]["capacitance"] *= 2
    assert effort.model_digest(data) != effort.model_digest(model_data())
