# ============================================================================
# test_droop.py  droop and drift against known ramps
# ============================================================================

import numpy as np
import pytest

from kavringtune.droop import change, held_level, pair_level, slope, worst


RATE  = 4e3
START = 1.0e-6
STOP  = 3.5e-6


def ramp(rate=RATE, offset=0.3):
    t = np.linspace(0, 4e-6, 4001)
    return t, offset + rate * t


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rate", [RATE, -RATE])
def test_ramp_change_and_slope(rate):
    t, v = ramp(rate)
    assert change(t, v, START, STOP) == pytest.approx(rate * 2.5e-6, rel=1e-9)
    assert slope(t, v, START, STOP) == pytest.approx(rate, rel=1e-9)
    assert np.sign(change(t, v, START, STOP)) == np.sign(rate)


def test_window_between_samples():
    t = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    v = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-3
    assert change(t, v, 0.5e-6, 2.5e-6) == pytest.approx(2e-3)
    assert slope(t, v, 0.5e-6, 2.5e-6) == pytest.approx(1e3)


def test_step_outside_window_is_ignored():
    t = np.linspace(0, 4e-6, 4001)
    v = np.where(t < 0.5e-6, 0.9, 0.6) + 1e3 * t
    assert change(t, v, START, STOP) == pytest.approx(2.5e-3, rel=1e-6)


def test_pair_level_is_mean_of_units():
    top_a, bottom_a = np.array([1.2, 1.1]), np.array([0.6, 0.6])
    top_b, bottom_b = np.array([1.0, 0.9]), np.array([0.6, 0.5])
    np.testing.assert_allclose(held_level(top_a, bottom_a), [0.6, 0.5])
    np.testing.assert_allclose(pair_level(top_a, bottom_a, top_b, bottom_b),
                               [0.5, 0.45])


# ----------------------------------------------------------------------------
# Worst pick
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected, index", [
    ([0.2e-3, -1.5e-3, 0.9e-3], -1.5e-3, 1),
    ([0.9e-3, -1.5e-3, 0.2e-3], -1.5e-3, 1),
    ([-0.3e-3, 2.0e-3, -1.0e-3], 2.0e-3, 1),
    ([2.0e-3, -0.3e-3, 1.0e-3], 2.0e-3, 0),
    ([-1.0e-3, 0.3e-3, 2.0e-3], 2.0e-3, 2),
])
def test_worst_keeps_sign_in_any_order(values, expected, index):
    assert worst(values) == (pytest.approx(expected), index)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("t0, t1", [
    (STOP, START),
    (START, START),
    (-1e-6, STOP),
    (START, 5e-6),
    (float("nan"), STOP),
])
def test_rejects_bad_window(t0, t1):
    t, v = ramp()
    with pytest.raises(ValueError):
        change(t, v, t0, t1)
    with pytest.raises(ValueError):
        slope(t, v, t0, t1)


def test_rejects_garbled_trace():
    t, v = ramp()
    with pytest.raises(ValueError):
        change(t, v[:-1], START, STOP)
    v_bad = v.copy()
    v_bad[2000] = np.nan
    with pytest.raises(ValueError):
        change(t, v_bad, START, STOP)
    with pytest.raises(ValueError):
        slope(t[::-1], v, START, STOP)
    with pytest.raises(ValueError):
        held_level(v, v[:-1])


def test_slope_needs_points():
    t = np.array([0.0, 4e-6])
    v = np.array([0.0, 1.0])
    with pytest.raises(ValueError):
        slope(t, v, START, STOP)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [[1.0, 2.0]]])
def test_worst_rejects_bad_list(values):
    with pytest.raises(ValueError):
        worst(values)
