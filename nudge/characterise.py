"""Characterisation of cells at one corner: sampling, held-out points, tables and pin capacitances.

Every arc of every cell runs its own sampler. A round gathers one deck per
active arc, runs them on the worker pool and hands each sampler its rows, so
the sampled points never depend on the worker count or on completion order.
"""

import hashlib
import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import edge, heldout, kit, liberty, logic, modelfile
from .edge import Waveform
from .measure import EDGES, CellContext, Row, Thresholds, measure_rows, output_edge, pin_capacitance
from .netlist import extracted_netlist, subckt_ports
from .outcap import output_capacitance
from .runner import Runner
from .sampler import Sampler, log_grid
from .surrogate import Surface

HELD_OUT = 8
# the held-out and node gate: the surrogate and table shares of the point bound
ARC_BOUND_SHARE = 0.035
ARC_BOUND_NS = 0.0015
# the specification's point bound against direct transistor runs
POINT_BOUND_SHARE = 0.05
POINT_BOUND_NS = 0.002
GRID_SHARE = 0.01
GRID_FLOOR_NS = 0.0005
TABLE_SIZES = range(8, 18)
TABLE_LIMIT = 32
REDRAW_SHARE = 0.10
DRAW_LIMIT = 100

QUANTITIES = {"delay": ("cell_rise", "cell_fall"), "slew": ("rise_transition", "fall_transition")}


class CharacteriseError(Exception):
    pass


def progress(text: str) -> None:
    # flushed, so that a log file or a pipe shows each round as it ends
    print(text, flush=True)


def arc_bound(value):
    return np.maximum(ARC_BOUND_SHARE * np.abs(value), ARC_BOUND_NS)


def spec_bound(value):
    return np.maximum(POINT_BOUND_SHARE * np.abs(value), POINT_BOUND_NS)


def gate_text() -> str:
    return f"{100 * ARC_BOUND_SHARE:g} % or {1e3 * ARC_BOUND_NS:g} ps"


@dataclass
class ArcResult:
    arc: logic.Arc
    sampler: Sampler
    table_size: int = 0
    table_slews: np.ndarray | None = None
    table_loads: np.ndarray | None = None
    tables: dict = field(default_factory=dict)
    grid_error: float = 0.0
    grid_errors: dict = field(default_factory=dict)
    held_out: list = field(default_factory=list)
    worst: dict = field(default_factory=dict)
    played: dict = field(default_factory=dict)
    bounds: tuple = ()
    nodes: list = field(default_factory=list)
    seed: int | None = None

    def take_model(self) -> None:
        """The surfaces as the model file holds them and every sampled node, for the judgement."""
        sampler = self.sampler
        self.played = {key: Surface.from_json(json.loads(json.dumps(surface.fit.surface.to_json())))
                       for key, surface in sampler.surfaces.items()}
        self.bounds = tuple(sampler.bounds)
        self.nodes = [(point, *sampler.at(point), {key: surface.values[point]
                                                   for key, surface in sampler.surfaces.items()})
                      for point in sorted(sampler.points)]

    def worst_of(self, sense: str) -> dict:
        items = [i for i in self.held_out if i["sense"] == sense]
        if not items:
            raise CharacteriseError(f"{self.arc.name}: no held-out or node comparison for {sense}")
        return max(items, key=lambda i: (i["ratio"], i["what"]))

    @property
    def missed(self) -> list[str]:
        return [sense for sense in self.arc.senses
                if self.worst_of(sense)["ratio"] > 1.0 or self.grid_errors.get(sense, 0.0) > 1.0]

    @property
    def passed(self) -> bool:
        return not self.missed

    def miss_text(self, sense: str) -> str:
        item = self.worst_of(sense)
        parts = []
        if item["ratio"] > 1.0:
            parts.append(item_text(item))
        grid = self.grid_errors.get(sense, 0.0)
        if grid > 1.0:
            parts.append(f"the {len(self.table_slews)}x{len(self.table_loads)} table interpolates {grid:.2f} times "
                         f"its share (1 % or 0.5 ps) at an interval middle")
        return "; ".join(parts)


