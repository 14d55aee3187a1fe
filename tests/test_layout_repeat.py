# ==============================================================================
# test_layout_repeat.py: layout scripts draw the same cell every run
# ==============================================================================
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["rd_integrator", "rd_leg_driver", "rd_pwm_comparator", "rd_carrier", "rd_leg_control",
         "rd_bias"]


def drawn(script, out, seed):
    # a different hash seed reorders every set of strings, which must not
    # move a single shape
    env = {**os.environ, "PYTHONHASHSEED": str(seed)}
    subprocess.run([sys.executable, str(ROOT / "layout" / f"{script}.py"), "--out", str(out)],
                   check=True, env=env, capture_output=True)
    cell = gdstk.read_gds(out).top_level()[0]
    shapes = sorted((p.layer, p.datatype, tuple(map(tuple, p.points.round(4).tolist())))
                    for p in cell.polygons)
    labels = sorted((text.text, text.layer, tuple(text.origin)) for text in cell.labels)
    return shapes, labels


@pytest.mark.parametrize("cell", CELLS)
def test_layout_does_not_depend_on_hash_seed(tmp_path, cell):
    first = drawn(cell, tmp_path / "first.gds", 1)
    assert first[0] and first[1]
    assert drawn(cell, tmp_path / "second.gds", 2) == first
