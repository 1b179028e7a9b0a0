"""The list of unmet figures, signoff/pending: one key and its reason a row."""

from dataclasses import dataclass
from pathlib import Path

from .netlist import BYTE_ORDER_MARK


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


# second-simulation checks of the effort playback, each listed under its own key
TAU_KEY = "tau:direct-fanout"
PINCAP_KEY = "pincap:second-method"
SLEW_KEY = "slew-term:direct"
CHECK_KEYS = (TAU_KEY, PINCAP_KEY, SLEW_KEY)

# first word -> what follows it; effort rows are signoff's and only read for their form here
KINDS = {"effort": "CHECK[:ITEM], a row of signoff's configuration effort",
         "library": "liberty:CELL/CORNER/present or liberty:CORNER/present, a row of signoff's configuration library",
         "miss": "CELL/CORNER/PIN-OUTPUT/SENSE", "le-miss": "CELL/CORNER/PIN-OUTPUT",
         "chain-miss": "CHAIN/CORNER", "not-rebuilt": "CELL/CORNER"}
SENSES = ("positive_unate", "negative_unate")
# signoff's configurations whose rows are read here for their form only
SIGNOFF_NAMES = ("effort", "sample_ss", "reference_ss", "reference_ss_schematic")
PREFIX = "sky130_fd_sc_hd__"


def read(path: Path) -> list[Row]:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list not found: {path}")
    try:
        data = path.read_bytes()
        if data.startswith(b"\xef\xbb\xbf"):
            raise PendingError(f"{path}:1: {BYTE_ORDER_MARK}")
        lines = data.decode().splitlines()
    except OSError as error:
        raise PendingError(f"{path}: cannot be read ({error.strerror or error})") from None
    except UnicodeDecodeError as error:
        raise PendingError(f"{path}: not a pending list ({error})") from None
    rows, first = [], {}
    for number, text in enumerate(lines, start=1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2 or ":" not in parts[0]:
            raise PendingError(f"{path}:{number}: a row is a key NAME:CHECK[:ITEM] and a reason, got {stripped!r}")
        key = parts[0]
        if key in first:
            raise PendingError(f"{path}:{number}: {key} is listed twice (lines {first[key]} and {number}); "
                               f"keep one row")
        first[key] = number
        rows.append(Row(key, parts[1].strip(), number))
    return rows


def check(rows: list[Row], path: Path, cells: list[str], corners, pins) -> None:
    """Every project row against the cell list, the corners and each cell's pins, before anything
    is simulated. pins(cell) gives the signal pins of the cell's netlist."""
    for row in rows:
        where = f"{path}:{row.line}: {row.key}"
        word, _, rest = row.key.partition(":")
        if word in SIGNOFF_NAMES or row.key in CHECK_KEYS:
            continue
        if word == "library":
            _library_row(row, where, cells, corners)
            continue
        if word not in KINDS:
            known = ", ".join([f"{name}:" for name in (*KINDS, *SIGNOFF_NAMES[1:])] + list(CHECK_KEYS))
            raise PendingError(f"{where}: the project has no rows of the kind {word!r}; known: {known}")
        parts = rest.split("/")
        count = KINDS[word].count("/") + 1
        if len(parts) != count or not all(parts):
            raise PendingError(f"{where}: a {word} row is {word}:{KINDS[word]}")
        if parts[1] not in corners:
            raise PendingError(f"{where}: no corner {parts[1]!r}; known corners: {', '.join(corners)}")
        if word == "chain-miss":
            continue
        cell = parts[0]
        if word == "not-rebuilt":
            if not cell.startswith(PREFIX) and PREFIX + cell in cells:
                raise PendingError(f"{where}: {cell} is a short name; write {PREFIX}{cell}")
            if cell not in cells:
                raise PendingError(f"{where}: {cell} is not on the cell list")
            continue
        if not cell.startswith(PREFIX) and PREFIX + cell in cells:
            raise PendingError(f"{where}: {cell} is a short name; write {PREFIX}{cell}")
        if cell not in cells:
            raise PendingError(f"{where}: {cell} is not on the cell list")
        pin, dash, output = parts[2].partition("-")
        if not dash:
            raise PendingError(f"{where}: a {word} row is {word}:{KINDS[word]}")
        signal = pins(cell)
        if signal is None:
            raise PendingError(f"{where}: {cell} has no extracted netlist, so the row's pins cannot be checked")
        absent = [name for name in (pin, output) if name not in signal]
        if absent:
            raise PendingError(f"{where}: {cell} has no pin {' or '.join(absent)} (its pins: {', '.join(signal)})")
        if word == "miss" and parts[3] not in SENSES:
            raise PendingError(f"{where}: a sense is {' or '.join(SENSES)}, got {parts[3]!r}")


def _library_row(row: Row, where: str, cells: list[str], corners) -> None:
    # the library check compares these rows with the library records, so their form is the project's too
    form = f"a library row is library:{KINDS['library']}"
    check, _, item = row.key.removeprefix("library:").partition(":")
    parts = item.split("/")
    if check != "liberty" or parts[-1] != "present" or len(parts) not in (2, 3) or not all(parts):
        raise PendingError(f"{where}: {form}")
    if parts[-2] not in corners:
        raise PendingError(f"{where}: no corner {parts[-2]!r}; known corners: {', '.join(corners)}")
    if len(parts) == 3:
        cell = parts[0]
        if not cell.startswith(PREFIX) and PREFIX + cell in cells:
            raise PendingError(f"{where}: {cell} is a short name; write {PREFIX}{cell}")
        if cell not in cells:
            raise PendingError(f"{where}: {cell} is not on the cell list")


def check_arcs(rows: list[Row], path: Path, corner: str, arcs: dict, prefix: str = "miss:") -> None:
    """The miss rows of the run's cells at this corner against their recognised arcs, before any
    sampling deck runs. arcs maps a cell to its (pin, output, senses) triples."""
    for row in rows:
        if not row.key.startswith(prefix):
            continue
        parts = row.key[len(prefix):].split("/")
        if parts[1] != corner or parts[0] not in arcs:
            continue
        pin, _, output = parts[2].partition("-")
        senses = {(a_pin, a_output): list(a_senses) for a_pin, a_output, a_senses in arcs[parts[0]]}
        if (pin, output) not in senses:
            found = ", ".join(f"{a_pin}-{a_output}" for a_pin, a_output in senses)
            raise PendingError(f"{path}:{row.line}: {row.key}: {parts[0]} has no arc {pin}-{output} "
                               f"(its arcs: {found})")
        if prefix == "miss:" and parts[3] not in senses[(pin, output)]:
            raise PendingError(f"{path}:{row.line}: {row.key}: the arc {pin}-{output} of {parts[0]} is "
                               f"{' and '.join(senses[(pin, output)])}")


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