def item_text(item: dict) -> str:
    where = f"{item['where']}, recorded case" if item.get("case") else item["where"]
    return (f"{item['error_ns'] * 1e3:.2f} ps ({100 * item['error_ns'] / max(abs(item['ngspice']), 1e-12):.1f} %, "
            f"{item['ratio']:.2f}x) at {item['slew']:.4g} ns and {item['load']:.4g} pF, {where}, "
            f"{item['model']}, {item['what']}")


@dataclass
class CellResult:
    context: CellContext
    arcs: list[ArcResult]
    capacitance: dict = field(default_factory=dict)
    load_range: tuple = ()
    slew_range: tuple = ()
    output_capacitance: dict = field(default_factory=dict)


# sensing

def _keys(arc: logic.Arc) -> list[tuple[int, str]]:
    return [(number, edge) for number in range(len(arc.states)) for edge in EDGES]


def input_edge_for(sense: str, out_edge: str) -> str:
    if sense == logic.POSITIVE:
        return out_edge
    return "fall" if out_edge == "rise" else "rise"


def group_value(values: dict, arc: logic.Arc, sense: str, out_edge: str, quantity: str):
    """Slowest of the states with this sense, for one output edge: values[(state, input edge, quantity)]."""
    edge = input_edge_for(sense, out_edge)
    members = [values[(n, edge, quantity)] for n, s in enumerate(arc.states) if s.sense == sense]
    return np.max(np.array(members, dtype=float), axis=0)


# context

def cell_context(cell: str, corner: kit.Corner, runner: Runner, waveform: Waveform,
                 netlist: Path | None = None) -> CellContext:
    conventions = kit.read_conventions(corner)
    if conventions.time_unit.lower() != "1ns" or tuple(conventions.capacitive_load_unit) != (1.0, "pf"):
        raise CharacteriseError(f"{cell}: kit units {conventions.time_unit} and "
                                f"{conventions.capacitive_load_unit} are not ns and pF")
    netlist = Path(netlist or extracted_netlist(cell)).resolve()
    models = kit.model_section(corner)
    placeholder = CellContext(cell, corner, Thresholds(conventions, corner.vdd, waveform), netlist,
                              subckt_ports(netlist, cell), models, None)
    placeholder.logic = logic.recognise(cell, netlist, corner, models, runner)
    return placeholder


# sampling

def _sampler_for(context: CellContext, arc: logic.Arc, cap: int) -> Sampler:
    index = kit.index_range(context.cell, context.corner, pin=arc.output)
    offsets = {key: context.thresholds.offset(key[1]) for key in _keys(arc)}
    return Sampler((index.slew_min, index.slew_max), (index.load_min, index.load_max), _keys(arc), offsets, cap)


def _rows(arc: logic.Arc, sampler: Sampler, points) -> list[Row]:
    rows = []
    for point in points:
        slew, load = sampler.at(point)
        for number, edge in _keys(arc):
            rows.append(Row(point, slew, load, number, edge))
    return rows


def _predictor(sampler: Sampler):
    def predict(row: Row):
        return sampler.predict(row.slew, row.load, (row.state, row.input_edge), row.point)
    return predict


def _pool_map(runner: Runner, function, items):
    if runner.workers == 1 or len(items) <= 1:
        return [function(item) for item in items]
    with ThreadPoolExecutor(max_workers=runner.workers) as pool:
        return list(pool.map(function, items))


