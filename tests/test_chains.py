import re
from types import SimpleNamespace

import pytest

from nudge import calc, chains, cli, effort, kit
from nudge.chains import Chain, ChainError, Figures
from nudge.decks import DeckError

from test_calc import CHAIN, model, write


def figures(bench=100.0, surrogate=100.0, le=100.0, sta=100.0, slew=(0.0,), line=(0.0,), surr=(0.0,)):
    return Figures(bench, surrogate, le, sta, list(slew), list(line), list(surr))


# path bounds

@pytest.mark.parametrize("surrogate, fails", [(109.99, False), (110.01, True), (90.01, False), (89.99, True)])
def test_surrogate_just_past_ten_percent(surrogate, fails):
    assert bool(chains.misses(figures(surrogate=surrogate))) == fails


@pytest.mark.parametrize("sta, fails", [(109.99, False), (110.01, True), (None, True)])
def test_sta_just_past_ten_percent_or_missing(sta, fails):
    assert bool(chains.misses(figures(sta=sta))) == fails


@pytest.mark.parametrize("le, fails", [(119.99, False), (120.01, True), (79.99, True)])
def test_logical_effort_just_past_twenty_percent(le, fails):
    assert bool(chains.misses(figures(le=le))) == fails


# the slew share, with stage errors that cancel

@pytest.mark.parametrize("slew", [(10.0, -10.0), (-10.0, 10.0)])
def test_slew_share_counts_parts_that_cancel(slew):
    found = figures(le=95.0, slew=slew, line=(-3.0, -2.0), surr=(4.0, 1.0))
    # absolute parts: slew 20, line 5, surrogate 5
    assert found.slew_share == pytest.approx(20 / 30)
    # the slew parts sum to zero, so adding them back leaves the LE error as it was
    assert found.le_error_without_slew == pytest.approx(found.le_error)


def test_le_error_with_slew_parts_added_back():
    found = figures(bench=200.0, le=180.0, slew=(12.0, 4.0), line=(-4.0,), surr=(0.0,))
    assert found.le_error == pytest.approx(-0.10)
    assert found.le_error_without_slew == pytest.approx((180.0 + 16.0 - 200.0) / 200.0)
    assert 0.0 <= found.slew_share <= 1.0


def _stage(part):
    return SimpleNamespace(slew_part_ps=part)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_slew_part_in_either_order(order):
    small = Chain("a", None, None, paths=[SimpleNamespace(stages=[_stage(3.0), _stage(-12.0)])])
    large = Chain("b", None, None, paths=[SimpleNamespace(stages=[_stage(20.0)])])
    chain, stage = chains.largest_slew_part([small, large][::order])
    assert (chain.name, stage.slew_part_ps) == ("b", 20.0)


def test_largest_slew_part_tie_takes_the_first():
    first = Chain("a", None, None, paths=[SimpleNamespace(stages=[_stage(-5.0)])])
    second = Chain("b", None, None, paths=[SimpleNamespace(stages=[_stage(5.0)])])
    assert chains.largest_slew_part([first, second])[0].name == "a"
    assert chains.largest_slew_part([second, first])[0].name == "b"


# chain cases

def test_folder_without_chains_fails(tmp_path):
    with pytest.raises(ChainError, match="no chain netlists"):
        chains.cases(tmp_path)


def test_chain_without_spef_fails(tmp_path):
    write(tmp_path, CHAIN, "chain.v")
    with pytest.raises(ChainError, match="has no SPEF beside it"):
        chains.cases(tmp_path)


def _chain(tmp_path, text, caps):
    found = model()
    _, entries = effort.derive(found)
    chain = Chain("chain", write(tmp_path, text, "chain.v"), tmp_path / "chain.spef")
    chain.spef.write_text("")
    return chain, found, entries, caps


def _timed(monkeypatch, tmp_path, text, caps):
    chain, found, entries, caps = _chain(tmp_path, text, caps)
    monkeypatch.setattr(chains, "spef_loads", lambda design, path: caps)
    return chain, chains.time_with_calculator(chain, found, entries)


