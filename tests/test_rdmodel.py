# ==============================================================================
# test_rdmodel.py: model parameters, block figures and model measurements
# ==============================================================================
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from rdmeas.waveform import MeasurementError  # noqa: E402
from rdmodel import blocks, measure, parameters, study  # noqa: E402
from rdmodel.figures import parse_figures, require  # noqa: E402
from tables import write_table  # noqa: E402

VDD = 1.8


def load_bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "model" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_parse_figures_reads_echo_and_print_lines():
    text = "\n".join(["Circuit: x", "dead_rise_ns = 5.9", "frequency_khz = 3.951000e+02",
                      "note = text", "Warning: x = y z", "DEAD_FALL_NS = 6.1"])
    figures = parse_figures(text)
    assert figures == {"dead_rise_ns": 5.9, "frequency_khz": 395.1, "dead_fall_ns": 6.1}


def test_require_refuses_missing_and_nonfinite():
    with pytest.raises(MeasurementError):
        require({"a": 1.0}, ["a", "b"])
    with pytest.raises(MeasurementError):
        require({"a": float("nan")}, ["a"])
    assert require({"a": 1.0, "b": 2.0}, ["b"]) == {"b": 2.0}


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def block_figures():
    return {
        "carrier": {"frequency_khz": 400.0, "tri_min_over_vdd": 0.35, "tri_max_over_vdd": 0.65,
                    "vcm_over_vdd": 0.5, "first_clk_rise_us": 0.1},
        "comparator": {"bottom_delay_rise_ns": 11.0, "bottom_delay_fall_ns": 12.0,
                       "middle_delay_rise_ns": 13.0, "middle_delay_fall_ns": 14.0,
                       "top_delay_rise_ns": 15.0, "top_delay_fall_ns": 16.0},
        "leg": {"dead_rise_ns": 5.0, "dead_fall_ns": 6.0, "delay_rise_ns": 7.0,
                "delay_fall_ns": 9.0},
        "switches": {"ron_p_ohm": 2.0, "ron_n_ohm": 1.5, "diode_p_v": 0.6, "diode_n_v": 0.7},
        "units": {"rst_ohm": 4e3, "cint_unit_f": 3e-12, "ccm_unit_f": 4e-12},
        "integrator": {"rin_total_ohm": 90e3, "rfb_ohm": 400e3, "ota_gm_s": 80e-6,
                       "ota_imax_a": 5e-6, "ota_gout_s": 0.5e-6, "ota_span_v": 1.2,
                       "cmfb_gm_s": 50e-6, "cmfb_pole_hz": 1e6},
    }


def test_derive_known_answer():
    params = parameters.derive(block_figures(), VDD)
    assert params["cint"] == pytest.approx(12e-12)
    assert params["ccm"] == pytest.approx(48e-12)
    assert params["vcm"] == pytest.approx(0.9)
    assert params["ota_out_low"] == pytest.approx(0.3)
    assert params["ota_out_high"] == pytest.approx(1.5)
    assert params["cmfb_tau"] == pytest.approx(1 / (2 * math.pi * 1e6))
    assert params["carrier_frequency"] == pytest.approx(400e3)
    assert params["comparator_rise_bottom"] == pytest.approx(11e-9)
    assert params["comparator_fall_bottom"] == pytest.approx(12e-9)
    assert params["comparator_rise_top"] == pytest.approx(15e-9)
    assert params["comparator_fall_top"] == pytest.approx(16e-9)
    assert params["leg_dead_rise"] == pytest.approx(5e-9)
    assert params["leg_delay_fall"] == pytest.approx(9e-9)
    assert params["leg_diode"] == pytest.approx(0.65)
    assert params["rin"] == pytest.approx(90e3)


def test_derive_refuses_missing_figure():
    figures = block_figures()
    del figures["comparator"]["top_delay_fall_ns"]
    with pytest.raises(MeasurementError):
        parameters.derive(figures, VDD)


def test_derive_refuses_dead_time_beyond_delay():
    figures = block_figures()
    figures["leg"]["dead_fall_ns"] = 9.5
    with pytest.raises(MeasurementError):
        parameters.derive(figures, VDD)


def test_derive_refuses_thresholds_off_vcm():
    figures = block_figures()
    figures["carrier"]["vcm_over_vdd"] = 0.7
    with pytest.raises(MeasurementError):
        parameters.derive(figures, VDD)


