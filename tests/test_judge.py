import json

import numpy as np
import pytest

from nudge import characterise, edge, liberty
from nudge.characterise import ArcResult, CellResult
from nudge.logic import NEGATIVE, POSITIVE, Arc, CellLogic, State
from nudge.modelfile import ModelFileError, check
from nudge.netlist import Ports

from test_effort_cli import provenance

SLEWS = np.array([0.01, 0.1, 1.5])
LOADS = np.array([0.0005, 0.01, 0.16])
CELL = "sky130_fd_sc_hd__nand2_4"
TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class Flat:
    def __init__(self, value):
        self.value = value

    def predict(self, slew, load):
        return np.full(np.broadcast(np.asarray(slew), np.asarray(load)).shape, self.value)


def two_state_arc():
    return Arc(CELL, "A", "Y", [State((("B", 1),), NEGATIVE), State((("C", 1),), NEGATIVE)])


def result_with(arc, surface_values, table_values):
    """surface_values[(state, input edge, quantity)] and table_values[name] as constants."""
    result = ArcResult(arc, None)
    result.played = {key: Flat(value) for key, value in surface_values.items()}
    result.table_slews, result.table_loads = SLEWS, LOADS
    result.tables = {(NEGATIVE, name): np.full((3, 3), value) for name, value in table_values.items()}
    return result


def measured_for(arc, delay, slew):
    return {(n, edge, quantity): (delay[n] if quantity == "delay" else slew[n])
            for n in range(len(arc.states)) for edge in ("rise", "fall") for quantity in ("delay", "slew")}


def one_state(delay_model, delay_table):
    arc = Arc(CELL, "A", "Y", [State((("B", 1),), NEGATIVE)])
    surfaces = {(0, edge, quantity): (delay_model if quantity == "delay" else 0.05)
                for edge in ("rise", "fall") for quantity in ("delay", "slew")}
    tables = {name: (delay_table if name.startswith("cell") else 0.05) for name in TABLE_NAMES}
    return arc, result_with(arc, surfaces, tables)


# errors against ngspice

def test_surrogate_error_is_the_difference_from_ngspice():
    arc, result = one_state(0.100, 0.110)
    items = characterise._judge(result, 0.2, 0.02, measured_for(arc, [0.110], [0.05]), "held-out")
    surrogate = [i for i in items if i["model"] == "surrogate" and i["what"].endswith("delay")]
    assert len(surrogate) == 2
    for item in surrogate:
        assert item["error_ns"] == pytest.approx(0.010)
        assert item["ratio"] == pytest.approx(0.010 / (0.035 * 0.110))


def test_table_error_is_the_difference_from_ngspice():
    arc, result = one_state(0.104, 0.100)
    items = characterise._judge(result, 0.2, 0.02, measured_for(arc, [0.104], [0.05]), "held-out")
    table = [i for i in items if i["model"] == "table" and i["what"].endswith(("cell_rise", "cell_fall"))]
    assert len(table) == 2
    for item in table:
        assert item["value"] == pytest.approx(0.100)
        assert item["ngspice"] == pytest.approx(0.104)
        assert item["error_ns"] == pytest.approx(0.004)


@pytest.mark.parametrize("delay, missed", [(0.1 / 0.965 + 1e-6, True), (0.1 / 0.965 - 1e-6, False),
                                           (0.1 / 1.035 - 1e-6, True), (0.1 / 1.035 + 1e-6, False),
                                           (0.020 + 0.0015 + 1e-7, True), (0.020 + 0.0015 - 1e-7, False),
                                           (0.020 - 0.0015 - 1e-7, True), (0.020 - 0.0015 + 1e-7, False)])
def test_arc_misses_just_past_the_bound(delay, missed):
    model = 0.1 if delay > 0.05 else 0.020
    arc, result = one_state(model, model)
    result.held_out = characterise._judge(result, 0.2, 0.02, measured_for(arc, [delay], [0.05]), "held-out")
    assert result.missed == ([NEGATIVE] if missed else [])


