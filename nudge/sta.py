"""Chain timing in OpenSTA: path and arc delays of one chain from our Liberty and its SPEF.

sta/chains.tcl reads the Liberty, the Verilog and the SPEF, sets the input transition for each
edge, and prints the units, one report_checks path per launch edge and report_dcalc for every
arc on those paths, each between marker lines. The text is parsed line by line. A line that
fits no known shape, a warning, an error or a missing section ends the run with StaError.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .netlist import repository

CHAINS_TCL = repository() / "sta" / "chains.tcl"
STA_TIMEOUT = 300
EDGES = ("rise", "fall")
EDGE_OF = {"^": "rise", "v": "fall"}
TROUBLE = re.compile(r"\b(warning|error)\b", re.IGNORECASE)
MARKER = re.compile(r"nudge (begin|end) (units|path (?:rise|fall)|dcalc \S+ \S+)$")
FIGURE = r"-?\d+\.\d+"


class StaError(Exception):
    pass


def _fail(number: int, message: str) -> StaError:
    return StaError(f"output line {number}: {message}")


def _sections(lines: list[str]) -> dict[str, list[tuple[int, str]]]:
    sections: dict[str, list[tuple[int, str]]] = {}
    current = None
    for number, line in enumerate(lines, 1):
        found = MARKER.match(line)
        if found and found[1] == "begin":
            if current is not None:
                raise _fail(number, f"section {found[2]} begins inside {current}")
            if found[2] in sections:
                raise _fail(number, f"section {found[2]} appears twice")
            current = found[2]
            sections[current] = []
        elif found:
            if found[2] != current:
                raise _fail(number, f"section {found[2]} ends but {current} is open")
            current = None
        elif current is not None:
            sections[current].append((number, line))
        elif line.strip():
            raise _fail(number, f"cannot parse {line.strip()!r} outside a report")
    if current is not None:
        raise _fail(len(lines), f"section {current} has no end")
    return sections


# units

def _check_units(rows: list[tuple[int, str]]) -> None:
    units = dict(line.split() for _, line in rows if len(line.split()) == 2)
    for quantity, unit in (("time", "1ns"), ("capacitance", "1pF")):
        if units.get(quantity) != unit:
            number = rows[0][0] if rows else 0
            raise _fail(number, f"OpenSTA reports {quantity} in {units.get(quantity, 'no unit')}, not {unit}")


# report_checks

PATH_ROW = re.compile(rf"\s*((?:{FIGURE}\s+){{3,4}})([\^v]) (\S+) \((\S+)\)$")
START_ROW = re.compile(rf"\s*{FIGURE}\s+{FIGURE} ([\^v]) input external delay$")
ARRIVAL_ROW = re.compile(rf"\s*({FIGURE})\s+data arrival time$")
PATH_TEXT = re.compile(r"(Startpoint|Endpoint): (\S+) \((.+)\)$|Path Group: unconstrained$|Path Type: max$"
                       r"|\s*Cap\s+Slew\s+Delay\s+Time\s+Description$|-+$|\(Path is unconstrained\)$")


def _parse_path(rows: list[tuple[int, str]], edge: str, input_port: str, output_port: str) -> dict:
    if any(line.strip() == "No paths found." for _, line in rows):
        raise _fail(rows[0][0], f"no path from {input_port} to {output_port} for a {edge} input")
    points = []
    launch = arrival = None
    ends = {}
    for number, line in rows:
        if not line.strip():
            continue
        if found := PATH_ROW.match(line):
            figures = [float(value) for value in found[1].split()]
            cap = figures[0] if len(figures) == 4 else None
            slew, delay, time = figures[-3:]
            points.append({"line": number, "pin": found[3], "owner": found[4], "edge": EDGE_OF[found[2]],
                           "cap": cap, "slew": slew, "delay": delay, "time": time})
        elif found := START_ROW.match(line):
            launch = EDGE_OF[found[1]]
        elif found := ARRIVAL_ROW.match(line):
            arrival = float(found[1])
        elif found := PATH_TEXT.match(line):
            if found[1]:
                ends[found[1]] = found[2]
        else:
            raise _fail(number, f"cannot parse {line.strip()!r}")

    # path shape
    first = rows[0][0] if rows else 0
    if ends.get("Startpoint") != input_port or ends.get("Endpoint") != output_port:
        raise _fail(first, f"the {edge} path runs from {ends.get('Startpoint')} to {ends.get('Endpoint')}, "
                           f"not from {input_port} to {output_port}")
    if launch != edge:
        raise _fail(first, f"the {edge} path is launched by a {launch} edge")
    if arrival is None or len(points) < 4:
        raise _fail(first, f"the {edge} path report has no arrival time or too few pins")
    if points[0]["pin"] != input_port or points[-1]["pin"] != output_port:
        raise _fail(first, f"the {edge} path report does not run from port {input_port} to port {output_port}")
    if points[-1]["time"] != arrival:
        raise _fail(points[-1]["line"], f"the arrival at {output_port} differs from the data arrival time")

    # stages: each input pin row is followed by the row of its output pin
    stages = []
    inner = points[1:-1]
    if len(inner) % 2:
        raise _fail(first, f"the {edge} path has an input pin without its output pin")
    for entry, leaving in zip(inner[::2], inner[1::2]):
        instance, _, from_pin = entry["pin"].rpartition("/")
        owner, _, to_pin = leaving["pin"].rpartition("/")
        if not instance or owner != instance or entry["cap"] is not None or leaving["cap"] is None:
            raise _fail(leaving["line"], f"{entry['pin']} and {leaving['pin']} do not make one stage")
        stages.append({"instance": instance, "cell": entry["owner"], "from_pin": from_pin, "to_pin": to_pin,
                       "input_edge": entry["edge"], "output_edge": leaving["edge"], "input_slew": entry["slew"],
                       "delay": leaving["delay"], "slew": leaving["slew"], "load": leaving["cap"],
                       "arrival": leaving["time"]})
    return {"delay": arrival, "output_edge": points[-1]["edge"], "stages": stages}


# report_dcalc

ARC_HEAD = re.compile(r"(\S+) ([\^v]) -> (\S+) ([\^v])$")
ARC_FACT = re.compile(r"(Library|Cell|Arc sense|Arc type): (\S+)$")
PI_MODEL = re.compile(rf"Pi model C2={FIGURE} Rpi={FIGURE} C1={FIGURE}, Ceff=({FIGURE})$")
SLEW_AXIS = re.compile(rf"-+ input_net_transition = ({FIGURE})$")
LOAD_AXIS = re.compile(rf"\|\s+total_output_net_capacitance = ({FIGURE})$")
RESULT = re.compile(rf"(Delay|Slew) = ({FIGURE})$")
TABLE_TEXT = re.compile(rf"\|(\s+{FIGURE})+$|v\s+-+$|{FIGURE} \|(\s+{FIGURE})+$|Table value = {FIGURE}$"
                        rf"|PVT scale factor = {FIGURE}$|P = {FIGURE} V = {FIGURE} T = {FIGURE}$"
                        rf"|Driver waveform slew = {FIGURE}$|\.+$")


def _parse_dcalc(rows: list[tuple[int, str]], from_name: str, to_name: str) -> list[dict]:
    instance, _, from_pin = from_name.rpartition("/")
    to_instance, _, to_pin = to_name.rpartition("/")
    first = rows[0][0] if rows else 0
    if not instance or instance != to_instance:
        raise _fail(first, f"{from_name} to {to_name} is not an arc of one instance")
    facts: dict[str, str] = {}
    arcs = []
    for number, line in rows:
        line = line.strip()
        if not line or TABLE_TEXT.match(line):
            continue
        if found := ARC_FACT.match(line):
            facts[found[1]] = found[2]
        elif found := ARC_HEAD.match(line):
            if (found[1], found[3]) != (from_pin, to_pin) or "Arc sense" not in facts or "Cell" not in facts:
                raise _fail(number, f"arc {line} does not belong to {from_name} to {to_name}")
            arcs.append({"line": number, "instance": instance, "cell": facts["Cell"], "from_pin": from_pin,
                         "to_pin": to_pin, "sense": facts["Arc sense"], "input_edge": EDGE_OF[found[2]],
                         "output_edge": EDGE_OF[found[4]]})
        elif not arcs:
            raise _fail(number, f"cannot parse {line!r} before the first arc")
        elif found := PI_MODEL.match(line):
            arcs[-1].setdefault("ceff", float(found[1]))
        elif found := SLEW_AXIS.match(line):
            arcs[-1].setdefault("input_slew", float(found[1]))
        elif found := LOAD_AXIS.match(line):
            arcs[-1].setdefault("load", float(found[1]))
        elif found := RESULT.match(line):
            key = found[1].lower()
            if key in arcs[-1]:
                raise _fail(number, f"a second {found[1]} for one arc")
            arcs[-1][key] = float(found[2])
        else:
            raise _fail(number, f"cannot parse {line!r}")

    if not arcs:
        raise _fail(first, f"report_dcalc gave no arc from {from_name} to {to_name}")
    for arc in arcs:
        missing = [key for key in ("ceff", "input_slew", "load", "delay", "slew") if key not in arc]
        if missing:
            raise _fail(arc["line"], f"arc {from_name} to {to_name} has no {', '.join(missing)}")
        del arc["line"]
    return arcs


def parse_output(text: str, input_port: str, output_port: str) -> dict:
    """Paths per launch edge and the report_dcalc arcs, from the output of sta/chains.tcl."""
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if TROUBLE.search(line):
            raise _fail(number, f"OpenSTA said {line.strip()!r}")
    sections = _sections(lines)

    missing = [name for name in ("units", "path rise", "path fall") if name not in sections]
    if missing:
        raise _fail(len(lines), f"no {' or '.join(missing)} section")
    _check_units(sections["units"])
    result = {edge: _parse_path(sections[f"path {edge}"], edge, input_port, output_port) for edge in EDGES}

    dcalc = []
    for name, rows in sections.items():
        if name.startswith("dcalc "):
            _, from_name, to_name = name.split()
            dcalc += _parse_dcalc(rows, from_name, to_name)

    # every stage on a path needs its arc; report_dcalc also gives arcs that constants disable
    keys = ("instance", "from_pin", "to_pin", "input_edge", "output_edge")
    timed = {tuple(stage[key] for key in keys) for edge in EDGES for stage in result[edge]["stages"]}
    for arc in dcalc:
        arc["on_path"] = tuple(arc[key] for key in keys) in timed
    untimed = sorted(timed - {tuple(arc[key] for key in keys) for arc in dcalc})
    if untimed:
        instance, from_pin, to_pin, input_edge, output_edge = untimed[0]
        raise _fail(len(lines), f"no report_dcalc arc for {instance} {from_pin} {input_edge} to {to_pin} {output_edge}")
    result["dcalc"] = dcalc
    return result


def time_chain(liberty, verilog, spef, top: str, input_port: str, output_port: str,
               slews: dict[str, float]) -> dict:
    """Time one chain in OpenSTA for a rising and a falling input.

    Returns {"rise": path, "fall": path, "dcalc": arcs}. A path holds delay (arrival at the
    output port, ns), output_edge and stages, each stage with instance, cell, from_pin,
    to_pin, input_edge, output_edge, input_slew, delay, slew (ns), load (pF, as OpenSTA saw
    it) and arrival. Each report_dcalc arc holds instance, cell, from_pin, to_pin, sense,
    input_edge, output_edge, input_slew, load, ceff, delay, slew and on_path, which is false
    for an arc that the tied side inputs disable.
    """
    files = [Path(liberty).resolve(), Path(verilog).resolve(), Path(spef).resolve()]
    named = f"OpenSTA on {files[1]} with {files[2]} and {files[0]}"
    if set(slews) != set(EDGES):
        raise StaError(f"{named}: slews must give rise and fall, not {', '.join(sorted(slews))}")
    for edge in EDGES:
        if not (isinstance(slews[edge], (int, float)) and math.isfinite(slews[edge]) and slews[edge] > 0):
            raise StaError(f"{named}: {edge} input slew {slews[edge]} is not a positive number")
    for path in files:
        if not path.is_file():
            raise StaError(f"{named}: {path} does not exist")
    executable = shutil.which("sta")
    if executable is None:
        raise StaError(f"{named}: sta is not on PATH")

    env = dict(os.environ, NUDGE_LIBERTY=str(files[0]), NUDGE_VERILOG=str(files[1]), NUDGE_SPEF=str(files[2]),
               NUDGE_TOP=top, NUDGE_INPUT_PORT=input_port, NUDGE_OUTPUT_PORT=output_port,
               NUDGE_RISE_SLEW=repr(float(slews["rise"])), NUDGE_FALL_SLEW=repr(float(slews["fall"])))
    command = [executable, "-no_init", "-no_splash", "-threads", "1", "-exit", str(CHAINS_TCL)]
    try:
        done = subprocess.run(command, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise StaError(f"{named}: sta ran past {STA_TIMEOUT} s") from None
    except OSError as error:
        raise StaError(f"{named}: cannot run sta ({error})") from None

    if done.returncode != 0:
        said = [line.strip() for line in done.stdout.splitlines() if TROUBLE.search(line)]
        said = said or [line.strip() for line in done.stdout.splitlines() if line.strip()][-1:]
        raise StaError(f"{named}: sta exited with {done.returncode}" + (f", saying {said[0]!r}" if said else ""))
    try:
        return parse_output(done.stdout, input_port, output_port)
    except StaError as error:
        raise StaError(f"{named}: {error}") from None
