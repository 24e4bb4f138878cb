# ============================================================================
# test_probes.py  probe names in schematic and flat netlists
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

from kavringtune import probes

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import weights  # noqa: E402


@pytest.fixture
def schematic(cases):
    return (cases / "probe_schematic.spice").read_text()


@pytest.fixture
def flat(cases):
    return (cases / "probe_flat.spice").read_text()


def one_cap_per_net(text, cell):
    """A flat stand-in of cell that holds every net at its flat top name."""
    nets = sorted({net.replace(".", "_") for net in probes.net_names(probes.read_subckts(text), cell).values()})
    ports = probes.read_subckts(text)[cell].ports
    lines = [f".subckt {cell} {' '.join(ports)}"]
    lines += [f"c{n} {net} 0 1f" for n, net in enumerate(nets)]
    return "\n".join(lines + [".ends"]) + "\n"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_continuation_lines_and_parameters_are_read(schematic):
    subckts = probes.read_subckts(schematic)
    assert subckts["branch"].ports == ["in", "out", "vss"]
    assert ("x2", ["mid", "out", "vss"], "leaf") in subckts["branch"].instances
    assert "w=10" not in subckts["leaf"].nodes
    assert {"a", "b", "g", "vss"} <= subckts["leaf"].nodes


def test_every_name_of_a_net_maps_to_its_highest_one(schematic):
    names = probes.net_names(probes.read_subckts(schematic), "cell")
    assert names["xl.x1.b"] == names["xl.x2.a"] == names["xl.mid"] == "xl.mid"
    assert names["xl.out"] == names["xr.in"] == names["xr.x1.a"] == "node"
    assert names["xr.x2.g"] == "xr.x2.g"
    assert names["xl.x1.g"] != names["xl.x2.g"]


def test_a_subckt_without_ends_fails(schematic):
    with pytest.raises(probes.NetlistError):
        probes.read_subckts(schematic.replace(".ends leaf", ""))


def test_an_instance_with_a_wrong_node_count_fails(schematic):
    with pytest.raises(probes.NetlistError):
        probes.net_names(probes.read_subckts(schematic.replace("x1 in mid vss leaf", "x1 in mid leaf")),
                         "cell")


def test_a_missing_cell_fails(schematic):
    with pytest.raises(probes.NetlistError):
        probes.net_names(probes.read_subckts(schematic), "array")


# ----------------------------------------------------------------------------
# Probe names
# ----------------------------------------------------------------------------

def test_schematic_probes_keep_their_dotted_top_name(schematic):
    names = probes.Probes(schematic, schematic, "cell", "xdut")
    assert names.node("xdut.xl.x1.g") == "xdut.xl.x1.g"
    assert names.node("XDUT.XL.X2.A") == "xdut.xl.mid"
    assert names.node("xdut.xr.x1.a") == "xdut.node"
    assert names.node("vdd") == "vdd"
    assert names.vector("v(xdut.xr.mid)") == "v(xdut.xr.mid)"


def test_flat_probes_take_the_alias_that_the_netlist_holds(schematic, flat):
    names = probes.Probes(schematic, flat, "cell", "xdut")
    assert names.node("xdut.xl.x1.g") == "xdut.xl_x1_g"
    assert names.node("xdut.xl.x2.a") == "xdut.xl_mid"
    assert names.node("xdut.xr.x2.a") == "xdut.xr_mid"
    assert names.node("xdut.xr.x1.a") == "xdut.node"
    assert names.vector("V(xdut.xr.x2.g)") == "v(xdut.xr_x2_g)"


def test_a_net_missing_from_the_flat_netlist_fails(schematic, flat):
    names = probes.Probes(schematic, flat.replace("xr_x2_g", "a_12_34#"), "cell", "xdut")
    with pytest.raises(probes.NetlistError):
        names.node("xdut.xr.x2.g")


def test_two_aliases_of_one_net_in_a_flat_netlist_fail(schematic, flat):
    names = probes.Probes(schematic, flat.replace("C0 xl_mid", "C0 xl_x1_b"), "cell", "xdut")
    with pytest.raises(probes.NetlistError):
        names.node("xdut.xl.mid")


def test_a_net_missing_from_the_schematic_fails(schematic, flat):
    for netlist in (schematic, flat):
        with pytest.raises(probes.NetlistError):
            probes.Probes(schematic, netlist, "cell", "xdut").node("xdut.xl.nowhere")


def test_probed_raw_reads_the_flat_vector():
    class Raw:
        scale = np.array([0.0, 1.0])
        vectors = {"v(xdut.xl_x1_g)": np.array([1.0, 2.0]), "v(vdd)": np.array([1.8, 1.8])}

        def __getitem__(self, name):
            return self.vectors[name]

        def __contains__(self, name):
            return name in self.vectors

    schematic = (Path(__file__).parent / "cases" / "probe_schematic.spice").read_text()
    flat = (Path(__file__).parent / "cases" / "probe_flat.spice").read_text()
    raw = probes.ProbedRaw(Raw(), probes.Probes(schematic, flat, "cell", "xdut"))
    assert list(raw["v(xdut.xl.x1.g)"]) == [1.0, 2.0]
    assert list(raw["v(vdd)"]) == [1.8, 1.8]
    assert "v(xdut.xl.x1.g)" in raw


# ----------------------------------------------------------------------------
# The array's own probes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("form", ("schematic", "flat"))
def test_every_node_of_the_weights_bench_resolves(form):
    schematic = (ROOT / "circuits" / "array.spice").read_text()
    netlist = schematic if form == "schematic" else one_cap_per_net(schematic, "array")
    names = probes.Probes(schematic, netlist, "array", "xarr")
    resolved = {node: names.node(node) for node in weights.saved_nodes()}
    inner = [node for node in resolved if node.startswith("xarr.")]
    plates, join, replica = 4, 11, 8
    assert len(inner) == 4 * (plates + join + replica)
    if form == "schematic":
        assert all(resolved[node] == node for node in resolved)
    else:
        assert resolved["xarr.xpb.cb_top"] == "xarr.xpb_cb_top"
        assert resolved["xarr.xna.xjoin.xbs.gate"] == "xarr.xna_xjoin_xbs_gate"
    assert len(set(resolved.values())) == len(resolved)
