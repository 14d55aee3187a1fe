# ==============================================================================
# test_testpin.py: the testpin command bench's decks and log check
# ==============================================================================
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("testpin_bench", ROOT / "benches/testpin.py")
testpin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(testpin)
from rdmeas.waveform import MeasurementError  # noqa: E402

TEMPLATE = """title line
.param force_a=62.5n force_b=0
.include $ROOT/benches/common/pins.spice
IFORCEA a 0 {force_a}
"""


def test_case_deck_known_answer():
    text = testpin.case_deck(TEMPLATE, "/h/header.spice", "/n/net.spice", "0", "62.5n")
    lines = text.splitlines()
    assert lines[:3] == ["title line", ".include /h/header.spice", ".include /n/net.spice"]
    assert ".param force_a=0 force_b=62.5n" in lines
    assert f".include {ROOT}/benches/common/pins.spice" in lines
    assert "$ROOT" not in text


def test_cases_force_opposite_summing_nodes():
    assert testpin.CASES["neg"] == ("62.5n", "0")
    assert testpin.CASES["pos"] == ("0", "62.5n")


def test_project_deck_has_one_force_line():
    text = testpin.case_deck(testpin.DECK.read_text(), "/h", "/n", "62.5n", "0")
    assert text.count(".param force_a=62.5n force_b=0") == 1


@pytest.mark.parametrize("template", [
    TEMPLATE.replace(".param force_a=62.5n force_b=0\n", ""),
    TEMPLATE + ".param force_a=0 force_b=0\n",
])
def test_case_deck_without_one_force_line_fails(template):
    with pytest.raises(MeasurementError, match="force_a"):
        testpin.case_deck(template, "/h", "/n", "0", "62.5n")


@pytest.mark.parametrize("line", [
    "This VVP simulation has already run and can not be reused",
    "Instance: a.xdut.xseq.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.",
    "Error: no such vector vtest",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-05, timestep = 1e-20: trouble with node",
])
def test_check_log_rejects_failed_runs(line):
    with pytest.raises(MeasurementError, match="neg case"):
        testpin.check_log("No. of Data Rows : 98204\n" + line + "\n", "neg")


def test_check_log_passes_clean_run():
    testpin.check_log("No. of Data Rows : 98204\nNote: Simulation executed from .control section\n", "pos")


def test_main_without_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert testpin.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
