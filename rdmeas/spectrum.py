# ==============================================================================
# spectrum.py: fundamental and harmonics over whole signal periods
# ==============================================================================
import numpy as np

from .waveform import MeasurementError


def fourier(time, signal, frequency, t0, periods=1, harmonic=1, points=4096):
    """Complex Fourier coefficient (peak amplitude, cosine phase) of one harmonic.

    The record is resampled uniformly over exactly `periods` periods from t0.
    """
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    t1 = t0 + periods / frequency
    if t0 < time[0] or t1 > time[-1] + 1e-15:
        raise MeasurementError(
            f"{periods} period(s) of {frequency:g} Hz from {t0:g} s exceed the record")
    grid = t0 + (np.arange(points) + 0.5) * (t1 - t0) / points
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * harmonic * frequency * (grid - t0)
    return 2.0 * np.mean(values * np.exp(-1j * phase))


def gain(time, vin, vout, frequency, t0, periods=1):
    """Complex gain vout/vin at the fundamental."""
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
