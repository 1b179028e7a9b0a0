import json

import numpy as np
import pytest

from nudge import characterise, cli, heldout, liberty, runner
from nudge.logic import NEGATIVE
from nudge.modelfile import check
from nudge.sampler import CAP

from test_judge import CELL, AtCorner, OneWorker, delay_at, sampled_result, slew_at, written

CELLS = cli.all_cells()


def point(cell=CELL, arc="A-Y", slew=0.3, load=0.02, error="8.46 ps (6.0 %, 1.71x)",
          run="nudge verify --corner tt --seed 7 nand2_4") -> str:
    return (f'\n[[point]]\ncell = "{cell}"\narc = "{arc}"\nslew_ns = {slew}\nload_pf = {load}\n'
            f'error = "{error}"\nrun = "{run}"\n')


def case_file(tmp_path, *points, header="# held-out cases\n"):
    path = tmp_path / "tt.toml"
    path.write_text(header + "".join(points))
    return path


def measuring(monkeypatch, off=(), scale=1.06):
    """ngspice stood in by the analytic surfaces, slower by scale at the points off."""
    seen = []

    def measure(runner, context, arc, rows, label, predictor):
        seen.extend(rows)
        return [((scale if any(np.isclose(r.slew, s) and np.isclose(r.load, c) for s, c in off) else 1.0)
                 * delay_at(r.slew, r.load), slew_at(r.slew, r.load)) for r in rows]

    monkeypatch.setattr(characterise, "measure_rows", measure)
    return seen


# a recorded point keeps its arc out until it passes

@pytest.mark.parametrize("scale", [1.06, 1.0])
def test_recorded_point_keeps_its_arc_out_until_it_passes(tmp_path, monkeypatch, scale):
    cases = heldout.read(case_file(tmp_path, point()), CELLS, True)
    seen = measuring(monkeypatch, off=[(0.3, 0.02)], scale=scale)
    result = sampled_result()
    characterise.verify(OneWorker(), [(AtCorner(), result)], 3, cases=cases)

    assert len({row.point for row in seen}) == 3 + 1
    recorded = [item for item in result.held_out if item.get("case")]
    assert recorded and {(item["slew"], item["load"], item["where"]) for item in recorded} == {(0.3, 0.02, "held-out")}
    data = written([result])
    arc = data["cells"][0]["arcs"][0]
    check(data, "model.json")
    assert [p for p in arc["held_out"]["points"] if p["case"]] == [
        {"slew": 0.3, "load": 0.02, "case": True, "ratio": max(item["ratio"] for item in recorded)}]
    related = [timing.related_pin for cell in characterise.library_model(data["cells"], "tt").cells
               for pin in cell.pins if isinstance(pin, liberty.OutputPin) for timing in pin.timings]
    measured = cli.measured_misses([result], "tt")
    if scale > 1:
        assert result.missed == [NEGATIVE] and not arc["written"] and related == []
        [text] = measured.values()
        assert "at 0.3 ns and 0.02 pF, held-out, recorded case" in text
        assert characterise.new_misses([result], "probe") == []
    else:
        assert result.passed and arc["written"] and related == ["A"]
        assert measured == {}


def test_recorded_point_drawn_by_the_seed_is_simulated_once(tmp_path, monkeypatch):
    result = sampled_result()
    first = characterise.held_out_for(result, "tt", 3)[0]
    cases = heldout.read(case_file(tmp_path, point(slew=repr(first[0]), load=repr(first[1]))), CELLS, True)
    seen = measuring(monkeypatch, off=[first])
    characterise.verify(OneWorker(), [(AtCorner(), result)], 3, cases=cases)
    assert len({row.point for row in seen}) == 3
    assert result.missed == [NEGATIVE] and "recorded case" in result.miss_text(NEGATIVE)


# a new miss is recorded once