def sample(runner: Runner, work: list[tuple[CellContext, ArcResult]], log=progress) -> None:
    pending = {id(result): result.sampler.seed() for _, result in work}
    while any(pending.values()):
        batch = [(context, result, pending[id(result)]) for context, result in work if pending[id(result)]]

        def run(item):
            context, result, points = item
            rows = _rows(result.arc, result.sampler, points)
            label = f"round {result.sampler.rounds + 1}"
            if result.sampler.rounds == 0:
                log(f"  {result.arc.name} round 1: {len(points)} points, {len(rows)} transients started")
            return rows, measure_rows(runner, context, result.arc, rows, label, _predictor(result.sampler))

        outcomes = _pool_map(runner, run, batch)
        for (context, result, points), (rows, values) in zip(batch, outcomes):
            by_point: dict = {}
            for row, value in zip(rows, values):
                by_point.setdefault(row.point, {})[(row.state, row.input_edge)] = value
            for point in points:
                result.sampler.add(point, by_point[point])
            pending[id(result)] = result.sampler.next_points()
            sampler = result.sampler
            if sampler.done:
                log(f"  {result.arc.name}: {len(sampler.points)} points, {sampler.knots} knots, "
                    f"{sampler.dropped_count()} rows dropped as non-physical, "
                    f"{sampler.negative_count()} negative delays kept, {sampler.reason}")
            else:
                log(f"  {result.arc.name} round {sampler.rounds}: {len(sampler.points)} points, "
                    f"{sampler.knots} knots, stop rule {sampler.worst_clause():.2f}x its limit")


# written table

def _surface_values(result: ArcResult, slews, loads) -> dict:
    values = {}
    for (number, edge, quantity), surface in result.sampler.surfaces.items():
        values[(number, edge, quantity)] = surface.fit.surface.predict(slews, loads)
    return values


def group_tables(result: ArcResult, slews, loads) -> dict:
    grid_s, grid_l = np.meshgrid(slews, loads, indexing="ij")
    values = _surface_values(result, grid_s, grid_l)
    tables = {}
    for sense in result.arc.senses:
        for quantity, names in QUANTITIES.items():
            for out_edge, name in zip(("rise", "fall"), names):
                tables[(sense, name)] = group_value(values, result.arc, sense, out_edge, quantity)
    return tables


def _grid_errors(result: ArcResult, slews, loads):
    """Bilinear fill against the surrogate at every interval middle, as a multiple of the
    table's share of the bound, and the same along each axis alone."""
    tables = group_tables(result, slews, loads)
    middle_s = (slews[:-1] + slews[1:]) / 2
    middle_l = (loads[:-1] + loads[1:]) / 2
    both = np.zeros((len(middle_s), len(middle_l)))
    along_slew = np.zeros((len(middle_s), len(loads)))
    along_load = np.zeros((len(slews), len(middle_l)))
    by_sense = {sense: 0.0 for sense in result.arc.senses}
    checks = ((both, middle_s, middle_l), (along_slew, middle_s, loads), (along_load, slews, middle_l))
    for ratio, at_s, at_l in checks:
        exact = group_tables(result, at_s, at_l)
        for key, table in tables.items():
            for i, s in enumerate(at_s):
                for j, c in enumerate(at_l):
                    reference = exact[key][i, j]
                    error = abs(liberty.bilinear(slews, loads, table, s, c) - reference)
                    share = error / max(GRID_SHARE * abs(reference), GRID_FLOOR_NS)
                    ratio[i, j] = max(ratio[i, j], share)
                    by_sense[key[0]] = max(by_sense[key[0]], float(share))
    return tables, both, along_slew, along_load, by_sense


def _worst(errors: dict, room: int) -> set:
    ranked = sorted(errors, key=lambda index: (-errors[index], index))
    return set(ranked[:max(room, 0)])


def _split(axis: np.ndarray, intervals: set) -> np.ndarray:
    middles = [float(np.sqrt(axis[i] * axis[i + 1])) for i in sorted(intervals)]
    return np.array(sorted(list(axis) + middles))


