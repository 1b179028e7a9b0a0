"""The nudge command: one subcommand a stage."""

import argparse
import errno
import fcntl
import json
import os
import signal
import statistics
import sys
import tempfile
import tomllib
from pathlib import Path

from .netlist import BYTE_ORDER_MARK, NetlistError, repository, require_extracted


def cell_list_path() -> Path:
    return repository() / "cells" / "sky130_fd_sc_hd.toml"


def cell_list() -> dict:
    from .kit import CORNERS
    path = cell_list_path()
    try:
        raw = path.read_bytes()
        if raw.startswith(b"\xef\xbb\xbf"):
            raise ValueError(BYTE_ORDER_MARK)
        data = tomllib.loads(raw.decode())
        groups = data["group"]
        if not isinstance(data.get("ci", {}), dict) or not isinstance(groups, list) or not groups:
            raise TypeError("no [ci] table or no [[group]] entries")
        seen: dict = {}
        for group in groups:
            if not isinstance(group, dict) or not isinstance(group.get("name"), str):
                raise TypeError("a [[group]] entry has no name")
            if not isinstance(group.get("cells"), list) or not all(isinstance(cell, str) for cell in group["cells"]):
                raise TypeError(f"the cells of group {group['name']!r} are not a list of names")
            for cell in group["cells"]:
                if cell in seen:
                    raise ValueError(f"{cell} is in group {seen[cell]!r} and in group {group['name']!r}")
                seen[cell] = group["name"]
        for corner, sample in data.get("ci", {}).items():
            if corner not in CORNERS:
                raise ValueError(f"[ci] names corner {corner!r}; known corners: {', '.join(CORNERS)}")
            if not isinstance(sample, list) or not all(isinstance(cell, str) for cell in sample):
                raise TypeError(f"[ci] {corner} is not a list of cell names")
            unknown = [cell for cell in sample if cell not in seen]
            if unknown:
                raise ValueError(f"[ci] {corner} names {', '.join(unknown)}, which no group holds")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise NetlistError(f"the cell list {path} cannot be read ({type(error).__name__}: "
                           f"{error})") from None
    return data


def all_cells() -> list[str]:
    return [cell for group in cell_list()["group"] for cell in group["cells"]]


def ci_sample(corner: str) -> list[str]:
    return list(cell_list()["ci"].get(corner, []))


def full_name(cell: str) -> str:
    return cell if cell.startswith("sky130_fd_sc_hd__") else f"sky130_fd_sc_hd__{cell}"


def checked_cells(names: list[str], extracted: bool = True) -> list[str]:
    # check every cell before the first simulation, so a typo costs no run time
    listed = set(all_cells())
    cells, given = [], {}
    for name in names:
        cell = full_name(name)
        if cell not in listed:
            raise NetlistError(f"unknown cell {name}: not on the cell list {cell_list_path()}")
        if cell in given:
            raise NetlistError(f"{cell} is named twice ({given[cell]} and {name}); name each cell once")
        given[cell] = name
        if extracted:
            require_extracted(cell)
        cells.append(cell)
    return cells


def writable(folder: Path, what: str) -> Path:
    """The folder, made if need be, after a probe file shows that it takes writes."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryFile(dir=folder, prefix=".probe-"):
            pass
    except OSError as error:
        raise NetlistError(f"the {what} {folder} cannot be written ({error.strerror or error}); "
                           f"nothing was run") from None
    return folder


_held: list = []
_made: list = []
_shared: list = []


def lock_build(args) -> Path:
    """The build folder, held by this run alone until it ends, so that two runs never read and
    write one library or share run folders."""
    build = writable(_build(args), "build folder")
    # the stages of one library run share its build folder under the lock the library run took
    if build.resolve() in _shared:
        return build
    handle = open(build / ".lock", "a+")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.seek(0)
        holder = handle.read().strip() or "a run that gave no name"
        handle.close()
        raise NetlistError(f"the build folder {build} is in use by another nudge run ({holder}); wait for it "
                           f"to end or give this run another --build") from None
    handle.seek(0)
    handle.truncate()
    handle.write(f"pid {os.getpid()}, nudge {args.command}\n")
    handle.flush()
    _held.append(handle)
    return build


def _release() -> None:
    while _held:
        _held.pop().close()
    _shared.clear()


def _replace_together(parts: dict[Path, Path]) -> None:
    # Ctrl-C is held off while the finished files take their names, so that the model file,
    # the Liberty and the summary are never left from two different runs.
    blocked = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
    try:
        for path, part in parts.items():
            os.replace(part, path)
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, blocked)


def _build(args) -> Path:
    return Path(args.build).resolve()


def separate(output: Path | None, *inputs: Path) -> None:
    """An output file named on the command line must not be one that the command reads, under
    the same name, through a symbolic link or as a hard link."""
    if output is None:
        return
    for path in inputs:
        try:
            same = os.path.samefile(output, path)
        except OSError:
            same = False
        if same or os.path.realpath(output) == os.path.realpath(path):
            raise NetlistError(f"{output} is read by this command, so it cannot also be its output (it is {path}); "
                               f"give another file; nothing was run")


def _write(path: Path, text: str) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def _runner(args):
    from .runner import Runner
    build = _build(args) if _held else lock_build(args)
    cache = Path(args.cache).resolve() if args.cache else build / "cache"
    if not args.no_cache:
        writable(cache, "cache folder")
    writable(build / "runs", "run folder")
    runner = Runner(build, workers=args.workers, use_cache=not args.no_cache, cache=cache)
    _made.append(runner)
    return runner


# arcs

def command_arcs(args) -> int:
    from . import kit, logic
    from .netlist import extracted_netlist
    cells = checked_cells(args.cells or first_cells())
    corner = kit.corner(args.corner)
    lock_build(args)
    runner = _runner(args)
    models = kit.model_section(corner)
    totals = [0, 0, 0]
    for cell in cells:
        found = logic.recognise(cell, extracted_netlist(cell), corner, models, runner)
        for output, function in found.functions.items():
            print(f"{cell} {output} = {function}")
        for arc in found.arcs:
            states = ", ".join(f"{s.label()} ({s.sense})" for s in arc.states)
            print(f"  {arc.pin} -> {arc.output}: {arc.timing_sense}; {states}")
        totals[0] += len(found.arcs)
        totals[1] += len(found.groups)
        totals[2] += sum(len(arc.states) for arc in found.arcs)
    print(f"{totals[0]} arcs, {totals[1]} timing groups, {totals[2]} side states")
    return 0


def command_edge(args) -> int:
    from . import characterise, edge, kit
    if args.corner != "tt":
        raise edge.EdgeError(f"the input edge is taken at tt, the corner its polyline serves all corners from; "
                             f"got --corner {args.corner}")
    lock_build(args)
    out = args.out or edge.EDGE_FILE
    writable(out.resolve().parent, "edge folder")
    runner = _runner(args)
    inverter = characterise.cell_context(edge.REFERENCE, kit.corner(args.corner), runner, edge.LINEAR)
    result = edge.generate(runner, inverter)
    edge.write(out, result, inverter)
    tails = result["tails"]
    print(f"80 to 95 % over 20 to 80 % time: rise {tails['rise']:.3f}, fall {tails['fall']:.3f}; "
          f"the polyline {edge.Waveform('shaped', result['points']).tail():.3f}")
    print(f"edge written: {out}")
    return 0


def first_cells() -> list[str]:
    return list(cell_list()["group"][0]["cells"])


# characterise

def _summary_rows(results) -> list[dict]:
    rows = []
    for cell_result in results:
        for r in cell_result.arcs:
            worst = {f"{where}/{model}": item for (where, model), item in r.worst.items()}
            rows.append({
                "arc": r.arc.name, "timing_sense": r.arc.timing_sense, "points": len(r.sampler.points),
                "knots": r.sampler.knots, "stop": r.sampler.reason, "dropped": r.sampler.dropped_count(),
                "negative_delays_kept": r.sampler.negative_count(),
                "table": f"{len(r.table_slews)}x{len(r.table_loads)}", "grid_ratio": round(r.grid_error, 4),
                "written": r.passed,
                "worst": {key: {"what": item["what"], "slew_ns": item["slew"], "load_pf": item["load"],
                                "error_ps": round(item["error_ns"] * 1e3, 3),
                                "error_pct": round(100 * item["error_ns"] / max(abs(item["ngspice"]), 1e-12), 2),
                                "ratio": round(item["ratio"], 4)}
                          for key, item in worst.items()},
            })
    return rows


def measured_misses(arcs, corner: str) -> dict[str, str]:
    """Pending-list key -> error text of every arc and sense that misses."""
    from . import pending
    measured = {}
    for r in arcs:
        for sense in r.missed:
            measured[pending.miss_key(r.arc.cell, corner, r.arc.pin, r.arc.output, sense)] = r.miss_text(sense)
    return measured


def _worst_ratios(r) -> tuple[float, float]:
    held = max(r.worst[("held-out", "surrogate")]["ratio"], r.worst[("held-out", "table")]["ratio"])
    node = max(r.worst[("sampled node", "surrogate")]["ratio"], r.worst[("sampled node", "table")]["ratio"])
    return held, node


def _signal_pins(cell: str) -> tuple[str, ...] | None:
    from .netlist import POWER, extracted_netlist, subckt_ports
    try:
        return tuple(pin for pin in subckt_ports(extracted_netlist(cell), cell) if pin not in POWER)
    except NetlistError:
        return None


def read_pending(path) -> list:
    """The pending list, each project row checked against the cell list, the corners and the
    cells' pins."""
    from . import pending
    from .kit import CORNERS
    rows = pending.read(Path(path))
    pending.check(rows, Path(path), all_cells(), list(CORNERS), _signal_pins)
    return rows


