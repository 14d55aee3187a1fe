#!/usr/bin/env python3
# ==============================================================================
# pop.py: model enable pop with stated 3-sigma offsets
# ==============================================================================
"""Command bench on rd_integrator, rd_carrier, rd_pwm_comparator and rd_bridge_leg."""
import sys
from itertools import product
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from rdmeas.waveform import MeasurementError  # noqa: E402
from rdmodel import measure, model, parameters  # noqa: E402

# ------------------------------------------------------------------------------
# Stated offsets, 3 sigma
# ------------------------------------------------------------------------------
# Comparator: sigma of the input offset at VDD/2, worst over the four corners
# (slow_cold) of `signoff sim model/mismatch.toml cmp_offset --corner
# tt,slow_hot,slow_cold,fast_cold --samples 30 -j 2 --out build/cmphelper/cmpoff_mc`
# on the comparator sized for matching. The two comparators take it with
# opposite signs.
COMPARATOR_SIGMA = 3.40e-3
# OTA: bridge offset sigma of offset_mc, 2.80 mV worst over corners, divided
# by the noise gain of 5.
OTA_SIGMA = 2.80e-3 / 5
SIGMAS = 3

EN_AT = 5e-6
SETTLE = 50e-6
RUN = 300e-6


def pop_run(runner, folder, params, name, comparator, ota):
    changed = {**params, "comparator_p_offset": comparator, "comparator_n_offset": -comparator,
               "ota_offset": ota}
    path = folder / f"{name}.params"
    parameters.write_parameters(path, changed)
    record = model.run(runner, folder, path, name, stop=RUN, en_at=EN_AT, sample=10e-9)
    return measure.pop(record, params["vdd"], SETTLE)


def worst_pop(runner, folder, params, comparator, ota):
    """Largest pop over both sign pairs of the comparators and both signs of the OTA."""
    pops = []
    for index, (sign_c, sign_o) in enumerate(product((1, -1), (1, -1))):
        pops.append(pop_run(runner, folder, params, f"pop{index}", sign_c * comparator,
                            sign_o * ota))
    return max(pops)


def main():
    comparator = SIGMAS * COMPARATOR_SIGMA
    ota = SIGMAS * OTA_SIGMA
    try:
        folder, params = parameters.corner_parameters()
        runner = model.build(folder)
        zero = pop_run(runner, folder, params, "pop_zero", 0.0, 0.0)
        offset = worst_pop(runner, folder, params, comparator, ota)
    except (MeasurementError, OSError) as err:
        print(f"pop: {err}", file=sys.stderr)
        return 1
    print(f"pop_mv = {offset * 1e3:.3f}")
    print(f"pop_zero_offset_mv = {zero * 1e3:.3f}")
    print(f"comparator_offset_mv = {comparator * 1e3:.2f}")
    print(f"ota_offset_mv = {ota * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