def choose_table(result: ArcResult) -> None:
    """Smallest N x N log grid whose bilinear fill agrees with the surrogate at every interval
    middle. Past 17 x 17, the intervals that still miss are split where they miss, worst first,
    until an axis holds 32 points."""
    low_s, high_s, low_l, high_l = result.sampler.bounds
    for size in TABLE_SIZES:
        slews = log_grid(low_s, high_s, size)
        loads = log_grid(low_l, high_l, size)
        tables, both, along_slew, along_load, by_sense = _grid_errors(result, slews, loads)
        if both.max() <= 1.0 and along_slew.max() <= 1.0 and along_load.max() <= 1.0:
            break
    while max(both.max(), along_slew.max(), along_load.max()) > 1.0:
        split_slew = {i: along_slew[i].max() for i in range(len(slews) - 1) if along_slew[i].max() > 1.0}
        split_load = {j: along_load[:, j].max() for j in range(len(loads) - 1) if along_load[:, j].max() > 1.0}
        for i, j in zip(*np.nonzero(both > 1.0)):
            if i not in split_slew and j not in split_load:
                split_slew[int(i)] = split_load[int(j)] = both[i, j]
        split_slew = _worst(split_slew, TABLE_LIMIT - len(slews))
        split_load = _worst(split_load, TABLE_LIMIT - len(loads))
        if not split_slew and not split_load:
            break
        slews, loads = _split(slews, split_slew), _split(loads, split_load)
        tables, both, along_slew, along_load, by_sense = _grid_errors(result, slews, loads)
    result.table_size = max(len(slews), len(loads))
    result.table_slews, result.table_loads, result.tables = slews, loads, tables
    result.grid_error = float(max(both.max(), along_slew.max(), along_load.max()))
    result.grid_errors = by_sense


# held-out points

def held_out_points(name: str, bounds, grids, count: int = HELD_OUT,
                    seed: int | None = None) -> list[tuple[float, float]]:
    """Log-uniform points from a seed derived from the arc's name, and from seed when given,
    redrawn when within 10 % of a grid step of any grid line (in log space)."""
    text = name if seed is None else f"{name}/seed {seed}"
    rng = np.random.default_rng(int.from_bytes(hashlib.sha256(text.encode()).digest()[:8], "big"))
    logs = [np.log(bounds[0]), np.log(bounds[1]), np.log(bounds[2]), np.log(bounds[3])]
    points = []
    for _ in range(DRAW_LIMIT * count):
        if len(points) == count:
            break
        x = rng.uniform(logs[0], logs[1])
        y = rng.uniform(logs[2], logs[3])
        near = False
        for slews, loads in grids:
            lx, ly = np.log(slews), np.log(loads)
            step_x = (lx[-1] - lx[0]) / (len(lx) - 1)
            step_y = (ly[-1] - ly[0]) / (len(ly) - 1)
            if np.min(np.abs(lx - x)) < REDRAW_SHARE * step_x or np.min(np.abs(ly - y)) < REDRAW_SHARE * step_y:
                near = True
        if not near:
            points.append((float(np.exp(x)), float(np.exp(y))))
    if len(points) < count:
        raise CharacteriseError(f"{name}: only {len(points)} of {count} held-out points found away from the grid "
                                f"lines in {DRAW_LIMIT * count} draws")
    return points


def held_out_for(result: ArcResult, corner: str, count: int = HELD_OUT,
                 seed: int | None = None) -> list[tuple[float, float]]:
    """The arc's held-out points, away from the sampler's grid and the written table's."""
    low_s, high_s, low_l, high_l = result.bounds
    candidates = (log_grid(low_s, high_s), log_grid(low_l, high_l))
    return held_out_points(f"{result.arc.name}/{corner}", result.bounds,
                           [candidates, (result.table_slews, result.table_loads)], count, seed)


def cases_of(result: ArcResult, cases) -> list:
    arc = result.arc
    return [case for case in cases if (case.cell, case.pin, case.output) == (arc.cell, arc.pin, arc.output)]


def case_bounds(work) -> dict:
    """Cell -> {(pin, output): bounds} of the judged arcs, for checking the recorded cases."""
    arcs: dict = {}
    for _, result in work:
        arcs.setdefault(result.arc.cell, {})[(result.arc.pin, result.arc.output)] = tuple(result.bounds)
    return arcs


