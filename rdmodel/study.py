# ==============================================================================
# study.py: model distortion with its mechanisms switched off one at a time
# ==============================================================================
"""python3 -m rdmodel.study PARAMS FOLDER [--simulator icarus]

Runs the model at 4 kHz and 70% and 10% of full scale with each mechanism off,
and prints THD and the odd harmonics over three settled periods."""
import argparse
import sys
from pathlib import Path

from rdmeas import post
from rdmeas.waveform import MeasurementError

from . import measure, model, parameters
from .figures import parse_figures

FREQUENCY = 4e3
FULL_SCALE = 0.35
SETTLE = 400e-6
PERIODS = 3
RUN = 1.3e-3


def without_common_mode(params):
    return {**params, "cm_path": 0}


def without_dead_time(params):
    return {**params, "leg_dead_rise": 0.0, "leg_dead_fall": 0.0}


def without_edge_mismatch(params):
    names = [f"comparator_{edge}_{position}" for edge in ("rise", "fall")
             for position in ("bottom", "middle", "top")]
    mean = sum(params[name] for name in names) / len(names)
    legs = 0.5 * (params["leg_delay_rise"] + params["leg_delay_fall"])
    dead = 0.5 * (params["leg_dead_rise"] + params["leg_dead_fall"])
    return {**params, **{name: mean for name in names}, "leg_delay_rise": legs,
            "leg_delay_fall": legs, "leg_dead_rise": dead, "leg_dead_fall": dead}


def without_ota_limits(params):
    return {**params, "ota_limits": 0, "ota_imax": 0.0}


def scaled_common_mode(factor):
    return lambda params: {**params, "ccm": params["ccm"] * factor}


def combined(*changes):
    def change_all(params):
        result = params
        for change in changes:
            result = change(result)
        return result
    return change_all


everything_off = combined(without_common_mode, without_dead_time, without_edge_mismatch,
                          without_ota_limits)


VARIANTS = [
    ("model as measured", lambda params: params),
    ("no common-mode step", without_common_mode),
    ("no dead time", without_dead_time),
    ("no comparator or leg edge mismatch", without_edge_mismatch),
    ("no OTA limits", without_ota_limits),
    ("all four off (ripple and loop remain)", everything_off),
    ("ripple and common-mode step only",
     combined(without_dead_time, without_edge_mismatch, without_ota_limits)),
    ("ripple and dead time only",
     combined(without_common_mode, without_edge_mismatch, without_ota_limits)),
    ("model step halved to 5 ns", lambda params: {**params, "dt": params["dt"] / 2}),
    ("OTA pole of 20 ns", lambda params: {**params, "ota_tau": 20e-9}),
    ("common-mode capacitors halved", scaled_common_mode(0.5)),
    ("common-mode capacitors doubled", scaled_common_mode(2.0)),
]


def idle_step(runner, folder, params, name):
    """Integrator common-mode step at idle with a variant's parameters (zero without the path)."""
    if not params.get("cm_path", 1):
        return 0.0
    path = folder / f"{name}_idle.params"
    parameters.write_parameters(path, params)
    record = model.run(runner, folder, path, f"{name}_idle", stop=300e-6, sample=10e-9)
    return common_mode_step(record, params["vdd"])


def common_mode_step(record, vdd):
    """Largest integrator common-mode move at an edge of OUTP, after MUTE falls."""
    t0 = measure.mute_release(record, vdd) + 50e-6
    return post.common_mode_step(record, vdd, t0, record["time"][-1] - 1e-6)


def tone_window(runner, folder, params_path, vdd, share):
    """The tone4k measurement of rdmeas.post on the model: one period from MUTE plus 50 us."""
    window_folder = folder / f"tone_{int(share * 100)}"
    window_folder.mkdir(exist_ok=True)
    record = model.run(runner, window_folder, params_path, "wave", stop=400e-6,
                       amplitude=share * FULL_SCALE, frequency=FREQUENCY, sample=10e-9)
    figures = parse_figures("\n".join(post.tone(window_folder, vdd)))
    t0 = measure.mute_release(record, vdd) + post.SETTLE_AFTER_MUTE
    return figures, measure.harmonics(record, FREQUENCY, t0, 1)


def run_variant(runner, folder, params, name, share):
    path = folder / f"{name}.params"
    parameters.write_parameters(path, params)
    record = model.run(runner, folder, path, name, stop=RUN, amplitude=share * FULL_SCALE,
                       frequency=FREQUENCY, sample=10e-9)
    t0 = measure.mute_release(record, params["vdd"]) + SETTLE
    parts = measure.harmonics(record, FREQUENCY, t0, PERIODS)
    thd = sum(value ** 2 for value in parts.values()) ** 0.5
    return thd, parts, record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rdmodel.study")
    parser.add_argument("params")
    parser.add_argument("folder")
    parser.add_argument("--simulator", default="verilator")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        base = parameters.read_parameters(args.params)
        runner = model.build(folder, args.simulator)
        idle = model.run(runner, folder, args.params, "idle", stop=300e-6, sample=10e-9)
        step = common_mode_step(idle, base["vdd"])
        print(f"cm_step_mv = {step * 1e3:.2f}")
        for share in (0.7, 0.1):
            figures, parts = tone_window(runner, folder, args.params, base["vdd"], share)
            print(f"tone window {share:.1f}: gain {figures['gain_db']:.4f} dB, "
                  f"THD {figures['thd_pct']:.4f} %, " +
                  ", ".join(f"HD{k} {100 * parts[k]:.4f}" for k in range(2, 10)))
        print(f"{'variant':40s} {'step mV':>7s} {'share':>6s} {'THD %':>8s} {'HD3 %':>7s} "
              f"{'HD5 %':>7s} {'HD7 %':>7s} {'HD9 %':>7s} {'HD2 %':>7s}")
        for index, (label, change) in enumerate(VARIANTS):
            params = change(base)
            cm_step = idle_step(runner, folder, params, f"variant{index}")
            for share in (0.7, 0.1):
                thd, parts, _ = run_variant(runner, folder, params,
                                            f"variant{index}_{int(share * 100)}", share)
                print(f"{label:40s} {cm_step * 1e3:7.2f} {share:6.1f} {100 * thd:8.4f} "
                      f"{100 * parts[3]:7.4f} {100 * parts[5]:7.4f} {100 * parts[7]:7.4f} "
                      f"{100 * parts[9]:7.4f} {100 * parts[2]:7.4f}", flush=True)
    except MeasurementError as err:
        print(f"rdmodel.study: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
