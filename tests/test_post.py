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


def write_testpin(folder, case, offset, reading):
    time = np.linspace(0, 300e-6, 30001)
    clk = square(time, PERIOD, start=1e-6)
    write_table(folder / f"wave_{case}.dat", {
        "time": time, "vdiff": time * 0 + offset, "reading": time * 0 + 8 * reading,
        "ben": step(time, 15e-6), "clk": clk, "en": step(time, 5e-6)})


@pytest.mark.parametrize("pos_reading,neg_reading,expected", [
    (24e-3, -26e-3, -1.0),     # errors -1 mV and -1 mV
    (27e-3, -24e-3, 2.0),      # +2 mV beats +1 mV
    (24e-3, -28e-3, -3.0),     # -3 mV beats -1 mV
    (0.0, 0.0, -25.0),         # dead sense path
    (-25e-3, 25e-3, -50.0),    # reversed sense path
])
def test_testpin_picks_worst_error(tmp_path, pos_reading, neg_reading, expected):
    write_testpin(tmp_path, "pos", 25e-3, pos_reading)
    write_testpin(tmp_path, "neg", -25e-3, neg_reading)
    figures = dict(line.split(" = ") for line in post.testpin(tmp_path, VDD))
    assert abs(float(figures["reading_error_mv"])) == pytest.approx(abs(expected), abs=1e-3)
    assert float(figures["window_pos_start_us"]) >= 165.0


def test_testpin_needs_both_runs(tmp_path):
    write_testpin(tmp_path, "pos", 25e-3, 25e-3)
    with pytest.raises(MeasurementError):
        post.testpin(tmp_path, VDD)


def test_fullscale_gain_and_efficiency(tmp_path):
    time, rec = base_record()
    rec["vin"] = time * 0 + 0.35
    rec["vdiff"] = time * 0 + 1.37
    rec["iload"] = time * 0 + 1.37 / 200
    rec["pdd"] = time * 0 + (1.37 ** 2 / 200) / 0.9
    write_table(tmp_path / "wave.dat", {"time": time, **rec})
    figures = dict(line.split(" = ") for line in post.fullscale(tmp_path, VDD))
    assert float(figures["gain"]) == pytest.approx(1.37 / 0.35, rel=1e-4)
    assert float(figures["efficiency_pct"]) == pytest.approx(90.0, rel=1e-4)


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
