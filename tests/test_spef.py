import math
import re
import subprocess
from pathlib import Path

import pytest

from nudge.spef import SpefError, read_spef, write_spef

CASES = Path(__file__).parent / "cases" / "sta"
LIBERTY = Path(__file__).parents[1] / "libs" / "effort_tt_sample.lib"
WARNING = re.compile(r"\b(warning|error)\b", re.IGNORECASE)

# the mux3 case: inv_1, mux2i_1 S to Y, nand2_4
CAPS = {"in": 0.001, "n1": 0.0025, "n2": 0.004, "out": 0.006}
CONNECTIONS = {
    "in": [("", "in", "I"), ("u1", "A", "I")],
    "n1": [("u1", "Y", "O"), ("u2", "S", "I")],
    "n2": [("u2", "Y", "O"), ("u3", "A", "I")],
    "out": [("u3", "Y", "O"), ("", "out", "O")],
}


def written(tmp_path, caps=CAPS, connections=CONNECTIONS) -> Path:
    path = tmp_path / "mux3.spef"
    write_spef(path, "mux3", caps, connections)
    return path


def edited(tmp_path, old: str, new: str, count: int = 1) -> Path:
    text = written(tmp_path).read_text()
    assert old in text
    path = tmp_path / "edited.spef"
    path.write_text(text.replace(old, new, count))
    return path


def fails(path: Path, line: int, message: str) -> None:
    with pytest.raises(SpefError, match=rf"^{re.escape(str(path))} line {line}: .*{message}"):
        read_spef(path)


# writer

def test_round_trip(tmp_path):
    caps = {"in": 0.0012345, "n1": 0.0, "n2": 0.25, "out": 1.5e-5}
    found = read_spef(written(tmp_path, caps))
    assert list(found) == list(caps)
    for net, cap in caps.items():
        assert found[net] == pytest.approx(cap, abs=5e-7)


def test_written_bytes_match_committed_case(tmp_path):
    first = written(tmp_path).read_bytes()
    assert first == written(tmp_path).read_bytes()
    assert first == (CASES / "mux3.spef").read_bytes()


def test_lumped_net_shape(tmp_path):
    text = written(tmp_path).read_text()
    header = text.split("\n\n")[0].splitlines()
    assert header[-4:] == ["*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY"]
    assert ("*D_NET n1 0.002500\n*CONN\n*I u1:Y O\n*I u2:S I\n*CAP\n1 u1:Y 0.002500\n"
            "*RES\n1 u1:Y u2:S 0\n*END\n") in text
    assert "*CONN\n*I u3:Y O\n*P out O\n*CAP\n1 u3:Y 0.006000\n*RES\n1 u3:Y out 0\n*END" in text


@pytest.mark.parametrize("net, pins, message", [
    ("n1", [("u2", "S", "I")], "needs exactly one driver, has none"),
    ("n1", [("u1", "Y", "O"), ("u4", "Y", "O"), ("u2", "S", "I")], "has u1:Y, u4:Y"),
    ("n1", [("u1", "Y", "O"), ("u2", "S", "B")], "is not I or O"),
    ("n1", [("u1", "Y", "O"), ("u2/x", "S", "I")], "is not a plain identifier"),
])
def test_write_rejects_connections(tmp_path, net, pins, message):
    connections = dict(CONNECTIONS, **{net: pins})
    with pytest.raises(ValueError, match=message):
        written(tmp_path, connections=connections)


@pytest.mark.parametrize("cap", [-1e-4, math.nan, math.inf])
def test_write_rejects_capacitance(tmp_path, cap):
    with pytest.raises(ValueError, match="capacitance"):
        written(tmp_path, caps=dict(CAPS, n2=cap))


def test_write_rejects_unmatched_nets(tmp_path):
    with pytest.raises(ValueError, match="disagree on the nets n3"):
        written(tmp_path, caps=dict(CAPS, n3=0.001))


