#!/usr/bin/env python3
# ==============================================================================
# agree.py: model against transistors at 4 kHz, 70% of full scale
# ==============================================================================
"""Command bench on every leaf cell: tone4k on transistors, then the model."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from rdmeas import post  # noqa: E402
from rdmeas.runlog import run_ngspice  # noqa: E402
from rdmeas.waveform import MeasurementError  # noqa: E402
from rdmodel import blocks, model, parameters  # noqa: E402
from rdmodel.figures import parse_figures, require  # noqa: E402

FREQUENCY = 4e3
AMPLITUDE = 0.7 * 0.35
RUN = 400e-6
TRANSISTOR_MINUTES = 90


def whole_circuit_deck(header, netlist, bench="benches/tone4k.sp"):
    """The project's tone4k deck with the header and netlist, and the pin file spelled out."""
    pins = (ROOT / "benches/common/pins.spice").read_text().replace("$ROOT", str(ROOT))
    lines = []
    for line in blocks.block_deck(bench, header, netlist).splitlines():
        if line.strip().lower().startswith(".include") and "pins.spice" in line:
            lines.extend(pins.splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def run_transistors(folder, header, netlist, vdd):
    folder.mkdir(exist_ok=True)
    (folder / "tone4k.sp").write_text(whole_circuit_deck(header, netlist))
    run_ngspice(folder, "tone4k.sp", folder / "tone4k.log", TRANSISTOR_MINUTES)
    return require(parse_figures("\n".join(post.tone(folder, vdd))), ["gain_db", "thd_pct"],
                   "tone4k on transistors")


def run_model(folder, params_path, vdd):
    folder.mkdir(exist_ok=True)
    runner = model.build(folder)
    model.run(runner, folder, params_path, "wave", stop=RUN, amplitude=AMPLITUDE,
              frequency=FREQUENCY, sample=10e-9)
    return require(parse_figures("\n".join(post.tone(folder, vdd))), ["gain_db", "thd_pct"],
                   "tone4k on the model")


def main():
    try:
        folder, params = parameters.corner_parameters()
        vdd = params["vdd"]
        modelled = run_model(folder / "model", folder / "model.params", vdd)
        transistors = run_transistors(folder / "transistors", os.environ["SIGNOFF_HEADER"],
                                      os.environ["SIGNOFF_NETLIST"], vdd)
        if not transistors["thd_pct"] > 0:
            raise MeasurementError("the transistors' THD is not positive")
    except (MeasurementError, OSError) as err:
        print(f"agree: {err}", file=sys.stderr)
        return 1
    print(f"delta_db = {modelled['gain_db'] - transistors['gain_db']:.4f}")
    print(f"gain_model_db = {modelled['gain_db']:.4f}")
    print(f"gain_transistor_db = {transistors['gain_db']:.4f}")
    print(f"thd_model_pct = {modelled['thd_pct']:.4f}")
    print(f"thd_transistor_pct = {transistors['thd_pct']:.4f}")
    print(f"thd_ratio = {modelled['thd_pct'] / transistors['thd_pct']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
