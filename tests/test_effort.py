import math
from pathlib import Path

import numpy as np
import pytest

from nudge import effort
from nudge.edge import LINEAR
from nudge.effort import ArcSurfaces, EffortError, Entry, Model
from nudge.modelfile import ModelFileError

from test_effort_cli import model_data, write_model

INV = effort.REFERENCE
NAND = "sky130_fd_sc_hd__nand2_4"
BOUNDS = (0.01, 1.5, 0.0005, 0.5)

# capacitances in pF; rise and fall differ everywhere, so a swapped edge shows
CAP = {INV: {"A": {"rise": 0.0024, "fall": 0.0020}}, NAND: {"A": {"rise": 0.0094, "fall": 0.0080}}}
OUTPUT_CAP = {INV: {"Y": 0.0015}, NAND: {"Y": 0.0048}}


class Linear:
    """A surface that is linear in slew and load: value = base + per_pf * load + per_ns * slew (ns)."""

    def __init__(self, base, per_pf, per_ns):
        self.base, self.per_pf, self.per_ns = base, per_pf, per_ns

    def predict(self, slew, load):
        return self.base + self.per_pf * np.asarray(load, dtype=float) + self.per_ns * np.asarray(slew, dtype=float)


# inverter: rising output (falling input) slower than falling output
INV_STATES = {(): {
    "sense": "negative_unate",
    ("fall", "delay"): Linear(0.010, 7.0, 0.20),
    ("rise", "delay"): Linear(0.006, 4.0, 0.30),
    ("fall", "slew"): Linear(0.020, 9.0, 0.10),
    ("rise", "slew"): Linear(0.012, 5.0, 0.15),
}}
# two side states of one sense; each is the slowest for one output edge
NAND_STATES = {
    (("B", 1), ("C", 0)): {
        "sense": "negative_unate",
        ("fall", "delay"): Linear(0.012, 6.0, 0.25),
        ("rise", "delay"): Linear(0.009, 3.0, 0.35),
        ("fall", "slew"): Linear(0.020, 8.0, 0.1),
        ("rise", "slew"): Linear(0.015, 4.0, 0.1),
    },
    (("B", 1), ("C", 1)): {
        "sense": "negative_unate",
        ("fall", "delay"): Linear(0.014, 6.5, 0.25),
        ("rise", "delay"): Linear(0.008, 3.0, 0.35),
        ("fall", "slew"): Linear(0.020, 8.0, 0.1),
        ("rise", "slew"): Linear(0.015, 4.0, 0.1),
    },
}


def arc(cell, states, written=True, bounds=BOUNDS) -> ArcSurfaces:
    surfaces: dict = {}
    for state in states.values():
        for key, surface in state.items():
            if key != "sense":
                surfaces.setdefault((state["sense"], *key), []).append(surface)
    return ArcSurfaces(cell, "A", "Y", written, bounds, surfaces, states)


def model(inverter=True) -> Model:
    arcs = [arc(NAND, NAND_STATES)]
    if inverter:
        arcs.insert(0, arc(INV, INV_STATES))
    return Model(Path("model.json"), arcs, CAP, OUTPUT_CAP, LINEAR)


def test_reference_slews_against_a_hand_calculation():
    # s_rise = 0.020 + 9.0 * 4 * 0.0024 + 0.10 * s_fall and s_fall = 0.012 + 5.0 * 4 * 0.0020 + 0.15 * s_rise
    rise_base, fall_base = 0.020 + 9.0 * 4 * 0.0024, 0.012 + 5.0 * 4 * 0.0020
    rise = (rise_base + 0.10 * fall_base) / (1 - 0.10 * 0.15)
    fall = fall_base + 0.15 * rise
    slews = effort.reference_slews(model())
    assert slews["rise"] == pytest.approx(rise, rel=1e-9)
    assert slews["fall"] == pytest.approx(fall, rel=1e-9)


def test_reference_slews_are_each_the_output_slew_of_the_other():
    slews = effort.reference_slews(model())
    produced_rise = INV_STATES[()][("fall", "slew")].predict(slews["fall"], 4 * 0.0024)
    produced_fall = INV_STATES[()][("rise", "slew")].predict(slews["rise"], 4 * 0.0020)
    assert slews["rise"] == pytest.approx(float(produced_rise), abs=1e-9)
    assert slews["fall"] == pytest.approx(float(produced_fall), abs=1e-9)


def test_reference_slews_that_leave_the_range_fail():
    runaway = {(): dict(INV_STATES[()])}
    runaway[()][("fall", "slew")] = Linear(0.020, 9.0, 1.6)
    runaway[()][("rise", "slew")] = Linear(0.012, 5.0, 1.6)
    broken = Model(Path("model.json"), [arc(INV, runaway)], CAP, OUTPUT_CAP, LINEAR)
    with pytest.raises(EffortError, match="outside the sampled range"):
        effort.reference_slews(broken)


