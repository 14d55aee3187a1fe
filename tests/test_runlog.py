# ==============================================================================
# test_runlog.py: the project's ngspice runner and its log check
# ==============================================================================
import importlib.util
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rdmeas import post  # noqa: E402
from rdmeas import runlog  # noqa: E402
from rdmeas.runlog import check_log, check_text, run_ngspice  # noqa: E402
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


@pytest.mark.parametrize("line", [
    "This VVP simulation has already run and can not be reused",
    "Error: no such vector vtest",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-05, timestep = 1e-20: trouble with node",
    "Warning: singular matrix:  check node xdut.sa",
    "Error on line 12 : unknown subckt",
])
def test_each_failed_run_line_fails(line):
    with pytest.raises(MeasurementError, match="run.log"):
        check_text(CLEAN + line + "\n", "run.log")


def test_clean_run_passes():
    check_text(CLEAN + "Note: Simulation executed from .control section\n"
               "reltol errors are small\n", "run.log")


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------
class FakeRun:
    """Stands in for subprocess.run: writes a log, exits with a code, or times out."""

    def __init__(self, log=CLEAN, code=0, timeout=False):
        self.log, self.code, self.timeout = log, code, timeout
        self.command = None

    def __call__(self, command, cwd, stdout, **kwargs):
        self.command, self.env = command, kwargs["env"]
        if self.timeout:
            raise subprocess.TimeoutExpired(command, kwargs["timeout"])
        stdout.write(self.log)
        return SimpleNamespace(returncode=self.code)


def test_runner_returns_log_with_root_set(tmp_path, monkeypatch):
    fake = FakeRun()
    monkeypatch.setattr(runlog.subprocess, "run", fake)
    assert run_ngspice(tmp_path, "run.sp", tmp_path / "run.log", 1) == CLEAN
    assert fake.command == ["ngspice", "-b", "run.sp"]
    assert fake.env["ROOT"] == str(ROOT)
    assert (tmp_path / "run.log").read_text() == CLEAN


def test_runner_cpu_time_prefix(tmp_path, monkeypatch):
    fake = FakeRun()
    monkeypatch.setattr(runlog.subprocess, "run", fake)
    run_ngspice(tmp_path, "run.sp", tmp_path / "run.log", 1, cpu_time=True)
    assert fake.command[:3] == ["/usr/bin/time", "-f", "cpu_seconds %U %S"]


@pytest.mark.parametrize("fake,message", [
    (FakeRun(code=1), "exited 1"),
    (FakeRun(timeout=True), "ran past 1 min"),
    (FakeRun(log=dead_log(DEAD_LINES[1])), "mismatched XSPICE"),
    (FakeRun(log=CLEAN + "Error: no such vector vtest\n"), "no such vector"),
    (FakeRun(log=""), "empty"),
])
def test_runner_failures(tmp_path, monkeypatch, fake, message):
    monkeypatch.setattr(runlog.subprocess, "run", fake)
    with pytest.raises(MeasurementError, match=message):
        run_ngspice(tmp_path, "run.sp", tmp_path / "run.log", 1)


def test_runner_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runlog.shutil, "which", lambda tool: None)
    with pytest.raises(MeasurementError, match="ngspice is not installed"):
        run_ngspice(tmp_path, "run.sp", tmp_path / "run.log", 1)


def test_runner_on_real_ngspice(tmp_path):
    (tmp_path / "run.sp").write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n"
                                     ".control\nop\nprint v(b)\n.endc\n.end\n")
    text = run_ngspice(tmp_path, "run.sp", tmp_path / "run.log", 1)
    assert "v(b) = 7.500000e-01" in text


def test_runner_on_real_ngspice_error(tmp_path):
    (tmp_path / "run.sp").write_text("bad\nV1 a 0 1\nX1 a 0 nosuchcell\n"
                                     ".control\nop\n.endc\n.end\n")
    with pytest.raises(MeasurementError):
        run_ngspice(tmp_path, "run.sp", tmp_path / "run.log", 1)


# ------------------------------------------------------------------------------
# Scripts that run ngspice through it
# ------------------------------------------------------------------------------
def test_agree_fails_on_dead_logic(tmp_path, monkeypatch):
    agree = load("agree_runlog", "benches/model/agree.py")
    monkeypatch.setattr(runlog.subprocess, "run", FakeRun(log=dead_log(DEAD_LINES[2])))
    with pytest.raises(MeasurementError, match="mismatched XSPICE"):
        agree.run_transistors(tmp_path / "transistors", "/h.spice", "/n.spice", 1.8)


def test_block_deck_error_fails(tmp_path, monkeypatch):
    from rdmodel import blocks
    monkeypatch.setattr(runlog.subprocess, "run", FakeRun(log=CLEAN + "Error: unknown model\n"))
    with pytest.raises(MeasurementError, match="unknown model"):
        blocks.run_deck("title\n.end\n", tmp_path, "blk")
    assert (tmp_path / "blk.sp").read_text() == "title\n.end\n"


def test_post_checks_testpin_log_too(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "run.log").write_text(dead_log(DEAD_LINES[0]))
    assert post.main(["post", "testpin"]) == 1
    assert "Unable to open input file" in capsys.readouterr().err
