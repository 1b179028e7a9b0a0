import copy
import json
from functools import cache

import numpy as np
import pytest

from nudge import cli, surrogate
from nudge.modelfile import ModelFileError, basis_size, check, load

from test_calc import CHAIN, _spef, write
from test_effort_cli import model_data, write_model

WHERE = "model.json"
INV_AT = "cells[0] (sky130_fd_sc_hd__inv_1)"
ARC = f"{INV_AT} arcs[0] (A-Y)"
SURFACE = f"{ARC} surfaces[2]"
NODE = f"{ARC} nodes[0]"
VALUE = f"{NODE} values[0]"
TABLE = f"{ARC} table"
MISSING = object()


@cache
def _valid() -> str:
    return json.dumps(model_data())


def valid() -> dict:
    return json.loads(_valid())


def changed(keys, value=MISSING) -> dict:
    data = valid()
    owner = data
    for key in keys[:-1]:
        owner = owner[key]
    if value is MISSING:
        del owner[keys[-1]]
    else:
        owner[keys[-1]] = value
    return data


def fault(data) -> str:
    with pytest.raises(ModelFileError) as error:
        check(data, WHERE)
    message = str(error.value)
    assert "\n" not in message
    return message


def test_valid_file_passes(tmp_path):
    data = valid()
    check(data, WHERE)
    assert load(write_model(tmp_path, data), "tt") == data


# every kind of field: missing, wrongly typed and garbled

CELL = ("cells", 0)
ARC_KEYS = CELL + ("arcs", 0)
SURFACE_KEYS = ARC_KEYS + ("surfaces", 2)
NODE_KEYS = ARC_KEYS + ("nodes", 0)
VALUE_KEYS = NODE_KEYS + ("values", 0)
TABLE_KEYS = ARC_KEYS + ("table",)
NEG = "negative_unate"

