import pytest

from nudge import second
from nudge.effort import REFERENCE, Entry

CAP = {"rise": 0.00225, "fall": 0.00205}


def entry(out_edge, tau, p=2.5):
    cause = "fall" if out_edge == "rise" else "rise"
    return Entry(REFERENCE, "A", "Y", "no side inputs", "negative_unate", out_edge, cause, 100.0, CAP[cause] * 1e3,
                 1.7, tau, 1.0, p, 0.4, 1.0)


# fanout run: slopes in ns per gate, FO4 delays in ns
DIRECT = {"rise": {"slope": 0.0160, "fo4": 0.1080}, "fall": {"slope": 0.0090, "fo4": 0.0720}}


def by_what(rows):
    return {row["what"]: row for row in rows}


def test_tau_against_a_hand_calculation():
    # a rising output loads gates that rise (2.25 fF each); tau counts the falling cause, as the table holds it
    rows = by_what(second.tau_rows(DIRECT, [entry("rise", 14.6), entry("fall", 9.9)], CAP))
    assert rows["tau, rise output"]["difference"] == pytest.approx(14.6 / (16.0 * 2.05 / 2.25) - 1)
    assert rows["tau, fall output"]["difference"] == pytest.approx(9.9 / (9.0 * 2.25 / 2.05) - 1)
    # FO4: tau (g h + p) with h = 4 gates' capacitance over C_in
    fo4_rise = 14.6 * (4 * 2.25 / 2.05 + 2.5)
    assert rows["inv_1 FO4 delay, rise output"]["difference"] == pytest.approx(fo4_rise / 108.0 - 1)


def test_tau_just_past_the_bound_misses():
    direct_rise = 16.0 * 2.05 / 2.25
    inside = by_what(second.tau_rows(DIRECT, [entry("rise", direct_rise * 1.0999), entry("fall", 9.9)], CAP))
    past = by_what(second.tau_rows(DIRECT, [entry("rise", direct_rise * 1.1001), entry("fall", 9.9)], CAP))
    assert inside["tau, rise output"]["problem"] is None
    assert "tau, rise output" in past["tau, rise output"]["problem"]


def test_swapped_or_doubled_tau_misses():
    swapped = by_what(second.tau_rows(DIRECT, [entry("rise", 9.9), entry("fall", 14.6)], CAP))
    assert swapped["tau, rise output"]["problem"] and swapped["tau, fall output"]["problem"]
    doubled = by_what(second.tau_rows(DIRECT, [entry("rise", 2 * 14.6), entry("fall", 9.9)], CAP))
    assert doubled["tau, rise output"]["problem"]


def test_missing_inverter_row_fails():
    with pytest.raises(second.SecondError, match="0 inv_1 rows for a fall output"):
        second.tau_rows(DIRECT, [entry("rise", 14.6)], CAP)


def test_pincap_within_the_bound_passes():
    rows = second.pincap_rows(REFERENCE, "A", {"rise": 0.00220, "fall": 0.00195}, CAP, True)
    assert [row["problem"] for row in rows] == [None, None]
    assert rows[0]["difference"] == pytest.approx(2.25 / 2.20 - 1)


@pytest.mark.parametrize("factor, fails", [(1.1499, False), (1.1501, True), (0.8501, False), (0.8499, True)])
def test_pincap_just_past_the_bound(factor, fails):
    apart = {"rise": 0.00225, "fall": 0.00150}
    found = {"rise": apart["rise"] / factor, "fall": 0.00150}
    problem = second.pincap_rows(REFERENCE, "A", found, apart, True)[0]["problem"]
    assert (problem is not None) == fails


def test_swapped_pincap_edges_fail_though_within_the_bound():
    found = {"rise": 0.00218, "fall": 0.00200}
    assert [row["problem"] for row in second.pincap_rows(REFERENCE, "A", found, CAP, True)] == [None, None]
    rows = second.pincap_rows(REFERENCE, "A", found, {"rise": CAP["fall"], "fall": CAP["rise"]}, True)
    assert all(abs(row["difference"]) <= 0.15 for row in rows)
    assert all("lies as near" in row["problem"] for row in rows)


def test_without_the_swap_rule_only_the_bound_counts():
    found = {"rise": 0.00218, "fall": 0.00200}
    rows = second.pincap_rows("sky130_fd_sc_hd__nand2_4", "A", found, {"rise": CAP["fall"], "fall": CAP["rise"]}, False)
    assert [row["problem"] for row in rows] == [None, None]
    assert rows[0]["what"] == "nand2_4 A rise_capacitance"


# slew term against ngspice at two slews

def _scripted_slews(monkeypatch, per_edge):
    def measure_rows(runner, context, arc, rows, label, predictor):
        return [(0.05 + per_edge[row.input_edge] * row.slew, 0.04) for row in rows]
    monkeypatch.setattr(second, "measure_rows", measure_rows)


INVERTER = type("Context", (), {"logic": type("Logic", (), {"arcs": [None]})()})()


def slewed(out_edge, term):
    return Entry(REFERENCE, "A", "Y", "no side inputs", "negative_unate", out_edge,
                 "fall" if out_edge == "rise" else "rise", 100.0, 2.0, 1.7, 15.0, 1.0, 2.5, term, 1.0)


@pytest.mark.parametrize("term, fails", [(0.40 * 1.0999, False), (0.40 * 1.1001, True), (0.40 * 0.8999, True)])
def test_slew_term_just_past_the_bound(monkeypatch, term, fails):
    # a falling input moves the rising output 0.40 ps per ps of slew, a rising input 0.30
    _scripted_slews(monkeypatch, {"fall": 0.40, "rise": 0.30})
    rows = second.slew_term_rows(None, INVERTER, [slewed("rise", term), slewed("fall", 0.30)])
    assert rows[0]["difference"] == pytest.approx(term / 0.40 - 1)
    assert (rows[0]["problem"] is not None) == fails
    assert rows[1]["problem"] is None


def test_swapped_slew_terms_fail(monkeypatch):
    _scripted_slews(monkeypatch, {"fall": 0.40, "rise": 0.30})
    rows = second.slew_term_rows(None, INVERTER, [slewed("rise", 0.30), slewed("fall", 0.40)])
    assert all(row["problem"] for row in rows)
