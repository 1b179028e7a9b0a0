"""Report on our tables against the kit's, from the signoff reference comparison."""

import argparse
import csv
import hashlib
import json
import math
import os
import re
import statistics
import sys
import tomllib
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

from liberty.types import EscapedString

from . import kit
from .liberty import read_library, table_numbers
from .netlist import joined_lines, repository

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SENSES = ("negative_unate", "positive_unate", "non_unate")
BINS = ((0.0, 2.0), (2.0, 5.0), (5.0, 10.0), (10.0, 20.0), (20.0, 50.0), (50.0, math.inf))
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
NOMINAL = ("nom_voltage", "nom_temperature")
AGREEMENT_PCT = 0.05
SMALL_KIT_PS = 1.0
LISTED_SMALL = 20
LIMIT_KEY = "reference_extracted_pct"
NO_SENSE = "no timing_sense"
OWN_TOLERANCE_PS = 0.01


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    line: int
    cell: str
    arc: str
    timing_type: str
    table: str
    index: str
    own_ps: float
    kit_ps: float
    sense: str = ""

    @property
    def error_pct(self) -> float:
        # A kit value of exactly zero leaves the relative error undefined; it sorts as the worst.
        if self.kit_ps == 0:
            return math.inf
        return 100 * abs(self.own_ps - self.kit_ps) / abs(self.kit_ps)

    @property
    def signed_pct(self) -> float:
        # below zero where our table is faster than the kit's
        if self.kit_ps == 0:
            return math.copysign(math.inf, self.own_ps)
        return 100 * (self.own_ps - self.kit_ps) / abs(self.kit_ps)


@dataclass(frozen=True)
class Summary:
    count: int
    median: float
    p90: float
    worst: Entry
    histogram: tuple[int, ...]
    signed: float


@dataclass(frozen=True)
class Signoff:
    figure: str
    version: str
    verdict: str
    unsettled: tuple[tuple[str, tuple[str, ...]], ...]
    median_pct: float
    reference_text: str
    reference_count: int
    timed_items: int
    ramp_stated: int
    waveform_stated: int
    inputs: dict


@dataclass(frozen=True)
class Check:
    label: str
    compared: str
    result: str
    passed: bool


# paths

def shown(path: Path) -> str:
    path = Path(path).resolve()
    bases = [(repository(), "")]
    if os.environ.get("PDK_ROOT"):
        bases.append((Path(os.environ["PDK_ROOT"]).resolve(), "$PDK_ROOT/"))
    for base, prefix in bases:
        try:
            return prefix + path.relative_to(base).as_posix()
        except ValueError:
            pass
    return str(path)


def _existing(path: Path, what: str) -> Path:
    if not Path(path).is_file():
        raise ReportError(f"{what} not found: {shown(path)}")
    return Path(path)


# reference csv

def _number(text: str, column: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {column} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {column} is not finite: {text!r}")
    return value


def read_entries(path: Path) -> list[Entry]:
    try:
        return _entries_of(path)
    except UnicodeDecodeError as error:
        raise ReportError(f"{shown(path)}: not a reference csv ({error})") from None


def _entries_of(path: Path) -> list[Entry]:
    _existing(path, "reference csv")
    entries = []
    with open(path, newline="", encoding="utf-8-sig") as stream:
        reader = csv.reader(stream)
        header = [name.strip() for name in next(reader, [])]
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise ReportError(f"{shown(path)}: column {', '.join(missing)} missing; "
                              f"the header reads {','.join(header) or '(nothing)'}")
        position = {name: header.index(name) for name in COLUMNS}
        for row in reader:
            where = f"{shown(path)}, line {reader.line_num}"
            if not any(field.strip() for field in row):
                continue
            if len(row) != len(header):
                raise ReportError(f"{where}: {len(row)} fields where the header has {len(header)}")
            values = {name: row[position[name]].strip() for name in COLUMNS}
            if values["arc"].count("-") != 1 or values["arc"].startswith("-") or values["arc"].endswith("-"):
                raise ReportError(f"{where}: arc {values['arc']!r} is not PIN-OUTPUT")
            entries.append(Entry(
                line=reader.line_num,
                cell=values["cell"], arc=values["arc"], timing_type=values["timing_type"],
                table=values["table"], index=values["index"],
                own_ps=_number(values["own_ps"], "own_ps", where),
                kit_ps=_number(values["kit_ps"], "kit_ps", where),
            ))
    if not entries:
        raise ReportError(f"{shown(path)}: no entries")
    return entries


# our Liberty

def _text(value) -> str:
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def read_liberty(path: Path):
    # LibertyError is left to the command line, which prints it as one "nudge:" line
    library = read_library(path)
    with open(path, encoding="utf-8", errors="replace") as stream:
        first = stream.readline().rstrip("\r\n")
    match = re.match(r"^\s*/\*\s*(.*?)\s*(\*/)?\s*$", first)
    comment = match.group(1) if match else ""
    return library, comment


_TIME_UNITS = {"s": 1e12, "ms": 1e9, "us": 1e6, "ns": 1e3, "ps": 1.0, "fs": 1e-3}
_LOAD_UNITS = {"nf": 1e6, "pf": 1e3, "ff": 1.0}


def _unit(library, path: Path) -> tuple[float, float]:
    time = library.get_attributes("time_unit")
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-z]+)\s*", _text(time[0]).lower()) if time else None
    load = library.get_attributes("capacitive_load_unit")
    try:
        scale, name = load[0]
        load_scale = float(_text(scale)) * _LOAD_UNITS[_text(name).lower()]
        time_scale = float(match.group(1)) * _TIME_UNITS[match.group(2)]
    except (AttributeError, IndexError, KeyError, TypeError, ValueError):
        raise ReportError(f"{shown(path)}: time_unit or capacitive_load_unit is missing or unknown") from None
    return time_scale, load_scale