@pytest.mark.parametrize("slow", [0, 1])
def test_table_is_judged_against_the_slowest_state_in_either_order(slow):
    arc = two_state_arc()
    delays = [0.094, 0.094]
    delays[slow] = 0.1247
    surfaces = {(n, edge, quantity): (delays[n] if quantity == "delay" else 0.05)
                for n in range(2) for edge in ("rise", "fall") for quantity in ("delay", "slew")}
    tables = {name: (0.1247 if name.startswith("cell") else 0.05) for name in TABLE_NAMES}
    result = result_with(arc, surfaces, tables)
    result.held_out = characterise._judge(result, 0.2, 0.02, measured_for(arc, delays, [0.05, 0.05]), "held-out")
    assert result.passed
    assert max(i["ratio"] for i in result.held_out) == pytest.approx(0.0)


def test_grid_miss_leaves_the_arc_out():
    arc, result = one_state(0.1, 0.1)
    result.held_out = characterise._judge(result, 0.2, 0.02, measured_for(arc, [0.1], [0.05]), "held-out")
    result.grid_errors = {NEGATIVE: 1.001}
    assert result.missed == [NEGATIVE]
    assert "interpolates 1.00 times its share" in result.miss_text(NEGATIVE)
    result.grid_errors = {NEGATIVE: 0.999}
    assert result.passed


def test_arc_never_judged_fails():
    arc, result = one_state(0.1, 0.1)
    with pytest.raises(characterise.CharacteriseError, match="no held-out"):
        result.missed


# worst interval of the table growth

@pytest.mark.parametrize("errors, room, worst", [
    ({0: 1.5, 1: 3.0, 2: 2.0}, 1, {1}),
    ({0: 3.0, 1: 1.5, 2: 2.0}, 1, {0}),
    ({0: 2.0, 1: 1.5, 2: 3.0}, 2, {2, 0}),
    ({0: 2.0, 1: 3.0}, 0, set()),
])
def test_worst_intervals_are_split_first(errors, room, worst):
    assert characterise._worst(errors, room) == worst


# held-out points keep away from the table grid

def test_held_out_points_avoid_the_written_table_grid():
    class Sampled:
        bounds = (0.01, 1.5, 0.0005, 0.16)
        slews = np.exp(np.linspace(np.log(0.01), np.log(1.5), 17))
        loads = np.exp(np.linspace(np.log(0.0005), np.log(0.16), 17))

    arc = Arc(CELL, "A", "Y", [State((("B", 1),), NEGATIVE)])
    result = ArcResult(arc, Sampled())
    result.bounds = Sampled.bounds
    result.table_slews = np.exp(np.linspace(np.log(0.01), np.log(1.5), 11))
    result.table_loads = np.exp(np.linspace(np.log(0.0005), np.log(0.16), 7))
    points = characterise.held_out_for(result, "tt", 60)
    for axis, values in ((result.table_slews, [p[0] for p in points]), (result.table_loads, [p[1] for p in points])):
        step = (np.log(axis[-1]) - np.log(axis[0])) / (len(axis) - 1)
        for value in values:
            assert np.min(np.abs(np.log(axis) - np.log(value))) >= characterise.REDRAW_SHARE * step


# verify against a stand-in for ngspice

def delay_at(input_slew, load):
    return 0.015 + 4.5 * load + 0.12 * input_slew


def slew_at(input_slew, load):
    return 0.01 + 8.0 * load + 0.05 * input_slew


