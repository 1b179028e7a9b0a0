"""Pin capacitance by a second method: the plain capacitor that gives an inv_1 driver the same delay.

The table decks' input edge drives inv_1, and inv_1 drives the cell's pin with the side inputs in the first
side state of the pin's first arc and the outputs loaded. The driver's 50 % delay into the real
pin is the target, and a bisection in log space over a fixed bracket finds the capacitor that
gives the same delay in place of the pin. The bracket and the step count are fixed, so the
answer never leans on the charge-based value it is checked against.
"""

import math

from . import decks
from .logic import State
from .measure import EDGES, START_NS, STOP_FACTOR, CellContext, _side_alters, _side_sources, output_edge
from .netlist import instance_ports, node
from .runner import Job, Runner, SimulationError

BRACKET_PF = (1e-4, 0.2)

# Twelve halvings of the 2000:1 bracket in log space leave the geometric middle of the last
# bracket within 0.1 % of the capacitor that matches the delay.
HALVINGS = 12

# Every deck of one edge runs the same transient, long enough for the bracket's high end behind
# a weak pull-up, so that the step never differs between the real pin and its capacitors.
STOP_OHMS = 20e3
STEP_NS = 0.001
SECONDS_PER_ROW = 1.0

DRIVE_NODE = "drive"


class BracketError(Exception):
    pass


def _driver_input_edge(driver: CellContext, pin_edge: str) -> str:
    sense = driver.logic.arcs[0].states[0].sense
    return next(edge for edge in EDGES if output_edge(sense, edge) == pin_edge)


def _plan(driver: CellContext, slew: float, pin_edge: str) -> tuple[float, float]:
    ramp = driver.thresholds.ramp(slew, _driver_input_edge(driver, pin_edge))
    stop = START_NS + ramp + STOP_FACTOR * STOP_OHMS * BRACKET_PF[1] * 1e-3 + 0.05
    return stop, STEP_NS


def _deck(driver: CellContext, context: CellContext, pin: str, slew: float, pin_edge: str, purpose: str,
          receiver: str, rows: list[tuple[str, str]]) -> tuple[Job, int]:
    """One deck of rows given as (receiver label, alters), and its row count."""
    th = driver.thresholds
    input_edge = _driver_input_edge(driver, pin_edge)
    stop, step = _plan(driver, slew, pin_edge)
    runs = []
    for index, (label, alters) in enumerate(rows):
        runs.append(decks.fill(
            "equivalent_run.sp", index=index, receiver=label, pin_edge=pin_edge, **th.source(input_edge, slew),
            alters=alters, **decks.transient(step, stop),
            drive_node=DRIVE_NODE, input_level=decks.number(th.input_level(input_edge)),
            input_edge=input_edge, pin_node=node(pin), output_level=decks.number(th.output_level(pin_edge))))

    (source,), (drain,) = driver.logic.ports.inputs, driver.logic.ports.outputs
    wired = {source: DRIVE_NODE, drain: pin}
    deck = decks.fill(
        "equivalent.sp", driver=driver.cell, cell=context.cell, pin=pin, corner=context.corner.name,
        pin_edge=pin_edge, purpose=purpose, models=context.models, temp=decks.number(context.corner.temperature),
        vdd=decks.number(th.vdd), drive_node=DRIVE_NODE, source=th.declaration, driver_netlist=f'"{driver.netlist}"',
        driver_ports=instance_ports(tuple(wired.get(port, port) for port in driver.order)),
        receiver=receiver, runs="\n".join(runs))
    name = f"{context.label()} pin {pin} {pin_edge} equivalent, {purpose}"
    return Job(name, deck, 1.0 + SECONDS_PER_ROW * len(rows), context.netlist), len(rows)


