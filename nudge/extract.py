"""Re-extraction of kit cells with Magic and LVS against the kit CDL with netgen."""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .kit import model_section

DEFAULT_CELLS = (
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__nor2_8",
    "sky130_fd_sc_hd__nand2_4",
    "sky130_fd_sc_hd__a22oi_2",
    "sky130_fd_sc_hd__mux2i_1",
    "sky130_fd_sc_hd__fa_1",
)

REPO = Path(__file__).resolve().parents[1]
EXTRACTED = REPO / "tests" / "cases" / "extracted"
RUN_ROOT = REPO / "build" / "extract"
EXTRACT_TCL = REPO / "extract" / "extract.tcl"
LVS_TCL = REPO / "extract" / "lvs.tcl"

DEVICE_PREFIX = "sky130_fd_pr__"
MATCH = "Circuits match uniquely."
TOOL_TIMEOUT = 600


class ExtractError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    gds: Path
    cdl: Path
    magicrc: Path
    tech: Path
    netgen_setup: Path

    def require(self, *paths: Path) -> None:
        for path in paths:
            if not path.is_file():
                raise ExtractError(f"kit file missing: {path}")


@dataclass(frozen=True)
class Tools:
    magic: str
    netgen: str
    magic_version: str


@dataclass(frozen=True)
class ExtractResult:
    cell: str
    netlist: str
    report: str
    matched: bool
    devices: int
    capacitors: int
    seconds: float


def kit_files(environ: dict[str, str] | None = None) -> Kit:
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT", "")
    if not root:
        raise ExtractError("PDK_ROOT is not set; it must point at the folder holding sky130A")
    pdk = Path(root) / "sky130A"
    library = pdk / "libs.ref" / "sky130_fd_sc_hd"
    kit = Kit(
        gds=library / "gds" / "sky130_fd_sc_hd.gds",
        cdl=library / "cdl" / "sky130_fd_sc_hd.cdl",
        magicrc=pdk / "libs.tech" / "magic" / "sky130A.magicrc",
        tech=pdk / "libs.tech" / "magic" / "sky130A.tech",
        netgen_setup=pdk / "libs.tech" / "netgen" / "sky130A_setup.tcl",
    )
    kit.require(kit.gds, kit.cdl, kit.magicrc, kit.tech, kit.netgen_setup)
    return kit


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise ExtractError(f"{name} not found on PATH")
    return path


def find_tools() -> Tools:
    magic = require_tool("magic")
    netgen = require_tool("netgen")
    done = subprocess.run([magic, "--version"], capture_output=True, text=True, timeout=60)
    version = done.stdout.strip()
    if done.returncode != 0 or not re.fullmatch(r"[0-9][0-9.]*", version):
        raise ExtractError(f"cannot read the Magic version from '{magic} --version'")
    return Tools(magic=magic, netgen=netgen, magic_version=version)


# netlist text

def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def cdl_subckts(text: str) -> dict[str, list[str]]:
    subckts: dict[str, list[str]] = {}
    body: list[str] | None = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            body = [line]
            subckts[words[1]] = body
        elif body is not None:
            body.append(line)
            if keyword == ".ends":
                body = None
    return subckts


def cdl_ports(text: str, cell: str) -> list[str]:
    subckt = cdl_subckts(text).get(cell)
    if subckt is None:
        raise ExtractError(f"{cell} is not a subcircuit of the kit CDL")
    return subckt[0].split()[2:]


def _full_model(model: str) -> str:
    return model if model.startswith(DEVICE_PREFIX) else DEVICE_PREFIX + model


