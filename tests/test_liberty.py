import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from nudge import kit
from nudge.liberty import (CellModel, InputPin, LibraryModel, OutputPin, TimingModel,
                           bilinear, number, write_liberty)

# made-up grid and tables, not kit data
SLEWS = [0.02, 0.2, 1.0]
LOADS = [0.001, 0.01, 0.1]
DELAY = np.array([
    [0.0151, 0.0263, 0.1375],
    [0.0312, 0.0438, 0.1544],
    [0.0927, 0.1086, 0.2219],
])

# 3x4 table for the lookup checks; every corner value differs
LOOKUP_SLEWS = [0.02, 0.1, 0.5]
LOOKUP_LOADS = [0.001, 0.004, 0.016, 0.064]
LOOKUP_TABLE = np.array([
    [0.011, 0.017, 0.036, 0.110],
    [0.019, 0.026, 0.047, 0.125],
    [0.052, 0.063, 0.091, 0.178],
])

WARNING = re.compile(r"\b(warning|error)\b", re.IGNORECASE)


def timing(related_pin, sense, slews=SLEWS, loads=LOADS, table=DELAY):
    return TimingModel(
        related_pin=related_pin,
        timing_sense=sense,
        slews=list(slews),
        loads=list(loads),
        cell_rise=table,
        cell_fall=table + 0.002,
        rise_transition=table * 2,
        fall_transition=table * 1.5,
    )


def inverter(slews=SLEWS, loads=LOADS, table=DELAY) -> CellModel:
    return CellModel("sky130_fd_sc_hd__inv_1", 3.7536, [
        InputPin("A", rise_capacitance=0.0024, fall_capacitance=0.0022),
        OutputPin("Y", "!A", max_capacitance=0.1, timings=[timing("A", "negative_unate", slews, loads, table)]),
    ])


def nand() -> CellModel:
    return CellModel("probe_nand2", 4.5, [
        InputPin("B", rise_capacitance=0.0031, fall_capacitance=0.0029),
        InputPin("A", rise_capacitance=0.0027, fall_capacitance=0.0025),
        OutputPin("Y", "!(A&B)", max_capacitance=0.08, timings=[
            timing("B", "negative_unate"),
            timing("A", "negative_unate", table=DELAY + 0.001),
        ]),
    ])


def library(cells) -> LibraryModel:
    return LibraryModel("probe_tt", kit.read_conventions("tt"), kit.corner("tt"), cells)


def table_values(table) -> np.ndarray:
    return np.array([[float(item) for item in str(row.value).split(",")] for row in table["values"]])


def index_values(table, name) -> list[float]:
    (text,) = table[name]
    return [float(item) for item in str(text.value).split(",")]


def run(command: list[str]) -> str:
    assert shutil.which(command[0]), f"{command[0]} is not on PATH"
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return output


# number format

def test_number_format():
    assert number(1.8) == "1.8"
    assert number(25) == "25.0"
    assert number(0.0123456789) == "0.012346"
    assert number(-1e-9) == "0.0"
    with pytest.raises(ValueError):
        number(float("nan"))


# round trip

