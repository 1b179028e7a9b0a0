import os
import stat
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from nudge import sta
from nudge.liberty import bilinear
from nudge.spef import read_spef
from nudge.sta import StaError, parse_output, time_chain

CASES = Path(__file__).parent / "cases" / "sta"
LIBERTY = Path(__file__).parents[1] / "libs" / "effort_tt_sample.lib"
VERILOG = CASES / "mux3.v"
SPEF = CASES / "mux3.spef"
# captured from sta/chains.tcl on the mux3 case at 50 ps rising and 40 ps falling
CAPTURED = (CASES / "mux3.out").read_text()
MUX = "sky130_fd_sc_hd__mux2i_1"
NAND = "sky130_fd_sc_hd__nand2_4"


def replaced(old: str, new: str) -> str:
    assert CAPTURED.count(old) == 1, old
    return CAPTURED.replace(old, new)


def without(section: str) -> str:
    begin, end = f"nudge begin {section}\n", f"nudge end {section}\n"
    head, _, rest = CAPTURED.partition(begin)
    return head + rest.partition(end)[2]


def text(value) -> str:
    return str(value.value) if isinstance(value, EscapedString) else str(value)


# parser on captured text

def test_parse_captured_output():
    found = parse_output(CAPTURED, "in", "out")
    assert found["rise"]["delay"] == 0.41892
    assert found["rise"]["output_edge"] == "fall"
    assert found["fall"]["delay"] == 0.297719
    assert found["fall"]["output_edge"] == "rise"

    rise = found["rise"]["stages"]
    assert [(s["instance"], s["from_pin"], s["to_pin"]) for s in rise] == [("u1", "A", "Y"), ("u2", "S", "Y"),
                                                                           ("u3", "A", "Y")]
    assert rise[1] == {"instance": "u2", "cell": MUX, "from_pin": "S", "to_pin": "Y", "input_edge": "fall",
                       "output_edge": "rise", "input_slew": 0.040015, "delay": 0.297343, "slew": 0.325705,
                       "load": 0.012434, "arrival": 0.348831}
    assert rise[0]["input_slew"] == 0.05
    assert found["fall"]["stages"][0]["input_slew"] == 0.04

    # both senses of mux2i_1 S to Y are reported, only the negative one is on a path
    arcs = {(a["instance"], a["input_edge"], a["output_edge"]): a for a in found["dcalc"]}
    assert len(found["dcalc"]) == 8
    assert arcs[("u2", "rise", "rise")]["sense"] == "positive_unate"
    assert not arcs[("u2", "rise", "rise")]["on_path"]
    assert arcs[("u2", "fall", "rise")]["on_path"]
    for edge in ("rise", "fall"):
        for stage in found[edge]["stages"]:
            arc = arcs[(stage["instance"], stage["input_edge"], stage["output_edge"])]
            assert (arc["delay"], arc["slew"], arc["load"]) == (stage["delay"], stage["slew"], stage["load"])


@pytest.mark.parametrize("section, message", [
    ("units", "no units section"),
    ("path fall", "no path fall section"),
    ("dcalc u2/S u2/Y", "no report_dcalc arc for u2 S fall to Y rise"),
])
def test_parse_missing_section(section, message):
    with pytest.raises(StaError, match=message):
        parse_output(without(section), "in", "out")


