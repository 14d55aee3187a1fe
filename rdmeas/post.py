# ==============================================================================
# post.py: figures of the whole-circuit testbenches
# ==============================================================================
"""Run as `python3 -m rdmeas.post BENCH` after a deck has written its tables
in $SIGNOFF_DIR. Prints "name = value" lines."""
import os
import sys
from pathlib import Path

import numpy as np

from . import loop, power, spectrum, window
from .runlog import check_log
from .waveform import MeasurementError, read_wrdata

SETTLE_AFTER_MUTE = 50e-6       # 5 L/R of the receiver
RLOAD = 200.0
FULL_SCALE = 0.35
GAIN = 4.0

# fullscale's overload step and recovery
OVERLOAD = 1.5
RECOVERY_TOLERANCE = 0.02 * GAIN * FULL_SCALE   # 2% of the full-scale output
RECOVERY_TAIL = 2                               # periods that must follow in tolerance

# testpin
TESTPIN_FORCED = 25e-3
TESTPIN_SETTLE = 60e-6          # from BEN rising to the earliest window start
TESTPIN_CASES = {"pos": 1, "neg": -1}


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply_voltage():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasurementError("SIGNOFF_VDD is not set")
    return float(value)


def emit(lines, name, value, fmt="{:.4f}"):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    lines.append(f"{name} = {fmt.format(value)}")


# ------------------------------------------------------------------------------
# Shared steps
# ------------------------------------------------------------------------------
def carrier_edges(wave, vdd):
    edges = window.crossings(wave["time"], wave["clk"], vdd / 2, rising=True)
    if len(edges) < 3:
        raise MeasurementError("the carrier clock does not run")
    return edges


def enable_time(wave, vdd):
    return window.first_crossing(wave["time"], wave["en"], vdd / 2, rising=True)


def mute_release(wave, vdd, after):
    return window.first_crossing(wave["time"], wave["mute"], vdd / 2, rising=False, after=after)


def settled_window(wave, vdd, periods):
    """Window of whole carrier periods from MUTE falling plus 5 L/R."""
    t_en = enable_time(wave, vdd)
    t_mute = mute_release(wave, vdd, t_en)
    edges = carrier_edges(wave, vdd)
    t0, t1, count = window.period_window(edges, t_mute + SETTLE_AFTER_MUTE, periods=periods)
    return t_en, t_mute, edges, t0, t1, count


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def idle(folder, vdd):
    names = ["vdiff", "outp", "iload", "idd", "ipdd", "mute", "clk", "intp", "intn", "en"]
    wave = read_wrdata(folder / "wave.dat", names)
    time = wave["time"]
    t_en, t_mute, edges, t0, t1, count = settled_window(wave, vdd, 40)
    lines = []
    offset = window.mean_over(time, wave["vdiff"], t0, t1)
    emit(lines, "vout_offset_mv", offset * 1e3)
    emit(lines, "idd_ua", window.mean_over(time, wave["idd"] + wave["ipdd"], t0, t1) * 1e6, "{:.3f}")

    # Settling is judged on the receiver's own voltage, current times 200 ohm.
    # Once mismatch parts the legs' edges, the bridge difference carries slivers
    # of volts a few ns wide whose one-period means scatter by several mV; the
    # receiver sees only their volt-seconds through its 2 mH.
    run_edges = edges[(edges >= t_mute) & (edges <= t1)]
    receiver = wave["iload"] * RLOAD
    means = window.period_means(time, receiver, run_edges)
    final = window.mean_over(time, receiver, t0, t1)
    settled = window.settle_time(run_edges, means, final, 5e-3)
    emit(lines, "startup_us", (settled - t_en) * 1e6, "{:.2f}")

    start = (time >= t_en) & (time <= t0)
    emit(lines, "startup_peak_mv", float(np.max(np.abs(wave["vdiff"][start]))) * 1e3, "{:.3f}")
    emit(lines, "pop_mv", float(np.max(np.abs(wave["iload"][start]))) * RLOAD * 1e3, "{:.3f}")
    emit(lines, "cm_step_mv", common_mode_step(wave, vdd, t0, t1) * 1e3, "{:.3f}")
    emit(lines, "window_start_us", t0 * 1e6, "{:.2f}")
    emit(lines, "window_periods", count, "{:d}")
    emit(lines, "run_tail_periods", tail_periods(time, edges, t1), "{:.2f}")
    return lines