def _played_predictor(result: ArcResult):
    def predict(row: Row):
        delay = result.played[(row.state, row.input_edge, "delay")]
        slew = result.played[(row.state, row.input_edge, "slew")]
        return float(delay.predict(row.slew, row.load)), float(slew.predict(row.slew, row.load))
    return predict


def _judge(result: ArcResult, slew: float, load: float, measured: dict, where: str) -> list[dict]:
    """Compare surrogate (per state) and table (per group) with ngspice at one point."""
    items = []
    for (number, edge, quantity), surface in result.played.items():
        reference = measured[(number, edge, quantity)]
        model = float(surface.predict(slew, load))
        state = result.arc.states[number]
        items.append({"where": where, "model": "surrogate", "slew": slew, "load": load, "sense": state.sense,
                      "what": f"{state.label()}, input {edge}, {quantity}", "value": model, "ngspice": reference})
    for sense in result.arc.senses:
        for quantity, names in QUANTITIES.items():
            for out_edge, name in zip(("rise", "fall"), names):
                reference = float(group_value(measured, result.arc, sense, out_edge, quantity))
                table = result.tables[(sense, name)]
                model = liberty.bilinear(result.table_slews, result.table_loads, table, slew, load)
                items.append({"where": where, "model": "table", "slew": slew, "load": load, "sense": sense,
                              "what": f"{sense} {name}", "value": model, "ngspice": reference})
    for item in items:
        error = abs(item["value"] - item["ngspice"])
        item["error_ns"] = error
        item["ratio"] = float(error / arc_bound(item["ngspice"]))
    return items


def verify(runner: Runner, work: list[tuple[CellContext, ArcResult]], count: int = HELD_OUT, *,
           seed: int | None = None, cases=()) -> None:
    """Held-out points simulated afresh, with the recorded cases of each arc, and every sampled
    node, each judged through the surfaces and the tables; each result must hold its model
    (played, bounds, nodes) and its tables."""
    heldout.check_arcs(list(cases), case_bounds(work))

    def run(item):
        context, result = item
        points = held_out_for(result, context.corner.name, count, seed)

        # a recorded point that is also one of this seed's is simulated once
        drawn = {heldout.point_key(result.arc.cell, result.arc.pin, result.arc.output, s, c) for s, c in points}
        recorded = {case.key for case in cases_of(result, cases)}
        points += [(case.slew, case.load) for case in cases_of(result, cases) if case.key not in drawn]
        rows = [Row(("held", n), s, c, number, edge)
                for n, (s, c) in enumerate(points) for number, edge in _keys(result.arc)]
        values = measure_rows(runner, context, result.arc, rows, "held-out", _played_predictor(result))
        return points, recorded, rows, values

    outcomes = _pool_map(runner, run, work)
    for (context, result), (points, recorded, rows, values) in zip(work, outcomes):
        items = []
        measured: dict = {}
        for row, (delay, slew) in zip(rows, values):
            measured.setdefault(row.point, {})[(row.state, row.input_edge, "delay")] = delay
            measured[row.point][(row.state, row.input_edge, "slew")] = slew
        for n, (s, c) in enumerate(points):
            judged = _judge(result, s, c, measured[("held", n)], "held-out")
            if heldout.point_key(result.arc.cell, result.arc.pin, result.arc.output, s, c) in recorded:
                for item in judged:
                    item["case"] = True
            items += judged

        # every sampled node, kept or dropped
        if not result.nodes:
            raise CharacteriseError(f"{result.arc.name}: no sampled nodes to judge")
        for _, s, c, node_values in result.nodes:
            items += _judge(result, s, c, node_values, "sampled node")
        result.held_out = items
        result.seed = seed
        result.worst = {}
        for where in ("held-out", "sampled node"):
            for model in ("surrogate", "table"):
                chosen = [i for i in items if i["where"] == where and i["model"] == model]
                result.worst[(where, model)] = max(chosen, key=lambda i: (i["ratio"], i["what"]))


