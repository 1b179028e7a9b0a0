"""Held-out points that have missed, kept as cases in tests/cases/heldout/CORNER.toml.

Every run that judges held-out points simulates the recorded points of its arcs beside the
fixed-seed ones, so an arc with a recorded miss stays out of the Liberty until the point passes.
A run that finds a new miss appends it to the file of its corner, for the developer to commit.
The file is read strictly before anything is simulated, each fault named with its line.
"""

import fcntl
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .netlist import BYTE_ORDER_MARK, repository

PREFIX = "sky130_fd_sc_hd__"
DIGITS = 6
FIELDS = ("cell", "arc", "slew_ns", "load_pf", "error", "run")
HEADER = re.compile(r"^\s*\[\[\s*point\s*\]\]")


class HeldOutError(Exception):
    pass


def folder() -> Path:
    return repository() / "tests" / "cases" / "heldout"


def case_file(corner: str) -> Path:
    return folder() / f"{corner}.toml"


def rounded(value: float) -> float:
    return float(f"{value:.{DIGITS}g}")


@dataclass(frozen=True)
class Case:
    cell: str
    pin: str
    output: str
    slew: float
    load: float
    error: str
    run: str
    place: str = ""

    @property
    def arc(self) -> str:
        return f"{self.pin}-{self.output}"

    @property
    def key(self) -> tuple:
        return self.cell, self.pin, self.output, rounded(self.slew), rounded(self.load)

    def text(self) -> str:
        return (f"[[point]]\ncell = {json.dumps(self.cell)}\narc = {json.dumps(self.arc)}\n"
                f"slew_ns = {self.slew!r}\nload_pf = {self.load!r}\nerror = {json.dumps(self.error)}\n"
                f"run = {json.dumps(self.run)}\n")


def point_key(cell: str, pin: str, output: str, slew: float, load: float) -> tuple:
    return cell, pin, output, rounded(slew), rounded(load)


# reading

def _lines(text: str) -> list[int]:
    """The line of each [[point]] header, in order."""
    return [number for number, line in enumerate(text.splitlines(), start=1) if HEADER.match(line)]


def _number(value, place: str, name: str) -> float:
    # bool is an int to Python, never a number to the file
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise HeldOutError(f"{place}: {name} is {value!r}, not a number")
    if not math.isfinite(value) or value <= 0:
        raise HeldOutError(f"{place}: {name} is {value!r}, not a positive number")
    return float(value)


def _case(entry, place: str, cells) -> Case:
    if not isinstance(entry, dict):
        raise HeldOutError(f"{place}: a point is a [[point]] table, got {entry!r}")
    for name in FIELDS:
        if name not in entry:
            raise HeldOutError(f"{place}: {name} is missing (a point has {', '.join(FIELDS)})")
    for name in entry:
        if name not in FIELDS:
            raise HeldOutError(f"{place}: {name} is not a field of a point (a point has {', '.join(FIELDS)})")
    for name in ("cell", "arc", "error", "run"):
        if not isinstance(entry[name], str) or not entry[name].strip():
            raise HeldOutError(f"{place}: {name} is {entry[name]!r}, not a non-empty string")
    cell = entry["cell"]
    if not cell.startswith(PREFIX) and PREFIX + cell in cells:
        raise HeldOutError(f"{place}: {cell} is a short name; write {PREFIX}{cell}")
    if cell not in cells:
        raise HeldOutError(f"{place}: {cell} is not on the cell list")
    pin, dash, output = entry["arc"].partition("-")
    if not dash or not pin or not output:
        raise HeldOutError(f"{place}: arc is {entry['arc']!r}, not PIN-OUTPUT")
    return Case(cell, pin, output, _number(entry["slew_ns"], place, "slew_ns"),
                _number(entry["load_pf"], place, "load_pf"), entry["error"], entry["run"], place)


