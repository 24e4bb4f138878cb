# ============================================================================
# test_netnames.py  inner net names in schematic and extracted netlists
# ============================================================================

import pytest

from kavringtune.netnames import NetNameError, inner_net, netlist_cells, node, read_cells


def test_hierarchical_names_kept(cases):
    cells = netlist_cells(str(cases / "array_hierarchy.spice"))
    assert inner_net(cells, "array", "xpa.cb_top") == "xpa.cb_top"
    assert inner_net(cells, "array", "xpa.xjoin.xbs.gate") == "xpa.xjoin.xbs.gate"
    assert inner_net(cells, "array", "xpa.xjoin.late1") == "xpa.xjoin.late1"
    assert inner_net(cells, "array", "p1_a") == "p1_a"


def test_flat_names_joined(cases):
    cells = netlist_cells(str(cases / "extracted_boost.spice"))
    assert inner_net(cells, "array", "xpa.xjoin.xbs.gate") == "xpa_xjoin_xbs_gate"
    assert inner_net(cells, "array", "xnb.xrep.xbs.knee") == "xnb_xrep_xbs_knee"
    assert inner_net(cells, "array", "vref") == "vref"
    cells = netlist_cells(str(cases / "extracted_array.spice"))
    assert inner_net(cells, "array", "xpa.cb_top") == "xpa_cb_top"


def test_node_from_environment(cases, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "extracted_array.spice"))
    assert node("xdut.xarr", "array", "xpa.ca_bottom") == "xdut.xarr.xpa_ca_bottom"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cases / "array_hierarchy.spice"))
    assert node("xarr", "array", "xpa.ca_top") == "xarr.xpa.ca_top"


def test_missing_net_fails(cases):
    for name in ("array_hierarchy.spice", "extracted_array.spice"):
        cells = netlist_cells(str(cases / name))
        with pytest.raises(NetNameError, match="not in the netlist"):
            inner_net(cells, "array", "xpa.cbtop")
    with pytest.raises(NetNameError, match="no subcircuit"):
        inner_net(cells, "missing", "xpa.cb_top")


def test_no_netlist_fails(cases, monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(NetNameError, match="not set"):
        node("xarr", "array", "xpa.cb_top")
    with pytest.raises(NetNameError, match="no netlist"):
        node("xarr", "array", "xpa.cb_top", netlist=tmp_path / "absent.spice")


def test_garbled_netlist_fails(cases):
    text = (cases / "array_hierarchy.spice").read_text()
    with pytest.raises(NetNameError, match="has no .ends"):
        read_cells(text.replace(".ends array", ""))
    with pytest.raises(NetNameError, match="has no .ends"):
        read_cells(text.replace(".ends pair", ""))
    with pytest.raises(NetNameError, match="no subcircuit"):
        read_cells("* nothing here\nr1 a b 1k\n")
