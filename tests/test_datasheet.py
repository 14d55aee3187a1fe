# ==============================================================================
# test_datasheet.py: datasheet curve figures from synthetic runs
# ==============================================================================
import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from rdmeas.waveform import MeasurementError  # noqa: E402
from tables import write_table  # noqa: E402

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc/plots/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

VDD = 1.6
PERIOD = 2.5e-6


def step(time, at, rising=True):
    level = np.clip((time - at) / 20e-9, 0, 1) * VDD
    return level if rising else VDD - level


def square(time, period, start=0.0):
    phase = np.mod(time - start, period) / period
    return np.where((time >= start) & (phase < 0.5), VDD, 0.0)


# ------------------------------------------------------------------------------
# Fullscale points
# ------------------------------------------------------------------------------
def fullscale_record(folder, load_current, supply_power, vin=0.1):
    time = np.linspace(0, 250e-6, 100001)
    rec = {
        "vdiff": time * 0 + 4 * vin,
        "vin": time * 0 + vin,
        "iload": time * 0 + load_current,
        "pdd": time * 0 + supply_power,
        "mute": step(time, 20e-6, rising=False),
        "clk": square(time, PERIOD, start=1e-6),
        "en": step(time, 5e-6),
    }
    write_table(folder / "wave.dat", {"time": time, **rec})


def test_fullscale_point_known_answer(tmp_path):
    fullscale_record(tmp_path, 5e-3, 6e-3)
    point = datasheet.fullscale_point(tmp_path, VDD)
    assert point["load_mw"] == pytest.approx(5.0, rel=1e-6)
    assert point["efficiency_pct"] == pytest.approx(83.333, rel=1e-4)
    assert point["vin_v"] == pytest.approx(0.1, rel=1e-6)


def test_fullscale_point_uses_the_load_squared(tmp_path):
    fullscale_record(tmp_path, 2.5e-3, 6e-3)
    assert datasheet.fullscale_point(tmp_path, VDD)["load_mw"] == pytest.approx(1.25, rel=1e-6)


def test_fullscale_point_disagreeing_post_fails(tmp_path):
    fullscale_record(tmp_path, 5e-3, 6e-3)
    (tmp_path / "post.log").write_text("gain = 4.0\nefficiency_pct = 90.000\n")
    with pytest.raises(MeasurementError):
        datasheet.fullscale_point(tmp_path, VDD)
    (tmp_path / "post.log").write_text("efficiency_pct = 83.333\n")
    assert datasheet.fullscale_point(tmp_path, VDD)["efficiency_pct"] == pytest.approx(83.333, abs=1e-3)


def test_fullscale_point_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.fullscale_point(tmp_path, VDD)


def test_fullscale_point_garbled_table_fails(tmp_path):
    fullscale_record(tmp_path, 5e-3, 6e-3)
    text = (tmp_path / "wave.dat").read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    (tmp_path / "wave.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError):
        datasheet.fullscale_point(tmp_path, VDD)


# ------------------------------------------------------------------------------
# Shutdown current
# ------------------------------------------------------------------------------
def test_shutdown_current_excludes_ibias():
    time = np.linspace(0, 20e-6, 20001)
    wave = {"time": time, "en": step(time, 5e-6),
            "idd": np.where(time < 5e-6, 5.2e-6, 100e-6),
            "ipdd": np.where(time < 5e-6, 0.3e-6, 20e-6)}
    assert datasheet.shutdown_current(wave, VDD) == pytest.approx(0.5e-6, rel=1e-2)


def test_shutdown_current_from_supply_power():
    time = np.linspace(0, 20e-6, 20001)
    wave = {"time": time, "en": step(time, 5e-6),
            "pdd": np.where(time < 5e-6, 6e-6 * VDD, 1e-3)}
    assert datasheet.shutdown_current(wave, VDD) == pytest.approx(1e-6, rel=1e-2)


def test_shutdown_current_without_enable_fails():
    time = np.linspace(0, 20e-6, 2001)
    wave = {"time": time, "en": time * 0, "idd": time * 0 + 5e-6, "ipdd": time * 0}
    with pytest.raises(MeasurementError):
        datasheet.shutdown_current(wave, VDD)


# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------
def sample_folders(root, corner, values):
    for number, value in values.items():
        run = root / "spec/offset_mc" / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"Note: gmin stepping\nvout_offset_mv = {value!r}\nNote: done\n")


def test_offset_samples_in_sample_order(tmp_path):
    sample_folders(tmp_path, "tt", {2: -1.5, 10: 3.0, 1: 0.25})
    sample_folders(tmp_path, "slow_hot", {1: 9.0})
    values = datasheet.offset_samples(tmp_path, "tt")
    assert list(values) == [0.25, -1.5, 3.0]
    assert list(datasheet.offset_samples(tmp_path, "slow_hot")) == [9.0]


def test_offset_sample_without_figure_fails(tmp_path):
    sample_folders(tmp_path, "tt", {1: 0.5})
    (tmp_path / "spec/offset_mc/tt_sample_2").mkdir()
    (tmp_path / "spec/offset_mc/tt_sample_2/run.log").write_text("Error: no convergence\n")
    with pytest.raises(MeasurementError):
        datasheet.offset_samples(tmp_path, "tt")


