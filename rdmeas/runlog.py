# ==============================================================================
# runlog.py: ngspice runs of the project's own scripts and their logs
# ==============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

# ngspice only warns when d_cosim cannot start Icarus, then runs on with every
# logic output held low, so a log with one of these lines is a failed run
DEAD_LOGIC = re.compile(r"Unable to open input file|mismatched XSPICE/co-simulator|"
                        r"d_cosim failed to load")

# ngspice goes on after these too, so a run that printed one is a failed run
FAILED_RUN = re.compile(r"(^|\s)(Error|ERROR|error):|^\s*Error\b|Message: Warning|"
                        r"can not be reused|[Tt]imestep too small|singular matrix")


def check_text(text, source):
    """Raise MeasurementError if an ngspice log is empty, reports an error or
    shows that the sequencer's Icarus run did not start."""
    if not text.strip():
        raise MeasurementError(f"the ngspice log {source} is empty")
    for line in text.splitlines():
        if DEAD_LOGIC.search(line) or FAILED_RUN.search(line):
            raise MeasurementError(f"{source}: {line.strip()}")


def check_log(path):
    """As check_text, for the log at path, which must exist."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read the ngspice log {path}: {error.strerror}") from error
    check_text(text, path)


def run_ngspice(folder, deck, log, minutes, cpu_time=False):
    """Run `ngspice -b deck` in folder with $ROOT set, its output into log.

    Fails on a missing tool, a time-out, a non-zero exit and a log that
    check_text refuses; returns the log's text. cpu_time puts the run under
    /usr/bin/time, which adds a line `cpu_seconds USER SYSTEM`."""
    folder = Path(folder)
    log = Path(log)
    command = ["ngspice", "-b", deck]
    tools = ["ngspice"]
    if cpu_time:
        command = ["/usr/bin/time", "-f", "cpu_seconds %U %S"] + command
        tools.append("/usr/bin/time")
    for tool in tools:
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not installed")
    try:
        with open(log, "w") as handle:
            code = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                  timeout=minutes * 60,
                                  env={**os.environ, "ROOT": str(ROOT)}).returncode
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice on {folder / deck} ran past {minutes} min") from None
    except OSError as error:
        raise MeasurementError(f"ngspice on {folder / deck}: {error}") from error
    if code != 0:
        raise MeasurementError(f"ngspice on {folder / deck} exited {code}, see {log}")
    text = log.read_text(errors="replace")
    check_text(text, log)
    return text
