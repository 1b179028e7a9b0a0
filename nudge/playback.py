"""Logical-effort stage delays played back against ngspice at the reference slews."""

from dataclasses import dataclass

from .characterise import _played_predictor, _pool_map
from .effort import Entry, by_arc, le_delay, state_label
from .measure import Row, measure_rows
from .pending import effort_miss_key

EFFORTS = (1, 2, 4, 8)
BOUND_SHARE = 0.10


class PlaybackError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    entry: Entry
    h: float
    load_ff: float
    le_ps: float
    ngspice_ps: float

    @property
    def error(self) -> float:
        """LE delay less ngspice, relative to ngspice."""
        return (self.le_ps - self.ngspice_ps) / abs(self.ngspice_ps)


def worst(points: list[Point]) -> Point:
    """The point with the largest relative error; on a tie, the one listed first."""
    if not points:
        raise PlaybackError("no playback point to judge")
    chosen = points[0]
    for point in points[1:]:
        if abs(point.error) > abs(chosen.error):
            chosen = point
    return chosen


def misses(point: Point) -> bool:
    return abs(point.error) > BOUND_SHARE


def _rows(result, entries: list[Entry]) -> tuple[list[Row], list[tuple]]:
    numbers = {state_label(state.side): n for n, state in enumerate(result.arc.states)}
    rows, owners = [], []
    for entry in entries:
        if entry.state not in numbers:
            raise PlaybackError(f"{result.arc.name}: the effort table's state {entry.state} is not a state of the arc")
        for h in EFFORTS:
            rows.append(Row(("playback", h), entry.s_ref_ps * 1e-3, h * entry.c_in_ff * 1e-3, numbers[entry.state],
                            entry.input_edge))
            owners.append((entry.key, h))
    return rows, owners


def playback(runner, work, entries: list[Entry]) -> dict[tuple, list[Point]]:
    """Playback points per entry key: for every entry of the judged arcs, ngspice at 1, 2, 4 and
    8 times its input capacitance and the reference slew of its input edge, in the entry's state."""
    grouped = by_arc(entries)
    jobs = []
    for context, result in work:
        arc = (result.arc.cell, result.arc.pin, result.arc.output)
        if arc in grouped:
            jobs.append((context, result, grouped.pop(arc)))
    if grouped:
        names = ", ".join(f"{cell} {pin}-{output}" for cell, pin, output in grouped)
        raise PlaybackError(f"the effort table holds arcs that the model file does not: {names}")

    def run(item):
        context, result, arc_entries = item
        rows, owners = _rows(result, arc_entries)
        return rows, owners, measure_rows(runner, context, result.arc, rows, "playback", _played_predictor(result))

    points: dict[tuple, list[Point]] = {}
    for (_, _, arc_entries), (rows, owners, values) in zip(jobs, _pool_map(runner, run, jobs)):
        measured = {owner: delay for owner, (delay, _) in zip(owners, values)}
        for entry in arc_entries:
            points[entry.key] = []
            for h in EFFORTS:
                load_ff = h * entry.c_in_ff
                points[entry.key].append(Point(entry, h, load_ff, le_delay(entry, load_ff),
                                               measured[(entry.key, h)] * 1e3))
    return points


def arc_misses(points: dict[tuple, list[Point]], corner: str) -> dict[str, str]:
    """Pending-list key -> error text of every arc with an entry past the bound."""
    measured = {}
    for (cell, pin, output), keys in _arcs(points).items():
        over = [worst(points[key]) for key in keys if misses(worst(points[key]))]
        if over:
            measured[effort_miss_key(cell, corner, pin, output)] = "; ".join(describe(p) for p in over)
    return measured


def _arcs(points: dict) -> dict:
    grouped: dict = {}
    for key in points:
        grouped.setdefault(key[:3], []).append(key)
    return grouped


def describe(point: Point) -> str:
    entry = point.entry
    return (f"{entry.state} {entry.output_edge} output {100 * point.error:+.1f} % at h = {point.h:g} "
            f"(LE {point.le_ps:.2f} ps, ngspice {point.ngspice_ps:.2f} ps)")