def test_parameters_round_trip(tmp_path):
    params = parameters.derive(block_figures(), VDD)
    path = tmp_path / "model.params"
    parameters.write_parameters(path, params)
    again = parameters.read_parameters(path)
    assert again.keys() == params.keys()
    for name in params:
        assert again[name] == pytest.approx(params[name], rel=1e-8)


def test_read_parameters_refuses_garbled_and_missing(tmp_path):
    path = tmp_path / "bad.params"
    path.write_text("dt 1e-8\nvdd one\n")
    with pytest.raises(MeasurementError):
        parameters.read_parameters(path)
    with pytest.raises(MeasurementError):
        parameters.read_parameters(tmp_path / "none.params")


def test_model_knows_every_written_parameter():
    source = (ROOT / "model" / "ridgedrive_model.sv").read_text()
    for name in parameters.derive(block_figures(), VDD):
        assert f'name == "{name}"' in source, name


# ------------------------------------------------------------------------------
# Integrator sweeps
# ------------------------------------------------------------------------------
def test_slope_and_pole_known_answers():
    x = np.linspace(-0.1, 0.1, 41)
    assert blocks.slope_at_zero(x, 3.0 * x + 0.2 * x ** 3, 0.01) == pytest.approx(3.0, rel=1e-3)
    frequency = np.logspace(3, 8, 201)
    response = 1 / (1 + 1j * frequency / 2e6)
    assert blocks.pole_frequency(frequency, response) == pytest.approx(2e6, rel=0.02)
    with pytest.raises(MeasurementError):
        blocks.pole_frequency(frequency, np.ones_like(frequency))


def test_limit_span_known_answer():
    y = np.linspace(0, 1.7, 171)
    current = 5e-6 / (1 + np.exp((y - 1.2) / 0.02))
    assert blocks.limit_span(y, current) == pytest.approx(1.2, abs=0.01)
    with pytest.raises(MeasurementError):
        blocks.limit_span(y, -current)
    with pytest.raises(MeasurementError):
        blocks.limit_span(y, np.full_like(y, 5e-6))


def test_integrator_figures_from_synthetic_sweeps(tmp_path):
    half = VDD / 2
    rin, rfb, gm, imax = 90e3, 400e3, 80e-6, 5e-6
    x = np.linspace(-0.6, 0.6, 241)
    vinp = half + x / 2
    iin = (vinp - half) / (rin + rfb)
    vsa = vinp - iin * rin
    vd = 2 * (vsa - half)
    write_table(tmp_path / "input.dat", {"v-sweep": x, "vd": vd, "id": imax * np.tanh(gm * vd / imax),
                                         "iin": iin, "vsa": vsa, "vinp": vinp})
    y = np.linspace(-0.1, 0.1, 101)
    write_table(tmp_path / "output.dat", {"v-sweep": y, "id": -0.25e-6 * y})
    y = np.linspace(0, 1.76, 353)
    write_table(tmp_path / "limit.dat", {"v-sweep": y, "id": imax / (1 + np.exp((y - 1.3) / 0.02))})
    z = np.linspace(-0.05, 0.05, 51)
    write_table(tmp_path / "common.dat", {"v-sweep": z, "icm": -50e-6 * z})
    frequency = np.logspace(3, 8, 101)
    response = 0.3 / (1 + 1j * frequency / 1.5e6)
    write_table(tmp_path / "cmfb.dat", {"frequency": frequency, "cmfb_re": response.real,
                                        "cmfb_im": response.imag})
    values = blocks.integrator_figures(tmp_path, VDD)
    assert values["rin_total_ohm"] == pytest.approx(rin, rel=1e-4)
    assert values["rfb_ohm"] == pytest.approx(rfb, rel=1e-4)
    assert values["ota_gm_s"] == pytest.approx(gm, rel=0.01)
    assert values["ota_imax_a"] == pytest.approx(imax, rel=0.01)
    assert values["ota_gout_s"] == pytest.approx(0.5e-6, rel=1e-3)
    assert values["ota_span_v"] == pytest.approx(1.3, abs=0.01)
    assert values["cmfb_gm_s"] == pytest.approx(50e-6, rel=1e-3)
    assert values["cmfb_pole_hz"] == pytest.approx(1.5e6, rel=0.03)


def test_integrator_figures_refuse_missing_sweep(tmp_path):
    with pytest.raises(MeasurementError):
        blocks.integrator_figures(tmp_path, VDD)


