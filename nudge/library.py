"""The library build: every listed cell at one corner, its record and the check of that record.

A library run characterises its cells into build/library/CORNER (cells of earlier runs in that
folder are kept while their inputs match), plays back their logical effort, signs the library off
and writes reports/library_CORNER.md. The record's first line names the run and the digest of
every input the tables depend on, so CI can tell whether the record still describes the code.
"""

import hashlib
import json
import re
import statistics
import subprocess
from dataclasses import dataclass
from datetime import date
from pathlib import Path

from . import heldout, kit, provenance
from .netlist import kit_cdl, repository

LIMITS = Path("signoff") / "effort.limits.toml"
CONFIGURATION = Path("signoff") / "library.toml"
NOT_REBUILT = "not rebuilt for this code"
FIRST_LINE = re.compile(r"^Library run at (?P<corner>\w+) on the (?P<netlist>\w+) netlists: .* "
                        r"input digest sha256:(?P<digest>[0-9a-f]{64})\.$")
MEDIAN_QUOTED = re.compile(r"(\d+(?:\.\d+)?) %")
ALL_ROW = re.compile(r"^\| all \| *\| (\d+) \| ([\d.]+) \|")
CELL_ROW = re.compile(r"^\| (?P<cell>sky130_fd_sc_hd__\w+) \|(?P<rest>.*)\|$")
# the corners whose effort and reference reports CI writes from its own sample
CI_REPORTS = ("tt",)


class LibraryError(Exception):
    pass


@dataclass(frozen=True)
class Record:
    path: Path
    corner: str
    netlist: str
    digest: str
    cells: tuple[str, ...]
    written: tuple[str, ...]
    digests: dict
    median: float | None


def folder(corner: str, netlist: str = "extracted") -> Path:
    return Path("build") / "library" / (corner if netlist == "extracted" else f"{corner}-{netlist}")


def record_path(corner: str) -> Path:
    return repository() / "reports" / f"library_{corner}.md"


# input digest

