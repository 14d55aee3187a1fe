# ==============================================================================
# test_seq_bench.py: reading the sequencer bench's output
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("seq_bench", ROOT / "benches" / "logic" / "seq_bench.py")
seq_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(seq_bench)
MeasurementError = seq_bench.MeasurementError


def test_clean_run():
    text = "checks = 87\nfailures = 0\n"
    assert seq_bench.read_result(text) == {"checks": 87, "failures": 0}


def test_failures_counted_from_their_lines():
    text = ("FAIL at 10.000 us: enable: BEN rose\n"
            "FAIL at 20.000 us: disable: muted first\n"
            "checks = 87\nfailures = 2\n")
    assert seq_bench.read_result(text)["failures"] == 2


def test_failure_count_must_match_the_lines():
    with pytest.raises(MeasurementError):
        seq_bench.read_result("FAIL at 1.0 us: x\nchecks = 5\nfailures = 0\n")
    with pytest.raises(MeasurementError):
        seq_bench.read_result("checks = 5\nfailures = 1\n")


def test_missing_or_garbled_figures_fail():
    with pytest.raises(MeasurementError):
        seq_bench.read_result("checks = 87\n")
    with pytest.raises(MeasurementError):
        seq_bench.read_result("failures = 0\n")
    with pytest.raises(MeasurementError):
        seq_bench.read_result("checks = many\nfailures = 0\n")
    with pytest.raises(MeasurementError):
        seq_bench.read_result("")


def test_more_failures_than_checks_fails():
    lines = "".join(f"FAIL at {k}.0 us: x\n" for k in range(3))
    with pytest.raises(MeasurementError):
        seq_bench.read_result(lines + "checks = 2\nfailures = 3\n")