def arcs_against_pending(listed, path, corner: str, arcs: dict, prefix: str = "miss:") -> None:
    from . import pending
    pending.check_arcs(listed, Path(path), corner, arcs, prefix)


def _cells_and_list(args) -> tuple[list[str], list]:
    """The cells to judge (default: the corner's CI sample) and the pending list, read before any run."""
    cells = checked_cells(args.cells or ci_sample(args.corner))
    if not cells:
        raise NetlistError(f"no cells given and no CI sample at {args.corner}")
    return cells, read_pending(args.pending)


def _against_pending(listed, corner: str, cells: list[str], measured: dict) -> int:
    from . import pending
    problems = pending.compare_misses(listed, corner, cells, measured)
    for problem in problems:
        print(f"nudge: {problem}", file=sys.stderr)
    return 1 if problems else 0


def _kept_cells(model_path: Path, lib_path: Path, summary_path: Path, cells: list[str], corner: str,
                inputs) -> tuple[list, list, dict]:
    """The model-file entries, summary rows and capacitances of the cells that an earlier run in
    this build holds and this run does not characterise, so that a run on a few cells adds to the
    library instead of replacing it. Both files are checked before anything is simulated, and a kept
    cell must have been made from the inputs of this run."""
    from . import modelfile, provenance
    for path in (model_path, lib_path, summary_path):
        if path.exists() and not path.is_file():
            raise NetlistError(f"{path} is not a file, so this run could not write it; nothing was run")
    if not model_path.is_file():
        if lib_path.is_file():
            raise NetlistError(f"{lib_path} has no model file beside it, so the cells it holds cannot be kept and "
                               f"this run would replace them; nothing was run (remove it or use another --build)")
        return [], [], {}
    try:
        data = modelfile.load(model_path, corner)
    except modelfile.ModelFileError as error:
        raise NetlistError(f"{error}; this run would replace the cells of that earlier run without reading them, "
                           f"so nothing was run (remove the file or use another --build)") from None
    kept = [cell for cell in data["cells"] if cell["cell"] not in cells]
    if not kept:
        return [], [], {}
    unknown = [cell["cell"] for cell in kept if cell["cell"] not in all_cells()]
    if unknown:
        raise NetlistError(f"{model_path} holds {', '.join(unknown)}, which is not on the cell list "
                           f"{cell_list_path()}; use another --build")
    names = [cell["cell"] for cell in kept]
    stale = {}
    for cell in kept:
        differ = provenance.differences(cell["provenance"], inputs.record(cell["cell"]))
        if differ:
            stale[cell["cell"]] = differ
    if stale:
        listed = "; ".join(f"{name.removeprefix('sky130_fd_sc_hd__')} ({', '.join(parts)})"
                           for name, parts in stale.items())
        raise NetlistError(f"{model_path} holds cells made from other inputs than this run's: {listed}; name them "
                           f"in this run to characterise them again (decks that did not change come from the "
                           f"cache) or use another --build; nothing was run")
    try:
        summary = json.loads(summary_path.read_text())
        rows = [row for row in summary["arcs"] if row["arc"].split("/")[0] in names]
        capacitance = summary["capacitance_pf"]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise NetlistError(f"{summary_path} cannot be read ({error}), so the summary of {', '.join(names)}, which "
                           f"{model_path} keeps from an earlier run, would be lost; nothing was run") from None
    described = {row["arc"].split("/")[0] for row in rows}
    if described != set(names) or not set(names) <= set(capacitance):
        raise NetlistError(f"{summary_path} does not describe every cell that {model_path} keeps from an earlier "
                           f"run ({', '.join(names)}); nothing was run")
    return kept, rows, {name: capacitance[name] for name in names}


def kept_misses(kept: list[dict], corner: str) -> dict[str, str]:
    """Pending-list key -> error text of the misses the model file records for the kept cells."""
    from . import pending
    return {pending.miss_key(cell["cell"], corner, arc["pin"], arc["output"], sense): text
            for cell in kept for arc in cell["arcs"] for sense, text in arc["misses"].items()}


def _held_out_options(args) -> str:
    """The seed and case-file options as the run was given them, for its command lines."""
    seed = "" if args.seed is None else f" --seed {args.seed}"
    return seed if args.cases is None else f"{seed} --cases {args.cases}"


def read_cases(args) -> tuple[Path, list]:
    """The case file of the run's corner and its recorded points, read before anything is simulated.
    Every corner's file must exist, so that deleting it cannot drop the cases it holds."""
    from . import heldout
    path = Path(args.cases) if args.cases else heldout.case_file(args.corner)
    return path, heldout.read(path, all_cells(), True)


def record_misses(path: Path, arcs, run: str, corner: str) -> None:
    from . import characterise, heldout
    for case in heldout.append(path, characterise.new_misses(arcs, run), all_cells(), corner):
        print(f"held-out miss recorded in {path}, commit it: {case.cell} {case.arc} at {case.slew:.6g} ns and "
              f"{case.load:.6g} pF, {case.error}")


def _kept_against_cases(kept: list, cases: list, model_path: Path, case_path: Path) -> None:
    """The recorded cases of the kept cells against their arcs and ranges, and each judged by the
    run that made the cell; a case recorded since would otherwise never keep its arc out."""
    from . import heldout
    heldout.check_arcs(cases, {cell["cell"]: {(arc["pin"], arc["output"]): tuple(arc["bounds"])
                                              for arc in cell["arcs"]} for cell in kept})
    judged = {heldout.point_key(cell["cell"], arc["pin"], arc["output"], point["slew"], point["load"])
              for cell in kept for arc in cell["arcs"] for point in arc.get("held_out", {}).get("points", [])}
    names = {cell["cell"] for cell in kept}
    stale = sorted({case.cell for case in cases if case.cell in names and case.key not in judged})
    if stale:
        raise NetlistError(f"{model_path} holds {', '.join(stale)}, judged before {case_path} recorded points of "
                           f"theirs; name them in this run to judge them again or use another --build; nothing "
                           f"was run")


NETLISTS = {"extracted": "extracted netlists", "schematic": "kit's schematic netlists"}


def _netlist_source(kind: str, build: Path):
    """cell -> the netlist its decks include: the committed extraction, or the kit's schematic
    copied into the build folder."""
    from .netlist import extracted_netlist, write_schematic
    if kind == "extracted":
        return extracted_netlist
    return lambda cell: write_schematic(cell, build / "netlists" / "schematic")


def _netlist_option(args) -> str:
    return "" if args.netlist == "extracted" else f" --netlist {args.netlist}"


