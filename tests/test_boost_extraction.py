# ============================================================================
# test_boost_extraction.py  bootstrap core nets of an extracted array
# ============================================================================

import pytest

from kavringtune.extraction import (ExtractionError, boot_figures, boot_report,
                                    read_netlist, worst_boot)


def test_known_totals(cases):
    figures = boot_report(cases / "extracted_boost.spice")
    gate = figures["pa"]["gate"]
    assert gate["join"] == pytest.approx(3.5, abs=1e-6)
    assert gate["replica"] == pytest.approx(3.0, abs=1e-6)
    assert gate["difference"] == pytest.approx(0.5, abs=1e-6)
    assert figures["pa"]["boot_top"]["replica"] == pytest.approx(3.0, abs=1e-6)
    assert figures["nb"]["boot_top"]["difference"] == pytest.approx(-0.8, abs=1e-6)
    assert figures["pb"]["x"]["join"] == pytest.approx(2.3, abs=1e-6)
    assert figures["pb"]["x"]["difference"] == pytest.approx(0.0, abs=1e-6)
    assert figures["na"]["mid"]["join"] == pytest.approx(2.2, abs=1e-6)
    assert figures["na"]["knee"]["join"] == pytest.approx(2.2, abs=1e-6)
    assert figures["na"]["knee"]["difference"] == pytest.approx(0.2, abs=1e-6)
    assert figures["pa"]["knee"]["replica"] == pytest.approx(2.0, abs=1e-6)


def test_worst_pick_in_both_orders(cases):
    figures = boot_report(cases / "extracted_boost.spice")
    pair, name, value = worst_boot(figures)
    assert (pair, name) == ("nb", "boot_top") and value == pytest.approx(-0.8)
    reversed_order = {p: dict(reversed(list(rows.items())))
                      for p, rows in reversed(list(figures.items()))}
    pair, name, value = worst_boot(reversed_order)
    assert (pair, name) == ("nb", "boot_top") and value == pytest.approx(-0.8)


def test_missing_net_fails(cases):
    capacitors, nets = read_netlist(cases / "extracted_boost.spice")
    with pytest.raises(ExtractionError, match="not in the netlist"):
        boot_figures(capacitors, nets - {"xna_xrep_xbs_mid"}, "na")


def test_net_without_capacitor_fails(cases, tmp_path):
    text = (cases / "extracted_boost.spice").read_text()
    path = tmp_path / "cut.spice"
    path.write_text(text.replace("C4 xpa_xjoin_xbs_mid vss 2.0f\n",
                                 "X4 xpa_xjoin_xbs_mid vss vss vss sky130_fd_pr__nfet_01v8 "
                                 "w=1 l=0.15\n"))
    with pytest.raises(ExtractionError, match="no capacitor on xpa_xjoin_xbs_mid"):
        boot_report(path)


def test_garbled_value_fails(cases, tmp_path):
    text = (cases / "extracted_boost.spice").read_text()
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace("C4 xpa_xjoin_xbs_mid vss 2.0f\n",
                                 "C4 xpa_xjoin_xbs_mid vss 2.0q\n"))
    with pytest.raises(ExtractionError, match="not a capacitance"):
        boot_report(path)


def test_no_core_fails():
    with pytest.raises(ExtractionError, match="no bootstrap net"):
        worst_boot({})
