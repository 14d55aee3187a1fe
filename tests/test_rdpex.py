# ==============================================================================
# test_rdpex.py: finger merging of extracted netlists
# ==============================================================================
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rdpex import reduce  # noqa: E402
from rdpex.reduce import ReduceError  # noqa: E402

CASES  = ROOT / "tests" / "cases" / "rdpex"
SWITCH = CASES / "switch.spice"
APART  = CASES / "apart.spice"
RAW    = CASES / "magic_raw.spice"


def reduced(path):
    return reduce.reduced(reduce.read(path))


def by_name(netlist):
    return {one.name: one for one in netlist.fingers}


def sizes(one):
    return (one.width, one.count, one.ad, one.as_, one.pd, one.ps)


def variant(tmp_path, old, new, source=SWITCH):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------
def test_alternating_fingers_merge_with_areas_on_their_nets():
    fingers = by_name(reduced(SWITCH))
    assert sorted(fingers) == ["X0", "X4"]

    pmos = fingers["X0"]
    assert (pmos.drain, pmos.gate, pmos.source, pmos.bulk) == ("OUT", "PSW_GATE", "PVDD", "PVDD")
    assert sizes(pmos) == pytest.approx((40, 4, 5.8, 8.7, 41.16, 61.74))

    nmos = fingers["X4"]
    assert (nmos.drain, nmos.gate, nmos.source, nmos.bulk) == ("OUT", "NSW_GATE", "PVSS", "PVSS")
    assert sizes(nmos) == pytest.approx((20, 2, 2.9, 3.19, 20.58, 22.29))


def test_fingers_on_other_nets_or_sizes_stay_apart():
    fingers = by_name(reduced(APART))
    assert sorted(fingers) == ["X0", "X1", "X2", "X3", "X4", "X5", "X6"]
    assert sizes(fingers["X0"]) == pytest.approx((2, 2, 0.5, 0.78, 4.0, 4.96))
    for name in ("X1", "X2", "X3", "X4", "X5"):
        assert fingers[name].count == 1
    assert sizes(fingers["X6"]) == pytest.approx((2, 1, 0.8, 0.8, 4.8, 4.8))


def test_magic_netlist_as_written_by_ext2spice():
    netlist = reduced(RAW)
    fingers = by_name(netlist)
    assert sorted(fingers) == ["X1", "X4"]
    assert sizes(fingers["X4"]) == pytest.approx((40, 2, 5.8, 385.76001, 40.58, 2602.88))
    assert sizes(fingers["X1"]) == pytest.approx((20, 2, 8, 4, 41.6, 20.8))
    assert netlist.others == ["X2 label19x label20x label48x sky130_fd_pr__res_high_po_1p41 l=42.5"]
    farads = [one.farads for one in netlist.capacitors]
    assert farads == pytest.approx([4.77041e-15, 0, 2.13836e-15, 1.04867e-12], rel=1e-12)


def test_m_counts_as_that_many_fingers(tmp_path):
    line = "X2 OUT PSW_GATE PVDD PVDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=0 ps=0 w=10 l=0.15\n"
    doubled = variant(tmp_path, line, line.replace("l=0.15", "l=0.15 m=2"))
    pmos = by_name(reduced(doubled))["X0"]
    assert sizes(pmos) == pytest.approx((50, 5, 8.7, 8.7, 61.74, 61.74))


def totals(netlist):
    """Sums that merging must keep: per net, per model and per group of fingers."""
    sums = defaultdict(float)
    for one in netlist.fingers:
        key = one.model.lower()
        sums["ad+as", key, one.drain] += one.ad
        sums["ad+as", key, one.source] += one.as_
        sums["pd+ps", key, one.drain] += one.pd
        sums["pd+ps", key, one.source] += one.ps
        sums["w", one.group] += one.width
        sums["nf", one.group] += one.count
    for one in netlist.capacitors:
        for node in one.nodes:
            sums["c", node] += one.farads
    return dict(sums)


