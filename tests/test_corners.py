import re
import shutil

import pytest

from nudge import edge, kit, measure
from nudge.logic import NEGATIVE, Arc, State
from nudge.measure import CellContext, Row, Thresholds
from test_rows import Logic

ATTRIBUTE = re.compile(r"^\s*(\w+)\s*:\s*\"?([-+\d.eE]+)\"?\s*;", re.MULTILINE)
LEVELS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
          "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
          "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
          "nom_voltage", "nom_temperature")
ARC = Arc("sky130_fd_sc_hd__inv_1", "A", "Y", [State((), NEGATIVE)])


def header(path):
    """The library-level numbers of a kit Liberty, read with a pattern and not with the kit reader."""
    text = path.read_text()
    head = text[:text.index("cell (")]
    found = {name: float(value) for name, value in ATTRIBUTE.findall(head) if name in LEVELS}
    assert set(found) == set(LEVELS), f"{path}: header lacks {set(LEVELS) - set(found)}"
    return found


def deck(corner_name, liberty=None):
    corner = kit.corner(corner_name)
    conventions = kit.read_conventions(corner, path=liberty)
    context = CellContext(ARC.cell, corner, Thresholds(conventions, corner.vdd, edge.named("shaped")), "cell.spice",
                          ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), "* models", Logic())
    rows = [Row(0, 0.2, 0.01, 0, "rise"), Row(0, 0.2, 0.01, 0, "fall")]
    return measure.arc_deck(context, ARC, rows, "round 1", [(2.0, 0.001)] * 2).deck


def differences(text, numbers):
    """Each level the deck measures at, against the header's thresholds at its supply."""
    vdd = numbers["nom_voltage"]
    found = []
    if f"vvpwr vpwr 0 {vdd:g}" not in text or f".temp {numbers['nom_temperature']:g}" not in text:
        found.append("supply or temperature")
    for line in text.splitlines():
        if not line.startswith("meas tran"):
            continue
        got = [float(value) for value in re.findall(r"val=([-+\d.eE]+)", line)]
        edges = re.findall(r"(rise|fall)=1", line)
        if line.split()[2] == "delay":
            wanted = [numbers[f"input_threshold_pct_{edges[0]}"], numbers[f"output_threshold_pct_{edges[1]}"]]
        else:
            out = edges[0]
            low, high = numbers[f"slew_lower_threshold_pct_{out}"], numbers[f"slew_upper_threshold_pct_{out}"]
            wanted = [low, high] if out == "rise" else [high, low]
        if any(abs(value - vdd * pct / 100) > 1e-6 for value, pct in zip(got, wanted)) or len(got) != 2:
            found.append(line)
    return found


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_decks_measure_at_the_header_thresholds(corner):
    numbers = header(kit.liberty_path(corner))
    assert numbers["slew_derate_from_library"] == 1.0
    text = deck(corner)
    assert text.count("meas tran") == 4
    assert differences(text, numbers) == []


def test_both_headers_give_the_same_thresholds():
    tt, ss = header(kit.liberty_path("tt")), header(kit.liberty_path("ss"))
    assert {name: tt[name] for name in LEVELS[:9]} == {name: ss[name] for name in LEVELS[:9]}
    assert (ss["nom_voltage"], ss["nom_temperature"]) == (1.6, 100.0)


@pytest.mark.parametrize("name, value", [("slew_lower_threshold_pct_rise", "10.0"),
                                         ("output_threshold_pct_fall", "45.0")])
def test_a_header_with_other_thresholds_fails(tmp_path, name, value):
    copy = tmp_path / "ss.lib"
    shutil.copy(kit.liberty_path("ss"), copy)
    text = copy.read_text()
    changed = re.sub(rf"(\b{name}\s*:\s*)[\d.]+", rf"\g<1>{value}", text, count=1)
    assert changed != text
    copy.write_text(changed)
    assert differences(deck("ss"), header(copy)) != []
    # decks filled from that header follow it
    assert differences(deck("ss", copy), header(copy)) == []