# keys to the field, its path in the message, a wrongly typed value and a garbled one
FIELDS = [
    (("corner",), "corner", 5, "ff"),
    (("units",), "units", "ns", {"time": "ps", "capacitance": "pF"}),
    (("edge",), "edge", "shaped", {"shape": "shaped", "points": [[0, 0], [1, 0.5]]}),
    (("cells",), "cells", {}, []),
    (CELL + ("cell",), "cells[0] cell", 7, " "),
    (CELL + ("inputs",), f"{INV_AT} inputs", "A", []),
    (CELL + ("outputs",), f"{INV_AT} outputs", {"pin": "Y"}, []),
    (CELL + ("provenance", "edge"), f"{INV_AT} provenance edge", 5, "linear"),
    (CELL + ("outputs", 0, "pin"), f"{INV_AT} outputs[0] pin", 3, "A"),
    (CELL + ("outputs", 0, "function"), f"{INV_AT} outputs[0] (Y) function", None, ""),
    (CELL + ("outputs", 0, "max_capacitance"), f"{INV_AT} outputs[0] (Y) max_capacitance", "0.18", -0.18),
    (CELL + ("capacitance",), f"{INV_AT} capacitance", [], {}),
    (CELL + ("capacitance", "A"), f"{INV_AT} capacitance A", 0.002, {"rise": 0.002}),
    (CELL + ("capacitance", "A", "rise"), f"{INV_AT} capacitance A rise", "0.002", 0),
    (CELL + ("output_capacitance",), f"{INV_AT} output_capacitance", [], {"Q": {"capacitance": 0.0017}}),
    (CELL + ("output_capacitance", "Y", "capacitance"), f"{INV_AT} output_capacitance Y capacitance", True, -1e-3),
    (CELL + ("arcs",), f"{INV_AT} arcs", {}, []),
    (ARC_KEYS + ("pin",), f"{INV_AT} arcs[0] pin", 1, "B"),
    (ARC_KEYS + ("output",), f"{INV_AT} arcs[0] output", None, "Q"),
    (ARC_KEYS + ("written",), f"{ARC} written", "yes", 1),
    (ARC_KEYS + ("senses",), f"{ARC} senses", NEG, ["non_unate"]),
    (ARC_KEYS + ("knots",), f"{ARC} knots", 2.5, -1),
    (ARC_KEYS + ("points",), f"{ARC} points", "49", -3),
    (ARC_KEYS + ("negative_delays_kept",), f"{ARC} negative_delays_kept", True, -1),
    (ARC_KEYS + ("bounds",), f"{ARC} bounds", "0.01 1.5", [0.01, 1.5, 0.0005]),
    (ARC_KEYS + ("decisions",), f"{ARC} decisions", [], {"knots": 2}),
    (ARC_KEYS + ("decisions", "rounds"), f"{ARC} decisions rounds", {}, []),
    (ARC_KEYS + ("decisions", "rounds", 0, "picks"), f"{ARC} decisions rounds[0] picks", 4, [[4]]),
    (ARC_KEYS + ("surfaces",), f"{ARC} surfaces", {}, []),
    (SURFACE_KEYS + ("state",), f"{SURFACE} state", [], {"B": 1}),
    (SURFACE_KEYS + ("sense",), f"{SURFACE} sense", 0, "positive_unate"),
    (SURFACE_KEYS + ("input_edge",), f"{SURFACE} input_edge", None, "up"),
    (SURFACE_KEYS + ("output_edge",), f"{SURFACE} output_edge", 1, "fall"),
    (SURFACE_KEYS + ("quantity",), f"{SURFACE} quantity", 2, "power"),
    (SURFACE_KEYS + ("breakpoints_x",), f"{SURFACE} breakpoints_x", "0 1", [0.0]),
    (SURFACE_KEYS + ("breakpoints_y",), f"{SURFACE} breakpoints_y", {}, [-7.6, -7.6, -6.1, -1.7]),
    (SURFACE_KEYS + ("coefficients",), f"{SURFACE} coefficients", "x", []),
    (SURFACE_KEYS + ("offset",), f"{SURFACE} offset", "0.8", float("nan")),
    (ARC_KEYS + ("nodes",), f"{ARC} nodes", {}, []),
    (NODE_KEYS + ("point",), f"{NODE} point", 0, [0, -1]),
    (NODE_KEYS + ("slew",), f"{NODE} slew", "fast", 0),
    (NODE_KEYS + ("load",), f"{NODE} load", None, -0.001),
    (NODE_KEYS + ("values",), f"{NODE} values", {}, []),
    (VALUE_KEYS + ("state",), f"{VALUE} state", "0", 1),
    (VALUE_KEYS + ("input_edge",), f"{VALUE} input_edge", 0, "high"),
    (VALUE_KEYS + ("quantity",), f"{VALUE} quantity", 0, "power"),
    (VALUE_KEYS + ("value",), f"{VALUE} value", "0.02", float("inf")),
    (ARC_KEYS + ("table",), f"{ARC} table", [], {}),
    (TABLE_KEYS + ("size",), f"{TABLE} size", "2x2", [1, 2]),
    (TABLE_KEYS + ("index_1",), f"{TABLE} index_1", 0.01, [1.5, 0.01]),
    (TABLE_KEYS + ("index_2",), f"{TABLE} index_2", "x", [0.0005, 0.0005]),
    (TABLE_KEYS + ("grid_ratio",), f"{TABLE} grid_ratio", [], {}),
    (TABLE_KEYS + ("grid_ratio", NEG), f"{TABLE} grid_ratio {NEG}", "0.5", -0.5),
    (TABLE_KEYS + ("values",), f"{TABLE} values", "[[0.1]]", {}),
    (TABLE_KEYS + ("values", NEG, "cell_rise"), f"{TABLE} values {NEG} cell_rise", "[[0.1]]", [[0.01, 0.05]]),
]


@pytest.mark.parametrize("keys, path, wrong, garbled", FIELDS, ids=[path for _, path, _, _ in FIELDS])
@pytest.mark.parametrize("kind", ["missing", "wrong", "garbled"])
def test_faulty_field_is_named_by_its_path(keys, path, wrong, garbled, kind):
    value = {"missing": MISSING, "wrong": wrong, "garbled": garbled}[kind]
    message = fault(changed(keys, value))
    assert message.startswith(f"{WHERE}: {path}")
    if kind == "missing":
        assert message == f"{WHERE}: {path} is missing"