@pytest.mark.tools
def test_sta_reads_spef_without_warning(tmp_path):
    spef = written(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{LIBERTY}}}\nread_verilog {{{CASES / 'mux3.v'}}}\nlink_design mux3\n"
                      f"read_spef {{{spef}}}\nreport_parasitic_annotation\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                          text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not WARNING.search(output), output
    # every load pin is reached, so OpenSTA adds its pin capacitance to the net
    assert "Found 0 unannotated drivers." in output
    assert "Found 0 partially unannotated drivers." in output


# reader

def test_read_converts_femtofarads(tmp_path):
    path = edited(tmp_path, "*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert read_spef(path)["n2"] == pytest.approx(4e-6, rel=1e-12)


def test_read_missing_file(tmp_path):
    path = tmp_path / "absent.spef"
    with pytest.raises(SpefError, match=f"^{re.escape(str(path))}: cannot read SPEF"):
        read_spef(path)


@pytest.mark.parametrize("keyword", ["*DESIGN ", "*C_UNIT", "*L_UNIT"])
def test_read_missing_header_line(tmp_path, keyword):
    text = written(tmp_path).read_text()
    kept = [line for line in text.splitlines(keepends=True) if not line.startswith(keyword)]
    path = tmp_path / "edited.spef"
    path.write_text("".join(kept))
    # *PORTS, now on line 15, is the first line after the header
    fails(path, 15, f"the header has no {re.escape(keyword.strip())} line")


def test_read_total_disagrees_with_caps(tmp_path):
    path = edited(tmp_path, "*D_NET n2 0.004000", "*D_NET n2 0.004002")
    fails(path, 40, r"totals 0.004002 but its \*CAP entries sum to 0.004")


def test_read_total_within_written_precision(tmp_path):
    # the total passes the check, and the entries give the load
    path = edited(tmp_path, "*D_NET n2 0.004000", "*D_NET n2 0.0040004")
    assert read_spef(path)["n2"] == pytest.approx(0.004)


def test_read_repeated_net(tmp_path):
    path = edited(tmp_path, "*D_NET n2 0.004000", "*D_NET n1 0.004000")
    fails(path, 40, "net n1 appears twice")


@pytest.mark.parametrize("old, new, line, message", [
    ("*CONN\n*I u1:Y O", "*CONN\n*X u1:Y O", 32, r"cannot parse '\*X u1:Y O'"),
    ("1 u2:Y 0.004000", "1 u2:Y 0.004000 0.1", 45, "cannot parse"),
    ("1 u2:Y u3:A 0", "1 u2:Y u3:A", 47, "cannot parse"),
    ("*T_UNIT 1 NS", "*T_UNIT 1 SECONDS", 11, "unit SECONDS is not one of NS, PS"),
    ("*END\n\n*D_NET n2", "\n*D_NET n2", 39, r"\*D_NET n1 has no \*END"),
    ("in I\nout O", "in I\nout", 18, "cannot parse 'out'"),
])
def test_read_unparsed_line(tmp_path, old, new, line, message):
    fails(edited(tmp_path, old, new), line, message)


@pytest.mark.parametrize("value, message", [
    ("inf", "capacitance inf is not finite"),
    ("nan", "capacitance nan is not finite"),
    ("1e999", "capacitance 1e999 is not finite"),
    ("0.004x", "capacitance '0.004x' is not a number"),
    ("4_0", "capacitance '4_0' is not a number"),
    ("-0.004", "capacitance -0.004 is negative"),
])
def test_read_bad_number(tmp_path, value, message):
    fails(edited(tmp_path, "1 u2:Y 0.004000", f"1 u2:Y {value}"), 45, message)


def test_read_non_finite_total(tmp_path):
    fails(edited(tmp_path, "*D_NET n2 0.004000", "*D_NET n2 nan"), 40, "total capacitance nan is not finite")


def test_read_no_nets(tmp_path):
    path = tmp_path / "empty.spef"
    path.write_text(written(tmp_path).read_text().split("\n\n")[0] + "\n")
    fails(path, 14, r"no \*D_NET")
