"""The surrogate model file, read and checked against its schema.

Every reader takes the file through load, which checks the whole file before any field is
used and stops at the first fault. The message names the file and the field by its path from
the top, with the cell and arc alongside for orientation.
"""

import json
import math
import re
from pathlib import Path

import numpy as np

from . import edge
from .kit import CORNERS
from .measure import EDGES, output_edge
from .surrogate import DEGREE, Surface

UNITS = {"time": "ns", "capacitance": "pF"}
SENSES = ("positive_unate", "negative_unate")
QUANTITIES = ("delay", "slew")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SHOWN = 60
RANGE_POINTS = 5


class ModelFileError(Exception):
    pass


def basis_size(breakpoints_x: list, breakpoints_y: list) -> int:
    """Coefficients of a surface: DEGREE + 1 + the interior breakpoints along each axis, as in coefficient_count."""
    return (DEGREE + 1 + len(breakpoints_x) - 2) * (DEGREE + 1 + len(breakpoints_y) - 2)


def state_text(side) -> str:
    return " ".join(f"{pin}={level}" for pin, level in side) or "no side inputs"


# places and values

class _Place:
    """A field of the file, named by its path from the top."""

    def __init__(self, where: str, path: str = "", name: str = ""):
        self.where = where
        self.path = path
        self.name = name

    def key(self, name) -> "_Place":
        return _Place(self.where, f"{self.path} {name}" if self.path else str(name), str(name))

    def item(self, index: int, label=None) -> "_Place":
        path = f"{self.path}[{index}]"
        return _Place(self.where, path if label is None else f"{path} ({label})", f"{self.name}[{index}]")

    def fail(self, text: str):
        raise ModelFileError(f"{self.where}: {self.path or 'the file'} {text}")


def _numbers(count: int) -> str:
    return f"{count} number" if count == 1 else f"{count} numbers"


def _show(value) -> str:
    text = json.dumps(value, default=repr)
    return text if len(text) <= SHOWN else text[:SHOWN - 3] + "..."


def _member(owner: dict, name: str, place: _Place):
    if name not in owner:
        place.key(name).fail("is missing")
    return owner[name], place.key(name)


def _object(value, place: _Place) -> dict:
    if not isinstance(value, dict):
        place.fail(f"is {_show(value)}, not an object")
    return value


def _list(value, place: _Place, empty: bool = False) -> list:
    if not isinstance(value, list):
        place.fail(f"is {_show(value)}, not a list")
    if not value and not empty:
        place.fail("is empty")
    return value


def _keyed(value, place: _Place, keys, what: str) -> dict:
    """An object whose keys are exactly the given ones."""
    value = _object(value, place)
    for key in keys:
        if key not in value:
            place.key(key).fail("is missing")
    for key in value:
        if key not in keys:
            place.fail(f"has {_show(key)}, which is not {what}")
    return value


def _finite(value, place: _Place) -> float:
    # bool is an int to Python, never a number to the file
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        place.fail(f"is {_show(value)}, not a number")
    try:
        number = float(value)
    except OverflowError:
        number = math.inf
    if not math.isfinite(number):
        place.fail(f"is {_show(value)}, not a finite number")
    return number


def _positive(value, place: _Place) -> float:
    number = _finite(value, place)
    if number <= 0:
        place.fail(f"is {_show(value)}, not a positive number")
    return number


def _non_negative(value, place: _Place) -> float:
    number = _finite(value, place)
    if number < 0:
        place.fail(f"is {_show(value)}, not a non-negative number")
    return number


def _count(value, place: _Place, minimum: int = 0) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        place.fail(f"is {_show(value)}, not a whole number")
    if value < minimum:
        place.fail(f"is {value}, not a whole number of at least {minimum}")
    return value


def _text(value, place: _Place) -> str:
    if not isinstance(value, str) or not value.strip():
        place.fail(f"is {_show(value)}, not a non-empty string")
    return value