def test_round_trip(tmp_path):
    path = tmp_path / "probe.lib"
    model = library([inverter()])
    text = write_liberty(model, path, comment="written by the nudge test suite")
    assert path.read_text() == text
    assert text.splitlines()[0] == "/* written by the nudge test suite */"

    parsed = parse_liberty(text)
    conventions = model.conventions

    # header
    assert parsed["delay_model"] == "table_lookup"
    assert parsed["time_unit"] == conventions.time_unit
    assert parsed["slew_upper_threshold_pct_rise"] == conventions.slew_upper_threshold_pct_rise
    assert parsed["default_operating_conditions"] == conventions.default_operating_conditions
    assert kit.read_conventions("tt", path=path) == conventions

    template = parsed.get_group("lu_table_template", "delay_template_3x3")
    assert template["variable_1"] == "input_net_transition"
    assert template["variable_2"] == "total_output_net_capacitance"

    # cell
    cell = parsed.get_group("cell", "sky130_fd_sc_hd__inv_1")
    assert cell["area"] == pytest.approx(3.7536)
    pg_types = {str(group.args[0].value): group["pg_type"] for group in cell.get_groups("pg_pin")}
    assert pg_types == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    assert cell.get_group("pg_pin", "VPWR")["related_bias_pin"] == "VPB"
    assert cell.get_group("pg_pin", "VGND")["related_bias_pin"] == "VNB"

    pin_a = cell.get_group("pin", "A")
    assert pin_a["direction"] == "input"
    assert pin_a["capacitance"] == pytest.approx(0.0023)
    assert pin_a["rise_capacitance"] == pytest.approx(0.0024)
    assert pin_a["fall_capacitance"] == pytest.approx(0.0022)
    assert pin_a["related_power_pin"] == "VPWR"
    assert pin_a["related_ground_pin"] == "VGND"

    pin_y = cell.get_group("pin", "Y")
    assert pin_y["direction"] == "output"
    assert pin_y["function"] == "!A"
    assert pin_y["max_capacitance"] == pytest.approx(0.1)
    assert pin_y["related_power_pin"] == "VPWR"

    # timing
    arc = pin_y.get_group("timing")
    assert arc["related_pin"] == "A"
    assert arc["timing_sense"] == "negative_unate"
    assert arc["timing_type"] == "combinational"
    expected = model.cells[0].pins[1].timings[0]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = arc.get_group(name)
        assert table.args[0] == "delay_template_3x3"
        assert index_values(table, "index_1") == pytest.approx(SLEWS, abs=1e-9)
        assert index_values(table, "index_2") == pytest.approx(LOADS, abs=1e-9)
        np.testing.assert_allclose(table_values(table), getattr(expected, name), rtol=0, atol=1e-9)


def test_order_is_kept(tmp_path):
    text = write_liberty(library([nand(), inverter()]), tmp_path / "probe.lib")
    parsed = parse_liberty(text)

    assert [group.args[0] for group in parsed.get_groups("cell")] == ["probe_nand2", "sky130_fd_sc_hd__inv_1"]
    cell = parsed.get_group("cell", "probe_nand2")
    assert [group.args[0] for group in cell.get_groups("pin")] == ["B", "A", "Y"]
    arcs = cell.get_group("pin", "Y").get_groups("timing")
    assert [arc["related_pin"] for arc in arcs] == ["B", "A"]


def test_byte_identical(tmp_path):
    first = tmp_path / "first.lib"
    second = tmp_path / "second.lib"
    write_liberty(library([nand(), inverter()]), first, comment="probe")
    write_liberty(library([nand(), inverter()]), second, comment="probe")
    assert first.read_bytes() == second.read_bytes()


# refused models

def test_table_shape_must_match_grid(tmp_path):
    cell = inverter()
    cell.pins[1].timings[0].cell_fall = DELAY[:, :2]
    with pytest.raises(ValueError, match="cell_fall has shape"):
        write_liberty(library([cell]), tmp_path / "probe.lib")


def test_related_pin_must_be_input(tmp_path):
    cell = inverter()
    cell.pins[1].timings[0].related_pin = "B"
    with pytest.raises(ValueError, match="B is not an input pin"):
        write_liberty(library([cell]), tmp_path / "probe.lib")


def test_grid_must_increase_as_written(tmp_path):
    cell = inverter()
    cell.pins[1].timings[0].loads = [0.001, 0.0010000001, 0.1]
    with pytest.raises(ValueError, match="loads is not strictly increasing"):
        write_liberty(library([cell]), tmp_path / "probe.lib")


def test_conventions_must_match_corner(tmp_path):
    model = LibraryModel("probe_ss", kit.read_conventions("tt"), kit.corner("ss"), [inverter()])
    with pytest.raises(ValueError, match="corner ss"):
        write_liberty(model, tmp_path / "probe.lib")


# readers

def test_sta_reads_library(tmp_path):
    path = tmp_path / "probe.lib"
    write_liberty(library([nand(), inverter()]), path)
    script = tmp_path / "read.tcl"
    script.write_text(f'read_liberty {{{path}}}\nputs "cells [llength [get_lib_cells probe_tt/*]]"\n')

    output = run(["sta", "-no_init", "-exit", str(script)])
    assert not WARNING.search(output), output
    assert "cells 2" in output


def test_yosys_reads_library(tmp_path):
    path = tmp_path / "probe.lib"
    write_liberty(library([nand(), inverter()]), path)

    output = run(["yosys", "-p", f"read_liberty -lib {path}"])
    assert not WARNING.search(output), output
    assert "Imported 2 cell types" in output


# lookup

def through(x0, x1, y0, y1, x):
    slope = (y1 - y0) / (x1 - x0)
    return y0 + slope * (x - x0)