def sampled_result(arc=None):
    from nudge.sampler import Sampler
    arc = arc or Arc(CELL, "A", "Y", [State((("B", 1),), NEGATIVE)])
    keys = [(n, edge) for n in range(len(arc.states)) for edge in ("rise", "fall")]
    sampler = Sampler((0.01, 1.5), (0.0005, 0.16), keys, {key: 1 / 1.2 for key in keys})
    for point in [(i, j) for i in range(0, 17, 2) for j in range(0, 17, 2)]:
        s, c = sampler.at(point)
        # each state a little slower than the one before, so that a swapped state shows
        sampler.add(point, {key: ((1 + 0.1 * key[0]) * delay_at(s, c), slew_at(s, c)) for key in keys})
    # at the most knots and past the point cap, so the round that closes the run adds neither
    sampler.knots = 3
    assert sampler.next_points() == []
    result = ArcResult(arc, sampler)
    characterise.choose_table(result)
    result.take_model()
    return result


class AtCorner:
    class corner:
        name = "tt"


class OneWorker:
    workers = 1


@pytest.mark.parametrize("scale, missed", [(1.0, False), (1.06, True)])
def test_verify_judges_the_model_against_the_runs(monkeypatch, scale, missed):
    seen = []

    def measure(runner, context, arc, rows, label, predictor):
        seen.extend(rows)
        return [(scale * delay_at(r.slew, r.load), slew_at(r.slew, r.load)) for r in rows]

    monkeypatch.setattr(characterise, "measure_rows", measure)
    result = sampled_result()
    characterise.verify(OneWorker(), [(AtCorner(), result)], 3)
    assert len(seen) == 3 * 2
    held = [i for i in result.held_out if i["where"] == "held-out"]
    nodes = [i for i in result.held_out if i["where"] == "sampled node"]
    assert len(held) == 3 * (4 + 4) and len(nodes) == 81 * (4 + 4)
    assert result.missed == ([NEGATIVE] if missed else [])
    if missed:
        worst = result.worst[("held-out", "surrogate")]
        assert worst["what"].endswith("delay") and worst["ratio"] > 1.0
    else:
        assert max(i["ratio"] for i in held) < 0.2


def test_verify_reads_delay_and_slew_in_their_order(monkeypatch):
    monkeypatch.setattr(characterise, "measure_rows", lambda runner, context, arc, rows, label, predictor:
                        [(slew_at(r.slew, r.load), delay_at(r.slew, r.load)) for r in rows])
    result = sampled_result()
    characterise.verify(OneWorker(), [(AtCorner(), result)], 3)
    assert result.missed == [NEGATIVE]


# the model file, written and read back

