# ==============================================================================
# events.py: figures of the power-up and bias-loss testbenches
# ==============================================================================
"""Run as `python3 -m crossings.events BENCH` after an event deck has written
wave.dat in $SIGNOFF_DIR. Prints "name = value" lines."""
import sys

import numpy as np

from rdmeas import post, window
from rdmeas.post import emit
from rdmeas.waveform import MeasurementError, read_wrdata

NAMES = ["vdiff", "outp", "outn", "iload", "supply", "ibias", "ben", "clk"]
LEG_LOW = 0.1                   # fraction of VDD
CURRENT_WINDOW = 20e-6
IBIAS_NOMINAL = 5e-6
CARRIER_PERIOD = 2.5e-6         # nominal, 400 kHz


# ------------------------------------------------------------------------------
# Shared steps
# ------------------------------------------------------------------------------
def safe_since(wave, vdd, event, until, ben_closes=True):
    """Time from event after which the bridge stays safe until the given time.

    Safe means both legs low, or BEN high where that closes the loop. A bridge
    still unsafe at the end counts the whole interval.
    """
    time = wave["time"]
    if not event < until <= time[-1]:
        raise MeasurementError("the safety interval lies outside the record")
    safe = (wave["outp"] < LEG_LOW * vdd) & (wave["outn"] < LEG_LOW * vdd)
    if ben_closes:
        safe = safe | (wave["ben"] > vdd / 2)
    inside = (time >= event) & (time <= until)
    unsafe = np.nonzero(inside & ~safe)[0]
    if len(unsafe) == 0:
        return 0.0
    last = unsafe[-1]
    if last + 1 >= len(time) or time[last + 1] > until:
        return float(until - event)
    return float(time[last + 1] - event)


def receiver_current(wave, vdd, t0, t1):
    """Magnitude of the mean receiver current over whole carrier periods in [t0, t1].

    Without a running carrier the whole interval is used.
    """
    time = wave["time"]
    if t0 < time[0] or t1 > time[-1]:
        raise MeasurementError("current window lies outside the record")
    edges = window.crossings(time, wave["clk"], vdd / 2, rising=True)
    edges = edges[(edges >= t0) & (edges <= t1)]
    if len(edges) >= 3:
        t0, t1 = edges[0], edges[-1]
    return abs(window.mean_over(time, wave["iload"], t0, t1))


def peak_of(wave, name, t0, t1):
    time = wave["time"]
    span = (time >= t0) & (time <= t1)
    if not np.any(span):
        raise MeasurementError("no samples in the peak window")
    return float(np.max(np.abs(wave[name][span])))


def peak_difference(wave, t0, t1):
    return peak_of(wave, "vdiff", t0, t1)


def moving_mean(time, signal, width):
    """Time-weighted mean of signal over the preceding width, at every sample from width on."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))))
    ends = time[time >= time[0] + width]
    if len(ends) == 0:
        raise MeasurementError("the record is shorter than the averaging width")
    return ends, (area[time >= time[0] + width] - np.interp(ends - width, time, area)) / width


def peak_mean_difference(wave, t0, t1):
    """Largest carrier-period mean of the bridge difference in [t0, t1].

    The instantaneous difference holds full-supply slivers wherever the two
    legs switch a few ns apart, which is normal operation, so the receiver is
    judged on the mean over one nominal carrier period.
    """
    ends, means = moving_mean(wave["time"], wave["vdiff"], CARRIER_PERIOD)
    span = (ends >= t0) & (ends <= t1)
    if not np.any(span):
        raise MeasurementError("no carrier-period means in the peak window")
    return float(np.max(np.abs(means[span])))


def peak_current(wave, t0, t1):
    return peak_of(wave, "iload", t0, t1)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def powerup(folder, vdd):
    wave = read_wrdata(folder / "wave.dat", NAMES)
    time = wave["time"]
    ramp_start = window.first_crossing(time, wave["supply"], 0.01 * vdd, rising=True)
    ramp_end = window.first_crossing(time, wave["supply"], 0.99 * vdd, rising=True)
    end = time[-1]
    lines = []
    emit(lines, "peak_diff_mv", peak_difference(wave, 0.0, end) * 1e3, "{:.3f}")
    emit(lines, "peak_mean_diff_mv", peak_mean_difference(wave, 0.0, end) * 1e3, "{:.3f}")
    emit(lines, "peak_current_ua", peak_current(wave, 0.0, end) * 1e6, "{:.3f}")
    emit(lines, "receiver_current_ua",
         receiver_current(wave, vdd, end - CURRENT_WINDOW, end) * 1e6, "{:.3f}")
    emit(lines, "safe_after_ramp_us", safe_since(wave, vdd, ramp_end, end) * 1e6, "{:.2f}")
    emit(lines, "ramp_us", (ramp_end - ramp_start) * 1e6, "{:.2f}")
    ben = window.crossings(time, wave["ben"], vdd / 2, rising=True)
    emit(lines, "ben_rise_after_ramp_us", ((ben[0] if len(ben) else end) - ramp_end) * 1e6,
         "{:.2f}")
    return lines


def bias_loss(folder, vdd):
    wave = read_wrdata(folder / "wave.dat", NAMES)
    time = wave["time"]
    half = IBIAS_NOMINAL / 2
    lost = window.first_crossing(time, wave["ibias"], half, rising=False)
    back = window.first_crossing(time, wave["ibias"], half, rising=True, after=lost)
    end = time[-1]
    if end - back < 2 * CURRENT_WINDOW:
        raise MeasurementError("the record ends too soon after the bias returns")
    lines = []
    emit(lines, "peak_diff_mv", peak_difference(wave, lost, end) * 1e3, "{:.3f}")
    emit(lines, "peak_mean_diff_mv", peak_mean_difference(wave, lost, end) * 1e3, "{:.3f}")
    emit(lines, "peak_current_ua", peak_current(wave, lost, end) * 1e6, "{:.3f}")
    emit(lines, "receiver_current_ua",
         receiver_current(wave, vdd, end - CURRENT_WINDOW, end) * 1e6, "{:.3f}")
    emit(lines, "lost_current_ua",
         receiver_current(wave, vdd, back - CURRENT_WINDOW, back) * 1e6, "{:.3f}")
    emit(lines, "lost_peak_diff_mv", peak_difference(wave, lost, back) * 1e3, "{:.3f}")
    emit(lines, "safe_after_loss_us", safe_since(wave, vdd, lost, back, ben_closes=False) * 1e6, "{:.2f}")
    emit(lines, "safe_after_return_us", safe_since(wave, vdd, back, end) * 1e6, "{:.2f}")
    emit(lines, "bias_gap_us", (back - lost) * 1e6, "{:.2f}")
    return lines


BENCHES = {"powerup": powerup, "bias_loss": bias_loss}


def main(argv):
    return post.main(argv, BENCHES, "crossings.events")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