def new_misses(arcs: list[ArcResult], run: str) -> list:
    """The held-out points past the gate that are not recorded yet, each with its worst error,
    as cases to record. Sampled nodes are never recorded."""
    found = []
    for result in arcs:
        worst: dict = {}
        for item in result.held_out:
            if item.get("where") != "held-out" or item.get("case") or item["ratio"] <= 1.0:
                continue
            key = (item["slew"], item["load"])
            if key not in worst or (item["ratio"], item["what"]) > (worst[key]["ratio"], worst[key]["what"]):
                worst[key] = item
        for (s, c), item in worst.items():
            found.append(heldout.Case(result.arc.cell, result.arc.pin, result.arc.output, s, c, item_text(item), run))
    return found


def held_out_record(result: ArcResult) -> dict:
    """The seed and every held-out point of the arc with its worst ratio, for the model file."""
    points: dict = {}
    for item in result.held_out:
        if item.get("where") != "held-out":
            continue
        entry = points.setdefault((item["slew"], item["load"]), {"slew": item["slew"], "load": item["load"],
                                                                 "case": bool(item.get("case")), "ratio": 0.0})
        entry["ratio"] = max(entry["ratio"], item["ratio"])
    return {"seed": result.seed, "points": list(points.values())}


# model file read back

def _model_arc(arc: logic.Arc, data: dict, where: str) -> ArcResult:
    """One arc of a checked model file, its states numbered as the cell's logic numbers them."""
    states = {tuple(sorted(state.side)): number for number, state in enumerate(arc.states)}
    result = ArcResult(arc, None)

    # the file numbers its states in the order its surfaces give them
    order = []
    for surface in data["surfaces"]:
        side = tuple(sorted(surface["state"].items()))
        if side not in states:
            raise CharacteriseError(f"{where}: side state {modelfile.state_text(side)} is not a state of the arc")
        if states[side] not in order:
            order.append(states[side])
        result.played[(states[side], surface["input_edge"], surface["quantity"])] = Surface.from_json(surface)
    expected = {(n, e, q) for n, e in _keys(arc) for q in QUANTITIES}
    if set(result.played) != expected:
        raise CharacteriseError(f"{where}: {len(result.played)} surfaces, not the {len(expected)} of the arc")
    if set(data["senses"]) != set(arc.senses):
        raise CharacteriseError(f"{where}: senses {', '.join(data['senses'])}, where the arc has "
                                f"{', '.join(arc.senses)}")

    result.bounds = tuple(float(v) for v in data["bounds"])
    result.nodes = [(tuple(node["point"]), float(node["slew"]), float(node["load"]),
                     {(order[v["state"]], v["input_edge"], v["quantity"]): float(v["value"]) for v in node["values"]})
                    for node in data["nodes"]]
    table = data["table"]
    result.table_slews = np.array(table["index_1"], dtype=float)
    result.table_loads = np.array(table["index_2"], dtype=float)
    result.tables = {(sense, name): np.array(values, dtype=float)
                     for sense, named in table["values"].items() for name, values in named.items()}
    result.grid_errors = {sense: float(ratio) for sense, ratio in table["grid_ratio"].items()}
    return result


def results_from_model(path: Path, cells: list[str], corner_name: str,
                       runner: Runner) -> list[tuple[CellContext, ArcResult]]:
    """The arcs of the named cells as a model file holds them, with each cell's logic found afresh."""
    path = Path(path)
    data = modelfile.load(path, corner_name)
    by_cell = {cell["cell"]: cell for cell in data["cells"]}
    corner = kit.corner(corner_name)
    waveform = edge.from_record(data["edge"], str(path))
    work = []
    for cell in cells:
        if cell not in by_cell:
            raise CharacteriseError(f"{cell} is not in the model file {path}; run nudge characterise {cell}")
        context = cell_context(cell, corner, runner, waveform)
        arcs = {(arc.pin, arc.output): arc for arc in context.logic.arcs}
        stored = by_cell[cell]["arcs"]
        if sorted((a["pin"], a["output"]) for a in stored) != sorted(arcs):
            raise CharacteriseError(f"{path}: the arcs of {cell} differ from the cell's logic")
        for data_arc in stored:
            arc = arcs[(data_arc["pin"], data_arc["output"])]
            work.append((context, _model_arc(arc, data_arc, f"{path}: {arc.name}")))
    return work