def command_characterise(args) -> int:
    from . import characterise, edge, liberty, provenance, surrogate
    from .runner import CpuMeter, ngspice_version
    meter = CpuMeter().start()
    cells, listed = _cells_and_list(args)
    case_path, cases = read_cases(args)
    build = lock_build(args)
    out = writable(build / "lib" / args.corner, "Liberty folder")
    model_path = out / f"effort_{args.corner}.surrogate.json"
    summary_path = out / f"summary_{args.corner}.json"
    waveform = edge.named(args.edge)
    netlist_of = _netlist_source(args.netlist, build)
    inputs = provenance.Inputs(args.corner, args.cap, args.held_out, ngspice_version(), waveform.name, args.seed,
                               netlist_of)
    lib_path = out / f"effort_{args.corner}.lib"
    kept, kept_rows, kept_capacitance = _kept_cells(model_path, lib_path, summary_path, cells, args.corner, inputs)
    _kept_against_cases(kept, cases, model_path, case_path)
    runner = _runner(args)

    def recognised(contexts):
        arcs_against_pending(listed, args.pending, args.corner,
                             {c.cell: [(a.pin, a.output, a.senses) for a in c.logic.arcs] for c in contexts})

    results = characterise.characterise(cells, args.corner, runner, args.cap, args.held_out, waveform=waveform,
                                        recognised=recognised, seed=args.seed, cases=cases,
                                        netlists={cell: netlist_of(cell) for cell in cells})

    # recorded before anything is written, so that a later failure cannot lose a miss
    names = " ".join(cell.removeprefix("sky130_fd_sc_hd__") for cell in cells)
    record_misses(case_path, [r for cell_result in results for r in cell_result.arcs],
                  f"nudge characterise --corner {args.corner} --cap {args.cap} --held-out {args.held_out}"
                  f"{_held_out_options(args)} --edge {args.edge}{_netlist_option(args)} {names}", args.corner)

    # this run's cells with the ones kept, in the order of the cell list
    order = {cell: number for number, cell in enumerate(all_cells())}
    records = {cell: inputs.record(cell) for cell in cells}
    fresh = json.loads(characterise.surrogate_json(results, args.corner, records, waveform))
    model = {**fresh, "cells": sorted(fresh["cells"] + kept, key=lambda cell: order[cell["cell"]])}
    library = [cell["cell"] for cell in model["cells"]]
    comment = (f"Generated by nudge characterise --corner {args.corner} --cap {args.cap} --held-out "
               f"{args.held_out}{_held_out_options(args)} --edge {waveform.name}{_netlist_option(args)} {names}, "
               f"with {ngspice_version().split(' :')[0]} on the {NETLISTS[args.netlist]}. "
               f"Every table is filled from the surrogate fitted to these runs.")
    if kept:
        comment += (" Kept from an earlier run in this build: "
                    + " ".join(cell["cell"].removeprefix("sky130_fd_sc_hd__") for cell in kept) + ".")
    parts = {path: path.with_name(f"{path.name}.part") for path in (model_path, lib_path, summary_path)}
    written = characterise.library_model(model["cells"], args.corner)
    liberty.write_liberty(written, parts[lib_path], comment=comment)
    parts[model_path].write_text(json.dumps(model, indent=1, sort_keys=True) + "\n")

    meter.stop()
    states = sum(len(r.arc.states) for cell_result in results for r in cell_result.arcs)
    rows = _summary_rows(results)
    capacitance = {r.context.cell: {pin: {"rise": v[0], "fall": v[1]} for pin, v in r.capacitance.items()}
                   for r in results}
    capacitance.update(kept_capacitance)
    every_row = sorted(rows + kept_rows, key=lambda row: order[row["arc"].split("/")[0]])
    summary = {"corner": args.corner, "cells": library, "kept_cells": [cell["cell"] for cell in kept],
               "workers": args.workers, "cap": args.cap, "held_out": args.held_out, "seed": args.seed,
               "edge": waveform.name, "netlist": args.netlist,
               "gate": characterise.gate_text(),
               "command": f"nudge characterise --corner {args.corner} --cap {args.cap} --held-out {args.held_out}"
                          f"{_held_out_options(args)} --edge {waveform.name}{_netlist_option(args)} "
                          f"--workers {args.workers} {names}",
               "simulated_decks": runner.simulated, "simulated_rows": runner.rows, "cached_decks": runner.cached,
               **meter.figures(states),
               "numeric_environment": surrogate.numeric_environment(),
               "capacitance_pf": capacitance, "arcs": every_row}
    parts[summary_path].write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")
    _replace_together(parts)

    print()
    print(f"{'arc':40} {'points':>6} {'knots':>5} {'dropped':>7} {'negative':>8} {'table':>5} "
          f"{'held-out worst':>16} {'node worst':>12}  written")
    arcs = [r for cell_result in results for r in cell_result.arcs]
    for row, r in zip(rows, arcs):
        held, node = _worst_ratios(r)
        print(f"{row['arc']:40} {row['points']:>6} {row['knots']:>5} {row['dropped']:>7} "
              f"{row['negative_delays_kept']:>8} {row['table']:>5}{held:>15.2f}x {node:>11.2f}x  "
              f"{'yes' if row['written'] else 'NO'}")
    points = [row["points"] for row in rows]
    print(f"points per arc: median {statistics.median(points)}, worst {max(points)} (cap {args.cap}); "
          f"rows dropped as non-physical: {sum(row['dropped'] for row in rows)}; "
          f"negative delays, kept: {sum(row['negative_delays_kept'] for row in rows)}")
    print(f"held-out and node errors are given as a multiple of the gate ({characterise.gate_text()}, whichever is "
          f"larger)")
    measured = measured_misses(arcs, args.corner)
    for key, text in measured.items():
        print(f"MISS {key}: {text}; the arc is left out of the Liberty")
    earlier = kept_misses(kept, args.corner)
    for key, text in earlier.items():
        print(f"MISS {key}: {text}; kept from an earlier run, the arc is left out of the Liberty")
    print(f"decks simulated {runner.simulated} ({runner.rows} rows), taken from the cache {runner.cached}")
    cost = summary["cpu_seconds"]
    print(f"cost: {states} side states, {cost['ngspice']:.1f} CPU s of ngspice and {cost['python']:.1f} CPU s of "
          f"Python, {summary['cpu_seconds_per_state']:.2f} CPU s per side state; points per arc median "
          f"{statistics.median(points):g}")
    if runner.cached:
        print(f"the {runner.cached} decks taken from the cache cost nothing here, so the cost holds only for a run "
              f"with an empty cache")
    if kept:
        print(f"kept from an earlier run in this build: {', '.join(cell['cell'] for cell in kept)}")
    print(f"Liberty written: {lib_path} ({len(written.cells)} of the {len(library)} cells; a cell with no arc "
          f"within the bound is left out)")

    judged = cells + [cell["cell"] for cell in kept]
    return _against_pending(listed, args.corner, judged, {**measured, **earlier})


def command_verify(args) -> int:
    from . import characterise
    cells, listed = _cells_and_list(args)
    case_path, cases = read_cases(args)
    lock_build(args)
    path = Path(args.model) if args.model else _build(args) / "lib" / args.corner / f"effort_{args.corner}.surrogate.json"
    runner = _runner(args)
    work = characterise.results_from_model(path, cells, args.corner, runner)
    arcs: dict = {}
    for _, r in work:
        arcs.setdefault(r.arc.cell, []).append((r.arc.pin, r.arc.output, r.arc.senses))
    arcs_against_pending(listed, args.pending, args.corner, arcs)
    recorded = sum(len(characterise.cases_of(r, cases)) for _, r in work)
    seed = "" if args.seed is None else f" from seed {args.seed}"
    print(f"verify: {args.held_out} held-out points per arc{seed}, {recorded} recorded cases of {case_path} and every "
          f"sampled node of {len(work)} arcs in {path}")
    characterise.verify(runner, work, args.held_out, seed=args.seed, cases=cases)
    model = f" --model {args.model}" if args.model else ""
    shown = " ".join(cell.removeprefix("sky130_fd_sc_hd__") for cell in cells)
    record_misses(case_path, [r for _, r in work], f"nudge verify --corner {args.corner} --held-out {args.held_out}"
                  f"{_held_out_options(args)}{model} {shown}", args.corner)

    print(f"{'arc':40} {'held-out worst':>16} {'node worst':>12}  verdict")
    for _, r in work:
        held, node = _worst_ratios(r)
        print(f"{r.arc.name:40} {held:>15.2f}x {node:>11.2f}x  {'miss' if r.missed else 'pass'}")
    print(f"errors are given as a multiple of the gate ({characterise.gate_text()}, whichever is larger)")
    measured = measured_misses([r for _, r in work], args.corner)
    for key, text in measured.items():
        print(f"MISS {key}: {text}")
    print(f"decks simulated {runner.simulated}, taken from the cache {runner.cached}")

    return _against_pending(listed, args.corner, cells, measured)


PLAYBACK_COLUMNS = ("playback_worst_pct", "playback_worst_h")