def _adjust_subckt(body: list[str]) -> tuple[list[str], list[str]]:
    header, *elements = body
    ports = header.split()[2:]
    renames: dict[str, str] = {}
    lines: list[str] = []
    children: list[str] = []

    def resolve(net: str) -> str:
        while net in renames:
            net = renames[net]
        return net

    for line in elements:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() == ".ends":
            continue
        kind = words[0][0].upper()

        # netgen sees Magic's devices as subcircuit calls, so CDL transistors become calls too
        if kind == "M":
            words = ["X" + words[0], *words[1:5], _full_model(words[5]), *words[6:]]

        # a CDL call names its master after a slash
        elif kind == "X" and "/" in words:
            slash = words.index("/")
            words = words[:slash] + words[slash + 1:]
            children.append(words[slash])

        # a resistor of model "short" is a wire: its two nets become one
        elif kind == "R" and len(words) > 3 and words[3].lower() == "short":
            kept, dropped = resolve(words[1]), resolve(words[2])
            if dropped in ports and kept in ports and kept != dropped:
                raise ExtractError(f"short {words[0]} joins two ports, {kept} and {dropped}")
            if dropped in ports:
                kept, dropped = dropped, kept
            if kept != dropped:
                renames[dropped] = kept
            continue
        elif kind == "R":
            words = ["X" + words[0], *words[1:]]
        lines.append(" ".join(words))

    adjusted = [" ".join([".subckt", *header.split()[1:]])]
    for line in lines:
        words = line.split()
        words = [words[0], *(resolve(word) if "=" not in word else word for word in words[1:])]
        adjusted.append(" ".join(words))
    adjusted.append(".ends")
    return adjusted, children


def adjust_cdl(text: str, cell: str) -> str:
    """The cell's CDL subcircuit and those it calls, in the device naming Magic writes."""
    subckts = cdl_subckts(text)
    if cell not in subckts:
        raise ExtractError(f"{cell} is not a subcircuit of the kit CDL")

    written: list[str] = []
    pending = [cell]
    blocks: list[str] = []
    while pending:
        name = pending.pop()
        if name in written:
            continue
        if name not in subckts:
            raise ExtractError(f"{cell} calls {name}, which the kit CDL does not define")
        lines, children = _adjust_subckt(subckts[name])
        written.append(name)
        pending.extend(children)
        blocks.append("\n".join(lines))
    return "\n\n".join(reversed(blocks)) + "\n"


def _natural_key(name: str) -> tuple:
    return tuple(int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name))


def reorder_ports(netlist: str, ports: list[str]) -> str:
    """Rewrite the .subckt line of a netlist with the CDL's port order."""
    lines = logical_lines(netlist)
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            found = words[2:]
            if sorted(found) != sorted(ports):
                raise ExtractError(
                    f"{words[1]}: extracted ports {' '.join(found)} differ from CDL ports {' '.join(ports)}"
                )
            lines[index] = " ".join([words[0], words[1], *ports])
            return "\n".join(lines) + "\n"
    raise ExtractError("netlist has no .subckt line")


