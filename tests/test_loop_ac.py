# ==============================================================================
# test_loop_ac.py: modulator delay of the loop_ac command bench
# ==============================================================================
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from rdmeas.waveform import MeasurementError  # noqa: E402
from tables import write_table  # noqa: E402

SPEC = importlib.util.spec_from_file_location("loop_ac", ROOT / "benches" / "loop_ac.py")
loop_ac = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop_ac)

VDD = 1.8


def triangle(time, period=2.5e-6):
    phase = np.mod(time, period) / period
    return VDD * (0.35 + 0.3 * (1 - np.abs(2 * phase - 1)))


def leg_output(time, tri, rise_delay, fall_delay):
    """High while the triangle is below mid-supply, each edge with its own delay."""
    from rdmeas import window
    rises = window.crossings(time, tri, VDD / 2, rising=False) + rise_delay
    falls = window.crossings(time, tri, VDD / 2, rising=True) + fall_delay
    events = sorted([(t, 1.0) for t in rises] + [(t, 0.0) for t in falls])
    level = np.full_like(time, VDD if tri[0] < VDD / 2 else 0.0)
    for at, state in events:
        level[time >= at] = state * VDD
    return level


@pytest.mark.parametrize("rise,fall", [(20e-9, 20e-9), (10e-9, 30e-9), (30e-9, 10e-9), (40e-9, 4e-9)])
def test_modulator_delay_mean_of_edges(tmp_path, rise, fall):
    time = np.linspace(0, 7.5e-6, 75001)
    tri = triangle(time)
    out = leg_output(time, tri, rise, fall)
    write_table(tmp_path / "delay.dat", {"time": time, "tri": tri, "out": out})
    delay = loop_ac.modulator_delay(tmp_path, VDD)
    assert delay == pytest.approx((rise + fall) / 2, abs=0.5e-9)


def test_modulator_delay_dead_output(tmp_path):
    time = np.linspace(0, 7.5e-6, 7501)
    write_table(tmp_path / "delay.dat", {"time": time, "tri": triangle(time), "out": time * 0})
    with pytest.raises(MeasurementError):
        loop_ac.modulator_delay(tmp_path, VDD)