# ------------------------------------------------------------------------------
# Decks built from the cells and the project's benches
# ------------------------------------------------------------------------------
def test_cell_line_and_rewire():
    line = blocks.cell_line("rd_leg_driver", "XMsw_n")
    device = blocks.rewire(line, "XDN", ["d", "g", "s", "b"])
    words = device.split()
    assert words[:6] == ["XDN", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8"]
    assert "w=540" in words and "$" not in device
    with pytest.raises(MeasurementError):
        blocks.cell_line("rd_leg_driver", "XMnone")


def test_block_deck_keeps_title_first():
    deck = blocks.block_deck("benches/blocks/carrier.sp", "/h.spice", "/n.spice").splitlines()
    assert deck[0].startswith("*") or "carrier" in deck[0]
    assert deck[1:3] == [".include /h.spice", ".include /n.spice"]


def test_block_deck_spells_out_the_leg_level():
    deck = blocks.block_deck("benches/blocks/bridge_leg.sp", "/h.spice", "/n.spice")
    assert "$ROOT" not in deck
    assert f".include {ROOT}/cells/rd_bridge_leg.spice" in deck.splitlines()


def test_agree_deck_spells_out_pins():
    agree = load_bench("agree")
    deck = agree.whole_circuit_deck("/h.spice", "/n.spice")
    lines = deck.splitlines()
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert not [line for line in lines if line.startswith(".include") and "pins.spice" in line]
    assert "$ROOT" not in deck
    assert f".include {ROOT}/cells/ridgedrive.spice" in deck
    assert f".include {ROOT}/cells/rd_bridge_leg.spice" in deck
    assert "sig_amp={0.7*0.35}" in deck


# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------
def tone_record(tmp_path, third=0.01, stop=5e-3, mute_at=60e-6):
    time = np.arange(0, stop, 100e-9)
    phase = 2 * np.pi * 1e3 * time
    current = 4.9e-3 * (np.sin(phase) + third * np.sin(3 * phase))
    columns = {"time": time, "vdiff": current * 200, "vin": 0.245 * np.sin(phase),
               "iload": current, "mute": np.where(time < mute_at, VDD, 0.0),
               "ben": np.where(time < 30e-6, 0.0, VDD), "rst": np.zeros_like(time),
               "clk": np.zeros_like(time), "clkbad": np.zeros_like(time),
               "en": np.where(time < 5e-6, 0.0, VDD), "intp": np.zeros_like(time),
               "intn": np.zeros_like(time), "outp": np.zeros_like(time)}
    write_table(tmp_path / "m.dat", columns)
    from rdmeas.waveform import read_wrdata
    from rdmodel import model
    return read_wrdata(tmp_path / "m.dat", model.COLUMNS)


def test_tone_thd_known_third(tmp_path):
    record = tone_record(tmp_path, third=0.01)
    thd, t0, periods = measure.tone_thd(record, VDD, 1e3, 1e-3)
    assert thd == pytest.approx(0.01, rel=0.01)
    assert t0 == pytest.approx(1.06e-3, abs=1e-6)
    assert periods == 3
    parts = measure.harmonics(record, 1e3, t0, periods)
    assert parts[3] == pytest.approx(0.01, rel=0.01)
    assert parts[5] < 1e-4


def test_tone_thd_refuses_short_record(tmp_path):
    record = tone_record(tmp_path, stop=1.5e-3)
    with pytest.raises(MeasurementError):
        measure.tone_thd(record, VDD, 1e3, 1e-3)


def test_pop_peak_and_missing_mute(tmp_path):
    record = tone_record(tmp_path, third=0.0, stop=300e-6, mute_at=60e-6)
    record["iload"] = np.where((record["time"] > 40e-6) & (record["time"] < 41e-6), -1e-4, 2e-5)
    assert measure.pop(record, VDD, 50e-6) == pytest.approx(20e-3)
    record["mute"] = np.full_like(record["time"], VDD)
    with pytest.raises(MeasurementError):
        measure.pop(record, VDD, 50e-6)


def test_pop_worst_in_both_orders(monkeypatch):
    pop = load_bench("pop")
    for values in ([1.0, 4.0, 2.0, 3.0], [4.0, 1.0, 3.0, 2.0]):
        results = iter(values)
        monkeypatch.setattr(pop, "pop_run", lambda *args, results=results: next(results))
        assert pop.worst_pop(None, None, {}, 0.02, 0.001) == 4.0


def test_pop_signs_are_opposite(monkeypatch, tmp_path):
    pop = load_bench("pop")
    seen = []
    monkeypatch.setattr(pop.parameters, "write_parameters", lambda path, params: seen.append(params))
    monkeypatch.setattr(pop.model, "run", lambda *args, **kwargs: None)
    monkeypatch.setattr(pop.measure, "pop", lambda *args: 0.0)
    pop.pop_run(None, tmp_path, {"vdd": VDD}, "p", 0.025, -0.001)
    assert seen[0]["comparator_p_offset"] == 0.025
    assert seen[0]["comparator_n_offset"] == -0.025
    assert seen[0]["ota_offset"] == -0.001


def test_study_edge_mismatch_takes_means():
    params = parameters.derive(block_figures(), VDD)
    changed = study.without_edge_mismatch(params)
    assert changed["comparator_rise_bottom"] == pytest.approx(13.5e-9)
    assert changed["comparator_fall_top"] == pytest.approx(13.5e-9)
    assert changed["leg_delay_rise"] == changed["leg_delay_fall"] == pytest.approx(8e-9)
    assert params["comparator_rise_bottom"] == pytest.approx(11e-9)


# ------------------------------------------------------------------------------
# The model itself, briefly in Icarus
# ------------------------------------------------------------------------------
def test_model_runs_the_enable_sequence(tmp_path):
    from rdmodel import model
    params = parameters.derive(block_figures(), VDD)
    path = tmp_path / "model.params"
    parameters.write_parameters(path, params)
    runner = model.build(tmp_path, "icarus")
    record = model.run(runner, tmp_path, path, "idle", stop=80e-6, en_at=5e-6, sample=50e-9)
    t_mute = measure.mute_release(record, VDD)
    # MUTE falls 16 carrier periods after the sequencer sees EN, some 18 to 22 after EN
    assert 18 / 400e3 < t_mute - 5e-6 < 22 / 400e3
    after = record["time"] > t_mute + 5e-6
    assert np.max(np.abs(record["iload"][after])) < 1e-4
    assert np.all(record["clkbad"][record["time"] > 10e-6] == 0)


@pytest.mark.parametrize("clamps", [1, 0])
def test_model_clamps_hold_the_integrator_in_overload(tmp_path, clamps):
    # 1.5 times full scale from EN on: the bridge clips, and with the clamps the
    # outputs stay within the switched current's ripple of the ladder taps
    from rdmodel import model
    params = {**parameters.derive(block_figures(), VDD), "clamps": clamps}
    path = tmp_path / "model.params"
    parameters.write_parameters(path, params)
    runner = model.build(tmp_path, "icarus")
    record = model.run(runner, tmp_path, path, "over", stop=90e-6, en_at=5e-6, sample=50e-9,
                       offset=1.5 * 0.35)
    late = record["time"] > 80e-6
    high, low = 0.675 * VDD, 0.325 * VDD
    if clamps:
        assert np.max(record["intp"][late]) < high + 0.01
        assert np.min(record["intn"][late]) > low - 0.01
    else:
        assert np.max(record["intp"][late]) > high + 0.1
        assert np.min(record["intn"][late]) < low - 0.1


def test_model_refuses_unknown_parameter(tmp_path):
    from rdmodel import model
    path = tmp_path / "bad.params"
    path.write_text("dt 1e-8\nnot_a_parameter 1\n")
    runner = model.build(tmp_path, "icarus")
    with pytest.raises(MeasurementError):
        model.run(runner, tmp_path, path, "bad", stop=1e-6)


def test_tone_thd_keeps_carrier_ripple_out(tmp_path):
    record = tone_record(tmp_path, third=0.0, stop=10e-3)
    # a sideband of the fourth carrier harmonic at slow_cold, which 512 points a
    # period would fold onto the fifth harmonic
    ripple = 0.002 * 4.9e-3 * np.sin(2 * np.pi * 1541e3 * record["time"])
    record["iload"] = record["iload"] + ripple
    thd, _, periods = measure.tone_thd(record, VDD, 1e3, 1e-3)
    assert periods == 8
    assert thd < 1e-5


def test_typical_set_matches_the_derived_names():
    assert parameters.TYPICAL.keys() == parameters.derive(block_figures(), VDD).keys()