def _choice(value, place: _Place, choices) -> str:
    if not isinstance(value, str) or value not in choices:
        place.fail(f"is {_show(value)}, not one of {', '.join(choices)}")
    return value


def _bool(value, place: _Place) -> bool:
    if not isinstance(value, bool):
        place.fail(f"is {_show(value)}, not true or false")
    return value


def _names(value, place: _Place, choices=None) -> list[str]:
    """A non-empty list of unique names, each one of choices when given."""
    first: dict = {}
    for index, item in enumerate(_list(value, place)):
        at = place.item(index)
        name = _text(item, at) if choices is None else _choice(item, at, choices)
        if name in first:
            at.fail(f"is {_show(name)}, like {place.item(first[name]).name}")
        first[name] = index
    return list(first)


def _increasing(value, place: _Place, number=_finite, length: int | None = None) -> list[float]:
    items = _list(value, place, empty=True)
    numbers = [number(item, place.item(index)) for index, item in enumerate(items)]
    if length is not None and len(numbers) != length:
        place.fail(f"holds {_numbers(len(numbers))}, where size gives {length}")
    if len(numbers) < 2:
        place.fail(f"holds {_numbers(len(numbers))}, not at least 2")
    for index in range(1, len(numbers)):
        if numbers[index] <= numbers[index - 1]:
            place.item(index).fail(f"is {_show(items[index])}, not above the {_show(items[index - 1])} before it")
    return numbers


def _point(value, place: _Place) -> tuple[int, int]:
    items = _list(value, place, empty=True)
    if len(items) != 2:
        place.fail(f"is {_show(value)}, not two grid indices")
    return _count(items[0], place.item(0)), _count(items[1], place.item(1))


# the schema

def check(data, where) -> None:
    """Every field of a model file against the schema; the first fault raises ModelFileError."""
    top = _Place(str(where))
    data = _object(data, top)
    _choice(*_member(data, "corner", top), tuple(CORNERS))
    units, place = _member(data, "units", top)
    if units != UNITS:
        place.fail(f"is {_show(units)}, not {_show(UNITS)}")
    record, place = _member(data, "edge", top)
    try:
        shape = edge.from_record(record, str(where)).name
    except edge.EdgeError as error:
        raise ModelFileError(str(error)) from None
    cells, place = _member(data, "cells", top)
    first: dict = {}
    for index, cell in enumerate(_list(cells, place)):
        name = _cell(cell, place, index, shape)
        if name in first:
            place.item(index, name).key("cell").fail(f"is {_show(name)}, like cells[{first[name]}]")
        first[name] = index


def _cell(cell, cells: _Place, index: int, shape: str) -> str:
    at = cells.item(index)
    cell = _object(cell, at)
    name = _text(*_member(cell, "cell", at))
    at = cells.item(index, name)
    inputs = _names(*_member(cell, "inputs", at))
    outputs = _outputs(*_member(cell, "outputs", at), inputs)

    # capacitances
    capacitance, place = _member(cell, "capacitance", at)
    for pin, edges in _keyed(capacitance, place, inputs, "an input of the cell").items():
        for edge, value in _keyed(edges, place.key(pin), EDGES, "rise or fall").items():
            _positive(value, place.key(pin).key(edge))
    capacitance, place = _member(cell, "output_capacitance", at)
    for pin, values in _keyed(capacitance, place, outputs, "an output of the cell").items():
        _member(_object(values, place.key(pin)), "capacitance", place.key(pin))
        for kind, value in values.items():
            _positive(value, place.key(pin).key(kind))

    # what the cell was made from
    provenance, place = _member(cell, "provenance", at)
    provenance = _object(provenance, place)
    for part in ("code", "kit", "netlist"):
        digest, digest_place = _member(provenance, part, place)
        if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]{64}", digest):
            digest_place.fail(f"is {_show(digest)}, not a sha256 digest")
    _text(*_member(provenance, "ngspice", place))
    _count(*_member(provenance, "cap", place), minimum=9)
    _count(*_member(provenance, "held_out", place), minimum=1)
    made, made_place = _member(provenance, "edge", place)
    if made != shape:
        made_place.fail(f"is {_show(made)}, where the file's edge is {_show(shape)}")

    arcs, place = _member(cell, "arcs", at)
    first: dict = {}
    for number, arc in enumerate(_list(arcs, place)):
        pair = _arc(arc, place, number, inputs, outputs)
        if pair in first:
            place.item(number, "-".join(pair)).fail(f"repeats the arc of arcs[{first[pair]}]")
        first[pair] = number
    return name


