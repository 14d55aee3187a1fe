#!/usr/bin/env python3
# ==============================================================================
# cdl.py: rd_sequencer netlist for ngspice from the flow's CDL
# ==============================================================================
"""Writes the ngspice netlist of rd_sequencer from the stock flow's CDL, and
runs the flow first where its results are older than the sources.

    python3 flow/cdl.py build/sequencer
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SOURCES = (ROOT / "rtl" / "rd_sequencer.sv", CONFIG, ROOT / "flow" / "constraint.sdc")

DESIGN = "rd_sequencer"
PORTS = ("EN", "TEST", "CLK", "CLKBAD", "ON", "BEN", "RST", "MUTE", "SEN", "VDD", "VSS")
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

# Taps, fill and decap cells hold no function: the taps and fill have no
# devices in the kit's SPICE, and a decap only loads the supply.
PHYSICAL_ONLY = re.compile(r"sky130_fd_sc_hd__(tapvpwrvgnd|tap|fill|decap)_\d+$")
TRANSISTOR = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+")

FLOW_TIMEOUT_S = 900
PARENT_MAKE = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


class FlowError(RuntimeError):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").exists():
        raise FlowError("FLOW_HOME does not point at the flow")
    return Path(home)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FlowError("PDK_ROOT is not set")
    return Path(root)


def results_dir(work_home):
    return Path(work_home) / "results" / "sky130hd" / DESIGN / "base"


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
def flow_environment(base):
    """The flow's environment: base without a parent make's settings.

    A parent make (make check) passes its jobserver and level in the
    environment, and the stock flow then loses the rules of its floorplan step.
    """
    environment = {name: value for name, value in base.items() if name not in PARENT_MAKE}
    environment.update(TMPDIR="/tmp", NUM_CORES="2")
    return environment


def run_flow(work_home, log, targets=("finish",)):
    """Run the stock flow into work_home and return its wall time in seconds."""
    work_home = Path(work_home).resolve()
    work_home.mkdir(parents=True, exist_ok=True)
    home = flow_home()
    environment = flow_environment(os.environ)
    paths = [results_dir(work_home) / target if target.startswith("6_") else target
             for target in targets]
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work_home}", *map(str, paths)]
    start = time.monotonic()
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                  env=environment, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"the flow ran past {FLOW_TIMEOUT_S} s, see {log}") from error
    if done.returncode != 0:
        raise FlowError(f"the flow failed (exit {done.returncode}), see {log}")
    return time.monotonic() - start


def flow_is_current(work_home):
    final = results_dir(work_home) / "6_final.odb"
    if not final.exists():
        return False
    return all(source.stat().st_mtime < final.stat().st_mtime for source in SOURCES)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
def spice_lines(text):
    """Logical lines of a SPICE or CDL text, continuations joined, comments
    and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FlowError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(text, names=None):
    """{name: (ports, body lines)} of the .subckt blocks in text, keeping only
    names where given."""
    subckts = {}
    current = None
    for line in spice_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise FlowError(f"nested .subckt {fields[1]}")
            current = (fields[1], [field for field in fields[2:] if "=" not in field], [])
        elif keyword == ".ends":
            if current is None:
                raise FlowError(".ends without .subckt")
            if names is None or current[0] in names:
                subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise FlowError(f".subckt {current[0]} has no .ends")
    return subckts


def safe_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("\\", ""))


def read_top(cdl_text):
    """Ports and instances (name, nodes, master) of the CDL's top cell."""
    subckts = read_subckts(cdl_text, {DESIGN})
    if DESIGN not in subckts:
        raise FlowError(f"the CDL has no .SUBCKT {DESIGN}")
    ports, body = subckts[DESIGN]
    instances = []
    for line in body:
        fields = line.split()
        if not fields[0].upper().startswith("X") or len(fields) < 3:
            raise FlowError(f"unexpected line in the CDL's top cell: {line!r}")
        instances.append((fields[0], fields[1:-1], fields[-1]))
    return ports, instances


