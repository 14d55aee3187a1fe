# ==============================================================================
# test_post.py: whole-circuit bench figures from synthetic records
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from rdmeas import post  # noqa: E402
from rdmeas.waveform import MeasurementError  # noqa: E402
from tables import write_table  # noqa: E402

VDD = 1.8
PERIOD = 2.5e-6


def square(time, period, start=0.0):
    """0 to VDD square wave, rising at start + k period."""
    phase = np.mod(time - start, period) / period
    return np.where((time >= start) & (phase < 0.5), VDD, 0.0)


def step(time, at, rising=True):
    level = np.clip((time - at) / 20e-9, 0, 1) * VDD
    return level if rising else VDD - level


def base_record(stop=250e-6, points=250001):
    time = np.linspace(0, stop, points)
    return time, {
        "en": step(time, 5e-6),
        "mute": step(time, 20e-6, rising=False),
        "clk": square(time, PERIOD, start=1e-6),
    }


def test_idle_figures(tmp_path):
    time, rec = base_record()
    offset = 3e-3
    settle = np.where(time < 40e-6, 0.2, offset)
    rec["vdiff"] = settle
    rec["outp"] = square(time, PERIOD, start=1.6e-6)
    rec["iload"] = settle / 400.0
    rec["idd"] = time * 0 + 150e-6
    rec["ipdd"] = time * 0 + 20e-6
    rec["intp"] = time * 0 + 0.9
    rec["intn"] = time * 0 + 0.9
    write_table(tmp_path / "wave.dat", {"time": time, **rec})
    figures = dict(line.split(" = ") for line in post.idle(tmp_path, VDD))
    assert float(figures["vout_offset_mv"]) == pytest.approx(3.0, abs=1e-3)
    assert float(figures["idd_ua"]) == pytest.approx(170.0, rel=1e-4)
    assert float(figures["startup_us"]) == pytest.approx(36.0, abs=2.6)
    assert float(figures["pop_mv"]) == pytest.approx(100.0, rel=1e-3)
    assert float(figures["startup_peak_mv"]) == pytest.approx(200.0, rel=1e-3)
    assert float(figures["window_start_us"]) >= 70.0
    assert figures["window_periods"] == "40"


def idle_record(vdiff, iload):
    time, rec = base_record()
    rec["vdiff"] = vdiff(time)
    rec["outp"] = square(time, PERIOD, start=1.6e-6)
    rec["iload"] = iload(time)
    rec["idd"] = time * 0 + 150e-6
    rec["ipdd"] = time * 0 + 20e-6
    rec["intp"] = time * 0 + 0.9
    rec["intn"] = time * 0 + 0.9
    return time, rec


def slivers(time):
    """Bridge difference whose one-period means swing by +-20 mV, as edges part."""
    return np.where(np.mod(np.floor((time - 1e-6) / PERIOD), 2) == 0, 20e-3, -20e-3)


def test_idle_settles_on_receiver_not_slivers(tmp_path):
    _, rec = idle_record(slivers, lambda t: np.where(t < 60e-6, 100e-6, 2e-6))
    write_table(tmp_path / "wave.dat", {"time": base_record()[0], **rec})
    figures = dict(line.split(" = ") for line in post.idle(tmp_path, VDD))
    assert float(figures["startup_us"]) == pytest.approx(56.0, abs=2.6)


def test_idle_receiver_that_wanders_never_settles(tmp_path):
    _, rec = idle_record(lambda t: t * 0, lambda t: slivers(t) / 200.0)
    write_table(tmp_path / "wave.dat", {"time": base_record()[0], **rec})
    with pytest.raises(MeasurementError):
        post.idle(tmp_path, VDD)


def test_idle_missing_record(tmp_path):
    with pytest.raises(MeasurementError):
        post.idle(tmp_path, VDD)


def test_idle_without_carrier_fails(tmp_path):
    time, rec = base_record()
    rec["clk"] = time * 0
    for name in ("vdiff", "outp", "iload", "idd", "ipdd", "intp", "intn"):
        rec[name] = time * 0
    write_table(tmp_path / "wave.dat", {"time": time, **rec})
    with pytest.raises(MeasurementError):
        post.idle(tmp_path, VDD)