def test_message_names_file_cell_arc_and_field():
    data = valid()
    data["cells"][0]["arcs"][0]["surfaces"][2]["coefficients"][4] = "x"
    with pytest.raises(ModelFileError) as error:
        check(data, "build/lib/tt/effort_tt.surrogate.json")
    assert str(error.value) == ("build/lib/tt/effort_tt.surrogate.json: cells[0] (sky130_fd_sc_hd__inv_1) arcs[0] "
                                "(A-Y) surfaces[2] coefficients[4] is \"x\", not a number")


@pytest.mark.parametrize("keys", [SURFACE_KEYS + ("coefficients", 0), CELL + ("capacitance", "A", "fall"),
                                  ARC_KEYS + ("bounds", 1), TABLE_KEYS + ("values", NEG, "cell_fall", 0, 1)])
def test_boolean_is_not_a_number(keys):
    assert fault(changed(keys, True)).endswith("is true, not a number")


def test_side_state_level_is_zero_or_one():
    path = ("cells", 1, "arcs", 0, "surfaces", 0, "state", "B")
    prefix = f"{WHERE}: cells[1] (sky130_fd_sc_hd__nand2_4) arcs[0] (A-Y) surfaces[0] state B is"
    for level in (True, 2, 1.0, "1"):
        assert fault(changed(path, level)).startswith(prefix)
    assert fault(changed(path, MISSING)) == f"{prefix} missing"


# the basis size

def test_basis_size_is_the_width_of_the_design():
    for count_x, count_y in ((2, 2), (4, 4), (3, 6), (7, 2)):
        knots_x, knots_y = np.linspace(-4, 0, count_x), np.linspace(-7, -2, count_y)
        width = surrogate.design(np.array([-2.0]), np.array([-5.0]), knots_x, knots_y).shape[1]
        assert basis_size(knots_x, knots_y) == width
        assert (len(surrogate.full_knots(knots_x)) - surrogate.DEGREE - 1) * \
            (len(surrogate.full_knots(knots_y)) - surrogate.DEGREE - 1) == width
    assert basis_size(range(5), range(5)) == surrogate.coefficient_count(3)


@pytest.mark.parametrize("change, count", [(1, 26), (-1, 24)])
def test_one_coefficient_too_many_or_too_few_fails(change, count):
    data = valid()
    coefficients = data["cells"][0]["arcs"][0]["surfaces"][2]["coefficients"]
    if change > 0:
        coefficients.append(0.0)
    else:
        coefficients.pop()
    assert fault(data) == (f"{WHERE}: {SURFACE} coefficients holds {count} numbers, where 4 and 4 breakpoints "
                           f"give a basis of 25")


def test_unequal_breakpoint_counts_take_their_own_basis():
    data = valid()
    surface = data["cells"][0]["arcs"][0]["surfaces"][2]
    surface["breakpoints_y"] = surface["breakpoints_y"][:2] + [surface["breakpoints_y"][-1]]
    surface["coefficients"] = surface["coefficients"][:20]
    check(data, WHERE)
    surface["coefficients"].append(0.0)
    assert "3 breakpoints give a basis of 20" in fault(data)


@pytest.mark.parametrize("size, passes", [(700.0, True), (720.0, False)])
def test_coefficients_whose_exponential_overflows_fail(size, passes):
    # exp overflows a double just above 709.78, so a coefficient of 700 everywhere stays finite
    data = valid()
    surface = data["cells"][0]["arcs"][0]["surfaces"][2]
    surface["coefficients"] = [size] * len(surface["coefficients"])
    if passes:
        check(data, WHERE)
    else:
        message = fault(data)
        assert message.startswith(f"{WHERE}: {SURFACE} coefficients give inf at 0.01 ns and 0.0005 pF")
        assert "finite and positive over the arc's bounds" in message


# order of bounds, breakpoints and table indices

@pytest.mark.parametrize("low", [0, 2])
def test_equal_bounds_fail(low):
    data = valid()
    bounds = data["cells"][0]["arcs"][0]["bounds"]
    bounds[low + 1] = bounds[low]
    assert fault(data) == (f"{WHERE}: {ARC} bounds[{low + 1}] is {json.dumps(bounds[low])}, not above "
                           f"bounds[{low}] ({json.dumps(bounds[low])})")
    bounds[low + 1] = float(np.nextafter(bounds[low], np.inf))
    check(data, WHERE)