@pytest.mark.parametrize("old, new, message", [
    ("0.297343    0.348831 ^ u2/Y", "0.29x343    0.348831 ^ u2/Y", r"output line 23: cannot parse"),
    ("Delay = 0.125478", "Delay = 0.12547?", r"cannot parse 'Delay = 0\.12547\?'"),
    ("Pi model C2=0.000000 Rpi=0.000000 C1=0.011362, Ceff=0.011362\nP = 1.000000 V = 1.800000 T = 25.000000\n"
     "------- input_net_transition = 0.090878",
     "P = 1.000000 V = 1.800000 T = 25.000000\n------- input_net_transition = 0.090878",
     "arc u2/S to u2/Y has no ceff"),
    (" time 1ns", " time 1ps", "reports time in 1ps, not 1ns"),
    ("Endpoint: out (output port)\nPath Group: unconstrained\nPath Type: max\n\n        Cap        Slew       "
     "Delay        Time   Description\n---------------------------------------------------------------------------"
     "------------\n                           0.000000    0.000000 v",
     "Endpoint: n2 (internal pin)\nPath Group: unconstrained\nPath Type: max\n\n        Cap        Slew       "
     "Delay        Time   Description\n---------------------------------------------------------------------------"
     "------------\n                           0.000000    0.000000 v",
     "the fall path runs from in to n2"),
    ("nudge end dcalc u3/A u3/Y\n", "", "section dcalc u3/A u3/Y has no end"),
])
def test_parse_garbled_line(old, new, message):
    with pytest.raises(StaError, match=message):
        parse_output(replaced(old, new), "in", "out")


def test_parse_warning_line():
    garbled = "Warning 1656: mux3.spef line 34, pin n1 not found.\n" + CAPTURED
    with pytest.raises(StaError, match="output line 1: OpenSTA said 'Warning 1656"):
        parse_output(garbled, "in", "out")


def test_parse_no_path():
    head, _, rest = CAPTURED.partition("nudge begin path fall\n")
    garbled = head + "nudge begin path fall\nNo paths found.\n\nnudge end path fall\n" + rest.partition(
        "nudge end path fall\n")[2]
    with pytest.raises(StaError, match="no path from in to out for a fall input"):
        parse_output(garbled, "in", "out")


def test_parse_wrong_ports():
    with pytest.raises(StaError, match="not from a to out"):
        parse_output(CAPTURED, "a", "out")


# runs without OpenSTA

