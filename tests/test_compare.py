import copy
import json

import numpy as np
import pytest

from nudge import compare
from nudge.surrogate import Surface


def surface():
    coefficients = np.linspace(-3.0, -2.0, 9)
    data = Surface(np.log([0.01, 1.5]), np.log([0.0005, 0.16]), coefficients, 1 / 1.2).to_json()
    data.update(state={}, sense="negative_unate", input_edge="rise", output_edge="fall", quantity="delay")
    return data


def model():
    decisions = {"rounds": [{"round": 1, "points": 9, "knots": 0, "knot_added": False, "stop_rule_met": False,
                             "saturated": True, "dropped": {}, "picks": [[4, 4], [4, 12], [12, 4], [12, 12]]}],
                 "knots": 0, "points": [[0, 0], [4, 4]], "stop": "point cap"}
    table = {"size": [2, 2], "index_1": [0.01, 1.5], "index_2": [0.0005, 0.16],
             "grid_ratio": {"negative_unate": 0.5},
             "values": {"negative_unate": {"cell_rise": [[0.02, 0.5], [-0.01, 0.9]]}}}
    arc = {"pin": "A", "output": "Y", "written": True, "points": 2, "knots": 0, "decisions": decisions,
           "table": table, "negative_delays_kept": 1, "surfaces": [surface()]}
    return {"corner": "tt", "cells": [{"cell": "sky130_fd_sc_hd__inv_1", "arcs": [arc],
                                        "capacitance": {"A": {"rise": 0.0024, "fall": 0.0023}}}]}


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
    assert "first: sky130_fd_sc_hd__inv_1/A-Y knots: 0 against 1" in capsys.readouterr().out
    assert compare.main(first, first) == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="not found"):
        compare.load(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cut.json"
    path.write_text(json.dumps(model())[:-20])
    with pytest.raises(compare.CompareError, match="not a model file"):
        compare.load(path)


def test_value_that_is_not_a_number_fails():
    other = model()
    arc(other)["table"]["values"]["negative_unate"]["cell_rise"][0][0] = "nan"
    with pytest.raises(compare.CompareError):
        compare.compare(model(), other)


@pytest.mark.parametrize("damage, message", [
    (lambda data: data["cells"].clear(), "no cells"),
    (lambda data: arc(data).pop("table"), "no table values"),
    (lambda data: data["cells"][0]["arcs"].clear(), "has no arcs"),
    (lambda data: arc(data).pop("decisions"), "no decision record"),
    (lambda data: arc(data)["decisions"]["rounds"].clear(), "no decision record"),
    (lambda data: arc(data)["decisions"]["rounds"][0].pop("picks"), "no decision record"),
    (lambda data: arc(data)["table"]["values"]["negative_unate"].clear(), "no table values"),
    (lambda data: arc(data)["surfaces"].clear(), "no surfaces"),
])
@pytest.mark.parametrize("damaged_first", [True, False])
def test_file_that_holds_nothing_to_compare_fails(damage, message, damaged_first):
    damaged, whole = model(), model()
    damage(damaged)
    pair = (damaged, whole) if damaged_first else (whole, damaged)
    with pytest.raises(compare.CompareError, match=message):
        compare.compare(*pair)
    with pytest.raises(compare.CompareError, match=message):
        compare.compare(damaged, copy.deepcopy(damaged))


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