def tail_periods(time, edges, window_end):
    """Carrier periods simulated after a window ends."""
    if time[-1] < window_end:
        raise MeasurementError("the run ends inside its window")
    return float((time[-1] - window_end) / np.mean(np.diff(edges)))


def common_mode_step(wave, vdd, t0, t1, before=20e-9, after=200e-9):
    """Largest move of the integrator output common mode across an in-phase bridge edge."""
    time = wave["time"]
    cm = 0.5 * (wave["intp"] + wave["intn"])
    edges = window.crossings(time, wave["outp"], vdd / 2, rising=False)
    edges = np.concatenate((edges, window.crossings(time, wave["outp"], vdd / 2, rising=True)))
    edges = edges[(edges - before >= t0) & (edges + after <= t1)]
    if len(edges) == 0:
        raise MeasurementError("no carrier edge inside the window")
    steps = np.interp(edges + after, time, cm) - np.interp(edges - before, time, cm)
    return float(np.max(np.abs(steps)))


def testpin(folder, vdd):
    """Reading of the one forced case of a corner, wave_pos.dat or wave_neg.dat."""
    found = [case for case in TESTPIN_CASES if (folder / f"wave_{case}.dat").exists()]
    if len(found) != 1:
        raise MeasurementError(f"testpin needs exactly one of wave_pos.dat and wave_neg.dat "
                               f"in {folder}, found {len(found)}")
    sign = TESTPIN_CASES[found[0]]
    wave = read_wrdata(folder / f"wave_{found[0]}.dat",
                       ["vdiff", "common", "reading", "ben", "clk", "en"])
    time = wave["time"]
    t_en = enable_time(wave, vdd)
    t_ben = window.first_crossing(time, wave["ben"], vdd / 2, rising=True, after=t_en)
    edges = carrier_edges(wave, vdd)
    t0, t1, count = window.period_window(edges, t_ben + TESTPIN_SETTLE, last=20)
    offset = window.mean_over(time, wave["vdiff"], t0, t1)
    reading = window.mean_over(time, wave["reading"], t0, t1) / 8.0

    # A dead forcing source under a dead sense path would read no error at all,
    # so the bridge must show the forced offset with its sign first.
    if sign * offset < 0.5 * TESTPIN_FORCED:
        raise MeasurementError(f"the bridge offset is {offset * 1e3:.3f} mV with "
                               f"{sign * TESTPIN_FORCED * 1e3:+.0f} mV forced")

    lines = []
    emit(lines, "force_sign", sign, "{:d}")
    emit(lines, "offset_mv", offset * 1e3)
    emit(lines, "reading_mv", reading * 1e3)
    emit(lines, "reading_error_mv", (reading - offset) * 1e3)
    emit(lines, "common_mode_v", window.mean_over(time, wave["common"], t0, t1))
    emit(lines, "window_start_us", t0 * 1e6, "{:.2f}")
    emit(lines, "window_after_ben_us", (t0 - t_ben) * 1e6, "{:.2f}")
    emit(lines, "window_periods", count, "{:d}")
    return lines


def worst(values):
    """The value of largest magnitude, sign kept."""
    if len(values) == 0:
        raise MeasurementError("nothing to pick a worst from")
    return max(values, key=abs)