@dataclass(frozen=True)
class Table:
    slews_ps: tuple[float, ...]
    loads_ff: tuple[float, ...]
    values_ps: tuple[tuple[float, ...], ...]


def _own_numbers(group, name: str) -> list[list[float]]:
    if name not in group:
        raise ValueError(f"it has no {name} of its own")
    return table_numbers(group[name])


def read_arcs(library, path: Path) -> tuple[dict[tuple[str, str, str], list[str]], dict[tuple, Table]]:
    time_scale, load_scale = _unit(library, path)
    senses: dict[tuple[str, str, str], list[str]] = defaultdict(list)
    tables: dict[tuple, Table] = {}
    for cell in library.get_groups("cell"):
        cell_name = _text(cell.args[0])
        for pin in cell.get_groups("pin"):
            output = _text(pin.args[0])
            for timing in pin.get_groups("timing"):
                related = " ".join(_text(value) for value in timing.get_attributes("related_pin"))
                kind = timing.get_attributes("timing_type")
                kind = _text(kind[0]) if kind else "combinational"
                sense = timing.get_attributes("timing_sense")
                sense = _text(sense[0]) if sense else NO_SENSE
                for related_pin in related.split():
                    arc = f"{related_pin}-{output}"
                    if sense not in senses[(cell_name, arc, kind)]:
                        senses[(cell_name, arc, kind)].append(sense)
                    for group in timing.groups:
                        if group.group_name not in TABLES or not group.get_attributes("values"):
                            continue
                        try:
                            values = _own_numbers(group, "values")
                            slews = _own_numbers(group, "index_1")[0]
                            loads = _own_numbers(group, "index_2")[0]
                        except (IndexError, ValueError) as error:
                            raise ReportError(f"{shown(path)}: cannot read {group.group_name} of {cell_name} "
                                              f"{arc}: {error}") from None
                        tables[(cell_name, arc, kind, sense, group.group_name)] = Table(
                            tuple(slew * time_scale for slew in slews),
                            tuple(load * load_scale for load in loads),
                            tuple(tuple(value * time_scale for value in row) for row in values))
    return senses, tables


def _own_value(entry: Entry, tables: dict, sense: str, liberty: Path) -> float:
    table = tables.get((entry.cell, entry.arc, entry.timing_type, sense, entry.table))
    where = f"line {entry.line} of the reference csv"
    if table is None:
        raise ReportError(f"{where}: {shown(liberty)} has no {sense} {entry.table} for {entry.cell} {entry.arc}")
    try:
        row, column = (int(word) for word in entry.index.split())
        return table.values_ps[row][column]
    except (ValueError, IndexError):
        raise ReportError(f"{where}: index {entry.index!r} is not a place in our "
                          f"{len(table.slews_ps)}x{len(table.loads_ff)} table") from None


def _matches(value: float, own_ps: float) -> bool:
    return abs(value - own_ps) <= OWN_TOLERANCE_PS + 1e-6 * abs(value)


def check_own(entries: list[Entry], tables: dict[tuple, Table], liberty: Path) -> None:
    # own_ps must be our own table entry, which also pins the index to (slew row, load column).
    for entry in entries:
        value = _own_value(entry, tables, entry.sense, liberty)
        if not _matches(value, entry.own_ps):
            raise ReportError(f"line {entry.line} of the reference csv: own_ps is {entry.own_ps:g}, but our Liberty "
                              f"holds {value:g} ps there; the csv does not hold our tables as read here")


def with_senses(entries: list[Entry], senses: dict, tables: dict, liberty: Path) -> list[Entry]:
    """Each entry with the timing sense of its group. A non-unate arc has a group per sense and
    the csv does not say which a row belongs to, so the row goes to the group whose table holds
    its own_ps at its index; where both do, the rows of one place go to the groups in the
    Liberty's order."""
    found = []
    seen: Counter = Counter()
    for entry in entries:
        key = (entry.cell, entry.arc, entry.timing_type)
        options = senses.get(key, [])
        if not options:
            raise ReportError(f"line {entry.line} of the reference csv names {entry.cell} {entry.arc} "
                              f"({entry.timing_type}), which has no timing group in {shown(liberty)}")
        place = key + (entry.table, entry.index)
        turn = seen[place]
        seen[place] += 1
        if len(options) == 1:
            sense = options[0]
        else:
            holding = [sense for sense in options if _matches(_own_value(entry, tables, sense, liberty), entry.own_ps)]
            if not holding:
                raise ReportError(f"line {entry.line} of the reference csv: own_ps {entry.own_ps:g} is in no timing "
                                  f"group of {entry.cell} {entry.arc} in {shown(liberty)}")
            sense = holding[0] if len(holding) == 1 else options[min(turn, len(options) - 1)]
        found.append(Entry(**{**entry.__dict__, "sense": sense}))
    return found


