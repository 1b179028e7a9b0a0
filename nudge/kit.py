"""Conventions, grid ranges, areas and model files taken from the installed sky130 kit."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString, Group

from .netlist import BYTE_ORDER_MARK

LIBRARY = "sky130_fd_sc_hd"
DEFAULT_KIT = "sky130A"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    liberty: str
    section: str


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25.0, "sky130_fd_sc_hd__tt_025C_1v80.lib", "tt"),
    "ss": Corner("ss", "ss", 1.60, 100.0, "sky130_fd_sc_hd__ss_100C_1v60.lib", "ss"),
}


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        known = ", ".join(CORNERS)
        raise KitError(f"unknown corner {name!r}; known corners: {known}") from None


def _as_corner(value: Corner | str) -> Corner:
    return value if isinstance(value, Corner) else corner(value)


# kit files

def kit_root(name: str = DEFAULT_KIT) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set; it must name the folder that holds the {name} kit")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"kit {name} is not installed on this machine: {path} does not exist")
    return path


def _existing(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    return path


def liberty_path(corner: Corner | str, kit: str = DEFAULT_KIT) -> Path:
    lib = _as_corner(corner).liberty
    return _existing(kit_root(kit) / "libs.ref" / LIBRARY / "lib" / lib, "kit Liberty")


def lef_path(kit: str = DEFAULT_KIT) -> Path:
    return _existing(kit_root(kit) / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef", "kit LEF")


def models_path(kit: str = DEFAULT_KIT) -> Path:
    return _existing(kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice",
                     "kit model library")


def _file_key(path: Path) -> tuple[str, int]:
    path = Path(path).resolve()
    return str(path), path.stat().st_mtime_ns


# conventions

@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float
    voltage: float
    temperature: float
    tree_type: str | None


@dataclass(frozen=True)
class Conventions:
    time_unit: str
    capacitive_load_unit: tuple[float, str]
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    operating_conditions: tuple[OperatingConditions, ...]
    default_operating_conditions: str
    voltage_map: tuple[tuple[str, float], ...]


_UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
          "pulling_resistance_unit")
_NUMBERS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature",
)

_CELL_START = re.compile(r"^[ \t]*cell[ \t]*\(")
_conventions_cache: dict[tuple[str, int], Conventions] = {}


def _text(value) -> str:
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def _attribute(group: Group, name: str, path: Path):
    values = group.get_attributes(name)
    if not values:
        place = "" if group.group_name == "library" else f" in {group.group_name} group"
        raise KitError(f"{path}: attribute {name} is missing{place}")
    if len(values) > 1:
        raise KitError(f"{path}: attribute {name} is given {len(values)} times")
    return values[0]


def _number(group: Group, name: str, path: Path) -> float:
    value = _attribute(group, name, path)
    try:
        return float(_text(value))
    except ValueError:
        raise KitError(f"{path}: attribute {name} is not a number: {value}") from None


def _read_header(path: Path) -> Group:
    # The header ends at the first cell group; a library without cells is parsed whole.
    lines = []
    with open(path, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            if _CELL_START.match(line):
                lines.append("}\n")
                break
            lines.append(line)
    if not "".join(lines).strip():
        raise KitError(f"{path}: Liberty file is empty")
    if lines[0].startswith("\ufeff"):
        raise KitError(f"{path}: {BYTE_ORDER_MARK}")
    try:
        return parse_liberty("".join(lines))
    except LibertyParserError as error:
        raise KitError(f"{_error_place(path, error, 1)}: cannot parse the library header: "
                       f"{_error_text(error)}") from error


def _error_place(path: Path, error: LibertyParserError, base: int) -> str:
    # liberty-parser counts the newlines read before the error, so its line 0 is file line base
    line = getattr(error, "line_num", None)
    return f"{path}:{base + line}" if line is not None else str(path)


def _error_text(error: LibertyParserError) -> str:
    cause = getattr(error, "e", None)
    if cause is None:
        return str(error)
    return f"{cause!r} at position {error.char_num} of the line"


def read_conventions(corner: Corner | str, kit: str = DEFAULT_KIT,
                     path: str | os.PathLike | None = None) -> Conventions:
    corner = _as_corner(corner)
    path = Path(path) if path is not None else liberty_path(corner, kit)
    if not path.is_file():
        raise KitError(f"Liberty file not found: {path}")
    key = _file_key(path)
    if key in _conventions_cache:
        conventions = _conventions_cache[key]
    else:
        conventions = _conventions(_read_header(path), path)
        _conventions_cache[key] = conventions

    # corner check
    if (abs(conventions.nom_voltage - corner.vdd) > 1e-9
            or abs(conventions.nom_temperature - corner.temperature) > 1e-9):
        raise KitError(
            f"{path}: nom_voltage {conventions.nom_voltage} / nom_temperature "
            f"{conventions.nom_temperature} do not match corner {corner.name} "
            f"({corner.vdd} V, {corner.temperature} C)")
    return conventions


def _conventions(library: Group, path: Path) -> Conventions:
    units = {name: _text(_attribute(library, name, path)) for name in _UNITS}
    numbers = {name: _number(library, name, path) for name in _NUMBERS}

    load_unit = _attribute(library, "capacitive_load_unit", path)
    try:
        scale, unit = load_unit
        load_unit = (float(_text(scale)), _text(unit))
    except (TypeError, ValueError):
        raise KitError(f"{path}: capacitive_load_unit is not (scale, unit): {load_unit}") from None

    # operating conditions
    conditions = []
    for group in library.get_groups("operating_conditions"):
        if not group.args:
            raise KitError(f"{path}: operating_conditions group without a name")
        tree_type = group.get_attributes("tree_type")
        conditions.append(OperatingConditions(
            name=_text(group.args[0]),
            process=_number(group, "process", path),
            voltage=_number(group, "voltage", path),
            temperature=_number(group, "temperature", path),
            tree_type=_text(tree_type[0]) if tree_type else None,
        ))
    if not conditions:
        raise KitError(f"{path}: operating_conditions group is missing")
    default = library.get_attributes("default_operating_conditions")
    default = _text(default[0]) if default else conditions[0].name
    if default not in {condition.name for condition in conditions}:
        raise KitError(f"{path}: default_operating_conditions {default} names no operating_conditions group")

    # voltage map
    voltage_map = []
    for entry in library.get_attributes("voltage_map"):
        try:
            name, voltage = entry
            voltage_map.append((_text(name), float(_text(voltage))))
        except (TypeError, ValueError):
            raise KitError(f"{path}: voltage_map entry is not (name, voltage): {entry}") from None
    if not voltage_map:
        raise KitError(f"{path}: attribute voltage_map is missing")

    return Conventions(
        capacitive_load_unit=load_unit,
        operating_conditions=tuple(conditions),
        default_operating_conditions=default,
        voltage_map=tuple(voltage_map),
        **units,
        **numbers,
    )


# cell text

_CELL_NAME = re.compile(rb'^[ \t]*cell[ \t]*\([ \t]*"?([^")\s]+)"?[ \t]*\)', re.MULTILINE)
_TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]', re.DOTALL)
_cell_offsets_cache: dict[tuple[str, int], dict[str, tuple[int, int]]] = {}


def _cell_offsets(path: Path) -> dict[str, tuple[int, int]]:
    key = _file_key(path)
    if key not in _cell_offsets_cache:
        data = path.read_bytes()
        starts = [(match.group(1).decode(), match.start()) for match in _CELL_NAME.finditer(data)]
        ends = [start for _, start in starts[1:]] + [len(data)]
        _cell_offsets_cache[key] = {name: (start, end) for (name, start), end in zip(starts, ends)}
    return _cell_offsets_cache[key]


def cell_text(cell: str, corner: Corner | str, kit: str = DEFAULT_KIT) -> str:
    path = liberty_path(corner, kit)
    offsets = _cell_offsets(path)
    if cell not in offsets:
        raise KitError(f"{path}: cell {cell} not found")
    start, end = offsets[cell]
    with open(path, "rb") as stream:
        stream.seek(start)
        text = stream.read(end - start).decode("utf-8", errors="replace")

    # cut at the brace that closes the cell group
    depth = 0
    for match in _TOKEN.finditer(text):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return text[:match.end()] + "\n"
    raise KitError(f"{path}: cell {cell} group is not closed")


def _cell_group(cell: str, corner: Corner | str, kit: str) -> Group:
    path = liberty_path(corner, kit)
    text = cell_text(cell, corner, kit)
    try:
        library = parse_liberty(f'library ("{cell}") {{\n{text}}}\n')
    except LibertyParserError as error:
        start = _cell_offsets(path)[cell][0]
        with open(path, "rb") as stream:
            line = stream.read(start).count(b"\n") + 1
        # parser line 0 is the wrapping library line, line 1 the cell's first
        raise KitError(f"{_error_place(path, error, line - 1)}: cannot parse cell {cell}, which starts "
                       f"on line {line}: {_error_text(error)}") from error
    return library.get_group("cell")


# grid range

@dataclass(frozen=True)
class IndexRange:
    slew_min: float
    slew_max: float
    load_min: float
    load_max: float


def _index(table: Group, name: str, where: str) -> list[float]:
    values = table.get_attributes(name)
    if len(values) != 1:
        raise KitError(f"{where}: {table.group_name} has {len(values)} {name} attributes")
    text = ",".join(_text(value) for value in values[0]).replace("\\\n", "")
    try:
        numbers = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise KitError(f"{where}: {table.group_name} {name} is not a list of numbers") from None
    if not numbers:
        raise KitError(f"{where}: {table.group_name} {name} is empty")
    return numbers


def index_range(cell: str, corner: Corner | str, kit: str = DEFAULT_KIT,
                pin: str | None = None) -> IndexRange:
    where = f"{liberty_path(corner, kit)}: cell {cell}"
    group = _cell_group(cell, corner, kit)

    ranges: dict[IndexRange, list[str]] = {}
    for pin_group in group.get_groups("pin"):
        pin_name = _text(pin_group.args[0])
        if pin is not None and pin_name != pin:
            continue
        for timing in pin_group.get_groups("timing"):
            for table in timing.groups:
                if table.group_name not in ("cell_rise", "cell_fall"):
                    continue
                slews = _index(table, "index_1", where)
                loads = _index(table, "index_2", where)
                found = IndexRange(slews[0], slews[-1], loads[0], loads[-1])
                pins = ranges.setdefault(found, [])
                if pin_name not in pins:
                    pins.append(pin_name)

    scope = f"pin {pin}" if pin is not None else "any pin"
    if not ranges:
        raise KitError(f"{where}: no cell_rise or cell_fall table on {scope}")
    if len(ranges) > 1:
        listing = "; ".join(
            f"{', '.join(pins)}: slew {found.slew_min:g}..{found.slew_max:g}, "
            f"load {found.load_min:g}..{found.load_max:g}"
            for found, pins in ranges.items())
        raise KitError(f"{where}: delay tables do not share one index range ({listing}); "
                       f"name one output pin")
    return next(iter(ranges))


# area

_lef_cache: dict[tuple[str, int], dict[str, tuple[float, float]]] = {}


def _macro_sizes(path: Path) -> dict[str, tuple[float, float]]:
    key = _file_key(path)
    if key not in _lef_cache:
        sizes = {}
        macro = None
        with open(path, encoding="utf-8", errors="replace") as stream:
            for line in stream:
                words = line.split()
                if len(words) >= 2 and words[0] == "MACRO":
                    macro = words[1]
                elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
                    sizes[macro] = (float(words[1]), float(words[3].rstrip(";")))
                elif macro and words[:2] == ["END", macro]:
                    macro = None
        _lef_cache[key] = sizes
    return _lef_cache[key]


def cell_area(cell: str, kit: str = DEFAULT_KIT) -> float:
    path = lef_path(kit)
    sizes = _macro_sizes(path)
    if cell not in sizes:
        raise KitError(f"{path}: no SIZE for macro {cell}")
    width, height = sizes[cell]
    return width * height


# model section

def model_section(corner: Corner | str, kit: str = DEFAULT_KIT) -> str:
    corner = _as_corner(corner)
    path = models_path(kit)
    folder = path.parent.absolute()

    inside = False
    found = False
    lines = []
    for line in path.read_text(encoding="utf-8", errors="replace").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1] == corner.section
            found = found or inside
            continue
        if keyword == ".endl":
            inside = False
            continue
        if not inside:
            continue
        if keyword == ".param":
            lines.append(line.strip())
        elif keyword in (".include", ".inc") and len(words) == 2:
            target = Path(words[1].strip("\"'"))
            target = target if target.is_absolute() else folder / target
            lines.append(f'.include "{_existing(target, "model file")}"')
        else:
            # Only parameters and includes are expected here; anything else could
            # change the models and must be looked at before it is copied.
            raise KitError(f"{path}: unexpected line in section {corner.section}: {line.strip()}")

    if not found:
        raise KitError(f"{path}: section .lib {corner.section} not found")
    if not lines:
        raise KitError(f"{path}: section .lib {corner.section} is empty")
    return "\n".join(lines) + "\n"