def fullscale(folder, vdd):
    names = ["vdiff", "vin", "iload", "pdd", "mute", "clk", "en", "cmpp", "cmpn"]
    wave = read_wrdata(folder / "wave.dat", names)
    time = wave["time"]
    _, _, edges, t0, t1, count = settled_window(wave, vdd, 40)
    lines = []
    vin = window.mean_over(time, wave["vin"], t0, t1)
    if abs(vin) < 0.5 * FULL_SCALE:
        raise MeasurementError(f"input {vin:.3f} V is not a full-scale input")
    before = window.mean_over(time, wave["vdiff"], t0, t1)
    emit(lines, "gain", before / vin)
    load = window.mean_over(time, wave["iload"] ** 2 * RLOAD, t0, t1)
    supply = window.mean_over(time, wave["pdd"], t0, t1)
    emit(lines, "efficiency_pct", power.efficiency(load, supply), "{:.3f}")
    emit(lines, "load_mw", load * 1e3)
    emit(lines, "supply_mw", supply * 1e3)
    emit(lines, "window_start_us", t0 * 1e6, "{:.2f}")
    emit(lines, "window_periods", count, "{:d}")

    # comparator edges in every period of the window, fewest and most of each
    # leg; the periods start where the carrier passes its middle, since at full
    # scale every pulse is centred on a tip or a valley, where CLK switches
    inside = edges[(edges >= t0) & (edges <= t1)]
    middles = mid_slope(time, wave["clk"], vdd / 2, t0, t1)
    for leg in ("cmpp", "cmpn"):
        counts = edges_per_period(time, wave[leg], vdd / 2, middles)
        emit(lines, "edges_per_period", int(counts.min()), "{:d}")
        emit(lines, "edges_per_period", int(counts.max()), "{:d}")

    # overload step after the window, and the recovery from it
    t_up, t_back = overload_step(time, wave["vin"], vin, t1)
    period = float(np.mean(np.diff(inside)))
    emit(lines, "overload_periods", (t_back - t_up) / period, "{:.2f}")
    emit(lines, "overload_output_v", window.mean_over(time, wave["vdiff"], t_up + period, t_back))
    recovery, recovered = recovery_time(time, wave["vdiff"], period, before, t_back,
                                        RECOVERY_TOLERANCE)
    emit(lines, "recovery_us", recovery * 1e6, "{:.3f}")
    emit(lines, "recovered", int(recovered), "{:d}")
    return lines


def mid_slope(time, clk, level, t0, t1):
    """Times halfway between each rising CLK edge and the falling one after
    it, from t0 to t1: the carrier's middle on its way from one vertex to the
    next, one a period."""
    rising = window.crossings(time, clk, level, rising=True)
    falling = window.crossings(time, clk, level, rising=False)
    middles = []
    for edge in rising:
        later = falling[falling > edge]
        if len(later):
            middle = 0.5 * (edge + later[0])
            if t0 <= middle <= t1:
                middles.append(middle)
    if len(middles) < 2:
        raise MeasurementError("the carrier clock gives no whole period to count edges in")
    return np.array(middles)


def edges_per_period(time, signal, level, edges):
    """Crossings of level in either direction within each period between edges."""
    crossing = np.sort(np.concatenate((window.crossings(time, signal, level, rising=True),
                                       window.crossings(time, signal, level, rising=False))))
    if len(edges) < 2:
        raise MeasurementError("no whole carrier period to count comparator edges in")
    counts = np.histogram(crossing, bins=np.asarray(edges, float))[0]
    return counts


def overload_step(time, vin, level, after):
    """Start and end of the step of the input to OVERLOAD times level, which
    must begin after the time given and end before the record does."""
    middle = level * (1 + OVERLOAD) / 2
    rising = level > 0
    t_up = window.first_crossing(time, vin, middle, rising=rising, after=after)
    t_back = window.first_crossing(time, vin, middle, rising=not rising, after=t_up)
    held = window.mean_over(time, vin, t_up + 0.1 * (t_back - t_up), t_back - 0.1 * (t_back - t_up))
    if abs(held / level - OVERLOAD) > 0.02:
        raise MeasurementError(f"the overload step holds {held / level:.3f} times the input, "
                               f"not {OVERLOAD}")
    return t_up, t_back