def test_bilinear_on_grid():
    for i, slew in enumerate(LOOKUP_SLEWS):
        for j, load in enumerate(LOOKUP_LOADS):
            assert bilinear(LOOKUP_SLEWS, LOOKUP_LOADS, LOOKUP_TABLE, slew, load) == pytest.approx(
                LOOKUP_TABLE[i, j], abs=1e-15)


@pytest.mark.parametrize("slew, load", [(0.3, 0.04), (0.05, 0.01), (0.45, 0.002)])
def test_bilinear_off_grid(slew, load):
    rows = [np.interp(load, LOOKUP_LOADS, row) for row in LOOKUP_TABLE]
    expected = np.interp(slew, LOOKUP_SLEWS, rows)
    found = bilinear(LOOKUP_SLEWS, LOOKUP_LOADS, LOOKUP_TABLE, slew, load)
    assert found == pytest.approx(expected, abs=1e-12)


def test_bilinear_extrapolates_from_edge_intervals():
    # above both axes: last interval of each
    s0, s1 = LOOKUP_SLEWS[1:]
    l0, l1 = LOOKUP_LOADS[2:]
    low = through(l0, l1, LOOKUP_TABLE[1, 2], LOOKUP_TABLE[1, 3], 0.1)
    high = through(l0, l1, LOOKUP_TABLE[2, 2], LOOKUP_TABLE[2, 3], 0.1)
    expected = through(s0, s1, low, high, 0.8)
    found = bilinear(LOOKUP_SLEWS, LOOKUP_LOADS, LOOKUP_TABLE, 0.8, 0.1)
    assert found == pytest.approx(expected, abs=1e-12)

    # below both axes: first interval of each
    s0, s1 = LOOKUP_SLEWS[:2]
    l0, l1 = LOOKUP_LOADS[:2]
    low = through(l0, l1, LOOKUP_TABLE[0, 0], LOOKUP_TABLE[0, 1], 0.0002)
    high = through(l0, l1, LOOKUP_TABLE[1, 0], LOOKUP_TABLE[1, 1], 0.0002)
    expected = through(s0, s1, low, high, 0.005)
    found = bilinear(LOOKUP_SLEWS, LOOKUP_LOADS, LOOKUP_TABLE, 0.005, 0.0002)
    assert found == pytest.approx(expected, abs=1e-12)


def test_bilinear_one_row_interpolates_along_the_loads():
    # the slew of a one-row table is ignored
    for slew in (0.1, 0.7):
        assert bilinear([0.1], [0.01, 0.03], [[2.0, 4.0]], slew, 0.02) == pytest.approx(3.0)


def test_bilinear_one_column_interpolates_along_the_slews():
    for load in (0.01, 0.05):
        assert bilinear([0.1, 0.3], [0.01], [[2.0], [4.0]], 0.2, load) == pytest.approx(3.0)


def test_bilinear_matches_sta(tmp_path):
    path = tmp_path / "probe.lib"
    cell = inverter(LOOKUP_SLEWS, LOOKUP_LOADS, LOOKUP_TABLE)
    write_liberty(library([cell]), path)
    netlist = tmp_path / "probe.v"
    netlist.write_text("module probe (a, y);\n  input a;\n  output y;\n"
                       "  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));\nendmodule\n")
    arc = cell.pins[1].timings[0]

    for slew, load in [(0.3, 0.04), (0.8, 0.1)]:
        script = tmp_path / "dcalc.tcl"
        script.write_text(
            f"read_liberty {{{path}}}\nread_verilog {{{netlist}}}\nlink_design probe\n"
            f"set_input_transition {slew} [get_ports a]\nset_load {load} [get_ports y]\n"
            "report_dcalc -from u1/A -to u1/Y -digits 8\n")
        output = run(["sta", "-no_init", "-exit", str(script)])

        # first table value of an arc is its delay, the second its slew
        falling, rising = output.split("A ^ -> Y v")[1].split("A v -> Y ^")
        fall_delay, fall_slew = (float(value) for value in re.findall(r"Table value = (\S+)", falling)[:2])
        rise_delay, rise_slew = (float(value) for value in re.findall(r"Table value = (\S+)", rising)[:2])

        for found, name in [(fall_delay, "cell_fall"), (fall_slew, "fall_transition"),
                            (rise_delay, "cell_rise"), (rise_slew, "rise_transition")]:
            expected = bilinear(arc.slews, arc.loads, getattr(arc, name), slew, load)
            assert found == pytest.approx(expected, rel=1e-5), name
