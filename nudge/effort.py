"""Logical effort from the fitted surfaces: reference slews, then g, p and tau per arc, state and edge.

inv_1 is the reference inverter. The alternating fixed point of an inv_1 chain at fanout 4 gives
one reference slew per input edge. Every state of every arc is evaluated at the reference slew
of its input edge over loads of 1 to 8 times the causing input capacitance, and a
line fitted to those delays by relative error gives g and p in units of inv_1's tau. Every side
state of an arc gets its own row, so that a stage whose side inputs are tied uses its own state.
"""

import csv
import hashlib
import io
import json
import math
import re
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from . import modelfile
from .edge import Waveform, from_record as edge_from_record
from .measure import EDGES, output_edge
from .surrogate import Surface

REFERENCE = "sky130_fd_sc_hd__inv_1"
FANOUT = 4
FIT_EFFORTS = tuple(range(1, 9))
SLEW_STEP = 1e-3
FIXED_POINT_STEPS = 200
FIXED_POINT_TOLERANCE_NS = 1e-9
SENSES = ("positive_unate", "negative_unate")


class EffortError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    """One arc, side state and output edge. Times in ps, capacitances in fF."""
    cell: str
    pin: str
    output: str
    state: str
    timing_sense: str
    output_edge: str
    input_edge: str
    s_ref_ps: float
    c_in_ff: float
    c_out_ff: float
    tau_ps: float
    g: float
    p: float
    slew_term: float
    line_error_pct: float

    @property
    def arc(self) -> tuple[str, str, str]:
        return self.cell, self.pin, self.output

    @property
    def key(self) -> tuple[str, str, str, str, str]:
        return self.cell, self.pin, self.output, self.state, self.output_edge


COLUMNS = tuple(f.name for f in fields(Entry))
TEXT_COLUMNS = COLUMNS[:7]


def state_label(side) -> str:
    """A side state as the effort table and the calculator name it, pins in name order."""
    return " ".join(f"{pin}={level}" for pin, level in sorted(side)) or "no side inputs"


# the one stage function

def electrical_effort(load_ff: float, entry: Entry) -> float:
    """h of a stage: its load over the capacitance of the input edge that causes this output edge."""
    return load_ff / entry.c_in_ff


def stage_delay(entry: Entry, h: float) -> float:
    """Logical-effort delay in ps at electrical effort h."""
    return entry.tau_ps * (entry.g * h + entry.p)


def le_delay(entry: Entry, load_ff: float) -> float:
    return stage_delay(entry, electrical_effort(load_ff, entry))


# model file

@dataclass
class ArcSurfaces:
    cell: str
    pin: str
    output: str
    written: bool
    bounds: tuple[float, float, float, float]
    surfaces: dict
    states: dict = field(default_factory=dict)

    def of(self, sense: str, input_edge: str, quantity: str) -> list[Surface]:
        return self.surfaces.get((sense, input_edge, quantity), [])


@dataclass
class Model:
    path: Path
    arcs: list[ArcSurfaces]
    capacitance: dict
    output_capacitance: dict
    edge: Waveform
    corner: str = ""
    digest: str = ""


def read_model(path: Path, corner: str) -> Model:
    """Surfaces and capacitances of a model file written by nudge characterise."""
    path = Path(path)
    data = modelfile.load(path, corner)
    arcs, capacitance, outputs = [], {}, {}
    for cell in data["cells"]:
        name = cell["cell"]
        capacitance[name] = {pin: {edge: float(values[edge]) for edge in EDGES}
                             for pin, values in cell["capacitance"].items()}
        outputs[name] = {pin: float(values["capacitance"]) for pin, values in cell["output_capacitance"].items()}
        for arc in cell["arcs"]:
            surfaces: dict = {}
            states: dict = {}
            for surface in arc["surfaces"]:
                fitted = Surface.from_json(surface)
                key = (surface["sense"], surface["input_edge"], surface["quantity"])
                surfaces.setdefault(key, []).append(fitted)
                side = tuple(sorted(surface["state"].items()))
                state = states.setdefault(side, {"sense": surface["sense"]})
                state[(surface["input_edge"], surface["quantity"])] = fitted
            bounds = tuple(float(value) for value in arc["bounds"])
            arcs.append(ArcSurfaces(name, arc["pin"], arc["output"], arc["written"], bounds, surfaces, states))
    return Model(path, arcs, capacitance, outputs, edge_from_record(data["edge"], str(path)), data["corner"],
                 model_digest(data))