PORTS = Ports(CELL, ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B"), ("Y",))


class Context:
    cell = CELL

    def __init__(self, arcs):
        self.logic = CellLogic(CELL, PORTS, {}, {"Y": "!A | !B"}, arcs)


def cell_result(results) -> CellResult:
    return CellResult(Context([r.arc for r in results]), results, {"A": (0.0046, 0.0045), "B": (0.0047, 0.0046)},
                      {"Y": (0.0005, 0.16)}, (0.01, 1.5), {"Y": {"capacitance": 0.0017, "low": 0.0016, "high": 0.0018}})


def written(results) -> dict:
    return json.loads(characterise.surrogate_json([cell_result(results)], "tt", {CELL: provenance(CELL)}, edge.read()))


def model_file(tmp_path, monkeypatch, damage=None, logic=None, result=None):
    """The model file of one judged arc; logic, when given, is the arc the cell's logic gives on reading."""
    result = result or sampled_result()
    result.held_out = [{"sense": NEGATIVE, "ratio": 0.5, "what": "delay"}]
    data = written([result])
    if damage:
        damage(data)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    context = Context([logic or result.arc])
    monkeypatch.setattr(characterise, "cell_context", lambda cell, corner, runner, waveform: context)
    return path, result


def test_model_file_as_written_passes_the_check():
    result = sampled_result()
    result.held_out = [{"sense": NEGATIVE, "ratio": 0.5, "what": "delay"}]
    data = written([result])
    check(data, "model.json")
    cell = data["cells"][0]
    assert cell["inputs"] == ["A", "B"] and cell["arcs"][0]["senses"] == [NEGATIVE]
    assert cell["outputs"] == [{"pin": "Y", "function": "!A | !B", "max_capacitance": 0.16}]


def test_model_file_gives_back_what_was_judged(tmp_path, monkeypatch):
    path, result = model_file(tmp_path, monkeypatch)
    [(_, back)] = characterise.results_from_model(path, [CELL], "tt", None)
    assert back.bounds == result.bounds
    assert [node[:3] for node in back.nodes] == [node[:3] for node in result.nodes]
    assert back.nodes[5][3] == result.nodes[5][3]
    for key, table in result.tables.items():
        assert np.array_equal(back.tables[key], table)
    for key, surface in result.played.items():
        assert float(back.played[key].predict(0.3, 0.02)) == float(surface.predict(0.3, 0.02))
    assert back.grid_errors == result.grid_errors and set(back.grid_errors) == {NEGATIVE}


def test_states_are_numbered_as_the_logic_numbers_them(tmp_path, monkeypatch):
    first, second = State((("B", 1),), NEGATIVE), State((("B", 0),), NEGATIVE)
    result = sampled_result(Arc(CELL, "A", "Y", [first, second]))
    path, _ = model_file(tmp_path, monkeypatch, logic=Arc(CELL, "A", "Y", [second, first]), result=result)
    [(_, back)] = characterise.results_from_model(path, [CELL], "tt", None)
    swapped = {(1 - n, edge, quantity): value for (n, edge, quantity), value in result.nodes[7][3].items()}
    assert back.nodes[7][3] == swapped
    assert float(back.played[(1, "rise", "delay")].predict(0.3, 0.02)) == \
        float(result.played[(0, "rise", "delay")].predict(0.3, 0.02))


def test_grid_miss_of_the_model_file_is_a_miss_of_verify(tmp_path, monkeypatch):
    def over(data):
        data["cells"][0]["arcs"][0]["table"]["grid_ratio"]["negative_unate"] = 1.2
    path, _ = model_file(tmp_path, monkeypatch, over)
    [(_, back)] = characterise.results_from_model(path, [CELL], "tt", None)
    back.held_out = [{"sense": NEGATIVE, "ratio": 0.5, "what": "delay"}]
    assert back.missed == [NEGATIVE]


ARC = "cells[0] (sky130_fd_sc_hd__nand2_4) arcs[0] (A-Y)"


@pytest.mark.parametrize("damage, message", [
    (lambda data: data["cells"][0]["arcs"][0].pop("nodes"), f"{ARC} nodes is missing"),
    (lambda data: data["cells"][0]["arcs"][0]["nodes"].clear(), f"{ARC} nodes is empty"),
    (lambda data: data["cells"][0]["arcs"][0]["surfaces"].pop(), f"{ARC} surfaces hold no B=1, input fall, slew"),
    (lambda data: data["cells"][0]["arcs"][0]["table"]["values"]["negative_unate"].pop("cell_fall"),
     f"{ARC} table values negative_unate cell_fall is missing"),
    (lambda data: data.update(corner="ss"), "holds corner ss, not tt"),
    (lambda data: data["cells"].clear(), "cells is empty"),
])
def test_damaged_model_file_fails(tmp_path, monkeypatch, damage, message):
    path, _ = model_file(tmp_path, monkeypatch, damage)
    with pytest.raises(ModelFileError) as error:
        characterise.results_from_model(path, [CELL], "tt", None)
    assert str(error.value).startswith(str(path)) and message in str(error.value)


@pytest.mark.parametrize("logic, message", [
    (Arc(CELL, "A", "Y", [State((("B", 0),), NEGATIVE)]), "side state B=1 is not a state of the arc"),
    (Arc(CELL, "A", "Y", [State((("B", 1),), NEGATIVE), State((("B", 0),), NEGATIVE)]),
     "4 surfaces, not the 8 of the arc"),
    (Arc(CELL, "A", "Y", [State((("B", 1),), POSITIVE)]), "senses negative_unate, where the arc has positive_unate"),
    (Arc(CELL, "B", "Y", [State((("A", 1),), NEGATIVE)]), "the arcs of sky130_fd_sc_hd__nand2_4 differ"),
])
def test_model_file_that_differs_from_the_logic_fails(tmp_path, monkeypatch, logic, message):
    path, _ = model_file(tmp_path, monkeypatch, logic=logic)
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.results_from_model(path, [CELL], "tt", None)


def test_cell_missing_from_the_model_file_fails(tmp_path, monkeypatch):
    path, _ = model_file(tmp_path, monkeypatch)
    with pytest.raises(characterise.CharacteriseError, match="sky130_fd_sc_hd__inv_1 is not in the model file"):
        characterise.results_from_model(path, ["sky130_fd_sc_hd__inv_1"], "tt", None)


def test_cut_model_file_fails(tmp_path, monkeypatch):
    path, _ = model_file(tmp_path, monkeypatch)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(ModelFileError, match="not a model file"):
        characterise.results_from_model(path, [CELL], "tt", None)


# written library

def test_missed_arc_is_left_out_of_the_library():
    passing = sampled_result()
    missing = sampled_result(Arc(CELL, "B", "Y", [State((("A", 1),), NEGATIVE)]))
    for result, error in ((passing, 0.5), (missing, 1.2)):
        result.held_out = [judged(error)]
    data = written([missing, passing])
    model = characterise.library_model(data["cells"], "tt")
    timings = [t for pin in model.cells[0].pins if isinstance(pin, liberty.OutputPin) for t in pin.timings]
    assert [t.related_pin for t in timings] == ["A"]
    assert data["cells"][0]["arcs"][0]["misses"] == {NEGATIVE: "2.40 ps (4.8 %, 1.20x) at 0.2 ns and 0.01 pF, "
                                                                  "held-out, surrogate, delay"}
    assert data["cells"][0]["arcs"][1]["misses"] == {}


def judged(ratio: float) -> dict:
    return {"sense": NEGATIVE, "ratio": ratio, "what": "delay", "error_ns": 0.002 * ratio, "ngspice": 0.05,
            "slew": 0.2, "load": 0.01, "where": "held-out", "model": "surrogate"}


def test_cell_with_no_arc_left_is_left_out_whole():
    missing = sampled_result(Arc(CELL, "B", "Y", [State((("A", 1),), NEGATIVE)]))
    missing.held_out = [judged(1.01)]
    assert characterise.library_model(written([missing])["cells"], "tt").cells == []


# a multi-state arc's table

class Crossing:
    def __init__(self, function):
        self.fit = type("Fit", (), {"surface": type("Surface", (), {"predict": staticmethod(function)})()})()


@pytest.mark.parametrize("swap", [False, True])
def test_written_table_is_the_pointwise_slowest_state(swap):
    arc = two_state_arc()
    steep = lambda s, c: 0.1 + 0.2 * np.asarray(s) + 3 * np.asarray(c)
    flat = lambda s, c: 0.15 + 0.05 * np.asarray(s) + 2 * np.asarray(c)
    first, second = (flat, steep) if swap else (steep, flat)

    class TwoStates:
        surfaces = {(n, edge, quantity): Crossing(function)
                    for n, function in enumerate((first, second)) for edge in ("rise", "fall")
                    for quantity in ("delay", "slew")}

    result = ArcResult(arc, TwoStates())
    tables = characterise.group_tables(result, SLEWS, LOADS)
    grid_s, grid_l = np.meshgrid(SLEWS, LOADS, indexing="ij")
    expected = np.maximum(steep(grid_s, grid_l), flat(grid_s, grid_l))
    assert (steep(grid_s, grid_l) > flat(grid_s, grid_l)).any() and (steep(grid_s, grid_l) < flat(grid_s, grid_l)).any()
    for name in TABLE_NAMES:
        assert np.array_equal(tables[(NEGATIVE, name)], expected)
