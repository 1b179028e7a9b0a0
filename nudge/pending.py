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
    rows = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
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


def compare_misses(rows: list[Row], corner: str, cells: list[str], measured: dict[str, str]) -> list[str]:
    """Problems between the miss rows of the judged cells at this corner and the measured misses
    (key -> error text): a miss that is not listed, and a listed miss that now passes."""
    listed = {}
    for row in rows:
        if not row.key.startswith("miss:"):
            continue
        parts = row.key[len("miss:"):].split("/")
        if len(parts) != 4:
            raise PendingError(f"line {row.line}: a miss row is miss:CELL/CORNER/PIN-OUTPUT/SENSE, got {row.key}")
        if parts[1] == corner and parts[0] in cells:
            listed[row.key] = row
    problems = []
    for key, text in sorted(measured.items()):
        if key not in listed:
            problems.append(f"{key} misses and is not listed: {text}")
    for key in sorted(listed):
        if key not in measured:
            problems.append(f"{key} is listed as a miss but now passes; remove its row (line {listed[key].line})")
    return problems
