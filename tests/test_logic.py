import itertools

import pytest
from liberty.types import parse_boolean_function

from nudge import kit, logic
from nudge.logic import NEGATIVE, NON_UNATE, POSITIVE, find_arcs, function_string
from nudge.netlist import Ports, extracted_netlist
from nudge.runner import Runner

FIRST_CELLS = ["inv_1", "nor2_8", "nand2_4", "a22oi_2", "mux2i_1", "fa_1"]


def table(pins, function):
    return {vector: function(*vector) for vector in itertools.product((0, 1), repeat=len(pins))}


def ones(truth):
    return [vector for vector, level in truth.items() if level]


def evaluate(text, pins, vector):
    expression = parse_boolean_function(text)
    levels = {symbol: bool(dict(zip(pins, vector))[symbol.name]) for symbol in expression.free_symbols}
    return int(bool(expression.subs(levels)))


def ports(pins, output="Y"):
    return Ports("probe", pins + (output,), pins, (output,))


def outputs(truth, output="Y"):
    return {vector: {output: level} for vector, level in truth.items()}


# function strings

def test_inverter_function():
    assert function_string(("A",), [(0,)]) == "!A"


def test_nand2_function():
    truth = table(("A", "B"), lambda a, b: int(not (a and b)))
    assert function_string(("A", "B"), ones(truth)) == "!A | !B"


def test_full_adder_sum_function():
    pins = ("A", "B", "CIN")
    truth = table(pins, lambda a, b, carry: a ^ b ^ carry)
    text = function_string(pins, ones(truth))
    assert all(evaluate(text, pins, vector) == level for vector, level in truth.items())


def test_constant_functions():
    assert function_string(("A", "B"), []) == "0"
    assert function_string(("A",), [(0,), (1,)]) == "1"


# arcs

def test_nand2_arcs():
    pins = ("A", "B")
    truth = table(pins, lambda a, b: int(not (a and b)))
    arcs = find_arcs("probe", ports(pins), outputs(truth))
    assert [(arc.pin, arc.timing_sense) for arc in arcs] == [("A", NEGATIVE), ("B", NEGATIVE)]
    assert [arc.states for arc in arcs] == [[logic.State((("B", 1),), NEGATIVE)],
                                            [logic.State((("A", 1),), NEGATIVE)]]


def test_xor_arcs():
    pins = ("A", "B")
    truth = table(pins, lambda a, b: a ^ b)
    for arc in find_arcs("probe", ports(pins), outputs(truth)):
        assert arc.timing_sense == NON_UNATE
        assert sorted(state.sense for state in arc.states) == [NEGATIVE, POSITIVE]


def test_inverting_mux_select():
    pins = ("A0", "A1", "S")
    truth = table(pins, lambda a0, a1, select: int(not (a1 if select else a0)))
    arcs = {arc.pin: arc for arc in find_arcs("probe", ports(pins), outputs(truth))}
    assert arcs["S"].timing_sense == NON_UNATE
    assert arcs["A0"].timing_sense == NEGATIVE
    assert arcs["A1"].timing_sense == NEGATIVE
    senses = {state.side: state.sense for state in arcs["S"].states}
    assert senses == {(("A0", 0), ("A1", 1)): NEGATIVE, (("A0", 1), ("A1", 0)): POSITIVE}


def test_constant_input_has_no_arc():
    pins = ("A", "B")
    truth = table(pins, lambda a, b: int(not a))
    assert [arc.pin for arc in find_arcs("probe", ports(pins), outputs(truth))] == ["A"]


# committed netlists

@pytest.mark.tools
def test_first_cells_arcs(tmp_path):
    corner = kit.corner("tt")
    models = kit.model_section(corner)
    runner = Runner(tmp_path, workers=1)
    counts = {}
    for short in FIRST_CELLS:
        cell = f"sky130_fd_sc_hd__{short}"
        found = logic.recognise(cell, extracted_netlist(cell), corner, models, runner)
        counts[short] = (len(found.arcs), len(found.groups), sum(len(arc.states) for arc in found.arcs))
    assert tuple(map(sum, zip(*counts.values()))) == (18, 22, 41)
    assert counts["a22oi_2"][0] == 4 and counts["a22oi_2"][2] == 12
    assert counts["fa_1"] == (6, 9, 18)
    assert counts["mux2i_1"] == (3, 4, 6)
