import os
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from nudge import budget, calc, cli, netlist, pending, reference, sampling
from nudge.netlist import repository

SAMPLE = repository() / "libs" / "effort_tt_sample.lib"


def refused(argv, capsys) -> tuple[int, str, str]:
    """Exit code, the one stderr line and stdout of a command that must fail."""
    try:
        code = cli.main(argv)
    except SystemExit as stop:
        code = stop.code
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert code not in (0, None)
    assert len(lines) == 1 and lines[0].startswith("nudge: "), lines
    return code, lines[0], captured.out


# worker count

def test_absurd_worker_count_is_refused_before_any_folder_is_made(tmp_path, capsys):
    build = tmp_path / "build"
    code, line, _ = refused(["--build", str(build), "arcs", "--workers", "1000000", "inv_1"], capsys)
    assert code == 2
    assert "1000000 workers is more than" in line
    assert not build.exists()


def test_worker_bound_just_past_the_limit():
    most = cli.WORKERS_PER_CORE * (os.cpu_count() or 1)
    assert cli.worker_count(str(most)) == most
    with pytest.raises(Exception, match=f"{most + 1} workers is more than {most}"):
        cli.worker_count(str(most + 1))


# cell names

@pytest.mark.parametrize("names", [["inv_1", "sky130_fd_sc_hd__inv_1"], ["sky130_fd_sc_hd__inv_1", "inv_1"]])
def test_a_cell_named_twice_is_refused_before_any_run(names, tmp_path, capsys):
    build = tmp_path / "build"
    code, line, _ = refused(["--build", str(build), "characterise", "--workers", "1"] + names, capsys)
    assert code == 1
    assert "sky130_fd_sc_hd__inv_1 is named twice" in line
    assert not (build / "runs").exists()


# output files

@pytest.mark.parametrize("argv", [
    ["calc", "chain.v", "--spef", "chain.spef", "--out", "{folder}"],
    ["report-sampling", "--out", "{folder}"],
    ["budget", "--out", "{folder}"],
    ["effort", "--report", "{folder}"],
    ["chains", "--report", "{folder}"],
    ["report-reference", "--out", "{folder}"],
])
def test_output_that_is_a_folder_is_refused_before_any_work(argv, tmp_path, capsys):
    folder = tmp_path / "reports"
    folder.mkdir()
    argv = [word.format(folder=folder) for word in argv]
    code, line, out = refused(["--build", str(tmp_path / "build")] + argv, capsys)
    assert code == 2
    assert f"{folder} is a folder" in line
    assert out == ""


def test_reports_go_to_the_build_folder_by_default(tmp_path, capsys):
    summary = tmp_path / "build" / "lib" / "tt" / "summary_tt.json"
    summary.parent.mkdir(parents=True)
    summary.write_text('{"corner": "tt", "cells": [], "arcs": []}\n')
    code, line, _ = refused(["--build", str(tmp_path / "build"), "report-sampling"], capsys)
    assert code == 1 and "no arcs" in line
    assert cli.parser().parse_args(["report-sampling"]).out is None


@pytest.mark.parametrize("argv, name", [
    (["calc", "chain.v", "--spef", "chain.spef", "--out", "{build}/lib/tt/effort_tt.surrogate.json"], "model"),
    (["report-sampling", "--out", "{build}/lib/tt/summary_tt.json"], "summary"),
    (["report-reference", "--signoff-report", "{build}/lib/tt/report.json", "--out", "{build}/lib/tt/report.json"],
     "signoff report"),
])
def test_output_onto_an_input_of_the_command_is_refused(argv, name, tmp_path, capsys):
    build = tmp_path / "build"
    (build / "lib" / "tt").mkdir(parents=True)
    target = Path(argv[-1].format(build=build))
    target.write_text("kept\n")
    argv = [word.format(build=build) for word in argv]
    code, line, out = refused(["--build", str(build)] + argv, capsys)
    assert code == 1 and "is read by this command, so it cannot also be its output" in line
    assert target.read_text() == "kept\n"


