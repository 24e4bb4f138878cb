# ============================================================================
# test_top_post.py  run codes and MODE change of the top bench
# ============================================================================

import numpy as np
import pytest
from conftest import load_bench


VDD     = 1.8
FAST    = 40e-9
SLOW    = 320e-9
EDGE    = 0.5e-9
DELAY   = 3e-9


top_post = load_bench("top_post")


# ----------------------------------------------------------------------------
# Synthetic top run
# ----------------------------------------------------------------------------

class Run(dict):
    """Waveforms by name, with a common time scale, as the raw reader gives."""

    def __init__(self, scale, vectors):
        super().__init__(vectors)
        self.scale = scale


def logic(changes, end, start_level=0):
    """Breakpoints of a logic signal that toggles at the given times."""
    times, levels, level = [0.0], [start_level * VDD], start_level
    for when in sorted(changes):
        level = 1 - level
        times += [when, when + EDGE]
        levels += [(1 - level) * VDD, level * VDD]
    times.append(end)
    levels.append(level * VDD)
    return np.array(times), np.array(levels)


def synthetic_run(codes, modes, bias_at=None):
    """Conversions of the given codes, the clock period following each mode.

    MODE turns half a cycle before edge 22 (rise) or after it (fall) of the
    last conversion before the change, and the clock's period changes with
    cycle 23 of that conversion. bias_at gives LOWBIAS's one switch after
    the change; by default it is cut 3 ns after cycle 0 of the first slow
    conversion, or restored 3 ns after MODE falls.
    """
    after = next(index for index in range(1, len(modes)) if modes[index] != modes[0])
    edges, starts = [], []
    when = 1e-6
    for index in range(len(codes) + 1):
        starts.append(len(edges))
        mode = modes[min(index, len(modes) - 1)]
        for cycle in range(24 if index < len(codes) else 20):
            edges.append(when)
            slow = mode == 1 or (index == after - 1 and cycle == 23)
            when += SLOW if slow else FAST
    end = when
    edges = np.array(edges)

    clock_changes = np.sort(np.concatenate([edges, edges + np.diff(np.append(edges, end)) / 2]))
    sync_changes = np.concatenate([[edges[start] + 2e-9, edges[start + 1] + 2e-9] for start in starts])
    last = starts[after - 1]
    rising = modes[after] == 1
    turn = (edges[last + 21] + edges[last + 22]) / 2 if rising else \
        (edges[last + 22] + edges[last + 23]) / 2
    if bias_at is None:
        bias_at = edges[starts[after]] + DELAY if rising else turn + DELAY

    signals = {
        "v(vdd)": (np.array([0.0, end]), np.array([VDD, VDD])),
        "v(clk)": logic(clock_changes, end),
        "v(sync)": logic(sync_changes, end),
        "v(mode)": logic([turn], end, modes[0]),
        "v(xdut.lowbias)": logic([bias_at], end, 1 - modes[after]),
    }
    for bit in range(10):
        changes = []
        for index in range(1, len(codes) + 1):
            previous = codes[index - 1] >> bit & 1
            following = codes[min(index, len(codes) - 1)] >> bit & 1
            if previous != following:
                changes.append(edges[starts[index - 1] + 12] + 1e-9)
        signals[f"v(din{bit})"] = logic(changes, end, codes[0] >> bit & 1)

    scale = np.unique(np.concatenate([times for times, _ in signals.values()]))
    vectors = {name: np.interp(scale, times, levels) for name, (times, levels) in signals.items()}
    return Run(scale, vectors), edges, starts, turn


# ----------------------------------------------------------------------------
# Change index
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("modes, expected", [
    ([0, 0, 0, 1, 1], 3),
    ([1, 1, 0, 0, 0], 2),
    ([0, 0, 0], None),
])
def test_change_index(modes, expected):
    assert top_post.change_index(modes) == expected


@pytest.mark.parametrize("modes", [[], [0, 1, 0], [0, 2, 2], [1, 1, 0, 1]])
def test_change_index_rejects(modes):
    with pytest.raises(ValueError):
        top_post.change_index(modes)


# ----------------------------------------------------------------------------
# Distance from a given line
# ----------------------------------------------------------------------------

def test_line_error_known_answer():
    zero, lsb = -0.6, 1.2 / 1023
    codes = [0, 1023, 512, 1023, 0]
    errors = [0.0, 0.25, -0.4, 1.5, -0.75]
    levels = [zero + lsb * (code + error) for code, error in zip(codes, errors)]
    np.testing.assert_allclose(top_post.line_error_lsb(codes, levels, zero, lsb), errors, atol=1e-9)


