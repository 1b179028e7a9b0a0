"""Deck templates under decks/ and the rows that filled decks print."""

import math
from functools import lru_cache
from pathlib import Path

from .netlist import repository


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


def parse_rows(rows: list[str], count: int, width: int, name: str, allow_missing: bool = False):
    """Values of rows 0..count-1. A row with a missing or unparsed value is None when allowed, else an error."""
    values: list[list[float] | None] = [None] * count
    for line in rows:
        words = line.split()
        try:
            index = int(words[1])
        except (IndexError, ValueError):
            raise DeckError(f"{name}: unparsed line {line!r}") from None
        if not 0 <= index < count:
            raise DeckError(f"{name}: row {index} out of range")
        try:
            parsed = [float(word) for word in words[2:]]
        except ValueError:
            parsed = []
        if len(parsed) == width and all(math.isfinite(v) for v in parsed):
            values[index] = parsed
    missing = [i for i, v in enumerate(values) if v is None]
    if missing and not allow_missing:
        raise DeckError(f"{name}: no value printed for rows {missing[:10]}")
    return values
