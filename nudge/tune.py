"""Sampler tuning on a dense grid, apart from the gate.

Every candidate node of every arc is simulated once, with stop times from a model file, and so
are points of a tuning seed family that the gate never draws. The sampler is then replayed on
the node values under the rules being tried, the table chosen as characterise chooses it, and
the result judged at the tuning points and at its own sampled nodes. Nothing here gates a run.
"""

import argparse
import hashlib
import json
import statistics
import sys
from pathlib import Path

import numpy as np

from . import characterise, sampler
from .characterise import ArcResult, Row, _judge, _keys, _played_predictor, _pool_map, measure_rows
from .sampler import GRID

TUNING_COUNT = 16


def tuning_points(name: str, bounds, family: int, count: int = TUNING_COUNT) -> list[tuple[float, float]]:
    """Log-uniform points from a seed of the tuning family, never the gate's seed."""
    seed = int.from_bytes(hashlib.sha256(f"tuning {family} {name}".encode()).digest()[:8], "big")
    rng = np.random.default_rng(seed)
    low_s, high_s, low_l, high_l = (np.log(value) for value in bounds)
    return [(float(np.exp(rng.uniform(low_s, high_s))), float(np.exp(rng.uniform(low_l, high_l))))
            for _ in range(count)]


def _measured(rows, values) -> dict:
    found: dict = {}
    for row, (delay, slew) in zip(rows, values):
        found.setdefault(row.point, {})[(row.state, row.input_edge, "delay")] = delay
        found[row.point][(row.state, row.input_edge, "slew")] = slew
    return found


def simulate(runner, work, family: int) -> dict:
    """Node values (one deck a slew line) and tuning-point values of every arc in work, whose
    results carry the played surfaces that set the stop times."""
    jobs = []
    for context, result in work:
        slews = sampler.log_grid(result.bounds[0], result.bounds[1])
        loads = sampler.log_grid(result.bounds[2], result.bounds[3])
        for i in range(GRID):
            rows = [Row((i, j), float(slews[i]), float(loads[j]), number, edge)
                    for j in range(GRID) for number, edge in _keys(result.arc)]
            jobs.append((context, result, rows, f"tuning line {i}"))
        rows = [Row(("tuning", n), s, c, number, edge)
                for n, (s, c) in enumerate(tuning_points(result.arc.name, result.bounds, family))
                for number, edge in _keys(result.arc)]
        jobs.append((context, result, rows, f"tuning family {family}"))

    def run(job):
        context, result, rows, label = job
        return measure_rows(runner, context, result.arc, rows, label, _played_predictor(result))

    outcomes = _pool_map(runner, run, jobs)
    data: dict = {}
    for (context, result, rows, label), values in zip(jobs, outcomes):
        entry = data.setdefault(result.arc.name, {"bounds": list(result.bounds), "nodes": {}, "tuning": []})
        where = {row.point: (row.slew, row.load) for row in rows}
        for point, found in _measured(rows, values).items():
            record = {"/".join(map(str, key)): value for key, value in sorted(found.items())}
            if point[0] == "tuning":
                s, c = where[point]
                entry["tuning"].append({"slew": s, "load": c, "values": record})
            else:
                entry["nodes"][f"{point[0]},{point[1]}"] = record
    return data


def _key(text: str) -> tuple:
    number, edge, quantity = text.split("/")
    return int(number), edge, quantity


