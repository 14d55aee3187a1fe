# ==============================================================================
# test_runlog.py: ngspice logs of runs with a dead sequencer
# ==============================================================================
import importlib.util
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rdmeas import post  # noqa: E402
from rdmeas.runlog import check_log  # noqa: E402
from rdmeas.waveform import MeasurementError  # noqa: E402

CLEAN = """Note: Compatibility modes selected: hs a

Circuit: * run at tt, 1.8 v, 27 c

Reducing trtol to 1 for xspice 'A' devices
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using KLU as Direct Linear Solver

Initial Transient Solution
--------------------------
vdd                                        1.8
samples             =  1.660000e+02
"""

# as ngspice 45 printed them for an image path that had lost its capitals
DEAD_LINES = [
    "/tmp/capstest/ridgedrive/build/sequencer/rd_sequencer_cosim.vvp: Unable to open input file.",
    "Instance: a.xdut.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.",
    "Instance: a.xdut.alogic   Message: Warning: mismatched XSPICE/co-simulator output counts: 5/0.",
    "Instance: a.xdut.alogic   Message: d_cosim failed to load simulation binary.",
]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def dead_log(line):
    head, tail = CLEAN.split("Initial Transient Solution")
    return f"{head}{line}\n\nInitial Transient Solution{tail}"


# ------------------------------------------------------------------------------
# Log check
# ------------------------------------------------------------------------------
def test_clean_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(CLEAN)
    check_log(log)


@pytest.mark.parametrize("line", DEAD_LINES)
def test_each_dead_logic_line_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(dead_log(line))
    with pytest.raises(MeasurementError) as failure:
        check_log(log)
    assert line.strip() in str(failure.value)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        check_log(tmp_path / "run.log")


def test_empty_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n\n")
    with pytest.raises(MeasurementError, match="empty"):
        check_log(log)


# ------------------------------------------------------------------------------
# Users of the check
# ------------------------------------------------------------------------------
def test_post_fails_on_dead_logic(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "run.log").write_text(dead_log(DEAD_LINES[0]))
    assert post.main(["post", "idle"]) == 1
    assert "Unable to open input file" in capsys.readouterr().err


def test_post_fails_without_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["post", "tone4k"]) == 1
    assert "run.log" in capsys.readouterr().err


@pytest.mark.parametrize("text", [dead_log(DEAD_LINES[1]), None])
def test_sequencer_compare_fails_on_dead_or_missing_log(tmp_path, monkeypatch, capsys, text):
    compare = load("sequencer_compare_runlog", "benches/blocks/sequencer_compare.py")
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    (tmp_path / "sequencer_samples.txt").write_text("time v(vdd)\n")
    monkeypatch.setattr(sys, "argv", ["sequencer_compare.py", str(tmp_path)])
    assert compare.main() == 1
    assert "run.log" in capsys.readouterr().err


def test_agree_fails_on_dead_logic(tmp_path, monkeypatch):
    agree = load("agree_runlog", "benches/model/agree.py")
    finished = SimpleNamespace(returncode=0, stdout=dead_log(DEAD_LINES[2]), stderr="")
    monkeypatch.setattr(agree.subprocess, "run", lambda *args, **kwargs: finished)
    with pytest.raises(MeasurementError, match="mismatched XSPICE"):
        agree.run_transistors(tmp_path / "transistors", "/h.spice", "/n.spice", 1.8)
