# ==============================================================================
# window.py: carrier edges, period windows and time-weighted means
# ==============================================================================
import numpy as np

from .waveform import MeasurementError


def crossings(time, signal, level, rising=True):
    """Interpolated times where signal crosses level in one direction."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float) - level
    if rising:
        idx = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        idx = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    s0, s1 = signal[idx], signal[idx + 1]
    frac = s0 / (s0 - s1)
    return time[idx] + frac * (time[idx + 1] - time[idx])


def first_crossing(time, signal, level, rising=True, after=0.0):
    """First crossing after a time, or an error when there is none."""
    found = [t for t in crossings(time, signal, level, rising) if t >= after]
    if not found:
        edge = "rising" if rising else "falling"
        raise MeasurementError(f"no {edge} crossing of {level:g} after {after:g} s")
    return found[0]


def period_window(edges, start, periods=None, last=None):
    """Pick whole carrier periods from a list of edge times.

    With periods: the first `periods` whole periods that begin at or after start.
    With last: the last `last` whole periods, all of which must begin at or after start.
    Returns (t0, t1, count).
    """
    edges = np.asarray(edges, float)
    usable = edges[edges >= start]
    if (periods is None) == (last is None):
        raise ValueError("give exactly one of periods and last")
    count = periods if periods is not None else last
    if count < 1:
        raise ValueError("a window needs at least one period")
    if len(usable) < count + 1:
        raise MeasurementError(
            f"only {max(len(usable) - 1, 0)} whole periods after {start * 1e6:.1f} us, {count} needed")
    if periods is not None:
        return usable[0], usable[count], count
    return usable[-count - 1], usable[-1], count


def mean_over(time, signal, t0, t1):
    """Time-weighted (trapezoidal) mean of signal over [t0, t1]."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if not t1 > t0:
        raise MeasurementError("empty averaging window")
    if t0 < time[0] or t1 > time[-1]:
        raise MeasurementError("averaging window lies outside the record")
    inner = (time > t0) & (time < t1)
    tt = np.concatenate(([t0], time[inner], [t1]))
    yy = np.concatenate(([np.interp(t0, time, signal)], signal[inner], [np.interp(t1, time, signal)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (t1 - t0))


def period_means(time, signal, edges):
    """Mean of signal over each period between consecutive edges."""
    return np.array([mean_over(time, signal, a, b) for a, b in zip(edges[:-1], edges[1:])])


def settle_time(edges, means, final, tolerance):
    """Start of the first period after which every period mean stays within tolerance of final."""
    edges = np.asarray(edges, float)
    means = np.asarray(means, float)
    if len(means) == 0 or len(edges) != len(means) + 1:
        raise MeasurementError("settling needs one more edge than period means")
    outside = np.nonzero(np.abs(means - final) > tolerance)[0]
    if len(outside) == 0:
        return float(edges[0])
    if outside[-1] == len(means) - 1:
        raise MeasurementError("the record never settles within tolerance")
    return float(edges[outside[-1] + 1])
