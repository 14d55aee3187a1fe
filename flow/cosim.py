#!/usr/bin/env python3
# ==============================================================================
# cosim.py: rd_sequencer for the whole-circuit decks, the flow's netlist in
# Icarus behind its own pin cells on transistors
# ==============================================================================
"""Writes the rd_sequencer subcircuit that the whole-circuit decks simulate.

The flow's pin cells (the buffer on each input and output port, and the clock
tree's root buffer on CLK) are the kit's transistor SPICE, as flow/cdl.py
writes them. Between them, the flow's gate-level netlist (6_final.v) runs in
Icarus through ngspice's d_cosim with the kit's functional cell models; it
holds a functional copy of the same pin cells. XSPICE bridges join the two at
half the supply. The flow's whole transistor netlist does not stand in the
decks because ngspice's step control lets its flip-flops capture at random
(doc/failures.rst, doc/sequencer.rst).

    python3 flow/cosim.py build/sequencer

The folder must hold the flow's run (orfs/) and rd_sequencer.spice from
flow/cdl.py. It gets rd_sequencer_cosim.vvp and rd_sequencer_cosim.spice.
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cdl  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "flow" / "rd_sequencer_cosim.sv"
TOP = "rd_sequencer_cosim"

INPUTS = ("EN", "TEST", "CLK", "CLKBAD")          # IN[3:0], first on the highest bit
OUTPUTS = ("ON", "BEN", "RST", "MUTE", "SEN")     # OUT[4:0]
INPUT_PIN = "A"
OUTPUT_PIN = "X"
COMPILE_TIMEOUT_S = 120
DELAY = "20n"
# characters that break the image path on the .model line (tried in ngspice 45)
UNSAFE_PATH = re.compile(r"[\s\"',=\[\]{}]")


class CosimError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Pin cells
# ------------------------------------------------------------------------------
def pin_cells(netlist_text):
    """{port: (instance, {cell pin: node}, master)} of the cell that takes each
    input port on its pin A or drives each output port from its pin X, read
    from the transistor netlist of flow/cdl.py; and that netlist's subcircuits."""
    try:
        subckts = cdl.read_subckts(netlist_text)
    except cdl.FlowError as error:
        raise CosimError(str(error)) from error
    if cdl.DESIGN not in subckts:
        raise CosimError(f"the netlist has no .subckt {cdl.DESIGN}")
    ports, body = subckts[cdl.DESIGN]
    if tuple(ports) != cdl.PORTS:
        raise CosimError(f"{cdl.DESIGN} has the ports {' '.join(ports)}")
    found = {port: [] for port in INPUTS + OUTPUTS}
    for line in body:
        fields = line.split()
        name, nodes, master = fields[0], fields[1:-1], fields[-1]
        if master not in subckts:
            raise CosimError(f"{name} is a {master}, which the netlist does not define")
        cell_pins = subckts[master][0]
        if len(cell_pins) != len(nodes):
            raise CosimError(f"{name} has {len(nodes)} nodes for the {len(cell_pins)} pins of {master}")
        pins = dict(zip(cell_pins, nodes))
        for port in INPUTS:
            if pins.get(INPUT_PIN) == port:
                found[port].append((name, pins, master))
        for port in OUTPUTS:
            if pins.get(OUTPUT_PIN) == port:
                found[port].append((name, pins, master))
    cells = {}
    for port, hits in found.items():
        if len(hits) != 1:
            side = f"pin {INPUT_PIN}" if port in INPUTS else f"pin {OUTPUT_PIN}"
            raise CosimError(f"{len(hits)} cells have port {port} on their {side}, not 1")
        cells[port] = hits[0]
    return cells, subckts


def instance_line(name, pins, master, subckts, pin, node):
    """The instance with its pin connected to node instead."""
    nodes = [node if cell_pin == pin else pins[cell_pin] for cell_pin in subckts[master][0]]
    return " ".join([name, *nodes, master])