BEN_AT = 38e-6


def write_testpin(folder, case, offset, reading, stop=160e-6, early=None):
    """One testpin record; early, if given, is the reading / 8 until 40 us after BEN."""
    time = np.linspace(0, stop, int(round(stop / 10e-9)) + 1)
    read = np.full_like(time, reading)
    if early is not None:
        read = np.where(time < BEN_AT + post.TESTPIN_SETTLE, early, reading)
    write_table(folder / f"wave_{case}.dat", {
        "time": time, "vdiff": time * 0 + offset, "common": time * 0 + 0.86, "reading": 8 * read,
        "ben": step(time, BEN_AT), "clk": square(time, PERIOD, start=1e-6),
        "en": step(time, 5e-6)})


def read_testpin(folder):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in post.testpin(folder, VDD))}


@pytest.mark.parametrize("case,offset,reading,error", [
    ("pos", 25e-3, 25.3e-3, 0.3),
    ("pos", 25e-3, 24.6e-3, -0.4),
    ("neg", -25e-3, -24.8e-3, 0.2),
    ("neg", -25e-3, -25.5e-3, -0.5),
])
def test_testpin_known_answer(tmp_path, case, offset, reading, error):
    write_testpin(tmp_path, case, offset, reading)
    figures = read_testpin(tmp_path)
    assert figures["force_sign"] == (1 if case == "pos" else -1)
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=1e-4)
    assert figures["reading_mv"] == pytest.approx(reading * 1e3, abs=1e-4)
    assert figures["reading_error_mv"] == pytest.approx(error, abs=1e-4)
    assert figures["window_periods"] == 20
    assert figures["window_after_ben_us"] >= post.TESTPIN_SETTLE * 1e6
    assert figures["window_start_us"] + 20 * PERIOD * 1e6 <= 160.0


@pytest.mark.parametrize("case,offset", [("pos", 25e-3), ("neg", -25e-3)])
@pytest.mark.parametrize("path,gain,error", [
    ("dead", 0.0, -25.0),
    ("reversed", -1.0, -50.0),
    ("half gain", 0.5, -12.5),
])
def test_testpin_bad_sense_path_fails_row(tmp_path, case, offset, path, gain, error):
    write_testpin(tmp_path, case, offset, gain * offset)
    figures = read_testpin(tmp_path)
    sign = 1 if case == "pos" else -1
    assert figures["reading_error_mv"] == pytest.approx(sign * error, abs=1e-4)
    assert abs(figures["reading_error_mv"]) > 5.0


def test_testpin_window_skips_settling(tmp_path):
    write_testpin(tmp_path, "pos", 25e-3, 25e-3, early=0.0)
    assert read_testpin(tmp_path)["reading_error_mv"] == pytest.approx(0.0, abs=1e-4)


def test_testpin_record_too_short_for_window(tmp_path):
    write_testpin(tmp_path, "pos", 25e-3, 25e-3, stop=140e-6)
    with pytest.raises(MeasurementError, match="whole periods"):
        post.testpin(tmp_path, VDD)


@pytest.mark.parametrize("case,offset", [
    ("pos", 0.0),          # forcing dead
    ("pos", -25e-3),       # forced the other way
    ("neg", 25e-3),
    ("neg", -10e-3),       # well short of the forced offset
])
def test_testpin_offset_not_forced_fails(tmp_path, case, offset):
    write_testpin(tmp_path, case, offset, offset)
    with pytest.raises(MeasurementError, match="forced"):
        post.testpin(tmp_path, VDD)


def test_testpin_needs_one_record(tmp_path):
    with pytest.raises(MeasurementError, match="exactly one"):
        post.testpin(tmp_path, VDD)
    write_testpin(tmp_path, "pos", 25e-3, 25e-3)
    write_testpin(tmp_path, "neg", -25e-3, -25e-3)
    with pytest.raises(MeasurementError, match="exactly one"):
        post.testpin(tmp_path, VDD)