def real_pin_deck(driver: CellContext, context: CellContext, pin: str, state: State, slew: float,
                  loads: dict[str, float], pin_edge: str) -> tuple[Job, int]:
    lines = []
    # the driver's netlist is included already when the cell is the driver's own
    if context.netlist != driver.netlist:
        lines.append(f'.include "{context.netlist}"')
    sources = _side_sources(context, pin)
    if sources:
        lines.append(sources)
    lines += [f"cl{node(out)} {node(out)} 0 {decks.number(load)}p" for out, load in loads.items()]
    lines.append(f"xcell {instance_ports(context.order)} {context.cell}")
    row = (f"real pin {pin}, {state.label()}", _side_alters(context, state))
    return _deck(driver, context, pin, slew, pin_edge, "real pin", "\n".join(lines), [row])


def capacitor_deck(driver: CellContext, context: CellContext, pin: str, slew: float, pin_edge: str,
                   capacitors: list[float], purpose: str) -> tuple[Job, int]:
    receiver = f"cpin {node(pin)} 0 {decks.number(capacitors[0])}p"
    rows = [(f"capacitor {decks.number(c)} pF", f"alter @cpin[capacitance] = {decks.number(c)}p")
            for c in capacitors]
    return _deck(driver, context, pin, slew, pin_edge, purpose, receiver, rows)


def _delays(runner: Runner, jobs: list[tuple[Job, int]]) -> list[list[float]]:
    """Delays in ns of every row of every deck; a missing delay fails the deck."""
    outputs = runner.run_all([job for job, _ in jobs])
    return [[value * 1e9 for (value,) in decks.parse_rows(rows, count, 1, job.name)]
            for (job, count), rows in zip(jobs, outputs)]


def equivalent_capacitance(runner: Runner, driver: CellContext, context: CellContext, pin: str, slew: float,
                           loads: dict[str, float]) -> dict:
    """Capacitor in pF that gives the driver the same 50 % delay as the real pin, per pin edge
    ("rise" and "fall"), with the target delays in ns ("delay") and the side state ("state")."""
    if driver.corner.name != context.corner.name:
        raise SimulationError(f"{driver.label()} cannot drive {context.label()}: the corners differ")
    if len(driver.logic.ports.inputs) != 1 or len(driver.logic.ports.outputs) != 1:
        raise SimulationError(f"{driver.label()}: a driver needs one input and one output")
    arc = next((arc for arc in context.logic.arcs if arc.pin == pin), None)
    if arc is None:
        raise SimulationError(f"{context.label()}: pin {pin} sensitises no output")
    state = arc.states[0]

    # target delays into the real pin, and the bracket's ends
    low, high = BRACKET_PF
    real = [real_pin_deck(driver, context, pin, state, slew, loads, edge) for edge in EDGES]
    ends = [capacitor_deck(driver, context, pin, slew, edge, [low, high], "bracket") for edge in EDGES]
    found = _delays(runner, real + ends)
    targets = {edge: delays[0] for edge, delays in zip(EDGES, found[:len(EDGES)])}
    for edge, (job, _), (at_low, at_high) in zip(EDGES, ends, found[len(EDGES):]):
        if not at_low < targets[edge] < at_high:
            raise BracketError(
                f"{job.name}: the real pin's delay of {targets[edge]:.4g} ns lies outside the delays "
                f"{at_low:.4g} to {at_high:.4g} ns of capacitors {low * 1e3:.4g} to {high * 1e3:.4g} fF "
                f"on netlist {context.netlist}")

    # bisection in log space, both edges a step at a time
    brackets = {edge: (low, high) for edge in EDGES}
    for step in range(1, HALVINGS + 1):
        middles = {edge: math.sqrt(lower * upper) for edge, (lower, upper) in brackets.items()}
        jobs = [capacitor_deck(driver, context, pin, slew, edge, [middles[edge]], f"step {step}")
                for edge in EDGES]
        for edge, (delay,) in zip(EDGES, _delays(runner, jobs)):
            lower, upper = brackets[edge]
            brackets[edge] = (middles[edge], upper) if delay < targets[edge] else (lower, middles[edge])

    result = {edge: math.sqrt(lower * upper) for edge, (lower, upper) in brackets.items()}
    result["delay"] = targets
    result["state"] = state.label()
    return result
