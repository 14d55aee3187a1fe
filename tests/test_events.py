# ==============================================================================
# test_events.py: power-up and bias-loss figures from synthetic records
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from crossings import events  # noqa: E402
from rdmeas.waveform import MeasurementError  # noqa: E402
from tables import write_table  # noqa: E402

VDD = 1.6
PERIOD = 2.5e-6


def square(time, start=0.0):
    phase = np.mod(time - start, PERIOD) / PERIOD
    return np.where((time >= start) & (phase < 0.5), VDD, 0.0)


def level(time, at, low, high, edge=100e-9):
    """Step from low to high at time at, or back down when high < low."""
    return low + (high - low) * np.clip((time - at) / edge, 0, 1)


def figures_of(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# ------------------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------------------
def powerup_record(stop=120e-6, points=24001, ben_at=30e-6, leg_high_until=25e-6,
                   current=2e-6, spike=-0.4):
    time = np.linspace(0, stop, points)
    supply = np.clip((time - 1e-6) / 20e-6, 0, 1) * VDD
    running = time >= ben_at
    clk = square(time, start=ben_at + 0.5e-6)
    outp = np.where(running, clk, np.where(time < leg_high_until, supply, 0.0))
    outn = np.where(running, clk, 0.0)
    vdiff = outp - outn
    vdiff[np.argmin(np.abs(time - 22e-6))] = spike
    return {"time": time, "vdiff": vdiff, "outp": outp, "outn": outn,
            "iload": np.where(running, current, 0.0), "supply": supply,
            "ibias": time * 0 + 5e-6, "ben": level(time, ben_at, 0, VDD), "clk": clk}


def test_powerup_figures(tmp_path):
    write_table(tmp_path / "wave.dat", powerup_record())
    figures = figures_of(events.powerup(tmp_path, VDD))
    assert figures["ramp_us"] == pytest.approx(19.6, abs=0.01)
    assert figures["safe_after_ramp_us"] == pytest.approx(25.0 - 20.8, abs=0.01)
    assert figures["ben_rise_after_ramp_us"] == pytest.approx(30.05 - 20.8, abs=0.01)
    assert figures["receiver_current_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["peak_diff_mv"] == pytest.approx(VDD * 1e3, rel=1e-3)
    assert figures["peak_mean_diff_mv"] == pytest.approx(VDD * 1e3, rel=1e-3)
    assert figures["peak_current_ua"] == pytest.approx(2.0, rel=1e-3)


def test_powerup_current_is_a_magnitude(tmp_path):
    write_table(tmp_path / "wave.dat", powerup_record(current=-3e-6, spike=-2.5))
    figures = figures_of(events.powerup(tmp_path, VDD))
    assert figures["receiver_current_ua"] == pytest.approx(3.0, rel=1e-3)
    assert figures["peak_diff_mv"] == pytest.approx(2500.0, rel=1e-3)
    assert figures["peak_current_ua"] == pytest.approx(3.0, rel=1e-3)


def test_powerup_leg_left_high_counts_whole_record(tmp_path):
    record = powerup_record(ben_at=200e-6, leg_high_until=200e-6)
    write_table(tmp_path / "wave.dat", record)
    figures = figures_of(events.powerup(tmp_path, VDD))
    assert figures["safe_after_ramp_us"] == pytest.approx(120.0 - 20.8, abs=0.01)


def test_powerup_without_ramp_fails(tmp_path):
    record = powerup_record()
    record["supply"] = record["time"] * 0
    write_table(tmp_path / "wave.dat", record)
    with pytest.raises(MeasurementError):
        events.powerup(tmp_path, VDD)


# ------------------------------------------------------------------------------
# Bias loss
# ------------------------------------------------------------------------------
def bias_record(stop=230e-6, points=46001, legs_low_at=83e-6, lost_current=4e-6):
    time = np.linspace(0, stop, points)
    ibias = level(time, 80e-6, 5e-6, 0) + level(time, 130e-6, 0, 5e-6)
    gap = (time >= 80e-6) & (time < 130e-6)
    clk = square(time, start=5e-6)
    legs_low = (time >= legs_low_at) & (time < 132e-6)
    outp = np.where(legs_low, 0.0, clk)
    outn = np.where(legs_low, 0.0, clk)
    iload = np.where(gap & ~legs_low, lost_current, 1e-6)
    return {"time": time, "vdiff": outp - outn + np.where(gap, 0.05, 0.0), "outp": outp,
            "outn": outn, "iload": iload, "supply": time * 0 + VDD, "ibias": ibias,
            "ben": np.where(legs_low, 0.0, VDD), "clk": clk}


def test_bias_loss_figures(tmp_path):
    write_table(tmp_path / "wave.dat", bias_record())
    figures = figures_of(events.bias_loss(tmp_path, VDD))
    assert figures["bias_gap_us"] == pytest.approx(50.0, abs=0.01)
    assert figures["safe_after_loss_us"] == pytest.approx(3.0 - 0.05, abs=0.01)
    assert figures["safe_after_return_us"] == pytest.approx(0.0, abs=1e-9)
    assert figures["receiver_current_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["lost_current_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["lost_peak_diff_mv"] == pytest.approx(50.0, rel=1e-3)


def test_bias_loss_with_legs_running_is_not_safe(tmp_path):
    # BEN left high without bias must not count as a closed loop
    write_table(tmp_path / "wave.dat", bias_record(legs_low_at=1.0))
    figures = figures_of(events.bias_loss(tmp_path, VDD))
    assert figures["safe_after_loss_us"] == pytest.approx(50.0, abs=0.01)
    assert figures["lost_current_ua"] == pytest.approx(4.0, rel=1e-3)


def test_bias_loss_without_gap_fails(tmp_path):
    record = bias_record()
    record["ibias"] = record["time"] * 0 + 5e-6
    write_table(tmp_path / "wave.dat", record)
    with pytest.raises(MeasurementError):
        events.bias_loss(tmp_path, VDD)


# ------------------------------------------------------------------------------
# Carrier-period mean of the bridge difference
# ------------------------------------------------------------------------------
def test_slivers_average_to_their_duty():
    time = np.linspace(0, 50e-6, 200001)
    slivers = np.where(np.mod(time, PERIOD) < 25e-9, -VDD, 0.0)
    record = {"time": time, "vdiff": slivers}
    assert events.peak_difference(record, 0, 50e-6) == pytest.approx(VDD)
    assert events.peak_mean_difference(record, 0, 50e-6) == pytest.approx(0.01 * VDD, rel=0.02)


def test_mean_difference_keeps_a_step_and_its_magnitude():
    time = np.linspace(0, 50e-6, 50001)
    for level in (0.05, -0.08):
        record = {"time": time, "vdiff": np.where(time > 20e-6, level, 0.0)}
        assert events.peak_mean_difference(record, 0, 50e-6) == pytest.approx(abs(level), rel=1e-3)
        assert events.peak_mean_difference(record, 0, 21e-6) == pytest.approx(
            abs(level) * 0.4, rel=0.01)


def test_mean_difference_needs_a_whole_period():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        events.peak_mean_difference({"time": time, "vdiff": time * 0}, 0, 1e-6)


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------
def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        events.powerup(tmp_path, VDD)


def test_garbled_record_fails(tmp_path):
    write_table(tmp_path / "wave.dat", bias_record(points=2301))
    text = (tmp_path / "wave.dat").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "wave.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError):
        events.bias_loss(tmp_path, VDD)


def test_missing_column_fails(tmp_path):
    record = bias_record(points=2301)
    del record["ben"]
    write_table(tmp_path / "wave.dat", record)
    with pytest.raises(MeasurementError):
        events.bias_loss(tmp_path, VDD)