# build folder names

def test_an_empty_build_folder_name_is_refused(tmp_path, capsys):
    code, line, _ = refused(["--build", "", "map", str(SAMPLE)], capsys)
    assert code == 2 and "a folder name must not be empty" in line


def test_an_empty_nudge_build_means_the_default(monkeypatch):
    monkeypatch.setenv("NUDGE_BUILD", "")
    assert cli.parser().parse_args(["map"]).build == "build"


def test_a_cache_that_is_a_file_is_refused(tmp_path, capsys):
    cache = tmp_path / "cache"
    cache.write_text("")
    code, line, _ = refused(["--cache", str(cache), "arcs", "inv_1"], capsys)
    assert code == 2 and f"{cache} is a file, not a folder" in line


# cells for extraction and the cell list

@pytest.mark.parametrize("names, words", [(["nand2_1"], "unknown cell nand2_1"),
                                          (["inv_1", "inv_1"], "is named twice")])
def test_extract_takes_only_listed_cells_once(names, words, monkeypatch, tmp_path, capsys):
    from nudge import extract
    monkeypatch.setattr(extract, "main", lambda argv: pytest.fail("extracted"))
    code, line, _ = refused(["extract"] + names, capsys)
    assert code == 1 and words in line


@pytest.mark.parametrize("text", ["", "[ci\n", "group = 5\n", "[ci]\ntt = []\n", b"\xff\xfe"])
def test_a_garbled_cell_list_is_named(text, monkeypatch, tmp_path, capsys):
    path = tmp_path / "cells.toml"
    path.write_bytes(text if isinstance(text, bytes) else text.encode())
    monkeypatch.setattr(cli, "cell_list_path", lambda: path)
    code, line, _ = refused(["--build", str(tmp_path / "build"), "arcs", "inv_1"], capsys)
    assert code == 1 and f"the cell list {path} cannot be read" in line


# an earlier library in the build

def test_a_liberty_without_its_model_file_is_not_replaced(tmp_path, capsys):
    folder = tmp_path / "build" / "lib" / "tt"
    folder.mkdir(parents=True)
    (folder / "effort_tt.lib").write_text("six cells\n")
    code, line, _ = refused(["--build", str(tmp_path / "build"), "characterise", "inv_1"], capsys)
    assert code == 1 and "has no model file beside it" in line and "nothing was run" in line
    assert (folder / "effort_tt.lib").read_text() == "six cells\n"
    assert not (tmp_path / "build" / "runs").exists()


def test_a_model_file_path_that_is_a_folder_stops_before_any_run(tmp_path, capsys):
    (tmp_path / "build" / "lib" / "tt" / "effort_tt.surrogate.json").mkdir(parents=True)
    code, line, _ = refused(["--build", str(tmp_path / "build"), "characterise", "inv_1"], capsys)
    assert code == 1 and "is not a file" in line and "nothing was run" in line


# read-only folders

def read_only(folder: Path, command: list[str]) -> subprocess.CompletedProcess:
    """Run the command with the folder read-only: a read-only bind mount in a mount namespace of
    its own as root, who writes through permission bits, else the bits."""
    folder.mkdir(parents=True, exist_ok=True)
    if os.geteuid() == 0:
        script = 'mount --bind "$1" "$1" && mount -o remount,bind,ro "$1" && shift && exec "$@"'
        command = ["unshare", "--mount", "sh", "-c", script, "sh", str(folder)] + command
        return subprocess.run(command, capture_output=True, text=True, timeout=120)
    folder.chmod(0o555)
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=120)
    finally:
        folder.chmod(0o755)


def nudge(*argv) -> list[str]:
    return [sys.executable, "-m", "nudge.cli", *argv]


