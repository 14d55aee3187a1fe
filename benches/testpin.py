#!/usr/bin/env python3
# ==============================================================================
# testpin.py: test-pin reading at a bridge offset of -25 mV and +25 mV
# ==============================================================================
"""Command bench of the testpin row. Runs benches/testpin.sp once for each sign
of the forced offset, each in its own ngspice and run folder (the
sequencer's Icarus run cannot be started twice in one ngspice), side by side,
then measures both with rdmeas.post testpin.

    python3 benches/testpin.py     (in signoff, with $SIGNOFF_DIR, $SIGNOFF_HEADER,
                                    $SIGNOFF_NETLIST and $SIGNOFF_VDD set)
"""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rdmeas import post  # noqa: E402
from rdmeas.waveform import MeasurementError  # noqa: E402
from rdmodel.blocks import with_includes  # noqa: E402

DECK = ROOT / "benches" / "testpin.sp"
FORCE = re.compile(r"^\.param force_a=\S+ force_b=\S+$", re.MULTILINE)
# 62.5 nA from the INP summing node pulls the bridge to -25 mV, from INN to +25 mV
CASES = {"neg": ("62.5n", "0"), "pos": ("0", "62.5n")}
MINUTES = 90
# ngspice goes on after these, so a run that printed one is a failed run
BAD_LINE = re.compile(r"(^|\s)(Error|ERROR|error):|Message: Warning|can not be reused|"
                      r"[Tt]imestep too small|singular matrix")


def case_deck(template, header, netlist, force_a, force_b):
    """The deck of one case: header and netlist after the title, $ROOT spelled
    out, and the forcing currents set."""
    if len(FORCE.findall(template)) != 1:
        raise MeasurementError("the testpin deck needs one '.param force_a=... force_b=...' line")
    text = FORCE.sub(f".param force_a={force_a} force_b={force_b}", template)
    return with_includes(text.replace("$ROOT", str(ROOT)), header, netlist)


def check_log(text, case):
    """Raise on a log line that reports a failed or partial run."""
    for line in text.splitlines():
        if BAD_LINE.search(line):
            raise MeasurementError(f"ngspice on the {case} case: {line.strip()}")


def run_cases(folder, header, netlist):
    """Run every case side by side; each wave.dat ends up as wave_CASE.dat in folder."""
    template = DECK.read_text()
    running = {}
    for case, (force_a, force_b) in CASES.items():
        sub = folder / case
        sub.mkdir(parents=True, exist_ok=True)
        (sub / "run.sp").write_text(case_deck(template, header, netlist, force_a, force_b))
        log = open(sub / "run.log", "w")
        # the pin file includes the top level through $ROOT, which ngspice reads
        # from the environment
        running[case] = (subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=sub, stdout=log,
                                          stderr=subprocess.STDOUT,
                                          env={**os.environ, "ROOT": str(ROOT)}), log)
    deadline = time.monotonic() + MINUTES * 60
    failed = []
    for case, (process, log) in running.items():
        try:
            code = process.wait(timeout=max(deadline - time.monotonic(), 1))
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            code = None
        log.close()
        if code is None:
            failed.append(f"ngspice on the {case} case ran past {MINUTES} min")
        elif code != 0:
            failed.append(f"ngspice on the {case} case exited {code}, see {folder / case / 'run.log'}")
    if failed:
        raise MeasurementError("; ".join(failed))
    for case in CASES:
        check_log((folder / case / "run.log").read_text(errors="replace"), case)
        wave = folder / case / "wave.dat"
        if not wave.is_file():
            raise MeasurementError(f"the {case} case wrote no wave.dat")
        shutil.copyfile(wave, folder / f"wave_{case}.dat")


def main():
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise MeasurementError(f"{name} is not set")
        if shutil.which("ngspice") is None:
            raise MeasurementError("ngspice is not installed")
        folder = post.run_dir()
        vdd = post.supply_voltage()
        run_cases(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        lines = post.testpin(folder, vdd)
    except (MeasurementError, OSError) as error:
        print(f"testpin: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
