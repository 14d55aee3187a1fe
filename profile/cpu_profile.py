#!/usr/bin/env python3
# ==============================================================================
# cpu_profile.py: CPU profile of a whole-circuit carrier period
# ==============================================================================
"""Command bench of profile/profile.toml (make profile), outside CI.

Each variant runs the idle or testpin deck twice, to 60 us and to 120 us, and
the counts of periods 25 to 48 come out by difference. Prints one
"VARIANT_FIGURE = number" line a figure and writes profile.md in $SIGNOFF_DIR.
"""
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rdmeas import window  # noqa: E402
from rdmeas.runlog import run_ngspice  # noqa: E402
from rdmeas.waveform import MeasurementError, read_wrdata  # noqa: E402
from rdmodel.blocks import with_includes  # noqa: E402

SHORT = 60e-6
LONG = 120e-6
PERIOD = 2.5e-6
MINUTES = 40
EDGE_SPAN = 100e-9
SAVED = ("xdut.clk", "xdut.cmpp", "xdut.cmpn", "outp", "outn")
NAMES = ("clk", "cmpp", "cmpn", "outp", "outn")

# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------
# Drawn cells that a variant takes from their schematics instead
INTEGRATOR = ("rd_integrator",)
MODULATOR = ("rd_pwm_comparator", "rd_carrier", "rd_leg_control", "rd_bias")

# name: (deck, tran step, control lines before tran, cells from their schematics)
VARIANTS = {
    "trtol1":                     ("idle",    "10n", [],               ()),
    "trtol1_schematic_int":       ("idle",    "10n", [],               INTEGRATOR),
    "xtrtol7":                    ("idle",    "10n", ["set xtrtol=7"], ()),
    "xtrtol7_step20n":            ("idle",    "20n", ["set xtrtol=7"], ()),
    "xtrtol7_schematic_mod":      ("idle",    "10n", ["set xtrtol=7"], MODULATOR),
    "testpin_trtol1":             ("testpin", "10n", [],               ()),
    "testpin_trtol1_schematic_mod": ("testpin", "10n", [],             MODULATOR),
    "testpin_xtrtol7":            ("testpin", "10n", ["set xtrtol=7"], ()),
}