def test_missing_reference_inverter_fails():
    with pytest.raises(EffortError, match="reference inverter .* is not in the model file"):
        effort.derive(model(inverter=False))


def _entry(entries, cell, out_edge, state=None) -> Entry:
    found = [e for e in entries if e.cell == cell and e.output_edge == out_edge and state in (None, e.state)]
    assert len(found) == 1
    return found[0]


SLOW_RISE, SLOW_FALL = "B=1 C=1", "B=1 C=0"


def test_tau_g_p_and_slew_term_against_a_hand_calculation():
    slews, entries = effort.derive(model())
    # tau of a rising output: inv_1 slope for a falling input times inv_1's falling capacitance
    tau_rise = 7.0 * 0.0020
    tau_fall = 4.0 * 0.0024
    inverter = _entry(entries, INV, "rise")
    assert inverter.state == "no side inputs"
    assert inverter.tau_ps == pytest.approx(tau_rise * 1e3, rel=1e-9)
    assert inverter.g == pytest.approx(1.0, rel=1e-9)
    assert inverter.p == pytest.approx((0.010 + 0.20 * slews["fall"]) / tau_rise, rel=1e-9)

    # every state has its own row: rising output, falling input
    for state, base, per_pf in ((SLOW_FALL, 0.012, 6.0), (SLOW_RISE, 0.014, 6.5)):
        nand = _entry(entries, NAND, "rise", state)
        assert nand.input_edge == "fall"
        assert nand.c_in_ff == pytest.approx(8.0)
        assert nand.tau_ps == pytest.approx(tau_rise * 1e3, rel=1e-9)
        assert nand.g == pytest.approx(per_pf * 0.0080 / tau_rise, rel=1e-9)
        assert nand.p == pytest.approx((base + 0.25 * slews["fall"]) / tau_rise, rel=1e-9)
        assert nand.slew_term == pytest.approx(0.25, rel=1e-6)
        assert nand.line_error_pct == pytest.approx(0.0, abs=1e-9)

    # falling output, rising input
    for state, base in ((SLOW_FALL, 0.009), (SLOW_RISE, 0.008)):
        nand = _entry(entries, NAND, "fall", state)
        assert nand.input_edge == "rise"
        assert nand.c_in_ff == pytest.approx(9.4)
        assert nand.c_out_ff == pytest.approx(4.8)
        assert nand.g == pytest.approx(3.0 * 0.0094 / tau_fall, rel=1e-9)
        assert nand.p == pytest.approx((base + 0.35 * slews["rise"]) / tau_fall, rel=1e-9)


def test_h_against_a_hand_calculation_at_nand2_4_a():
    _, entries = effort.derive(model())
    rising, falling = _entry(entries, NAND, "rise", SLOW_RISE), _entry(entries, NAND, "fall", SLOW_FALL)
    # 20 fF on Y: a rising output is caused by a falling A of 8.0 fF, a falling one by a rising A of 9.4 fF
    assert effort.electrical_effort(20.0, rising) == pytest.approx(2.5, rel=1e-12)
    assert effort.electrical_effort(20.0, falling) == pytest.approx(20.0 / 9.4, rel=1e-12)
    # and the stage delay is tau (g h + p)
    assert effort.le_delay(rising, 20.0) == pytest.approx(rising.tau_ps * (rising.g * 2.5 + rising.p), rel=1e-12)


def test_missed_reference_inverter_stops_the_derivation():
    missed = Model(Path("model.json"), [arc(INV, INV_STATES, written=False), arc(NAND, NAND_STATES)], CAP, OUTPUT_CAP, LINEAR)
    with pytest.raises(EffortError, match="reference inverter .* missed its bound"):
        effort.derive(missed)


def test_line_against_a_hand_calculation_on_unequal_points():
    intercept, slope = effort.line([1.0, 2.0, 4.0], [3.0, 5.0, 9.0])
    assert (intercept, slope) == (pytest.approx(1.0), pytest.approx(2.0))
    # relative weights: the point at 1 (value 2) pulls four times harder than the one at 2 (value 4)
    weight = np.array([1 / 4, 1 / 16, 1 / 100])
    x, y = np.array([1.0, 2.0, 3.0]), np.array([2.0, 4.0, 10.0])
    design = np.vstack([np.ones(3), x]).T * np.sqrt(weight)[:, None]
    expected = np.linalg.lstsq(design, y * np.sqrt(weight), rcond=None)[0]
    assert effort.line(x, y) == (pytest.approx(expected[0]), pytest.approx(expected[1]))