@pytest.mark.parametrize("argv", [
    ["characterise", "--workers", "1", "inv_1"],
    ["arcs", "--workers", "1", "inv_1"],
    ["effort", "inv_1"],
    ["map", str(SAMPLE)],
])
def test_read_only_build_folder(argv, tmp_path):
    build = tmp_path / "build"
    done = read_only(build, nudge("--build", str(build), *argv))
    lines = done.stderr.splitlines()
    assert done.returncode == 1, done.stderr
    assert len(lines) == 1 and lines[0].startswith("nudge: "), lines
    assert "cannot be written" in lines[0] and "Traceback" not in done.stderr
    assert not list(build.iterdir())


def test_read_only_cache_folder(tmp_path):
    cache = tmp_path / "cache"
    done = read_only(cache, nudge("--build", str(tmp_path / "build"), "--cache", str(cache), "arcs",
                                  "--workers", "1", "inv_1"))
    lines = done.stderr.splitlines()
    assert done.returncode == 1, done.stderr
    assert lines == [f"nudge: the cache folder {cache} cannot be written (Read-only file system); nothing was run"] \
        or (os.geteuid() != 0 and len(lines) == 1 and "cannot be written" in lines[0])
    assert not (tmp_path / "build" / "runs").exists()


# Ctrl-C

def ngspice_children(pid: int) -> int:
    count = 0
    for task in Path(f"/proc/{pid}/task").iterdir():
        for child in (task / "children").read_text().split():
            try:
                count += Path(f"/proc/{child}/comm").read_text().strip() == "ngspice"
            except FileNotFoundError:
                pass
    return count


