import dataclasses

import numpy as np
import pytest

from nudge.edge import LINEAR
from nudge import logic, measure
from nudge.characterise import REDRAW_SHARE, group_value, held_out_points
from nudge.kit import Conventions, OperatingConditions
from nudge.measure import Thresholds
from nudge.runner import SimulationError
from nudge.sampler import log_grid
from test_rows import ARC, CONTEXT, ROW, Scripted

CONVENTIONS = Conventions(
    time_unit="1ns",
    capacitive_load_unit=(1.0, "pf"),
    voltage_unit="1V",
    current_unit="1mA",
    leakage_power_unit="1nW",
    pulling_resistance_unit="1kohm",
    input_threshold_pct_rise=50.0,
    input_threshold_pct_fall=50.0,
    output_threshold_pct_rise=50.0,
    output_threshold_pct_fall=50.0,
    slew_lower_threshold_pct_rise=20.0,
    slew_lower_threshold_pct_fall=20.0,
    slew_upper_threshold_pct_rise=80.0,
    slew_upper_threshold_pct_fall=80.0,
    slew_derate_from_library=1.0,
    nom_process=1.0,
    nom_voltage=1.8,
    nom_temperature=25.0,
    operating_conditions=(OperatingConditions("probe", 1.0, 1.8, 25.0, None),),
    default_operating_conditions="probe",
    voltage_map=(("VPWR", 1.8), ("VGND", 0.0)),
)


def thresholds(**changes):
    return Thresholds(dataclasses.replace(CONVENTIONS, **changes), 1.8, LINEAR)


# thresholds

def test_ramp():
    assert thresholds().ramp(0.6, "rise") == pytest.approx(1.0)
    assert thresholds().ramp(0.6, "fall") == pytest.approx(1.0)


def test_offset():
    assert thresholds().offset("rise") == pytest.approx(1 / 1.2)
    assert thresholds().offset("fall") == pytest.approx(1 / 1.2)


def test_offset_with_lower_fall_threshold():
    assert thresholds(input_threshold_pct_fall=40.0).offset("fall") == pytest.approx(0.6 / 0.6)
    assert thresholds(input_threshold_pct_fall=40.0).offset("rise") == pytest.approx(1 / 1.2)


def test_slew_levels():
    assert thresholds().slew_levels("rise") == pytest.approx((0.36, 1.44))
    assert thresholds().slew_levels("fall") == pytest.approx((1.44, 0.36))


def test_input_and_output_levels():
    found = thresholds(input_threshold_pct_rise=40.0, output_threshold_pct_fall=60.0)
    assert found.input_level("rise") == pytest.approx(0.72)
    assert found.output_level("fall") == pytest.approx(1.08)


def test_table_slew_divides_by_derate():
    assert thresholds().table_slew(0.3) == pytest.approx(0.3)
    assert thresholds(slew_derate_from_library=0.5).table_slew(0.3) == pytest.approx(0.6)


def test_ramp_with_derate():
    assert thresholds(slew_derate_from_library=0.5).ramp(0.6, "rise") == pytest.approx(0.5)


# reruns

def test_reruns_are_numbered_from_one():
    # a missing crossing first, then a slew too fine for the step
    runner = Scripted([["row 0  "], ["row 0 3e-11 4e-12"], ["row 0 3e-11 4e-12"]])
    measure.measure_rows(runner, CONTEXT, ARC, [ROW], "round 1", lambda row: (0.03, 0.04))

    names = [job.name for job in runner.jobs]
    assert names == [f"sky130_fd_sc_hd__inv_1/tt A->Y round 1{rerun}" for rerun in ("", " rerun 1", " rerun 2")]
    assert runner.decks[1].splitlines()[0] == "* sky130_fd_sc_hd__inv_1 A->Y arc, tt, round round 1 rerun 1"


def test_second_miss_names_the_first_rerun():
    runner = Scripted([["row 0  "], ["row 0  "]])
    with pytest.raises(SimulationError, match=r"^sky130_fd_sc_hd__inv_1/tt A->Y round 1 rerun 1: no crossing"):
        measure.measure_rows(runner, CONTEXT, ARC, [ROW], "round 1", lambda row: (0.03, 0.04))


# held-out points

BOUNDS = (0.01, 1.5, 0.0005, 0.16)
GRIDS = [(log_grid(0.01, 1.5), log_grid(0.0005, 0.16)), (log_grid(0.01, 1.5, 8), log_grid(0.0005, 0.16, 8))]


def test_held_out_same_name():
    assert held_out_points("inv_1/A-Y/tt", BOUNDS, GRIDS) == held_out_points("inv_1/A-Y/tt", BOUNDS, GRIDS)


def test_held_out_other_name():
    assert held_out_points("inv_1/A-Y/tt", BOUNDS, GRIDS) != held_out_points("inv_1/A-Y/ss", BOUNDS, GRIDS)


@pytest.mark.parametrize("count", [1, 8, 20])
def test_held_out_count(count):
    assert len(held_out_points("nand2_4/B-Y/tt", BOUNDS, GRIDS, count)) == count


def test_held_out_away_from_grid_lines():
    points = held_out_points("fa_1/CIN-SUM/tt", BOUNDS, GRIDS, 40)
    for slew, load in points:
        assert BOUNDS[0] <= slew <= BOUNDS[1]
        assert BOUNDS[2] <= load <= BOUNDS[3]
        for slews, loads in GRIDS:
            for value, axis in ((slew, slews), (load, loads)):
                step = np.log(axis[1]) - np.log(axis[0])
                assert np.min(np.abs(np.log(axis) - np.log(value))) >= REDRAW_SHARE * step


# group value

def arc():
    states = [logic.State((("B", 0),), logic.NEGATIVE), logic.State((("B", 1),), logic.NEGATIVE),
              logic.State((("C", 1),), logic.POSITIVE)]
    return logic.Arc("probe", "A", "Y", states)


def values(first, second):
    found = {}
    for number, table in enumerate((first, second, [9.0, 9.0])):
        for edge in ("rise", "fall"):
            for quantity in ("delay", "slew"):
                found[(number, edge, quantity)] = np.array(table)
    return found


@pytest.mark.parametrize("first, second", [([1.0, 3.0], [2.0, 1.0]), ([2.0, 1.0], [1.0, 3.0])])
def test_group_value_is_pointwise_maximum(first, second):
    found = group_value(values(first, second), arc(), logic.NEGATIVE, "fall", "delay")
    assert found.tolist() == [2.0, 3.0]


def test_group_value_reads_matching_input_edge():
    found = values([1.0, 1.0], [1.0, 1.0])
    found[(0, "rise", "slew")] = np.array([5.0, 5.0])
    assert group_value(found, arc(), logic.NEGATIVE, "fall", "slew").tolist() == [5.0, 5.0]
    assert group_value(found, arc(), logic.NEGATIVE, "rise", "slew").tolist() == [1.0, 1.0]


def test_group_value_single_state():
    found = group_value(values([1.0, 3.0], [2.0, 1.0]), arc(), logic.POSITIVE, "rise", "delay")
    assert found.tolist() == [9.0, 9.0]