@pytest.mark.parametrize("keys", [SURFACE_KEYS + ("breakpoints_x",), TABLE_KEYS + ("index_1",)])
def test_equal_neighbours_fail(keys):
    data = valid()
    owner = data
    for key in keys:
        owner = owner[key]
    owner[1] = owner[0]
    assert f"{keys[-1]}[1] is {json.dumps(owner[0])}, not above the {json.dumps(owner[0])} before it" in fault(data)


# rules across fields

def _arc(data, cell=0):
    return data["cells"][cell]["arcs"][0]


def _second_cell_named_first(data):
    data["cells"][1]["cell"] = data["cells"][0]["cell"]


def _second_arc_with_states_of_the_first(data):
    data["cells"][1]["arcs"].append(dict(copy.deepcopy(_arc(data, 1)), pin="B"))


def _repeated_surface(data):
    _arc(data)["surfaces"][3] = copy.deepcopy(_arc(data)["surfaces"][1])


def _sense_swapped(data):
    _arc(data)["senses"] = [NEG, "positive_unate"]
    surface = _arc(data)["surfaces"][2]
    surface.update(sense="positive_unate", output_edge="fall")


def _node_value_repeated(data):
    _arc(data)["nodes"][0]["values"][3] = dict(_arc(data)["nodes"][0]["values"][1])


def _table_row_short(data):
    _arc(data)["table"]["values"][NEG]["fall_transition"][1].pop()


@pytest.mark.parametrize("damage, message", [
    (_second_cell_named_first, 'cells[1] (sky130_fd_sc_hd__inv_1) cell is "sky130_fd_sc_hd__inv_1", like cells[0]'),
    (lambda data: data["cells"][1]["inputs"].append("A"), 'inputs[2] is "A", like inputs[0]'),
    (lambda data: data["cells"][1]["capacitance"].update(C={"rise": 0.002, "fall": 0.002}),
     'capacitance has "C", which is not an input of the cell'),
    (lambda data: data["cells"][0]["output_capacitance"]["Y"].pop("capacitance"),
     f"{INV_AT} output_capacitance Y capacitance is missing"),
    (lambda data: data["cells"][0]["output_capacitance"]["Y"].update(low=0), "output_capacitance Y low is 0"),
    (lambda data: data["cells"][1]["arcs"].append(copy.deepcopy(_arc(data, 1))), "arcs[1] (A-Y) repeats the arc of arcs[0]"),
    (_second_arc_with_states_of_the_first, "arcs[1] (B-Y) surfaces[0] state A is missing"),
    (lambda data: _arc(data)["senses"].append(NEG), 'senses[1] is "negative_unate", like senses[0]'),
    (_repeated_surface, f"{ARC} surfaces[3] repeats the no side inputs, input rise, slew surface of surfaces[1]"),
    (lambda data: _arc(data)["surfaces"].pop(0), f"{ARC} surfaces hold no no side inputs, input rise, delay surface"),
    (_sense_swapped, f'{SURFACE} sense is "positive_unate", where surfaces[0] of the same state is "negative_unate"'),
    (lambda data: _arc(data)["senses"].insert(0, "positive_unate"), f"{ARC} senses lists positive_unate, which no surface"),
    (lambda data: _arc(data)["nodes"][0]["values"].pop(), f"{NODE} values hold no value of state 0, input fall, slew"),
    (_node_value_repeated, f"{NODE} values[3] repeats state 0, input rise, slew of values[1]"),
    (lambda data: _arc(data)["table"]["index_2"].append(0.5), f"{TABLE} index_2 holds 3 numbers, where size gives 2"),
    (lambda data: _arc(data)["table"]["values"][NEG]["cell_fall"].append([0.1, 0.2]),
     f"{TABLE} values {NEG} cell_fall holds 3 rows, where size gives 2"),
    (_table_row_short, f"{TABLE} values {NEG} fall_transition[1] holds 1 number, where size gives 2"),
    (lambda data: _arc(data)["table"]["values"][NEG].update(power=[[0.1]]), "has \"power\", which is not a table name"),
    (lambda data: _arc(data)["table"]["grid_ratio"].update(positive_unate=0.1), "which is not a sense of the arc"),
    (lambda data: data["cells"][0]["outputs"].append(dict(data["cells"][0]["outputs"][0])),
     'outputs[1] pin is "Y", like outputs[0]'),
])
def test_rule_across_fields_fails(damage, message):
    data = valid()
    damage(data)
    assert message in fault(data)