COUNTS = {
    "timepoints": re.compile(r"^Transient timepoints\s*=\s*(\d+)", re.MULTILINE),
    "accepted":   re.compile(r"^Accepted timepoints\s*=\s*(\d+)", re.MULTILINE),
    "rejected":   re.compile(r"^Rejected timepoints\s*=\s*(\d+)", re.MULTILINE),
    "iterations": re.compile(r"^Transient iterations\s*=\s*(\d+)", re.MULTILINE),
    "equations":  re.compile(r"^Circuit Equations\s*=\s*(\d+)", re.MULTILINE),
    "load_s":     re.compile(r"^Transient load time\s*=\s*([0-9.eE+-]+)", re.MULTILINE),
}
CPU_LINE = re.compile(r"^cpu_seconds\s+([0-9.]+)\s+([0-9.]+)\s*$", re.MULTILINE)
TRAN = re.compile(r"^tran\s+\S+\s+\S+\s*$", re.MULTILINE)
WRDATA = re.compile(r"^wrdata\s.*$", re.MULTILINE)
SAVE = re.compile(r"^save\s.*$", re.MULTILINE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
DROPPED = ("wrdata", "let ", "rusage", "shell", "set xtrtol")


def parse_counts(text):
    """ngspice's rusage counts and the CPU seconds that /usr/bin/time appended."""
    counts = {}
    for name, pattern in COUNTS.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise MeasurementError(f"the log holds {len(found)} '{name}' lines, not 1")
        counts[name] = float(found[0])
    cpu = CPU_LINE.findall(text)
    if len(cpu) != 1:
        raise MeasurementError("the log holds no CPU time line")
    counts["cpu_s"] = float(cpu[0][0]) + float(cpu[0][1])
    return counts


def per_period(short, long, periods):
    """Counts a period of the running loop, by difference of the two runs."""
    if periods <= 0:
        raise MeasurementError("the long run must be longer than the short one")
    result = {}
    for name in ("timepoints", "accepted", "rejected", "iterations", "load_s", "cpu_s"):
        result[name] = (long[name] - short[name]) / periods
        if result[name] < 0:
            raise MeasurementError(f"{name} fell from the short to the long run")
    result["equations"] = long["equations"]
    return result


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def replace_subckt(netlist_text, cell, replacement_text):
    """The netlist with .subckt cell swapped for the one in replacement_text."""
    def block(text):
        lines = text.splitlines()
        start = next((i for i, line in enumerate(lines)
                      if SUBCKT.match(line) and SUBCKT.match(line).group(1).lower() == cell), None)
        if start is None:
            raise MeasurementError(f"no .subckt {cell}")
        end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
        if end is None:
            raise MeasurementError(f".subckt {cell} has no .ends")
        return lines, start, end
    lines, start, end = block(netlist_text)
    new_lines, new_start, new_end = block(replacement_text)
    return "\n".join(lines[:start] + new_lines[new_start:new_end + 1] + lines[end + 1:]) + "\n"


def variant_deck(template, step, stop, control):
    """The bench deck cut to the saved edges, its own step settings replaced."""
    if len(TRAN.findall(template)) != 1 or len(SAVE.findall(template)) != 1:
        raise MeasurementError("the deck needs one 'save' and one 'tran' line")
    kept = [line for line in template.splitlines()
            if not line.startswith(DROPPED)]
    text = "\n".join(kept) + "\n"
    vectors = " ".join(f"v({node})" for node in SAVED)
    text = SAVE.sub(f"save {vectors}", text)
    return TRAN.sub("\n".join(control + [f"tran {step} {stop}", f"wrdata wave.dat {vectors}",
                                         "rusage all"]), text)


def run_one(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    return parse_counts(run_ngspice(folder, "run.sp", folder / "run.log", MINUTES, cpu_time=True))


# ------------------------------------------------------------------------------
# Attribution of timepoints to edges
# ------------------------------------------------------------------------------
def edge_shares(time, waves, vdd, start, stop, span=EDGE_SPAN):
    """Accepted timepoints a period within span of each kind of edge, and the rest.

    waves: {kind: [signal, ...]}; a point near edges of several kinds counts
    once, for the kind listed first."""
    inside = (time >= start) & (time < stop)
    points = time[inside]
    periods = (stop - start) / PERIOD
    taken = np.zeros(len(points), dtype=bool)
    shares = {}
    for kind, signals in waves.items():
        edges = np.concatenate([np.concatenate((window.crossings(time, s, vdd / 2, rising=True),
                                                window.crossings(time, s, vdd / 2, rising=False)))
                                for s in signals])
        near = np.zeros(len(points), dtype=bool)
        for edge in edges:
            near |= np.abs(points - edge) <= span
        near &= ~taken
        shares[kind] = near.sum() / periods
        taken |= near
    shares["between"] = (~taken).sum() / periods
    return shares


# ------------------------------------------------------------------------------
# Device counts
# ------------------------------------------------------------------------------
def device_counts(netlist_text, top="ridgedrive"):
    """{cell: {element letter: count}} for every .subckt, flattened below it."""
    cells, current = {}, None
    for line in netlist_text.splitlines():
        match = SUBCKT.match(line)
        if match:
            current = match.group(1).lower()
            cells[current] = []
            continue
        if line.lower().startswith(".ends"):
            current = None
            continue
        if current and line[:1].isalpha():
            cells[current].append(line.split())
    flat = {}

    def expand(cell, seen=()):
        if cell in flat:
            return flat[cell]
        if cell in seen:
            raise MeasurementError(f"{cell} includes itself")
        total = {}
        for fields in cells[cell]:
            letter = fields[0][0].upper()
            names = [field for field in fields[1:] if "=" not in field]
            master = names[-1].lower() if letter == "X" and names else None
            if master in cells:
                for key, value in expand(master, seen + (cell,)).items():
                    total[key] = total.get(key, 0) + value
            else:
                key = "M" if letter == "X" and "fet" in (master or "") else letter
                total[key] = total.get(key, 0) + 1
        flat[cell] = total
        return total

    return {cell: expand(cell) for cell in cells}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise MeasurementError(f"{name} is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        jobs = int(os.environ.get("PROFILE_JOBS", "2"))
        chosen = os.environ.get("PROFILE_VARIANTS", ",".join(VARIANTS)).split(",")
        netlist_text = Path(netlist).read_text()

        tasks = {}
        for name in chosen:
            if name not in VARIANTS:
                raise MeasurementError(f"no variant {name}")
            deck, step, control, schematics = VARIANTS[name]
            variant_netlist = netlist
            if schematics:
                text = netlist_text
                for cell in schematics:
                    text = replace_subckt(text, cell, (ROOT / "cells" / f"{cell}.spice").read_text())
                variant_netlist = folder / f"netlist_{name}.spice"
                variant_netlist.write_text(text)
            template = (ROOT / "benches" / f"{deck}.sp").read_text()
            for label, stop in (("short", SHORT), ("long", LONG)):
                text = variant_deck(template, step, f"{stop * 1e6:g}u", control)
                text = with_includes(text, header, str(variant_netlist))
                tasks[(name, label)] = (folder / name / label, text)
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {key: pool.submit(run_one, *value) for key, value in tasks.items()}
            counts = {key: future.result() for key, future in futures.items()}

        lines, table = [], []
        periods = (LONG - SHORT) / PERIOD
        for name in chosen:
            figures = per_period(counts[(name, "short")], counts[(name, "long")], periods)
            wave = read_wrdata(folder / name / "long" / "wave.dat",
                               [f"v({node})" for node in SAVED])
            wave = {"time": wave["time"], **{key: wave[f"v({node})"]
                                            for key, node in zip(NAMES, SAVED)}}
            shares = edge_shares(wave["time"], {"bridge": [wave["outp"], wave["outn"]],
                                                "comparator": [wave["cmpp"], wave["cmpn"]],
                                                "carrier": [wave["clk"]]}, vdd, SHORT, LONG)
            figures.update({f"near_{kind}": value for kind, value in shares.items()})
            for key, value in figures.items():
                lines.append(f"{name}_{key} = {value:.4g}")
            table.append((name, figures))
        for cell, total in sorted(device_counts(netlist_text).items()):
            for letter, count in sorted(total.items()):
                lines.append(f"devices_{cell}_{letter} = {count}")

        columns = ["timepoints", "accepted", "rejected", "iterations", "equations", "cpu_s",
                   "near_bridge", "near_comparator", "near_carrier", "near_between"]
        report = ["| variant | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
        for name, figures in table:
            report.append(f"| {name} | " + " | ".join(f"{figures[c]:.4g}" for c in columns) + " |")
        (folder / "profile.md").write_text("\n".join(report) + "\n")
    except (MeasurementError, OSError, ValueError) as error:
        print(f"profile: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
