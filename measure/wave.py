# ----------------------------------------------------------------------------
# wave.py -- crossings, integrals and samples of waveforms
# ----------------------------------------------------------------------------

import numpy as np


def crossings(time, value, level, edge):
    """Interpolated times where value passes level; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    span = np.where(v1 != v0, v1 - v0, 1.0)
    return t0 + (level - v0) / span * (t1 - t0)


def sample(time, value, instant):
    return float(np.interp(instant, time, value))


def integral(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop], ends interpolated."""
    if stop < start:
        raise ValueError("integral window is reversed")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([sample(time, value, start)], value[inside], [sample(time, value, stop)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def duration(time, condition, start, stop):
    """Time within [start, stop] during which a boolean condition holds."""
    if stop <= start:
        return 0.0
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    c = condition[inside].astype(float)
    if len(t) < 2:
        return 0.0
    return float(np.sum(0.5 * (c[1:] + c[:-1]) * np.diff(t)))


def slope(time, value, instant, half_width):
    """Least-squares slope of value over instant +/- half_width."""
    window = (time >= instant - half_width) & (time <= instant + half_width)
    if np.count_nonzero(window) < 2:
        t = np.array([instant - half_width, instant + half_width])
        v = np.interp(t, time, value)
        return float((v[1] - v[0]) / (t[1] - t[0]))
    return float(np.polyfit(time[window], value[window], 1)[0])


def window_extreme(time, value, start, stop, pick):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        return sample(time, value, start)
    return float(pick(value[inside]))