def _header_number(library, name: str, path: Path) -> float | None:
    values = library.get_attributes(name)
    if len(values) != 1:
        return None
    try:
        return float(_text(values[0]))
    except ValueError:
        raise ReportError(f"{shown(path)}: {name} is not a number: {values[0]}") from None


# signoff report

def read_signoff(path: Path, corner: str) -> Signoff:
    _existing(path, "signoff report")
    try:
        report = json.loads(path.read_text(encoding="utf-8"))
    except ValueError as error:
        raise ReportError(f"{shown(path)}: not JSON: {error}") from None
    if not isinstance(report, dict):
        raise ReportError(f"{shown(path)}: not a signoff report (not a JSON object)")
    # a configuration that names no netlist has signoff simulate the kit's SPICE netlists, and its
    # figure is the plain one
    figures = report.get("figures", {}) if isinstance(report.get("figures"), dict) else {}
    names = [f"kit_median_error_{corner}_extracted_pct", f"kit_median_error_{corner}_plain_pct"]
    figure_name = next((name for name in names if name in figures), names[0])
    figure = figures.get(figure_name)
    if isinstance(figure, dict):
        figure = figure.get("value")
    if not isinstance(figure, (int, float)):
        raise ReportError(f"{shown(path)}: figure {names[0]} (or {names[1]}) is missing, so there is no signoff "
                          f"median to agree with")
    checks = report.get("checks", {})

    # reference item
    items = checks.get("reference", {}).get("items", [])
    item = next((entry for entry in items if entry.get("name") == f"{corner}/extracted"), None)
    item = item or next((entry for entry in items if str(entry.get("name", "")).startswith(f"{corner}/")), None)
    if item is None:
        raise ReportError(f"{shown(path)}: the reference check has no item for corner {corner}")
    text = str(item.get("text", ""))
    count = re.search(r"median of (\d+) entries", text)
    if count is None:
        raise ReportError(f"{shown(path)}: the reference item gives no entry count: {text!r}")

    # ramp statements
    timed = [entry for entry in checks.get("arcs", {}).get("items", [])
             if {"delay", "slew"} & set(str(entry.get("name", "")).split("/"))]
    stated = [entry for entry in timed if "(a straight ramp)" in str(entry.get("text", ""))]
    shaped = [entry for entry in timed if "(models.waveform)" in str(entry.get("text", ""))]

    statuses: dict[str, list[str]] = defaultdict(list)
    for name, check in checks.items():
        if check.get("status") not in ("pass", "n/a"):
            statuses[str(check.get("status"))].append(name)
    return Signoff(
        figure=figure_name,
        version=str(report.get("version", "unknown")),
        verdict=str(report.get("verdict", "unknown")),
        unsettled=tuple((status, tuple(names)) for status, names in statuses.items()),
        median_pct=float(figure),
        reference_text=text,
        reference_count=int(count.group(1)),
        timed_items=len(timed),
        ramp_stated=len(stated),
        waveform_stated=len(shaped),
        inputs=dict(report.get("inputs", {})),
    )


def read_limit(path: Path) -> float:
    _existing(path, "signoff limits")
    with open(path, "rb") as stream:
        try:
            limits = tomllib.load(stream).get("limits", {})
        except tomllib.TOMLDecodeError as error:
            raise ReportError(f"{shown(path)}: {error}") from None
    if not isinstance(limits.get(LIMIT_KEY), (int, float)):
        raise ReportError(f"{shown(path)}: limits.{LIMIT_KEY} is missing")
    return float(limits[LIMIT_KEY])


# statistics

def percentile(values: list[float], fraction: float) -> float:
    ordered = sorted(values)
    place = (len(ordered) - 1) * fraction
    low = math.floor(place)
    if low == place:
        return ordered[low]
    if ordered[low + 1] == math.inf:
        return math.inf
    return ordered[low] + (place - low) * (ordered[low + 1] - ordered[low])


def histogram(values: list[float]) -> tuple[int, ...]:
    counts = [0] * len(BINS)
    for value in values:
        for number, (low, high) in enumerate(BINS):
            if value <= high and (value > low or number == 0):
                counts[number] += 1
                break
    return tuple(counts)


def summarise(entries: list[Entry]) -> Summary:
    errors = [entry.error_pct for entry in entries]
    return Summary(
        count=len(entries),
        median=statistics.median(errors),
        p90=percentile(errors, 0.9),
        worst=max(entries, key=lambda entry: entry.error_pct),
        histogram=histogram(errors),
        signed=statistics.median(entry.signed_pct for entry in entries),
    )


