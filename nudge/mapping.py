"""Technology mapping of a small design onto every Liberty we write, with Yosys and abc.

Yosys synthesises the adder-and-mux RTL, abc maps it onto the Liberty's cells, and Yosys then
proves the written netlist equal to the RTL with a SAT miter over the cells' own Liberty
functions. A mapping passes only when the netlist holds nothing but the Liberty's cells and
the solver reports the proof finished.
"""

import re
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from liberty.types import EscapedString

from .liberty import FunctionError, function_pins, parse_function, read_library
from .netlist import repository

MAP_TCL = repository() / "map" / "map.tcl"
DESIGN = repository() / "tests" / "cases" / "map" / "adder_mux.v"
TOP = "adder_mux"

# a hang guard only; a whole run takes about a second
WATCHDOG_SECONDS = 300

PROVED = "SAT proof finished - no model found: SUCCESS!"
DISPROVED = "SAT proof finished - model found: FAIL!"
TIMED_OUT = "Interrupted SAT solver: TIMEOUT!"

# abc refuses a library of fewer functions than this, each counted once however many cells share it
ABC_MINIMUM_FUNCTIONS = 3

# two-input AND, NAND, OR and NOR, bit i holding the output for A = i >> 1, B = i & 1
SEED_GATES = frozenset({0b1000, 0b0111, 0b1110, 0b0001})

NOT_CELLS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "always",
             "initial", "parameter", "localparam"}


class MappingError(Exception):
    pass


@dataclass(frozen=True)
class MapResult:
    liberty: Path
    netlist: Path
    log: Path
    cells: dict[str, int]
    verdict: str
    seconds: float


# Liberty functions

def _evaluate(node, values: dict[str, int]) -> int:
    kind = node[0]
    if kind == "const":
        return node[1]
    if kind == "pin":
        return values[node[1]]
    if kind == "!":
        return 1 - _evaluate(node[1], values)
    first, second = _evaluate(node[1], values), _evaluate(node[2], values)
    return {"&": first & second, "|": first | second, "^": first ^ second}[kind]


def truth_table(expression: str, where: str) -> tuple[tuple[str, ...], int]:
    """The function's pins in name order, and its outputs as bits, row i at bit i."""
    try:
        tree = parse_function(expression)
    except FunctionError as error:
        raise MappingError(f"{where}: {error}") from None
    pins = tuple(sorted(function_pins(tree)))
    table = 0
    for row in range(1 << len(pins)):
        values = {pin: (row >> (len(pins) - 1 - index)) & 1 for index, pin in enumerate(pins)}
        table |= _evaluate(tree, values) << row
    return pins, table


def missing_functions(functions: dict[str, dict[str, str]]) -> list[str]:
    """What the library lacks that abc needs to map any logic, each phrased to follow "the Liberty",
    from cell -> {output: function}."""
    tables = set()
    for cell, outputs in functions.items():
        if len(outputs) == 1:
            (pin, function), = outputs.items()
            pins, table = truth_table(function, f"{cell} pin {pin}")
            tables.add((len(pins), table))
    missing = []
    if not any(width == 2 and table in SEED_GATES for width, table in tables):
        missing.append("has no two-input AND, NAND, OR or NOR cell")
    if len(tables) < ABC_MINIMUM_FUNCTIONS:
        noun = "function" if len(tables) == 1 else "functions"
        missing.append(f"has single-output cells of only {len(tables)} distinct {noun} where abc needs "
                       f"{ABC_MINIMUM_FUNCTIONS}")
    return missing


# Liberty cells

def _text(value) -> str:
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value).strip('"')


def read_functions(liberty: Path) -> dict[str, dict[str, str]]:
    """Every cell of the Liberty, each with its output pins' functions (none for a cell without).
    The strict reader refuses a damaged Liberty here, since abc would map some of them silently."""
    library = read_library(liberty)
    functions: dict[str, dict[str, str]] = {}
    for cell in library.get_groups("cell"):
        outputs = {}
        for pin in cell.get_groups("pin"):
            function = pin.get("function")
            if function is not None:
                outputs[_text(pin.args[0])] = _text(function)
        functions[_text(cell.args[0])] = outputs
    if not functions:
        raise MappingError(f"{liberty}: the Liberty holds no cells")
    return functions


# mapped netlist