@pytest.fixture
def verify_with_cases(monkeypatch, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")

    def run(cases, *options, off=(), simulated=True):
        result = sampled_result()
        monkeypatch.setattr(characterise, "results_from_model", lambda path, cells, corner, runner: [(AtCorner(), result)])
        if simulated:
            measuring(monkeypatch, off=off)
        else:
            monkeypatch.setattr(characterise, "measure_rows", lambda *args: pytest.fail("a held-out deck ran"))
        code = cli.main(["--build", str(tmp_path / "build"), "verify", "--workers", "1", "--held-out", "3",
                         "--pending", str(pending), "--cases", str(cases), *options, "nand2_4"])
        return code, result
    return run


def test_new_miss_is_appended_once(verify_with_cases, tmp_path, capsys):
    path = case_file(tmp_path, point(), header="# held-out cases\n# kept as written\n")
    before = path.read_text()
    first = characterise.held_out_for(sampled_result(), "tt", 3)[0]

    code, result = verify_with_cases(path, off=[first])
    out = capsys.readouterr().out
    assert code == 1 and result.missed == [NEGATIVE]
    text = path.read_text()
    assert text.startswith(before) and text.count("[[point]]") == 2
    assert f"held-out miss recorded in {path}, commit it: {CELL} A-Y at {first[0]:.6g} ns" in out
    cases = heldout.read(path, CELLS, True)
    assert (cases[1].slew, cases[1].load) == first
    assert cases[1].run == f"nudge verify --corner tt --held-out 3 --cases {path} nand2_4"
    assert cases[1].error == result.miss_text(NEGATIVE)

    code, result = verify_with_cases(path, off=[first])
    out = capsys.readouterr().out
    assert path.read_text() == text and "recorded in" not in out
    assert "held-out, recorded case" in out


def test_a_point_within_six_digits_is_not_recorded_again(tmp_path):
    path = case_file(tmp_path, point())
    again = heldout.Case(CELL, "A", "Y", 0.30000001, 0.0200000004, "probe", "probe")
    assert heldout.append(path, [again, again], CELLS, "tt") == []
    other = heldout.Case(CELL, "A", "Y", 0.3001, 0.02, "probe", "nudge verify --seed 3 nand2_4")
    assert heldout.append(path, [other, other], CELLS, "tt") == [other]
    assert [case.slew for case in heldout.read(path, CELLS, True)] == [0.3, 0.3001]


def test_sampled_nodes_are_never_recorded(monkeypatch):
    result = sampled_result()
    values = result.nodes[-1][3]
    for key in values:
        values[key] *= 1.2
    measuring(monkeypatch)
    characterise.verify(OneWorker(), [(AtCorner(), result)], 3)
    assert result.missed == [NEGATIVE] and result.worst[("sampled node", "surrogate")]["ratio"] > 1
    assert characterise.new_misses([result], "probe") == []


def test_characterise_records_its_new_miss_before_writing(monkeypatch, tmp_path, capsys):
    from test_characterise_cli import fake_results
    path = case_file(tmp_path)
    seen = {}

    def characterised(*args, **options):
        seen.update(options)
        return fake_results(1.01)

    def stop(*args, **kwargs):
        raise liberty.LibertyError("stopped after judging")

    monkeypatch.setattr(characterise, "characterise", characterised)
    monkeypatch.setattr(characterise, "surrogate_json", stop)
    monkeypatch.setattr(runner, "ngspice_version", lambda: "ngspice-45 : test")
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")
    code = cli.main(["--build", str(tmp_path / "build"), "characterise", "--workers", "1", "--pending", str(pending),
                     "--cases", str(path), "--seed", "7", "inv_1"])
    assert code == 1 and "stopped after judging" in capsys.readouterr().err
    assert seen["seed"] == 7 and seen["cases"] == []
    [case] = heldout.read(path, CELLS, True)
    assert (case.cell, case.arc, case.slew, case.load) == ("sky130_fd_sc_hd__inv_1", "A-Y", 0.2, 0.01)
    assert case.run == (f"nudge characterise --corner tt --cap {CAP} --held-out 8 --seed 7 --cases {path} --edge "
                        f"shaped inv_1")


# the case file is read strictly

@pytest.mark.parametrize("text, words", [
    ("[[point]\ncell = 1\n", "not a case file"),
    (point() + point(slew=0.300000001), ":10: point 2: sky130_fd_sc_hd__nand2_4 A-Y at 0.3 ns and 0.02 pF is written "
                                        "twice (point 1 too)"),
    (point(cell="sky130_fd_sc_hd__nand9_1"), ":2: point 1: sky130_fd_sc_hd__nand9_1 is not on the cell list"),
    (point(cell="nand2_4"), ":2: point 1: nand2_4 is a short name"),
    (point(slew='"0.3"'), ":2: point 1: slew_ns is '0.3', not a number"),
    (point(load=-0.02), ":2: point 1: load_pf is -0.02, not a positive number"),
    (point(arc="AY"), ":2: point 1: arc is 'AY', not PIN-OUTPUT"),
    (point().replace("run =", "runs ="), ":2: point 1: run is missing"),
    ("point = 3\n", "point is 3, not a list"),
])
def test_a_faulty_case_file_is_refused_with_its_place(tmp_path, text, words):
    path = case_file(tmp_path, text, header="")
    with pytest.raises(heldout.HeldOutError) as error:
        heldout.read(path, CELLS, True)
    assert str(error.value).startswith(str(path)) and words in str(error.value)


@pytest.mark.parametrize("text, words", [
    (point(slew=1.6), ":3: point 1: slew_ns 1.6 is outside the A-Y slew range 0.01 to 1.5 ns"),
    (point(load=0.0004), ":3: point 1: load_pf 0.0004 is outside the A-Y load range 0.0005 to 0.16 pF"),
    (point(arc="B-Y"), ":3: point 1: sky130_fd_sc_hd__nand2_4 has no arc B-Y (its arcs: A-Y)"),
])
def test_a_case_off_the_arcs_stops_verify_before_any_deck(verify_with_cases, monkeypatch, tmp_path, capsys, text, words):
    path = case_file(tmp_path, text)
    code, _ = verify_with_cases(path, simulated=False)
    lines = capsys.readouterr().err.splitlines()
    assert code == 1 and len(lines) == 1 and lines[0].startswith(f"nudge: {path}") and words in lines[0]


def test_a_garbled_case_file_stops_characterise_before_anything_runs(monkeypatch, tmp_path, capsys):
    path = case_file(tmp_path, "[[point]]\nslew_ns = 0.3\nslew_ns = 0.4\n")
    monkeypatch.setattr(characterise, "characterise", lambda *args, **kwargs: pytest.fail("ran"))
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")
    code = cli.main(["--build", str(tmp_path / "build"), "characterise", "--pending", str(pending),
                     "--cases", str(path), "inv_1"])
    lines = capsys.readouterr().err.splitlines()
    assert code == 1 and len(lines) == 1 and lines[0].startswith(f"nudge: {path}: not a case file")


def test_the_case_file_of_a_ci_corner_must_exist(tmp_path):
    with pytest.raises(heldout.HeldOutError, match="case file not found"):
        heldout.read(tmp_path / "tt.toml", CELLS, True)
    assert heldout.read(tmp_path / "ss.toml", CELLS, False) == []
    assert isinstance(heldout.read(heldout.case_file("tt"), CELLS, True), list)


def test_a_kept_cell_judged_before_a_case_was_recorded_is_refused(tmp_path):
    from test_effort_cli import model_data
    [kept] = model_data([CELL])["cells"]
    cases = heldout.read(case_file(tmp_path, point(slew=0.05, load=0.001)), CELLS, True)
    with pytest.raises(cli.NetlistError, match=f"holds {CELL}, judged before"):
        cli._kept_against_cases([kept], cases, tmp_path / "model.json", tmp_path / "tt.toml")
    kept["arcs"][0]["held_out"] = {"seed": None, "points": [{"slew": 0.05, "load": 0.001, "case": False,
                                                             "ratio": 1.2}]}
    cli._kept_against_cases([kept], cases, tmp_path / "model.json", tmp_path / "tt.toml")


# another seed

BOUNDS = (0.01, 1.5, 0.0005, 0.16)
GRIDS = [(np.geomspace(0.01, 1.5, 17), np.geomspace(0.0005, 0.16, 17)),
         (np.geomspace(0.01, 1.5, 8), np.geomspace(0.0005, 0.16, 8))]
# drawn before the seed option existed; the gate's points must never move
TODAY = [(0.6815739860139474, 0.023189265946836606), (0.02689343108807918, 0.0007536297667273343),
         (0.024394117077801522, 0.0038287413543411043), (0.09724860763950689, 0.003213476583311718)]


def test_the_fixed_seed_keeps_todays_points_and_another_seed_draws_others():
    name = "sky130_fd_sc_hd__inv_1/A-Y/tt"
    assert characterise.held_out_points(name, BOUNDS, GRIDS, 4) == TODAY
    assert characterise.held_out_points(name, BOUNDS, GRIDS, 4, seed=None) == TODAY
    other = characterise.held_out_points(name, BOUNDS, GRIDS, 4, seed=7)
    assert other == characterise.held_out_points(name, BOUNDS, GRIDS, 4, seed=7)
    assert not set(other) & set(TODAY)
    assert other != characterise.held_out_points(name, BOUNDS, GRIDS, 4, seed=8)


def test_the_seed_is_recorded_with_the_points(monkeypatch):
    measuring(monkeypatch)
    result = sampled_result()
    characterise.verify(OneWorker(), [(AtCorner(), result)], 3, seed=7)
    drawn = characterise.held_out_for(result, "tt", 3, seed=7)
    record = written([result])["cells"][0]["arcs"][0]["held_out"]
    assert record["seed"] == 7 and [(p["slew"], p["load"]) for p in record["points"]] == drawn
    assert drawn != characterise.held_out_for(result, "tt", 3)


def test_the_seed_option_of_verify_draws_from_that_seed(verify_with_cases, tmp_path, capsys):
    code, result = verify_with_cases(case_file(tmp_path), "--seed", "7")
    assert code == 0 and result.seed == 7
    assert "verify: 3 held-out points per arc from seed 7, 0 recorded cases" in capsys.readouterr().out
    drawn = {(item["slew"], item["load"]) for item in result.held_out if item["where"] == "held-out"}
    assert drawn == set(characterise.held_out_for(result, "tt", 3, seed=7))


def test_the_summary_records_the_seed(monkeypatch, tmp_path):
    from test_characterise_cli import fake_results, stubbed_run
    assert stubbed_run(monkeypatch, tmp_path, lambda *args, **kwargs: fake_results(0.5),
                       "--cases", str(case_file(tmp_path)), "--seed", "7") == 0
    summary = json.loads((tmp_path / "build" / "lib" / "tt" / "summary_tt.json").read_text())
    assert summary["seed"] == 7 and f"--held-out 8 --seed 7 --cases {case_file(tmp_path)} --edge" in summary["command"]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_the_case_file_of_every_corner_must_exist(corner):
    import argparse
    assert isinstance(cli.read_cases(argparse.Namespace(corner=corner, cases=None))[1], list)
    heldout.case_file(corner).unlink()
    with pytest.raises(heldout.HeldOutError):
        cli.read_cases(argparse.Namespace(corner=corner, cases=None))
