"""NLDM Liberty writer, the strict Liberty reader and the table lookup that OpenSTA applies to it."""

import bisect
import math
import os
import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import Attribute, CellGroup, EscapedString, Group

from nudge.kit import Conventions, Corner
from nudge.netlist import BYTE_ORDER_MARK


class LibertyError(Exception):
    pass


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


# Liberty functions

NAME = r"[A-Za-z_][\w.\[\]]*"


class FunctionError(ValueError):
    pass


def _function_tokens(expression: str) -> list[str]:
    """Tokens of a Liberty function with its implied ANDs written out."""
    tokens: list[str] = []
    for token in re.findall(rf"{NAME}|[01]|[!'^&*|+()]|\S", expression):
        if not re.fullmatch(rf"{NAME}|[01]|[!'^&*|+()]", token):
            raise FunctionError(f"unknown symbol {token!r} in function {expression!r}")
        ends_operand = tokens and (tokens[-1] in (")", "'") or re.fullmatch(r"\w[\w.\[\]]*", tokens[-1]))
        starts_operand = token in ("(", "!") or re.fullmatch(r"\w[\w.\[\]]*", token)
        if ends_operand and starts_operand:
            tokens.append("&")
        tokens.append(token)
    return tokens


def parse_function(expression: str):
    """A Liberty function as nested tuples; NOT binds first, then XOR, then AND, then OR."""
    tokens = _function_tokens(expression)
    position = 0

    def peek() -> str | None:
        return tokens[position] if position < len(tokens) else None

    def take() -> str:
        nonlocal position
        if position >= len(tokens):
            raise FunctionError(f"function {expression!r} ends early")
        position += 1
        return tokens[position - 1]

    def binary(operators: tuple[str, ...], operand, symbol: str):
        node = operand()
        while peek() in operators:
            take()
            node = (symbol, node, operand())
        return node

    def either():
        return binary(("|", "+"), both, "|")

    def both():
        return binary(("&", "*"), differ, "&")

    def differ():
        return binary(("^",), negated, "^")

    def negated():
        if peek() == "!":
            take()
            return ("!", negated())
        node = atom()
        while peek() == "'":
            take()
            node = ("!", node)
        return node

    def atom():
        token = take()
        if token == "(":
            node = either()
            if take() != ")":
                raise FunctionError(f"unbalanced brackets in function {expression!r}")
            return node
        if token in ("0", "1"):
            return ("const", int(token))
        if re.fullmatch(NAME, token):
            return ("pin", token)
        raise FunctionError(f"unexpected {token!r} in function {expression!r}")

    tree = either()
    if peek() is not None:
        raise FunctionError(f"unexpected {peek()!r} in function {expression!r}")
    return tree


def function_pins(tree) -> set[str]:
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(function_pins(child) for child in tree[1:] if isinstance(child, tuple)))


# reading

# possessive throughout: a row that fails to match must fail at once, not after trying every split
NUMBER = r"[-+]?+(?:\d++(?:\.\d*+)?+|\.\d++)(?:[eE][-+]?+\d++)?+"
_NUMBER = re.compile(NUMBER)
_ROW = re.compile(rf"\s*+{NUMBER}\s*+(?:,\s*+{NUMBER}\s*+)*+")
_CONTINUATION = re.compile(r"\\\r?\n")
TIME_UNIT = re.compile(r"\d+(?:\.\d*)?\s*(?:s|ms|us|ns|ps|fs)", re.IGNORECASE)
LOAD_UNITS = ("ff", "pf", "nf")
DIRECTIONS = ("input", "output", "inout", "internal")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
FUNCTIONS = ("function", "state_function", "three_state")

# every token liberty-parser's lexer knows, and the blanks, comments and line continuations it skips
_TOKEN = re.compile(r"""
    (?P<blank>\s+|\\\r?\n|/\*.*?(?:\*/|\Z)|(?://|\#)[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*(?:"|\Z)|'(?:[^'\\]|\\.)*(?:'|\Z))
  | (?P<mark>[{}()\[\];:,])
  | (?P<word>[^\s{}()\[\];:,"'][^\s{}()\[\];:,]*)
  | (?P<other>.)
""", re.DOTALL | re.VERBOSE)