# pin capacitance

def capacitances(runner: Runner, context: CellContext, slew_range, load_ranges: dict) -> dict:
    slew = float(np.sqrt(slew_range[0] * slew_range[1]))
    loads = {out: float(np.sqrt(low * high)) for out, (low, high) in load_ranges.items()}
    pins = context.logic.ports.inputs
    values = _pool_map(runner, lambda pin: pin_capacitance(runner, context, pin, slew, loads), list(pins))
    return dict(zip(pins, values))


def output_capacitances(runner: Runner, context: CellContext) -> dict:
    outputs = context.logic.ports.outputs
    values = _pool_map(runner, lambda output: output_capacitance(runner, context, output), list(outputs))
    return dict(zip(outputs, values))


# whole cells

def characterise(cells: list[str], corner_name: str, runner: Runner, cap: int, held_out: int = HELD_OUT,
                 log=progress, *, waveform: Waveform, recognised=None, seed: int | None = None,
                 cases=(), netlists: dict | None = None) -> list[CellResult]:
    """recognised, when given, sees the cells' contexts after the DC sweep and before any
    sampling deck, and may stop the run. The recorded cases are checked against the arcs and
    their ranges at the same point. netlists maps a cell to the netlist to simulate instead of
    its extracted one."""
    corner = kit.corner(corner_name)
    log(f"finding the arcs and side states of {len(cells)} cells at {corner.name} from a DC sweep of each")
    netlists = netlists or {}
    contexts = _pool_map(runner, lambda cell: cell_context(cell, corner, runner, waveform, netlists.get(cell)),
                         cells)
    if recognised is not None:
        recognised(contexts)
    results = []
    work = []
    for context in contexts:
        arcs = []
        for arc in context.logic.arcs:
            result = ArcResult(arc, _sampler_for(context, arc, cap))
            arcs.append(result)
            work.append((context, result))
        results.append(CellResult(context, arcs))
    heldout.check_arcs(list(cases), {c.context.cell: {(r.arc.pin, r.arc.output): tuple(r.sampler.bounds)
                                                      for r in c.arcs} for c in results})
    log(f"sampling {len(work)} arcs of {len(cells)} cells at {corner.name}")
    sample(runner, work, log)

    for _, result in work:
        choose_table(result)
        result.take_model()
    recorded = sum(len(cases_of(result, cases)) for _, result in work)
    log(f"held-out check: {held_out} points per arc{'' if seed is None else f' from seed {seed}'}, "
        f"{recorded} recorded cases and every sampled node")
    verify(runner, work, held_out, seed=seed, cases=cases)

    for cell_result in results:
        context = cell_result.context
        slew_ranges = {(r.sampler.bounds[0], r.sampler.bounds[1]) for r in cell_result.arcs}
        if len(slew_ranges) != 1:
            raise CharacteriseError(f"{context.cell}: outputs have different slew ranges")
        load_ranges = {}
        for r in cell_result.arcs:
            load_ranges[r.arc.output] = (r.sampler.bounds[2], r.sampler.bounds[3])
        cell_result.slew_range = next(iter(slew_ranges))
        cell_result.load_range = load_ranges
        cell_result.capacitance = capacitances(runner, context, cell_result.slew_range, load_ranges)
        cell_result.output_capacitance = output_capacitances(runner, context)
    return results


# model files

