import json
import os
import subprocess
import sys

import numpy as np
import pytest

from nudge import characterise, cli, liberty, provenance, runner
from nudge.edge import LINEAR
from nudge.characterise import ArcResult, CellResult
from nudge.logic import NEGATIVE, Arc, State
from nudge.sampler import CAP

CELL = "sky130_fd_sc_hd__inv_1"
KEY = f"miss:{CELL}/tt/A-Y/negative_unate"


class Sampler:
    points = [(0, 0)] * 9
    knots = 0
    reason = "point cap"

    def dropped_count(self):
        return 0

    def negative_count(self):
        return 1


class Context:
    cell = CELL


def fake_results(ratio):
    result = ArcResult(Arc(CELL, "A", "Y", [State((), NEGATIVE)]), Sampler())
    result.table_slews, result.table_loads = np.array([0.01, 1.5]), np.array([0.0005, 0.16])
    item = {"sense": NEGATIVE, "ratio": ratio, "what": "input rise, delay", "error_ns": 0.003 * ratio,
            "ngspice": 0.05, "slew": 0.2, "load": 0.01, "where": "held-out", "model": "surrogate"}
    result.held_out = [item]
    result.worst = {(where, model): item for where in ("held-out", "sampled node") for model in ("surrogate", "table")}
    return [CellResult(Context(), [result], {"A": (0.0024, 0.0023)})]


@pytest.fixture
def characterised(monkeypatch, tmp_path):
    def run(ratio, listed):
        monkeypatch.setattr(characterise, "characterise", lambda *args, **kwargs: fake_results(ratio))
        monkeypatch.setattr(characterise, "library_model", lambda cells, corner: liberty.LibraryModel("probe", None, None, []))
        monkeypatch.setattr(characterise, "surrogate_json", lambda results, corner, records, waveform: '{"cells": []}\n')
        monkeypatch.setattr(liberty, "write_liberty", lambda model, path, comment=None: path.write_text(""))
        monkeypatch.setattr(runner, "ngspice_version", lambda: "ngspice-45 : test")
        pending = tmp_path / "pending"
        pending.write_text(f"{KEY}  measured miss\n" if listed else "# nothing listed\n")
        cases = tmp_path / "cases.toml"
        cases.write_text("")
        return cli.main(["--build", str(tmp_path / "build"), "characterise", "--workers", "1",
                         "--pending", str(pending), "--cases", str(cases), "inv_1"])
    return run


def test_unlisted_miss_fails(characterised, capsys):
    assert characterised(1.01, listed=False) == 1
    captured = capsys.readouterr()
    assert f"MISS {KEY}" in captured.out
    assert "misses and is not listed" in captured.err


def test_listed_miss_passes(characterised):
    assert characterised(1.01, listed=True) == 0


def test_listed_miss_that_now_passes_fails(characterised, capsys):
    assert characterised(0.99, listed=True) == 1
    assert "now passes" in capsys.readouterr().err


def test_nothing_listed_and_nothing_missed_passes(characterised):
    assert characterised(0.99, listed=False) == 0


def stubbed_run(monkeypatch, tmp_path, characterised, *options) -> int:
    """nudge characterise inv_1 with the characterisation and the writers stubbed."""
    monkeypatch.setattr(characterise, "characterise", characterised)
    monkeypatch.setattr(characterise, "library_model", lambda cells, corner: liberty.LibraryModel("probe", None, None, []))
    monkeypatch.setattr(characterise, "surrogate_json", lambda results, corner, records, waveform: '{"cells": []}\n')
    monkeypatch.setattr(liberty, "write_liberty", lambda model, path, comment=None: path.write_text(""))
    monkeypatch.setattr(runner, "ngspice_version", lambda: "ngspice-45 : test")
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")
    return cli.main(["--build", str(tmp_path / "build"), "characterise", "--workers", "1", "--pending", str(pending),
                     *options, "inv_1"])