def _text(value) -> str:
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def _number(value) -> float | None:
    """A finite number from an attribute value, or None."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        found = float(value)
    elif isinstance(value, (str, EscapedString)) and _NUMBER.fullmatch(_text(value).strip()):
        found = float(_text(value))
    else:
        return None
    return found if math.isfinite(found) else None


def _entries(value) -> list[list[str]]:
    """The words of a complex attribute such as values, one list per argument."""
    items = value if isinstance(value, list) else [value]
    return [_CONTINUATION.sub(" ", _text(item)).split(",") if isinstance(item, EscapedString) else [_text(item)]
            for item in items]


def _row_numbers(words: list[str]) -> list[float] | int:
    """The row as numbers, or the index of its first word that is no finite number."""
    if _ROW.fullmatch(",".join(words)):
        row = [float(word) for word in words]
        if all(math.isfinite(value) for value in row):
            return row
    for index, word in enumerate(words):
        if _number(word.strip()) is None:
            return index
    return len(words)


def table_numbers(value) -> list[list[float]]:
    """Rows of numbers of a values or index attribute; a word that is no finite number raises ValueError."""
    rows = []
    for words in _entries(value):
        row = _row_numbers(words)
        if isinstance(row, int):
            raise ValueError(f"{words[row].strip()!r} is not a number")
        rows.append(row)
    return rows


def _count(count: int, noun: str) -> str:
    if count == 1:
        return f"1 {noun}"
    return f"{count} {noun[:-1]}ies" if noun.endswith("y") else f"{count} {noun}s"


def _children(group: Group):
    """Each subgroup with its place among the subgroups of the same name."""
    seen: Counter = Counter()
    for child in group.groups:
        yield child, seen[child.group_name]
        seen[child.group_name] += 1


@dataclass(frozen=True)
class _Place:
    """A group as the locator finds it (name, place among its namesakes, first argument) and as a
    message names it."""
    steps: tuple = ()
    words: tuple = ()

    def enter(self, group: Group, ordinal: int, word: str | None) -> "_Place":
        first = _text(group.args[0]) if group.args else None
        return _Place(self.steps + ((group.group_name, ordinal, first),), self.words + ((word,) if word else ()))


@dataclass(frozen=True)
class _Spot:
    """An attribute of a group, optionally one argument (a values row) and one word of it."""
    attribute: str
    ordinal: int = 0
    item: int | None = None
    entry: int | None = None
    text: str | None = None


class _Lost(Exception):
    pass


class _Scan:
    """The source text as liberty-parser's lexer splits it, read once from the start."""

    def __init__(self, text: str):
        self.matches = (match for match in _TOKEN.finditer(text) if match.lastgroup != "blank")
        self.current = next(self.matches, None)

    def peek(self) -> str | None:
        return None if self.current is None else self.current.group()

    def take(self):
        taken = self.current
        if taken is None:
            raise _Lost
        self.current = next(self.matches, None)
        return taken

    def arguments(self) -> list[list]:
        self.take()
        items, item, depth = [], [], 0
        while True:
            token = self.take()
            mark = token.group()
            if depth == 0 and mark == ")":
                break
            if depth == 0 and mark == ",":
                items.append(item)
                item = []
                continue
            depth += (mark == "(") - (mark == ")")
            item.append(token)
        if item or items:
            items.append(item)
        return items

    def skip_group(self) -> None:
        depth = 1
        while depth:
            mark = self.take().group()
            depth += (mark == "{") - (mark == "}")

    def simple_value(self) -> None:
        # as liberty-parser reads a simple attribute: one value, or an expression up to the semicolon
        first = self.take().group()
        if first in ("(", "-", "!") or self.peek() in ("*", "+", "-"):
            while self.take().group() != ";":
                pass
            return
        if self.peek() == "[":
            while self.take().group() != "]":
                pass
        if self.peek() == ";":
            self.take()


def _unquote(token: str) -> str:
    return token[1:-1] if len(token) >= 2 and token[0] in "\"'" and token[-1] == token[0] else token