def _outputs(value, place: _Place, inputs: list[str]) -> list[str]:
    first: dict = {}
    for index, output in enumerate(_list(value, place)):
        at = place.item(index)
        output = _object(output, at)
        pin, pin_place = _member(output, "pin", at)
        pin = _text(pin, pin_place)
        if pin in inputs:
            pin_place.fail(f"is {_show(pin)}, which inputs lists too")
        if pin in first:
            pin_place.fail(f"is {_show(pin)}, like outputs[{first[pin]}]")
        first[pin] = index
        at = place.item(index, pin)
        _text(*_member(output, "function", at))
        _positive(*_member(output, "max_capacitance", at))
    return list(first)


def _arc(arc, arcs: _Place, index: int, inputs: list[str], outputs: list[str]) -> tuple[str, str]:
    at = arcs.item(index)
    arc = _object(arc, at)
    pin = _choice(*_member(arc, "pin", at), inputs)
    output = _choice(*_member(arc, "output", at), outputs)
    at = arcs.item(index, f"{pin}-{output}")
    written = _bool(*_member(arc, "written", at))
    senses = _names(*_member(arc, "senses", at), SENSES)
    misses, place = _member(arc, "misses", at)
    for sense, text in _object(misses, place).items():
        _choice(sense, place.key(sense), senses)
        _text(text, place.key(sense))
    if written == bool(misses):
        place.fail(f"is {_show(misses)}, which an arc {'written' if written else 'left out'} cannot have")
    for name in ("knots", "points", "negative_delays_kept"):
        _count(*_member(arc, name, at))

    bounds, place = _member(arc, "bounds", at)
    bounds = [_positive(value, place.item(n)) for n, value in enumerate(_list(bounds, place))]
    if len(bounds) != 4:
        place.fail(f"holds {_numbers(len(bounds))}, not the 4 of the slew and load ranges")
    for low in (0, 2):
        if bounds[low + 1] <= bounds[low]:
            place.item(low + 1).fail(f"is {_show(arc['bounds'][low + 1])}, not above bounds[{low}] "
                                     f"({_show(arc['bounds'][low])})")

    # older files have no held-out record
    if "held_out" in arc:
        _held_out(arc["held_out"], at.key("held_out"))

    decisions = _object(*_member(arc, "decisions", at))
    rounds, place = _member(decisions, "rounds", at.key("decisions"))
    for number, entry in enumerate(_list(rounds, place)):
        picks, picks_place = _member(_object(entry, place.item(number)), "picks", place.item(number))
        for n, pick in enumerate(_list(picks, picks_place, empty=True)):
            _point(pick, picks_place.item(n))

    states = _surfaces(*_member(arc, "surfaces", at), at.key("senses"), pin, inputs, senses, bounds)
    _nodes(*_member(arc, "nodes", at), states)
    _table(*_member(arc, "table", at), senses)
    return pin, output


def _held_out(value, place: _Place) -> None:
    record = _object(value, place)
    seed, seed_place = _member(record, "seed", place)
    if seed is not None:
        _count(seed, seed_place)
    points, points_place = _member(record, "points", place)
    for n, point in enumerate(_list(points, points_place, empty=True)):
        at = points_place.item(n)
        point = _object(point, at)
        _positive(*_member(point, "slew", at))
        _positive(*_member(point, "load", at))
        _bool(*_member(point, "case", at))
        _non_negative(*_member(point, "ratio", at))