def netlist_cells(text: str) -> dict[str, int]:
    """Instances of a flat Verilog netlist counted by cell type, escaped names unescaped."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", " ", text, flags=re.DOTALL)
    name = r"\\\S+|[A-Za-z_][\w$]*"
    parameters = r"#\s*\((?:[^()]|\([^()]*\))*\)"
    counts: dict[str, int] = {}
    for statement in text.split(";"):
        found = re.match(rf"\s*(?:endmodule\s+)?({name})\s+(?:{parameters}\s*)?({name})\s*\(", statement)
        if found is None or found.group(1) in NOT_CELLS:
            continue
        cell = found.group(1).removeprefix("\\")
        counts[cell] = counts.get(cell, 0) + 1
    return dict(sorted(counts.items()))


def check_cells(used: dict[str, int], known, liberty: Path) -> None:
    foreign = {cell: count for cell, count in used.items() if cell not in known}
    if foreign:
        listed = ", ".join(f"{cell} x{count}" for cell, count in foreign.items())
        raise MappingError(f"{liberty}: the mapped netlist holds cells that are not in the Liberty: {listed}")
    if not used:
        raise MappingError(f"{liberty}: the mapped netlist holds no cells")


# Yosys log

def _error_lines(log: str) -> list[str]:
    # a frontend puts the file and line before the word ERROR
    return [line.strip() for line in log.splitlines() if "ERROR:" in line]


def _error_line(log: str) -> str:
    errors = _error_lines(log)
    return errors[0] if errors else "no ERROR line in the log"


def _unproven(log: str) -> str | None:
    if DISPROVED in log:
        return "the mapped netlist is not equal to the RTL (sat found a counterexample)"
    if TIMED_OUT in log:
        return "the equivalence proof is undecided (sat timed out)"
    if not any(line.strip() == PROVED for line in log.splitlines()):
        return f"the equivalence proof is undecided (no '{PROVED}' line from sat)"
    return None


def proof_verdict(log: str, liberty: Path) -> str:
    """The solver's success line; a failed, timed-out or missing proof raises."""
    reason = _unproven(log)
    if reason is not None:
        raise MappingError(f"{liberty}: {reason}")
    return PROVED


def _abc_failed(log: str) -> bool:
    return any("ABC" in line for line in _error_lines(log))


def _failure(log: str, code: int, liberty: Path, functions: dict[str, dict[str, str]], top: str,
             log_path: Path) -> MappingError:
    if DISPROVED in log or TIMED_OUT in log:
        return MappingError(f"{liberty}: {_unproven(log)}")
    if _abc_failed(log):
        missing = missing_functions(functions)
        if missing:
            return MappingError(f"{liberty}: abc cannot map {top}: the Liberty " + " and ".join(missing))
        return MappingError(f"{liberty}: abc cannot map {top}: {_error_line(log)} (log in {log_path})")
    return MappingError(f"{liberty}: yosys failed (exit {code}): {_error_line(log)} (log in {log_path})")


# runs

def _abc_path(liberty: Path, folder: Path) -> Path:
    # abc's mapper writes the Liberty's path into its supergate library and reads it back split at
    # whitespace, so no quoting helps; abc is handed a copy in folder when the path holds any.
    if not re.search(r"\s", str(liberty)):
        return liberty
    if re.search(r"\s", str(folder)):
        raise MappingError(f"{liberty}: abc cannot read a Liberty whose path holds whitespace, and the temporary "
                           f"folder {folder} for its copy holds some too; set TMPDIR to a folder without")
    copy = folder / re.sub(r"\s", "_", liberty.name)
    shutil.copyfile(liberty, copy)
    return copy


def map_library(liberty: Path, out_dir: Path, rtl: Path = DESIGN, top: str = TOP) -> MapResult:
    """Map the RTL onto the Liberty's cells into out_dir and prove the netlist equal to the RTL."""
    liberty, out_dir = Path(liberty).resolve(), Path(out_dir)
    functions = read_functions(liberty)
    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError(f"{liberty}: yosys not found on PATH")

    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = (out_dir / f"{top}.v").resolve()
    log_path = out_dir / "yosys.log"
    netlist.unlink(missing_ok=True)
    with tempfile.TemporaryDirectory(prefix="nudge-map-") as folder:
        readable = _abc_path(liberty, Path(folder))
        command = [yosys, "-Q", "-c", str(MAP_TCL), "--", str(readable), str(Path(rtl).resolve()), top, str(netlist)]
        start = time.perf_counter()
        try:
            done = subprocess.run(command, cwd=out_dir, capture_output=True, text=True, timeout=WATCHDOG_SECONDS,
                                  stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired as error:
            raise MappingError(f"{liberty}: yosys gave no answer in {WATCHDOG_SECONDS} s and was stopped") from error
    seconds = time.perf_counter() - start
    log = done.stdout + done.stderr
    log_path.write_text(log)

    if done.returncode != 0:
        raise _failure(log, done.returncode, liberty, functions, top, log_path)
    if not netlist.is_file():
        raise MappingError(f"{liberty}: yosys wrote no netlist (log in {log_path})")
    cells = netlist_cells(netlist.read_text())
    check_cells(cells, functions, liberty)
    verdict = proof_verdict(log, liberty)
    return MapResult(liberty, netlist, log_path, cells, verdict, seconds)


def libraries(build: Path) -> list[Path]:
    """Every Liberty written under build, one per corner."""
    found = sorted(Path(build).glob("lib/*/effort_*.lib"))
    if not found:
        raise MappingError(f"{build}: no Liberty matches lib/*/effort_*.lib")
    return found