def _spot_offset(name, items: list[list], spot: _Spot) -> int:
    if spot.item is None:
        return name.start()
    if spot.item >= len(items) or len(items[spot.item]) != 1:
        raise _Lost
    token = items[spot.item][0]
    raw = token.group()
    if spot.text is not None and _unquote(raw) != spot.text:
        raise _Lost
    if spot.entry is None or raw[0] not in "\"'":
        return token.start()
    parts = _unquote(raw).split(",")
    if spot.entry >= len(parts):
        raise _Lost
    offset = token.start() + 1 + sum(len(part) + 1 for part in parts[:spot.entry])
    part = parts[spot.entry]
    return offset + len(part) - len(part.lstrip(" \t\r\n\\"))


def _find(scan: _Scan, steps: tuple, spot: _Spot | None) -> int:
    """Offset of the group the steps lead to, or of the spot within it."""
    seen: Counter = Counter()
    while True:
        mark = scan.peek()
        if mark is None or mark == "}":
            raise _Lost
        if mark == ";":
            scan.take()
            continue
        name = scan.take()
        key = _unquote(name.group())

        if scan.peek() == "(":
            items = scan.arguments()
            if scan.peek() == "{":
                scan.take()
                ordinal = seen["group", key]
                seen["group", key] += 1
                if steps and (key, ordinal) == steps[0][:2]:
                    first = "".join(_unquote(token.group()) for token in items[0]) if items else None
                    if first != steps[0][2]:
                        raise _Lost
                    if len(steps) == 1 and spot is None:
                        return name.start()
                    return _find(scan, steps[1:], spot)
                scan.skip_group()
                continue
            if scan.peek() == ";":
                scan.take()
        elif scan.peek() == ":":
            scan.take()
            scan.simple_value()
            items = []
        else:
            raise _Lost

        ordinal = seen["attribute", key]
        seen["attribute", key] += 1
        if not steps and spot is not None and (key, ordinal) == (spot.attribute, spot.ordinal):
            return _spot_offset(name, items, spot)


def _line(text: str, offset: int) -> int:
    return text.count("\n", 0, offset) + 1


def _locate(text: str, place: _Place, spot: _Spot | None = None) -> int | None:
    """Line of a group or attribute in the source, or None where the text does not match the parsed
    library step by step; a line is never guessed."""
    try:
        return _line(text, _find(_Scan(text), place.steps, spot))
    except (_Lost, RecursionError):
        return None


def _enclosing(text: str, last: int) -> list[str]:
    """Names of the groups open before the token that ends at last, as far as the text shows."""
    stack: list[tuple[str, str | None]] = []
    head: list[str] = []
    for token in _TOKEN.finditer(text):
        if token.end() > last:
            break
        if token.lastgroup == "blank":
            continue
        mark = token.group()
        if mark == "{":
            opening = max((index for index, word in enumerate(head) if word == "("), default=0)
            name = head[opening - 1] if opening > 0 else "?"
            first = head[opening + 1] if len(head) > opening + 1 and head[opening + 1] not in (")", ",") else None
            stack.append((name, first))
            head = []
        elif mark == "}":
            if stack:
                stack.pop()
            head = []
        elif mark == ";":
            head = []
        else:
            head.append(_unquote(mark))
    words = []
    for name, first in stack:
        if name in ("cell", "pin") and first:
            words.append(f"{name} {first}")
        elif name != "library":
            words.append(name)
    return words


def _parse_reason(error: Exception) -> str:
    inner = getattr(error, "e", error)
    if isinstance(inner, UnexpectedToken):
        if inner.actual is None:
            return "the file ends before every group is closed"
        expected = inner.expected if isinstance(inner.expected, str) else f"'{''.join(inner.expected)}'"
        actual = inner.actual if isinstance(inner.actual, str) else "".join(inner.actual)
        if len(actual) > 40:
            actual = actual[:37] + "..."
        return f"expected {expected.replace(' | ', ' or ')} but found {actual!r}"
    if isinstance(inner, UnexpectedEndOfFile):
        return "the file ends before every group is closed"
    return str(inner).splitlines()[0] if str(inner) else type(inner).__name__