def _kept_effort_rows(table: Path, model, cells: list[str]) -> list:
    """The rows of the effort table that this run does not derive again, with their playback
    columns, checked before anything is simulated. Each must still be what the model file gives,
    or its playback figures would describe another surface."""
    from . import effort
    if table.exists() and not table.is_file():
        raise effort.EffortError(f"{table} is not a file, so this run could not write it; nothing was run")
    if not table.exists():
        return []
    try:
        rows = effort.read_rows(table)
    except effort.EffortError as error:
        raise effort.EffortError(f"{error}; this run would replace the rows of other cells without reading them, "
                                 f"so nothing was run (remove the table or use another --build)") from None
    others = [(entry, extra) for entry, extra in rows if entry.cell not in cells]
    if not others:
        return []
    if any(tuple(extra) != PLAYBACK_COLUMNS for _, extra in others):
        raise effort.EffortError(f"{table} has other columns than {', '.join(PLAYBACK_COLUMNS)} after the effort "
                                 f"figures; remove it or use another --build; nothing was run")
    unknown = sorted({entry.cell for entry, _ in others} - set(all_cells()))
    if unknown:
        raise effort.EffortError(f"{table} holds rows of {', '.join(unknown)}, which is not on the cell list; "
                                 f"remove it or use another --build; nothing was run")
    names = sorted({entry.cell for entry, _ in others})
    try:
        fresh = {entry.key: entry for entry in effort.published(effort.derive(model, names)[1])}
    except effort.EffortError:
        fresh = {}
    stale = sorted({entry.cell for entry, _ in others if fresh.get(entry.key) != entry})
    if stale:
        raise effort.EffortError(f"{table} holds rows of {', '.join(stale)} that the model file no longer gives; "
                                 f"name them in this run or remove the table; nothing was run")
    return others


def command_effort(args) -> int:
    from . import effort, pending
    cells, listed = _cells_and_list(args)
    out = writable(lock_build(args) / "effort", "effort folder")
    corner = args.corner
    model_path = Path(args.model) if args.model else _build(args) / "lib" / corner / f"effort_{corner}.surrogate.json"
    table = out / f"effort_{corner}.csv"
    separate(args.report, model_path, table)
    model = effort.read_model(model_path, corner)
    absent = [cell for cell in cells if cell not in model.capacitance]
    if absent:
        raise effort.EffortError(f"{model_path} does not hold {', '.join(absent)}; run nudge characterise on them")
    slews, entries = effort.derive(model, cells)
    if not entries:
        raise effort.EffortError(f"{model_path} holds no written arc of {', '.join(cells)}, so there is no effort "
                                 f"table to derive or play back")
    entries = effort.published(entries)
    names = " ".join(cell.removeprefix("sky130_fd_sc_hd__") for cell in cells)
    built = "" if str(args.build) == "build" else f"--build {args.build} "
    command = f"nudge {built}effort --corner {corner}{' --playback' if args.playback else ''} {names}"
    print(f"effort: reference slews {1e3 * slews['rise']:.2f} ps rising and {1e3 * slews['fall']:.2f} ps falling; "
          f"{len(entries)} rows from {model_path}")
    kept = _kept_effort_rows(table, model, cells)

    worst, measured, checks = {}, {}, []
    if args.playback:
        from . import characterise, playback, second
        arcs: dict = {}
        for arc in model.arcs:
            if arc.cell in cells:
                arcs.setdefault(arc.cell, []).append((arc.pin, arc.output, ()))
        arcs_against_pending(listed, args.pending, corner, arcs, prefix="le-miss:")
        runner = _runner(args)
        work = characterise.results_from_model(model_path, cells, corner, runner)
        points = playback.playback(runner, work, entries)
        worst = {key: playback.worst(found) for key, found in points.items()}
        measured = playback.arc_misses(points, corner)
        checks = second.checks(runner, model, corner, slews, entries)
        print(f"decks simulated {runner.simulated}, taken from the cache {runner.cached}")

    published = [e for e in entries if pending.effort_miss_key(e.cell, corner, e.pin, e.output) not in measured]
    extra = {e.key: dict(zip(PLAYBACK_COLUMNS, (100 * worst[e.key].error, worst[e.key].h) if e.key in worst
                             else ("not run", "not run"))) for e in published}

    # rows of other cells kept as they were, every cell in the order of the cell list
    order = {cell: number for number, cell in enumerate(all_cells())}
    rows = sorted([(e, extra[e.key]) for e in published] + kept, key=lambda row: order[row[0].cell])
    table.write_text(effort.table_text([e for e, _ in rows], {e.key: values for e, values in rows},
                                       effort.Stamp(model.corner, model.digest)))
    if kept:
        print(f"kept from an earlier run: the rows of {', '.join(sorted({e.cell for e, _ in kept}))}")

    print(f"{'arc':36} {'state':18} {'out':>4} {'tau ps':>7} {'g':>6} {'p':>6} {'slew':>6}  playback")
    for e in entries:
        point = worst.get(e.key)
        played = f"{100 * point.error:+6.1f} % at h = {point.h:g}" if point else "not run"
        print(f"{e.cell + ' ' + e.pin + '-' + e.output:36} {e.state:18} {e.output_edge:>4} "
              f"{e.tau_ps:7.2f} {e.g:6.3f} {e.p:6.3f} {e.slew_term:6.3f}  {played}")
    for check in checks:
        print(f"{check['what']}: ours {check['ours']}, second simulation {check['second']}, "
              f"{100 * check['difference']:+.1f} % (bound {100 * check['bound']:.0f} %), "
              f"{'miss' if check['problem'] else 'pass'}")
    for key, text in measured.items():
        print(f"MISS {key}: {text}; its LE figures are left out of the effort table")
    print(f"effort table written: {table}")
    if args.report:
        from . import effort_report
        report = Path(args.report)
        source = f"the model file of `nudge characterise --corner {corner}` on {names}, with the kit's {corner} models"
        _write(report, effort_report.render(command, source, slews, entries, worst, measured, checks))
        print(f"report written: {report}")

    # without the playback nothing was judged, so the pending list is not compared
    problems = []
    if args.playback:
        problems += pending.compare_misses(listed, corner, cells, measured, prefix="le-miss:")
        outcome: dict = {}
        for check in checks:
            if check["problem"]:
                outcome[check["key"]] = "; ".join(filter(None, [outcome.get(check["key"]), check["problem"]]))
            else:
                outcome.setdefault(check["key"], None)
        problems += pending.compare_checks(listed, outcome)
    for problem in problems:
        print(f"nudge: {problem}", file=sys.stderr)
    return 1 if problems else 0


def command_calc(args) -> int:
    from . import calc, effort
    build = _build(args)
    model_path = Path(args.model) if args.model else build / "lib" / args.corner / f"effort_{args.corner}.surrogate.json"
    table_path = Path(args.effort) if args.effort else build / "effort" / f"effort_{args.corner}.csv"
    separate(args.out, args.netlist, args.spef, model_path, table_path)
    model = effort.read_model(model_path, args.corner)
    entries = effort.read_table(table_path)
    effort.check_stamp(table_path, model)
    design = calc.read_netlist(Path(args.netlist), model)
    caps = calc.spef_loads(design, Path(args.spef))
    calculator = calc.Calculator(design, model, caps, entries)
    slews = None
    if args.input_slew is not None:
        slews = {edge: args.input_slew for edge in ("rise", "fall")}
    found = calc.paths(calculator, slews, args.start, args.end)
    print(calc.render(found))
    if args.out:
        _write(args.out, calc.to_json(design, found))
        print(f"stage table written: {args.out}")
    return 0


