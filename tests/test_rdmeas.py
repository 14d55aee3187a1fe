# ==============================================================================
# test_rdmeas.py: measurement functions against known signals
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from rdmeas import loop, post, power, spectrum, window  # noqa: E402
from rdmeas.waveform import MeasurementError, read_wrdata  # noqa: E402
from tables import write_table  # noqa: E402


# ------------------------------------------------------------------------------
# Reading tables
# ------------------------------------------------------------------------------
def test_read_wrdata_columns(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_table(tmp_path / "w.dat", {"time": time, "vdiff": 2 * time, "clk": time * 0 + 1})
    wave = read_wrdata(tmp_path / "w.dat", ["vdiff", "clk"])
    assert np.allclose(wave["vdiff"], 2 * time)
    assert np.allclose(wave["clk"], 1)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.dat", ["vdiff"])


def test_read_wrdata_garbled_line(tmp_path):
    (tmp_path / "w.dat").write_text("time vdiff\n0 1\n1e-9 x\n")
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "w.dat", ["vdiff"])


def test_read_wrdata_missing_column(tmp_path):
    write_table(tmp_path / "w.dat", {"time": np.arange(3.0), "vdiff": np.arange(3.0)})
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "w.dat", ["clk"])


# ------------------------------------------------------------------------------
# Edges and windows
# ------------------------------------------------------------------------------
def test_crossings_rising_and_falling():
    time = np.linspace(-0.1e-3, 1.2e-3, 130001)
    sine = np.sin(2 * np.pi * 1e3 * time)
    rising = window.crossings(time, sine, 0.0, rising=True)
    falling = window.crossings(time, sine, 0.0, rising=False)
    assert np.allclose(falling, [0.5e-3], atol=1e-8)
    assert np.allclose(rising, [0.0, 1e-3], atol=1e-8)
    assert window.first_crossing(time, sine, 0.5, rising=True) == pytest.approx(1 / 12 * 1e-3, abs=1e-8)
    assert window.first_crossing(time, sine, 0.5, rising=False) == pytest.approx(5 / 12 * 1e-3, abs=1e-8)


def test_first_crossing_missing():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        window.first_crossing(time, time * 0, 0.5)


def test_period_window_first_and_last():
    edges = np.arange(0, 11) * 2.5e-6
    assert window.period_window(edges, 4e-6, periods=3) == (5e-6, 12.5e-6, 3)
    assert window.period_window(edges, 4e-6, last=2) == (20e-6, 25e-6, 2)
    with pytest.raises(MeasurementError):
        window.period_window(edges, 4e-6, periods=20)
    with pytest.raises(MeasurementError):
        window.period_window(edges, 21e-6, last=3)


def test_mean_over_known_signal():
    time = np.linspace(0, 1e-3, 20001)
    signal = 0.003 + np.sin(2 * np.pi * 4e3 * time)
    assert window.mean_over(time, signal, 0.25e-3, 0.75e-3) == pytest.approx(0.003, abs=1e-6)
    ramp = window.mean_over(time, time, 0.2e-3, 0.4e-3)
    assert ramp == pytest.approx(0.3e-3, rel=1e-9)
    with pytest.raises(MeasurementError):
        window.mean_over(time, signal, 0.5e-3, 2e-3)
    with pytest.raises(MeasurementError):
        window.mean_over(time, signal, 0.5e-3, 0.5e-3)


def test_settle_time():
    edges = np.arange(7) * 1.0
    means = np.array([0.2, 0.05, 0.011, 0.009, 0.001, 0.0])
    assert window.settle_time(edges, means, 0.0, 0.01) == 3.0
    with pytest.raises(MeasurementError):
        window.settle_time(edges, np.array([0, 0, 0, 0, 0, 0.5]), 0.0, 0.01)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------
def test_fourier_gain_and_thd():
    f = 4e3
    time = np.linspace(0, 400e-6, 40001)
    vin = 0.245 * np.sin(2 * np.pi * f * time)
    vout = 0.98 * np.sin(2 * np.pi * f * time) + 0.0098 * np.sin(2 * np.pi * 3 * f * time)
    g = spectrum.gain(time, vin, vout, f, 100e-6)
    assert abs(g) == pytest.approx(4.0, rel=1e-4)
    assert abs(spectrum.fourier(time, vin, f, 100e-6)) == pytest.approx(0.245, rel=1e-4)
    assert spectrum.thd(time, vout, f, 100e-6) == pytest.approx(0.01, rel=1e-3)
    inverted = spectrum.gain(time, vin, -vout, f, 100e-6)
    assert np.real(inverted) < 0