def test_testpin_garbled_record_fails(tmp_path):
    (tmp_path / "wave_neg.dat").write_text("time vdiff reading ben clk en\n0 1 2 x 4 5\n")
    with pytest.raises(MeasurementError):
        post.testpin(tmp_path, VDD)


STEP_UP, STEP_BACK = 180e-6, 205e-6
CLIPPED = 1.75


def fullscale_record(folder, delay=3e-6, extra=None, stop=250e-6, held=1.5):
    """Full scale at 1.37 V out, then the input at held times full scale from
    STEP_UP to STEP_BACK; the output clips and comes back delay after
    STEP_BACK. extra: (leg, time) of one more comparator crossing pair."""
    time, rec = base_record(stop=stop, points=int(stop / 1e-9) + 1)
    rec["vin"] = 0.35 * (1 + (held - 1) * ((time >= STEP_UP) & (time < STEP_BACK)))
    clipped = (time >= STEP_UP) & (time < STEP_BACK + delay)
    rec["vdiff"] = np.where(clipped, CLIPPED, 1.37)
    rec["iload"] = rec["vdiff"] / 200
    rec["pdd"] = (rec["vdiff"] ** 2 / 200) / 0.9
    for leg, start in (("cmpp", 1.1e-6), ("cmpn", 1.4e-6)):
        rec[leg] = square(time, PERIOD, start=start)
    if extra:
        leg, at = extra
        rec[leg] = np.where((time >= at) & (time < at + 20e-9), VDD - rec[leg], rec[leg])
    write_table(folder / "wave.dat", {"time": time, **rec})


def read_fullscale(folder):
    figures = {}
    for line in post.fullscale(folder, VDD):
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return figures


def test_fullscale_gain_and_efficiency(tmp_path):
    fullscale_record(tmp_path)
    figures = read_fullscale(tmp_path)
    assert figures["gain"] == [pytest.approx(1.37 / 0.35, rel=1e-4)]
    assert figures["efficiency_pct"] == [pytest.approx(90.0, rel=1e-4)]
    assert figures["edges_per_period"] == [2, 2, 2, 2]
    assert figures["overload_periods"] == [pytest.approx(10.0, abs=0.01)]
    assert figures["overload_output_v"] == [pytest.approx(CLIPPED, rel=1e-4)]


@pytest.mark.parametrize("delay", [3e-6, 6e-6])
def test_fullscale_recovery_known_answer(tmp_path, delay):
    # The centred one-period mean leaves tolerance when less than 28 mV of
    # clipped excess stays inside it: delay + T/2 - T (28 mV / 0.38 V).
    fullscale_record(tmp_path, delay=delay)
    expected = delay + PERIOD / 2 - PERIOD * 0.028 / (CLIPPED - 1.37)
    figures = read_fullscale(tmp_path)
    assert figures["recovery_us"] == [pytest.approx(expected * 1e6, abs=0.01)]
    assert figures["recovered"] == [1]


def test_fullscale_recovery_without_clipping_is_zero(tmp_path):
    fullscale_record(tmp_path, delay=-(STEP_BACK - STEP_UP))
    assert read_fullscale(tmp_path)["recovery_us"] == [0.0]


@pytest.mark.parametrize("leg,order", [("cmpp", [2, 4, 2, 2]), ("cmpn", [2, 2, 2, 4])])
def test_fullscale_extra_comparator_edge_is_counted(tmp_path, leg, order):
    fullscale_record(tmp_path, extra=(leg, 100.3e-6))
    assert read_fullscale(tmp_path)["edges_per_period"] == order


def test_fullscale_record_ending_before_recovery_gives_lower_bound(tmp_path):
    fullscale_record(tmp_path, delay=8e-6, stop=215e-6)
    figures = read_fullscale(tmp_path)
    assert figures["recovered"] == [0]
    assert figures["recovery_us"][0] > 5.0


def test_fullscale_record_ending_at_the_step_back_fails(tmp_path):
    fullscale_record(tmp_path, stop=STEP_BACK + 3e-6)
    with pytest.raises(MeasurementError, match="before a recovery can be seen"):
        post.fullscale(tmp_path, VDD)


