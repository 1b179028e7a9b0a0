import json

import numpy as np
import pytest

from nudge import compare, edge, modelfile
from nudge.modelfile import ModelFileError, check
from nudge.surrogate import Surface

from test_effort_cli import provenance


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def surface(edge="rise", quantity="delay"):
    coefficients = np.linspace(-3.0, -2.0, 9)
    offset = 1 / 1.2 if quantity == "delay" else 0.0
    data = Surface(np.log([0.01, 1.5]), np.log([0.0005, 0.16]), coefficients, offset).to_json()
    data.update(state={}, sense="negative_unate", input_edge=edge, output_edge="fall" if edge == "rise" else "rise",
                quantity=quantity)
    return data


def model():
    decisions = {"rounds": [{"round": 1, "points": 9, "knots": 0, "knot_added": False, "stop_rule_met": False,
                             "saturated": True, "dropped": {}, "picks": [[4, 4], [4, 12], [12, 4], [12, 12]]}],
                 "knots": 0, "points": [[0, 0], [4, 4]], "stop": "point cap"}
    values = {name: [[0.02, 0.5], [-0.01, 0.9]] for name in TABLES}
    table = {"size": [2, 2], "index_1": [0.01, 1.5], "index_2": [0.0005, 0.16],
             "grid_ratio": {"negative_unate": 0.5}, "values": {"negative_unate": values}}
    surfaces = [surface(edge, quantity) for edge in ("rise", "fall") for quantity in ("delay", "slew")]
    nodes = [{"point": [i, i], "slew": slew, "load": load,
              "values": [{"state": 0, "input_edge": s["input_edge"], "quantity": s["quantity"], "value": 0.05}
                         for s in surfaces]}
             for i, slew, load in ((0, 0.01, 0.0005), (4, 0.03, 0.0021))]
    arc = {"pin": "A", "output": "Y", "written": True, "senses": ["negative_unate"], "misses": {}, "points": 2,
           "knots": 0,
           "decisions": decisions, "table": table, "negative_delays_kept": 1, "surfaces": surfaces,
           "bounds": [0.01, 1.5, 0.0005, 0.16], "nodes": nodes}
    cell = {"cell": "sky130_fd_sc_hd__inv_1", "inputs": ["A"], "arcs": [arc], "provenance": provenance("inv_1"),
            "outputs": [{"pin": "Y", "function": "!A", "max_capacitance": 0.16}],
            "capacitance": {"A": {"rise": 0.0024, "fall": 0.0023}},
            "output_capacitance": {"Y": {"capacitance": 0.0017, "low": 0.0016, "high": 0.0018}}}
    return {"corner": "tt", "units": {"time": "ns", "capacitance": "pF"}, "edge": edge.read().record(), "cells": [cell]}


def arc(data):
    return data["cells"][0]["arcs"][0]


def test_equal_files_agree():
    assert compare.compare(model(), model()) == []


def test_changed_pick_fails_and_is_named():
    other = model()
    arc(other)["decisions"]["rounds"][0]["picks"][2] = [12, 5]
    found = compare.compare(model(), other)
    assert len(found) == 1
    assert "inv_1/A-Y decisions/rounds[0]/picks[2][1]: 4 against 5" in found[0]


def test_value_two_millionths_off_fails():
    other = model()
    arc(other)["table"]["values"]["negative_unate"]["cell_rise"][1][0] *= 1 + 2e-6
    found = compare.compare(model(), other)
    assert len(found) == 1 and "cell_rise[1][0]" in found[0]


@pytest.mark.parametrize("factor", [1 + 9e-7, 1 - 9e-7])
def test_value_just_inside_passes(factor):
    other = model()
    arc(other)["table"]["values"]["negative_unate"]["cell_rise"][1][1] *= factor
    assert compare.compare(model(), other) == []


