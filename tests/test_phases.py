# ============================================================================
# test_phases.py  clkgen phase waveforms of the array-only weights bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import phases  # noqa: E402
from seq_controls import Sequence, pwl_text  # noqa: E402
from kavringtune import waveform  # noqa: E402


VDD      = 1.8
CODES    = [682, 341, 1023, 0]
PMOS     = ("p3b",)
FRACTION = 0.1

# Delays and 10-90 % times in ns, start then end, near clkgen's at tt
TABLE = {
    # kind    start: delay  edge     end: delay  edge
    "p1":     (3.299, 0.155,    1.762, 0.108),
    "ra":     (3.292, 0.163,    1.777, 0.110),
    "gnd":    (3.408, 0.135,    0.637, 0.050),
    "ref":    (2.066, 0.074,    1.935, 0.102),
    "p2":     (2.838, 0.245,    1.252, 0.144),
    "p2b":    (2.717, 0.237,    1.155, 0.190),
    "p2wb":   (1.954, 0.098,    1.798, 0.140),
    "p3_a":   (2.734, 0.273,    1.732, 0.216),
    "p3b_a":  (2.560, 0.306,    1.560, 0.334),
    "p3v_a":  (1.977, 0.128,    1.010, 0.061),
    "refb_a": (0.984, 0.072,    1.992, 0.108),
    "ref_a":  (0.975, 0.055,    1.988, 0.110),
    "p3_b":   (2.768, 0.270,    1.705, 0.205),
    "p3b_b":  (2.595, 0.302,    1.531, 0.338),
    "p3v_b":  (2.006, 0.119,    0.974, 0.060),
    "refb_b": (1.013, 0.070,    1.950, 0.121),
    "ref_b":  (1.006, 0.059,    1.947, 0.124),
}


@pytest.fixture(scope="module")
def sequence():
    return Sequence(CODES, lead_cycles=6, first_edge=150e-9, cycles=14, transfer_cycle=13)


@pytest.fixture(scope="module")
def waves(sequence):
    return phases.pwl(sequence, VDD, TABLE)


def on_spans(points, gate, fraction=FRACTION):
    """Spans where a switch gate is past fraction of its swing toward on.

    Only the time after the supply ramp counts, since a PMOS gate that
    follows VDD up reads as on against the final VDD.
    """
    points = [(t, v) for t, v in points if t >= phases.SUPPLY_RAMP]
    time, value = (np.array(column) for column in zip(*points))
    if phases.base_name(gate) in PMOS:
        value = VDD - value
    level = fraction * VDD
    starts = list(waveform.crossings(time, value, level, "rise"))
    ends = list(waveform.crossings(time, value, level, "fall"))
    if value[0] >= level:
        starts.insert(0, time[0])
    if len(ends) < len(starts):
        ends.append(np.inf)
    return list(zip(starts, ends))


def overlaps(first, second):
    return [(a, b) for a in first for b in second if a[0] < b[1] and b[0] < a[1]]


def spans(waves, port):
    return on_spans(waves[port], port)


# ----------------------------------------------------------------------------
# Non-overlap
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pair", phases.PAIRS)
def test_p1_and_p2_of_a_pair_never_conduct_together(waves, sequence, pair):
    join = spans(waves, f"p2_{pair}")
    assert len(join) == 10 * sequence.pairs.count(pair)
    for top in ("p1", "ra"):
        assert not overlaps(spans(waves, f"{top}_{pair}"), join)


@pytest.mark.parametrize("pair", phases.PAIRS)
@pytest.mark.parametrize("side", ("p", "n"))
def test_bottom_never_on_ground_and_reference_together(waves, pair, side):
    ground = spans(waves, f"gnd{side}_{pair}")
    assert ground
    assert not overlaps(ground, spans(waves, f"ref{side}_{pair}"))


@pytest.mark.parametrize("pair", phases.PAIRS)
def test_bottom_never_on_reference_and_ota_input_together(waves, pair):
    to_input = spans(waves, f"p3v_{pair}")
    for port in ("refp", "refn", "refb"):
        assert not overlaps(to_input, spans(waves, f"{port}_{pair}"))


def test_output_phases_of_the_pairs_never_together(waves):
    for name in ("p3", "p3b", "p3v"):
        for other in ("p3", "p3b", "p3v"):
            assert not overlaps(spans(waves, f"{name}_a"), spans(waves, f"{other}_b"))


