# ==============================================================================
# loop.py: loop gain, unity crossing and phase margin
# ==============================================================================
import numpy as np

from .waveform import MeasurementError


def unwrap_deg(phase_deg):
    return np.degrees(np.unwrap(np.radians(np.asarray(phase_deg, float))))


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin of a complex loop gain T(f).

    The margin is 180 degrees plus the phase of T at the first fall through |T| = 1,
    with the phase unwrapped from the lowest frequency. There T must exceed unity with
    a phase between -150 and +30 degrees (a flat or integrating negative-feedback loop);
    a reversed loop sits near +180 or +90 degrees and is refused.
    """
    frequency = np.asarray(frequency, float)
    loop = np.asarray(loop, complex)
    if len(frequency) < 3 or len(frequency) != len(loop):
        raise MeasurementError("loop gain record too short")
    if not np.all(np.isfinite(loop)):
        raise MeasurementError("loop gain holds non-finite points")
    mag = np.abs(loop)
    if mag[0] <= 1:
        raise MeasurementError("loop gain is below unity at the lowest frequency")
    start = np.degrees(np.angle(loop[0]))
    if not -150.0 < start <= 30.0:
        raise MeasurementError(
            f"loop gain phase {start:.0f} deg at the lowest frequency: wrong sign")
    below = np.nonzero(mag <= 1)[0]
    if len(below) == 0:
        raise MeasurementError("loop gain never falls to unity")
    k = below[0]
    logf = np.log10(frequency)
    logm = np.log10(mag)
    frac = logm[k - 1] / (logm[k - 1] - logm[k])
    ugf = 10 ** (logf[k - 1] + frac * (logf[k] - logf[k - 1]))
    phase = unwrap_deg(np.degrees(np.angle(loop)))
    phase_ugf = phase[k - 1] + frac * (phase[k] - phase[k - 1])
    return float(ugf), float(180.0 + phase_ugf)


def closed_ratio_loop(feedback, drive):
    """Loop gain T from a closed loop excited at the other input of its comparing stage.

    With the drive at one input and the returned signal at the other,
    feedback = T / (1 + T) drive, so T = feedback / (drive - feedback).
    """
    feedback = np.asarray(feedback, complex)
    drive = np.asarray(drive, complex)
    diff = drive - feedback
    if np.any(diff == 0):
        raise MeasurementError("drive equals feedback: the loop gain is unbounded")
    return feedback / diff


def with_delay(frequency, loop, delay):
    """Loop gain with a pure delay added."""
    return np.asarray(loop, complex) * np.exp(-2j * np.pi * np.asarray(frequency, float) * delay)
