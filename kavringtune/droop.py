# ============================================================================
# droop.py  droop of held levels and drift of floating nodes
# ============================================================================

import numpy as np

from kavringtune.waveform import trace, value_at, window


MIN_POINTS = 3


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def change(t, v, t0, t1):
    """v at t1 less v at t0, both interpolated."""
    t, v = trace(t, v)
    t0, t1 = window(t, t0, t1)
    return value_at(t, v, t1) - value_at(t, v, t0)


def slope(t, v, t0, t1):
    """Least-squares slope of v over [t0, t1], in units of v per second."""
    t, v = trace(t, v)
    t0, t1 = window(t, t0, t1)

    # the simulator's own points inside the window, plus its two ends, so a
    # coarse time step still gives a line through the whole window
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    values = np.concatenate([[value_at(t, v, t0)], v[inside],
                             [value_at(t, v, t1)]])
    if np.unique(times).size < MIN_POINTS:
        raise ValueError(f"window {t0:g} .. {t1:g} holds fewer than "
                         f"{MIN_POINTS} distinct points")
    return float(np.polyfit(times - t0, values, 1)[0])


def held_level(top, bottom):
    """Voltage across a capacitor, top plate less bottom plate."""
    top = np.asarray(top, dtype=float)
    bottom = np.asarray(bottom, dtype=float)
    if top.shape != bottom.shape:
        raise ValueError(f"top has shape {top.shape}, bottom {bottom.shape}")
    return top - bottom


def pair_level(ca_top, ca_bottom, cb_top, cb_bottom):
    """Mean level of the two units of one pair on one side."""
    return (held_level(ca_top, ca_bottom) + held_level(cb_top, cb_bottom)) / 2


def worst(values):
    """Entry of largest magnitude, with its sign, and its index."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("worst needs a non-empty list of values")
    if not np.all(np.isfinite(array)):
        raise ValueError("worst got a non-finite value")
    index = int(np.argmax(np.abs(array)))
    return float(array[index]), index
