"""Measurements shared by the bench post scripts."""

import numpy as np


class MeasureError(Exception):
    pass


def compliance_edge(voltage, error_pct, limit_pct=1.0):
    """Lowest output voltage above which every point stays within limit_pct.

    The edge is interpolated linearly between the last failing point and the
    first passing one. An output that fails at the top of the sweep has no edge.
    """
    voltage = np.asarray(voltage, dtype=float)
    error = np.abs(np.asarray(error_pct, dtype=float))
    if voltage.ndim != 1 or voltage.shape != error.shape or voltage.size < 2:
        raise MeasureError("edge finder needs two equal one-dimensional sweeps")
    if not np.all(np.diff(voltage) > 0):
        raise MeasureError("sweep voltage must rise monotonically")
    if not np.all(np.isfinite(error)):
        raise MeasureError("error holds values that are not finite")
    failing = np.nonzero(error > limit_pct)[0]
    if failing.size == 0:
        return float(voltage[0])
    last = failing[-1]
    if last == voltage.size - 1:
        raise MeasureError("output fails at the top of the sweep, so it has no edge")
    v0, v1 = voltage[last], voltage[last + 1]
    e0, e1 = error[last], error[last + 1]
    return float(v0 + (v1 - v0) * (e0 - limit_pct) / (e0 - e1))


def worst(values, key=abs):
    """Name and value of the entry whose key is largest; values is a dict or a list of pairs."""
    items = list(values.items()) if isinstance(values, dict) else list(values)
    if not items:
        raise MeasureError("nothing to pick a worst case from")
    for name, value in items:
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    name, value = max(items, key=lambda item: key(item[1]))
    return name, float(value)


def least(values):
    """Name and value of the smallest entry."""
    return worst(values, key=lambda value: -value)


def settling_time(time, signals, start, tolerance=0.01):
    """Time from start to the last moment any signal lies outside tolerance of its final value.

    The final value of each signal is its value at the end of the run. A signal
    that never leaves the band after start settles in zero time.
    """
    time = np.asarray(time, dtype=float)
    signals = np.atleast_2d(np.asarray(signals, dtype=float))
    if signals.shape[1] != time.size:
        raise MeasureError("each signal needs one value per time point")
    if not (time[0] <= start < time[-1]):
        raise MeasureError("start lies outside the run")
    if not np.all(np.diff(time) >= 0):
        raise MeasureError("time must not run backwards")
    latest = start
    for signal in signals:
        final = signal[-1]
        if final == 0:
            raise MeasureError("a signal ends at zero, so it has no band to settle into")
        outside = np.abs(signal - final) > tolerance * abs(final)
        outside &= time >= start
        if np.any(outside):
            index = np.nonzero(outside)[0][-1]
            if index + 1 < time.size:
                # cross into the band between this point and the next
                band = tolerance * abs(final)
                d0 = abs(signal[index] - final) - band
                d1 = abs(signal[index + 1] - final) - band
                fraction = d0 / (d0 - d1) if d0 != d1 else 0.0
                moment = time[index] + fraction * (time[index + 1] - time[index])
            else:
                moment = time[index]
            latest = max(latest, moment)
    return float(latest - start)


def window_mean(time, signal, begin, end):
    """Time average of signal over [begin, end], by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    # a run that stops at end can miss it by a rounding step
    if end > time[-1] and end - time[-1] <= 1e-9 * abs(end):
        end = time[-1]
    if not (time[0] <= begin < end <= time[-1]):
        raise MeasureError(f"window {begin}..{end} lies outside the run")
    grid = np.concatenate(([begin], time[(time > begin) & (time < end)], [end]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (end - begin))
