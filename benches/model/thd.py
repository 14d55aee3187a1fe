#!/usr/bin/env python3
# ==============================================================================
# thd.py: model THD at 1 kHz, 70% of full scale
# ==============================================================================
"""Command bench on rd_integrator, rd_carrier, rd_pwm_comparator and rd_bridge_leg."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from rdmeas.waveform import MeasurementError  # noqa: E402
from rdmodel import measure, model, parameters  # noqa: E402

FREQUENCY = 1e3
AMPLITUDE = 0.7 * 0.35
SETTLE = 1e-3
RUN = 10e-3


def main():
    try:
        folder, params = parameters.corner_parameters()
        runner = model.build(folder)
        record = model.run(runner, folder, folder / "model.params", "thd", stop=RUN,
                           amplitude=AMPLITUDE, frequency=FREQUENCY, sample=100e-9)
        thd, t0, periods = measure.tone_thd(record, params["vdd"], FREQUENCY, SETTLE)
        parts = measure.harmonics(record, FREQUENCY, t0, periods)
    except (MeasurementError, OSError) as err:
        print(f"thd: {err}", file=sys.stderr)
        return 1
    print(f"thd_pct = {100 * thd:.4f}")
    for k in (2, 3, 5, 7, 9):
        print(f"hd{k}_pct = {100 * parts[k]:.4f}")
    print(f"window_start_us = {t0 * 1e6:.2f}")
    print(f"window_periods = {periods:d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