def _parse_error(path: Path, text: str, error: Exception) -> LibertyError:
    reason = _parse_reason(error)
    line_number = getattr(error, "line_num", None)
    if line_number is None:
        if "exactly one top group" in str(error):
            reason = "the file holds more than one top group, where a Liberty holds one library"
        return LibertyError(f"{path}: cannot parse: {reason}")

    # The lexer reads one character past a plain word, so a newline just read belongs to the word's line.
    consumed = getattr(error, "char_num", 0)
    start = -1
    for _ in range(line_number):
        start = text.find("\n", start + 1)
        if start < 0:
            start = len(text)
            break
    last = min(start + consumed, len(text) - 1)
    if last > 0 and text[last].isspace():
        last -= 1
    context = ", ".join(_enclosing(text, last))
    where = f"{path}, line {_line(text, max(last, 0))}"
    return LibertyError(f"{where}: {context}: cannot parse: {reason}" if context else
                        f"{where}: cannot parse: {reason}")


class _Reader:
    """The checks of a parsed library; a fault names its line wherever the source text confirms it."""

    def __init__(self, path: Path, text: str, library: Group):
        self.path = path
        self.text = text
        self.library = library
        self.templates: dict[str, tuple[int, dict[str, list[float]]]] = {}
        self.cells: set[str] = set()

    def fault(self, place: _Place, what: str, spot: _Spot | None = None) -> LibertyError:
        line = _locate(self.text, place, spot)
        head = f"{self.path}, line {line}" if line is not None else str(self.path)
        where = ", ".join(place.words)
        return LibertyError(f"{head}: {where}: {what}" if where else f"{head}: {what}")

    def single(self, group: Group, name: str, place: _Place, required: bool = True):
        values = group.get_attributes(name)
        if len(values) > 1:
            raise self.fault(place, f"{name} is given {len(values)} times", _Spot(name, 1))
        if not values:
            if required:
                raise self.fault(place, f"{name} is missing")
            return None
        return values[0]

    def word(self, group: Group, parent: Group, ordinal: int) -> str | None:
        name = group.group_name
        first = " ".join(_text(arg) for arg in group.args)
        if name == "library":
            return None
        if name in ("cell", "pin"):
            return f"{name} {first}"
        if name == "timing":
            related = group.get_attributes("related_pin")
            if len(related) != 1:
                return f"timing group {ordinal + 1}"
            kind = group.get_attributes("timing_type")
            sense = group.get_attributes("timing_sense")
            word = f"arc {_text(related[0])}-{' '.join(_text(arg) for arg in parent.args)}"
            if len(kind) == 1 and _text(kind[0]) != "combinational":
                word += f" {_text(kind[0])}"
            if len(sense) == 1 and _text(sense[0]) in TIMING_SENSES:
                word += f" {_text(sense[0])}"
            return word
        if "values" in group or not first:
            return name
        return f"{name} {first}"

    def enter(self, place: _Place, group: Group, parent: Group, ordinal: int) -> _Place:
        return place.enter(group, ordinal, self.word(group, parent, ordinal))

    # library

    def check(self) -> None:
        library = self.library
        place = _Place().enter(library, 0, None)
        if library.group_name != "library":
            raise self.fault(place, f"the top group is {library.group_name}, not library")

        # units
        unit = self.single(library, "time_unit", place)
        if not TIME_UNIT.fullmatch(_text(unit).strip()):
            raise self.fault(place, f"time_unit {_text(unit)!r} is not a time such as 1ns", _Spot("time_unit"))
        load = self.single(library, "capacitive_load_unit", place)
        items = load if isinstance(load, list) else [load]
        if (len(items) != 2 or _number(items[0]) is None or _number(items[0]) <= 0
                or _text(items[1]).lower() not in LOAD_UNITS):
            shown = ", ".join(_text(item) for item in items)
            raise self.fault(place, f"capacitive_load_unit ({shown}) is not a positive scale and ff, pf or nf",
                             _Spot("capacitive_load_unit"))

        # templates first, since tables anywhere may name them
        for group, ordinal in _children(library):
            if group.group_name.endswith("_template"):
                self.template(group, self.enter(place, group, library, ordinal))
        self.walk(library, place)

    def walk(self, group: Group, place: _Place) -> None:
        for child, ordinal in _children(group):
            inside = self.enter(place, child, group, ordinal)
            if child.group_name == "cell" and group is self.library:
                name = _text(child.args[0]) if child.args else ""
                if name in self.cells:
                    raise self.fault(inside, f"cell {name} is defined a second time; a reader would take one of "
                                             f"the two")
                self.cells.add(name)
                self.cell(child, inside)
            if "values" in child:
                self.table(child, inside)
            self.walk(child, inside)

    # tables

    def axis(self, group: Group, name: str, place: _Place) -> list[float]:
        self.single(group, name, place)
        entries = _entries(group.get_attributes(name)[0])
        if len(entries) == 1:
            row = _row_numbers(entries[0])
            if not isinstance(row, int) and all(b > a for a, b in zip(row, row[1:])):
                return row

        found: list[float] = []
        for item, words in enumerate(entries):
            for entry, word in enumerate(words):
                value = _number(word.strip())
                spot = _Spot(name, 0, item, entry)
                if value is None:
                    raise self.fault(place, f"{name} holds {word.strip()!r} where a number belongs", spot)
                if found and value <= found[-1]:
                    raise self.fault(place, f"{name} is not strictly increasing: {word.strip()} follows "
                                            f"{found[-1]:g}", spot)
                found.append(value)
        return found

    def template(self, group: Group, place: _Place) -> None:
        if not group.args:
            raise self.fault(place, f"{group.group_name} has no name")
        dimensions = max((k for k in (1, 2, 3) if f"variable_{k}" in group), default=0)
        axes = {}
        for k in (1, 2, 3):
            if f"index_{k}" in group:
                axes[f"index_{k}"] = self.axis(group, f"index_{k}", place)
        self.templates[_text(group.args[0])] = (dimensions, axes)

    def table(self, group: Group, place: _Place) -> None:
        if not group.args:
            raise self.fault(place, f"{group.group_name} names no template")
        name = _text(group.args[0])
        if name == "scalar":
            dimensions, defaults = 0, {}
        elif name in self.templates:
            dimensions, defaults = self.templates[name]
        else:
            raise self.fault(place, f"{group.group_name} names template {name}, which the library does not define")

        axes = []
        for k in range(1, dimensions + 1):
            key = f"index_{k}"
            if key in group:
                axes.append(self.axis(group, key, place))
            elif key in defaults:
                axes.append(defaults[key])
            else:
                raise self.fault(place, f"{key} is missing, in the table and in template {name}")
            if not axes[-1]:
                raise self.fault(place, f"{key} is empty")

        # shape: a scalar is one value, a 3-D table a row of index_3 for each index_1, index_2 pair
        sizes = [len(axis) for axis in axes]
        if dimensions == 0:
            rows, columns, along = 1, 1, "a scalar table"
        elif dimensions == 1:
            rows, columns, along = 1, sizes[0], "index_1"
        else:
            rows, columns, along = math.prod(sizes[:-1]), sizes[-1], f"index_{dimensions}"

        self.single(group, "values", place)
        value = group.get_attributes("values")[0]
        texts = [_text(item) for item in (value if isinstance(value, list) else [value])]
        entries = _entries(value)
        for row, words in enumerate(entries):
            found = _row_numbers(words)
            if isinstance(found, int):
                word = words[found].strip()
                if word:
                    what = f"values row {row + 1} holds {word!r} where a number belongs"
                else:
                    what = f"values row {row + 1} has an empty entry {found + 1}"
                raise self.fault(place, what, _Spot("values", 0, row, found, texts[row]))
            if len(found) != columns:
                what = f"values row {row + 1} has {_count(len(found), 'number')} where {along} has {columns}"
                raise self.fault(place, what, _Spot("values", 0, row, None, texts[row]))
        if len(entries) != rows:
            if dimensions <= 1:
                needed = "a table of one row"
            elif dimensions == 2:
                needed = f"index_1 has {_count(rows, 'entry')}"
            else:
                needed = f"index_1 and index_2 make {rows} pairs"
            raise self.fault(place, f"values has {_count(len(entries), 'row')} where {needed}", _Spot("values"))

    # cells

    def cell(self, cell: Group, place: _Place) -> None:
        area = self.single(cell, "area", place)
        if _number(area) is None:
            raise self.fault(place, f"area {_text(area)!r} is not a number", _Spot("area"))

        # pins and the names a function may use
        pins = []
        directions: dict[str, str] = {}
        for pin, ordinal in _children(cell):
            if pin.group_name != "pin":
                continue
            inside = self.enter(place, pin, cell, ordinal)
            if not pin.args:
                raise self.fault(inside, "pin group has no name")
            direction = _text(self.single(pin, "direction", inside))
            if direction not in DIRECTIONS:
                raise self.fault(inside, f"direction {direction!r} is not one of {', '.join(DIRECTIONS)}",
                                 _Spot("direction"))
            for name in pin.args:
                if _text(name) in directions:
                    raise self.fault(inside, f"pin {_text(name)} is defined a second time in the cell")
                directions[_text(name)] = direction
            pins.append((pin, inside, direction))
        inputs = {name for name, direction in directions.items() if direction in ("input", "inout")}
        known = inputs | {name for name, direction in directions.items() if direction == "internal"}
        for group in cell.groups:
            if group.group_name in ("ff", "latch", "ff_bank", "latch_bank"):
                known |= {_text(arg) for arg in group.args}
            elif group.group_name == "statetable" and len(group.args) > 1:
                known |= set(_text(group.args[1]).split())
        for pin, _, _ in pins:
            known |= {_text(node) for node in pin.get_attributes("internal_node")}

        for pin, inside, direction in pins:
            self.pin(pin, inside, direction, inputs, known)

    def pin(self, pin: Group, place: _Place, direction: str, inputs: set[str], known: set[str]) -> None:
        if direction in ("input", "inout"):
            for name in CAPACITANCES:
                value = self.single(pin, name, place, required=False)
                if value is not None and (_number(value) is None or _number(value) < 0):
                    raise self.fault(place, f"{name} {_text(value)!r} is not a non-negative number", _Spot(name))

        if direction == "output" and "function" not in pin and "state_function" not in pin:
            raise self.fault(place, "output pin has no function")
        for name in FUNCTIONS:
            value = self.single(pin, name, place, required=False)
            if value is None:
                continue
            try:
                tree = parse_function(_text(value))
            except FunctionError as error:
                raise self.fault(place, f"{name}: {error}", _Spot(name)) from None
            unknown = sorted(function_pins(tree) - known)
            if unknown:
                verb = "is not an input pin" if len(unknown) == 1 else "are not input pins"
                raise self.fault(place, f"{name} {_text(value)!r} names {', '.join(unknown)}, which {verb} of the cell",
                                 _Spot(name))

        arcs: set = set()
        for timing, ordinal in _children(pin):
            if timing.group_name != "timing":
                continue
            inside = self.enter(place, timing, pin, ordinal)
            related = _text(self.single(timing, "related_pin", inside)).split()
            arc = tuple(" ".join(_text(value) for value in timing.get_attributes(name))
                        for name in ("related_pin", "timing_sense", "timing_type", "when"))
            if arc in arcs:
                raise self.fault(inside, f"a second timing group from {' '.join(related)} with the same sense, "
                                         f"type and condition")
            arcs.add(arc)
            if not related:
                raise self.fault(inside, "related_pin is empty", _Spot("related_pin"))
            for name in related:
                if name not in inputs:
                    raise self.fault(inside, f"related_pin {name} is not an input pin of the cell",
                                     _Spot("related_pin"))
            # a constraint arc on an input pin may leave its sense out
            sense = self.single(timing, "timing_sense", inside, required=direction == "output")
            if sense is not None and _text(sense) not in TIMING_SENSES:
                raise self.fault(inside, f"timing_sense {_text(sense)!r} is not one of {', '.join(TIMING_SENSES)}",
                                 _Spot("timing_sense"))


def read_library(path: str | os.PathLike) -> Group:
    """The library group of a Liberty file once it has passed every check; a fault raises
    LibertyError naming the file, the line and the groups around it."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise LibertyError(f"{path}: cannot read: {error.strerror}") from None
    if text.startswith("\ufeff"):
        raise LibertyError(f"{path}: {BYTE_ORDER_MARK}")
    if not text.strip():
        raise LibertyError(f"{path}: the file is empty")
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise _parse_error(path, text, error) from None
    _Reader(path, text, library).check()
    return library