def canonical_netlist(raw: str, cell: str, ports: list[str], magic_version: str) -> str:
    """Magic's C-only netlist named after the cell, with CDL port order and a stable capacitor order.

    Magic writes devices in a fixed order but capacitors in hash order, with either node
    first, so capacitors are sorted by node pair and renumbered.
    """
    rank = {port: index for index, port in enumerate(ports)}

    def node_key(node: str) -> tuple:
        return (0, rank[node], ()) if node in rank else (1, 0, _natural_key(node))

    devices: list[str] = []
    capacitors: list[tuple] = []
    for line in logical_lines(reorder_ports(raw, ports)):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            header = " ".join([".subckt", cell, *words[2:]])
        elif keyword == ".ends":
            continue
        elif keyword.startswith("c"):
            first, second = sorted(words[1:3], key=node_key)
            capacitors.append((node_key(first), node_key(second), first, second, words[3:]))
        else:
            devices.append(line)

    capacitors.sort(key=lambda entry: (entry[0], entry[1], entry[4]))
    lines = [
        f"* generated by nudge extract (Magic {magic_version}, ext2spice cthresh 0) from the kit GDS",
        header,
        *devices,
        *(" ".join([f"C{index}", first, second, *rest])
          for index, (_, _, first, second, rest) in enumerate(capacitors)),
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def count_elements(netlist: str) -> tuple[int, int]:
    devices = capacitors = 0
    for line in netlist.splitlines():
        if line[:1] in ("X", "M"):
            devices += 1
        elif line[:1] == "C":
            capacitors += 1
    return devices, capacitors


# netgen report

def lvs_summary(stdout: str, comp: str) -> tuple[bool, list[str]]:
    """Verdict and the essential lines of one netgen run."""
    version = re.search(r"Netgen (\S+)", stdout)
    lines = [f"* netgen {version.group(1) if version else 'unknown'}: layout (circuit 1) vs kit CDL (circuit 2)"]

    blocks = comp.split("Subcircuit summary:")
    if len(blocks) > 1:
        for row in blocks[-1].splitlines()[1:]:
            if row.startswith("-"):
                if len(lines) > 2:
                    break
                continue
            if "|" in row:
                left, right = (" ".join(side.split()) for side in row.split("|", 1))
                lines.append(f"{left} | {right}")
    if len(lines) == 1:
        lines += [" ".join(row.split()) for row in stdout.splitlines()
                  if re.match(r"Circuit 1 contains \d+ (devices|nets)", row)]

    verdict: list[str] = []
    tail = comp.rsplit("Final result:", 1)
    if len(tail) == 2:
        for row in tail[1].splitlines():
            row = row.strip()
            if row in ("", ".") and verdict:
                break
            if row and row != ".":
                verdict.append(row)
    if not verdict:
        verdict = ["no final result from netgen"]
    lines.append("Final result: " + " ".join(verdict))
    matched = verdict[0] == MATCH and len(verdict) == 1
    return matched, lines


# tool runs

def _run(command: list[str], cwd: Path, env: dict[str, str], log: str) -> subprocess.CompletedProcess:
    try:
        done = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True,
                              timeout=TOOL_TIMEOUT, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise ExtractError(f"{Path(command[0]).name} timed out after {TOOL_TIMEOUT} s in {cwd}") from error
    (cwd / log).write_text(done.stdout + done.stderr)
    return done


def _log_tail(text: str, count: int = 8) -> str:
    return "\n".join("  " + line for line in text.strip().splitlines()[-count:])


def extract_cell(cell: str, kit: Kit, tools: Tools, run_dir: Path) -> ExtractResult:
    start = time.perf_counter()
    cdl_text = kit.cdl.read_text()
    ports = cdl_ports(cdl_text, cell)

    # fresh run folder
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / "reference.spice").write_text(adjust_cdl(cdl_text, cell))

    # Magic
    env = dict(os.environ, NUDGE_CELL=cell, NUDGE_GDS=str(kit.gds))
    done = _run([tools.magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(EXTRACT_TCL)],
                run_dir, env, "magic.log")
    missing = [name for name in ("cap.spice", "lvs.spice") if not (run_dir / name).is_file()]
    if done.returncode != 0 or missing:
        raise ExtractError(f"{cell}: Magic failed (exit {done.returncode}), log in {run_dir / 'magic.log'}:\n"
                           + _log_tail(done.stderr or done.stdout))
    netlist = canonical_netlist((run_dir / "cap.spice").read_text(), cell, ports, tools.magic_version)
    (run_dir / f"{cell}.spice").write_text(netlist)

    # netgen, with report columns widened from the 43 characters at which it cuts names
    env = dict(os.environ, NUDGE_CELL=cell, NUDGE_LAYOUT="lvs.spice", NUDGE_LAYOUT_CELL=f"{cell}_flat",
               NUDGE_REFERENCE="reference.spice", NUDGE_NETGEN_SETUP=str(kit.netgen_setup),
               NETGEN_COLUMNS="60")
    done = _run([tools.netgen, "-batch", "source", str(LVS_TCL)], run_dir, env, "netgen.log")
    comp = run_dir / "comp.out"
    if not comp.is_file():
        raise ExtractError(f"{cell}: netgen wrote no comp.out (exit {done.returncode}), log in "
                           f"{run_dir / 'netgen.log'}:\n" + _log_tail(done.stdout + done.stderr))
    matched, summary = lvs_summary(done.stdout, comp.read_text())
    report = "\n".join(summary) + "\n"
    (run_dir / f"{cell}.lvs.txt").write_text(report)

    devices, capacitors = count_elements(netlist)
    return ExtractResult(cell, netlist, report, matched, devices, capacitors, time.perf_counter() - start)