def command_chains(args) -> int:
    from . import chains, effort, kit, pending
    listed = read_pending(args.pending)
    build = lock_build(args)
    corner = kit.corner(args.corner)
    model = effort.read_model(build / "lib" / corner.name / f"effort_{corner.name}.surrogate.json", corner.name)
    entries = effort.read_table(build / "effort" / f"effort_{corner.name}.csv")
    effort.check_stamp(build / "effort" / f"effort_{corner.name}.csv", model)
    liberty = build / "lib" / corner.name / f"effort_{corner.name}.lib"
    if not liberty.is_file():
        raise chains.ChainError(f"Liberty not found: {liberty}; run nudge characterise first")
    separate(args.report, liberty, build / "lib" / corner.name / f"effort_{corner.name}.surrogate.json",
             build / "effort" / f"effort_{corner.name}.csv", *Path(args.cases).glob("*"))
    runner = _runner(args)
    result = chains.compare(runner, model, entries, liberty, corner, Path(args.cases))

    for (name, edge), f in result["figures"].items():
        print(f"{name} {edge}: bench {f.bench:.1f} ps, surrogate {100 * f.surrogate_error:+.1f} %, OpenSTA "
              f"{100 * f.sta_error:+.1f} %, logical effort {100 * f.le_error:+.1f} % (slew share "
              f"{100 * f.slew_share:.0f} %, {100 * f.le_error_without_slew:+.1f} % with the slew parts added back)")
    for chain in result["untimed"]:
        print(f"{chain.name}: not timed, {chain.untimed}")
    confirmed = result["confirmed"]
    if confirmed:
        print(f"slew part of {confirmed['chain']} {confirmed['stage'].instance}: {confirmed['ngspice_part_ps']:.2f} ps "
              f"in ngspice, {confirmed['surrogate_part_ps']:.2f} ps from the surrogate")
    for text in result["failed"]:
        print(f"MISS {text}")
    print(f"decks simulated {runner.simulated}, taken from the cache {runner.cached}")
    if args.report:
        built = "" if args.build == "build" else f"--build {args.build} "
        command = f"nudge {built}chains --corner {corner.name} --report {args.report}"
        _write(args.report, chains.render(command, result["timed"], result["untimed"], result["figures"],
                                                   confirmed, result["failed"], model.edge.name))
        print(f"report written: {args.report}")

    problems = [f"{text}; a timed path that misses fails the run and cannot be listed" for text in result["failed"]]
    problems += pending.compare_checks(listed, result["listed"])
    for row in listed:
        if row.key.startswith("chain-miss:") and row.key.endswith(f"/{corner.name}") and row.key not in result["listed"]:
            problems.append(f"{row.key} names no chain of {args.cases} (line {row.line})")
    if len(result["timed"]) < chains.CHAINS_NEEDED:
        problems.append(f"only {len(result['timed'])} chains were timed against the bench, the calculator and "
                        f"OpenSTA; {chains.CHAINS_NEEDED} are needed")
    for problem in problems:
        print(f"nudge: {problem}", file=sys.stderr)
    return 1 if problems else 0


def command_map(args) -> int:
    from . import mapping
    folder = writable(lock_build(args) / "map", "map folder")
    libraries = [Path(path) for path in args.liberty] or mapping.libraries(_build(args))
    for liberty in libraries:
        out = folder / liberty.parent.name
        result = mapping.map_library(liberty, out)
        cells = ", ".join(f"{cell.removeprefix('sky130_fd_sc_hd__')} {count}" for cell, count in result.cells.items())
        print(f"{liberty}: mapped with {sum(result.cells.values())} cells ({cells}); {result.verdict}")
    return 0


def command_report_sampling(args) -> int:
    from . import sampling
    summary = _build(args) / "lib" / args.corner / f"summary_{args.corner}.json"
    if (args.before is None) != (args.time is None):
        raise sampling.SamplingReportError("--before and --time go together: the earlier run's summary, and the "
                                           "time -v output of the earlier run and of this one")
    separate(args.out, summary, *(Path(path) for path in [args.before, *(args.time or [])] if path))
    out = Path(args.out) if args.out else _build(args) / "reports" / f"sampling_{args.corner}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    sampling.write_report(summary, out, args.before, tuple(args.time) if args.time else None)
    print(f"report written: {out}")
    return 0


def command_budget(args) -> int:
    from . import budget, edge, modelfile
    build = lock_build(args)
    report_path = Path(args.signoff_report) if args.signoff_report else build / "signoff" / "effort" / "report.json"
    model_path = build / "lib" / args.corner / f"effort_{args.corner}.surrogate.json"
    separate(args.out, report_path, model_path)
    model = modelfile.load(model_path, args.corner)
    unate, index = {}, {}
    for cell in model["cells"]:
        for arc in cell["arcs"]:
            key = (cell["cell"], arc["pin"], arc["output"])
            unate[key] = len({surface["sense"] for surface in arc["surfaces"]}) == 1
            index[key] = (arc["table"]["index_1"], arc["table"]["index_2"])
    cells = [cell["cell"] for cell in model["cells"]]
    waveform = edge.from_record(model["edge"], str(model_path))
    points = budget.read_points(budget.load_report(report_path), args.corner, cells, unate, waveform.name)
    runner = _runner(args)
    results = []
    for point in points:
        delay, slew = budget.measure(runner, point, args.corner, waveform, index[(point.cell, point.pin, point.output)])
        results.append((point, budget.compare(point, delay, slew)))
    out = Path(args.out) if args.out else build / "reports" / f"budget_{args.corner}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    shown = lambda path: str(path.relative_to(Path.cwd())) if path.is_relative_to(Path.cwd()) else str(path)
    out.write_text(budget.render(results, shown(report_path), shown(build / "lib" / args.corner / f"effort_{args.corner}.lib")))
    print(out.read_text())
    over = [(point, row) for point, rows in results for row in rows if row["ratio"] > 1.0]
    for point, row in over:
        print(f"nudge: our decks differ from signoff's by {row['difference_pct']:+.2f} % ({row['difference_ps']:+.2f} ps) "
              f"in {point.cell} {point.pin}-{point.output} {point.edge} {row['quantity']}, {row['ratio']:.2f} times "
              f"the 1.5 % or 0.5 ps share", file=sys.stderr)
    return 1 if over else 0


def command_compare_models(args) -> int:
    from . import compare
    return compare.main(Path(args.first), Path(args.second))


def _group_cells(name: str) -> list[str]:
    groups = {group["name"]: list(group["cells"]) for group in cell_list()["group"]}
    if name not in groups:
        raise NetlistError(f"the cell list {cell_list_path()} has no group {name!r}; groups: {', '.join(groups)}")
    return groups[name]


