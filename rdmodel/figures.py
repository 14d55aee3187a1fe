# ==============================================================================
# figures.py: read "name = number" lines of a simulation log
# ==============================================================================
import math
import re

from rdmeas.waveform import MeasurementError

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text):
    """Every "name = number" line; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures[match.group(1).lower()] = value
    return figures


def require(figures, names, source="log"):
    """The named figures, each present and finite."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{source}: no figure for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise MeasurementError(f"{source}: figure {', '.join(bad)} is not finite")
    return {name: figures[name] for name in names}
