# ==============================================================================
# waveform.py: read ngspice wrdata tables
# ==============================================================================
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A measurement that could not be made; never a pass."""


def read_wrdata(path, names, scale="time"):
    """Read a table written by wrdata with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the requested names plus the scale
    ("time" for a transient, "frequency" for an AC analysis).
    """
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path} is empty")
    header = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as err:
        raise MeasurementError(f"{path}: unparsed line ({err})") from err
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: table shape {data.shape} does not fit {len(header)} columns")
    table = {name: data[:, k] for k, name in enumerate(header)}
    out = {}
    for name in [scale] + list(names):
        key = name.lower()
        found = [h for h in table if h.lower() == key]
        if not found:
            raise MeasurementError(f"{path}: column {name} not found in {header}")
        out[name] = table[found[0]]
    if np.any(np.diff(out[scale]) < 0):
        raise MeasurementError(f"{path}: {scale} is not monotonic")
    return out