def test_fullscale_step_of_wrong_size_fails(tmp_path):
    fullscale_record(tmp_path, held=1.3)
    with pytest.raises(MeasurementError, match="overload step"):
        post.fullscale(tmp_path, VDD)


def test_fullscale_without_comparator_record_fails(tmp_path):
    fullscale_record(tmp_path)
    text = (tmp_path / "wave.dat").read_text().splitlines()
    names = text[0].split()
    keep = [i for i, name in enumerate(names) if name != "cmpn"]
    (tmp_path / "wave.dat").write_text("\n".join(" ".join(line.split()[i] for i in keep)
                                                 for line in text) + "\n")
    with pytest.raises(MeasurementError):
        post.fullscale(tmp_path, VDD)


def test_tone_gain_db(tmp_path):
    time, rec = base_record(stop=400e-6, points=400001)
    vin = 0.245 * np.sin(2 * np.pi * 4e3 * time)
    rec["vin"] = vin
    rec["vdiff"] = 4.0 * vin
    rec["iload"] = 4.0 * vin / 200
    write_table(tmp_path / "wave.dat", {"time": time, **rec})
    figures = dict(line.split(" = ") for line in post.tone(tmp_path, VDD))
    assert float(figures["gain_db"]) == pytest.approx(20 * np.log10(4.0), abs=1e-3)
    assert float(figures["thd_pct"]) < 1e-3


def write_loop(folder, frequency, gain):
    closed = gain / (1 + gain)
    write_table(folder / "loop.dat", {
        "frequency": frequency, "feedback_re": closed.real, "feedback_im": closed.imag,
        "drive_re": frequency * 0 + 1.0, "drive_im": frequency * 0})


def test_ac_loop_from_closed_loop_record(tmp_path):
    from rdmeas import loop
    frequency = np.logspace(2, 8, 601)
    s = 2j * np.pi * frequency
    gain = 1e3 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 2e6)))
    write_loop(tmp_path, frequency, gain)
    figures = dict(line.split(" = ") for line in post.ac_loop(tmp_path, VDD))
    ugf, margin = loop.phase_margin(frequency, gain)
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=0.01)
    assert float(figures["ugf_khz"]) == pytest.approx(ugf / 1e3, rel=1e-3)
    assert float(figures["dc_loop_db"]) == pytest.approx(20 * np.log10(abs(gain[0])), abs=0.01)


def test_ac_loop_refuses_positive_feedback(tmp_path):
    frequency = np.logspace(2, 8, 601)
    s = 2j * np.pi * frequency
    write_loop(tmp_path, frequency, -1e3 / (1 + s / (2 * np.pi * 1e3)))
    with pytest.raises(MeasurementError):
        post.ac_loop(tmp_path, VDD)


def test_ac_loop_missing_record(tmp_path):
    with pytest.raises(MeasurementError):
        post.ac_loop(tmp_path, VDD)


def test_fullscale_pulses_on_the_carrier_vertices_count_two(tmp_path):
    # At full scale each pulse is centred on a tip or a valley, where CLK
    # switches: a period counted from CLK edges would split every pulse.
    fullscale_record(tmp_path)
    text = (tmp_path / "wave.dat").read_text().splitlines()
    names = text[0].split()
    rows = np.array([[float(v) for v in line.split()] for line in text[1:]])
    time = rows[:, names.index("time")]
    phase = np.mod(time - 1e-6, PERIOD)
    near_rise = np.minimum(phase, PERIOD - phase) < 100e-9
    near_fall = np.abs(phase - PERIOD / 2) < 150e-9
    rows[:, names.index("cmpp")] = np.where(near_rise, 0.0, VDD)
    rows[:, names.index("cmpn")] = np.where(near_fall, VDD, 0.0)
    write_table(tmp_path / "wave.dat", {name: rows[:, i] for i, name in enumerate(names)})
    assert read_fullscale(tmp_path)["edges_per_period"] == [2, 2, 2, 2]