@pytest.mark.parametrize("data", [[], "model", None])
def test_file_that_is_not_an_object_fails(data):
    assert fault(data).startswith(f"{WHERE}: the file is ")


# reading the file

def test_missing_unreadable_and_other_corner_files_fail(tmp_path):
    with pytest.raises(ModelFileError, match="model file not found: .*none.json; run nudge characterise first"):
        load(tmp_path / "none.json")
    path = tmp_path / "model.json"
    path.write_text(_valid()[:-30])
    with pytest.raises(ModelFileError, match=r"model.json: not a model file \(line 1 column \d+: "):
        load(path)
    path.write_bytes(b"\xff\xfe{}")
    with pytest.raises(ModelFileError, match="not UTF-8 text"):
        load(path)
    write_model(tmp_path, valid())
    with pytest.raises(ModelFileError, match=r"model.json holds corner tt, not ss$"):
        load(path, "ss")
    data = changed(("corner",), "ss")
    write_model(tmp_path, data)
    assert load(path, "ss") == data


# the four faults through every reader on the command line

READER_FAULTS = {
    "coefficient": (SURFACE_KEYS + ("coefficients", 4), "x", f"{SURFACE} coefficients[4] is \"x\", not a number"),
    "no coefficients": (SURFACE_KEYS + ("coefficients",), [], f"{SURFACE} coefficients holds 0 numbers"),
    "table as text": (TABLE_KEYS + ("values", NEG, "cell_rise"), "[[0.01, 0.05], [0.2, 0.3]]",
                      f"{TABLE} values {NEG} cell_rise is \"[[0.01, 0.05], [0.2, 0.3]]\", not a list"),
    "no capacitance": (CELL + ("capacitance",), {}, f"{INV_AT} capacitance A is missing"),
}


@pytest.fixture
def inputs(tmp_path):
    """A valid model file, its effort table, and a netlist with its SPEF, as calc reads them."""
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")
    build = tmp_path / "build"
    model = write_model(tmp_path, valid())
    assert cli.main(["--build", str(build), "effort", "--model", str(model), "--pending", str(pending),
                     "--workers", "1", "inv_1", "nand2_4"]) == 0
    return {"build": str(build), "model": model, "pending": str(pending), "netlist": str(write(tmp_path, CHAIN)),
            "spef": str(_spef(tmp_path)), "table": str(build / "effort" / "effort_tt.csv")}


def _command(name, files, model):
    start = ["--build", files["build"]]
    if name == "calc":
        return start + ["calc", files["netlist"], "--spef", files["spef"], "--model", str(model),
                        "--effort", files["table"]]
    if name == "effort":
        return start + ["effort", "--model", str(model), "--pending", files["pending"], "--workers", "1",
                        "inv_1", "nand2_4"]
    if name == "verify":
        return start + ["verify", "--model", str(model), "--pending", files["pending"], "--workers", "1", "inv_1"]
    return start + ["compare-models", str(files["model"]), str(model)]


def test_valid_inputs_pass_calc_and_compare_models(inputs, capsys):
    capsys.readouterr()
    for name in ("calc", "compare-models"):
        assert cli.main(_command(name, inputs, inputs["model"])) == 0
    captured = capsys.readouterr()
    assert captured.err == "" and "the model files take the same decisions" in captured.out


@pytest.mark.parametrize("command", ["calc", "effort", "compare-models", "verify"])
@pytest.mark.parametrize("fault_name", list(READER_FAULTS))
def test_faulty_model_file_stops_every_reader_with_one_line(inputs, tmp_path, capsys, command, fault_name):
    keys, value, field = READER_FAULTS[fault_name]
    damaged = write_model(tmp_path, changed(keys, value), "damaged.json")
    capsys.readouterr()
    assert cli.main(_command(command, inputs, damaged)) != 0
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"nudge: {damaged}: {field}")
    assert "design.v" not in lines[0] and "has no pin" not in lines[0]
