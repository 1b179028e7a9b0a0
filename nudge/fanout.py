"""Delays of inv_1 driving n copies of itself, the direct simulation that tau is checked against."""

from . import decks
from .effort import line
from .measure import EDGES, START_NS, STOP_FACTOR, CellContext, output_edge
from .netlist import instance_ports
from .runner import Job, Runner, SimulationError

FANOUTS = (2, 3, 4, 5, 6)

# Every deck runs the same transient, long enough for the largest fanout behind a weak
# pull-up with twice inv_1's input capacitance a gate, so that the step never differs between
# fanouts and bends the line.
STOP_OHMS = 20e3
GATE_PF = 0.005
STEP_NS = 0.001
SECONDS_PER_ROW = 1.0

DRIVE_NODE = "drive"
OUTPUT_NODE = "out"


def _wired(inverter: CellContext, source: str, drain: str) -> str:
    (pin,), (output,) = inverter.logic.ports.inputs, inverter.logic.ports.outputs
    wired = {pin: source, output: drain}
    return instance_ports(tuple(wired.get(port, port) for port in inverter.order))


def _plan(inverter: CellContext, slews: dict[str, float], largest: int) -> tuple[float, float]:
    ramp = max(inverter.thresholds.ramp(slews[edge], edge) for edge in EDGES)
    stop = START_NS + ramp + STOP_FACTOR * STOP_OHMS * largest * GATE_PF * 1e-3 + 0.05
    return stop, STEP_NS


def fanout_deck(inverter: CellContext, fanout: int, slews: dict[str, float], load: float,
                plan: tuple[float, float]) -> Job:
    """One deck with a row for each input edge, in the order of EDGES."""
    th = inverter.thresholds
    sense = inverter.logic.arcs[0].states[0].sense
    stop, step = plan
    runs = []
    for index, input_edge in enumerate(EDGES):
        out_edge = output_edge(sense, input_edge)
        runs.append(decks.fill(
            "fanout_run.sp", index=index, input_edge=input_edge, slew_ns=decks.number(slews[input_edge]),
            **th.source(input_edge, slews[input_edge]), **decks.transient(step, stop),
            drive_node=DRIVE_NODE, input_level=decks.number(th.input_level(input_edge)),
            output_node=OUTPUT_NODE, output_level=decks.number(th.output_level(out_edge)), output_edge=out_edge))

    gates = []
    for number in range(1, fanout + 1):
        gates.append(f"xgate{number} {_wired(inverter, OUTPUT_NODE, f'y{number}')} {inverter.cell}")
        gates.append(f"cgate{number} y{number} 0 {decks.number(load)}p")
    deck = decks.fill(
        "fanout.sp", cell=inverter.cell, fanout=fanout, corner=inverter.corner.name, models=inverter.models,
        temp=decks.number(inverter.corner.temperature), vdd=decks.number(th.vdd), drive_node=DRIVE_NODE, source=th.declaration,
        netlist=f'"{inverter.netlist}"', dut_ports=_wired(inverter, DRIVE_NODE, OUTPUT_NODE),
        load_pf=decks.number(load), gates="\n".join(gates), runs="\n".join(runs))
    name = f"{inverter.label()} fanout {fanout}"
    return Job(name, deck, 1.0 + SECONDS_PER_ROW * len(EDGES), inverter.netlist)


def fanout_delays(runner: Runner, inverter: CellContext, slews: dict[str, float], load: float,
                  fanouts=FANOUTS) -> dict:
    """Per output edge ("rise" is the output rising): the 50 % delay in ns at every fanout
    ("delays"), the line d = intercept + slope n over them and the delay at n = 4 ("fo4").
    Each load gate's own output carries `load` pF."""
    fanouts = tuple(fanouts)
    if len(set(fanouts)) != len(fanouts) or len(fanouts) < 2 or min(fanouts) < 1 or 4 not in fanouts:
        raise ValueError(f"fanouts {fanouts} must be distinct and positive, at least two, and hold 4")
    if sorted(slews) != sorted(EDGES):
        raise ValueError(f"slews need exactly the input edges {' and '.join(EDGES)}, got {sorted(slews)}")
    if load <= 0:
        raise ValueError(f"load of {load} pF on each fanout gate must be positive")
    if len(inverter.logic.ports.inputs) != 1 or len(inverter.logic.ports.outputs) != 1:
        raise SimulationError(f"{inverter.label()}: an inverter needs one input and one output")

    # one deck a fanout, both input edges in each
    plan = _plan(inverter, slews, max(fanouts))
    jobs = [fanout_deck(inverter, n, slews, load, plan) for n in fanouts]
    sense = inverter.logic.arcs[0].states[0].sense
    delays = {edge: {} for edge in EDGES}
    for n, job, rows in zip(fanouts, jobs, runner.run_all(jobs)):
        for input_edge, (delay,) in zip(EDGES, decks.parse_rows(rows, len(EDGES), 1, job.name)):
            delays[output_edge(sense, input_edge)][n] = delay * 1e9

    # line over the fanouts
    result = {}
    for edge in EDGES:
        intercept, slope = line(fanouts, [delays[edge][n] for n in fanouts], relative=False)
        result[edge] = {"delays": delays[edge], "intercept": intercept, "slope": slope, "fo4": delays[edge][4]}
    return result