@pytest.mark.parametrize("pair", phases.PAIRS)
def test_bootstrap_resets_stay_off_around_the_join(waves, pair):
    # p2wb fully low
    wide = on_spans([(t, VDD - v) for t, v in waves[f"p2wb_{pair}"]], "p2wb", 0.9)
    for start, end in spans(waves, f"p2_{pair}"):
        assert any(outer_start < start and end < outer_end for outer_start, outer_end in wide)


# ----------------------------------------------------------------------------
# Order and polarity
# ----------------------------------------------------------------------------

def test_bottom_switch_leaves_the_output_ahead_of_the_top(waves):
    for pair in phases.PAIRS:
        bottom_off = [end for _, end in spans(waves, f"p3v_{pair}") if np.isfinite(end)]
        assert bottom_off
        for name in ("p3", "p3b"):
            # the top switch has not started to open when the bottom one is off
            top_off = [end for _, end in on_spans(waves[f"{name}_{pair}"], name, 0.9)
                       if np.isfinite(end)]
            assert len(top_off) == len(bottom_off)
            assert all(bottom < top for bottom, top in zip(bottom_off, top_off))


def test_ground_switch_closes_and_opens_inside_p1(waves):
    for pair in phases.PAIRS:
        top = spans(waves, f"p1_{pair}")
        for side in ("p", "n"):
            for start, end in spans(waves, f"gnd{side}_{pair}"):
                assert any(top_start < start and end < top_end for top_start, top_end in top)


@pytest.mark.parametrize("conversion", range(len(CODES)))
def test_set_bit_grounds_the_p_side_and_a_clear_bit_the_n_side(waves, sequence, conversion):
    code, pair = CODES[conversion], sequence.pairs[conversion]
    grounded = {side: spans(waves, f"gnd{side}_{pair}") for side in ("p", "n")}
    for bit in range(10):
        middle = sequence.edge(conversion, bit) + 0.75 * sequence.period
        closed = {side: any(a < middle < b for a, b in grounded[side]) for side in grounded}
        assert closed == {"p": bool(code >> bit & 1), "n": not code >> bit & 1}


def test_accumulator_reset_only_in_cycle_zero(waves, sequence):
    for conversion, pair in enumerate(sequence.pairs):
        reset = [a for a, _ in spans(waves, f"ra_{pair}")
                 if sequence.edge(conversion) < a < sequence.edge(conversion, 1)]
        assert len(reset) == 1


# ----------------------------------------------------------------------------
# Edge times and PWL text
# ----------------------------------------------------------------------------

def test_first_p1_rises_at_its_measured_delay(waves, sequence):
    time, value = zip(*waves["p1_b"])
    first = waveform.crossings(time, value, VDD / 2, "rise")[0]
    delay, edge = TABLE["p1"][0:2]
    assert first == pytest.approx(sequence.edge(0) + sequence.period / 2 + delay * 1e-9, abs=1e-14)

    above = waveform.crossings(time, value, 0.9 * VDD, "rise")[0]
    below = waveform.crossings(time, value, 0.1 * VDD, "rise")[0]
    assert above - below == pytest.approx(edge * 1e-9, abs=1e-14)


def test_leaving_pair_a_drops_p3v_at_its_measured_delay(waves, sequence):
    time, value = zip(*waves["p3v_a"])
    leave = waveform.crossings(time, value, VDD / 2, "fall")[0]
    delay = TABLE["p3v_a"][2]
    assert leave == pytest.approx(sequence.edge(0, sequence.transfer_cycle) + delay * 1e-9, abs=1e-14)


def test_every_port_of_the_array_is_driven(waves):
    netlist = (Path(__file__).resolve().parents[1] / "circuits" / "array.spice").read_text()
    header = netlist[netlist.index(".subckt array "):].split("\nx", 1)[0]
    ports = header.replace("\n+", " ").split()[2:]
    assert list(waves) == ports[7:]


def test_pwl_text_of_every_port_increases(waves):
    for points in waves.values():
        stamps = [float(word.rstrip("n")) for word in pwl_text(points).split()[0::2]]
        assert all(b > a for a, b in zip(stamps, stamps[1:]))


def test_edge_inside_the_supply_ramp_is_refused():
    short = Sequence([1023], lead_cycles=1, first_edge=5e-9, cycles=14, transfer_cycle=13)
    with pytest.raises(ValueError):
        phases.pwl(short, VDD, TABLE)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