def _signoff(configuration: Path, log: Path, *only: str) -> str:
    """The verdict line of one signoff run, which writes its whole output to log."""
    import shutil
    import subprocess
    if shutil.which("signoff") is None:
        raise NetlistError("signoff is not on PATH, so the library cannot be signed off")
    command = ["signoff", "run", str(configuration)] + (["--only", ",".join(only)] if only else [])
    print(f"library: {' '.join(command)}, output in {log}", flush=True)
    done = subprocess.run(command, cwd=repository(), capture_output=True, text=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout + done.stderr)
    lines = [line.strip() for line in done.stdout.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise NetlistError(f"signoff run {configuration} printed no verdict (exit {done.returncode}); see {log}")
    return lines[-1]


def _lib_corners(configuration: Path) -> set[str]:
    try:
        data = tomllib.loads((repository() / configuration).read_text(encoding="utf-8"))
        return {corner["name"] for corner in data.get("corner", []) if corner.get("lib")}
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise NetlistError(f"{configuration} cannot be read ({error})") from None


def _class_rows(csv_path: Path, liberty: Path) -> list[list[str]]:
    from . import reference
    entries = reference.read_entries(csv_path)
    library, _ = reference.read_liberty(liberty)
    senses, tables = reference.read_arcs(library, liberty)
    entries = reference.with_senses(entries, senses, tables, liberty)
    reference.check_own(entries, tables, liberty)
    rows = [[table, sense, str(summary.count), f"{summary.median:.2f}", f"{summary.signed:+.2f}", f"{summary.p90:.2f}",
             f"{summary.worst.error_pct:.2f}"] + [str(count) for count in summary.histogram]
            for (table, sense), summary in reference.class_summaries(entries).items()]
    every = reference.summarise(entries)
    return rows + [["all", "", str(every.count), f"{every.median:.2f}", f"{every.signed:+.2f}", f"{every.p90:.2f}",
                    f"{every.worst.error_pct:.2f}"] + [str(count) for count in every.histogram]]


def command_library(args) -> int:
    from . import library, modelfile
    from .netlist import extracted_netlist
    from .runner import ngspice_version
    from .sampler import CAP
    if args.check:
        return _check_library(args)
    # the signoff configurations name the library's files relative to the repository
    if Path.cwd().resolve() != repository().resolve():
        raise NetlistError(f"nudge library runs from the repository root {repository()}, whose signoff "
                           f"configurations name its build folder")
    if args.group and args.cells:
        raise NetlistError("give a group or cells, not both")
    names = args.cells or (_group_cells(args.group) if args.group else all_cells())
    cells = checked_cells(names, extracted=False)
    corner = args.corner
    listed = read_pending(args.pending)

    # extraction of cells without a committed netlist
    missing = [cell for cell in cells if args.netlist == "extracted" and not extracted_netlist(cell).is_file()]
    if missing:
        from . import extract
        print(f"library: extracting {len(missing)} cells that have no committed netlist", flush=True)
        if extract.main(missing):
            return 1

    # characterisation, effort and signoff
    build = library.folder(corner, args.netlist)
    given = " ".join(cell.removeprefix("sky130_fd_sc_hd__") for cell in args.cells)
    _shared.append(lock_build(argparse.Namespace(build=str(build), command="library")).resolve())
    command = (f"nudge library --corner {corner}{'' if args.netlist == 'extracted' else f' --netlist {args.netlist}'}"
               f"{f' --group {args.group!r}' if args.group else ''} --workers {args.workers}{f' {given}' if given else ''}")
    common = dict(command="library", build=str(build), cache=args.cache or str(Path("build") / "cache"), corner=corner,
                  workers=args.workers, no_cache=False, pending=args.pending)
    code = command_characterise(argparse.Namespace(**common, cap=CAP, held_out=8, seed=None, cases=None,
                                                   edge="shaped", netlist=args.netlist, cells=cells))
    out = build / "lib" / corner
    model_path, lib_path = out / f"effort_{corner}.surrogate.json", out / f"effort_{corner}.lib"
    model = modelfile.load(model_path, corner)
    summary = json.loads((out / f"summary_{corner}.json").read_text())
    held = [cell["cell"] for cell in model["cells"]]
    written = [cell for cell in held if any(row["written"] for row in summary["arcs"] if row["arc"].startswith(cell + "/"))]
    digests = library.cell_groups(lib_path.read_text(), str(lib_path))
    record = library.record_path(corner)
    committed = library.read_record(record) if args.netlist == "extracted" and record.is_file() else None
    if committed is not None and not set(committed.cells) <= set(held):
        return max(code, _compare_digests(held, digests, committed, corner))
    if args.netlist == "extracted" and written:
        report = (repository() / "reports" / f"effort_{corner}.md" if corner not in library.CI_REPORTS
                  else build / "reports" / f"effort_{corner}.md")
        code = max(code, command_effort(argparse.Namespace(**common, playback=True, model=None, report=report,
                                                           cells=written)))

    # signoff fails a pending row under which nothing fails, so the rows of this run's cells go first
    if args.netlist == "extracted":
        wrong = library.run_rows({row.key: row.reason for row in listed}, corner, held, written)
        if wrong:
            for problem in wrong:
                print(f"nudge: {problem}", file=sys.stderr)
            print(f"nudge: edit {args.pending} and run the same command again, which takes every deck from the "
                  f"cache; neither signoff nor the record was run", file=sys.stderr)
            return 1

    # signoff, and the kit comparison of a corner that the library configuration leaves out
    if args.netlist == "extracted":
        verdict = _signoff(library.CONFIGURATION, build / "signoff.log")
        signed = library.CONFIGURATION.stem
    else:
        verdict = None
    measured = corner not in _lib_corners(library.CONFIGURATION) or args.netlist != "extracted"
    if measured:
        configuration = Path("signoff") / (f"reference_{corner}.toml" if args.netlist == "extracted"
                                           else f"reference_{corner}_{args.netlist}.toml")
        _same_cells(configuration, list(digests), lib_path)
        # arcs and liberty too, so that signoff's own simulation of these tables is on record, the
        # report's waveform check has items to read and OpenSTA and Yosys read the Liberty
        said = _signoff(configuration, build / "reference.log", "reference", "arcs", "liberty")
        signed = configuration.stem
        _measured_checks(Path("build") / "signoff" / signed / "report.json", ("arcs", "liberty"))
        source = (f"From `signoff run {configuration} --only reference,arcs,liberty` ({said}), a measurement that "
                  f"gates nothing" + (f": {library.CONFIGURATION} gives corner {corner} no lib."
                                      if args.netlist == "extracted" else "."))
    else:
        source = f"From the reference check of the same signoff run."
    csv_path = Path("build") / "signoff" / signed / "models" / f"reference.{corner}.csv"
    classes = _class_rows(repository() / csv_path, lib_path) if written else []
    if args.netlist != "extracted":
        print(f"library: {said}; a comparison library, signed off by nothing; reference csv {csv_path}")
        return code

    # the record
    misses = kept_misses(model["cells"], corner)
    rows = library.cell_rows(summary, model, digests, misses)
    parts = library.input_parts(corner, held, args.netlist, ngspice_version())
    text = library.render(corner, args.netlist, command,
                          library.git_commit(), args.workers, parts, rows, verdict, classes, source, library.today())
    _write(record, text)
    print(f"library record written: {record}")
    if corner not in library.CI_REPORTS:
        code = max(code, _library_reference(corner, lib_path, csv_path, signed, model_path))

    # the record against the pending list, as CI checks it
    found = library.read_record(record)
    rows_now = {row.key: row.reason for row in read_pending(args.pending)}
    problems = library.problems(found, found.digest, rows_now, ci_sample(corner), all_cells(), _median_limit())
    for problem in problems:
        print(f"nudge: {problem}", file=sys.stderr)
    print(f"library: {verdict}")
    failed = problems or not verdict.startswith(("SIGNOFF PASS", "SIGNOFF OPEN"))
    return max(code, 1 if failed else 0)


def _measured_checks(report: Path, checks: tuple[str, ...]) -> None:
    """The checks of a measurement run other than the reference must pass, or fail only on their
    pending rows; the reference check is what the run measures."""
    try:
        found = json.loads((repository() / report).read_text())["checks"]
        statuses = {name: found[name]["status"] for name in checks}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"{report} does not give the status of {', '.join(checks)} ({error})") from None
    failed = [f"{name} {status}" for name, status in statuses.items() if status not in ("pass", "open")]
    if failed:
        raise NetlistError(f"{report}: {', '.join(failed)}; see its items")


def _compare_digests(held: list[str], digests: dict, committed, corner: str) -> int:
    """A library of fewer cells than the committed record, such as one cell rebuilt on a fresh
    clone, is compared with the record cell by cell; it is neither played back nor signed off,
    and the record stays as it is."""
    from . import library
    from .runner import ngspice_version
    print(f"library: this library holds {len(held)} of the {len(committed.cells)} cells of {committed.path.name}, "
          f"so it is compared with that record cell by cell and the record is left alone")
    fresh = library.input_digest(library.input_parts(corner, list(committed.cells), "extracted", ngspice_version()))
    if fresh != committed.digest:
        print(f"library: the inputs differ from the ones {committed.path.name} was made from, so its digests need "
              f"not match")
    differ = []
    for cell in held:
        if cell not in committed.digests:
            print(f"library: {cell}: not written in {committed.path.name}")
        elif digests.get(cell) != committed.digests[cell]:
            differ.append(cell)
            print(f"nudge: {cell} at {corner}: the sha256 of its cell group, {digests.get(cell, 'none (not written)')}, "
                  f"differs from the {committed.digests[cell]} of {committed.path.name}", file=sys.stderr)
        else:
            print(f"library: {cell}: the sha256 of its cell group equals the one in {committed.path.name}")
    return 1 if differ else 0


def _same_cells(configuration: Path, cells: list[str], liberty: Path) -> None:
    """A measurement configuration must list exactly the cells of the Liberty it names, since
    signoff judges only the cells listed."""
    try:
        data = tomllib.loads((repository() / configuration).read_text(encoding="utf-8"))
        listed = list(data["library"]["cells"])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise NetlistError(f"{configuration} cannot be read ({type(error).__name__}: {error})") from None
    if sorted(listed) != sorted(cells):
        only = sorted(set(cells) - set(listed))
        extra = sorted(set(listed) - set(cells))
        raise NetlistError(f"{configuration} does not list the cells of {liberty}: "
                           + "; ".join(filter(None, [only and f"not listed {', '.join(only)}",
                                                     extra and f"not in the Liberty {', '.join(extra)}"])))


