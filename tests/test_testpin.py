# ==============================================================================
# test_testpin.py: the testpin command bench's signs, deck and runs
# ==============================================================================
import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("testpin_bench", ROOT / "benches/testpin.py")
testpin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(testpin)
from rdmeas import runlog  # noqa: E402
from rdmeas.waveform import MeasurementError  # noqa: E402

LOCKED = ["tt", "slow_hot", "slow_cold", "fast_cold"]

TEMPLATE = """title line
.param force_sign=1 bridge_cm=0.9 bridge_offset=25m
.include $ROOT/benches/common/pins.spice
IFORCEA a 0 {62.5n * (1 - force_sign) / 2}
"""


# ------------------------------------------------------------------------------
# Sign table
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner,sign", [
    ("tt", 1), ("slow_hot", -1), ("slow_cold", 1), ("fast_cold", -1)])
def test_locked_corner_sign(corner, sign):
    assert testpin.corner_case(corner)[0] == sign


def test_corner_table_covers_locked_corners_with_both_signs():
    assert sorted(testpin.CORNERS) == sorted(LOCKED)
    assert {case[0] for case in testpin.CORNERS.values()} == {1, -1}


@pytest.mark.parametrize("corner,vdd", [
    ("tt", 1.8), ("slow_hot", 1.6), ("slow_cold", 1.6), ("fast_cold", 2.0)])
def test_corner_bridge_mean_and_offset(corner, vdd):
    _, common_mode, offset = testpin.corner_case(corner)
    assert abs(common_mode - vdd / 2) < 0.1
    assert 15e-3 < offset < 35e-3


@pytest.mark.parametrize("corner", ["ff", "TT", "typical", "tt ", "slow"])
def test_unknown_corner_fails(corner):
    with pytest.raises(MeasurementError, match="no forced-offset sign"):
        testpin.corner_case(corner)


@pytest.mark.parametrize("corner", [None, ""])
def test_missing_corner_fails(corner):
    with pytest.raises(MeasurementError, match="SIGNOFF_CORNER is not set"):
        testpin.corner_case(corner)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("sign", [1, -1])
def test_case_deck_known_answer(sign):
    text = testpin.case_deck(TEMPLATE, "/h/header.spice", "/n/net.spice", sign, 0.85651, 21.314e-3)
    lines = text.splitlines()
    assert lines[:3] == ["title line", ".include /h/header.spice", ".include /n/net.spice"]
    assert f".param force_sign={sign} bridge_cm=0.8565 bridge_offset=21.31m" in lines
    assert f".include {ROOT}/benches/common/pins.spice" in lines
    assert "$ROOT" not in text


@pytest.mark.parametrize("template", [
    TEMPLATE.replace(".param force_sign=1 bridge_cm=0.9 bridge_offset=25m\n", ""),
    TEMPLATE.replace(" bridge_offset=25m", ""),
    TEMPLATE + ".param force_sign=-1 bridge_cm=0.9 bridge_offset=25m\n",
])
def test_case_deck_without_one_case_line_fails(template):
    with pytest.raises(MeasurementError, match="force_sign"):
        testpin.case_deck(template, "/h", "/n", 1, 0.9, 25e-3)


def test_project_deck():
    text = testpin.case_deck(testpin.DECK.read_text(), "/h", "/n", -1, 0.95, 21e-3)
    assert text.count(".param force_sign=-1 bridge_cm=0.9500 bridge_offset=21.00m") == 1
    for node in ("f1p", "f1m", "bufm"):
        assert re.search(rf"^S\w+ +xdut\.xsns\.{node} .* release hold$", text, re.MULTILINE)
    control = text[text.index(".control"):text.index(".endc")].splitlines()
    assert control[-2:] == ["rusage all", f"shell sh {testpin.ROOT}/benches/common/cpu_seconds.sh"]
    assert not [line for line in control if "xtrtol" in line]
    assert control[-3].startswith("wrdata wave.dat")