def test_sums_per_net_and_group_survive_reduction(tmp_path):
    for source in (SWITCH, APART, RAW):
        full = reduce.read(source)
        target = tmp_path / source.name
        assert reduce.main([str(source), str(target)]) == 0
        again = reduce.read(target)
        before, after = totals(full), totals(again)
        assert before.keys() == after.keys()
        for key, value in before.items():
            assert math.isclose(after[key], value, rel_tol=1e-9, abs_tol=1e-15), key
        assert [sizes(one) for one in reduce.reduced(again).fingers] == [sizes(one) for one in again.fingers]


# ------------------------------------------------------------------------------
# Kept as extracted
# ------------------------------------------------------------------------------
def test_ports_capacitors_and_other_devices_kept(tmp_path):
    target = tmp_path / "apart_reduced.spice"
    assert reduce.main([str(APART), str(target)]) == 0
    lines = target.read_text().splitlines()

    assert ".subckt apart A B C G G2 VDD VSS" in lines
    assert lines[-1] == ".ends apart"
    capacitors = [line for line in lines if line.startswith("C")]
    assert capacitors == ["Cw0 A B 1.25f", "Cw1 fill VSS 2.60288e-15", "Cw2 G VSS 0.5f"]
    assert "X8 A B VSS sky130_fd_pr__res_high_po_1p41 l=42.5" in lines
    assert "X9 A C sky130_fd_pr__cap_mim_m3_1 l=39.5 w=39.5" in lines
    assert "Rfloat0 fill 0 1e15" in lines


def test_output_header_and_order(tmp_path):
    target = tmp_path / "out" / "rd_leg_driver.spice"
    assert reduce.main([str(SWITCH), str(target)]) == 0
    lines = target.read_text().splitlines()

    assert lines[0] == f"* rd_leg_driver: generated by rdpex.reduce from {SWITCH}"
    assert "MOSFETs 6 -> 2" in lines[1]
    assert "capacitors 3" in lines[2]
    assert lines[3] == ".subckt rd_leg_driver NSW_ON_B PSW_ON NSW_GATE PSW_GATE OUT PVDD PVSS"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert devices[0][:6] == ["X4", "OUT", "NSW_GATE", "PVSS", "PVSS", "sky130_fd_pr__nfet_01v8"]
    assert devices[1][:6] == ["X0", "OUT", "PSW_GATE", "PVDD", "PVDD", "sky130_fd_pr__pfet_01v8"]
    assert devices[1][6:] == ["l=0.15", "w=40", "nf=4", "ad=5.8", "as=8.7", "pd=41.16", "ps=61.74"]


# ------------------------------------------------------------------------------
# Refused input
# ------------------------------------------------------------------------------
PMOS_X2 = "X2 OUT PSW_GATE PVDD PVDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=0 ps=0 w=10 l=0.15"
CUT_X2  = PMOS_X2.split(" as=")[0]
LATE_X9 = ".ends rd_leg_driver\n" + PMOS_X2.replace("X2", "X9")

