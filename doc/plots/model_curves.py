#!/usr/bin/env python3
# ==============================================================================
# model_curves.py: model sweeps behind the datasheet's THD and gain curves
# ==============================================================================
"""Runs the real-number model on one parameter file (a model.params written by
the thd bench) and writes two tables for doc/plots/datasheet.py:
thd_amplitude.csv (amplitude_pct, thd_pct, source) and gain_frequency.csv
(frequency_hz, gain_db).

    python3 doc/plots/model_curves.py PARAMS OUT_DIR
"""
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from rdmeas import spectrum  # noqa: E402
from rdmeas.waveform import MeasurementError  # noqa: E402
from rdmodel import measure, model  # noqa: E402

FULL_SCALE = 0.35
AMPLITUDES_PCT = [1, 3, 10, 20, 30, 50, 70, 90, 100]
FREQUENCIES_HZ = [100, 200, 500, 1e3, 2e3, 4e3, 6e3, 8e3, 12e3, 16e3, 20e3]
SETTLE = 1e-3
GAIN_AMPLITUDE = 0.7 * FULL_SCALE

# Whole circuit on transistors at tt with the extracted integrator and the
# interim control gates, tone4k and a copy of it at 10% of full scale (runs
# made while building the model on commit 01b189c)
TRANSISTOR_4K = [(10, 0.379), (70, 0.210)]


def vdd_of(params_path):
    for line in Path(params_path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "vdd":
            return float(fields[1])
    raise MeasurementError(f"{params_path} has no vdd")


def tone_run(runner, folder, params, vdd, frequency, amplitude, periods):
    record = model.run(runner, folder, params, f"tone_{frequency:g}_{amplitude:.4f}",
                       stop=SETTLE + 0.1e-3 + periods / frequency, amplitude=amplitude,
                       frequency=frequency, sample=50e-9)
    return record


def thd_table(runner, folder, params, vdd):
    rows = []
    for frequency, periods in ((1e3, 4), (4e3, 8)):
        for pct in AMPLITUDES_PCT:
            record = tone_run(runner, folder, params, vdd, frequency, pct / 100 * FULL_SCALE, periods)
            thd, _, _ = measure.tone_thd(record, vdd, frequency, SETTLE)
            rows.append((pct, 100 * thd, f"model, {frequency / 1e3:g} kHz"))
    rows += [(pct, thd, "transistors, 4 kHz") for pct, thd in TRANSISTOR_4K]
    return rows


def gain_table(runner, folder, params, vdd):
    rows = []
    for frequency in FREQUENCIES_HZ:
        periods = max(1, int(frequency / 1e3))
        record = tone_run(runner, folder, params, vdd, frequency, GAIN_AMPLITUDE, periods)
        t0 = measure.mute_release(record, vdd) + SETTLE
        gain = spectrum.gain(record["time"], record["vin"], record["vdiff"], frequency, t0, periods)
        rows.append((frequency, 20 * np.log10(abs(gain))))
    return rows


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    params, out = Path(argv[1]).resolve(), Path(argv[2]).resolve()
    try:
        out.mkdir(parents=True, exist_ok=True)
        vdd = vdd_of(params)
        runner = model.build(out)
        write(out / "thd_amplitude.csv", ["amplitude_pct", "thd_pct", "source"],
              thd_table(runner, out, params, vdd))
        write(out / "gain_frequency.csv", ["frequency_hz", "gain_db"],
              gain_table(runner, out, params, vdd))
    except (MeasurementError, OSError) as err:
        print(f"model_curves: {err}", file=sys.stderr)
        return 1
    print(f"wrote {out / 'thd_amplitude.csv'} and {out / 'gain_frequency.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