def model_digest(data: dict) -> str:
    """SHA-256 of what the effort table is derived from, in a canonical form: the corner, every
    cell's input and output capacitances and every arc's written flag, bounds and surfaces. Held-out records
    that nudge verify adds leave it alone."""
    surface_keys = ("state", "sense", "input_edge", "quantity", "breakpoints_x", "breakpoints_y", "coefficients",
                    "offset")
    cells = [{"cell": cell["cell"], "capacitance": cell["capacitance"],
              "output_capacitance": cell["output_capacitance"],
              "arcs": [{"pin": arc["pin"], "output": arc["output"], "written": arc["written"], "bounds": arc["bounds"],
                        "surfaces": [{key: surface[key] for key in surface_keys} for surface in arc["surfaces"]]}
                       for arc in cell["arcs"]]}
             for cell in data["cells"]]
    text = json.dumps({"corner": data["corner"], "cells": cells}, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


# slowest state

def _slowest(arc: ArcSurfaces, sense: str, input_edge: str, quantity: str, slew, load) -> np.ndarray:
    members = arc.of(sense, input_edge, quantity)
    if not members:
        raise EffortError(f"{arc.cell} {arc.pin}-{arc.output}: no {sense} {quantity} surface for a "
                          f"{input_edge} input")
    return np.max([np.asarray(s.predict(slew, load), dtype=float) for s in members], axis=0)


def _inside(arc: ArcSurfaces, slew: float, loads) -> None:
    low_slew, high_slew, low_load, high_load = arc.bounds
    if not low_slew <= slew <= high_slew:
        raise EffortError(f"{arc.cell} {arc.pin}-{arc.output}: reference slew {slew:.4g} ns lies outside the "
                          f"sampled range {low_slew:.4g} to {high_slew:.4g} ns")
    if min(loads) < low_load or max(loads) > high_load:
        raise EffortError(f"{arc.cell} {arc.pin}-{arc.output}: loads {min(loads):.4g} to {max(loads):.4g} pF "
                          f"leave the sampled range {low_load:.4g} to {high_load:.4g} pF")


# reference slews

def reference_arc(model: Model) -> ArcSurfaces:
    found = [arc for arc in model.arcs if arc.cell == REFERENCE]
    if len(found) != 1:
        raise EffortError(f"{model.path}: the reference inverter {REFERENCE} is not in the model file; "
                          f"characterise it with the other cells")
    return found[0]


def reference_slews(model: Model) -> dict[str, float]:
    """Input slew in ns per input edge at the fixed point of an inv_1 chain at fanout 4.

    A falling input makes a rising output, which is the next stage's rising input, so the
    rising slew is inv_1's output slew for a falling input of the falling slew, loaded with
    four rising input capacitances, and the other way round.
    """
    arc = reference_arc(model)
    cap = model.capacitance[REFERENCE][arc.pin]
    low, high = arc.bounds[0], arc.bounds[1]
    slews = {edge: math.sqrt(low * high) for edge in EDGES}

    def produced(edge: str, driving: float) -> float:
        # an inverter output edge comes from the other input edge
        cause = "fall" if edge == "rise" else "rise"
        load = FANOUT * cap[edge]
        _inside(arc, driving, [load])
        return float(_slowest(arc, "negative_unate", cause, "slew", driving, load))

    for _ in range(FIXED_POINT_STEPS):
        rise = produced("rise", slews["fall"])
        fall = produced("fall", rise)
        moved = max(abs(rise - slews["rise"]), abs(fall - slews["fall"]))
        slews = {"rise": rise, "fall": fall}
        if moved <= FIXED_POINT_TOLERANCE_NS:
            return slews
    raise EffortError(f"the inv_1 fanout-4 slews did not settle in {FIXED_POINT_STEPS} steps "
                      f"(last rise {slews['rise']:.6g} ns, fall {slews['fall']:.6g} ns)")


# line fit

def line(x, y, relative: bool = True) -> tuple[float, float]:
    """Intercept and slope of the least-squares line through the points, of the relative error
    by default, else of the plain error."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise EffortError("a line needs two distinct abscissae")
    if relative and np.any(y <= 0):
        raise EffortError(f"a line through delays needs positive delays, got {np.min(y):.4g} ns")
    weight = 1.0 / (y * y) if relative else np.ones_like(y)
    mean_x = np.sum(weight * x) / np.sum(weight)
    mean_y = np.sum(weight * y) / np.sum(weight)
    dx = x - mean_x
    slope = float(np.sum(weight * dx * (y - mean_y)) / np.sum(weight * dx * dx))
    return float(mean_y - slope * mean_x), slope


def _line_through(arc: ArcSurfaces, surfaces: list[Surface], slew: float, c_in: float):
    """Intercept and slope of the delay line of the slowest of the surfaces over h = 1 to 8,
    and the line's worst relative distance from it."""
    loads = np.array([h * c_in for h in FIT_EFFORTS])
    _inside(arc, slew, loads)
    delays = np.max([np.asarray(s.predict(slew, loads), dtype=float) for s in surfaces], axis=0)
    intercept, slope = line(loads, delays)
    fitted = intercept + slope * loads
    return intercept, slope, float(np.max(np.abs(fitted - delays) / np.abs(delays)))


def slew_term(arc: ArcSurfaces, surface: Surface, slew: float, load: float) -> float:
    """dd/ds_in of one state's delay at (slew, load), ps per ps."""
    low, high = slew * (1 - SLEW_STEP), slew * (1 + SLEW_STEP)
    _inside(arc, low, [load])
    _inside(arc, high, [load])
    return float((surface.predict(high, load) - surface.predict(low, load)) / (high - low))


def derive(model: Model, cells: list[str] | None = None) -> tuple[dict[str, float], list[Entry]]:
    """Reference slews and one entry per written arc, side state and output edge, in model order."""
    inverter = reference_arc(model)
    if not inverter.written:
        raise EffortError(f"{model.path}: the reference inverter {REFERENCE} missed its bound, so no tau or "
                          f"reference slew can be derived from it")
    slews = reference_slews(model)
    inverter_cap = model.capacitance[REFERENCE][inverter.pin]
    tau = {}
    for out_edge in EDGES:
        cause = output_edge("negative_unate", out_edge)
        surfaces = inverter.of("negative_unate", cause, "delay")
        _, slope, _ = _line_through(inverter, surfaces, slews[cause], inverter_cap[cause])
        tau[out_edge] = slope * inverter_cap[cause]

    entries = []
    for arc in model.arcs:
        if not arc.written or (cells is not None and arc.cell not in cells):
            continue
        if not arc.states:
            raise EffortError(f"{model.path}: {arc.cell} {arc.pin}-{arc.output} has no side state")
        for side, state in arc.states.items():
            sense = state["sense"]
            for out_edge in EDGES:
                cause = output_edge(sense, out_edge)
                surface = state.get((cause, "delay"))
                if surface is None:
                    raise EffortError(f"{model.path}: {arc.cell} {arc.pin}-{arc.output} {state_label(side)} has no "
                                      f"delay surface for a {cause} input")
                try:
                    c_in = model.capacitance[arc.cell][arc.pin][cause]
                    c_out = model.output_capacitance[arc.cell][arc.output]
                except KeyError as error:
                    raise EffortError(f"{model.path}: no capacitance of {arc.cell} pin {error}") from None
                s_ref = slews[cause]
                intercept, slope, line_error = _line_through(arc, [surface], s_ref, c_in)
                g = slope * c_in / tau[out_edge]
                p = intercept / tau[out_edge]
                entries.append(Entry(
                    arc.cell, arc.pin, arc.output, state_label(side), sense, out_edge, cause, s_ref * 1e3,
                    c_in * 1e3, c_out * 1e3, tau[out_edge] * 1e3, g, p,
                    slew_term(arc, surface, s_ref, FANOUT * c_in), 100 * line_error))
    return slews, entries


# effort table

def _number(value: float) -> str:
    return f"{value:.6g}"


STAMP = re.compile(r"# effort table of corner (?P<corner>\S+) from the model file with digest (?P<digest>[0-9a-f]{64})")


@dataclass(frozen=True)
class Stamp:
    corner: str
    digest: str

    def line(self) -> str:
        return f"# effort table of corner {self.corner} from the model file with digest {self.digest}"


def table_text(entries: list[Entry], extra: dict | None = None, stamp: Stamp | None = None) -> str:
    """CSV of the entries, numbers to six significant digits; extra maps a key to more columns.
    A stamp goes first, on a line of its own."""
    extra = extra or {}
    names = list(COLUMNS) + (list(next(iter(extra.values())).keys()) if extra else [])
    stream = io.StringIO()
    if stamp is not None:
        stream.write(stamp.line() + "\n")
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(names)
    for entry in entries:
        values = [getattr(entry, name) for name in COLUMNS]
        row = [v if isinstance(v, str) else _number(v) for v in values]
        row += [v if isinstance(v, str) else _number(v) for v in extra.get(entry.key, {}).values()]
        writer.writerow(row)
    return stream.getvalue()


def parse_table(text: str, where: str) -> list[Entry]:
    """Entries of an effort table. Every flaw fails with the line it is on."""
    return [entry for entry, _ in parse_rows(text, where)]


def split_stamp(text: str, where: str) -> tuple[Stamp | None, str, int]:
    """The stamp of a table, the text after it and the number of lines it took."""
    text = text.removeprefix("\ufeff")
    if not text.startswith("#"):
        return None, text, 0
    first, _, rest = text.partition("\n")
    match = STAMP.fullmatch(first.rstrip("\r"))
    if match is None:
        raise EffortError(f"{where}:1: {first[:80]!r} is not the stamp line of nudge effort")
    return Stamp(match["corner"], match["digest"]), rest, 1


def parse_rows(text: str, where: str) -> list[tuple[Entry, dict]]:
    """Entries of an effort table, each with the text of its columns past the entry's own."""
    _, text, skipped = split_stamp(text, where)
    rows = list(csv.reader(io.StringIO(text)))
    if not rows:
        raise EffortError(f"{where}: the effort table is empty")
    header = rows[0]
    if tuple(header[:len(COLUMNS)]) != COLUMNS:
        raise EffortError(f"{where}:{1 + skipped}: the header is {','.join(header)}, not {','.join(COLUMNS)} first")
    entries, seen = [], set()
    for number, row in enumerate(rows[1:], start=2 + skipped):
        if len(row) != len(header):
            raise EffortError(f"{where}:{number}: {len(row)} fields where the header has {len(header)}")
        values = dict(zip(header, row))
        try:
            numbers = {name: float(values[name]) for name in COLUMNS if name not in TEXT_COLUMNS}
        except ValueError as error:
            raise EffortError(f"{where}:{number}: {error}") from None
        if not all(math.isfinite(v) for v in numbers.values()):
            raise EffortError(f"{where}:{number}: a value is not a finite number")
        for name in ("s_ref_ps", "c_in_ff", "c_out_ff", "tau_ps"):
            if numbers[name] <= 0:
                raise EffortError(f"{where}:{number}: {name} is {values[name]}, not positive")
        if not values["state"].strip():
            raise EffortError(f"{where}:{number}: the state is empty")
        if values["timing_sense"] not in SENSES or values["output_edge"] not in EDGES \
                or values["input_edge"] != output_edge(values["timing_sense"], values["output_edge"]):
            raise EffortError(f"{where}:{number}: sense {values['timing_sense']!r} with output edge "
                              f"{values['output_edge']!r} and input edge {values['input_edge']!r} is not an arc edge")
        entry = Entry(**{name: values[name] for name in TEXT_COLUMNS}, **numbers)
        if entry.key in seen:
            raise EffortError(f"{where}:{number}: a second row for {' '.join(entry.key)}")
        seen.add(entry.key)
        entries.append((entry, {name: values[name] for name in header[len(COLUMNS):]}))
    return entries


def read_table(path: Path) -> list[Entry]:
    return [entry for entry, _ in read_rows(path)]


def _table_text(path: Path) -> str:
    path = Path(path)
    if path.is_dir():
        raise EffortError(f"{path} is a folder, not an effort table")
    if not path.is_file():
        raise EffortError(f"effort table not found: {path}; run nudge effort first")
    try:
        return path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise EffortError(f"{path}: not an effort table ({error})") from None


def read_rows(path: Path) -> list[tuple[Entry, dict]]:
    return parse_rows(_table_text(path), str(path))


def read_stamp(path: Path) -> Stamp | None:
    return split_stamp(_table_text(path), str(path))[0]


def check_stamp(table: Path, model: Model) -> None:
    """The table must come from the model file that is read with it."""
    stamp = read_stamp(table)
    if stamp is None:
        raise EffortError(f"{table} has no stamp line naming the model file it was derived from; run nudge effort "
                          f"on {model.path} again")
    if stamp.corner != model.corner:
        raise EffortError(f"{table} was derived at corner {stamp.corner} and {model.path} holds corner {model.corner}")
    if stamp.digest != model.digest:
        raise EffortError(f"{table} was derived from another model file than {model.path} (digest "
                          f"{stamp.digest[:12]} against {model.digest[:12]}); run nudge effort on it again")


def published(entries: list[Entry]) -> list[Entry]:
    """The entries as the table holds them, rounded the same way, so playback judges what is written."""
    return parse_table(table_text(entries), "effort table in memory")


def by_arc(entries: list[Entry]) -> dict:
    grouped: dict = {}
    for entry in entries:
        grouped.setdefault(entry.arc, []).append(entry)
    return grouped