def carrier_average(time, signal, period):
    """Mean of signal over one period centred on each time that has a whole
    period of record around it; returns those times and the means."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))))
    inside = (time >= time[0] + period / 2) & (time <= time[-1] - period / 2)
    centre = time[inside]
    mean = (np.interp(centre + period / 2, time, area)
            - np.interp(centre - period / 2, time, area)) / period
    return centre, mean


def recovery_time(time, signal, period, reference, start, tolerance, tail=RECOVERY_TAIL):
    """Time from start until the carrier-averaged signal is back within
    tolerance of reference for good, and whether it came back.

    The record must go on in tolerance for tail periods after that. A signal
    that does not come back so gives the whole span it was seen outside, a
    lower bound, with False."""
    centre, mean = carrier_average(time, signal, period)
    after = centre >= start
    if np.count_nonzero(after) < 2 or centre[-1] - start < tail * period:
        raise MeasurementError("the record ends before a recovery can be seen")
    outside = after & (np.abs(mean - reference) > tolerance)
    if not np.any(outside):
        return 0.0, True
    last = float(centre[outside][-1])
    if centre[-1] - last < tail * period:
        return last - start, False
    return last - start, True


def tone(folder, vdd, frequency=4e3):
    names = ["vdiff", "vin", "iload", "mute", "clk", "en"]
    wave = read_wrdata(folder / "wave.dat", names)
    time = wave["time"]
    t_en = enable_time(wave, vdd)
    t_mute = mute_release(wave, vdd, t_en)
    t0 = t_mute + SETTLE_AFTER_MUTE
    lines = []
    edges = carrier_edges(wave, vdd)
    inside = edges[(edges >= t0) & (edges <= t0 + 1 / frequency)]
    if len(inside) < 3:
        raise MeasurementError("the carrier does not run through the tone's period")
    g = spectrum.gain(time, wave["vin"], wave["vdiff"], frequency, t0,
                      average=float(np.mean(np.diff(inside))))
    emit(lines, "gain_db", 20 * np.log10(abs(g)))
    emit(lines, "thd_pct", 100 * spectrum.thd(time, wave["iload"], frequency, t0), "{:.4f}")
    emit(lines, "input_peak_v", abs(spectrum.fourier(time, wave["vin"], frequency, t0)))
    emit(lines, "window_start_us", t0 * 1e6, "{:.2f}")
    emit(lines, "window_periods", 1, "{:d}")
    emit(lines, "run_tail_periods", tail_periods(time, edges, t0 + 1 / frequency), "{:.2f}")
    return lines


def closed_loop_gain(folder):
    """Loop gain from the returned and driving signals of a closed-loop AC run."""
    names = ["feedback_re", "feedback_im", "drive_re", "drive_im"]
    wave = read_wrdata(folder / "loop.dat", names, scale="frequency")
    feedback = wave["feedback_re"] + 1j * wave["feedback_im"]
    drive = wave["drive_re"] + 1j * wave["drive_im"]
    return wave["frequency"], loop.closed_ratio_loop(feedback, drive)


def ac_loop(folder, vdd):
    frequency, gain = closed_loop_gain(folder)
    ugf, margin = loop.phase_margin(frequency, gain)
    lines = []
    emit(lines, "pm_deg", margin, "{:.2f}")
    emit(lines, "ugf_khz", ugf / 1e3, "{:.2f}")
    emit(lines, "dc_loop_db", 20 * np.log10(abs(gain[0])), "{:.2f}")
    return lines


BENCHES = {"idle": idle, "testpin": testpin, "fullscale": fullscale, "tone4k": tone,
           "cmfb_ac": ac_loop, "core_cmfb_ac": ac_loop, "sense_ac": ac_loop}


def main(argv, benches=None, program="rdmeas.post"):
    benches = BENCHES if benches is None else benches
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m {program} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        folder = run_dir()
        check_log(folder / "run.log")
        lines = benches[argv[1]](folder, supply_voltage())
    except MeasurementError as err:
        print(f"measurement failed: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
