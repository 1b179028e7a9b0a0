"""Arc and pin-capacitance decks filled from the templates, and their rows read back."""

import itertools
from dataclasses import dataclass
from pathlib import Path

from . import decks
from .edge import Waveform
from .kit import Conventions, Corner
from .logic import POSITIVE, Arc, CellLogic, State
from .netlist import instance_ports, node
from .runner import Job, Runner, SimulationError

EDGES = ("rise", "fall")
START_NS = 0.01
STOP_FACTOR = 4.0
RERUN_FACTOR = 4.0
MIN_STEP_NS = 5e-5
SECONDS_PER_TRANSIENT = 0.5

# rough output resistances for the seed round, before anything was measured: a weak one
# for the stop time and a strong one for the step
SEED_STOP_OHMS = 20e3
SEED_STEP_OHMS = 2e3
STEP_SHARE = 20
COARSE_SHARE = 10


def output_edge(sense: str, input_edge: str) -> str:
    if sense == POSITIVE:
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


@dataclass(frozen=True)
class Thresholds:
    """Levels from the kit's Liberty header and the input edge, in ns and V."""
    conventions: Conventions
    vdd: float
    waveform: Waveform

    def _pct(self, name: str, edge: str) -> float:
        return getattr(self.conventions, f"{name}_{edge}") / 100.0

    def _share(self, level: float, edge: str) -> float:
        # a falling edge is the mirror of the rising polyline
        return level if edge == "rise" else 1.0 - level

    def scale(self, slew: float, edge: str) -> float:
        """ns per unit of the polyline's time, for an input edge whose table slew is `slew`."""
        shares = sorted(self._share(self._pct(name, edge), edge)
                        for name in ("slew_lower_threshold_pct", "slew_upper_threshold_pct"))
        window = self.waveform.time_at(shares[1]) - self.waveform.time_at(shares[0])
        return slew * self.conventions.slew_derate_from_library / window

    def ramp(self, slew: float, edge: str) -> float:
        """Full time of the input edge whose table slew is `slew`, from its start to the far rail."""
        return self.waveform.length * self.scale(slew, edge)

    def offset(self, input_edge: str) -> float:
        """Lead of the input's delay threshold from the edge's start, per ns of table slew."""
        return self.waveform.time_at(self.moved(input_edge)) * self.scale(1.0, input_edge)

    def moved(self, input_edge: str) -> float:
        """Share of the swing that the input has moved at its delay threshold."""
        return self._share(self._pct("input_threshold_pct", input_edge), input_edge)

    def source(self, edge: str, slew: float) -> dict:
        """Template fields of a run's input source: the kind of source it alters and the values.
        A linear edge stays the PULSE source that the decks always had."""
        low, high = (0.0, self.vdd) if edge == "rise" else (self.vdd, 0.0)
        if self.waveform.linear:
            ramp = f"{decks.number(self.ramp(slew, edge))}n"
            values = f"{decks.number(low)} {decks.number(high)} {START_NS}n {ramp} {ramp} 1 2"
            return {"source_kind": "pulse", "source_values": values}
        scale = self.scale(slew, edge)
        words = ["0", decks.number(low)]
        for time, share in self.waveform.points:
            words += [f"{decks.number(START_NS + time * scale)}n", decks.number(low + (high - low) * share)]
        return {"source_kind": "pwl", "source_values": " ".join(words)}

    @property
    def declaration(self) -> str:
        """The input source as a deck declares it, before a run alters it."""
        if self.waveform.linear:
            return f"pulse(0 {decks.number(self.vdd)} 0 1p 1p 1 2)"
        return "pwl(0 0 1 0)"

    def input_level(self, edge: str) -> float:
        return self.vdd * self._pct("input_threshold_pct", edge)

    def output_level(self, edge: str) -> float:
        return self.vdd * self._pct("output_threshold_pct", edge)

    def slew_levels(self, edge: str) -> tuple[float, float]:
        lower = self.vdd * self._pct("slew_lower_threshold_pct", edge)
        upper = self.vdd * self._pct("slew_upper_threshold_pct", edge)
        return (lower, upper) if edge == "rise" else (upper, lower)

    def table_slew(self, measured: float) -> float:
        return measured / self.conventions.slew_derate_from_library


@dataclass
class CellContext:
    cell: str
    corner: Corner
    thresholds: Thresholds
    netlist: Path
    order: tuple[str, ...]
    models: str
    logic: CellLogic

    def label(self) -> str:
        return f"{self.cell}/{self.corner.name}"


