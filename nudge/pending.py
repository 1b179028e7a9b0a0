"""The list of unmet figures, signoff/pending: one key and its reason a row."""

from dataclasses import dataclass
from pathlib import Path


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read(path: Path) -> list[Row]:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list not found: {path}")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise PendingError(f"{path}: not a pending list ({error})") from None
    rows = []
    for number, text in enumerate(lines, start=1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2 or ":" not in parts[0]:
            raise PendingError(f"{path}:{number}: a row is a key NAME:CHECK[:ITEM] and a reason, got {stripped!r}")
        rows.append(Row(parts[0], parts[1].strip(), number))
    return rows


def miss_key(cell: str, corner: str, pin: str, output: str, sense: str) -> str:
    return f"miss:{cell}/{corner}/{pin}-{output}/{sense}"


def effort_miss_key(cell: str, corner: str, pin: str, output: str) -> str:
    return f"le-miss:{cell}/{corner}/{pin}-{output}"


# row prefix -> the key's form and its number of parts after the prefix
MISS_FORMS = {"miss:": ("miss:CELL/CORNER/PIN-OUTPUT/SENSE", 4), "le-miss:": ("le-miss:CELL/CORNER/PIN-OUTPUT", 3)}


def compare_misses(rows: list[Row], corner: str, cells: list[str], measured: dict[str, str],
                   prefix: str = "miss:") -> list[str]:
    """Problems between the miss rows of the judged cells at this corner and the measured misses
    (key -> error text): a miss that is not listed, and a listed miss that now passes."""
    form, count = MISS_FORMS[prefix]
    listed = {}
    for row in rows:
        if not row.key.startswith(prefix):
            continue
        parts = row.key[len(prefix):].split("/")
        if len(parts) != count:
            raise PendingError(f"line {row.line}: a miss row is {form}, got {row.key}")
        if parts[1] == corner and parts[0] in cells:
            listed[row.key] = row
    return _problems(listed, measured)


def compare_checks(rows: list[Row], measured: dict[str, str | None]) -> list[str]:
    """Problems between the listed rows of the named checks and their outcome (key -> error
    text when the check misses, None when it passes)."""
    listed = {row.key: row for row in rows if row.key in measured}
    return _problems(listed, {key: text for key, text in measured.items() if text is not None})


def _problems(listed: dict[str, Row], measured: dict[str, str]) -> list[str]:
    problems = []
    for key, text in sorted(measured.items()):
        if key not in listed:
            problems.append(f"{key} misses and is not listed: {text}")
    for key in sorted(listed):
        if key not in measured:
            problems.append(f"{key} is listed as a miss but now passes; remove its row (line {listed[key].line})")
    return problems