def replay(context, arc, entry: dict, cap: int = sampler.CAP) -> dict:
    """The sampler run on stored node values, its table chosen, and its errors at the tuning
    points and its sampled nodes as multiples of the gate."""
    run = characterise._sampler_for(context, arc, cap)
    nodes = {tuple(map(int, name.split(","))): {_key(k): v for k, v in record.items()}
             for name, record in entry["nodes"].items()}
    points = run.seed()
    while points:
        for point in points:
            values = nodes[point]
            run.add(point, {(n, e): (values[(n, e, "delay")], values[(n, e, "slew")]) for n, e in _keys(arc)})
        points = run.next_points()
    result = ArcResult(arc, run)
    characterise.choose_table(result)
    result.take_model()
    items = []
    for point in entry["tuning"]:
        items += _judge(result, point["slew"], point["load"], {_key(k): v for k, v in point["values"].items()},
                        "tuning")
    for _, s, c, node_values in result.nodes:
        items += _judge(result, s, c, node_values, "sampled node")
    sampled = set(run.points)
    for point, values in nodes.items():
        if point not in sampled:
            s, c = run.at(point)
            items += _judge(result, s, c, values, "free node")
    worst = {where: max((i for i in items if i["where"] == where), key=lambda i: i["ratio"])
             for where in ("tuning", "sampled node", "free node")}
    share = max(abs(i["value"] - i["ngspice"]) / float(sampler.point_bound(i["ngspice"]))
                for i in items if i["where"] in ("tuning", "free node") and i["model"] == "surrogate")
    clauses = run.clauses()
    return {"arc": arc.name, "points": len(run.points), "stop": run.reason, "knots": run.knots,
            "clauses": clauses,
            "table": f"{len(result.table_slews)}x{len(result.table_loads)}",
            "tuning": worst["tuning"]["ratio"], "node": worst["sampled node"]["ratio"], "share": share,
            "free": worst["free node"]["ratio"],
            "states": len(arc.states)}


def main(argv=None) -> int:
    from . import cli, kit
    from .edge import named
    parser = argparse.ArgumentParser(prog="python -m nudge.tune", description=__doc__.splitlines()[0])
    parser.add_argument("--build", default="build/tune")
    parser.add_argument("--model", default="build/lib/tt/effort_tt.surrogate.json",
                        help="model file whose surfaces set the stop times")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--family", type=int, default=1)
    parser.add_argument("--simulate", action="store_true", help="simulate the dense grid and the tuning points")
    parser.add_argument("--max-knots", type=int, default=sampler.MAX_KNOTS)
    parser.add_argument("--cap", type=int, default=sampler.CAP)
    parser.add_argument("--change-limit", type=float, default=sampler.CHANGE_LIMIT,
                        help="the change clause's limit as a share of 2.5 % or 1 ps")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    cells = cli.checked_cells(args.cells or cli.ci_sample(args.corner))
    build = Path(args.build).resolve()
    data_path = build / f"dense_{args.corner}_family{args.family}.json"
    from .runner import Runner
    runner = Runner(build, workers=args.workers, cache=build / "cache")
    work = characterise.results_from_model(Path(args.model), cells, args.corner, runner)
    if args.simulate:
        data = simulate(runner, work, args.family)
        data_path.write_text(json.dumps(data, indent=0, sort_keys=True) + "\n")
        print(f"dense grid written: {data_path} ({runner.simulated} decks simulated, {runner.cached} from the cache)")
    data = json.loads(data_path.read_text())
    sampler.MAX_KNOTS, sampler.CHANGE_LIMIT = args.max_knots, args.change_limit

    rows = [replay(context, result.arc, data[result.arc.name], args.cap) for context, result in work]
    print(f"{'arc':40} {'points':>6} {'knots':>5} {'table':>6} {'tuning':>7} {'node':>6} {'free':>6} {'peak':>6} {'resid':>6} "
          f"{'change':>6} {'share':>6}  stop")
    for row in rows:
        c = row["clauses"]
        print(f"{row['arc']:40} {row['points']:>6} {row['knots']:>5} {row['table']:>6} {row['tuning']:>6.2f}x "
              f"{row['node']:>5.2f}x {row['free']:>5.2f}x {c['peak']:>6.2f} {c['residual']:>6.2f} {c['change']:>6.2f} {row['share']:>6.2f}  {row['stop']}")
    points = [row["points"] for row in rows]
    per_state = sum(row["points"] * row["states"] for row in rows) / sum(row["states"] for row in rows)
    print(f"points per arc: median {statistics.median(points)}, mean over states {per_state:.1f}; worst tuning "
          f"{max(r['tuning'] for r in rows):.2f}x, sampled node {max(r['node'] for r in rows):.2f}x, free node "
          f"{max(r['free'] for r in rows):.2f}x of the gate ({characterise.gate_text()}); surrogate off the sampled "
          f"nodes {max(r['share'] for r in rows):.2f}x its share (2.5 % or 1 ps)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