def _order(name: str, known: tuple[str, ...]) -> tuple[int, str]:
    return (known.index(name), "") if name in known else (len(known), name)


def class_summaries(entries: list[Entry]) -> dict[tuple[str, str], Summary]:
    groups: dict[tuple[str, str], list[Entry]] = defaultdict(list)
    for entry in entries:
        groups[(entry.table, entry.sense)].append(entry)
    keys = sorted(groups, key=lambda key: (_order(key[0], TABLES), _order(key[1], SENSES)))
    return {key: summarise(groups[key]) for key in keys}


def arc_summaries(entries: list[Entry]) -> dict[tuple[str, str, str, str, str], Summary]:
    groups: dict[tuple[str, str, str, str, str], list[Entry]] = defaultdict(list)
    for entry in entries:
        groups[(entry.cell, entry.arc, entry.timing_type, entry.sense, entry.table)].append(entry)
    keys = sorted(groups, key=lambda key: key[:4] + (_order(key[4], TABLES),))
    return {key: summarise(groups[key]) for key in keys}


def cell_summaries(entries: list[Entry]) -> dict[str, Summary]:
    groups: dict[str, list[Entry]] = defaultdict(list)
    for entry in entries:
        groups[entry.cell].append(entry)
    return {cell: summarise(groups[cell]) for cell in sorted(groups)}


def corner_median(entries: list[Entry]) -> float:
    return statistics.median(entry.error_pct for entry in entries)


def agree(entries: list[Entry], signoff: Signoff, csv_path: Path) -> float:
    median = corner_median(entries)
    if signoff.reference_count != len(entries):
        raise ReportError(f"{shown(csv_path)} holds {len(entries)} entries, but signoff's reference item "
                          f"counts {signoff.reference_count}; the csv is read differently from signoff")
    if abs(median - signoff.median_pct) > AGREEMENT_PCT:
        raise ReportError(f"the median error from {shown(csv_path)} is {median:.4f} %, signoff's figure is "
                          f"{signoff.median_pct:.4f} %; they differ by more than {AGREEMENT_PCT} percentage "
                          f"points, so the csv is read differently from signoff and no report is written")
    return median


# device lists

_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def spice_number(text: str) -> float:
    match = _SPICE_NUMBER.match(text)
    if not match:
        raise ValueError(text)
    scale = _SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def devices(path: Path, cell: str) -> Counter:
    # Both netlists read as micrometres: the extracted w=0.65 and the kit's w=650000u are both 0.65.
    found: Counter = Counter()
    inside = False
    seen = False
    for line in joined_lines(path.read_text(encoding="utf-8", errors="replace")):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen = seen or inside
        elif keyword == ".ends":
            if inside:
                break
        elif inside and keyword[0] in "xm":
            first = next((number for number, word in enumerate(words) if "=" in word), len(words))
            values = dict(word.lower().split("=", 1) for word in words[first:] if "=" in word)
            if first < 2 or "w" not in values or "l" not in values:
                raise ReportError(f"{shown(path)}: cannot read a model, w and l from: {line.strip()}")
            try:
                size = (round(spice_number(values["w"]), 4), round(spice_number(values["l"]), 4))
            except ValueError:
                raise ReportError(f"{shown(path)}: w or l is not a number in: {line.strip()}") from None
            found[(words[first - 1],) + size] += 1
    if not seen:
        raise ReportError(f"{shown(path)}: no .subckt {cell}")
    return found


def _device_text(found: Counter) -> str:
    return ", ".join(f"{count} × {model.removeprefix('sky130_fd_pr__')} {width:g}/{length:g}"
                     for (model, width, length), count in sorted(found.items()))


# checks

def _pairs(values: dict) -> str:
    return (f"input {values['input_threshold_pct_rise']:g}/{values['input_threshold_pct_fall']:g} %, "
            f"output {values['output_threshold_pct_rise']:g}/{values['output_threshold_pct_fall']:g} %, "
            f"slew {values['slew_lower_threshold_pct_rise']:g}/{values['slew_lower_threshold_pct_fall']:g} % "
            f"to {values['slew_upper_threshold_pct_rise']:g}/{values['slew_upper_threshold_pct_fall']:g} % "
            f"(rise/fall), derate {values['slew_derate_from_library']:g}")


def _differences(ours: dict, theirs: dict, names) -> list[str]:
    return [f"{name} ours {ours.get(name)}, kit {theirs.get(name)}" for name in names
            if ours.get(name) is None or theirs.get(name) is None or abs(ours[name] - theirs[name]) > 1e-9]


