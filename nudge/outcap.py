"""Output pin capacitance, small-signal, for the effort table.

The inputs are held at the rails of each truth-table vector and an AC source sits on the output
at the level the cell drives there, so no DC current flows through it. One AC point at a low
frequency gives the quasi-static capacitance from the imaginary part of the source current,
averaged per output level over the vectors that give it.
"""

import math

from . import decks
from .measure import CellContext
from .netlist import instance_ports, node
from .runner import Job, Runner, SimulationError

# Low enough that nodes behind conducting devices follow the output fully; nand2_4 reads
# the same to four digits at 100 MHz.
FREQUENCY_HZ = 1e6
SECONDS_PER_VECTOR = 0.05
LEVELS = ("low", "high")


def _label(pins, vector) -> str:
    return " ".join(f"{pin}={level}" for pin, level in zip(pins, vector))


def outcap_deck(context: CellContext, output: str, frequency: float = FREQUENCY_HZ) -> tuple[Job, list[tuple]]:
    """The deck for one output and its rows as (input vector, output level)."""
    vdd = context.thresholds.vdd
    inputs = context.logic.ports.inputs
    runs = []
    rows = []
    for vector, outputs in context.logic.truth.items():
        level = outputs[output]
        alters = "\n".join(f"alter @v{node(pin)}[dc] = {decks.number(bit * vdd)}" for pin, bit in zip(inputs, vector))
        runs.append(decks.fill(
            "outcap_run.sp", index=len(rows), vector=_label(inputs, vector), level=LEVELS[level],
            input_alters=alters, output_volts=decks.number(level * vdd), frequency=decks.number(frequency)))
        rows.append((vector, level))

    sources = "\n".join(f"v{node(pin)} {node(pin)} 0 0" for pin in inputs)
    deck = decks.fill(
        "outcap.sp", cell=context.cell, output=output, corner=context.corner.name, models=context.models,
        temp=decks.number(context.corner.temperature), vdd=decks.number(vdd), input_sources=sources,
        output_node=node(output), netlist=f'"{context.netlist}"', ports=instance_ports(context.order),
        runs="\n".join(runs))
    name = f"{context.label()} output {output} capacitance"
    return Job(name, deck, 1.0 + SECONDS_PER_VECTOR * len(rows), context.netlist), rows


def output_capacitance(runner: Runner, context: CellContext, output: str,
                       frequency: float = FREQUENCY_HZ) -> dict:
    """Capacitance in pF seen at the output held low, held high, and the mean of the two."""
    if output not in context.logic.ports.outputs:
        raise SimulationError(f"{context.label()}: {output} is not an output of the cell")
    job, rows = outcap_deck(context, output, frequency)
    values = decks.parse_rows(runner.run(job), len(rows), 1, job.name)

    # ngspice counts a source's current from its positive node through the source, so a
    # capacitor on the output reads -j*omega*C per volt; a positive imaginary part is no capacitance
    found = {level: [] for level in range(len(LEVELS))}
    for (vector, level), (reactive,) in zip(rows, values):
        capacitance = -reactive / (2 * math.pi * frequency) * 1e12
        if not math.isfinite(capacitance) or capacitance <= 0:
            raise SimulationError(
                f"{job.name}: {capacitance:.4g} pF at {_label(context.logic.ports.inputs, vector)} "
                f"on netlist {context.netlist}, where only a positive capacitance belongs")
        found[level].append(capacitance)

    missing = [LEVELS[level] for level, members in found.items() if not members]
    if missing:
        raise SimulationError(f"{job.name}: no input vector drives the output {' or '.join(missing)}")
    result = {LEVELS[level]: sum(members) / len(members) for level, members in found.items()}
    result["capacitance"] = (result["low"] + result["high"]) / 2
    return result
