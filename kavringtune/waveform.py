# ============================================================================
# waveform.py  crossings, sampling and averages of waveforms
# ============================================================================

import numpy as np


EDGES = ("rise", "fall", "both")


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def finite_scalar(value, name):
    """Return value as a float, or raise ValueError if it is not finite."""
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a number, not {value!r}") from error
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, not {number}")
    return number


def trace(t, v):
    """Check a sampled waveform and return it as two float arrays."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if t.shape != v.shape:
        raise ValueError(f"time has {t.size} points, value has {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a non-finite value")

    # ngspice can repeat a time point at a breakpoint, so equal steps pass
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    if t[-1] <= t[0]:
        raise ValueError("time span is empty")
    return t, v


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Interpolated times at which v crosses level on the given edge."""
    t, v = trace(t, v)
    level = finite_scalar(level, "level")
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")

    # a sample exactly at the level counts as above it
    above = v >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if edge == "rise":
        segments = rising
    elif edge == "fall":
        segments = falling
    else:
        segments = np.sort(np.concatenate([rising, falling]))

    start, stop = t[segments], t[segments + 1]
    low, high = v[segments], v[segments + 1]
    return start + (level - low) * (stop - start) / (high - low)


def value_at(t, v, when):
    """Linearly interpolated value of v at time(s) when."""
    t, v = trace(t, v)
    when_array = np.asarray(when, dtype=float)
    if not np.all(np.isfinite(when_array)):
        raise ValueError("sample time must be finite")
    if np.any(when_array < t[0]) or np.any(when_array > t[-1]):
        raise ValueError(f"sample time outside {t[0]:g} .. {t[-1]:g}")

    result = np.interp(when_array, t, v)
    if when_array.ndim == 0:
        return float(result)
    return result


def window(t, t0, t1):
    """Check that [t0, t1] is a non-empty window inside the time axis t."""
    t0 = finite_scalar(t0, "t0")
    t1 = finite_scalar(t1, "t1")
    if t1 <= t0:
        raise ValueError(f"empty window {t0:g} .. {t1:g}")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window {t0:g} .. {t1:g} outside "
                         f"{t[0]:g} .. {t[-1]:g}")
    return t0, t1


def mean_between(t, v, t0, t1):
    """Time-weighted mean of v over [t0, t1], trapezoidal."""
    t, v = trace(t, v)
    t0, t1 = window(t, t0, t1)

    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    values = np.concatenate([[np.interp(t0, t, v)], v[inside],
                             [np.interp(t1, t, v)]])
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t1 - t0))


def share_residue(t, a, b, windows, floor, span=0.0):
    """Worst fraction of a charge share left unfinished.

    For each window (start, end) the difference a - b at its end is taken
    over the largest difference inside it, which is the step that the share
    starts from. With a span the end value is the mean over the last span of
    the window, which averages out the trapezoidal rule's point-to-point
    ringing. Windows whose largest difference stays below floor carry no
    share worth judging and are passed over, but at least one must qualify.
    Returns the worst ratio and the index of its window.
    """
    t, a = trace(t, a)
    _, b = trace(t, b)
    floor = finite_scalar(floor, "floor")
    if floor <= 0:
        raise ValueError(f"floor must be positive, not {floor:g}")
    span = finite_scalar(span, "span")
    if span < 0:
        raise ValueError(f"span must not be negative, not {span:g}")

    difference = a - b
    worst = None
    for index, (start, end) in enumerate(windows):
        start = finite_scalar(start, "window start")
        end = finite_scalar(end, "window end")
        if end <= start:
            raise ValueError(f"empty window {start:g} .. {end:g}")
        if start < t[0] or end > t[-1]:
            raise ValueError(f"window {start:g} .. {end:g} outside {t[0]:g} .. {t[-1]:g}")
        inside = (t >= start) & (t <= end)
        step = max(np.max(np.abs(difference[inside]), initial=0.0),
                   abs(np.interp(start, t, difference)))
        if step < floor:
            continue
        if span > 0:
            if span >= end - start:
                raise ValueError(f"span {span:g} does not fit the window {start:g} .. {end:g}")
            final = mean_between(t, difference, end - span, end)
        else:
            final = np.interp(end, t, difference)
        ratio = abs(final) / step
        if worst is None or ratio > worst[0]:
            worst = (float(ratio), index)
    if worst is None:
        raise ValueError(f"no window starts from a step of {floor:g} or more")
    return worst
