# ==============================================================================
# test_lef.py: LEF abstracts written by the layout scripts
# ==============================================================================
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from primitives import (LABEL_TYPE, MET1, MET2, abstract, label, rect, subckt_ports,  # noqa: E402
                        write_lef)


def two_port_cell():
    """A on met1 in two touching pieces, B on met2, and an inner met1 wire."""
    cell = gdstk.Cell("demo")
    rect(cell, MET1, 0, 0, 2, 1)
    rect(cell, MET1, 2, 0, 4, 1)
    rect(cell, MET2, 0, 3, 1, 5)
    rect(cell, MET1, 10, 10, 12, 11)
    label(cell, MET1, "A", 0.5, 0.5)
    label(cell, MET2, "B", 0.5, 4.0)
    label(cell, MET1, "inner", 11, 10.5)
    return cell


# ------------------------------------------------------------------------------
# Pins and obstructions
# ------------------------------------------------------------------------------
def test_pins_take_the_whole_labelled_shape():
    pins, obstructions = abstract(two_port_cell(), ["A", "B"])
    assert sorted(box for _, box in pins["A"]) == [(0, 0, 2, 1), (2, 0, 4, 1)]
    assert pins["B"] == [("met2", (0, 3, 1, 5))]
    assert obstructions == [("met1", (10, 10, 12, 11))]


def test_port_order_does_not_swap_pins():
    forward, _ = abstract(two_port_cell(), ["A", "B"])
    backward, _ = abstract(two_port_cell(), ["B", "A"])
    assert forward == {name: backward[name] for name in forward}


def test_label_on_another_layer_is_no_pin():
    cell = two_port_cell()
    cell.add(gdstk.Label("C", (11, 10.5), layer=MET2[0], texttype=LABEL_TYPE))
    with pytest.raises(SystemExit, match="port C has no label"):
        abstract(cell, ["A", "B", "C"])


def test_two_ports_on_one_shape_fail():
    cell = two_port_cell()
    label(cell, MET1, "B", 3.5, 0.5)
    with pytest.raises(SystemExit, match="share one met1 shape"):
        abstract(cell, ["A", "B"])


def test_shape_that_is_no_rectangle_fails():
    cell = two_port_cell()
    cell.add(gdstk.Polygon([(20, 0), (22, 0), (21, 2)], layer=MET1[0], datatype=MET1[1]))
    with pytest.raises(SystemExit, match="not a rectangle"):
        abstract(cell, ["A", "B"])


# ------------------------------------------------------------------------------
# File
# ------------------------------------------------------------------------------
def test_lef_origin_size_and_power_use(tmp_path):
    cell = two_port_cell()
    rect(cell, MET1, -3, -2, -1, -1)
    label(cell, MET1, "VSS", -2, -1.5)
    path = tmp_path / "demo.lef"
    write_lef(cell, path, ["A", "B", "VSS"])
    text = path.read_text()
    assert "  ORIGIN 3.000 2.000 ;" in text
    assert "  SIZE 15.000 BY 13.000 ;" in text
    vss = text[text.index("PIN VSS"):text.index("END VSS")]
    assert "USE GROUND ;" in vss and "RECT -3.000 -2.000 -1.000 -1.000 ;" in vss
    assert "USE SIGNAL ;" in text[text.index("PIN A"):text.index("END A")]
    assert text.rstrip().endswith("END LIBRARY")


# ------------------------------------------------------------------------------
# Ports from the schematic
# ------------------------------------------------------------------------------
def test_ports_read_from_subckt_line(tmp_path):
    (tmp_path / "demo.spice").write_text("* demo\n.subckt other X Y\n.ends\n"
                                         ".subckt demo A B\n+ VSS w=1\n.ends\n")
    assert subckt_ports("demo", tmp_path) == ["A", "B", "VSS"]


def test_missing_subckt_line_fails(tmp_path):
    (tmp_path / "demo.spice").write_text(".subckt other X Y\n.ends\n")
    with pytest.raises(SystemExit, match="no .subckt line for demo"):
        subckt_ports("demo", tmp_path)


def test_project_cells_have_their_ports():
    assert subckt_ports("rd_leg_driver") == ["NSW_ON_B", "PSW_ON", "NSW_GATE", "PSW_GATE",
                                             "OUT", "PVDD", "PVSS"]