def _side_sources(context: CellContext, driven: str) -> str:
    return "\n".join(f"v{node(pin)} {node(pin)} 0 0" for pin in context.logic.ports.inputs if pin != driven)


def _side_alters(context: CellContext, state: State) -> str:
    return "\n".join(f"alter @v{node(pin)}[dc] = {decks.number(level * context.thresholds.vdd)}"
                     for pin, level in state.side)


def seed_settings(load: float, ramp: float) -> tuple[float, float]:
    """Stop time and largest step in ns before anything was measured: the stop from a weak
    driver, so that it is generous, and the step from a strong one, so that it is fine."""
    weak = SEED_STOP_OHMS * load * 1e-3
    strong = SEED_STEP_OHMS * load * 1e-3
    stop = START_NS + ramp + STOP_FACTOR * (0.5 * ramp + 6 * weak + 0.02) + 0.05
    return stop, max((3 * strong + 0.005) / STEP_SHARE, MIN_STEP_NS)


def transient(ramp: float, delay: float, slew: float) -> tuple[float, float]:
    """Stop time and largest step in ns from the predicted output edge. The step follows the
    output edge only, because the input edge is exact between its breakpoints."""
    stop = START_NS + ramp + STOP_FACTOR * (max(delay, 0.0) + max(slew, 0.001)) + 0.05
    return stop, max(max(slew, 0.001) / STEP_SHARE, MIN_STEP_NS)


def settings(row, ramp: float, predictor) -> tuple[float, float]:
    predicted = predictor(row)
    if predicted is None:
        return seed_settings(row.load, ramp)
    return transient(ramp, *predicted)


@dataclass(frozen=True)
class Row:
    point: tuple
    slew: float
    load: float
    state: int
    input_edge: str


def arc_deck(context: CellContext, arc: Arc, rows: list[Row], label: str, plans: list[tuple[float, float]]) -> Job:
    th = context.thresholds
    runs = []
    estimate = 1.0
    for index, (row, (stop, step)) in enumerate(zip(rows, plans)):
        state = arc.states[row.state]
        out_edge = output_edge(state.sense, row.input_edge)
        slew_from, slew_to = th.slew_levels(out_edge)
        runs.append(decks.fill(
            "arc_run.sp", index=index, slew_ns=decks.number(row.slew), load_pf=decks.number(row.load),
            state=state.label(), input_edge=row.input_edge, **th.source(row.input_edge, row.slew),
            load_farad=f"{decks.number(row.load)}p", side_alters=_side_alters(context, state),
            **decks.transient(step, stop),
            pin_node=node(arc.pin), output_node=node(arc.output),
            input_level=decks.number(th.input_level(row.input_edge)),
            output_level=decks.number(th.output_level(out_edge)), output_edge=out_edge,
            slew_from=decks.number(slew_from), slew_to=decks.number(slew_to)))
        estimate += SECONDS_PER_TRANSIENT * max(1.0, stop / step / 2000.0)
    deck = decks.fill(
        "arc.sp", cell=context.cell, pin=arc.pin, output=arc.output, corner=context.corner.name,
        round=label, models=context.models, temp=decks.number(context.corner.temperature),
        vdd=decks.number(th.vdd), pin_node=node(arc.pin), source=th.declaration,
        side_sources=_side_sources(context, arc.pin),
        output_node=node(arc.output), netlist=f'"{context.netlist}"', ports=instance_ports(context.order),
        cell_name=context.cell, runs="\n".join(runs))
    return Job(f"{context.label()} {arc.pin}->{arc.output} {label}", deck, estimate, context.netlist)


