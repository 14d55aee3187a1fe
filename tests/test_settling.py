# ==============================================================================
# test_settling.py: longer runs and the two windows of a settling run
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "crossings"))
import settling  # noqa: E402
from rdmeas.waveform import MeasurementError  # noqa: E402

VDD = 1.8
PERIOD = 2.5e-6


def test_deck_made_twice_as_long():
    text = settling.longer_deck("t\n.control\ntran 10n 218u\n.endc\n")
    assert "tran 10n 436u" in text
    named = settling.longer_deck("t\n.csparam stop={218u - 35u*max(vdd - 1.8, 0)}\n"
                                 ".control\ntran 10n $&stop\n.endc\n")
    assert ".csparam stop={2*(218u - 35u*max(vdd - 1.8, 0))}" in named
    assert "tran 10n $&stop" in named
    for bad in ("t\n", "t\ntran 10n 1u\ntran 10n 2u\n", "t\ntran 10n 1m\n",
                "t\ntran 10n $&stop\n", "t\ntran 10n $&stop\ntran 10n 1u\n"):
        with pytest.raises(MeasurementError):
            settling.longer_deck(bad)


def test_project_decks_made_longer():
    for bench in ("idle", "fullscale", "tone4k"):
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        assert settling.longer_deck(text) != text


def idle_wave(step_at, before, after):
    """EN at 5 us, MUTE falling at 20 us, a bridge offset that steps at step_at."""
    time = np.arange(0, 400e-6, 10e-9)
    clk = np.where((time % PERIOD) < PERIOD / 2, 0.0, VDD)
    vdiff = np.where(time < step_at, before, after)
    return {"time": time, "vdiff": vdiff, "iload": vdiff / 200, "idd": np.full_like(time, 100e-6),
            "ipdd": np.full_like(time, 20e-6), "clk": clk, "en": np.where(time < 5e-6, 0, VDD),
            "mute": np.where(time < 20e-6, VDD, 0.0)}


def test_later_window_sees_a_late_change():
    # first window 70 us to 170 us, the later one 170 us to 270 us
    wave = idle_wave(200e-6, 3e-3, 1e-3)
    first, later = settling.period_windows(wave, VDD, 40)
    assert first[0] == pytest.approx(70e-6, abs=PERIOD) and later[0] == pytest.approx(first[1])
    lines = settling.compare(settling.idle_figures(wave, *first),
                             settling.idle_figures(wave, *later))
    values = dict(line.split(" = ") for line in lines)
    assert float(values["offset_mv_first"]) == pytest.approx(3.0, abs=1e-3)
    share = (200e-6 - later[0]) / (later[1] - later[0])
    assert float(values["offset_mv_later"]) == pytest.approx(1.0 + 2.0 * share, abs=2e-3)
    assert float(values["offset_mv_change"]) < 0
    assert float(values["idd_ua_first"]) == pytest.approx(120.0)


def test_settled_run_shows_no_change():
    wave = idle_wave(1.0, 2e-3, 2e-3)
    first, later = settling.period_windows(wave, VDD, 40)
    values = dict(line.split(" = ") for line in settling.compare(
        settling.idle_figures(wave, *first), settling.idle_figures(wave, *later)))
    assert float(values["offset_mv_change"]) == pytest.approx(0.0, abs=1e-6)


def test_short_run_fails():
    wave = idle_wave(1.0, 2e-3, 2e-3)
    keep = wave["time"] < 200e-6
    with pytest.raises(MeasurementError):
        settling.period_windows({key: value[keep] for key, value in wave.items()}, VDD, 40)


def test_tone_windows_read_gain_of_each_period():
    time = np.arange(0, 700e-6, 10e-9)
    vin = 0.1 * np.sin(2 * np.pi * 4e3 * time)
    gain = np.where(time < 320e-6, 4.0, 2.0)
    first = settling.tone_figures({"time": time, "vin": vin, "vdiff": gain * vin,
                                   "iload": gain * vin / 200}, 60e-6)
    later = settling.tone_figures({"time": time, "vin": vin, "vdiff": gain * vin,
                                   "iload": gain * vin / 200}, 330e-6)
    assert first["gain_db"] == pytest.approx(20 * np.log10(4), abs=1e-3)
    assert later["gain_db"] == pytest.approx(20 * np.log10(2), abs=1e-3)


def test_windows_must_measure_the_same_figures():
    with pytest.raises(MeasurementError):
        settling.compare({"a": 1.0}, {"b": 1.0})


def test_held_input_removes_the_overload_step():
    text = settling.held_input((ROOT / "benches" / "fullscale.sp").read_text())
    assert "over_dc=0" in text and "over_dc={" not in text
    assert "over_dc=0.175" not in settling.held_input(".param over_dc=0.175 over_at=1\n")
