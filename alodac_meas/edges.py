import numpy as np

from .wrdata import MeasurementError


def crossings(time, signal, level):
    """Times at which signal crosses level, each with +1 (rising) or -1 (falling)."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for i in index:
        fraction = (level - signal[i]) / (signal[i + 1] - signal[i])
        result.append((time[i] + fraction * (time[i + 1] - time[i]), 1 if above[i + 1] else -1))
    return result


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"no data at {when * 1e9:.1f} ns")
    return float(np.interp(when, time, signal))


def mean_over(time, signal, start, stop):
    """Average of signal between start and stop, by the trapezoid rule."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"no data from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, signal)))


def last_outside(time, signal, start, stop, target, band):
    """Time after start at which signal last lay outside target +- band, before stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no data from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    t = time[inside]
    outside = np.abs(signal[inside] - target) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 < t.size:
        # interpolate the re-entry into the band
        s0, s1 = signal[inside][last], signal[inside][last + 1]
        edge = target + band if s0 > target else target - band
        fraction = (edge - s0) / (s1 - s0) if s1 != s0 else 0.0
        return float(t[last] + fraction * (t[last + 1] - t[last]) - start)
    return float(t[last] - start)