@pytest.mark.parametrize("codes, levels, lsb", [
    ([0, 1023], [0.0], 1e-3),
    ([0, 1024], [0.0, 1.0], 1e-3),
    ([0.0, 1023.0], [0.0, 1.0], 1e-3),
    ([0, 1023], [0.0, np.nan], 1e-3),
    ([0, 1023], [0.0, 1.0], 0.0),
    ([0, 1023], [0.0, 1.0], -1e-3),
    ([], [], 1e-3),
])
def test_line_error_rejects(codes, levels, lsb):
    with pytest.raises(ValueError):
        top_post.line_error_lsb(codes, levels, 0.0, lsb)


# ----------------------------------------------------------------------------
# Conversions and the MODE change
# ----------------------------------------------------------------------------

def test_rising_change():
    codes, modes = [0, 1023, 256, 1023], [0, 0, 0, 1]
    raw, edges, starts, turn = synthetic_run(codes, modes)
    runs = top_post.conversions(raw)
    assert [run["code"] for run in runs] == codes
    assert [run["mode"] for run in runs] == modes

    index, found_turn, bias = top_post.mode_change(raw, runs)
    assert index == 3
    assert found_turn == pytest.approx(turn + EDGE / 2, abs=1e-12)

    # MODE at cycle 21.5, then cycles 22 and 23 fast and slow, then the cut
    assert bias - found_turn == pytest.approx(1.5 * FAST + SLOW + DELAY, abs=1e-12)
    assert runs[2]["end_output"] - runs[2]["begin"] == pytest.approx(23 * FAST + SLOW, abs=1e-12)


def test_falling_change():
    codes, modes = [0, 1023, 512, 0, 1023], [1, 1, 1, 0, 0]
    raw, edges, starts, turn = synthetic_run(codes, modes)
    runs = top_post.conversions(raw)
    assert [run["mode"] for run in runs] == modes

    index, found_turn, bias = top_post.mode_change(raw, runs)
    assert index == 3
    assert bias - found_turn == pytest.approx(DELAY, abs=1e-12)


def test_late_cut_fails():
    codes, modes = [0, 1023, 256, 1023], [0, 0, 0, 1]
    raw, edges, starts, turn = synthetic_run(codes, modes)
    late = edges[starts[3] + 1] + DELAY
    raw, *_ = synthetic_run(codes, modes, bias_at=late)
    with pytest.raises(SystemExit):
        top_post.mode_change(raw, top_post.conversions(raw))


def test_late_restore_fails():
    codes, modes = [0, 1023, 512, 0, 1023], [1, 1, 1, 0, 0]
    raw, edges, starts, turn = synthetic_run(codes, modes)
    raw, *_ = synthetic_run(codes, modes, bias_at=edges[starts[3]] + DELAY)
    with pytest.raises(SystemExit):
        top_post.mode_change(raw, top_post.conversions(raw))


def test_mode_glitch_fails():
    codes, modes = [0, 1023, 512, 0, 1023], [1, 1, 1, 0, 0]
    raw, edges, starts, turn = synthetic_run(codes, modes)
    glitch = (raw.scale > edges[starts[1] + 3]) & (raw.scale < edges[starts[1] + 4])
    raw["v(mode)"] = np.where(glitch, 0.0, raw["v(mode)"])
    runs = top_post.conversions(raw)
    assert [run["mode"] for run in runs] == modes
    with pytest.raises(SystemExit):
        top_post.mode_change(raw, runs)


def test_run_without_change_fails():
    codes, modes = [0, 1023, 512, 0, 1023], [1, 1, 1, 0, 0]
    raw, *_ = synthetic_run(codes, modes)
    runs = top_post.conversions(raw)
    for run in runs:
        run["mode"] = 1
    with pytest.raises(SystemExit):
        top_post.mode_change(raw, runs)


def test_figure_names():
    runs = [{"code": 256}, {"code": 1023}]
    assert top_post.figure(runs, 0, 1, "settle", "lsb") == "settle_code256_lsb"
    assert top_post.figure(runs, 1, 1, "droop", "ca_p_mv") == "change_droop_code1023_ca_p_mv"


# ----------------------------------------------------------------------------
# Deck for the power and agreement benches
# ----------------------------------------------------------------------------

def test_command_deck_leaves_out_the_change(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    topsim = load_bench("topsim")
    deck = topsim.deck_text(1)
    assert deck.count(topsim.CHANGE_OFF) == 1
    assert topsim.CHANGE_ON not in deck
    assert ".param mode=1" in deck