def _surfaces(value, place: _Place, senses_place: _Place, pin: str, inputs: list[str], senses: list[str],
              bounds: list[float]) -> int:
    """The surfaces of one arc; gives the number of its states."""
    others = [other for other in inputs if other != pin]
    first: dict = {}
    sense_of: dict = {}
    for index, surface in enumerate(_list(value, place)):
        at = place.item(index)
        surface = _object(surface, at)
        state, state_place = _member(surface, "state", at)
        for other, level in _keyed(state, state_place, others, "another input of the cell").items():
            if isinstance(level, bool) or not isinstance(level, int) or level not in (0, 1):
                state_place.key(other).fail(f"is {_show(level)}, not 0 or 1")
        side = tuple(sorted(state.items()))
        sense, sense_place = _member(surface, "sense", at)
        sense = _choice(sense, sense_place, senses)
        edge = _choice(*_member(surface, "input_edge", at), EDGES)
        expected = output_edge(sense, edge)
        given, edge_place = _member(surface, "output_edge", at)
        if given != expected:
            edge_place.fail(f"is {_show(given)}, where a {sense} state with a {edge} input gives {_show(expected)}")
        quantity = _choice(*_member(surface, "quantity", at), QUANTITIES)

        # the fitted spline
        breakpoints_x = _increasing(*_member(surface, "breakpoints_x", at))
        breakpoints_y = _increasing(*_member(surface, "breakpoints_y", at))
        coefficients, coefficients_place = _member(surface, "coefficients", at)
        for n, coefficient in enumerate(_list(coefficients, coefficients_place, empty=True)):
            _finite(coefficient, coefficients_place.item(n))
        size = basis_size(breakpoints_x, breakpoints_y)
        if len(coefficients) != size:
            coefficients_place.fail(f"holds {_numbers(len(coefficients))}, where {len(breakpoints_x)} and "
                                    f"{len(breakpoints_y)} breakpoints give a basis of {size}")
        offset = _finite(*_member(surface, "offset", at))
        _in_range(Surface(np.array(breakpoints_x), np.array(breakpoints_y), np.array(coefficients, dtype=float),
                      offset), bounds, coefficients_place)

        key = (side, edge, quantity)
        if key in first:
            at.fail(f"repeats the {state_text(side)}, input {edge}, {quantity} surface of surfaces[{first[key]}]")
        first[key] = index
        held = sense_of.setdefault(side, (sense, index))
        if held[0] != sense:
            sense_place.fail(f"is {_show(sense)}, where surfaces[{held[1]}] of the same state is {_show(held[0])}")

    for side in sense_of:
        for edge in EDGES:
            for quantity in QUANTITIES:
                if (side, edge, quantity) not in first:
                    place.fail(f"hold no {state_text(side)}, input {edge}, {quantity} surface")
    used = {sense for sense, _ in sense_of.values()}
    for sense in senses:
        if sense not in used:
            senses_place.fail(f"lists {sense}, which no surface has")
    return len(sense_of)


def _in_range(surface: Surface, bounds: list[float], place: _Place) -> None:
    # A spline is fitted to ln(value), so its exponential must be finite and positive over the range;
    # coefficients that are numbers but overflow it would turn every delay read from it into inf.
    slews = np.geomspace(bounds[0], bounds[1], RANGE_POINTS)
    loads = np.geomspace(bounds[2], bounds[3], RANGE_POINTS)
    grid_slew, grid_load = np.meshgrid(slews, loads, indexing="ij")
    with np.errstate(over="ignore", under="ignore", invalid="ignore"):
        fitted = surface.predict(grid_slew, grid_load) + surface.offset * grid_slew
    bad = ~(np.isfinite(fitted) & (fitted > 0))
    if bad.any():
        i, j = (int(n) for n in np.argwhere(bad)[0])
        place.fail(f"give {fitted[i, j]:.4g} at {slews[i]:.4g} ns and {loads[j]:.4g} pF, where the fitted "
                   f"exponential must be finite and positive over the arc's bounds")