@pytest.mark.tools
def test_interrupt_during_characterise_files_no_failure(tmp_path):
    # nand2_4 has two arcs, so its decks run in worker threads, where ngspice's exit can come
    # before the main thread has seen the interrupt
    build = tmp_path / "build"
    (tmp_path / "pending").write_text("# nothing listed\n")
    process = subprocess.Popen(nudge("--build", str(build), "characterise", "--workers", "2", "--pending",
                                     str(tmp_path / "pending"), "nand2_4"),
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        # wait until both sampling decks of the first round are in ngspice, polled by count
        for line in process.stdout:
            if line.startswith("sampling "):
                break
        running = 0
        for _ in range(200_000):
            running = ngspice_children(process.pid)
            if running == 2 or process.poll() is not None:
                break
        assert process.poll() is None, "characterise ended before its sampling decks ran"
        assert running == 2, f"{running} sampling decks were seen running, not the 2 of nand2_4"
        os.killpg(process.pid, signal.SIGINT)
        out, err = process.communicate(timeout=120)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
    lines = err.splitlines()
    assert process.returncode == 130, err
    assert len(lines) == 1 and lines[0].startswith("nudge: interrupted"), lines
    assert not (build / "failed").exists(), list((build / "failed").iterdir())
    assert list((build / "cache").rglob("*.out")), "the truth-table decks that finished were not cached"


def test_budget_reads_the_model_file_through_its_schema(tmp_path, capsys):
    from test_effort_cli import model_data
    import json
    data = model_data()
    del data["cells"][0]["arcs"][0]["table"]
    model = tmp_path / "build" / "lib" / "tt" / "effort_tt.surrogate.json"
    model.parent.mkdir(parents=True)
    model.write_text(json.dumps(data))
    code, line, _ = refused(["--build", str(tmp_path / "build"), "budget", "--signoff-report",
                             str(tmp_path / "report.json")], capsys)
    assert code == 1 and "cells[0] (sky130_fd_sc_hd__inv_1) arcs[0] (A-Y) table is missing" in line


# input files that are not text

def binary(path: Path) -> Path:
    path.write_bytes(b"\xff\xfe\x00garbled")
    return path


@pytest.mark.parametrize("reader, words", [
    (lambda path: calc.read_netlist(path, None), "not a Verilog netlist"),
    (pending.read, "not a pending list"),
    (lambda path: sampling.write_report(path, path.with_suffix(".md")), "not a summary"),
    (budget.load_report, "not a signoff report"),
    (reference.read_entries, "not a reference csv"),
    (lambda path: reference.read_signoff(path, "tt"), "not JSON"),
    (lambda path: netlist.subckt_ports(path, "probe"), "not a SPICE netlist"),
])
def test_a_binary_input_is_named(reader, words, tmp_path):
    path = binary(tmp_path / "input")
    with pytest.raises(Exception) as caught:
        reader(path)
    assert type(caught.value).__name__.endswith("Error") and not isinstance(caught.value, UnicodeDecodeError)
    assert str(path) in str(caught.value) and words in str(caught.value)


@pytest.mark.parametrize("text", ["[]", "5", '{"arcs": 5}'])
def test_a_summary_of_the_wrong_shape_is_named(text, tmp_path):
    path = tmp_path / "summary_tt.json"
    path.write_text(text)
    with pytest.raises(sampling.SamplingReportError, match="not a summary"):
        sampling.write_report(path, tmp_path / "out.md")


# pending list rows, read before anything is simulated

INV = "sky130_fd_sc_hd__inv_1"


@pytest.mark.parametrize("text, words", [
    ("miss:inv_1/tt/A-Y/negative_unate  3.1x\n", ["pending:1", "inv_1 is a short name"]),
    ("miss:sky130_fd_sc_hd__frob_1/tt/A-Y/negative_unate  3.1x\n", ["pending:1", "not on the cell list"]),
    ("effort:liberty:ss/present  not built\neffort:liberty:ss/present  not built\n", ["pending:2", "listed twice"]),
    (f"miss:{INV}/tt/A-Y/negative_unate  3.1x\nmiss:{INV}/tt/A-Y/negative_unate  3.2x\n", ["pending:2", "twice"]),
    (f"miss:{INV}/tt x\n", ["pending:1", "CELL/CORNER/PIN-OUTPUT/SENSE"]),
    (f"miss:{INV}/ff/A-Y/negative_unate  3.1x\n", ["pending:1", "no corner 'ff'"]),
    (f"miss:{INV}/tt/B-Y/negative_unate  3.1x\n", ["pending:1", "has no pin B"]),
    (f"le-miss:{INV}/tt/A-Z  12 %\n", ["pending:1", "has no pin Z"]),
    (f"miss:{INV}/tt/A-Y/unate  3.1x\n", ["pending:1", "a sense is"]),
    ("mis:something/tt  typo\n", ["pending:1", "no rows of the kind 'mis'"]),
])
@pytest.mark.parametrize("command", ["characterise", "verify", "effort"])
def test_a_bad_pending_row_stops_the_run_before_anything_is_simulated(command, text, words, tmp_path, capsys):
    listed = tmp_path / "pending"
    listed.write_text(text)
    build = tmp_path / "build"
    code, line, _ = refused(["--build", str(build), command, "--workers", "1", "--pending", str(listed), "inv_1"],
                            capsys)
    assert code == 1
    assert all(word in line for word in words), line
    assert not build.exists()
    assert listed.read_text() == text


def test_a_bad_pending_row_stops_the_chains_before_anything_is_simulated(tmp_path, capsys):
    listed = tmp_path / "pending"
    listed.write_text("miss:inv_1/tt/A-Y/negative_unate  3.1x\n")
    code, line, _ = refused(["--build", str(tmp_path / "build"), "chains", "--pending", str(listed)], capsys)
    assert code == 1 and "pending:1" in line and "short name" in line
    assert not (tmp_path / "build").exists()


# held-out count

def test_held_out_count_past_the_limit_is_refused(tmp_path, capsys):
    limit = cli.HELD_OUT_LIMIT
    assert cli.held_out_count(str(limit)) == limit
    code, line, _ = refused(["--build", str(tmp_path / "build"), "characterise", "--cap", "9", "--held-out",
                             str(limit + 1), "inv_1"], capsys)
    assert code == 2 and f"at most {limit} held-out points" in line
    code, line, _ = refused(["--build", str(tmp_path / "build"), "characterise", "--cap", "9", "--held-out",
                             "100000", "inv_1"], capsys)
    assert code == 2 and not (tmp_path / "build").exists()


def test_held_out_limit_is_one_point_an_interval_of_the_largest_regular_table():
    from nudge import characterise
    assert cli.HELD_OUT_LIMIT == (max(characterise.TABLE_SIZES) - 1) ** 2


# paths the system cannot take

@pytest.mark.parametrize("option", ["--build", "--cache"])
def test_a_symbolic_link_loop_as_a_folder_is_refused(option, tmp_path, capsys):
    loop = tmp_path / "loop"
    loop.symlink_to(loop)
    code, line, _ = refused([option, str(loop), "arcs", "inv_1"], capsys)
    assert code == 2 and "loop of symbolic links" in line


@pytest.mark.parametrize("argv", [
    ["--build", "{long}", "arcs", "inv_1"],
    ["--cache", "{long}", "arcs", "inv_1"],
    ["report-sampling", "--out", "{long}"],
    ["calc", "chain.v", "--spef", "chain.spef", "--out", "{long}"],
    ["effort", "--report", "{long}"],
])
def test_a_path_longer_than_the_system_allows_is_a_bad_option_value(argv, tmp_path, capsys):
    long = str(tmp_path / ("x" * 300))
    argv = [word.format(long=long) for word in argv]
    if argv[0] not in ("--build", "--cache"):
        argv = ["--build", str(tmp_path / "build")] + argv
    code, line, _ = refused(argv, capsys)
    assert code == 2 and "longer than this system allows" in line
    assert not (tmp_path / "build").exists()


# outputs that are inputs under another name

@pytest.mark.parametrize("argv, read", [
    (["calc", "{input}", "--spef", "chain.spef", "--out", "{output}"], "chain.v"),
    (["report-sampling", "--out", "{output}"], "lib/tt/summary_tt.json"),
    (["effort", "--report", "{output}", "inv_1"], "lib/tt/effort_tt.surrogate.json"),
])
def test_an_output_hard_linked_to_an_input_is_refused(argv, read, tmp_path, capsys):
    build = tmp_path / "build"
    source = build / read
    source.parent.mkdir(parents=True)
    source.write_text("kept\n")
    link = tmp_path / "report.md"
    os.link(source, link)
    argv = [word.format(input=source, output=link) for word in argv]
    code, line, _ = refused(["--build", str(build)] + argv, capsys)
    assert code == 1 and "is read by this command, so it cannot also be its output" in line
    assert source.read_text() == "kept\n"


# the cell list

@pytest.fixture
def cell_list(monkeypatch, tmp_path):
    def write(data: bytes):
        path = tmp_path / "cells.toml"
        path.write_bytes(data)
        monkeypatch.setattr(cli, "cell_list_path", lambda: path)
        return path
    return write


GROUPS = b'[[group]]\nname = "first cells"\ncells = ["sky130_fd_sc_hd__inv_1"]\n'


@pytest.mark.parametrize("data, words", [
    (b"[ci]\nss = 5\n" + GROUPS, "[ci] ss is not a list of cell names"),
    (b'[ci]\nff = ["sky130_fd_sc_hd__inv_1"]\n' + GROUPS, "[ci] names corner 'ff'"),
    (b'[ci]\ntt = ["sky130_fd_sc_hd__buf_1"]\n' + GROUPS, "sky130_fd_sc_hd__buf_1, which no group holds"),
    (b"\xef\xbb\xbf[ci]\n" + GROUPS, "byte-order mark"),
    (b"[ci]\n" + GROUPS + GROUPS.replace(b"first", b"other"), "in group 'first cells' and in group 'other cells'"),
])
def test_a_cell_list_off_its_schema_is_refused_before_any_run(data, words, cell_list, tmp_path, capsys):
    path = cell_list(data)
    code, line, _ = refused(["--build", str(tmp_path / "build"), "characterise", "--corner", "ss"], capsys)
    assert code == 1 and str(path) in line and words in line, line
    assert not (tmp_path / "build").exists()
    assert path.read_bytes() == data