def _sha256_bytes(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()


def _sha256(path: Path) -> str:
    try:
        return _sha256_bytes(Path(path).read_bytes())
    except OSError as error:
        raise LibraryError(f"input {path} cannot be read ({error.strerror or error})") from None


def netlist_text(cell: str, netlist: str) -> bytes:
    from .netlist import NetlistError, extracted_netlist, schematic_text
    try:
        if netlist == "schematic":
            return schematic_text(cell).encode()
        return extracted_netlist(cell).read_bytes()
    except (OSError, NetlistError) as error:
        raise LibraryError(f"{cell}: netlist cannot be read ({error})") from None


def input_parts(corner: str, cells: list[str], netlist: str, version: str) -> dict[str, str]:
    """sha256 of each input the tables of these cells depend on, by part."""
    root = repository()
    return {
        "code, deck templates and locked packages": provenance.code_digest(),
        f"kit models, Liberty and LEF at {corner}": provenance.kit_digest(corner),
        "kit CDL": _sha256(kit_cdl()),
        "ngspice version": _sha256_bytes(version.encode()),
        "locked limits": _sha256(root / LIMITS),
        "library configuration": _sha256(root / CONFIGURATION),
        f"recorded held-out cases at {corner}": _sha256(heldout.case_file(corner)),
        f"{netlist} netlists of the {len(cells)} cells": _sha256_bytes("".join(
            f"{cell} {_sha256_bytes(netlist_text(cell, netlist))}\n" for cell in sorted(cells)).encode()),
    }


def input_digest(parts: dict[str, str]) -> str:
    return _sha256_bytes("".join(f"{name} {value}\n" for name, value in sorted(parts.items())).encode())


# the cells' groups in the written Liberty

def cell_groups(text: str, where: str) -> dict[str, str]:
    """cell -> sha256 of its whole cell group as the Liberty writes it, from `cell (` to its brace."""
    found = {}
    start = re.compile(r'^\s*cell\s*\(\s*"?(?P<name>[\w]+)"?\s*\)\s*\{\s*$')
    lines = text.splitlines(keepends=True)
    index = 0
    while index < len(lines):
        match = start.match(lines[index])
        if not match:
            index += 1
            continue
        depth, body = 0, []
        for line in lines[index:]:
            body.append(line)
            depth += line.count("{") - line.count("}")
            if depth == 0:
                break
        if depth != 0:
            raise LibraryError(f"{where}: the group of cell {match.group('name')} is not closed")
        if match.group("name") in found:
            raise LibraryError(f"{where}: cell {match.group('name')} is written twice")
        found[match.group("name")] = _sha256_bytes("".join(body).encode())
        index += len(body)
    return found


# the record

def _ratio(row: dict, where: str) -> float:
    return max(row["worst"][f"{where}/surrogate"]["ratio"], row["worst"][f"{where}/table"]["ratio"])


def _worst_text(rows: list[dict], where: str) -> str:
    row = max(rows, key=lambda row: _ratio(row, where))
    item = max((row["worst"][f"{where}/{model}"] for model in ("surrogate", "table")), key=lambda item: item["ratio"])
    return f"{_ratio(row, where):.2f}x ({row['arc'].split('/', 1)[1]}, {item['error_pct']:+.2f} %, {item['error_ps']:+.3f} ps)"


def cell_rows(summary: dict, model: dict, digests: dict[str, str], misses: dict[str, str]) -> list[list[str]]:
    states = {cell["cell"]: sum(len({json.dumps(s["state"], sort_keys=True) for s in arc["surfaces"]})
                                for arc in cell["arcs"]) for cell in model["cells"]}
    rows = []
    for cell in summary["cells"]:
        arcs = [row for row in summary["arcs"] if row["arc"].split("/")[0] == cell]
        written = [row for row in arcs if row["written"]]
        missed = [f"{key.split('/', 2)[2]} {text}" for key, text in misses.items() if key.split(":")[1].split("/")[0] == cell]
        if len(written) == len(arcs):
            verdict = "yes"
        elif written:
            verdict = f"{len(written)} of {len(arcs)} arcs; missed: {'; '.join(missed)}"
        else:
            verdict = f"no, every arc missed: {'; '.join(missed)}"
        points = [row["points"] for row in arcs]
        rows.append([cell, str(len(arcs)), str(states.get(cell, 0)),
                     f"{sum(points)} (median {statistics.median(points):g})",
                     _worst_text(arcs, "held-out"), _worst_text(arcs, "sampled node"), verdict,
                     f"`{digests[cell]}`" if cell in digests else "not written"])
    return rows


def _table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def render(corner: str, netlist: str, command: str, commit: str, workers: int, parts: dict[str, str],
           rows: list[list[str]], verdict: str, classes: list[list[str]], source: str, day: str) -> str:
    lines = [
        f"Library run at {corner} on the {netlist} netlists: `{command}`, {commit}, {day}, {workers} workers; "
        f"input digest sha256:{input_digest(parts)}.",
        "",
        f"# Library at {corner}",
        "",
        f"Written by `nudge library`, which characterised the cells below into {folder(corner, netlist)}, played "
        f"back their logical effort and ran signoff. A held-out or node figure is the worst over the cell's arcs "
        f"as a multiple of the gate (3.5 % or 1.5 ps, whichever is larger), with its arc and error. The digest of "
        f"a cell is the sha256 of its cell group in the written Liberty, so one cell rebuilt with "
        f"`make library CORNER={corner} CELLS=...` can be compared with it.",
        "",
        "## Inputs",
        "",
        f"`nudge library --check` computes the same digest from the inputs as they stand and compares it "
        f"with the first line.",
        "",
    ]
    lines += _table(["input", "sha256"], [[name, f"`{value}`"] for name, value in parts.items()])
    lines += ["", "## Cells", ""]
    lines += _table(["cell", "arcs", "side states", "points (all arcs)", "held-out worst", "node worst", "written",
                     "sha256 of the cell group"], rows)
    lines += ["", "## Signoff", "", f"`signoff run {CONFIGURATION}`, which judges every corner of that configuration "
              f"with a lib, ended with: {verdict}", ""]
    lines += ["## Our tables against the kit's", "", source, ""]
    if classes:
        from .reference import BINS
        bins = [f"{low:g}–{high:g} %" for low, high in BINS[:-1]] + [f">{BINS[-1][0]:g} %"]
        lines += _table(["table", "timing sense", "entries", "median %", "signed median %", "90th percentile %",
                         "worst %"] + bins, classes)
        lines += ["", "The signed median is that of (own − kit) / |kit|, below zero where our tables are faster. "
                  "The bins count entries by error, each holding errors above its lower edge up to and including "
                  "its upper edge.", ""]
    return "\n".join(lines)


def read_record(path: Path) -> Record:
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise LibraryError(f"library record {path} cannot be read ({error.strerror or error})") from None
    except UnicodeDecodeError as error:
        raise LibraryError(f"{path}: not a library record ({error})") from None
    match = FIRST_LINE.match(lines[0]) if lines else None
    if match is None:
        raise LibraryError(f"{path}:1: the first line does not name the run and its input digest "
                           f"(Library run at CORNER on the KIND netlists: ... input digest sha256:HEX.)")
    cells, written, digests, median = [], [], {}, None
    for number, line in enumerate(lines[1:], start=2):
        whole = ALL_ROW.match(line)
        if whole:
            if median is not None:
                raise LibraryError(f"{path}:{number}: a second median row")
            median = float(whole.group(2))
        row = CELL_ROW.match(line)
        if row is None:
            continue
        columns = [column.strip() for column in row.group("rest").split("|")]
        if len(columns) != 7:
            raise LibraryError(f"{path}:{number}: a cell row has 8 columns, got {len(columns) + 1}")
        if row.group("cell") in cells:
            raise LibraryError(f"{path}:{number}: {row.group('cell')} has two rows")
        cells.append(row.group("cell"))
        if columns[6] != "not written":
            digest = re.fullmatch(r"`([0-9a-f]{64})`", columns[6])
            if digest is None:
                raise LibraryError(f"{path}:{number}: the last column is a sha256 in backticks or 'not written'")
            written.append(row.group("cell"))
            digests[row.group("cell")] = digest.group(1)
    if not cells:
        raise LibraryError(f"{path}: the record has no cell rows")
    return Record(path, match.group("corner"), match.group("netlist"), match.group("digest"), tuple(cells),
                  tuple(written), digests, median)


# CI's check of the records

def library_key(cell: str | None, corner: str) -> str:
    return f"library:liberty:{cell}/{corner}/present" if cell else f"library:liberty:{corner}/present"


def stale_key(cell: str, corner: str) -> str:
    return f"not-rebuilt:{cell}/{corner}"


def quoted_median(reason: str) -> float | None:
    """The first percentage of a corner row's reason, which gives the corner's median."""
    found = MEDIAN_QUOTED.search(reason)
    return float(found.group(1)) if found else None


def problems(record: Record, fresh: str, rows: dict[str, str], sample: list[str], cells: list[str],
             limit: float) -> list[str]:
    """What the pending rows lack or hold wrongly for this record; rows maps a key to its reason
    and fresh is the digest of the inputs as they stand.

    Every cell of the list that the record does not hold as written must be listed, unless the
    whole corner is. When the digest differs, every written cell outside the CI sample must stand
    as not-rebuilt:CELL/CORNER, a row only the project reads: signoff fails a row of its own under
    which nothing fails, and the cell is still in the library's Liberty. When the digest is equal,
    no such row may stand. A corner row must quote the record's median first, and a corner whose
    median is within the limit must not stay out."""
    corner = record.corner
    found = []
    unknown = [cell for cell in record.cells if cell not in cells]
    if unknown:
        found.append(f"{record.path}: {', '.join(unknown)} is not on the cell list")
    out = library_key(None, corner) in rows
    for cell in cells:
        if cell not in record.written and not out and library_key(cell, corner) not in rows:
            found.append(f"{cell} is not written at {corner} by the library run and {library_key(cell, corner)} "
                         f"is not pending")

    # the record against the code
    for cell in record.written:
        listed = stale_key(cell, corner) in rows
        if fresh != record.digest and cell not in sample and not listed:
            found.append(f"the inputs of {record.path.name} changed (digest {fresh[:12]} against the record's "
                         f"{record.digest[:12]}), so {cell} is {NOT_REBUILT} at {corner}: list it as "
                         f"{stale_key(cell, corner)}  {NOT_REBUILT} ...")
        elif listed and (fresh == record.digest or cell in sample):
            found.append(f"{stale_key(cell, corner)} stands, but "
                         + (f"{record.path.name} describes the inputs as they are" if fresh == record.digest
                            else f"{cell} is in the CI sample at {corner}") + "; remove the row")
    for key in rows:
        if key.startswith("not-rebuilt:") and key.endswith(f"/{corner}") \
                and key.removeprefix("not-rebuilt:").rsplit("/", 1)[0] not in record.written:
            found.append(f"{key} names a cell that {record.path.name} does not hold as written; remove the row")

    # a corner left out against its measured median
    if out:
        quoted = quoted_median(rows[library_key(None, corner)])
        if record.median is None:
            found.append(f"{record.path.name} gives no median against the kit, so {library_key(None, corner)} "
                         f"cannot be compared with it")
        elif quoted is None or f"{quoted:.2f}" != f"{record.median:.2f}":
            found.append(f"{library_key(None, corner)} quotes {quoted if quoted is not None else 'no'} % first, "
                         f"where {record.path.name} measured the median at {record.median:.2f} %")
        elif record.median <= limit:
            found.append(f"corner {corner} measured {record.median:.2f} %, within the specification's {limit:g} %, "
                         f"but stands out as {library_key(None, corner)}; give it its lib in both configurations")
    return found


def run_rows(rows: dict[str, str], corner: str, cells: list[str], written: list[str]) -> list[str]:
    """The library rows of this run's cells that signoff would find wrong: a row of a cell the run
    wrote (nothing fails under it), and no row for a cell it left out. While the corner row stands,
    it stands for every cell, and a row of a cell is one under which nothing fails."""
    out = library_key(None, corner) in rows
    found = []
    for cell in cells:
        key = library_key(cell, corner)
        if key in rows and (out or cell in written):
            found.append(f"remove the row {key}: " + (f"{library_key(None, corner)} stands for every cell"
                                                       if out else f"this run wrote {cell} at {corner}"))
        elif key not in rows and not out and cell not in written:
            found.append(f"add the row {key} with the cell's misses: this run left {cell} out at {corner}")
    return found


def git_commit() -> str:
    root = repository()
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "nudge", "decks", "requirements.lock",
                                  "signoff/effort.limits.toml", "signoff/library.toml", "tests/cases/extracted",
                                  "tests/cases/heldout"],
                                 cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    return f"commit {head}" + (" with uncommitted changes to its inputs" if changed else "")


def today() -> str:
    return date.today().isoformat()
