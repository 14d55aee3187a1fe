#!/usr/bin/env python3
# ==============================================================================
# seq_bench.py: self-checking sequencer bench around the model
# ==============================================================================
"""Command bench on rd_integrator, rd_carrier, rd_pwm_comparator and
rd_bridge_leg. Takes the model's parameters from their block benches at the
corner signoff gives, runs seq_bench.sv in Icarus around the model with the
sequencer RTL inside, and prints its checks and failures."""
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from rdmeas.waveform import MeasurementError  # noqa: E402
from rdmodel import model, parameters  # noqa: E402

BENCH = Path(__file__).resolve().parent / "seq_bench.sv"
TIMEOUT_S = 1200


def read_result(text):
    """checks and failures from the bench's output; FAIL lines are counted too."""
    figures = {}
    fail_lines = 0
    for line in text.splitlines():
        if line.startswith("FAIL"):
            fail_lines += 1
            continue
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() in ("checks", "failures"):
            try:
                figures[fields[0].strip()] = int(fields[1])
            except ValueError as err:
                raise MeasurementError(f"garbled line {line!r}") from err
    for name in ("checks", "failures"):
        if name not in figures:
            raise MeasurementError(f"the bench printed no {name}")
    if figures["failures"] != fail_lines:
        raise MeasurementError(f"{figures['failures']} failures counted, {fail_lines} printed")
    if figures["checks"] < figures["failures"]:
        raise MeasurementError("more failures than checks")
    return figures


def run_bench(folder, params_file):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not installed")
    sources = [path for path in model.sources() if path.name != "ridgedrive_model_tb.sv"]
    image = folder / "seq_bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "seq_bench", "-o", str(image)]
                           + [str(path) for path in sources + [BENCH]],
                           cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "seq_bench_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise MeasurementError("seq_bench does not compile: see seq_bench_build.log")
    run = subprocess.run(["vvp", "-n", str(image), f"+params={params_file}"],
                         cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "seq_bench.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasurementError("seq_bench stopped: see seq_bench.log")
    return run.stdout


def main():
    try:
        folder, _ = parameters.corner_parameters()
        figures = read_result(run_bench(folder, folder / "model.params"))
    except (MeasurementError, OSError, subprocess.TimeoutExpired) as err:
        print(f"seq_bench: {err}", file=sys.stderr)
        return 1
    print(f"checks = {figures['checks']}")
    print(f"failures = {figures['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