BAD = {
    "truncated device":  (PMOS_X2, CUT_X2, "X2 has no w, l, as, ps"),
    "cut after node":    (PMOS_X2, "X2 OUT", "X2 is cut short"),
    "cut mid nodes":     (PMOS_X2, "X2 OUT PSW_GATE PVDD", "no sky130_fd_pr__ device"),
    "missing terminal":  (PMOS_X2, PMOS_X2.replace("PVDD PVDD", "PVDD"), "3 terminals"),
    "garbage width":     (PMOS_X2, PMOS_X2.replace("w=10", "w=1O"), "X2 has w=1O, which is no number"),
    "empty size":        (PMOS_X2, PMOS_X2.replace("l=0.15", "l="), "X2 has 'l=', which is no parameter"),
    "size twice":        (PMOS_X2, PMOS_X2 + " w=10", "X2 gives w twice"),
    "unknown parameter": (PMOS_X2, PMOS_X2 + " sa=0.2", "sa, which the reducer does not merge"),
    "fractional m":      (PMOS_X2, PMOS_X2 + " m=1.5", "m=1.5"),
    "mult":              (PMOS_X2, PMOS_X2 + " mult=2", "mult=2"),
    "unknown model":     (PMOS_X2, PMOS_X2.replace("sky130_fd_pr__pfet_01v8", "pch"), "'pch', which is no"),
    "unknown kit model": (PMOS_X2, PMOS_X2.replace("pfet_01v8", "bogus"), "which the reducer does not know"),
    "wire resistor":     (PMOS_X2, "Rw0 OUT PVDD 1.2", "capacitance-only"),
    "unknown element":   (PMOS_X2, "L1 OUT PVDD 1n", "element that the reducer does not know"),
    "duplicate name":    (PMOS_X2, PMOS_X2.replace("X2 ", "X1 "), "a second element named X1"),
    "garbled capacitor": ("Cw1 OUT PVSS 12.5f", "Cw1 OUT PVSS 12.5ff", "no number"),
    "capacitor node":    ("Cw1 OUT PVSS 12.5f", "Cw1 OUT 12.5f", "'Cname node node value'"),
    "param card":        ("Cw1 OUT PVSS 12.5f", ".param w=10", "does not take"),
    "option card":       (".subckt", ".option scale=1e-6\n.subckt", "does not take"),
    "missing .ends":     (".ends rd_leg_driver", "", "has no .ends"),
    "wrong .ends":       (".ends rd_leg_driver", ".ends rd_bridge_leg", "does not close"),
    "second .subckt":    (".ends rd_leg_driver", ".ends rd_leg_driver\n.subckt other A", "a second .subckt"),
    "device after":      (".ends rd_leg_driver", LATE_X9, "outside the .subckt"),
    "lone continuation": ("* rd_leg_driver switch", "+ w=10\n* rd_leg_driver switch", "nothing to continue"),
}


@pytest.mark.parametrize("case", BAD)
def test_garbled_input_fails_naming_the_line(tmp_path, case):
    old, new, message = BAD[case]
    path = variant(tmp_path, old, new)
    with pytest.raises(ReduceError, match=re.escape(message)) as error:
        reduce.read(path)
    if case != "missing .ends":
        assert re.match(rf"{re.escape(str(path))}:\d+: ", str(error.value))


def test_error_names_the_right_line(tmp_path):
    path = variant(tmp_path, PMOS_X2, PMOS_X2.replace("w=10", "w=ten"))
    with pytest.raises(ReduceError, match=rf"{path.name}:7: X2 has w=ten"):
        reduce.read(path)


def test_no_subckt_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing extracted\n")
    with pytest.raises(ReduceError, match="no .subckt"):
        reduce.read(path)


def test_command_fails_and_writes_nothing(tmp_path, capsys):
    source = variant(tmp_path, PMOS_X2, "Rw0 OUT PVDD 1.2")
    target = tmp_path / "reduced.spice"
    assert reduce.main([str(source), str(target)]) == 1
    assert f"{source}:7: Rw0" in capsys.readouterr().err
    assert not target.exists()

    assert reduce.main([str(tmp_path / "missing.spice"), str(target)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not target.exists()


def test_common_centroid_units_merge_a_side_and_dummies_stay():
    netlist = reduced(CASES / "pair.spice")
    fingers = by_name(netlist)
    merged = {(one.gate, one.count) for one in fingers.values()}
    # the two dummies share their four nets too, so they merge with each other
    # and with no unit of the pair
    assert merged == {("INP", 4), ("INM", 4), ("ptail", 2)}
    for one in fingers.values():
        if one.gate == "INP":
            # drains on da, sources on ptail, whichever way each unit was written
            assert (one.drain, one.source, one.bulk) == ("da", "ptail", "ptail")
            assert sizes(one) == pytest.approx((14, 4, 2.4, 4.0, 16.8, 30.4))
    assert len(fingers) == 3