def first_difference(committed: str, fresh: str) -> tuple[int, str, str] | None:
    old, new = committed.splitlines(), fresh.splitlines()
    for number, (before, after) in enumerate(zip(old, new), start=1):
        if before != after:
            return number, before, after
    if len(old) != len(new):
        number = min(len(old), len(new)) + 1
        return number, (old[number - 1] if len(old) >= number else "<end of file>"), \
            (new[number - 1] if len(new) >= number else "<end of file>")
    if committed != fresh:
        return len(old), "<line ending>", "<line ending>"
    return None


# transient smoke run

def inverter_transient(netlist: Path, cell: str, ports: list[str], kit: Kit, run_dir: Path) -> dict[str, float]:
    """Rise and fall delays of an extracted inverter in ngspice at tt, 1.8 V, 2 fF load."""
    ngspice = require_tool("ngspice")
    connect = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}
    signals = [port for port in ports if port not in connect]
    if len(signals) != 2:
        raise ExtractError(f"{cell} is not a one-input, one-output cell")
    connect[signals[0]], connect[signals[1]] = "in", "out"

    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = [
        f"* {cell} extracted, transient at tt",
        model_section("tt"),
        f".include {netlist.resolve()}",
        "Vdd vdd 0 1.8",
        "Vin in 0 PULSE(0 1.8 100p 20p 20p 400p 1n)",
        f"Xdut {' '.join(connect[port] for port in ports)} {cell}",
        "Cload out 0 2f",
        ".tran 1p 1n",
        ".meas tran tphl TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 FALL=1",
        ".meas tran tplh TRIG v(in) VAL=0.9 FALL=1 TARG v(out) VAL=0.9 RISE=1",
        ".end",
    ]
    (run_dir / "tran.spice").write_text("\n".join(deck) + "\n")
    done = _run([ngspice, "-b", "tran.spice"], run_dir, dict(os.environ), "ngspice.log")

    delays = {name: float(value) for name, value in
              re.findall(r"^(tphl|tplh)\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE)}
    if done.returncode != 0 or len(delays) != 2:
        raise ExtractError(f"{cell}: ngspice transient failed (exit {done.returncode}), log in "
                           f"{run_dir / 'ngspice.log'}:\n" + _log_tail(done.stdout + done.stderr))
    return delays


# command line

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="nudge extract",
                                     description="Re-extract kit cells with Magic and check them with netgen.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="full kit cell names (default: the first six)")
    parser.add_argument("--check", action="store_true",
                        help="re-extract into build/ and compare with tests/cases/extracted/")
    options = parser.parse_args(argv)
    cells = options.cells or list(DEFAULT_CELLS)

    try:
        kit = kit_files()
        tools = find_tools()
    except ExtractError as error:
        print(f"nudge: {error}", file=sys.stderr)
        return 1

    failures = 0
    for cell in cells:
        try:
            result = extract_cell(cell, kit, tools, RUN_ROOT / cell)
        except ExtractError as error:
            print(f"nudge: {error}", file=sys.stderr)
            failures += 1
            continue
        verdict = result.report.splitlines()[-1].removeprefix("Final result: ")
        print(f"{cell}: {verdict} ({result.devices} devices, {result.capacitors} capacitors, "
              f"{result.seconds:.1f} s)")
        if not result.matched:
            print(f"nudge: {cell}: netgen does not report a unique match, "
                  f"see {RUN_ROOT / cell / 'comp.out'}", file=sys.stderr)
            failures += 1
            continue

        committed = EXTRACTED / f"{cell}.spice"
        if options.check:
            if not committed.is_file():
                print(f"nudge: {cell}: no committed netlist {committed.relative_to(REPO)}", file=sys.stderr)
                failures += 1
                continue
            difference = first_difference(committed.read_text(), result.netlist)
            if difference is not None:
                number, before, after = difference
                print(f"nudge: {cell}: fresh netlist differs from {committed.relative_to(REPO)} "
                      f"at line {number}: committed '{before}', fresh '{after}'", file=sys.stderr)
                failures += 1
            continue

        EXTRACTED.mkdir(parents=True, exist_ok=True)
        committed.write_text(result.netlist)
        (EXTRACTED / f"{cell}.lvs.txt").write_text(result.report)

    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