def parse(text: str, path: Path, cells) -> list[Case]:
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise HeldOutError(f"{path}: not a case file ({error})") from None
    for name in data:
        if name != "point":
            raise HeldOutError(f"{path}: {name!r} is not part of a case file, which holds [[point]] tables only")
    points = data.get("point", [])
    if not isinstance(points, list):
        raise HeldOutError(f"{path}: point is {points!r}, not a list of [[point]] tables")
    lines = _lines(text)
    cases, first = [], {}
    for number, entry in enumerate(points, start=1):
        line = f":{lines[number - 1]}" if len(lines) == len(points) else ""
        case = _case(entry, f"{path}{line}: point {number}", cells)
        if case.key in first:
            raise HeldOutError(f"{case.place}: {case.cell} {case.arc} at {case.slew:.6g} ns and {case.load:.6g} pF "
                               f"is written twice (point {first[case.key]} too); keep one")
        first[case.key] = number
        cases.append(case)
    return cases


def read(path, cells, required: bool) -> list[Case]:
    """The cases of one corner. A missing file is no cases unless required."""
    path = Path(path)
    if not path.exists():
        if required:
            raise HeldOutError(f"case file not found: {path}; it must exist even with no points, so that a "
                               f"deleted file cannot drop the recorded cases")
        return []
    if not path.is_file():
        raise HeldOutError(f"{path} is not a case file but a folder or a device")
    try:
        raw = path.read_bytes()
        if raw.startswith(b"\xef\xbb\xbf"):
            raise HeldOutError(f"{path}:1: {BYTE_ORDER_MARK}")
        text = raw.decode()
    except OSError as error:
        raise HeldOutError(f"{path}: cannot be read ({error.strerror or error})") from None
    except UnicodeDecodeError as error:
        raise HeldOutError(f"{path}: not a case file ({error})") from None
    return parse(text, path, set(cells))


def check_arcs(cases: list[Case], arcs: dict) -> None:
    """Every case of the run's cells against their arcs; arcs maps a cell to {(pin, output): bounds},
    bounds being the slew and load ranges (slew low, slew high, load low, load high)."""
    for case in cases:
        if case.cell not in arcs:
            continue
        known = arcs[case.cell]
        if (case.pin, case.output) not in known:
            found = ", ".join(f"{pin}-{output}" for pin, output in known)
            raise HeldOutError(f"{case.place}: {case.cell} has no arc {case.arc} (its arcs: {found})")
        low_s, high_s, low_l, high_l = known[(case.pin, case.output)]
        if not low_s <= case.slew <= high_s:
            raise HeldOutError(f"{case.place}: slew_ns {case.slew:.6g} is outside the {case.arc} slew range "
                               f"{low_s:.6g} to {high_s:.6g} ns")
        if not low_l <= case.load <= high_l:
            raise HeldOutError(f"{case.place}: load_pf {case.load:.6g} is outside the {case.arc} load range "
                               f"{low_l:.6g} to {high_l:.6g} pF")


# recording

def append(path, found: list[Case], cells, corner: str) -> list[Case]:
    """The points of found that the file does not hold yet, appended at its end after its own text.
    The file is read again under a lock, so that two runs that find one miss record it once."""
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "a+") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            handle.seek(0)
            text = handle.read()
            present = {case.key for case in parse(text, path, set(cells))}
            fresh = []
            for case in found:
                if case.key not in present:
                    present.add(case.key)
                    fresh.append(case)
            if not fresh:
                return []
            block = "" if text else f"# held-out points that have missed at {corner}; every run simulates them again\n"
            if text and not text.endswith("\n"):
                block += "\n"
            block += "".join(f"\n{case.text()}" for case in fresh)
            handle.write(block)
            handle.flush()
    except OSError as error:
        lost = "; ".join(f"{case.cell} {case.arc} at {case.slew!r} ns and {case.load!r} pF" for case in found)
        raise HeldOutError(f"{path}: cannot record the new held-out misses ({error.strerror or error}); these "
                           f"points are not in the file: {lost}") from None
    return fresh