def surrogate_json(results: list[CellResult], corner: str, records: dict, waveform: Waveform) -> str:
    """The model file of the results, each cell with the record of what it was made from."""
    cells = []
    for cell_result in results:
        arcs = []
        for r in cell_result.arcs:
            surfaces = []
            for (number, edge, quantity), surface in r.sampler.surfaces.items():
                state = r.arc.states[number]
                surfaces.append({"state": dict(state.side), "sense": state.sense, "input_edge": edge,
                                 "output_edge": output_edge(state.sense, edge), "quantity": quantity,
                                 **surface.fit.surface.to_json()})
            tables = {sense: {name: r.tables[(sense, name)].tolist() for names in QUANTITIES.values()
                              for name in names}
                      for sense in r.arc.senses}
            arcs.append({"pin": r.arc.pin, "output": r.arc.output, "written": r.passed, "senses": list(r.arc.senses),
                         "misses": {sense: r.miss_text(sense) for sense in r.missed},
                         "knots": r.sampler.knots, "points": len(r.sampler.points), "surfaces": surfaces,
                         "negative_delays_kept": r.sampler.negative_count(),
                         "decisions": r.sampler.decisions(), "bounds": list(r.bounds),
                         "held_out": held_out_record(r),
                         "nodes": [{"point": list(point), "slew": s, "load": c,
                                    "values": [{"state": n, "input_edge": e, "quantity": q, "value": v}
                                               for (n, e, q), v in values.items()]}
                                   for point, s, c, values in r.nodes],
                         "table": {"size": [len(r.table_slews), len(r.table_loads)],
                                   "index_1": [float(v) for v in r.table_slews],
                                   "index_2": [float(v) for v in r.table_loads],
                                   "grid_ratio": r.grid_errors, "values": tables}})
        recognised = cell_result.context.logic
        outputs = [{"pin": output, "function": recognised.functions[output],
                    "max_capacitance": cell_result.load_range[output][1]} for output in recognised.ports.outputs]
        cells.append({"cell": cell_result.context.cell, "arcs": arcs, "inputs": list(recognised.ports.inputs),
                      "outputs": outputs, "provenance": records[cell_result.context.cell],
                      "capacitance": {pin: {"rise": rise, "fall": fall}
                                      for pin, (rise, fall) in cell_result.capacitance.items()},
                      "output_capacitance": cell_result.output_capacitance})
    return json.dumps({"corner": corner, "units": {"time": "ns", "capacitance": "pF"}, "edge": waveform.record(),
                       "cells": cells},
                      indent=1, sort_keys=True) + "\n"


def library_model(cells: list[dict], corner_name: str) -> liberty.LibraryModel:
    """The Liberty of the cells of a model file, each arc that passed with one timing group a sense."""
    corner = kit.corner(corner_name)
    conventions = kit.read_conventions(corner)
    written_cells = []
    for cell in cells:
        written = [arc for arc in cell["arcs"] if arc["written"]]
        if not written:
            continue
        pins: list = [liberty.InputPin(pin, cell["capacitance"][pin]["rise"], cell["capacitance"][pin]["fall"])
                      for pin in cell["inputs"]]
        for output in cell["outputs"]:
            timings = []
            for arc in written:
                if arc["output"] != output["pin"]:
                    continue
                table = arc["table"]
                for sense in arc["senses"]:
                    values = {name: np.array(rows, dtype=float) for name, rows in table["values"][sense].items()}
                    timings.append(liberty.TimingModel(
                        arc["pin"], sense, list(table["index_1"]), list(table["index_2"]), values["cell_rise"],
                        values["cell_fall"], values["rise_transition"], values["fall_transition"]))
            pins.append(liberty.OutputPin(output["pin"], output["function"], output["max_capacitance"], timings))
        written_cells.append(liberty.CellModel(cell["cell"], kit.cell_area(cell["cell"]), pins))
    return liberty.LibraryModel(f"effort_{corner.name}", conventions, corner, written_cells)
