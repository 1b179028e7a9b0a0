from pathlib import Path

import pytest

from nudge import cli, kit, logic
from nudge.logic import LogicError
from nudge.netlist import Ports, extracted_netlist

INVERTER = "sky130_fd_sc_hd__inv_1"
PORTS = Ports(INVERTER, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",))


class FakeRunner:
    """Prints the given output level for every row of a truth table deck."""

    def __init__(self, levels):
        self.levels = levels

    def run(self, job):
        return [f"row {index} {level}" for index, level in enumerate(self.levels)]


def without_pull_up(folder: Path) -> Path:
    lines = extracted_netlist(INVERTER).read_text().splitlines()
    path = folder / f"{INVERTER}.spice"
    path.write_text("\n".join(line for line in lines if not line.startswith("X1 ")) + "\n")
    return path


def recognise(netlist: Path, levels, monkeypatch, ports=PORTS):
    monkeypatch.setattr(logic, "cdl_ports", lambda cell: ports)
    return logic.recognise(INVERTER, netlist, kit.corner("tt"), "", FakeRunner(levels))


# recognition

def test_inverter_with_fake_runner(monkeypatch):
    found = recognise(extracted_netlist(INVERTER), [1.8, 0.0], monkeypatch)
    assert found.functions == {"Y": "!A"}
    assert [arc.name for arc in found.arcs] == [f"{INVERTER}/A-Y"]


def test_stuck_output_is_an_error(monkeypatch, tmp_path):
    netlist = without_pull_up(tmp_path)
    with pytest.raises(LogicError) as error:
        recognise(netlist, [0.0, 0.0], monkeypatch)
    message = str(error.value)
    assert INVERTER in message and str(netlist) in message and "output Y" in message


def test_cell_without_arcs_is_an_error(monkeypatch):
    ports = Ports(INVERTER, ("A", "VGND", "VNB", "VPB", "VPWR"), ("A",), ())
    monkeypatch.setattr(logic, "truth_table", lambda *arguments: {(0,): {}, (1,): {}})
    with pytest.raises(LogicError, match="no arc"):
        recognise(extracted_netlist(INVERTER), [], monkeypatch, ports)


# command line

def test_arcs_command_reports_stuck_output(monkeypatch, tmp_path, capsys):
    netlist = without_pull_up(tmp_path)
    monkeypatch.setattr("nudge.netlist.extracted_netlist", lambda cell: netlist)
    monkeypatch.setattr(kit, "model_section", lambda corner: "")
    monkeypatch.setattr(logic, "cdl_ports", lambda cell: PORTS)
    monkeypatch.setattr(logic, "truth_table", lambda *arguments: {(0,): {"Y": 0}, (1,): {"Y": 0}})
    code = cli.main(["--build", str(tmp_path / "build"), "arcs", "--workers", "1", "inv_1"])
    output = capsys.readouterr()
    assert code != 0
    assert "0 arcs" not in output.out
    lines = output.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("nudge: ") and "never toggles" in lines[0]
