# ==============================================================================
# runlog.py: ngspice logs of runs whose sequencer logic never started
# ==============================================================================
import re
from pathlib import Path

from .waveform import MeasurementError

# ngspice only warns when d_cosim cannot start Icarus, then runs on with every
# logic output held low, so a log with one of these lines is a failed run
DEAD_LOGIC = re.compile(r"Unable to open input file|mismatched XSPICE/co-simulator|"
                        r"d_cosim failed to load")


def check_log(path):
    """Raise MeasurementError if the ngspice log at path is missing, empty, or
    shows that the sequencer's Icarus run did not start."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read the ngspice log {path}: {error.strerror}") from error
    if not text.strip():
        raise MeasurementError(f"the ngspice log {path} is empty")
    for line in text.splitlines():
        if DEAD_LOGIC.search(line):
            raise MeasurementError(f"{path}: {line.strip()}")