class Record:
    """Raw file stand-in, sampled at every PWL point."""

    def __init__(self, waves):
        self.scale = np.unique(np.concatenate([[t for t, _ in points] for points in waves.values()]))
        self.values = {f"v({port})": np.interp(self.scale, *zip(*points)) for port, points in waves.items()}

    def __getitem__(self, name):
        return self.values[name]


def test_measurement_recovers_the_edges_it_was_given(sequence):
    table = {kind: (1.0 + 0.01 * n, 0.1 + 0.01 * n, 2.0 - 0.01 * n, 0.2 + 0.005 * n)
             for n, kind in enumerate(phases.KINDS)}
    found = phases.measured_edges(Record(phases.pwl(sequence, VDD, table)), sequence, VDD)
    for kind, (start, end) in found.items():
        assert start and end
        assert np.allclose(start, table[kind][0:2], atol=1e-6)
        assert np.allclose(end, table[kind][2:4], atol=1e-6)


def test_measurement_refuses_a_missing_edge(sequence):
    waves = phases.pwl(sequence, VDD, TABLE)
    waves["p2_a"] = [(0.0, 0.0), (sequence.stop, 0.0)]
    with pytest.raises(ValueError):
        phases.measured_edges(Record(waves), sequence, VDD)


def test_edge_table_recovers_the_edges_it_was_given(sequence):
    table = {kind: (1.0 + 0.01 * n, 0.1 + 0.01 * n, 2.0 - 0.01 * n, 0.2 + 0.005 * n)
             for n, kind in enumerate(phases.KINDS)}
    found = phases.measured_edges(Record(phases.pwl(sequence, VDD, table)), sequence, VDD)
    recovered = phases.edge_table(found)
    assert list(recovered) == list(phases.KINDS)
    for kind, row in recovered.items():
        assert row == pytest.approx(table[kind], abs=1e-6)


def found_with(kind, start, end):
    found = {other: ([(1.0, 0.1)], [(2.0, 0.2)]) for other in phases.KINDS}
    found[kind] = (start, end)
    return found


def test_edge_table_is_the_mean_in_either_order():
    start = [(3.0, 0.10), (3.4, 0.30)]
    end = [(1.0, 0.05), (2.0, 0.25), (1.5, 0.15)]
    forward = phases.edge_table(found_with("p2", start, end))["p2"]
    backward = phases.edge_table(found_with("p2", start[::-1], end[::-1]))["p2"]
    assert forward == pytest.approx((3.2, 0.2, 1.5, 0.15), abs=1e-12)
    assert backward == pytest.approx(forward, abs=1e-12)


@pytest.mark.parametrize("start, end", [([], [(2.0, 0.2)]),
                                        ([(1.0, 0.1)], []),
                                        ([(float("nan"), 0.1)], [(2.0, 0.2)]),
                                        ([(1.0, -0.1)], [(2.0, 0.2)])])
def test_edge_table_refuses_a_missing_or_garbled_edge(start, end):
    with pytest.raises(ValueError):
        phases.edge_table(found_with("p3v_b", start, end))


def test_edge_table_refuses_a_missing_kind():
    found = found_with("p1", [(1.0, 0.1)], [(2.0, 0.2)])
    del found["ref_a"]
    with pytest.raises(ValueError):
        phases.edge_table(found)


# ----------------------------------------------------------------------------
# clkgen in the measurement deck
# ----------------------------------------------------------------------------

def test_clkgen_is_included_only_where_the_cells_lack_it(tmp_path):
    root = Path(__file__).resolve().parents[1]
    alone = tmp_path / "alone.spice"
    alone.write_text((root / "circuits" / "array.spice").read_text())
    both = tmp_path / "both.spice"
    both.write_text(alone.read_text() + (root / "circuits" / "clkgen.spice").read_text())
    assert phases.clkgen_includes(alone) == [str(phases.CLKGEN)]
    assert phases.clkgen_includes(both) == []
    assert phases.CLKGEN.exists()


def test_clkgen_include_refuses_a_missing_or_garbled_netlist(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt array a b\nc1 a b 1f\n")
    for path in (garbled, tmp_path / "missing.spice"):
        with pytest.raises(SystemExit):
            phases.clkgen_includes(path)
