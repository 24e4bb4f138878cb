# ============================================================================
# test_extraction.py  top-plate figures of an extracted array
# ============================================================================

import pytest

from kavringtune.extraction import (IMBALANCE_TARGET_FF, ExtractionError, pair_figures,
                                    pair_loads, read_netlist, report, worst)


def test_known_pair(cases):
    figures = report(cases / "extracted_array.spice")
    pa = figures["pa"]
    assert pa["c_ab"] == pytest.approx(0.30, abs=1e-6)
    assert pa["c_pa"] == pytest.approx(0.30 + 2.5 + 0.80, abs=1e-6)
    assert pa["c_pb"] == pytest.approx(0.30 + 2.5 + 0.60, abs=1e-6)
    assert pa["imbalance"] == pytest.approx(0.20, abs=1e-6)
    assert figures["nb"]["imbalance"] == pytest.approx(-0.45, abs=1e-6)
    assert pa["trim_error"] == pytest.approx(0.20 - IMBALANCE_TARGET_FF, abs=1e-6)


def test_pair_loads(cases):
    loads = pair_loads(report(cases / "extracted_array.spice"))
    assert loads["p"] == pytest.approx(3.50 - 2.01, abs=1e-6)
    assert loads["n"] == pytest.approx(2.01 - 2.345, abs=1e-6)


def test_pair_loads_need_both_pairs(cases):
    figures = report(cases / "extracted_array.spice")
    del figures["pb"]
    with pytest.raises(ExtractionError, match="no pair"):
        pair_loads(figures)


def test_worst_pick_in_both_orders(cases):
    figures = report(cases / "extracted_array.spice")
    assert worst(figures, "c_ab") == ("pa", pytest.approx(0.30))
    assert worst(figures, "imbalance") == ("nb", pytest.approx(-0.45))
    reversed_order = dict(reversed(list(figures.items())))
    assert worst(reversed_order, "c_ab") == ("pa", pytest.approx(0.30))
    assert worst(reversed_order, "imbalance") == ("nb", pytest.approx(-0.45))


def test_missing_coupling_fails(cases, tmp_path):
    text = (cases / "extracted_array.spice").read_text()
    path = tmp_path / "cut.spice"
    path.write_text(text.replace("Cw0 xpa_ca_top xpa_cb_top 3.0e-16\n", ""))
    with pytest.raises(ExtractionError, match="no capacitor between"):
        report(path)


def test_missing_net_fails(cases):
    capacitors, nets = read_netlist(cases / "extracted_array.spice")
    with pytest.raises(ExtractionError, match="not in the netlist"):
        pair_figures(capacitors, nets - {"xna_cb_top"}, "na")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no extracted netlist"):
        report(tmp_path / "absent.spice")


@pytest.mark.parametrize("line", ["Cw0 xpa_ca_top xpa_cb_top 3.0e-1x6\n",
                                  "Cw0 xpa_ca_top xpa_cb_top\n",
                                  "Cw0 xpa_ca_top xpa_cb_top -3.0e-16\n"])
def test_garbled_line_fails(cases, tmp_path, line):
    text = (cases / "extracted_array.spice").read_text()
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace("Cw0 xpa_ca_top xpa_cb_top 3.0e-16\n", line))
    with pytest.raises(ExtractionError):
        report(path)


def test_no_capacitor_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt array a b\nX0 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n.ends\n")
    with pytest.raises(ExtractionError, match="no parasitic capacitor"):
        report(path)
