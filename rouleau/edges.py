# ==============================================================================
# edges.py: threshold crossings and frequency
# ==============================================================================
import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def _checked(time, volts):
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise MeasureError("time and voltage must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasureError("waveform holds nan or inf")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, volts


def crossings(time, volts, level, rising=True, hysteresis=0.0):
    """Times at which volts crosses level in one direction, linearly interpolated.

    A crossing counts only once the signal has been beyond level -+ hysteresis on both sides,
    so ringing around the level gives one edge.
    """
    time, volts = _checked(time, volts)
    low, high = level - hysteresis, level + hysteresis
    state = np.full(len(volts), np.nan)
    state[volts > high] = 1.0
    state[volts < low] = 0.0
    known = np.nonzero(~np.isnan(state))[0]
    if len(known) == 0:
        return np.array([])
    filled = state[known]
    change = np.nonzero(np.diff(filled) != 0)[0]
    found = []
    for position in change:
        before, after = known[position], known[position + 1]
        if (filled[position + 1] == 1.0) != rising:
            continue
        segment = volts[before:after + 1] - level
        above = segment > 0 if rising else segment < 0
        # the last crossing of the level inside the transit
        index = before + int(np.nonzero(~above[:-1] & above[1:])[0][-1])
        v0, v1 = volts[index] - level, volts[index + 1] - level
        t0, t1 = time[index], time[index + 1]
        found.append(t0 + (t1 - t0) * (-v0) / (v1 - v0) if v1 != v0 else t0)
    return np.array(found)


def frequency(edge_times, start=None, stop=None, least=2):
    """Mean frequency of the edges within [start, stop]: (n - 1) / (last - first)."""
    times = np.asarray(edge_times, dtype=float)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    if len(times) < max(2, least):
        raise MeasureError(f"{len(times)} edges in the window, {max(2, least)} needed")
    return (len(times) - 1) / (times[-1] - times[0])


def average(time, values, start, stop):
    """Time average of a sampled quantity over [start, stop], by the trapezoid rule."""
    time, values = _checked(time, values)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))
