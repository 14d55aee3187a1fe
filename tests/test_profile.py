# ==============================================================================
# test_profile.py: counts and attribution of the CPU profile
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "profile"))
import cpu_profile as rdprofile  # noqa: E402
from rdmeas.waveform import MeasurementError  # noqa: E402


def log(timepoints, rejected, iterations, user, system=0.5):
    return (f"Circuit Equations = 3838\nTransient iterations = {iterations}\n"
            f"Transient timepoints = {timepoints}\nAccepted timepoints = {timepoints - rejected}\n"
            f"Rejected timepoints = {rejected}\nTransient load time = 12.5\n"
            f"cpu_seconds {user} {system}\n")


# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------
def test_counts_read_from_log():
    counts = rdprofile.parse_counts(log(13177, 2295, 49716, 74.45, 0.57))
    assert counts["timepoints"] == 13177
    assert counts["rejected"] == 2295
    assert counts["accepted"] == 13177 - 2295
    assert counts["iterations"] == 49716
    assert counts["equations"] == 3838
    assert counts["cpu_s"] == pytest.approx(75.02)


def test_counts_by_difference():
    short = rdprofile.parse_counts(log(1000, 100, 4000, 10.0, 0.0))
    long = rdprofile.parse_counts(log(3000, 300, 10000, 34.0, 0.0))
    figures = rdprofile.per_period(short, long, 20)
    assert figures["timepoints"] == pytest.approx(100)
    assert figures["rejected"] == pytest.approx(10)
    assert figures["iterations"] == pytest.approx(300)
    assert figures["cpu_s"] == pytest.approx(1.2)
    with pytest.raises(MeasurementError):
        rdprofile.per_period(long, short, 20)
    with pytest.raises(MeasurementError):
        rdprofile.per_period(short, long, 0)


@pytest.mark.parametrize("text", [
    "",
    log(100, 10, 400, 1.0).replace("cpu_seconds 1.0 0.5\n", ""),
    log(100, 10, 400, 1.0).replace("Rejected timepoints", "Rejected points"),
    log(100, 10, 400, 1.0) + "Transient timepoints = 7\n",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(MeasurementError):
        rdprofile.parse_counts(text)


# ------------------------------------------------------------------------------
# Attribution
# ------------------------------------------------------------------------------
def square(time, period, delay):
    return np.where(((time - delay) % period) < period / 2, 0.0, 1.8)


def test_points_near_edges():
    period = rdprofile.PERIOD
    time = np.arange(0, 20 * period, 10e-9)
    bridge = square(time, period, 0.3e-6)
    carrier = square(time, period, 1.0e-6)
    shares = rdprofile.edge_shares(time, {"bridge": [bridge], "carrier": [carrier]},
                                   1.8, 2 * period, 12 * period, span=100e-9)
    # two edges a period, about 20 points of 10 ns within 100 ns of each
    assert shares["bridge"] == pytest.approx(40, abs=2)
    assert shares["carrier"] == pytest.approx(40, abs=2)
    assert shares["between"] == pytest.approx(250 - 80, abs=3)


def test_points_counted_once_for_first_kind():
    period = rdprofile.PERIOD
    time = np.arange(0, 20 * period, 10e-9)
    edges = square(time, period, 0.3e-6)
    one = rdprofile.edge_shares(time, {"bridge": [edges], "carrier": [edges]},
                                1.8, 2 * period, 12 * period)
    other = rdprofile.edge_shares(time, {"carrier": [edges], "bridge": [edges]},
                                  1.8, 2 * period, 12 * period)
    assert one["carrier"] == 0 and other["bridge"] == 0
    assert one["bridge"] == pytest.approx(other["carrier"])


# ------------------------------------------------------------------------------
# Devices and netlists
# ------------------------------------------------------------------------------
NETLIST = """* test
.subckt leaf A B
XM1 A B B B sky130_fd_pr__nfet_01v8 w=1 l=1
XM2 A B B B sky130_fd_pr__pfet_01v8 w=1 l=1
C1 A B 1f
.ends leaf
.subckt top A
X1 A n leaf
X2 A n leaf
R1 A n 1k
.ends top
"""


def test_device_counts_flattened():
    counts = rdprofile.device_counts(NETLIST)
    assert counts["leaf"] == {"M": 2, "C": 1}
    assert counts["top"] == {"M": 4, "C": 2, "R": 1}


def test_subckt_swapped():
    swapped = rdprofile.replace_subckt(NETLIST, "leaf", ".subckt leaf A B\nR9 A B 1\n.ends\n")
    assert "R9 A B 1" in swapped and "XM1" not in swapped and "X1 A n leaf" in swapped
    with pytest.raises(MeasurementError):
        rdprofile.replace_subckt(NETLIST, "absent", NETLIST)


DECK = """bench
.control
save v(outp) v(en)
set xtrtol=7
tran 10n 218u
let vdiff = v(outp)
wrdata wave.dat vdiff
rusage all
shell sh $ROOT/benches/common/cpu_seconds.sh
.endc
"""


def test_variant_deck_replaces_step_settings():
    text = rdprofile.variant_deck(DECK, "20n", "60u", [])
    assert "tran 20n 60u" in text and "xtrtol" not in text
    assert text.count("rusage all") == 1 and "let vdiff" not in text and "shell" not in text
    assert text.index("tran 20n 60u") < text.index("wrdata wave.dat v(xdut.clk)")
    kept = rdprofile.variant_deck(DECK, "10n", "120u", ["set xtrtol=7"])
    assert kept.index("set xtrtol=7") < kept.index("tran 10n 120u")
    with pytest.raises(MeasurementError):
        rdprofile.variant_deck(DECK.replace("tran 10n 218u\n", ""), "10n", "60u", [])
