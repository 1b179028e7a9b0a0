import argparse

import pytest

from nudge import cli, kit
from nudge.cache import CacheError
from nudge.characterise import CharacteriseError
from nudge.decks import DeckError
from nudge.logic import LogicError
from nudge.netlist import NetlistError, extracted_netlist, subckt_ports
from nudge.surrogate import FitError


def run(argv, tmp_path, capsys) -> tuple[int, list[str]]:
    try:
        code = cli.main(["--build", str(tmp_path / "build")] + argv)
    except KeyboardInterrupt:
        pytest.fail("Ctrl-C escaped main")
    return code, capsys.readouterr().err.splitlines()


def rejected(argv, tmp_path, capsys) -> str:
    with pytest.raises(SystemExit) as stop:
        cli.main(["--build", str(tmp_path / "build")] + argv)
    assert stop.value.code == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    return lines[0]


def unextracted_cell() -> str:
    for cell in cli.all_cells():
        if not extracted_netlist(cell).is_file():
            return cell
    pytest.skip("every listed cell is extracted")


# cells and netlists

@pytest.mark.parametrize("command", ["arcs", "characterise"])
def test_unknown_cell(command, tmp_path, capsys):
    code, lines = run([command, "--workers", "1", "nosuchcell"], tmp_path, capsys)
    assert code != 0
    assert lines == [f"nudge: unknown cell nosuchcell: not on the cell list {cli.cell_list_path()}"]


@pytest.mark.parametrize("command", ["arcs", "characterise"])
def test_unextracted_cell_names_the_extract_command(command, tmp_path, capsys):
    cell = unextracted_cell()
    code, lines = run([command, "--workers", "1", "inv_1", cell.removeprefix("sky130_fd_sc_hd__")],
                      tmp_path, capsys)
    assert code != 0
    assert len(lines) == 1
    assert str(extracted_netlist(cell)) in lines[0] and f"nudge extract {cell}" in lines[0]


def test_empty_netlist(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("\n")
    monkeypatch.setattr("nudge.netlist.extracted_netlist", lambda cell: netlist)
    code, lines = run(["arcs", "--workers", "1", "inv_1"], tmp_path, capsys)
    assert code != 0
    assert lines == [f"nudge: netlist is empty: {netlist}"]


def test_missing_netlist_file(tmp_path):
    with pytest.raises(NetlistError, match="netlist not found"):
        subckt_ports(tmp_path / "none.spice", "sky130_fd_sc_hd__inv_1")


# option values

@pytest.mark.parametrize("argv, words", [
    (["arcs", "--workers", "0"], "at least 1 worker"),
    (["characterise", "--workers", "-1"], "at least 1 worker"),
    (["characterise", "--held-out", "-1"], "at least 1 point"),
    (["characterise", "--held-out", "0"], "at least 1 point"),
    (["characterise", "--cap", "0"], "at least 9"),
    (["characterise", "--cap", "8"], "at least 9"),
    (["characterise", "--corner", "xx"], "unknown corner 'xx'"),
    (["arcs", "--corner", "xx"], "unknown corner 'xx'"),
])
def test_bad_option_values(argv, words, tmp_path, capsys):
    # nosuchcell keeps the old code from simulating before it fails
    line = rejected(argv + ["nosuchcell"], tmp_path, capsys)
    assert words in line and "Traceback" not in line


def test_corner_without_cells(tmp_path, capsys):
    assert "unknown corner 'xx'" in rejected(["characterise", "--corner", "xx"], tmp_path, capsys)


def test_report_reference_honours_build(tmp_path, capsys):
    code, lines = run(["report-reference"], tmp_path, capsys)
    assert code != 0
    assert len(lines) == 1 and str(tmp_path / "build" / "signoff") in lines[0]
    assert "run signoff run signoff/effort.toml first" in lines[0]


# kit Liberty

def test_empty_kit_liberty(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("")
    with pytest.raises(kit.KitError) as error:
        kit.read_conventions("tt", path=path)
    assert str(error.value) == f"{path}: Liberty file is empty"


def test_parse_error_line(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text('library ("probe") {\n    time_unit : "1ns";\n    voltage_unit "1V";\n}\n')
    with pytest.raises(kit.KitError) as error:
        kit.read_conventions("tt", path=path)
    assert str(error.value).startswith(f"{path}:3: ")


def test_cell_parse_error_line(monkeypatch, tmp_path):
    folder = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    path = folder / kit.corner("tt").liberty
    path.write_text('library ("probe") {\n    time_unit : "1ns";\n    cell ("probe_inv") {\n        area : 1.0;\n'
                    '        pin ("A") {\n            direction "input";\n        }\n    }\n}\n')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError) as error:
        kit.index_range("probe_inv", "tt")
    assert str(error.value).startswith(f"{path}:6: cannot parse cell probe_inv, which starts on line 3")


# errors and interrupts

@pytest.mark.parametrize("error", [NetlistError, LogicError, DeckError, CacheError, CharacteriseError, FitError])
def test_project_errors_print_one_line(error, monkeypatch, tmp_path, capsys):
    def fail(args):
        raise error("probe failure")
    monkeypatch.setattr(cli, "command_arcs", fail)
    code, lines = run(["arcs"], tmp_path, capsys)
    assert code == 1
    assert lines == ["nudge: probe failure"]


def test_interrupt(monkeypatch, tmp_path, capsys):
    def interrupted(args):
        raise KeyboardInterrupt
    monkeypatch.setattr(cli, "command_arcs", interrupted)
    code, lines = run(["arcs"], tmp_path, capsys)
    assert code == 130
    assert lines == ["nudge: interrupted"]


def test_every_help_text_prints(capsys):
    # argparse formats help with %, so a bare % in a help string crashes --help
    top = cli.parser()
    with pytest.raises(SystemExit) as done:
        top.parse_args(["--help"])
    assert done.value.code == 0
    commands = next(action for action in top._actions if isinstance(action, argparse._SubParsersAction))
    for name in commands.choices:
        with pytest.raises(SystemExit) as done:
            top.parse_args([name, "--help"])
        assert done.value.code == 0, name
    assert "effort" in capsys.readouterr().out