@pytest.mark.parametrize("first_larger", [True, False])
def test_capacitance_off_fails_in_either_order(first_larger):
    other = model()
    other["cells"][0]["capacitance"]["A"]["fall"] *= 1 + 3e-6
    pair = (other, model()) if first_larger else (model(), other)
    assert "capacitance/A/fall" in compare.compare(*pair)[0]


def test_table_size_and_written_flag_are_decisions():
    other = model()
    arc(other)["table"]["size"] = [2, 3]
    arc(other)["written"] = False
    found = compare.compare(model(), other)
    assert any("written" in line for line in found) and any("table size" in line for line in found)


def test_first_difference_is_printed(tmp_path, capsys):
    first, second = tmp_path / "a.json", tmp_path / "b.json"
    first.write_text(json.dumps(model()))
    other = model()
    arc(other)["knots"] = 1
    second.write_text(json.dumps(other))
    assert compare.main(first, second) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("nudge: ")
    assert "first: sky130_fd_sc_hd__inv_1/A-Y knots: 0 against 1" in lines[0]
    assert compare.main(first, first) == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelFileError, match="not found"):
        modelfile.load(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cut.json"
    path.write_text(json.dumps(model())[:-20])
    with pytest.raises(ModelFileError, match="not a model file"):
        modelfile.load(path)


def test_model_is_a_valid_model_file():
    check(model(), "model")


@pytest.mark.parametrize("damage, field", [
    (lambda data: data["cells"].clear(), "cells is empty"),
    (lambda data: arc(data).pop("table"), "arcs[0] (A-Y) table is missing"),
    (lambda data: data["cells"][0]["arcs"].clear(), "arcs is empty"),
    (lambda data: arc(data).pop("decisions"), "arcs[0] (A-Y) decisions is missing"),
    (lambda data: arc(data)["decisions"]["rounds"].clear(), "decisions rounds is empty"),
    (lambda data: arc(data)["decisions"]["rounds"][0].pop("picks"), "decisions rounds[0] picks is missing"),
    (lambda data: arc(data)["table"]["values"]["negative_unate"].clear(), "values negative_unate cell_rise is missing"),
    (lambda data: arc(data)["surfaces"].clear(), "arcs[0] (A-Y) surfaces is empty"),
    (lambda data: arc(data)["table"]["values"]["negative_unate"]["cell_rise"][0].__setitem__(0, "nan"),
     'cell_rise[0][0] is "nan", not a number'),
])
@pytest.mark.parametrize("damaged_first", [True, False])
def test_file_that_holds_nothing_to_compare_fails(tmp_path, capsys, damage, field, damaged_first):
    damaged = model()
    damage(damaged)
    first, second = tmp_path / "first.json", tmp_path / "second.json"
    first.write_text(json.dumps(damaged if damaged_first else model()))
    second.write_text(json.dumps(model() if damaged_first else damaged))
    with pytest.raises(ModelFileError) as error:
        compare.main(first, second)
    assert str(error.value).startswith(f"{first if damaged_first else second}: cells")
    assert field in str(error.value)
    assert capsys.readouterr().out == ""


def test_surface_off_by_one_percent_fails():
    other = model()
    coefficients = arc(other)["surfaces"][0]["coefficients"]
    arc(other)["surfaces"][0]["coefficients"] = [c + 0.01 for c in coefficients]
    found = compare.compare(model(), other)
    assert found and all("surface {}/negative_unate/rise/fall/delay at the table nodes" in line for line in found)


def test_surface_fitted_values_are_exp_of_the_spline():
    # B-splines sum to one, so equal coefficients give a flat spline
    data = surface()
    data["coefficients"] = [-2.5] * 9
    values = compare.fitted_values(data, [0.01, 0.2, 1.5], [0.0005, 0.16])
    assert np.array(values) == pytest.approx(np.full((3, 2), np.exp(-2.5)), rel=1e-12)


def test_negative_delay_count_is_a_decision():
    other = model()
    arc(other)["negative_delays_kept"] = 2
    assert "negative_delays_kept: 1 against 2" in compare.compare(model(), other)[0]