def test_offset_sample_garbled_figure_fails(tmp_path):
    sample_folders(tmp_path, "tt", {1: 0.5})
    (tmp_path / "spec/offset_mc/tt_sample_1/run.log").write_text("vout_offset_mv = 1.2.3\n")
    with pytest.raises(MeasurementError):
        datasheet.offset_samples(tmp_path, "tt")


def test_offset_samples_missing_corner_fails(tmp_path):
    sample_folders(tmp_path, "tt", {1: 0.5})
    with pytest.raises(MeasurementError):
        datasheet.offset_samples(tmp_path, "fast_cold")


# ------------------------------------------------------------------------------
# Runs and captions
# ------------------------------------------------------------------------------
def test_run_complete(tmp_path):
    folder = tmp_path / "fullscale_tt_0p1"
    assert not datasheet.run_complete(folder)
    run = folder / "spec/fullscale/tt_sig_dc_0.1"
    run.mkdir(parents=True)
    assert not datasheet.run_complete(folder)
    (run / "wave.dat").write_text("time vdiff\n0 0\n1e-9 0\n")
    assert datasheet.run_complete(folder)


def test_level_tags_are_distinct():
    tags = [datasheet.level_tag(v) for v in datasheet.EFFICIENCY_LEVELS]
    assert tags[:2] == ["0p05", "0p1"]
    assert len(set(tags)) == len(tags)


def made_run(root, name, commit, cells, changed=False):
    run = root / name / "spec/idle/tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench idle\n" + cells)
    (root / f"{name}.json").write_text(json.dumps({"commit": commit, "local_changes": changed}))
    return root / name


EXTRACTED = "* rd_integrator, extracted by Magic\n.subckt rd_integrator A B\n.ends\n* rd_bias\n"
WITH_LOGIC = f'.include "{ROOT}/build/sequencer/rd_sequencer.spice"\n' + EXTRACTED


def test_caption_names_commit_and_netlist(tmp_path):
    note = datasheet.caption([made_run(tmp_path, "idle_tt", "abc1234", EXTRACTED)], "idle at tt")
    assert "idle_tt on commit abc1234, rd_integrator extracted, other blocks schematic" in note


def test_caption_names_an_included_netlist(tmp_path):
    note = datasheet.caption([made_run(tmp_path, "idle_tt", "abc1234", WITH_LOGIC, True)], "idle")
    assert "abc1234 with local changes" in note
    assert "rd_sequencer from build/sequencer/rd_sequencer.spice" in note


def test_caption_of_schematic_run(tmp_path):
    note = datasheet.caption([made_run(tmp_path, "offset_mc_tt", "abc1234", "* rd_bias\n")], "offset_mc")
    assert "every block schematic" in note


def test_caption_groups_runs(tmp_path):
    folders = [made_run(tmp_path, "fullscale_tt_0p1", "abc1234", EXTRACTED),
               made_run(tmp_path, "fullscale_tt_0p2", "abc1234", EXTRACTED),
               made_run(tmp_path, "fullscale_slow_hot_0p1", "abc1234", WITH_LOGIC)]
    note = datasheet.caption(folders, "fullscale")
    assert "fullscale_tt_{0p1,0p2} on commit abc1234, rd_integrator extracted," in note
    assert "fullscale_slow_hot_0p1 on commit abc1234, rd_integrator extracted, rd_sequencer" in note


def test_caption_without_record_fails(tmp_path):
    folder = made_run(tmp_path, "idle_tt", "abc1234", EXTRACTED)
    (tmp_path / "idle_tt.json").unlink()
    with pytest.raises(MeasurementError):
        datasheet.caption([folder], "idle at tt")


def test_caption_without_cells_fails(tmp_path):
    (tmp_path / "idle_tt/spec/idle/tt").mkdir(parents=True)
    (tmp_path / "idle_tt.json").write_text(json.dumps({"commit": "abc1234", "local_changes": False}))
    with pytest.raises(MeasurementError):
        datasheet.caption([tmp_path / "idle_tt"], "idle at tt")


# ------------------------------------------------------------------------------
# Model tables
# ------------------------------------------------------------------------------
def test_read_columns(tmp_path):
    path = tmp_path / "thd.csv"
    path.write_text("amplitude_pct,thd_pct,source\n70,0.19,transistors\n10,0.29,model\n")
    table = datasheet.read_columns(path, ["amplitude_pct", "thd_pct", "source"], text=("source",))
    assert list(table["amplitude_pct"]) == [70.0, 10.0]
    assert table["source"] == ["transistors", "model"]


@pytest.mark.parametrize("text", ["frequency_hz,gain_db\n", "frequency_hz,loss_db\n1000,12\n",
                                  "frequency_hz,gain_db\n1000,twelve\n"])
def test_read_columns_bad_tables_fail(tmp_path, text):
    path = tmp_path / "gain.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        datasheet.read_columns(path, ["frequency_hz", "gain_db"])


def test_read_columns_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.read_columns(tmp_path / "none.csv", ["frequency_hz", "gain_db"])


def test_gain_png_size(tmp_path):
    path = tmp_path / "gain.csv"
    path.write_text("frequency_hz,gain_db\n100,12.04\n1000,12.04\n10000,11.9\n")
    png = datasheet.gain_curve(path, tmp_path, "a test table")
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 640
    assert int.from_bytes(header[20:24], "big") == 400
    assert png.stat().st_size < 100_000