def test_two_stage_chain_is_too_short(monkeypatch, tmp_path):
    with pytest.raises(ChainError, match="2 stages on the rise path, where a chain has 5 to 7"):
        _timed(monkeypatch, tmp_path, CHAIN, {"a": 0.0, "n1": 0.005, "y": 0.005})


def chain_of(count: int) -> str:
    nets = ["a"] + [f"n{i}" for i in range(1, count)] + ["y"]
    stages = "\n".join(f"  sky130_fd_sc_hd__inv_1 u{i + 1} (.A({nets[i]}), .Y({nets[i + 1]}));" for i in range(count))
    return f"module chain (a, y);\n  input a;\n  output y;\n{stages}\nendmodule\n"


def test_five_inverters_with_h_in_range_pass(monkeypatch, tmp_path):
    caps = {"a": 0.0, **{f"n{i}": 0.005 for i in range(1, 5)}, "y": 0.007}
    chain, _ = _timed(monkeypatch, tmp_path, chain_of(5), caps)
    assert [len(path.stages) for path in chain.paths] == [5, 5]
    assert all(1.0 <= stage.h <= 8.0 for path in chain.paths for stage in path.stages)


@pytest.mark.parametrize("wire, shown", [(0.0015, "h = 0.6"), (0.021, "h = 8.75")])
def test_stage_h_outside_one_to_eight_fails(monkeypatch, tmp_path, wire, shown):
    caps = {"a": 0.0, **{f"n{i}": 0.005 for i in range(1, 5)}, "y": wire}
    with pytest.raises(ChainError, match=f"u5 has {shown}"):
        _timed(monkeypatch, tmp_path, chain_of(5), caps)


def test_eight_stages_are_too_many(monkeypatch, tmp_path):
    caps = {"a": 0.0, **{f"n{i}": 0.005 for i in range(1, 8)}, "y": 0.007}
    with pytest.raises(ChainError, match="8 stages"):
        _timed(monkeypatch, tmp_path, chain_of(8), caps)


# the bench deck and its rows

def test_bench_deck_ties_loads_and_measures_every_stage(monkeypatch, tmp_path):
    caps = {"a": 0.0, **{f"n{i}": 0.005 for i in range(1, 5)}, "y": 0.007}
    chain, calculator = _timed(monkeypatch, tmp_path, chain_of(5), caps)
    job, layout = chains.bench_job(chain, calculator, kit.corner("tt"))
    deck = job.deck
    assert deck.startswith("* chain chain bench, tt\n")
    assert deck.count('.include "') >= 1 and deck.count("sky130_fd_sc_hd__inv_1.spice") == 1
    assert "cnet_n1 n1 0 0.005p" in deck and "cnet_a " not in deck
    assert re.search(r"^xu1 .*\ba\b.*\bn1\b.* sky130_fd_sc_hd__inv_1$", deck, re.MULTILINE)
    assert "meas tran t0 when v(a)=0.9 rise=1" in deck
    assert "meas tran t5 when v(y)=0.9 rise=1" in deck
    assert [names[:3] for _, names, _ in layout] == [["t0", "t1", "s1"], ["t0", "t1", "s1"]]


class Scripted:
    def __init__(self, rows):
        self.rows = rows
        self.jobs = []

    def run(self, job):
        self.jobs.append(job)
        return self.rows


def test_bench_delays_are_the_differences_of_crossings(monkeypatch, tmp_path):
    caps = {"a": 0.0, **{f"n{i}": 0.005 for i in range(1, 5)}, "y": 0.007}
    chain, calculator = _timed(monkeypatch, tmp_path, chain_of(5), caps)
    # t0 t1 s1 t2 s2 ... in seconds; every stage 40 ps later than the one before
    times = [1e-11 + 4e-11 * n for n in range(6)]
    values = [times[0]] + [v for n in range(1, 6) for v in (times[n], 3e-11)]
    rows = [f"row {i} " + " ".join(repr(v) for v in values) for i in range(2)]
    chains.run_bench(Scripted(rows), chain, calculator, kit.corner("tt"))
    assert chain.bench["rise"]["delays"] == pytest.approx([40.0] * 5)
    assert chain.bench["rise"]["path"] == pytest.approx(200.0)
    assert chain.bench["fall"]["slews"] == pytest.approx([30.0] * 5)


