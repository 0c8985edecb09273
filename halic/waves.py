"""Crossings and window averages of sampled waveforms."""

import numpy as np


class WaveError(ValueError):
    pass


def _checked(x, y):
    x = np.real(np.asarray(x, dtype=complex if np.iscomplexobj(x) else float))
    y = np.real(np.asarray(y, dtype=complex if np.iscomplexobj(y) else float))
    if x.ndim != 1 or x.shape != y.shape:
        raise WaveError("scale and values differ in shape")
    if len(x) < 2:
        raise WaveError("fewer than two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise WaveError("values that are not finite")
    return x, y


def crossings(x, y, level):
    """Every crossing of level as (x, +1 rising or -1 falling), linearly interpolated.

    A point exactly on the level keeps the side of the point before it, so a waveform that
    touches the level without passing it gives no crossing.
    """
    x, y = _checked(x, y)
    above = y > level
    ties = y == level
    for index in range(1, len(y)):
        if ties[index]:
            above[index] = above[index - 1]
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        x0, x1 = x[index], x[index + 1]
        y0, y1 = y[index], y[index + 1]
        where = x0 if y1 == y0 else x0 + (level - y0) * (x1 - x0) / (y1 - y0)
        found.append((float(where), 1 if above[index + 1] else -1))
    return found


def window_mean(t, y, start, stop):
    """Time average of y from start to stop, trapezoidal, with interpolated ends."""
    t, y = _checked(t, y)
    if not stop > start:
        raise WaveError(f"empty window {start:g} to {stop:g}")
    if start < t[0] or stop > t[-1]:
        raise WaveError(f"window {start:g} to {stop:g} outside the data ({t[0]:g} to {t[-1]:g})")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (stop - start))
