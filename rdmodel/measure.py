# ==============================================================================
# measure.py: figures of the model's records
# ==============================================================================
import numpy as np

from rdmeas import spectrum, window
from rdmeas.waveform import MeasurementError

RLOAD = 200.0
POINTS_PER_PERIOD = 4096        # keeps the carrier ripple from aliasing onto a harmonic


def mute_release(record, vdd):
    t_en = window.first_crossing(record["time"], record["en"], vdd / 2, rising=True)
    return window.first_crossing(record["time"], record["mute"], vdd / 2, rising=False, after=t_en)


def tone_thd(record, vdd, frequency, settle):
    """THD of the receiver current over the whole signal periods from MUTE falling plus settle."""
    t0 = mute_release(record, vdd) + settle
    periods = int(np.floor((record["time"][-1] - t0) * frequency + 1e-9))
    if periods < 1:
        raise MeasurementError("no whole signal period after settling")
    thd = spectrum.thd(record["time"], record["iload"], frequency, t0, periods,
                       points=POINTS_PER_PERIOD * periods)
    return thd, t0, periods


def harmonics(record, frequency, t0, periods, highest=9):
    """Each harmonic from 2 to highest relative to the fundamental."""
    time = record["time"]
    points = POINTS_PER_PERIOD * periods
    fundamental = abs(spectrum.fourier(time, record["iload"], frequency, t0, periods, 1, points))
    if fundamental == 0:
        raise MeasurementError("no fundamental")
    return {k: abs(spectrum.fourier(time, record["iload"], frequency, t0, periods, k, points))
            / fundamental for k in range(2, highest + 1)}


def pop(record, vdd, settle):
    """Peak receiver voltage from EN rising to MUTE falling plus settle."""
    time = record["time"]
    t_en = window.first_crossing(time, record["en"], vdd / 2, rising=True)
    t_end = mute_release(record, vdd) + settle
    if t_end > time[-1]:
        raise MeasurementError("the record ends before the enable sequence has settled")
    inside = (time >= t_en) & (time <= t_end)
    return float(np.max(np.abs(record["iload"][inside]))) * RLOAD