def fake_sta(tmp_path, body: str) -> str:
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "sta"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_time_chain_without_sta(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(StaError, match=f"OpenSTA on {VERILOG} with {SPEF} and {LIBERTY}: sta is not on PATH"):
        time_chain(LIBERTY, VERILOG, SPEF, "mux3", "in", "out", {"rise": 0.05, "fall": 0.04})


def test_time_chain_missing_file(tmp_path):
    with pytest.raises(StaError, match="absent.spef does not exist"):
        time_chain(LIBERTY, VERILOG, tmp_path / "absent.spef", "mux3", "in", "out", {"rise": 0.05, "fall": 0.04})


@pytest.mark.parametrize("slews, message", [
    ({"rise": 0.05}, "slews must give rise and fall"),
    ({"rise": 0.05, "fall": -0.04}, "fall input slew -0.04 is not a positive number"),
])
def test_time_chain_bad_slews(slews, message):
    with pytest.raises(StaError, match=message):
        time_chain(LIBERTY, VERILOG, SPEF, "mux3", "in", "out", slews)


def test_time_chain_non_zero_exit(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_sta(tmp_path, 'echo "Error: 1670 mux3.spef line 30, syntax error"; exit 1'))
    with pytest.raises(StaError, match="sta exited with 1, saying 'Error: 1670 mux3.spef line 30, syntax error'"):
        time_chain(LIBERTY, VERILOG, SPEF, "mux3", "in", "out", {"rise": 0.05, "fall": 0.04})


def test_time_chain_watchdog(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_sta(tmp_path, "exec sleep 30"))
    monkeypatch.setattr(sta, "STA_TIMEOUT", 1)
    with pytest.raises(StaError, match="sta ran past 1 s"):
        time_chain(LIBERTY, VERILOG, SPEF, "mux3", "in", "out", {"rise": 0.05, "fall": 0.04})


def test_time_chain_passes_inputs(tmp_path, monkeypatch):
    # the fake prints the captured report only when every input arrives as chains.tcl expects
    expected = {"NUDGE_LIBERTY": str(LIBERTY.resolve()), "NUDGE_VERILOG": str(VERILOG.resolve()),
                "NUDGE_SPEF": str(SPEF.resolve()), "NUDGE_TOP": "mux3", "NUDGE_INPUT_PORT": "in",
                "NUDGE_OUTPUT_PORT": "out", "NUDGE_RISE_SLEW": "0.05", "NUDGE_FALL_SLEW": "0.04"}
    checks = " && ".join(f'[ "${name}" = "{value}" ]' for name, value in expected.items())
    monkeypatch.setenv("PATH", fake_sta(tmp_path, f'{checks} && cat "{CASES / "mux3.out"}" || exit 9'))
    found = time_chain(LIBERTY, VERILOG, SPEF, "mux3", "in", "out", {"rise": 0.05, "fall": 0.04})
    assert found == parse_output(CAPTURED, "in", "out")


# runs of OpenSTA

@pytest.mark.tools
def test_time_chain_real_run():
    slews = {"rise": 0.106, "fall": 0.045}
    found = time_chain(LIBERTY, VERILOG, SPEF, "mux3", "in", "out", slews)
    library = parse_liberty(LIBERTY.read_text())
    caps = read_spef(SPEF)

    for edge, opposite in (("rise", "fall"), ("fall", "rise")):
        path = found[edge]
        stages = path["stages"]
        assert stages[0]["input_slew"] == pytest.approx(slews[edge], abs=1e-6)
        assert path["delay"] == pytest.approx(sum(stage["delay"] for stage in stages), abs=5e-6)

        # A0 = 0 and A1 = 1 make Y = !S, so only the negative sense of S to Y is timed
        mux = stages[1]
        assert (mux["cell"], mux["from_pin"], mux["input_edge"], mux["output_edge"]) == (MUX, "S", opposite, edge)
        assert path["output_edge"] == opposite

        # load: the SPEF capacitance of n2 and nand2_4 A for the output edge
        pin_cap = float(library.get_group("cell", NAND).get_group("pin", "A")[f"{mux['output_edge']}_capacitance"])
        assert mux["load"] == pytest.approx(caps["n2"] + pin_cap, abs=2e-6)

        # delay: the Liberty table at the stage's slew and load
        timing = next(group for group in library.get_group("cell", MUX).get_group("pin", "Y").get_groups("timing")
                      if text(group["related_pin"]) == "S" and text(group["timing_sense"]) == "negative_unate")
        table = timing.get_group(f"cell_{mux['output_edge']}")
        expected = bilinear(table.get_array("index_1")[0], table.get_array("index_2")[0],
                            table.get_array("values"), mux["input_slew"], mux["load"])
        assert mux["delay"] == pytest.approx(expected, abs=1e-4)

    disabled = [arc for arc in found["dcalc"] if not arc["on_path"]]
    assert [(arc["instance"], arc["sense"]) for arc in disabled] == [("u2", "positive_unate")] * 2


@pytest.mark.tools
@pytest.mark.parametrize("old, new, message", [
    ("*D_NET n1 0.002500", "*D_NET n1 0.00x2500", r"sta exited with 1, saying 'Error: 1670 .*syntax error'"),
    ("*I u2:S I", "*I u9:S I", r"output line \d+: OpenSTA said 'Warning 1648: .*instance u9:S not found"),
])
def test_time_chain_garbled_spef(tmp_path, old, new, message):
    spef = tmp_path / "garbled.spef"
    spef.write_text(SPEF.read_text().replace(old, new))
    with pytest.raises(StaError, match=f"OpenSTA on {VERILOG} with {spef} and {LIBERTY}: {message}"):
        time_chain(LIBERTY, VERILOG, spef, "mux3", "in", "out", {"rise": 0.05, "fall": 0.04})


@pytest.mark.tools
def test_captured_output_is_current():
    found = time_chain(LIBERTY, VERILOG, SPEF, "mux3", "in", "out", {"rise": 0.05, "fall": 0.04})
    assert found == parse_output(CAPTURED, "in", "out")