def build_wrapper(cdl_text, masters_text, library_text):
    """Return (netlist text, cell count, transistor count)."""
    ports, instances = read_top(cdl_text)
    if sorted(ports) != sorted(PORTS):
        raise FlowError(f"the CDL's top ports {ports} differ from {list(PORTS)}")

    kept = [instance for instance in instances if not PHYSICAL_ONLY.match(instance[2])]
    masters = sorted({master for _, _, master in kept})
    master_ports = read_subckts(masters_text, set(masters))
    library = read_subckts(library_text, set(masters))

    for master in masters:
        if master not in master_ports:
            raise FlowError(f"{master} is not in the CDL masters")
        if master not in library:
            raise FlowError(f"{master} is not in the kit's SPICE library")
        if [port.upper() for port in master_ports[master][0]] != \
                [port.upper() for port in library[master][0]]:
            raise FlowError(f"{master}: the CDL master orders its ports "
                            f"{master_ports[master][0]}, the SPICE library {library[master][0]}")

    nets = {}
    lines = []
    for name, nodes, master in kept:
        cell_ports = library[master][0]
        if len(nodes) != len(cell_ports):
            raise FlowError(f"{name}: {len(nodes)} nodes for the {len(cell_ports)} ports of {master}")
        for port, node in zip(cell_ports, nodes):
            if port.upper() in POWER and node != POWER[port.upper()]:
                raise FlowError(f"{name}: {port} is on {node}, not {POWER[port.upper()]}")
        renamed = []
        for node in nodes:
            safe = node if node in PORTS else safe_name(node)
            if nets.setdefault(safe, node) != node:
                raise FlowError(f"nets {nets[safe]} and {node} both become {safe}")
            renamed.append(safe)
        lines.append(" ".join(["X" + safe_name(name[1:]), *renamed, master]))

    transistors = sum(1 for _, _, master in kept for line in library[master][1]
                      if TRANSISTOR.search(line))

    text = [
        f"* {DESIGN}.spice: standard-cell netlist of {DESIGN} for ngspice",
        "* Written by flow/cdl.py from the flow's 6_final.cdl and the kit's cell",
        "* SPICE; not to be edited. Committed as the cell's schematic,",
        "* cells/rd_sequencer.spice, by make sequencer-schematic.",
        f"* {len(kept)} cells, {transistors} transistors; "
        f"{len(instances) - len(kept)} tap, fill and decap cells left out",
        "",
        f".subckt {DESIGN} {' '.join(PORTS)}",
        *lines,
        f".ends {DESIGN}",
        "",
    ]
    for master in masters:
        cell_ports, body = library[master]
        text += [f".subckt {master} {' '.join(cell_ports)}", *body, ".ends", ""]
    return "\n".join(text), len(kept), transistors


def write_netlist(work_home, output):
    results = results_dir(work_home)
    cdl = results / "6_final.cdl"
    if not cdl.exists():
        raise FlowError(f"{cdl} is missing")
    masters = flow_home() / "platforms" / "sky130hd" / "cdl" / "sky130hd.cdl"
    library = pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    text, cells, transistors = build_wrapper(cdl.read_text(), masters.read_text(), library.read_text())
    Path(output).write_text(text)
    return cells, transistors


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="where the flow runs and the netlist goes")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    work_home = folder / "orfs"
    try:
        if not flow_is_current(work_home):
            shutil.rmtree(work_home, ignore_errors=True)
            seconds = run_flow(work_home, folder / "flow.log")
            print(f"flow_wall_s = {seconds:.1f}")
        run_flow(work_home, folder / "cdl.log", ("6_final.cdl",))
        cells, transistors = write_netlist(work_home, folder / f"{DESIGN}.spice")
    except (FlowError, OSError) as error:
        print(f"cdl: {error}", file=sys.stderr)
        return 1
    print(f"cells = {cells}")
    print(f"transistors = {transistors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
