# ==============================================================================
# spectrum.py: fundamental and harmonics over whole signal periods
# ==============================================================================
import numpy as np

from .waveform import MeasurementError


def fourier(time, signal, frequency, t0, periods=1, harmonic=1, points=None):
    """Complex Fourier coefficient (peak amplitude, cosine phase) of one harmonic.

    Over exactly `periods` periods from t0, integrated on the record's own
    timepoints. With points, the record is resampled uniformly first, which
    suits only a smooth signal: a PWM bridge difference aliases on any fixed
    grid coarser than its edges.
    """
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    t1 = t0 + periods / frequency
    if t0 < time[0] or t1 > time[-1] + 1e-15:
        raise MeasurementError(
            f"{periods} period(s) of {frequency:g} Hz from {t0:g} s exceed the record")
    if points is not None:
        grid = t0 + (np.arange(points) + 0.5) * (t1 - t0) / points
        values = np.interp(grid, time, signal)
        phase = 2 * np.pi * harmonic * frequency * (grid - t0)
        return 2.0 * np.mean(values * np.exp(-1j * phase))
    inner = (time > t0) & (time < t1)
    grid = np.concatenate(([t0], time[inner], [t1]))
    values = np.concatenate(([np.interp(t0, time, signal)], signal[inner],
                             [np.interp(t1, time, signal)]))
    product = values * np.exp(-2j * np.pi * harmonic * frequency * (grid - t0))
    return 2.0 * np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(grid)) / (t1 - t0)


def carrier_average(time, signal, span, grid):
    """Mean of signal over the span before each grid time (a boxcar of one
    carrier period), from its trapezoidal running integral."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    grid = np.asarray(grid, float)
    if not span > 0:
        raise MeasurementError("the averaging span must be positive")
    if grid[0] - span < time[0] or grid[-1] > time[-1] + 1e-15:
        raise MeasurementError("the averaging span reaches outside the record")
    running = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))))
    return (np.interp(grid, time, running) - np.interp(grid - span, time, running)) / span


def gain(time, vin, vout, frequency, t0, periods=1, average=None, points=10000):
    """Complex gain vout/vin at the fundamental.

    With average (the carrier period), both signals are first averaged over
    it, which nulls the carrier and its harmonics in a PWM output that the
    window would otherwise leak into the fundamental. The same average on
    both leaves their ratio at the fundamental exact.
    """
    if average is not None:
        grid = np.linspace(t0, t0 + periods / frequency, points * periods + 1)
        vin = carrier_average(time, vin, average, grid)
        vout = carrier_average(time, vout, average, grid)
        time = grid
    cin = fourier(time, vin, frequency, t0, periods)
    if abs(cin) == 0:
        raise MeasurementError("no input at the fundamental")
    return fourier(time, vout, frequency, t0, periods) / cin


def thd(time, signal, frequency, t0, periods=1, harmonics=9, points=4096):
    """Total harmonic distortion, as a ratio, from harmonics 2 to `harmonics`."""
    fund = abs(fourier(time, signal, frequency, t0, periods, 1, points))
    if fund == 0:
        raise MeasurementError("no fundamental")
    rest = [abs(fourier(time, signal, frequency, t0, periods, k, points))
            for k in range(2, harmonics + 1)]
    return float(np.sqrt(np.sum(np.square(rest))) / fund)