def _nodes(value, place: _Place, states: int) -> None:
    expected = [(n, edge, quantity) for n in range(states) for edge in EDGES for quantity in QUANTITIES]
    for index, node in enumerate(_list(value, place)):
        at = place.item(index)
        node = _object(node, at)
        _point(*_member(node, "point", at))
        _positive(*_member(node, "slew", at))
        _positive(*_member(node, "load", at))
        values, values_place = _member(node, "values", at)
        first: dict = {}
        for number, item in enumerate(_list(values, values_place)):
            item_place = values_place.item(number)
            item = _object(item, item_place)
            state, state_place = _member(item, "state", item_place)
            if _count(state, state_place) >= states:
                state_place.fail(f"is {state}, not the index of one of the arc's {states} states")
            edge = _choice(*_member(item, "input_edge", item_place), EDGES)
            quantity = _choice(*_member(item, "quantity", item_place), QUANTITIES)
            _finite(*_member(item, "value", item_place))
            key = (state, edge, quantity)
            if key in first:
                item_place.fail(f"repeats state {state}, input {edge}, {quantity} of values[{first[key]}]")
            first[key] = number
        for state, edge, quantity in expected:
            if (state, edge, quantity) not in first:
                values_place.fail(f"hold no value of state {state}, input {edge}, {quantity}")


def _table(value, place: _Place, senses: list[str]) -> None:
    table = _object(value, place)
    size, size_place = _member(table, "size", place)
    if len(_list(size, size_place)) != 2:
        size_place.fail(f"is {_show(size)}, not two lengths")
    rows, columns = (_count(length, size_place.item(n), 2) for n, length in enumerate(size))
    _increasing(*_member(table, "index_1", place), number=_positive, length=rows)
    _increasing(*_member(table, "index_2", place), number=_positive, length=columns)
    ratios, ratio_place = _member(table, "grid_ratio", place)
    for sense, ratio in _keyed(ratios, ratio_place, senses, "a sense of the arc").items():
        _non_negative(ratio, ratio_place.key(sense))

    values, values_place = _member(table, "values", place)
    for sense, named in _keyed(values, values_place, senses, "a sense of the arc").items():
        sense_place = values_place.key(sense)
        for name, grid in _keyed(named, sense_place, TABLES, "a table name").items():
            grid_place = sense_place.key(name)
            if len(_list(grid, grid_place)) != rows:
                grid_place.fail(f"holds {len(grid)} rows, where size gives {rows}")
            for i, row in enumerate(grid):
                row_place = grid_place.item(i)
                if len(_list(row, row_place)) != columns:
                    row_place.fail(f"holds {_numbers(len(row))}, where size gives {columns}")
                for j, entry in enumerate(row):
                    _finite(entry, row_place.item(j))


# reading

def load(path, corner: str | None = None) -> dict:
    """A model file, checked whole; with a corner given, it must hold that corner."""
    path = Path(path)
    if path.is_dir():
        raise ModelFileError(f"{path} is a folder, not a model file")
    if not path.is_file():
        raise ModelFileError(f"model file not found: {path}; run nudge characterise first")
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ModelFileError(f"{path}: cannot be read ({error.strerror or error})") from None
    except json.JSONDecodeError as error:
        raise ModelFileError(f"{path}: not a model file (line {error.lineno} column {error.colno}: "
                             f"{error.msg})") from None
    except UnicodeDecodeError:
        raise ModelFileError(f"{path}: not a model file (not UTF-8 text)") from None
    except (ValueError, RecursionError) as error:
        raise ModelFileError(f"{path}: not a model file ({error})") from None
    check(data, path)
    if corner is not None and data["corner"] != corner:
        raise ModelFileError(f"{path} holds corner {data['corner']}, not {corner}")
    return data