def measure_rows(runner: Runner, context: CellContext, arc: Arc, rows: list[Row], label: str,
                 predictor) -> list[tuple[float, float]]:
    """Delay and table slew in ns for every row.

    A row with no crossing, or with an output crossing at or before the start of the input
    ramp, is rerun once with a four times longer stop time, and a second miss stops the run.
    A row whose measured output slew spans fewer than ten steps is rerun once with the step
    at a twentieth of that slew, because a coarse step moves the slew.
    """
    th = context.thresholds
    plans = [settings(row, th.ramp(row.slew, row.input_edge), predictor) for row in rows]
    job = arc_deck(context, arc, rows, label, plans)
    values = decks.parse_rows(runner.run(job), len(rows), 2, job.name, allow_missing=True)
    sources = [job.name] * len(rows)
    stretched = [False] * len(rows)
    refined = [False] * len(rows)
    # each row is stretched once and refined once at most, so this ends after three reruns
    for attempt in itertools.count(1):
        redo = []
        for i, value in enumerate(values):
            stop, step = plans[i]
            row = rows[i]
            if value is None:
                problem = "no crossing"
            elif value[0] * 1e9 + th.offset(row.input_edge) * row.slew <= 0:
                problem = f"delay of {value[0] * 1e9:.4g} ns, a crossing at or before the input edge starts"
            else:
                problem = None
            if problem is not None:
                if stretched[i]:
                    raise SimulationError(
                        f"{sources[i]}: {problem} on netlist {context.netlist} at slew {row.slew:.4g} ns, "
                        f"load {row.load:.4g} pF, {arc.states[row.state].label()}, input "
                        f"{row.input_edge}, even with a four times longer stop time")
                plans[i], stretched[i] = (stop * RERUN_FACTOR, step), True
                redo.append(i)
            elif value[1] * 1e9 < COARSE_SHARE * step and not refined[i]:
                plans[i], refined[i] = (stop, max(value[1] * 1e9 / STEP_SHARE, MIN_STEP_NS)), True
                redo.append(i)
        if not redo:
            break
        again = arc_deck(context, arc, [rows[i] for i in redo], f"{label} rerun {attempt}",
                         [plans[i] for i in redo])
        fresh = decks.parse_rows(runner.run(again), len(redo), 2, again.name, allow_missing=True)
        for i, value in zip(redo, fresh):
            values[i], sources[i] = value, again.name
    return [(v[0] * 1e9, th.table_slew(v[1] * 1e9)) for v in values]


def pincap_deck(context: CellContext, pin: str, states: list[State], slew: float,
                loads: dict[str, float]) -> tuple[Job, list[tuple[int, str]]]:
    th = context.thresholds
    runs = []
    rows = []
    for number, state in enumerate(states):
        for edge in EDGES:
            stop, step = seed_settings(max(loads.values()), th.ramp(slew, edge))
            crossing = START_NS + th.offset(edge) * slew
            runs.append(decks.fill(
                "pincap_run.sp", index=len(rows), state=state.label(), input_edge=edge,
                **th.source(edge, slew), start=f"{START_NS}n", crossing=f"{decks.number(crossing)}n",
                side_alters=_side_alters(context, state),
                **decks.transient(step, stop)))
            rows.append((number, edge))
    load_lines = "\n".join(f"cl{node(out)} {node(out)} 0 {decks.number(load)}p" for out, load in loads.items())
    deck = decks.fill(
        "pincap.sp", cell=context.cell, pin=pin, corner=context.corner.name, models=context.models,
        temp=decks.number(context.corner.temperature), vdd=decks.number(th.vdd), pin_node=node(pin),
        source=th.declaration, side_sources=_side_sources(context, pin), loads=load_lines,
        netlist=f'"{context.netlist}"', ports=instance_ports(context.order), runs="\n".join(runs))
    return Job(f"{context.label()} pin {pin} capacitance", deck, 1.0 + len(rows), context.netlist), rows


def pin_capacitance(runner: Runner, context: CellContext, pin: str, slew: float,
                    loads: dict[str, float]) -> tuple[float, float]:
    """Rise and fall capacitance in pF: charge drawn from the input source from the start of the
    input edge to its delay threshold, over the voltage it has moved by then, averaged over the
    side states that sensitise the pin to any output.

    The window ends where a driver's delay is measured. Later the source still carries the
    Miller charge of an output that is finishing its swing, which the driver's delay does not
    see: charge over the whole shaped edge made inv_1, nand2_4 and nor2_8 A fall 23 to 28 %
    heavier than the capacitor that gives an inv_1 driver the same delay.
    """
    states: list[State] = []
    seen = set()
    for arc in context.logic.arcs:
        if arc.pin == pin:
            for state in arc.states:
                if state.side not in seen:
                    seen.add(state.side)
                    states.append(state)
    if not states:
        raise SimulationError(f"{context.label()}: pin {pin} sensitises no output")
    job, rows = pincap_deck(context, pin, states, slew, loads)
    values = decks.parse_rows(runner.run(job), len(rows), 1, job.name)
    total = {"rise": [], "fall": []}
    for (number, edge), (charge,) in zip(rows, values):
        total[edge].append(abs(charge) / (context.thresholds.vdd * context.thresholds.moved(edge)) * 1e12)
    return sum(total["rise"]) / len(total["rise"]), sum(total["fall"]) / len(total["fall"])
