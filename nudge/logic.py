"""Logic recognition: truth table from a DC sweep, function strings, arcs and side states."""

import itertools
from dataclasses import dataclass, field
from pathlib import Path

from . import decks
from .netlist import Ports, cdl_ports, instance_ports, node, subckt_ports
from .runner import Job, Runner

POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"
NON_UNATE = "non_unate"


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class State:
    side: tuple[tuple[str, int], ...]
    sense: str

    def label(self) -> str:
        if not self.side:
            return "no side inputs"
        return " ".join(f"{pin}={level}" for pin, level in self.side)


@dataclass
class Arc:
    cell: str
    pin: str
    output: str
    states: list[State]

    @property
    def name(self) -> str:
        return f"{self.cell}/{self.pin}-{self.output}"

    @property
    def senses(self) -> list[str]:
        return [sense for sense in (POSITIVE, NEGATIVE) if any(s.sense == sense for s in self.states)]

    @property
    def timing_sense(self) -> str:
        senses = self.senses
        return senses[0] if len(senses) == 1 else NON_UNATE


@dataclass
class CellLogic:
    cell: str
    ports: Ports
    truth: dict[tuple[int, ...], dict[str, int]]
    functions: dict[str, str]
    arcs: list[Arc] = field(default_factory=list)

    @property
    def groups(self) -> list[tuple[Arc, str]]:
        return [(arc, sense) for arc in self.arcs for sense in arc.senses]


# truth table by DC sweep

def truth_table(cell: str, netlist: Path, corner, models: str, runner: Runner,
                ports: Ports | None = None) -> dict[tuple[int, ...], dict[str, int]]:
    ports = ports or cdl_ports(cell)
    order = subckt_ports(netlist, cell)
    if sorted(order) != sorted(ports.order):
        raise LogicError(f"{netlist}: ports {' '.join(order)} differ from the CDL's {' '.join(ports.order)}")
    vectors = list(itertools.product((0, 1), repeat=len(ports.inputs)))
    runs = []
    for index, vector in enumerate(vectors):
        alters = "\n".join(f"alter @v{node(pin)}[dc] = {level * corner.vdd}" for pin, level in zip(ports.inputs, vector))
        values = " ".join(f"$&v({node(pin)})" for pin in ports.outputs)
        runs.append(decks.fill("truth_run.sp", index=index, vector=_label(ports.inputs, vector),
                               input_alters=alters, output_values=values))
    sources = "\n".join(f"v{node(pin)} {node(pin)} 0 0" for pin in ports.inputs)
    deck = decks.fill("truth.sp", cell=cell, corner=corner.name, models=models, temp=corner.temperature,
                      vdd=corner.vdd, input_sources=sources, netlist=f"\"{Path(netlist).resolve()}\"",
                      ports=instance_ports(order), runs="\n".join(runs))
    rows = runner.run(Job(f"{cell} truth table", deck, 0.05 * len(vectors) + 1.0))

    values = decks.parse_rows(rows, len(vectors), len(ports.outputs), f"{cell} truth table")
    table = {}
    for vector, levels in zip(vectors, values):
        outputs = {}
        for pin, level in zip(ports.outputs, levels):
            if level > 0.9 * corner.vdd:
                outputs[pin] = 1
            elif level < 0.1 * corner.vdd:
                outputs[pin] = 0
            else:
                raise LogicError(f"{cell}: {pin} settles at {level:.3f} V for {_label(ports.inputs, vector)}")
        table[vector] = outputs
    return table


def _label(pins, vector) -> str:
    return " ".join(f"{pin}={level}" for pin, level in zip(pins, vector))


# arcs and side states

def find_arcs(cell: str, ports: Ports, truth: dict[tuple[int, ...], dict[str, int]]) -> list[Arc]:
    arcs = []
    for output in ports.outputs:
        for position, pin in enumerate(ports.inputs):
            others = [p for p in ports.inputs if p != pin]
            states = []
            for side in itertools.product((0, 1), repeat=len(others)):
                low = list(side)
                low.insert(position, 0)
                high = list(side)
                high.insert(position, 1)
                before = truth[tuple(low)][output]
                after = truth[tuple(high)][output]
                if before != after:
                    states.append(State(tuple(zip(others, side)), POSITIVE if after else NEGATIVE))
            if states:
                arcs.append(Arc(cell, pin, output, states))
    return arcs


# minimal sum of products

def _combine(first: str, second: str) -> str | None:
    difference = [i for i, (a, b) in enumerate(zip(first, second)) if a != b]
    if len(difference) != 1 or "-" in (first[difference[0]], second[difference[0]]):
        return None
    i = difference[0]
    return first[:i] + "-" + first[i + 1:]


def _covers(implicant: str, minterm: str) -> bool:
    return all(a == "-" or a == b for a, b in zip(implicant, minterm))


def minimal_cover(width: int, minterms: list[int]) -> list[str]:
    terms = {format(m, f"0{width}b") for m in minterms}
    primes: set[str] = set()
    while terms:
        merged: set[str] = set()
        used: set[str] = set()
        for first, second in itertools.combinations(sorted(terms), 2):
            combined = _combine(first, second)
            if combined:
                merged.add(combined)
                used.update((first, second))
        primes |= terms - used
        terms = merged
    targets = [format(m, f"0{width}b") for m in minterms]
    ordered = sorted(primes, key=lambda p: (-p.count("-"), p))
    for size in range(1, len(ordered) + 1):
        for choice in itertools.combinations(ordered, size):
            if all(any(_covers(p, t) for p in choice) for t in targets):
                return sorted(choice, key=lambda p: tuple(ch == "-" for ch in p) + (p,))
    return []


def function_string(pins: tuple[str, ...], ones: list[tuple[int, ...]]) -> str:
    if not ones:
        return "0"
    if len(ones) == 2 ** len(pins):
        return "1"
    minterms = [int("".join(map(str, vector)), 2) for vector in ones]
    products = []
    for implicant in minimal_cover(len(pins), minterms):
        literals = [pin if bit == "1" else f"!{pin}" for pin, bit in zip(pins, implicant) if bit != "-"]
        products.append(literals)
    if len(products) == 1:
        return "&".join(products[0])
    return " | ".join("(" + "&".join(p) + ")" if len(p) > 1 else p[0] for p in products)


def recognise(cell: str, netlist: Path, corner, models: str, runner: Runner) -> CellLogic:
    ports = cdl_ports(cell)
    truth = truth_table(cell, netlist, corner, models, runner, ports)
    functions = {}
    for output in ports.outputs:
        ones = [vector for vector, outputs in truth.items() if outputs[output]]
        functions[output] = function_string(ports.inputs, ones)

    # Every cell on the list drives its outputs from its inputs, so a constant output
    # means a device is missing from the netlist.
    for output, function in functions.items():
        if function in ("0", "1"):
            raise LogicError(f"{cell}: output {output} never toggles in {netlist}, it stays {function} "
                             f"for every input vector")
    arcs = find_arcs(cell, ports, truth)
    if not arcs:
        outputs = ", ".join(ports.outputs) or "none"
        raise LogicError(f"{cell}: no arc found in {netlist} (outputs: {outputs})")
    return CellLogic(cell, ports, truth, functions, arcs)
