"""NLDM Liberty writer and the table lookup that OpenSTA applies to it."""

import bisect
import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.types import Attribute, CellGroup, EscapedString, Group

from nudge.kit import Conventions, Corner

TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# pg pins as the kit's own Liberty writes them
PG_PINS = (
    ("VPWR", [("pg_type", "primary_power"), ("related_bias_pin", "VPB"), ("voltage_name", "VPWR")]),
    ("VGND", [("pg_type", "primary_ground"), ("related_bias_pin", "VNB"), ("voltage_name", "VGND")]),
    ("VPB", [("pg_type", "nwell"), ("physical_connection", "device_layer"), ("voltage_name", "VPB")]),
    ("VNB", [("pg_type", "pwell"), ("physical_connection", "device_layer"), ("voltage_name", "VNB")]),
)


@dataclass
class InputPin:
    name: str
    rise_capacitance: float
    fall_capacitance: float


@dataclass
class TimingModel:
    related_pin: str
    timing_sense: str
    slews: list[float]
    loads: list[float]
    cell_rise: np.ndarray
    cell_fall: np.ndarray
    rise_transition: np.ndarray
    fall_transition: np.ndarray


@dataclass
class OutputPin:
    name: str
    function: str
    max_capacitance: float
    timings: list[TimingModel]


@dataclass
class CellModel:
    name: str
    area: float
    pins: list[InputPin | OutputPin]


@dataclass
class LibraryModel:
    name: str
    conventions: Conventions
    corner: Corner
    cells: list[CellModel]


def number(value: float) -> str:
    # Six decimals resolve 1 fs and 1 aF, well below what characterisation can tell apart.
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"cannot write {value} to Liberty")
    text = f"{value:.6f}".rstrip("0")
    if text.endswith("."):
        text += "0"
    return "0.0" if text == "-0.0" else text


def _numbers(values) -> str:
    return ", ".join(number(value) for value in values)


def template_name(rows: int, columns: int) -> str:
    return f"delay_template_{rows}x{columns}"


# checks

def _check_axis(values, what: str, where: str) -> None:
    if len(values) < 1:
        raise ValueError(f"{where}: {what} is empty")

    # checked as written, since two close points can print the same
    written = [float(number(value)) for value in values]
    if any(b <= a for a, b in zip(written, written[1:])):
        raise ValueError(f"{where}: {what} is not strictly increasing as written: {_numbers(values)}")


def _check_cell(cell: CellModel) -> None:
    names = [pin.name for pin in cell.pins]
    if len(set(names)) != len(names):
        raise ValueError(f"cell {cell.name}: pin names repeat: {names}")
    inputs = {pin.name for pin in cell.pins if isinstance(pin, InputPin)}

    for pin in cell.pins:
        if not isinstance(pin, OutputPin):
            continue
        for timing in pin.timings:
            where = f"cell {cell.name} pin {pin.name} arc from {timing.related_pin}"
            if timing.related_pin not in inputs:
                raise ValueError(f"{where}: {timing.related_pin} is not an input pin of the cell")
            if timing.timing_sense not in TIMING_SENSES:
                raise ValueError(f"{where}: timing_sense {timing.timing_sense} is not one of {TIMING_SENSES}")
            _check_axis(timing.slews, "slews", where)
            _check_axis(timing.loads, "loads", where)
            shape = (len(timing.slews), len(timing.loads))
            for table in TABLES:
                values = np.asarray(getattr(timing, table), dtype=float)
                if values.shape != shape:
                    raise ValueError(f"{where}: {table} has shape {values.shape}, grid is {shape}")
                if not np.isfinite(values).all():
                    raise ValueError(f"{where}: {table} holds values that are not finite")


