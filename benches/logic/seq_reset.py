#!/usr/bin/env python3
# ==============================================================================
# seq_reset.py: rd_sequencer outputs after reset from unknown registers
# ==============================================================================
"""Command bench. Runs the Icarus testbench seq_reset_tb.sv once for each
level of EN and TEST and prints the number of outputs that still carry an X or
a Z after CLKBAD has pulsed."""
import itertools
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "rd_sequencer.sv"
TESTBENCH = Path(__file__).resolve().parent / "seq_reset_tb.sv"

OUTPUTS = ("ON", "BEN", "RST", "MUTE", "SEN")
SAFE = {"BEN": "0", "RST": "1", "MUTE": "1", "SEN": "0"}
RUN_SAMPLES = 40
TIMEOUT_S = 60


class ResetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Testbench output
# ------------------------------------------------------------------------------
def read_samples(text):
    """Return (phase, {output: level}) for each sample line, after checking
    that the testbench ran to its end."""
    samples = []
    finished = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "done":
            finished = True
        elif fields[0] == "sample":
            if len(fields) != 3 + len(OUTPUTS):
                raise ResetError(f"garbled sample line: {line!r}")
            levels = [level.lower() for level in fields[3:]]
            if any(level not in ("0", "1", "x", "z") for level in levels):
                raise ResetError(f"garbled sample line: {line!r}")
            samples.append((fields[2], dict(zip(OUTPUTS, levels))))
    if not finished:
        raise ResetError("the testbench did not reach its end")
    return samples


def count_unknown(samples):
    """Outputs with an X or a Z in any sample taken once CLKBAD has risen."""
    before = [levels for phase, levels in samples if phase == "before"]
    after = [levels for phase, levels in samples if phase in ("reset", "run")]
    if not before:
        raise ResetError("no sample before reset")
    if not any(level in "xz" for levels in before for level in levels.values()):
        raise ResetError("every output was known before reset, so the registers did not start unknown")
    if len([levels for phase, levels in samples if phase == "run"]) < RUN_SAMPLES:
        raise ResetError("too few samples after reset")
    return sum(1 for name in OUTPUTS if any(levels[name] in "xz" for levels in after))


def count_unsafe(samples):
    """Outputs away from the safe state while CLKBAD is high."""
    during = [levels for phase, levels in samples if phase == "reset"]
    if not during:
        raise ResetError("no sample during reset")
    return sum(1 for name, safe in SAFE.items() if any(levels[name] != safe for levels in during))


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
def compile_bench(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ResetError("Icarus Verilog (iverilog, vvp) is not installed")
    image = folder / "seq_reset.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(RTL), str(TESTBENCH)],
        capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.returncode != 0:
        raise ResetError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    return image


def simulate(folder, image, enable, test):
    run = subprocess.run(["vvp", "-n", str(image), f"+EN={enable}", f"+TEST={test}"],
                         capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / f"seq_reset_en{enable}_test{test}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ResetError(f"vvp failed with EN={enable} TEST={test}:\n" + run.stderr)
    return read_samples(run.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    unknown = 0
    unsafe = 0
    try:
        image = compile_bench(folder)
        for enable, test in itertools.product((0, 1), (0, 1)):
            samples = simulate(folder, image, enable, test)
            unknown += count_unknown(samples)
            unsafe += count_unsafe(samples)
    except (ResetError, subprocess.TimeoutExpired) as error:
        print(f"seq_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    print(f"unsafe_outputs = {unsafe}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