def pwm_record(carrier=409.1e3, f=4e3, stop=400e-6):
    """A three-level PWM difference of 4 vin on 1 ns timepoints, ideal edges."""
    time = np.arange(0, stop, 1e-9)
    vin = 0.245 * np.sin(2 * np.pi * f * time)
    duty = 4 * vin / 1.8
    phase = (time * carrier) % 1.0
    vout = 1.8 * (np.where(phase < np.abs(duty), 1.0, 0.0) * np.sign(duty))
    return time, vin, vout, 1 / carrier


def test_carrier_average_removes_pwm_leakage():
    time, vin, vout, period = pwm_record()
    plain = [abs(spectrum.gain(time, vin, vout, 4e3, t0)) for t0 in (100e-6, 102e-6)]
    averaged = [abs(spectrum.gain(time, vin, vout, 4e3, t0, average=period))
                for t0 in (100e-6, 102e-6)]
    assert averaged[0] == pytest.approx(4.0, rel=2e-3)
    assert averaged[0] == pytest.approx(averaged[1], rel=2e-4)
    assert abs(plain[0] - plain[1]) > abs(averaged[0] - averaged[1])
    inverted = spectrum.gain(time, vin, -vout, 4e3, 100e-6, average=period)
    assert np.real(inverted) < 0


def test_carrier_average_known_answer():
    time = np.linspace(0, 20e-6, 20001)
    ramp = 2.0 * time
    grid = np.array([5e-6, 10e-6])
    # mean of 2 t over the 2.5 us before each grid time
    assert spectrum.carrier_average(time, ramp, 2.5e-6, grid) == pytest.approx(2 * (grid - 1.25e-6))
    with pytest.raises(MeasurementError):
        spectrum.carrier_average(time, ramp, 2.5e-6, np.array([1e-6, 5e-6]))
    with pytest.raises(MeasurementError):
        spectrum.carrier_average(time, ramp, 0.0, grid)


def test_fourier_outside_record():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasurementError):
        spectrum.fourier(time, time, 4e3, 0.0)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
def second_order(frequency, dc, p1, p2):
    s = 2j * np.pi * frequency
    return dc / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_phase_margin_known_loop():
    frequency = np.logspace(1, 8, 1401)
    t = second_order(frequency, 1e4, 10.0, 1e6)
    ugf, margin = loop.phase_margin(frequency, t)
    # |T| = 1 near 100 kHz where the second pole costs atan(0.1) = 5.7 degrees
    w = ugf / 1e6
    assert ugf == pytest.approx(99.5e3, rel=0.02)
    assert margin == pytest.approx(90 - math.degrees(math.atan(w)), abs=0.3)


def test_phase_margin_with_delay():
    frequency = np.logspace(2, 8, 1201)
    t = 1e5 / (2j * np.pi * frequency) * 2 * np.pi
    ugf, margin = loop.phase_margin(frequency, loop.with_delay(frequency, t, 1e-6))
    assert ugf == pytest.approx(1e5, rel=0.01)
    assert margin == pytest.approx(90 - 36.0, abs=0.5)


def test_phase_margin_refuses_reversed_loop():
    frequency = np.logspace(1, 8, 701)
    with pytest.raises(MeasurementError):
        loop.phase_margin(frequency, -second_order(frequency, 1e4, 10.0, 1e6))


def test_phase_margin_needs_unity_crossing():
    frequency = np.logspace(1, 8, 701)
    with pytest.raises(MeasurementError):
        loop.phase_margin(frequency, second_order(frequency, 0.5, 10.0, 1e6))
    with pytest.raises(MeasurementError):
        loop.phase_margin(frequency, frequency * 0 + 10.0)


def test_closed_ratio_loop_recovers_t():
    frequency = np.logspace(1, 7, 61)
    t = second_order(frequency, 300.0, 1e3, 3e6)
    drive = np.ones_like(t)
    assert np.allclose(loop.closed_ratio_loop(t / (1 + t) * drive, drive), t)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def test_efficiency():
    assert power.efficiency(9.0e-3, 10.0e-3) == pytest.approx(90.0)
    with pytest.raises(MeasurementError):
        power.efficiency(11e-3, 10e-3)
    with pytest.raises(MeasurementError):
        power.efficiency(1e-3, 0.0)


def test_worst_keeps_sign_in_both_orders():
    assert post.worst([-3e-3, 2e-3]) == -3e-3
    assert post.worst([2e-3, -3e-3]) == -3e-3
    assert post.worst([3e-3, -2e-3]) == 3e-3
    with pytest.raises(MeasurementError):
        post.worst([])