def test_bench_row_without_a_crossing_fails(monkeypatch, tmp_path):
    caps = {"a": 0.0, **{f"n{i}": 0.005 for i in range(1, 5)}, "y": 0.007}
    chain, calculator = _timed(monkeypatch, tmp_path, chain_of(5), caps)
    values = " ".join(["1e-11"] * 10)
    rows = [f"row 0 {values} ", f"row 1 {values} 1e-11"]
    with pytest.raises(DeckError, match="a measure failed"):
        chains.run_bench(Scripted(rows), chain, calculator, kit.corner("tt"))


# the command against the pending list

def _command(monkeypatch, tmp_path, capsys, pending_text, timed=("chain1", "chain2", "chain3"), untimed=(),
             failed=()):
    build = tmp_path / "build"
    (build / "lib" / "tt").mkdir(parents=True, exist_ok=True)
    (build / "lib" / "tt" / "effort_tt.lib").write_text("library (x) {}\n")
    pending = tmp_path / "pending"
    pending.write_text(pending_text)
    monkeypatch.setattr(effort, "read_model", lambda path, corner: None)
    monkeypatch.setattr(effort, "read_table", lambda path: [])
    monkeypatch.setattr(effort, "check_stamp", lambda table, model: None)
    listed = {f"chain-miss:{name}/tt": None for name in timed}
    listed.update({f"chain-miss:{name}/tt": "not timed: its arc missed" for name in untimed})
    result = {"timed": [Chain(name, None, None) for name in timed],
              "untimed": [Chain(name, None, None, untimed="its arc missed") for name in untimed],
              "figures": {}, "confirmed": None, "listed": listed, "failed": list(failed)}
    monkeypatch.setattr(chains, "compare", lambda *args: result)
    code = cli.main(["--build", str(build), "chains", "--workers", "1", "--pending", str(pending)])
    return code, capsys.readouterr().err


def test_command_passes_with_three_timed_chains(monkeypatch, tmp_path, capsys):
    assert _command(monkeypatch, tmp_path, capsys, "# nothing listed\n") == (0, "")


def test_command_fails_with_fewer_than_three_timed_chains(monkeypatch, tmp_path, capsys):
    code, err = _command(monkeypatch, tmp_path, capsys, "chain-miss:chain3/tt  not timed: its arc missed\n",
                         timed=("chain1", "chain2"), untimed=("chain3",))
    assert code == 1 and "only 2 chains were timed" in err


def test_untimed_chain_must_be_listed(monkeypatch, tmp_path, capsys):
    code, err = _command(monkeypatch, tmp_path, capsys, "# nothing listed\n", untimed=("chain4",))
    assert code == 1 and "chain-miss:chain4/tt misses and is not listed" in err
    code, _ = _command(monkeypatch, tmp_path, capsys, "chain-miss:chain4/tt  not timed\n", untimed=("chain4",))
    assert code == 0


def test_path_miss_fails_even_when_listed(monkeypatch, tmp_path, capsys):
    code, err = _command(monkeypatch, tmp_path, capsys, "chain-miss:chain1/tt  surrogate +12 %\n",
                         failed=["chain1 rise input: surrogate +12.4 %"])
    assert code == 1
    assert "surrogate +12.4 %; a timed path that misses fails the run and cannot be listed" in err
    assert "chain-miss:chain1/tt is listed as a miss but now passes" in err


def test_row_naming_no_chain_fails(monkeypatch, tmp_path, capsys):
    code, err = _command(monkeypatch, tmp_path, capsys, "chain-miss:chain9/tt  not timed\nchain-miss:chain9/ss  x\n")
    assert code == 1 and "chain-miss:chain9/tt names no chain" in err and "chain9/ss" not in err