def _check_library(model: LibraryModel) -> None:
    conventions = model.conventions

    # The data model is in ns and pF; other kit units would mislabel every table.
    scale, unit = conventions.capacitive_load_unit
    if conventions.time_unit.lower() != "1ns" or scale != 1.0 or unit.lower() != "pf":
        raise ValueError(f"library {model.name}: kit units {conventions.time_unit} and "
                         f"{scale} {unit} are not 1ns and 1 pf")
    if (abs(conventions.nom_voltage - model.corner.vdd) > 1e-9
            or abs(conventions.nom_temperature - model.corner.temperature) > 1e-9):
        raise ValueError(f"library {model.name}: conventions are for {conventions.nom_voltage} V, "
                         f"{conventions.nom_temperature} C, corner {model.corner.name} is "
                         f"{model.corner.vdd} V, {model.corner.temperature} C")
    supplies = {name for name, _ in conventions.voltage_map}
    missing = [name for name, _ in PG_PINS if name not in supplies]
    if missing:
        raise ValueError(f"library {model.name}: voltage_map lacks {', '.join(missing)}")

    names = [cell.name for cell in model.cells]
    if len(set(names)) != len(names):
        raise ValueError(f"library {model.name}: cell names repeat")
    for cell in model.cells:
        _check_cell(cell)


# groups

def _header(model: LibraryModel) -> list[Attribute]:
    conventions = model.conventions
    scale, unit = conventions.capacitive_load_unit
    attributes = [
        Attribute("delay_model", EscapedString("table_lookup")),
        Attribute("time_unit", EscapedString(conventions.time_unit)),
        Attribute("voltage_unit", EscapedString(conventions.voltage_unit)),
        Attribute("current_unit", EscapedString(conventions.current_unit)),
        Attribute("leakage_power_unit", EscapedString(conventions.leakage_power_unit)),
        Attribute("pulling_resistance_unit", EscapedString(conventions.pulling_resistance_unit)),
        Attribute("capacitive_load_unit", [number(scale), unit]),
    ]
    for name in (
        "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature",
    ):
        attributes.append(Attribute(name, number(getattr(conventions, name))))
    for name, voltage in conventions.voltage_map:
        attributes.append(Attribute("voltage_map", [name, number(voltage)]))
    attributes.append(Attribute("default_operating_conditions",
                                EscapedString(conventions.default_operating_conditions)))
    return attributes


def _operating_conditions(conventions: Conventions) -> list[Group]:
    groups = []
    for condition in conventions.operating_conditions:
        attributes = [
            Attribute("process", number(condition.process)),
            Attribute("voltage", number(condition.voltage)),
            Attribute("temperature", number(condition.temperature)),
        ]
        if condition.tree_type is not None:
            attributes.append(Attribute("tree_type", EscapedString(condition.tree_type)))
        groups.append(Group("operating_conditions", args=[EscapedString(condition.name)],
                            attributes=attributes))
    return groups


def _templates(model: LibraryModel) -> list[Group]:
    # Index values of a template are placeholders, as in the kit; every table states its own.
    shapes = []
    for cell in model.cells:
        for pin in cell.pins:
            if not isinstance(pin, OutputPin):
                continue
            for timing in pin.timings:
                shape = (len(timing.slews), len(timing.loads))
                if shape not in shapes:
                    shapes.append(shape)
    groups = []
    for rows, columns in shapes:
        groups.append(Group(
            "lu_table_template",
            args=[EscapedString(template_name(rows, columns))],
            attributes=[
                Attribute("variable_1", EscapedString("input_net_transition")),
                Attribute("variable_2", EscapedString("total_output_net_capacitance")),
                Attribute("index_1", [EscapedString(_numbers(range(1, rows + 1)))]),
                Attribute("index_2", [EscapedString(_numbers(range(1, columns + 1)))]),
            ],
        ))
    return groups


def _table(name: str, timing: TimingModel) -> Group:
    values = np.asarray(getattr(timing, name), dtype=float)
    return Group(
        name,
        args=[EscapedString(template_name(len(timing.slews), len(timing.loads)))],
        attributes=[
            Attribute("index_1", [EscapedString(_numbers(timing.slews))]),
            Attribute("index_2", [EscapedString(_numbers(timing.loads))]),
            Attribute("values", [EscapedString(_numbers(row)) for row in values]),
        ],
    )


def _timing(timing: TimingModel) -> Group:
    return Group(
        "timing",
        attributes=[
            Attribute("related_pin", EscapedString(timing.related_pin)),
            Attribute("timing_sense", EscapedString(timing.timing_sense)),
            Attribute("timing_type", EscapedString("combinational")),
        ],
        groups=[_table(name, timing) for name in TABLES],
    )