@pytest.mark.parametrize("x, y, problem", [
    ([1.0], [1.0], "two distinct"),
    ([2.0, 2.0], [1.0, 3.0], "two distinct"),
    ([1.0, 2.0], [1.0, -1.0], "positive delays"),
])
def test_line_refuses_what_it_cannot_fit(x, y, problem):
    with pytest.raises(EffortError, match=problem):
        effort.line(x, y)


def test_loads_past_the_sampled_range_fail():
    small = Model(Path("model.json"), [arc(INV, INV_STATES, bounds=(0.01, 1.5, 0.0005, 0.015)),
                                       arc(NAND, NAND_STATES)], CAP, OUTPUT_CAP, LINEAR)
    with pytest.raises(EffortError, match="leave the sampled range"):
        effort.derive(small)


# effort table

def test_table_round_trip_keeps_six_digits():
    _, entries = effort.derive(model())
    back = effort.parse_table(effort.table_text(entries), "table")
    assert [e.key for e in back] == [e.key for e in entries]
    for written, read in zip(entries, back):
        assert read.tau_ps == pytest.approx(written.tau_ps, rel=1e-5)
        assert read.g == pytest.approx(written.g, rel=1e-5)


def _text():
    _, entries = effort.derive(model())
    return effort.table_text(entries)


@pytest.mark.parametrize("change, problem", [
    (lambda t: "", "empty"),
    (lambda t: t.replace("tau_ps", "tau"), "header"),
    (lambda t: t.replace("negative_unate,rise,fall", "negative_unate,rise,rise", 1), "not an arc edge"),
    (lambda t: t.replace(",no side inputs,", ", ,", 1), "the state is empty"),
    (lambda t: t.replace(",A,Y,", ",A,Y,x,", 1), "fields where the header has"),
    (lambda t: t + t.splitlines()[1] + "\n", "a second row"),
])
def test_garbled_table_fails(change, problem):
    with pytest.raises(EffortError, match=problem):
        effort.parse_table(change(_text()), "table")


def test_non_number_and_non_positive_values_fail():
    header, first = _text().splitlines()[:2]
    fields = first.split(",")
    column = {name: number for number, name in enumerate(header.split(","))}
    for name, bad, problem in [("tau_ps", "fast", "could not convert"), ("tau_ps", "-3.1", "tau_ps is -3.1, not positive"),
                               ("c_in_ff", "0", "c_in_ff is 0"), ("g", "nan", "not a finite number")]:
        changed = list(fields)
        changed[column[name]] = bad
        with pytest.raises(EffortError, match=problem):
            effort.parse_table(f"{header}\n{','.join(changed)}\n", "table")


def test_missing_table_fails(tmp_path):
    with pytest.raises(EffortError, match="effort table not found"):
        effort.read_table(tmp_path / "effort_tt.csv")


# model file

def test_missing_or_garbled_model_file_fails(tmp_path):
    with pytest.raises(ModelFileError, match="model file not found"):
        effort.read_model(tmp_path / "none.json", "tt")
    path = tmp_path / "model.json"
    path.write_text("{")
    with pytest.raises(ModelFileError, match="not a model file"):
        effort.read_model(path, "tt")
    data = model_data()
    data["cells"][0]["capacitance"]["A"]["fall"] = -1
    write_model(tmp_path, data)
    with pytest.raises(ModelFileError, match=r"\) capacitance A fall is -1, not a positive number"):
        effort.read_model(path, "tt")
    data = model_data()
    data["corner"] = "ss"
    write_model(tmp_path, data)
    with pytest.raises(ModelFileError, match="holds corner ss, not tt"):
        effort.read_model(path, "tt")


def test_model_file_gives_its_surfaces_and_capacitances(tmp_path):
    found = effort.read_model(write_model(tmp_path, model_data()), "tt")
    assert found.capacitance[NAND] == {"A": {"rise": 0.0023, "fall": 0.0021}, "B": {"rise": 0.0023, "fall": 0.0021}}
    assert found.output_capacitance[INV] == {"Y": 0.0017}
    nand = found.arcs[1]
    assert (nand.cell, nand.pin, nand.output, nand.written) == (NAND, "A", "Y", True)
    assert list(nand.states) == [(("B", 1),)] and nand.states[(("B", 1),)]["sense"] == "negative_unate"
    assert len(nand.of("negative_unate", "rise", "delay")) == 1


def test_unwritten_arcs_get_no_entry():
    held_back = Model(Path("model.json"), [arc(INV, INV_STATES), arc(NAND, NAND_STATES, written=False)],
                      CAP, OUTPUT_CAP, LINEAR)
    _, entries = effort.derive(held_back)
    assert {e.cell for e in entries} == {INV}
    assert not math.isnan(entries[0].tau_ps)