def header_checks(library, liberty: Path, kit_liberty: Path, corner: kit.Corner) -> list[Check]:
    ours = {name: _header_number(library, name, liberty) for name in THRESHOLDS + NOMINAL}
    try:
        conventions = kit.read_conventions(corner, path=kit_liberty)
    except kit.KitError as error:
        reason = f"the kit header cannot be read: {error}"
        return [Check("(a) thresholds", "threshold and slew derate attributes", reason, False),
                Check("(b) nominal conditions", "nom_voltage and nom_temperature", reason, False)]
    theirs = {name: getattr(conventions, name) for name in THRESHOLDS + NOMINAL}

    # thresholds
    different = _differences(ours, theirs, THRESHOLDS)
    thresholds = Check(
        "(a) thresholds",
        f"the 8 threshold attributes and slew_derate_from_library of our Liberty against the kit's "
        f"{corner.name} Liberty",
        f"differ: {'; '.join(different)}" if different else f"equal: {_pairs(ours)}",
        not different)

    # nominal conditions
    different = _differences(ours, theirs, NOMINAL)
    expected = {"nom_voltage": corner.vdd, "nom_temperature": corner.temperature}
    different += [f"{name} {value} where corner {corner.name} has {expected[name]}"
                  for name, value in ours.items() if name in expected and value is not None
                  and abs(value - expected[name]) > 1e-9]
    nominal = Check(
        "(b) nominal conditions",
        f"nom_voltage and nom_temperature of both Liberty files against corner {corner.name}",
        f"differ: {'; '.join(different)}" if different
        else f"equal: {corner.vdd:g} V, {corner.temperature:g} °C in both and in the corner",
        not different)
    return [thresholds, nominal]


def device_checks(cells: list[str], netlists: Path, kit_netlist: Path) -> list[Check]:
    checks = []
    for cell in cells:
        extracted = netlists / f"{cell}.spice"
        compared = (f"model, W and L (µm) of every device of {cell}, extracted netlist against the kit's "
                    f"SPICE netlist")
        if not extracted.is_file():
            checks.append(Check("(c) devices", compared, f"extracted netlist {shown(extracted)} not found", False))
            continue
        ours = devices(extracted, cell)
        theirs = devices(_existing(kit_netlist, "kit SPICE netlist"), cell)
        if ours == theirs:
            result = f"equal: {_device_text(ours)}"
        else:
            result = (f"differ: only extracted {_device_text(ours - theirs) or 'none'}; "
                      f"only kit {_device_text(theirs - ours) or 'none'}")
        checks.append(Check("(c) devices", compared, result, ours == theirs))
    return checks