def _supplies() -> list[Attribute]:
    return [
        Attribute("related_power_pin", EscapedString("VPWR")),
        Attribute("related_ground_pin", EscapedString("VGND")),
    ]


def _pin(pin: InputPin | OutputPin) -> Group:
    if isinstance(pin, InputPin):
        capacitance = (pin.rise_capacitance + pin.fall_capacitance) / 2
        return Group("pin", args=[EscapedString(pin.name)], attributes=[
            Attribute("direction", EscapedString("input")),
            Attribute("capacitance", number(capacitance)),
            Attribute("rise_capacitance", number(pin.rise_capacitance)),
            Attribute("fall_capacitance", number(pin.fall_capacitance)),
            *_supplies(),
        ])
    return Group(
        "pin",
        args=[EscapedString(pin.name)],
        attributes=[
            Attribute("direction", EscapedString("output")),
            Attribute("function", EscapedString(pin.function)),
            Attribute("max_capacitance", number(pin.max_capacitance)),
            *_supplies(),
        ],
        groups=[_timing(timing) for timing in pin.timings],
    )


def _cell(cell: CellModel) -> CellGroup:
    pg_pins = [
        Group("pg_pin", args=[EscapedString(name)],
              attributes=[Attribute(key, EscapedString(value)) for key, value in attributes])
        for name, attributes in PG_PINS
    ]
    return CellGroup(
        EscapedString(cell.name),
        attributes=[Attribute("area", number(cell.area))],
        sub_groups=pg_pins + [_pin(pin) for pin in cell.pins],
    )


def library_group(model: LibraryModel) -> Group:
    _check_library(model)
    return Group(
        "library",
        args=[EscapedString(model.name)],
        attributes=_header(model),
        groups=(_operating_conditions(model.conventions) + _templates(model)
                + [_cell(cell) for cell in model.cells]),
    )


def write_liberty(model: LibraryModel, path: str | os.PathLike, comment: str | None = None) -> str:
    text = str(library_group(model)) + "\n"
    if comment is not None:
        if "*/" in comment or "\n" in comment:
            raise ValueError("comment must be one line without '*/'")
        text = f"/* {comment} */\n" + text
    Path(path).write_text(text, encoding="utf-8", newline="\n")
    return text


# table lookup

def _axis_index(axis, value: float) -> int:
    # Below the axis the first interval is used, above it the last one, so
    # values outside the grid are extrapolated linearly as OpenSTA does.
    if len(axis) <= 1 or value <= axis[0]:
        return 0
    if value >= axis[-1]:
        return len(axis) - 2
    return bisect.bisect_right(axis, value) - 1


def _fraction(axis, index: int, value: float) -> float:
    low, high = axis[index], axis[index + 1]
    return (value - low) / (high - low)


def bilinear(slews, loads, table, slew: float, load: float) -> float:
    slews = [float(value) for value in slews]
    loads = [float(value) for value in loads]
    table = np.asarray(table, dtype=float)
    if table.shape != (len(slews), len(loads)):
        raise ValueError(f"table shape {table.shape} does not match grid {len(slews)}x{len(loads)}")

    # single-point axes
    if len(slews) == 1 and len(loads) == 1:
        return float(table[0, 0])
    if len(slews) == 1:
        j = _axis_index(loads, load)
        dx2 = _fraction(loads, j, load)
        return float((1 - dx2) * table[0, j] + dx2 * table[0, j + 1])
    if len(loads) == 1:
        i = _axis_index(slews, slew)
        dx1 = _fraction(slews, i, slew)
        return float((1 - dx1) * table[i, 0] + dx1 * table[i + 1, 0])

    i = _axis_index(slews, slew)
    j = _axis_index(loads, load)
    dx1 = _fraction(slews, i, slew)
    dx2 = _fraction(loads, j, load)
    return float((1 - dx1) * (1 - dx2) * table[i, j]
                 + dx1 * (1 - dx2) * table[i + 1, j]
                 + dx1 * dx2 * table[i + 1, j + 1]
                 + (1 - dx1) * dx2 * table[i, j + 1])