def _library_reference(corner: str, lib_path: Path, csv_path: Path, signed: str, model_path: Path) -> int:
    """reports/reference_CORNER.md of a corner whose reference report CI does not write, with the
    comparison library on the kit's schematic netlists beside it, which must be built first by the
    same code from the same kit."""
    from . import library, modelfile, provenance, reference
    second = library.folder(corner, "schematic") / "lib" / corner / f"effort_{corner}.lib"
    second_model = second.with_name(f"effort_{corner}.surrogate.json")
    second_csv = Path("build") / "signoff" / f"reference_{corner}_schematic" / "models" / f"reference.{corner}.csv"
    if not second.is_file() or not second_model.is_file() or not second_csv.is_file():
        raise NetlistError(f"the comparison library at {corner} is not built ({second} or its reference csv is "
                           f"missing); run make library CORNER={corner} NETLIST=schematic first")
    ours = {cell["cell"]: cell["provenance"] for cell in modelfile.load(model_path, corner)["cells"]}
    theirs = {cell["cell"]: cell["provenance"] for cell in modelfile.load(second_model, corner)["cells"]}
    if sorted(ours) != sorted(theirs):
        raise NetlistError(f"{second_model} holds other cells than {model_path}; build the comparison library of "
                           f"the same cells")
    stale = {cell: [text for part, text in provenance.PARTS.items()
                    if part != "netlist" and ours[cell].get(part) != theirs[cell].get(part)] for cell in ours}
    stale = {cell: parts for cell, parts in stale.items() if parts}
    if stale:
        listed = "; ".join(f"{cell} ({', '.join(parts)})" for cell, parts in stale.items())
        raise NetlistError(f"the comparison library {second} was made from other inputs than ours: {listed}; run "
                           f"make library CORNER={corner} NETLIST=schematic again")
    args = argparse.Namespace(
        build=Path("build"), corner=corner, csv=csv_path, liberty=lib_path,
        signoff_report=Path("build") / "signoff" / signed / "report.json", limits=None, kit_liberty=None,
        kit_netlist=None, netlists=None, model=None, configuration=Path("signoff") / f"{signed}.toml",
        output=repository() / "reports" / f"reference_{corner}.md", second_liberty=second, second_csv=second_csv,
        second_report=second_csv.parent.parent / "report.json")
    return reference.run(args)


def _median_limit() -> float:
    from . import reference
    return reference.read_limit(repository() / "signoff" / "effort.limits.toml")


def _check_library(args) -> int:
    from . import library
    from .kit import CORNERS
    from .runner import ngspice_version
    rows = {row.key: row.reason for row in read_pending(args.pending)}
    found = []
    for corner in CORNERS:
        record = library.read_record(library.record_path(corner))
        if record.corner != corner or record.netlist != "extracted":
            raise library.LibraryError(f"{record.path}: the record is of corner {record.corner} on the "
                                       f"{record.netlist} netlists")
        fresh = library.input_digest(library.input_parts(corner, list(record.cells), record.netlist,
                                                         ngspice_version()))
        problems = library.problems(record, fresh, rows, ci_sample(corner), all_cells(), _median_limit())
        state = "equal to the record's" if fresh == record.digest else "differs from the record's"
        print(f"library record {record.path.name}: {len(record.written)} of {len(record.cells)} cells written; "
              f"input digest {fresh[:12]} {state}; {len(problems)} problems")
        found += problems
    for problem in found:
        print(f"nudge: {problem}", file=sys.stderr)
    return 1 if found else 0


def command_extract(args) -> int:
    from . import extract
    argv = (["--check"] if args.check else []) + checked_cells(args.cells, extracted=False)
    return extract.main(argv)


def command_report_reference(args) -> int:
    from . import reference
    args.build = _build(args)
    return reference.run(args)


# option values

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"nudge: {message} (see {self.prog} --help)\n")


def _whole(text: str) -> int:
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None


WORKERS_PER_CORE = 4


def worker_count(text: str) -> int:
    value = _whole(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"at least 1 worker is needed, got {value}")
    most = WORKERS_PER_CORE * (os.cpu_count() or 1)
    if value > most:
        raise argparse.ArgumentTypeError(f"{value} workers is more than {most}, {WORKERS_PER_CORE} for each of this "
                                         f"machine's {os.cpu_count() or 1} cores; each worker runs one single-threaded "
                                         f"ngspice, so more would only queue")
    return value


def _path_problem(text: str) -> str | None:
    """Why the system cannot take this path, or None."""
    try:
        os.stat(os.path.abspath(text))
    except OSError as error:
        if error.errno == errno.ENAMETOOLONG:
            return f"the path {text[:60]}... is longer than this system allows"
        if error.errno == errno.ELOOP:
            return f"{text} is a loop of symbolic links"
    return None


def folder_name(text: str) -> str:
    # an empty name would make the working folder the build, and write into it
    if not text.strip():
        raise argparse.ArgumentTypeError("a folder name must not be empty")
    problem = _path_problem(text)
    if problem:
        raise argparse.ArgumentTypeError(problem)
    if Path(text).exists() and not Path(text).is_dir():
        raise argparse.ArgumentTypeError(f"{text} is a file, not a folder")
    return text


def output_file(text: str) -> Path:
    problem = _path_problem(text)
    if problem:
        raise argparse.ArgumentTypeError(problem)
    path = Path(text)
    if path.is_dir():
        raise argparse.ArgumentTypeError(f"{text} is a folder; give the file to write")
    if path.parent.exists() and not path.parent.is_dir():
        raise argparse.ArgumentTypeError(f"{path.parent} is not a folder, so {text} cannot be written")
    return path


# one point for each interval of the largest regular table, 17 x 17
HELD_OUT_LIMIT = 16 * 16


def held_out_count(text: str) -> int:
    value = _whole(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"the held-out check needs at least 1 point per arc, got {value}")
    if value > HELD_OUT_LIMIT:
        raise argparse.ArgumentTypeError(f"at most {HELD_OUT_LIMIT} held-out points per arc, one for each interval "
                                         f"of the largest regular table, got {value}")
    return value


def seed_number(text: str) -> int:
    value = _whole(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"a seed is a whole number of 0 or more, got {value}")
    return value


def point_cap(text: str) -> int:
    from .sampler import SEED
    value = _whole(text)
    seed = len(SEED) ** 2
    if value < seed:
        raise argparse.ArgumentTypeError(f"the cap must be at least {seed}, the {len(SEED)}x{len(SEED)} seed "
                                         f"grid every arc starts with, got {value}")
    return value


