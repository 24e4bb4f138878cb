# ============================================================================
# test_repeatability.py  share residue and first conversion
# ============================================================================

import numpy as np
import pytest

from kavringtune.linearity import first_conversion
from kavringtune.waveform import share_residue


LSB  = 1.172e-3
ZERO = 0.3


def pair(zero=ZERO):
    onehot = zero + LSB * 2.0 ** np.arange(10)
    return {"zero": zero, "onehot": list(onehot), "full": zero + 1023 * LSB}


def shares(taus, step=0.5, length=18.8e-9, gap=5e-9, points=2000):
    """Tops a and b meeting exponentially in one window per time constant."""
    times, a, b, windows = [], [], [], []
    start = 0.0
    for tau in taus:
        t = start + np.linspace(0, length, points)
        difference = step * np.exp(-(t - start) / tau)
        times.append(t)
        a.append(0.6 + difference / 2)
        b.append(0.6 - difference / 2)
        windows.append((start, start + length))
        start += length + gap
    return np.concatenate(times), np.concatenate(a), np.concatenate(b), windows


# ----------------------------------------------------------------------------
# Share residue
# ----------------------------------------------------------------------------

def test_residue_of_known_time_constant():
    t, a, b, windows = shares([2.7e-9])
    ratio, index = share_residue(t, a, b, windows, floor=0.01)
    assert ratio == pytest.approx(np.exp(-18.8 / 2.7), rel=1e-3)
    assert index == 0


def test_residue_mean_over_span():
    t, a, b, windows = shares([2.7e-9])
    span, length, tau = 2e-9, 18.8e-9, 2.7e-9
    expected = tau / span * (np.exp(-(length - span) / tau) - np.exp(-length / tau))
    ratio, _ = share_residue(t, a, b, windows, floor=0.01, span=span)
    assert ratio == pytest.approx(expected, rel=1e-3)
    ringing = np.where(np.arange(t.size) % 2 == 0, 1e-3, -1e-3)
    smooth, _ = share_residue(t, a + ringing, b, windows, floor=0.01, span=span)
    assert smooth == pytest.approx(expected, rel=0.05)
    with pytest.raises(ValueError):
        share_residue(t, a, b, windows, floor=0.01, span=-1e-9)
    with pytest.raises(ValueError):
        share_residue(t, a, b, windows, floor=0.01, span=20e-9)


def test_residue_sign_of_difference_does_not_matter():
    t, a, b, windows = shares([2.7e-9])
    assert share_residue(t, b, a, windows, floor=0.01)[0] == \
        pytest.approx(share_residue(t, a, b, windows, floor=0.01)[0])


@pytest.mark.parametrize("taus, worst", [([1.0e-9, 3.0e-9], 1), ([3.0e-9, 1.0e-9], 0)])
def test_residue_picks_slowest_share(taus, worst):
    t, a, b, windows = shares(taus)
    ratio, index = share_residue(t, a, b, windows, floor=0.01)
    assert index == worst
    assert ratio == pytest.approx(np.exp(-18.8 / 3.0), rel=1e-3)


def test_residue_skips_small_steps_only():
    t, a, b, windows = shares([3.0e-9, 1.0e-9])
    small = np.where(t < windows[1][0], 0.6 + (a - 0.6) * 1e-3, a)
    small_b = np.where(t < windows[1][0], 0.6 + (b - 0.6) * 1e-3, b)
    ratio, index = share_residue(t, small, small_b, windows, floor=0.01)
    assert index == 1
    with pytest.raises(ValueError):
        share_residue(t, a * 0 + 0.6, b * 0 + 0.6, windows, floor=0.01)


@pytest.mark.parametrize("windows", [[(5e-9, 1e-9)], [(0.0, 1.0)], [(float("nan"), 1e-9)]])
def test_residue_refuses_bad_window(windows):
    t, a, b, _ = shares([2e-9])
    with pytest.raises(ValueError):
        share_residue(t, a, b, windows, floor=0.01)


def test_residue_refuses_garbled_trace():
    t, a, b, windows = shares([2e-9])
    a[10] = np.nan
    with pytest.raises(ValueError):
        share_residue(t, a, b, windows, floor=0.01)
    with pytest.raises(ValueError):
        share_residue(t, a[:-1], b, windows, floor=0.01)
    with pytest.raises(ValueError):
        share_residue(t, a, b, windows, floor=0.0)


# ----------------------------------------------------------------------------
# First conversion
# ----------------------------------------------------------------------------

def test_first_conversion_known_change():
    pairs = {"a": pair(), "b": pair()}
    result = first_conversion(pairs, {"a": ZERO + 0.45 * LSB, "b": ZERO})
    assert result["worst"] == pytest.approx(0.45, abs=1e-6)
    assert result["worst_at"] == "a"
    low = first_conversion(pairs, {"a": ZERO - 0.45 * LSB, "b": ZERO})
    assert low["worst"] == pytest.approx(-0.45, abs=1e-6)


@pytest.mark.parametrize("repeats, worst, at", [
    ({"a": ZERO + 0.2 * LSB, "b": ZERO - 0.3 * LSB}, -0.3, "b"),
    ({"a": ZERO - 0.3 * LSB, "b": ZERO + 0.2 * LSB}, -0.3, "a"),
])
def test_first_conversion_picks_worst_pair(repeats, worst, at):
    result = first_conversion({"a": pair(), "b": pair()}, repeats)
    assert result["worst"] == pytest.approx(worst, abs=1e-6)
    assert result["worst_at"] == at


@pytest.mark.parametrize("repeats", [{"a": ZERO}, {"a": ZERO, "b": float("nan")},
                                     {"a": ZERO, "b": "x"}, [ZERO, ZERO]])
def test_first_conversion_refuses_bad_repeats(repeats):
    with pytest.raises(ValueError):
        first_conversion({"a": pair(), "b": pair()}, repeats)