def waveform_check(model: Path, configuration: Path, signoff: Signoff) -> Check:
    from . import edge, modelfile
    try:
        ours = edge.from_record(modelfile.load(model)["edge"], shown(model))
    except modelfile.ModelFileError as error:
        raise ReportError(str(error)) from None
    try:
        given = tomllib.loads(_existing(configuration, "signoff configuration").read_text(encoding="utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{shown(configuration)}: not readable TOML ({error})") from None
    configured = given.get("models", {}).get("waveform") if isinstance(given.get("models"), dict) else None
    if ours.linear:
        expected, stated = None, signoff.ramp_stated
        said = "a straight ramp"
    else:
        expected, stated = [list(point) for point in ours.points], signoff.waveform_stated
        said = "models.waveform"
    given_points = None
    if configured is not None:
        try:
            given_points = [list(point) for point in edge.Waveform("configured", configured).points]
        except edge.EdgeError as error:
            raise ReportError(f"{shown(configuration)}: [models] waveform: {error}") from None
    place = shown(configuration)
    same = given_points == expected
    all_said = signoff.timed_items > 0 and stated == signoff.timed_items
    parts = [
        f"our model file was made with the {ours.name} edge ({len(ours.points)} points)",
        (f"{place} gives signoff the same points as [models] waveform" if same and expected
         else f"{place} gives signoff no [models] waveform, so it drives a straight ramp" if same
         else f"{place} gives signoff other points than our edge" if expected and given_points
         else f"{place} gives signoff no [models] waveform" if expected
         else f"{place} gives signoff a [models] waveform where our edge is a straight ramp"),
        f"signoff's arcs items say \"{said}\" in {stated} of {signoff.timed_items} delay and slew items",
    ]
    return Check("(d) driver waveform",
                 "input edge of our table decks against the edge signoff's arcs check drives",
                 (f"equal, {'a linear ramp' if ours.linear else 'the shaped edge'}: " if same and all_said
                  else "differ: ") + "; ".join(parts),
                 same and all_said)


def _sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def input_check(liberty: Path, netlists: list[Path], signoff: Signoff) -> Check:
    listed = {}
    for name, digest in signoff.inputs.items():
        path = Path(name) if Path(name).is_absolute() else repository() / name
        listed[path.resolve()] = digest
    problems = []
    compared = 0
    for path in [liberty] + netlists:
        digest = listed.get(Path(path).resolve())
        if digest is None:
            problems.append(f"signoff lists no digest for {shown(path)}")
            continue
        compared += 1
        if not Path(path).is_file() or _sha256(path) != digest:
            problems.append(f"{shown(path)} changed since signoff read it")
    return Check("(e) inputs",
                 "SHA-256 of our Liberty and the extracted netlists against the digests in the signoff report",
                 "; ".join(problems) if problems else f"equal for {compared} files",
                 not problems)


# report text

def _pct(value: float, places: int = 2) -> str:
    return "undefined" if value == math.inf else f"{value:.{places}f}"


def _entries(count: int) -> str:
    return f"{count} {'entry' if count == 1 else 'entries'}"


def _bin_names() -> list[str]:
    names = [f"{low:g}–{high:g} %" for low, high in BINS[:-1]]
    return names + [f">{BINS[-1][0]:g} %"]


def _table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def _place(entry: Entry, tables: dict) -> str:
    table = tables[(entry.cell, entry.arc, entry.timing_type, entry.sense, entry.table)]
    row, column = (int(word) for word in entry.index.split())
    return f"{table.slews_ps[row]:.4g}, {table.loads_ff[column]:.4g}"


@dataclass(frozen=True)
class Second:
    """The comparison library on the kit's schematic netlists, judged by the same check."""
    inputs: dict
    comment: str
    signoff: Signoff
    entries: list
    median: float


def _second_section(classes: dict, second: Second) -> list[str]:
    theirs = class_summaries(second.entries)
    run = f"Liberty \"{second.comment}\"" if second.comment else "a Liberty without a comment line"
    lines = [
        "## Beside it, the same cells on the kit's schematic netlists",
        "",
        f"A second library of the same cells was characterised by the same code on the kit's SPICE netlists, "
        f"which carry no parasitics, and signoff's reference check compared it with the kit's tables in the same "
        f"way ({second.inputs['csv']}, {second.inputs['liberty']}, {second.inputs['report']}; run: {run}; "
        f"signoff {second.signoff.version}, verdict {second.signoff.verdict}). Over all "
        f"{len(second.entries)} entries its median error is {second.median:.3f} % (signoff's "
        f"{second.signoff.figure} {second.signoff.median_pct:.3f} %). A class where both libraries sit on "
        f"the same side of the kit, and the schematic one no nearer, does not owe its distance to our "
        f"extraction.",
        "",
    ]
    keys = list(classes) + [key for key in theirs if key not in classes]
    lines += _table(["table", "timing sense", "median % extracted", "median % schematic",
                     "signed median % extracted", "signed median % schematic", "entries extracted",
                     "entries schematic"], [
        [table, sense] + [_pct(side[(table, sense)].median) if (table, sense) in side else "none"
                          for side in (classes, theirs)]
        + [f"{side[(table, sense)].signed:+.2f}" if (table, sense) in side else "none" for side in (classes, theirs)]
        + [str(side[(table, sense)].count) if (table, sense) in side else "0" for side in (classes, theirs)]
        for table, sense in keys])
    lines += ["", "Entries of the schematic library by error, in the bins above:", ""]
    lines += _table(["table", "timing sense"] + _bin_names(), [
        [table, sense] + [str(count) for count in summary.histogram] for (table, sense), summary in theirs.items()])
    lines.append("")
    return lines


def render(corner: kit.Corner, inputs: dict, comment: str, signoff: Signoff, entries: list[Entry],
           median: float, limit: float, checks: list[Check], senses: dict, tables: dict,
           second: Second | None = None) -> str:
    failing = "".join(f" ({status} check{'s' if len(names) > 1 else ''}: {', '.join(names)})"
                      for status, names in signoff.unsettled)
    run = (f"Liberty \"{comment}\"" if comment else "a Liberty without a comment line")
    lines = [
        f"Generated by `nudge report-reference --corner {corner.name}"
        + (f" --second-liberty {second.inputs['liberty']} --second-csv {second.inputs['csv']} --second-report "
           f"{second.inputs['report']}" if second else "")
        + f"` from {inputs['csv']}, "
        f"{inputs['liberty']} and {inputs['report']}{', with the comparison library below' if second else ''}. "
        f"Run: {run}; signoff {signoff.version}, verdict {signoff.verdict}{failing}.",
        "",
        f"# Our tables against the kit's, corner {corner.name}",
        "",
    ]
    cells = sorted({entry.cell for entry in entries})
    arcs = {(entry.cell, entry.arc, entry.timing_type) for entry in entries}
    lines += [
        f"Signoff compares every entry of our delay and slew tables with the entry of the kit's table "
        f"of the same arc: {len(entries)} entries in {len(arcs)} arcs of {len(cells)} cells "
        f"({len(senses)} timing arcs in our Liberty). The error of an entry is "
        f"|own − kit| / |kit| × 100 %, with own and kit the csv's own_ps and kit_ps. "
        f"A kit value of exactly zero would give an undefined error; it would count as the worst.",
        "",
    ]

    # corner figure
    verdict = "within" if median <= limit else "above"
    lines += _table(["figure", "value"], [
        ["median error over all entries", f"{median:.3f} %"],
        [f"signoff's {signoff.figure}", f"{signoff.median_pct:.3f} %"],
        ["limit for extracted netlists, from the specification", f"{limit:g} %"],
        ["result", f"{verdict} the limit"],
    ])
    lines += ["", f"Signoff's reference item reads: \"{signoff.reference_text}\".", ""]

    # small kit values
    small = [entry for entry in entries if entry.kit_ps < SMALL_KIT_PS]
    negative = [entry for entry in small if entry.kit_ps < 0]
    zero = [entry for entry in small if entry.kit_ps == 0]
    if small:
        above = sum(1 for entry in small if entry.error_pct > BINS[-1][0])
        rest = [entry for entry in entries if entry.kit_ps >= SMALL_KIT_PS]
        places = sorted({f"{entry.cell} {entry.arc} {entry.table}" for entry in small})
        lines += [
            "## Negative and near-zero kit values",
            "",
            f"The kit's tables hold {_entries(len(small))} below {SMALL_KIT_PS:g} ps: {len(negative)} "
            f"negative, {len(zero)} zero and {len(small) - len(negative) - len(zero)} between 0 and "
            f"{SMALL_KIT_PS:g} ps, in {'; '.join(places)}. A relative error against such a value says "
            f"little: {above} of these {len(small)} are above {BINS[-1][0]:g} %. They stay in every "
            f"figure here, as they do in signoff's median; without them the median would be "
            f"{_pct(corner_median(rest), 3) if rest else 'undefined'} %.",
            "",
        ]
        listed = sorted(small, key=lambda entry: -entry.error_pct)[:LISTED_SMALL]
        lines += _table(["cell", "arc", "table", "slew ps, load fF", "own ps", "kit ps", "error %"], [
            [entry.cell, entry.arc, entry.table, _place(entry, tables), f"{entry.own_ps:g}",
             f"{entry.kit_ps:g}", _pct(entry.error_pct)]
            for entry in listed])
        if len(small) > len(listed):
            lines += ["", f"{len(small) - len(listed)} more are not listed."]
        lines.append("")
    else:
        lines += [f"No kit entry is negative or below {SMALL_KIT_PS:g} ps.", ""]

    # classes
    classes = class_summaries(entries)
    lines += ["## By table and timing sense", ""]
    lines += _table(["table", "timing sense", "entries", "median %", "signed median %", "90th percentile %",
                     "worst %"], [
        [table, sense, str(summary.count), _pct(summary.median), f"{summary.signed:+.2f}", _pct(summary.p90),
         _pct(summary.worst.error_pct)]
        for (table, sense), summary in classes.items()])
    lines += ["", "The signed median is that of (own − kit) / |kit|, below zero where our tables are faster "
              "than the kit's. The 90th percentile interpolates linearly between ranks. Entries by error, each "
              "bin holding errors above its lower edge up to and including its upper edge:", ""]
    lines += _table(["table", "timing sense"] + _bin_names(), [
        [table, sense] + [str(count) for count in summary.histogram]
        for (table, sense), summary in classes.items()])
    lines.append("")

    if second is not None:
        lines += _second_section(classes, second)

    # cells and arcs
    lines += ["## By cell", ""]
    lines += _table(["cell", "entries", "median %", "worst %"], [
        [cell, str(summary.count), _pct(summary.median), _pct(summary.worst.error_pct)]
        for cell, summary in cell_summaries(entries).items()])
    lines += ["", "## By cell and arc", ""]
    lines += _table(["cell", "arc", "timing sense", "table", "entries", "median %", "worst %",
                     "worst at slew ps, load fF", "own ps", "kit ps"], [
        [cell, arc, sense, table, str(summary.count), _pct(summary.median), _pct(summary.worst.error_pct),
         _place(summary.worst, tables), f"{summary.worst.own_ps:g}", f"{summary.worst.kit_ps:g}"]
        for (cell, arc, _, sense, table), summary in arc_summaries(entries).items()])
    lines.append("")

    # conventions
    lines += ["## Conventions checked", ""]
    lines += _table(["check", "compared", "result"], [
        [check.label, check.compared, ("pass, " if check.passed else "FAIL, ") + check.result]
        for check in checks])
    failed = [check.label for check in checks if not check.passed]
    lines += [
        "",
        "The kit's own characterisation waveform is not stated in the kit's files, so it is not compared.",
        "",
        (f"Failed: {', '.join(failed)}. Until that is resolved the figures above do not compare our "
         f"tables with the kit's on equal terms." if failed else f"All {len(checks)} checks pass."),
    ]
    return "\n".join(lines) + "\n"


# command line

DESCRIPTION = "report our tables against the kit's from the signoff comparison"


def add_options(parser, corner=str, output=Path) -> None:
    parser.add_argument("--corner", type=corner, default="tt")
    parser.add_argument("--csv", type=Path, help="signoff reference csv")
    parser.add_argument("--liberty", type=Path, help="our Liberty")
    parser.add_argument("--signoff-report", type=Path, help="signoff report.json")
    parser.add_argument("--limits", type=Path, help="signoff limits file of the specification")
    parser.add_argument("--kit-liberty", type=Path)
    parser.add_argument("--kit-netlist", type=Path)
    parser.add_argument("--netlists", type=Path, help="folder of extracted netlists")
    parser.add_argument("--model", type=Path, help="our model file (default: beside the Liberty)")
    parser.add_argument("--configuration", type=Path, help="signoff configuration (default: signoff/effort.toml)")
    parser.add_argument("--out", dest="output", type=output,
                        help="report file (default: BUILD/reports/reference_CORNER.md)")
    parser.add_argument("--second-liberty", type=Path, default=None,
                        help="the comparison library of the same cells on the kit's schematic netlists")
    parser.add_argument("--second-csv", type=Path, default=None, help="signoff reference csv of that library")
    parser.add_argument("--second-report", type=Path, default=None, help="signoff report.json of that library")


def _arguments(argv):
    parser = argparse.ArgumentParser(prog="nudge report-reference", description=DESCRIPTION)
    parser.add_argument("--build", type=Path, default=Path(os.environ.get("NUDGE_BUILD") or "build"))
    add_options(parser)
    return parser.parse_args(argv)


def _run(args) -> int:
    corner = kit.corner(args.corner)
    signoff_folder = args.build / "signoff" / "effort"
    csv_path = args.csv or signoff_folder / "models" / f"reference.{corner.name}.csv"
    liberty = args.liberty or args.build / "lib" / corner.name / f"effort_{corner.name}.lib"
    report_path = args.signoff_report or signoff_folder / "report.json"
    limits = args.limits or repository() / "signoff" / "effort.limits.toml"
    netlists = args.netlists or repository() / "tests" / "cases" / "extracted"
    model = args.model or liberty.with_name(f"effort_{corner.name}.surrogate.json")
    configuration = args.configuration or repository() / "signoff" / "effort.toml"
    output = args.output or args.build / "reports" / f"reference_{corner.name}.md"
    from .cli import separate
    separate(args.output, csv_path, liberty, report_path, limits, model, configuration,
             *[path for path in (args.second_liberty, args.second_csv, args.second_report) if path])

    # inputs and agreement
    if args.signoff_report is None and not report_path.is_file():
        raise ReportError(f"signoff report not found: {shown(report_path)}; run signoff run signoff/effort.toml "
                          f"first, which writes it and the reference csv")
    signoff = read_signoff(report_path, corner.name)
    entries = read_entries(csv_path)
    library, comment = read_liberty(liberty)
    senses, tables = read_arcs(library, liberty)
    entries = with_senses(entries, senses, tables, liberty)
    check_own(entries, tables, liberty)
    median = agree(entries, signoff, csv_path)
    limit = read_limit(limits)

    # conventions
    kit_liberty = args.kit_liberty or kit.liberty_path(corner)
    kit_netlist = args.kit_netlist or kit.kit_root() / "libs.ref" / kit.LIBRARY / "spice" / f"{kit.LIBRARY}.spice"
    cells = sorted({entry.cell for entry in entries})
    checks = header_checks(library, liberty, kit_liberty, corner)
    checks += device_checks(cells, netlists, kit_netlist)
    checks.append(waveform_check(model, configuration, signoff))
    checks.append(input_check(liberty, [netlists / f"{cell}.spice" for cell in cells], signoff))

    second = None
    given = [args.second_liberty, args.second_csv, args.second_report]
    if any(given) and not all(given):
        raise ReportError("--second-liberty, --second-csv and --second-report go together")
    if all(given):
        second_signoff = read_signoff(args.second_report, corner.name)
        second_library, second_comment = read_liberty(args.second_liberty)
        second_senses, second_tables = read_arcs(second_library, args.second_liberty)
        second_entries = with_senses(read_entries(args.second_csv), second_senses, second_tables, args.second_liberty)
        check_own(second_entries, second_tables, args.second_liberty)
        second_median = agree(second_entries, second_signoff, args.second_csv)
        if {(e.cell, e.arc) for e in second_entries} != {(e.cell, e.arc) for e in entries}:
            raise ReportError(f"{shown(args.second_csv)} and {shown(csv_path)} do not hold the same arcs, so the "
                              f"two libraries are not of the same cells")
        second = Second({"csv": shown(args.second_csv), "liberty": shown(args.second_liberty),
                         "report": shown(args.second_report)}, second_comment, second_signoff, second_entries,
                        second_median)

    inputs = {"csv": shown(csv_path), "liberty": shown(liberty), "report": shown(report_path)}
    text = render(corner, inputs, comment, signoff, entries, median, limit, checks, senses, tables, second)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text, encoding="utf-8")
    print(f"median error {median:.3f} % over {len(entries)} entries (signoff {signoff.median_pct:.3f} %, "
          f"limit {limit:g} %); report written: {shown(output)}")
    failed = [check for check in checks if not check.passed]
    for check in failed:
        print(f"nudge: check {check.label} failed: {check.result}", file=sys.stderr)
    return 1 if failed else 0


def run(args) -> int:
    try:
        return _run(args)
    except (ReportError, kit.KitError) as error:
        print(f"nudge: {error}", file=sys.stderr)
        return 1


def main(argv=None) -> int:
    return run(_arguments(argv))