def test_cost_of_the_run(monkeypatch, tmp_path, capsys):
    from test_runner import BURN

    def burning(*args, **kwargs):
        subprocess.run([sys.executable, "-S", "-c", BURN], check=True)
        results = fake_results(0.5)
        results[0].arcs[0].arc.states.append(State((("B", 1),), NEGATIVE))
        return results

    assert stubbed_run(monkeypatch, tmp_path, burning) == 0

    summary = json.loads((tmp_path / "build" / "lib" / "tt" / "summary_tt.json").read_text())
    cpu = summary["cpu_seconds"]
    assert summary["side_states"] == 2
    assert 0.25 < cpu["ngspice"] < 0.6
    assert summary["cpu_seconds_per_state"] == pytest.approx((cpu["ngspice"] + cpu["python"]) / 2, abs=1e-3)
    assert (summary["simulated_decks"], summary["simulated_rows"], summary["cached_decks"]) == (0, 0, 0)
    assert (f"cost: 2 side states, {cpu['ngspice']:.1f} CPU s of ngspice and {cpu['python']:.1f} CPU s of Python, "
            f"{summary['cpu_seconds_per_state']:.2f} CPU s per side state; points per arc median 9\n"
            in capsys.readouterr().out)


def test_missing_pending_list_fails_before_any_run(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(characterise, "characterise", lambda *args, **kwargs: pytest.fail("ran without a list"))
    code = cli.main(["--build", str(tmp_path), "characterise", "--pending", str(tmp_path / "none"), "inv_1"])
    assert code == 1
    assert "pending list not found" in capsys.readouterr().err


# nudge verify

@pytest.fixture
def verify_run(monkeypatch, tmp_path):
    def run(ratio, pending_text):
        results = fake_results(ratio)
        arc = results[0].arcs[0]
        monkeypatch.setattr(characterise, "results_from_model", lambda path, cells, corner, runner: [(None, arc)])
        monkeypatch.setattr(characterise, "verify", lambda runner, work, count, **options: None)
        pending = tmp_path / "pending"
        if pending_text is not None:
            pending.write_text(pending_text)
        cases = tmp_path / "cases.toml"
        cases.write_text("")
        return cli.main(["--build", str(tmp_path / "build"), "verify", "--workers", "1",
                         "--pending", str(pending), "--cases", str(cases), "inv_1"])
    return run


def test_verify_fails_on_an_unlisted_miss_and_names_it(verify_run, capsys):
    assert verify_run(1.01, "# nothing listed\n") == 1
    captured = capsys.readouterr()
    assert f"MISS {KEY}: 3.03 ps" in captured.out
    assert f"{KEY} misses and is not listed" in captured.err


def test_verify_fails_on_a_listed_miss_that_passes(verify_run, capsys):
    assert verify_run(0.99, f"{KEY}  3.03 ps at 0.2 ns\n") == 1
    assert "now passes" in capsys.readouterr().err


def test_verify_passes_when_the_list_agrees(verify_run):
    assert verify_run(1.01, f"{KEY}  3.03 ps at 0.2 ns\n") == 0
    assert verify_run(0.99, "# nothing listed\n") == 0


def test_verify_fails_without_a_pending_list(verify_run, capsys):
    assert verify_run(0.99, None) == 1
    assert "pending list not found" in capsys.readouterr().err


def test_verify_fails_on_a_garbled_pending_list(verify_run, capsys):
    assert verify_run(0.99, "miss-without-a-reason\n") == 1
    assert "a row is a key" in capsys.readouterr().err


def test_verify_fails_without_a_model_file(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")
    code = cli.main(["--build", str(tmp_path / "build"), "verify", "--pending", str(pending), "inv_1"])
    assert code == 1
    assert "model file not found" in capsys.readouterr().err


def test_verify_refuses_a_miss_row_of_the_other_sense_before_any_held_out_deck(verify_run, monkeypatch, capsys):
    monkeypatch.setattr(characterise, "verify", lambda runner, work, count, **options: pytest.fail("held-out decks ran"))
    assert verify_run(1.01, f"miss:{CELL}/tt/A-Y/positive_unate  3.03 ps\n") == 1
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 1 and "pending:1" in err[0] and "the arc A-Y of sky130_fd_sc_hd__inv_1 is negative_unate" in err[0]


class Logic:
    arcs = [Arc(CELL, "A", "Y", [State((), NEGATIVE)])]


class Recognised:
    cell = CELL
    logic = Logic()


def test_characterise_refuses_a_miss_row_of_an_arc_the_cell_lacks_before_sampling(monkeypatch, tmp_path, capsys):
    def characterised(cells, corner, runner, cap, held_out, waveform, recognised, **options):
        recognised([Recognised()])
        pytest.fail("sampling went on")

    monkeypatch.setattr(characterise, "characterise", characterised)
    monkeypatch.setattr(runner, "ngspice_version", lambda: "ngspice-45 : test")
    pending = tmp_path / "pending"
    pending.write_text(f"miss:{CELL}/tt/Y-A/negative_unate  3.03 ps\n")
    code = cli.main(["--build", str(tmp_path / "build"), "characterise", "--workers", "1", "--pending", str(pending),
                     "inv_1"])
    err = capsys.readouterr().err.splitlines()
    assert code == 1
    assert len(err) == 1 and "pending:1" in err[0] and "has no arc Y-A (its arcs: A-Y)" in err[0]
    assert not (tmp_path / "build" / "lib" / "tt" / "effort_tt.lib").exists()


# a run on some cells adds to the build's library

VERSION = "ngspice-45 : test"


def earlier_run(build, cells=("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_4"), change=None):
    """A build whose model file and summary hold the cells, made from this checkout's inputs."""
    from test_effort_cli import model_data
    folder = build / "lib" / "tt"
    folder.mkdir(parents=True)
    data = model_data(cells)
    inputs = provenance.Inputs("tt", CAP, 8, VERSION, "shaped")
    for cell in data["cells"]:
        cell["provenance"] = inputs.record(cell["cell"])
        if change:
            change(cell)
    (folder / "effort_tt.surrogate.json").write_text(json.dumps(data))
    rows = [{"arc": f"{cell}/A-Y", "points": 49} for cell in cells]
    capacitance = {cell: {"A": {"rise": 0.0023, "fall": 0.0021}} for cell in cells}
    (folder / "summary_tt.json").write_text(json.dumps({"cells": list(cells), "arcs": rows,
                                                         "capacitance_pf": capacitance}))
    return folder


@pytest.fixture
def added(monkeypatch, tmp_path):
    from test_effort_cli import model_data

    def run(fresh_cell=CELL, pending_text=None):
        fresh = model_data([fresh_cell])
        fresh["cells"][0]["capacitance"]["A"]["rise"] = 0.0031
        monkeypatch.setattr(characterise, "characterise", lambda *args, **kwargs: fake_results(0.5))
        monkeypatch.setattr(characterise, "surrogate_json", lambda results, corner, records, waveform: json.dumps(fresh))
        monkeypatch.setattr(runner, "ngspice_version", lambda: VERSION)
        pending = tmp_path / "pending"
        pending.write_text(pending_text or "# nothing listed\n")
        return cli.main(["--build", str(tmp_path / "build"), "characterise", "--workers", "1",
                         "--pending", str(pending), fresh_cell.removeprefix("sky130_fd_sc_hd__")])
    return run


def test_characterising_one_cell_keeps_the_others(added, tmp_path, capsys):
    folder = earlier_run(tmp_path / "build")
    kept = json.loads((folder / "effort_tt.surrogate.json").read_text())["cells"][1]
    assert added() == 0
    model = json.loads((folder / "effort_tt.surrogate.json").read_text())
    assert [cell["cell"] for cell in model["cells"]] == [CELL, "sky130_fd_sc_hd__nand2_4"]
    assert model["cells"][0]["capacitance"]["A"]["rise"] == 0.0031
    assert model["cells"][1] == kept
    text = (folder / "effort_tt.lib").read_text()
    assert text.splitlines()[0].endswith("Kept from an earlier run in this build: nand2_4. */")
    assert 'cell ("sky130_fd_sc_hd__inv_1")' in text and 'cell ("sky130_fd_sc_hd__nand2_4")' in text
    summary = json.loads((folder / "summary_tt.json").read_text())
    assert summary["kept_cells"] == ["sky130_fd_sc_hd__nand2_4"]
    assert [row["arc"] for row in summary["arcs"]] == [f"{CELL}/A-Y", "sky130_fd_sc_hd__nand2_4/A-Y"]
    assert "kept from an earlier run in this build: sky130_fd_sc_hd__nand2_4" in capsys.readouterr().out


def test_a_cell_listed_later_goes_after_in_the_library(added, tmp_path):
    folder = earlier_run(tmp_path / "build", cells=("sky130_fd_sc_hd__nand2_4",))
    assert added(CELL) == 0
    model = json.loads((folder / "effort_tt.surrogate.json").read_text())
    assert [cell["cell"] for cell in model["cells"]] == [CELL, "sky130_fd_sc_hd__nand2_4"]


def test_the_same_cells_again_keep_nothing(added, tmp_path):
    folder = earlier_run(tmp_path / "build", cells=(CELL,))
    assert added() == 0
    assert json.loads((folder / "summary_tt.json").read_text())["kept_cells"] == []
    assert "Kept" not in (folder / "effort_tt.lib").read_text().splitlines()[0]


@pytest.mark.parametrize("damage, words", [
    (lambda folder: (folder / "effort_tt.surrogate.json").write_text('{"corner": "tt"'), "not a model file"),
    (lambda folder: (folder / "summary_tt.json").unlink(), "cannot be read"),
    (lambda folder: (folder / "summary_tt.json").write_text('{"arcs": [], "capacitance_pf": {}}'),
     "does not describe every cell"),
])
def test_an_earlier_run_that_cannot_be_read_stops_before_any_run(damage, words, monkeypatch, tmp_path, capsys):
    damage(earlier_run(tmp_path / "build"))
    line = refused_before_any_run(monkeypatch, tmp_path, capsys)
    assert words in line and "nothing was run" in line


def refused_before_any_run(monkeypatch, tmp_path, capsys) -> str:
    """The one error line of characterise inv_1 on the build, which must stop before sampling."""
    monkeypatch.setattr(characterise, "characterise", lambda *args, **kwargs: pytest.fail("ran"))
    monkeypatch.setattr(runner, "ngspice_version", lambda: VERSION)
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")
    code = cli.main(["--build", str(tmp_path / "build"), "characterise", "--pending", str(pending), "inv_1"])
    lines = capsys.readouterr().err.splitlines()
    assert code == 1 and len(lines) == 1 and lines[0].startswith("nudge: ")
    return lines[0]


@pytest.mark.parametrize("change, words", [
    (lambda cell: cell["provenance"].update(code="0" * 64), "nand2_4 (code, deck templates or locked packages)"),
    (lambda cell: cell["provenance"].update(cap=32), "nand2_4 (--cap)"),
    (lambda cell: cell["provenance"].update(netlist="0" * 64, held_out=4), "nand2_4 (netlist, --held-out)"),
])
def test_a_kept_cell_made_from_other_inputs_stops_before_any_run(change, words, monkeypatch, tmp_path, capsys):
    earlier_run(tmp_path / "build", change=lambda cell: cell["cell"].endswith("nand2_4") and change(cell))
    line = refused_before_any_run(monkeypatch, tmp_path, capsys)
    assert f"made from other inputs than this run's: {words}" in line and "nothing was run" in line


def test_a_build_made_with_the_linear_edge_is_not_mixed_into_a_shaped_run(monkeypatch, tmp_path, capsys):
    folder = earlier_run(tmp_path / "build", change=lambda cell: cell["provenance"].update(edge="linear"))
    path = folder / "effort_tt.surrogate.json"
    data = json.loads(path.read_text())
    data["edge"] = LINEAR.record()
    path.write_text(json.dumps(data))
    line = refused_before_any_run(monkeypatch, tmp_path, capsys)
    assert "made from other inputs than this run's: nand2_4 (input edge (--edge))" in line


@pytest.mark.parametrize("listed", [False, True])
def test_a_kept_cells_miss_is_judged_against_the_pending_list(listed, added, tmp_path, capsys):
    def missed(cell):
        if cell["cell"].endswith("nand2_4"):
            cell["arcs"][0].update(written=False, misses={"negative_unate": "2.40 ps (4.8 %, 1.20x)"})
    earlier_run(tmp_path / "build", change=missed)
    key = "miss:sky130_fd_sc_hd__nand2_4/tt/A-Y/negative_unate"
    if listed:
        (tmp_path / "pending").write_text(f"{key}  2.40 ps\n")
    code = added(pending_text=f"{key}  2.40 ps\n" if listed else None)
    captured = capsys.readouterr()
    assert f"MISS {key}: 2.40 ps (4.8 %, 1.20x); kept from an earlier run" in captured.out
    assert code == (0 if listed else 1)
    if not listed:
        assert f"{key} misses and is not listed" in captured.err


def test_two_runs_on_one_build_folder_are_refused(tmp_path, capsys):
    build = tmp_path / "build"
    args = cli.parser().parse_args(["--build", str(build), "characterise", "inv_1"])
    cli.lock_build(args)
    try:
        code = cli.main(["--build", str(build), "verify", "inv_1"])
    finally:
        cli._release()
    lines = capsys.readouterr().err.splitlines()
    assert code == 1 and len(lines) == 1
    assert f"the build folder {build} is in use by another nudge run (pid {os.getpid()}, nudge characterise)" in lines[0]
