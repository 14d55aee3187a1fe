# ==============================================================================
# tables.py: wrdata-style tables for measurement tests
# ==============================================================================
import numpy as np


def write_table(path, columns):
    """Write columns under a header line, as ngspice's wrdata does with vecnames."""
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    lines = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
