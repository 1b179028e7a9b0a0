"""Deck templates under decks/ and the rows that filled decks print."""

import math
import re
from decimal import Decimal
from functools import lru_cache
from pathlib import Path

from .netlist import repository


# an echo line as the templates write it, and a number as ngspice prints it
ECHO = re.compile(r'echo "row (\d+)((?: \$&\S+)*)"', re.IGNORECASE)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class DeckError(Exception):
    pass


@lru_cache(maxsize=None)
def template(name: str) -> str:
    path = repository() / "decks" / name
    if not path.is_file():
        raise DeckError(f"deck template not found: {path}")
    return path.read_text()


def fill(name: str, **fields) -> str:
    try:
        return template(name).format(**fields).rstrip("\n") + "\n"
    except KeyError as error:
        raise DeckError(f"template {name} needs the field {error}") from None


def number(value: float) -> str:
    return f"{value:.6g}"


def transient(step: float, stop: float) -> dict:
    """The max_step and stop fields of a tran line, in ns, with the stop raised to a whole number
    of steps. ngspice 45 in HSPICE mode stopped PWL-driven decks with 'Timestep too small' at
    the stop time for 4 of 48 stop times drawn between 8 and 20 ns, and for none of 248 whole
    multiples of the step (one inv_1 row at 1.5 ns slew, 0.5 fF)."""
    step_text = number(step)
    count = math.ceil(Decimal(number(stop)) / Decimal(step_text))
    return {"max_step": f"{step_text}n", "stop": f"{Decimal(step_text) * count}n"}


def echoed(deck: str, name: str) -> list[tuple[str, ...]]:
    """Names of the values each row's echo prints, in row order, read from the deck's echo lines."""
    found = {}
    for line in deck.splitlines():
        if not line.strip().lower().startswith('echo "row'):
            continue
        match = ECHO.fullmatch(line.strip())
        if match is None or int(match.group(1)) in found:
            raise DeckError(f"{name}: unreadable or repeated echo line {line!r}")
        found[int(match.group(1))] = tuple(word[2:] for word in match.group(2).split())
    if sorted(found) != list(range(len(found))):
        raise DeckError(f"{name}: echo lines print rows {sorted(found)[:10]}, not 0 to {len(found) - 1}")
    return [found[index] for index in range(len(found))]


def row_values(line: str) -> tuple[int, list[float | None]]:
    """Index and values of one row line. ngspice's echo prints nothing for a measure that failed,
    so an empty word between single spaces is None; any other unreadable word raises ValueError."""
    words = line.split(" ")
    if len(words) < 2 or words[0] != "row" or not words[1].isdigit():
        raise ValueError(line)
    values = []
    for word in words[2:]:
        if word == "":
            values.append(None)
            continue
        if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise ValueError(line)
        values.append(float(word))
    return int(words[1]), values


def parse_rows(rows: list[str], count: int, width: int, name: str, allow_missing: bool = False):
    """Values of rows 0..count-1. A row with a failed measure is None when allowed; every other
    flaw (a missing or repeated row, a wrong count, a word that is no finite number) raises."""
    values: list[list[float] | None] = [None] * count
    seen = set()
    for line in rows:
        try:
            index, parsed = row_values(line)
        except ValueError:
            raise DeckError(f"{name}: unparsed line {line!r}") from None
        if not 0 <= index < count:
            raise DeckError(f"{name}: row {index} out of range 0 to {count - 1} in {line!r}")
        if index in seen:
            raise DeckError(f"{name}: row {index} printed twice, again in {line!r}")
        if len(parsed) != width:
            raise DeckError(f"{name}: {len(parsed)} values where {width} belong in {line!r}")
        if None in parsed and not allow_missing:
            raise DeckError(f"{name}: a measure failed in {line!r}")
        seen.add(index)
        if None not in parsed:
            values[index] = parsed
    missing = [i for i in range(count) if i not in seen]
    if missing:
        raise DeckError(f"{name}: no line printed for rows {missing[:10]}")
    return values
