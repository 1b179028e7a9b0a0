"""The input edge of every deck that stands for a table point.

A real stage output approaches its rail slowly, and the stage it drives still responds to that
tail, so the table decks drive one normalized polyline instead of a straight ramp. The polyline
comes from a simulated inv_1 chain at fanout 4. Decks scale it in time so that its time between
the kit's slew thresholds equals the table's input slew, and a falling edge is its mirror.
"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import decks
from .netlist import instance_ports, repository

EDGE_FILE = repository() / "decks" / "edge.toml"
REFERENCE = "sky130_fd_sc_hd__inv_1"
SHAPES = ("shaped", "linear")

# share levels measured on the simulated stage; the polyline runs from 0 to 1 beyond them
SHARES = (0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99)
DIGITS = 4

# the generating chain: six inv_1 stages, each driving the next and three more gates, so that
# every stage sees fanout 4; the rising edge is read at stage 4 and the falling one at stage 5
STAGES = 6
FANOUT = 4
RISE_STAGE = 4
FALL_STAGE = 5
FIRST_RAMP_NS = 0.05
STOP_NS = 3.0
STEP_NS = 5e-4
START_NS = 0.01
# each extra gate drives about four inv_1 inputs (inv_1 A reads 1.9 to 2.2 fF at tt in reports/effort_tt.md)
EXTRA_LOAD_PF = 0.01


class EdgeError(Exception):
    pass


def _check(points, where: str) -> tuple[tuple[float, float], ...]:
    if not isinstance(points, (list, tuple)) or len(points) < 2:
        raise EdgeError(f"{where}: the edge needs a list of at least two [time, share] points")
    checked = []
    for index, point in enumerate(points):
        if (not isinstance(point, (list, tuple)) or len(point) != 2
                or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in point)
                or not all(math.isfinite(value) for value in point)):
            raise EdgeError(f"{where}: point {index} is {point!r}, not a [time, share] pair of numbers")
        checked.append((float(point[0]), float(point[1])))
    if checked[0] != (0.0, 0.0):
        raise EdgeError(f"{where}: the edge starts at {list(checked[0])}, not at [0, 0]")
    if checked[-1][1] != 1.0:
        raise EdgeError(f"{where}: the edge ends at share {checked[-1][1]}, not at 1")
    for index, (before, after) in enumerate(zip(checked, checked[1:]), start=1):
        if after[0] <= before[0] or after[1] <= before[1]:
            raise EdgeError(f"{where}: point {index} {list(after)} does not rise in time and share "
                            f"after {list(before)}")
    return tuple(checked)


@dataclass(frozen=True)
class Waveform:
    """A rising edge as (time, share of the swing) points, from (0, 0) to share 1."""
    name: str
    points: tuple[tuple[float, float], ...]

    def __post_init__(self):
        object.__setattr__(self, "points", _check(self.points, f"edge {self.name}"))

    @property
    def linear(self) -> bool:
        return self.points == ((0.0, 0.0), (1.0, 1.0))

    @property
    def length(self) -> float:
        return self.points[-1][0]

    def time_at(self, share: float) -> float:
        """Time at which the edge reaches the share, between its points."""
        if not 0.0 <= share <= 1.0:
            raise EdgeError(f"edge {self.name}: share {share} lies outside 0 to 1")
        for (t0, s0), (t1, s1) in zip(self.points, self.points[1:]):
            if share <= s1:
                return t0 + (t1 - t0) * (share - s0) / (s1 - s0)
        raise EdgeError(f"edge {self.name}: share {share} is never reached")

    def tail(self) -> float:
        """80 to 95 % time over 20 to 80 % time."""
        return (self.time_at(0.95) - self.time_at(0.8)) / (self.time_at(0.8) - self.time_at(0.2))

    def record(self) -> dict:
        return {"shape": self.name, "points": [list(point) for point in self.points]}


LINEAR = Waveform("linear", ((0.0, 0.0), (1.0, 1.0)))


def read(path: Path = EDGE_FILE) -> Waveform:
    path = Path(path)
    if not path.is_file():
        raise EdgeError(f"edge file {path} not found")
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise EdgeError(f"{path}: not readable TOML ({error})") from None
    if "points" not in data:
        raise EdgeError(f"{path}: no points")
    return Waveform("shaped", _check(data["points"], str(path)))


def named(shape: str, path: Path = EDGE_FILE) -> Waveform:
    if shape == "linear":
        return LINEAR
    if shape == "shaped":
        return read(path)
    raise EdgeError(f"unknown input edge {shape!r}; known: {', '.join(SHAPES)}")


def from_record(record, where: str) -> Waveform:
    """The edge a model file was made with."""
    if not isinstance(record, dict) or set(record) != {"shape", "points"} or record["shape"] not in SHAPES:
        raise EdgeError(f"{where}: edge is {record!r}, not a shape of {', '.join(SHAPES)} with its points")
    waveform = Waveform(record["shape"], _check(record["points"], f"{where}: edge points"))
    if waveform.linear != (waveform.name == "linear"):
        raise EdgeError(f"{where}: edge {waveform.name} has the points of "
                        f"{'a' if waveform.linear else 'no'} linear ramp")
    return waveform


# the generating chain

def _stage_lines(inverter, extra: int) -> str:
    (pin,), (output,) = inverter.logic.ports.inputs, inverter.logic.ports.outputs
    lines = []

    def wired(source, drain):
        wiring = {pin: source, output: drain}
        return instance_ports(tuple(wiring.get(port, port) for port in inverter.order))

    for stage in range(1, STAGES + 1):
        lines.append(f"xs{stage} {wired(f's{stage - 1}', f's{stage}')} {inverter.cell}")
        count = extra + (1 if stage == STAGES else 0)
        for number in range(1, count + 1):
            lines.append(f"xg{stage}_{number} {wired(f's{stage}', f'g{stage}_{number}')} {inverter.cell}")
            lines.append(f"cg{stage}_{number} g{stage}_{number} 0 {decks.number(EXTRA_LOAD_PF)}p")
    return "\n".join(lines)


def chain_job(inverter):
    """The deck of the generating chain and the names of its measures, rise then fall."""
    # the runner loads spicelib, which the command line's parser must not wait for
    from .runner import Job
    vdd = inverter.thresholds.vdd
    measures, names = [], []
    for edge, stage in (("rise", RISE_STAGE), ("fall", FALL_STAGE)):
        for number, share in enumerate(SHARES):
            level = share * vdd if edge == "rise" else (1.0 - share) * vdd
            name = f"{edge[0]}{number}"
            measures.append(f"meas tran {name} when v(s{stage})={decks.number(level)} {edge}=1")
            names.append(name)
    run = decks.fill(
        "edge_run.sp", index=0, ramp_ns=decks.number(FIRST_RAMP_NS), vdd=decks.number(vdd),
        start=f"{START_NS}n", ramp=f"{decks.number(FIRST_RAMP_NS)}n", **decks.transient(STEP_NS, STOP_NS), measures="\n".join(measures),
        values="".join(f" $&{name}" for name in names))
    deck = decks.fill(
        "edge.sp", cell=inverter.cell, fanout=FANOUT, corner=inverter.corner.name, models=inverter.models,
        temp=decks.number(inverter.corner.temperature), vdd=decks.number(vdd), netlist=f'"{inverter.netlist}"',
        extra=FANOUT - 1, stages=_stage_lines(inverter, FANOUT - 1), runs=run)
    return Job(f"{inverter.label()} edge chain", deck, 10.0, inverter.netlist), names


def shape(rise: list[float], fall: list[float], thresholds) -> dict:
    """The polyline from the crossing times of SHARES on a rising and a falling stage output.

    Each edge is scaled to a unit time between the kit's slew thresholds and set on the other at
    its 50 % point, and the two are averaged share by share. The polyline starts and ends one
    interval of its first and last pair of levels beyond them.
    """
    for name, times in (("rise", rise), ("fall", fall)):
        if len(times) != len(SHARES) or any(b <= a for a, b in zip(times, times[1:])):
            raise EdgeError(f"the {name} crossing times {times} do not rise through {len(SHARES)} levels")
    low = thresholds.conventions.slew_lower_threshold_pct_rise / 100.0
    high = thresholds.conventions.slew_upper_threshold_pct_rise / 100.0
    for share in (low, high, 0.5):
        if share not in SHARES:
            raise EdgeError(f"share {share} of the kit's thresholds is not among the measured levels")

    def normal(times):
        at = dict(zip(SHARES, times))
        window = at[high] - at[low]
        return [(t - at[0.5]) / window for t in times]

    tails = {}
    for name, times in (("rise", rise), ("fall", fall)):
        at = dict(zip(SHARES, normal(times)))
        tails[name] = (at[0.95] - at[high]) / (at[high] - at[low])
    mean = [(a + b) / 2 for a, b in zip(normal(rise), normal(fall))]
    first = mean[0] - (mean[1] - mean[0])
    last = mean[-1] + (mean[-1] - mean[-2])
    times = [first] + mean + [last]
    shares = [0.0, *SHARES, 1.0]
    points = [[round(t - first, DIGITS), share] for t, share in zip(times, shares)]
    return {"points": points, "tails": tails}


def generate(runner, inverter) -> dict:
    job, names = chain_job(inverter)
    (values,) = decks.parse_rows(runner.run(job), 1, len(names), job.name)
    measured = dict(zip(names, values))
    rise = [measured[f"r{n}"] for n in range(len(SHARES))]
    fall = [measured[f"f{n}"] for n in range(len(SHARES))]
    result = shape(rise, fall, inverter.thresholds)
    _check(result["points"], job.name)
    return result


def write(path: Path, result: dict, inverter) -> None:
    tails = result["tails"]
    lines = [
        "# Generated by nudge edge from a simulated inv_1 chain; regenerate rather than edit.",
        "# The input edge of every table deck, as [time, share of the swing] with time in units of",
        "# the 20 to 80 % time. signoff/effort.toml gives signoff the same points as [models] waveform.",
        f'cell = "{inverter.cell}"',
        f'corner = "{inverter.corner.name}"',
        f"fanout = {FANOUT}",
        "# 80 to 95 % time over 20 to 80 % time of each simulated edge",
        f"tail_rise = {tails['rise']:.3f}",
        f"tail_fall = {tails['fall']:.3f}",
        "points = [",
        *(f"  [{t:g}, {share:g}]," for t, share in result["points"]),
        "]",
    ]
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")