def slew_ns(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of ns") from None
    if not value > 0 or value == float("inf"):
        raise argparse.ArgumentTypeError(f"an input slew must be a positive number of ns, got {text}")
    return value


def corner_name(text: str) -> str:
    from .kit import CORNERS
    if text not in CORNERS:
        raise argparse.ArgumentTypeError(f"unknown corner {text!r}; known corners: {', '.join(CORNERS)}")
    return text


# errors

ERRORS = {
    "budget": "BudgetError",
    "cache": "CacheError",
    "calc": "CalcError",
    "chains": "ChainError",
    "characterise": "CharacteriseError",
    "decks": "DeckError",
    "edge": "EdgeError",
    "heldout": "HeldOutError",
    "effort": "EffortError",
    "kit": "KitError",
    "library": "LibraryError",
    "liberty": "LibertyError",
    "logic": "LogicError",
    "mapping": "MappingError",
    "modelfile": "ModelFileError",
    "netlist": "NetlistError",
    "pending": "PendingError",
    "playback": "PlaybackError",
    "reference": "ReportError",
    "runner": "SimulationError",
    "second": "SecondError",
    "spef": "SpefError",
    "sta": "StaError",
    "sampling": "SamplingReportError",
    "surrogate": "FitError",
}


def _project_errors() -> tuple:
    # Only a loaded module can have raised its error, so none is imported here;
    # characterise and surrogate take 5 s to import.
    loaded = {module: sys.modules.get(f"{__package__}.{module}") for module in ERRORS}
    return tuple(getattr(loaded[module], name) for module, name in ERRORS.items() if loaded[module])


# command line

def parser() -> Parser:
    from . import edge, reference
    from .sampler import CAP
    top = Parser(prog="nudge", description="cell characteriser and path-delay estimator")
    top.add_argument("--build", type=folder_name, default=os.environ.get("NUDGE_BUILD") or "build",
                     help="build folder (default: $NUDGE_BUILD, else build)")
    top.add_argument("--cache", type=folder_name, default=None, help="ngspice result cache (default: BUILD/cache)")
    commands = top.add_subparsers(dest="command", required=True)

    def model_option(sub):
        sub.add_argument("--model", default=None,
                         help="model file (default: BUILD/lib/CORNER/effort_CORNER.surrogate.json)")

    def pending_option(sub, rows):
        sub.add_argument("--pending", default=str(repository() / "signoff" / "pending"),
                         help=f"list of unmet figures whose {rows} must match the measured misses")

    def held_out_options(sub):
        sub.add_argument("--seed", type=seed_number, default=None,
                         help="draw the held-out points from this seed instead of the arc name's fixed seed")
        sub.add_argument("--cases", type=output_file, default=None,
                         help="held-out points that have missed, simulated on every run and extended with new "
                              "misses (default: tests/cases/heldout/CORNER.toml)")

    def simulating(sub):
        sub.add_argument("--corner", type=corner_name, default="tt")
        sub.add_argument("--workers", type=worker_count, default=os.cpu_count() or 1)
        sub.add_argument("--no-cache", action="store_true", help="simulate every deck afresh")

    sub = commands.add_parser("extract", help="re-extract cells with Magic and compare them with netgen")
    sub.add_argument("--check", action="store_true", help="fail when a fresh netlist differs from the committed one")
    sub.add_argument("cells", nargs="*")
    sub.set_defaults(function=command_extract)

    sub = commands.add_parser("edge", help="the input edge of the table decks, from a simulated inv_1 chain at "
                              "fanout 4")
    simulating(sub)
    sub.add_argument("--out", type=output_file, default=None, help="file to write (default: decks/edge.toml)")
    sub.set_defaults(function=command_edge)

    sub = commands.add_parser("arcs", help="truth tables, functions, arcs and side states")
    simulating(sub)
    sub.add_argument("cells", nargs="*")
    sub.set_defaults(function=command_arcs)

    sub = commands.add_parser("characterise", help="sample, fit, verify and write Liberty")
    simulating(sub)
    sub.add_argument("--cap", type=point_cap, default=CAP, help="point cap per arc")
    sub.add_argument("--held-out", type=held_out_count, default=8, help="held-out points per arc")
    held_out_options(sub)
    sub.add_argument("--edge", choices=edge.SHAPES, default="shaped",
                     help="input edge of every table deck: the polyline of decks/edge.toml, or a linear ramp "
                          "for comparison")
    sub.add_argument("--netlist", choices=tuple(NETLISTS), default="extracted",
                     help="netlist of every deck: the committed extraction, or the kit's schematic SPICE netlist "
                          "(for the comparison against the kit; such a library is not signed off)")
    pending_option(sub, "miss rows")
    sub.add_argument("cells", nargs="*")
    sub.set_defaults(function=command_characterise)

    sub = commands.add_parser("verify", help="held-out points and sampled nodes of a model file against ngspice")
    simulating(sub)
    sub.add_argument("--held-out", type=held_out_count, default=8, help="held-out points per arc")
    held_out_options(sub)
    model_option(sub)
    pending_option(sub, "miss rows")
    sub.add_argument("cells", nargs="*")
    sub.set_defaults(function=command_verify)

    sub = commands.add_parser("effort", help="logical effort g, p and tau per arc, state and output edge from a model "
                              "file, and its playback against ngspice")
    simulating(sub)
    sub.add_argument("--playback", action="store_true",
                     help="simulate 1, 2, 4 and 8 times C_in at the reference slews (10 %% bound) and the second "
                          "simulations of tau, the slew term and three pin capacitances")
    model_option(sub)
    sub.add_argument("--report", type=output_file, default=None, help="also write the Markdown copy here")
    pending_option(sub, "le-miss rows and second-simulation keys")
    sub.add_argument("cells", nargs="*")
    sub.set_defaults(function=command_effort)

    sub = commands.add_parser("calc", help="stage and path delays of a gate-level netlist from the surrogate and "
                              "from logical effort")
    sub.add_argument("netlist", help="flat gate-level Verilog netlist of characterised cells")
    sub.add_argument("--spef", required=True, help="lumped capacitance of every net")
    sub.add_argument("--corner", type=corner_name, default="tt")
    sub.add_argument("--input-slew", type=slew_ns, default=None,
                     help="input transition of the primary inputs in ns (default: the reference slew of each edge)")
    model_option(sub)
    sub.add_argument("--effort", default=None, help="effort table (default: BUILD/effort/effort_CORNER.csv)")
    sub.add_argument("--out", type=output_file, default=None, help="also write the stages and paths as JSON here")
    sub.add_argument("--from", dest="start", default=None, help="time only the paths from this primary input")
    sub.add_argument("--to", dest="end", default=None, help="time only the paths to this primary output")
    sub.set_defaults(function=command_calc)

    sub = commands.add_parser("chains", help="the chains of tests/cases/chains against a transistor-level bench, "
                              "timed by the calculator and OpenSTA")
    simulating(sub)
    sub.add_argument("--cases", default=str(repository() / "tests" / "cases" / "chains"),
                     help="folder of chain netlists, each NAME.v with NAME.spef")
    sub.add_argument("--report", type=output_file, default=None, help="also write the Markdown report here")
    pending_option(sub, "chain-miss rows of chains that are not timed")
    sub.set_defaults(function=command_chains)

    sub = commands.add_parser("map", help="map the small adder-and-mux design with Yosys on every written Liberty "
                              "and prove it equal to the RTL")
    sub.add_argument("liberty", nargs="*", help="Liberty files (default: every BUILD/lib/*/effort_*.lib)")
    sub.set_defaults(function=command_map)

    sub = commands.add_parser("report-sampling", help="points, dropped rows and held-out worst per arc from the "
                              "summary of nudge characterise")
    sub.add_argument("--corner", type=corner_name, default="tt")
    sub.add_argument("--out", type=output_file, default=None,
                     help="report file (default: BUILD/reports/sampling_CORNER.md)")
    sub.add_argument("--before", default=None, help="summary of an earlier run of the same cells, for a side-by-side "
                     "section")
    sub.add_argument("--time", nargs=2, metavar=("EARLIER", "THIS"), default=None,
                     help="the time -v output of the earlier run and of this one")
    sub.set_defaults(function=command_report_sampling)

    sub = commands.add_parser("budget", help="three points of signoff's arcs check through our own decks, against "
                              "the 1.5 %% or 0.5 ps share")
    simulating(sub)
    sub.add_argument("--signoff-report", default=None, help="signoff report.json (default: BUILD/signoff/effort/report.json)")
    sub.add_argument("--out", type=output_file, default=None,
                     help="report file (default: BUILD/reports/budget_CORNER.md)")
    sub.set_defaults(function=command_budget)

    sub = commands.add_parser("library", help="characterise the library (every cell, a group or named cells) at one "
                              "corner, play back its effort, sign it off and write reports/library_CORNER.md")
    simulating(sub)
    sub.add_argument("--group", default=None, help="a group of the cell list, such as 'hd buffers'")
    sub.add_argument("--netlist", choices=tuple(NETLISTS), default="extracted",
                     help="the kit's schematic builds a comparison library in build/library/CORNER-schematic, "
                          "judged only by the reference check")
    sub.add_argument("--check", action="store_true",
                     help="compare every corner's record with the inputs as they stand and with the pending list; "
                          "simulates nothing")
    pending_option(sub, "library rows")
    sub.add_argument("cells", nargs="*")
    sub.set_defaults(function=command_library)

    sub = commands.add_parser("compare-models", help="two model files: decisions exactly, written values "
                              "within 1e-6 relative")
    sub.add_argument("first")
    sub.add_argument("second")
    sub.set_defaults(function=command_compare_models)

    sub = commands.add_parser("report-reference", help="per-class errors against the kit from signoff's reference csv",
                              description=reference.DESCRIPTION)
    sub.add_argument("--build", type=folder_name, default=argparse.SUPPRESS, help="build folder, as nudge --build")
    reference.add_options(sub, corner=corner_name, output=output_file)
    sub.set_defaults(function=command_report_reference)
    return top


def _interrupt(number, frame):
    # Stop every runner before the KeyboardInterrupt unwinds, so that queued decks are not
    # started and a deck that ngspice gave up on is not filed as a simulator failure.
    running = sys.modules.get(f"{__package__}.runner")
    if running is not None:
        running.stop_all()
    raise KeyboardInterrupt


def main(argv=None) -> int:
    previous = signal.signal(signal.SIGINT, _interrupt)
    try:
        args = parser().parse_args(argv)
        return args.function(args)
    except KeyboardInterrupt:
        cached = any(runner.cache is not None for runner in _made)
        print(f"nudge: interrupted{'; the ngspice runs that finished stay in the cache' if cached else ''}",
              file=sys.stderr)
        return 130
    except _project_errors() as error:
        print(f"nudge: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"nudge: {error}", file=sys.stderr)
        return 1
    finally:
        _release()
        _made.clear()
        signal.signal(signal.SIGINT, previous)


if __name__ == "__main__":
    sys.exit(main())