def logic_model(image):
    """The .model lines of the Icarus run of the image, whose path must be absolute.

    sim_args stands alone on the .model line, and simulation follows on a
    continuation line. ngspice lowercases every line it reads and spares only
    the quoted text of a d_cosim .model line with exactly one quoted string, so
    a path with capitals next to a quoted simulation reached Icarus lowercased.

    Icarus cannot step back. An output later than the default 1 ns after its
    input made d_cosim cut the analog step back to it, and where ngspice then
    rejected that step the logic stood ahead of the circuit ("time reversal").
    A delay above the decks' 10 ns step sends every output directly."""
    path = str(image)
    if not Path(path).is_absolute():
        raise CosimError(f"the image path {path} is not absolute")
    unsafe = UNSAFE_PATH.search(path)
    if unsafe:
        raise CosimError(f"ngspice cannot take the image path {path!r}, which holds {unsafe.group()!r}")
    return [f'.model seq_logic d_cosim sim_args=["{path}"]', f'+ simulation="ivlng" delay={DELAY}']


def write_subckt(netlist_text, image):
    cells, subckts = pin_cells(netlist_text)
    digital_in = [f"{port.lower()}_d" for port in INPUTS]
    digital_out = [f"{port.lower()}_d" for port in OUTPUTS]
    lines = [
        f"* {cdl.DESIGN}_cosim.spice: {cdl.DESIGN} for the whole-circuit decks",
        "* Written by flow/cosim.py from the flow's netlists; not to be edited.",
        "* The flow's pin cells are the kit's transistor SPICE; the logic between",
        "* them is the flow's 6_final.v in Icarus through d_cosim.",
        "",
        f".subckt {' '.join((cdl.DESIGN,) + cdl.PORTS)}",
        "",
        "* input pin cells, each output left to the bridge",
    ]
    for port in INPUTS:
        name, pins, master = cells[port]
        lines.append(instance_line(name, pins, master, subckts, OUTPUT_PIN, f"{port.lower()}_pin"))
    lines += [
        "",
        "* digital at half the supply; the inputs are rail to rail after their cells",
        f"Ain [{' '.join(f'{port.lower()}_pin' for port in INPUTS)}] [{' '.join(digital_in)}] seq_in",
        ".model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}",
        f"Alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] seq_logic",
        *logic_model(image),
        f"Aout [{' '.join(digital_out)}] [{' '.join(f'{port.lower()}_drv' for port in OUTPUTS)}] seq_out",
        "* about the slew of a small internal gate",
        ".model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p",
        "",
        "* output pin cells, each driven by the bridge",
    ]
    for port in OUTPUTS:
        name, pins, master = cells[port]
        lines.append(instance_line(name, pins, master, subckts, INPUT_PIN, f"{port.lower()}_drv"))
    lines += [f".ends {cdl.DESIGN}", ""]
    for master in sorted({cells[port][2] for port in cells}):
        ports, body = subckts[master]
        lines += [f".subckt {master} {' '.join(ports)}", *body, ".ends", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Logic image
# ------------------------------------------------------------------------------
def compile_image(final_verilog, image):
    if not Path(final_verilog).exists():
        raise CosimError(f"{final_verilog} is missing")
    models = cdl.pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    sources = [models / "primitives.v", models / "sky130_fd_sc_hd.v", Path(final_verilog), WRAPPER]
    compile_sources(sources, image)


def compile_sources(sources, image):
    """The image of TOP from the given Verilog, the wrapper among them."""
    if shutil.which("iverilog") is None:
        raise CosimError("Icarus Verilog (iverilog) is not installed")
    sources = [Path(source) for source in sources]
    for source in sources:
        if not source.exists():
            raise CosimError(f"{source} is missing")
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", TOP,
               "-o", str(image), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_TIMEOUT_S)
    if done.returncode != 0 or not Path(image).exists():
        raise CosimError("iverilog failed:\n" + done.stdout + done.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="the folder of flow/cdl.py")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    image = folder / f"{TOP}.vvp"
    try:
        netlist = folder / f"{cdl.DESIGN}.spice"
        if not netlist.exists():
            raise CosimError(f"{netlist} is missing; run flow/cdl.py first")
        compile_image(cdl.results_dir(folder / "orfs") / "6_final.v", image)
        text = write_subckt(netlist.read_text(), image)
        (folder / f"{TOP}.spice").write_text(text)
    except (CosimError, cdl.FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1
    print(f"image = {image}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