# ------------------------------------------------------------------------------
# Run and log
# ------------------------------------------------------------------------------
class FakeNgspice:
    """Stands in for subprocess.run: writes a log and, if asked, a wave.dat."""

    def __init__(self, code=0, log="No. of Data Rows : 13004\n", wave=True):
        self.code, self.log, self.wave = code, log, wave

    def __call__(self, command, cwd, stdout, **kwargs):
        assert command == ["ngspice", "-b", "run.sp"]
        assert kwargs["env"]["ROOT"] == str(testpin.ROOT)
        stdout.write(self.log)
        stdout.flush()
        if self.wave:
            (Path(cwd) / "wave.dat").write_text("time vdiff\n0 0\n")

        class Done:
            returncode = self.code
        return Done()


@pytest.mark.parametrize("sign,case", [(1, "pos"), (-1, "neg")])
def test_run_case_keeps_log_and_wave(tmp_path, monkeypatch, sign, case):
    monkeypatch.setattr(runlog.subprocess, "run", FakeNgspice())
    testpin.run_case(tmp_path, "/h", "/n", sign, 0.9, 25e-3)
    assert f".param force_sign={sign} bridge_cm=0.9000 bridge_offset=25.00m" in (tmp_path / case / "run.sp").read_text()
    assert (tmp_path / "run_case.log").read_text().startswith("No. of Data Rows")
    assert (tmp_path / f"wave_{case}.dat").is_file()


def test_run_case_failed_ngspice_keeps_log(tmp_path, monkeypatch):
    monkeypatch.setattr(runlog.subprocess, "run", FakeNgspice(code=1, log="aborted\n"))
    with pytest.raises(MeasurementError, match="exited 1"):
        testpin.run_case(tmp_path, "/h", "/n", -1, 0.9, 25e-3)
    assert (tmp_path / "run_case.log").read_text() == "aborted\n"


def test_run_case_error_line_fails_and_keeps_log(tmp_path, monkeypatch):
    log = "No. of Data Rows : 98204\nError: no such vector vtest\n"
    monkeypatch.setattr(runlog.subprocess, "run", FakeNgspice(log=log))
    with pytest.raises(MeasurementError, match="no such vector"):
        testpin.run_case(tmp_path, "/h", "/n", -1, 0.9, 25e-3)
    assert (tmp_path / "run_case.log").read_text() == log


def test_run_case_without_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runlog.subprocess, "run", FakeNgspice(wave=False))
    with pytest.raises(MeasurementError, match="no wave.dat"):
        testpin.run_case(tmp_path, "/h", "/n", 1, 0.9, 25e-3)


def start_lines(common_mode, offset_mv):
    return [f"offset_mv = {offset_mv:.4f}", f"common_mode_v = {common_mode:.4f}",
            "window_periods = 20"]


@pytest.mark.parametrize("common_mode,offset_mv", [
    (0.8564, -25.04), (0.8609, -25.40), (0.8519, -24.60)])
def test_start_near_table_passes(common_mode, offset_mv):
    testpin.check_start(start_lines(common_mode, offset_mv), -1, 0.8564, 25.04e-3)


@pytest.mark.parametrize("common_mode,offset_mv,match", [
    (0.8625, -25.04, "bridge mean"),
    (0.8505, -25.04, "bridge mean"),
    (0.8564, -25.60, "bridge offset"),
    (0.8564, -24.48, "bridge offset"),
    (0.8564, 25.04, "bridge offset"),      # forced the other way
])
def test_start_off_table_fails(common_mode, offset_mv, match):
    with pytest.raises(MeasurementError, match=match):
        testpin.check_start(start_lines(common_mode, offset_mv), -1, 0.8564, 25.04e-3)


@pytest.mark.parametrize("name", ["common_mode_v", "offset_mv"])
def test_start_figure_missing_fails(name):
    lines = [line for line in start_lines(0.8564, 25.04) if not line.startswith(name)]
    with pytest.raises(MeasurementError, match=name):
        testpin.check_start(lines, 1, 0.8564, 25.04e-3)


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------
def test_main_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert testpin.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_main_unknown_corner_fails_before_ngspice(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")

    def refuse(*args, **kwargs):
        raise AssertionError("ngspice started")
    monkeypatch.setattr(runlog.subprocess, "run", refuse)
    assert testpin.main() == 1
    assert "'ss_hot' has no forced-offset sign" in capsys.readouterr().err
