#!/usr/bin/env python3
# ==============================================================================
# sequencer_compare.py: rd_sequencer cells against the RTL, period by period
# ==============================================================================
"""Post script of the sequencer deck. Reads the stimulus from the deck's own
sources, replays it on rtl/rd_sequencer.sv in Icarus, and compares the outputs
that the deck sampled once a carrier period with those of the RTL.

    python3 benches/blocks/sequencer_compare.py [RUN_FOLDER]

RUN_FOLDER defaults to $SIGNOFF_DIR and must hold sequencer_samples.txt and
the deck's ngspice log, run.log."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from rdmeas.runlog import check_log  # noqa: E402
from rdmeas.waveform import MeasurementError  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "sequencer.sp"
RTL = ROOT / "rtl" / "rd_sequencer.sv"
SAMPLES = "sequencer_samples.txt"

INPUTS = ("EN", "TEST", "CLKBAD")
OUTPUTS = ("ON", "BEN", "RST", "MUTE", "SEN")
PERIOD_NS = 2500.0
LOW_SHARE = 0.2         # of VDD, below which a sample reads 0
HIGH_SHARE = 0.8        # of VDD, above which a sample reads 1
TIMEOUT_S = 120

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class CompareError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Stimulus from the deck
# ------------------------------------------------------------------------------
def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise CompareError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def level(text):
    """Logic level of a source value, which is 0 or {vdd} in the deck."""
    value = text.strip().lower()
    if value == "0":
        return 0
    if value == "{vdd}":
        return 1
    raise CompareError(f"a source value must be 0 or {{vdd}}, not {text!r}")


def read_sources(deck_text):
    """{node: (kind, arguments)} of the deck's PWL and PULSE voltage sources."""
    lines = []
    for raw in deck_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    sources = {}
    for line in lines:
        match = re.match(r"\s*V\w+\s+(\S+)\s+0\s+(PWL|PULSE)\s*\((.*)\)\s*$", line, re.IGNORECASE)
        if match:
            sources[match.group(1)] = (match.group(2).upper(), match.group(3).split())
    return sources


def pwl_transitions(arguments):
    """(initial level, [(mid-edge time in ns, new level)]) of a PWL."""
    if len(arguments) % 2 or len(arguments) < 2:
        raise CompareError(f"a PWL needs time and value pairs: {' '.join(arguments)}")
    points = [(spice_number(arguments[i]) * 1e9, level(arguments[i + 1]))
              for i in range(0, len(arguments), 2)]
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise CompareError("PWL times must rise")
    events = [((earlier[0] + later[0]) / 2, later[1])
              for earlier, later in zip(points, points[1:]) if later[1] != earlier[1]]
    return points[0][1], events


def level_at(initial, events, time_ns):
    value = initial
    for when, new in events:
        if when <= time_ns:
            value = new
    return value


def clock_edges(pulse, run, stop_ns):
    """Mid-edge times of CLK = clkfree while clkrun is high."""
    if len(pulse) != 7 or level(pulse[0]) != 0 or level(pulse[1]) != 1:
        raise CompareError("clkfree must be PULSE(0 {vdd} TD TR TF PW PER)")
    delay, rise, fall, width, period = (spice_number(value) * 1e9 for value in pulse[2:])
    run_initial, run_events = run
    edges = []
    start = delay
    while start < stop_ns:
        rising = start + rise / 2
        falling = start + rise + width + fall / 2
        if level_at(run_initial, run_events, start) and level_at(run_initial, run_events, falling):
            edges += [(rising, 1), (falling, 0)]
        elif level_at(run_initial, run_events, start) != level_at(run_initial, run_events, falling):
            raise CompareError(f"clkrun changes while clkfree is high near {start:.0f} ns")
        start += period
    return edges


def read_stimulus(deck_text, stop_ns):
    sources = read_sources(deck_text)
    for node in (*INPUTS, "clkfree", "clkrun"):
        if node not in sources:
            raise CompareError(f"the deck has no source on {node}")
    stimulus = {}
    for node in INPUTS:
        kind, arguments = sources[node]
        if kind != "PWL":
            raise CompareError(f"{node} must be a PWL")
        stimulus[node] = pwl_transitions(arguments)
    if sources["clkrun"][0] != "PWL" or sources["clkfree"][0] != "PULSE":
        raise CompareError("clkrun must be a PWL and clkfree a PULSE")
    stimulus["CLK"] = (0, clock_edges(sources["clkfree"][1], pwl_transitions(sources["clkrun"][1]), stop_ns))
    return stimulus


# ------------------------------------------------------------------------------
# Samples of the deck
# ------------------------------------------------------------------------------
def read_spice_samples(text):
    """[(time in ns, {name: level})] from the deck's wrdata file, with VDD
    setting the thresholds; a level between them reads x."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise CompareError("the sample file is empty")
    header = [re.sub(r"^v\((.*)\)$", r"\1", name, flags=re.IGNORECASE).upper() for name in rows[0]]
    needed = ("VDD", *INPUTS, *OUTPUTS)
    if header[0].lower() != "time" or any(name not in header for name in needed):
        raise CompareError(f"the sample file's columns are {rows[0]}")
    samples = []
    for row in rows[1:]:
        if len(row) != len(header):
            raise CompareError(f"garbled sample row: {' '.join(row)}")
        try:
            values = dict(zip(header, map(float, row)))
        except ValueError as error:
            raise CompareError(f"garbled sample row: {' '.join(row)}") from error
        vdd = values["VDD"]
        if vdd <= 0:
            raise CompareError(f"VDD is {vdd} V at {values['TIME']} s")
        levels = {}
        for name in (*INPUTS, *OUTPUTS):
            share = values[name] / vdd
            levels[name] = "1" if share > HIGH_SHARE else "0" if share < LOW_SHARE else "x"
        samples.append((values["TIME"] * 1e9, levels))
    if len(samples) < 2:
        raise CompareError("fewer than two samples")
    return samples


# ------------------------------------------------------------------------------
# RTL in Icarus
# ------------------------------------------------------------------------------
def write_testbench(stimulus, sample_count):
    events = sorted((when, name, value) for name, (_, changes) in stimulus.items()
                    for when, value in changes)
    lines = ["`timescale 1ns / 1ps", "", "module sequencer_tb;",
             "  logic EN, TEST, CLK, CLKBAD, ON, BEN, RST, MUTE, SEN;", "",
             "  rd_sequencer dut (.*);", "", "  initial begin"]
    lines += [f"    {name} = 1'b{stimulus[name][0]};" for name in (*INPUTS, "CLK")]
    now = 0.0
    for when, name, value in events:
        lines.append(f"    #{when - now:.3f} {name} = 1'b{value};")
        now = when
    lines += ["  end", "", "  initial begin",
              f"    for (int k = 0; k < {sample_count}; k++) begin",
              '      $display("sample %0d %b %b %b %b %b", k, ON, BEN, RST, MUTE, SEN);',
              f"      #{PERIOD_NS:.3f};",
              "    end", '    $display("done");', "    $finish;", "  end", "", "endmodule", ""]
    return "\n".join(lines)


def read_rtl_samples(text, sample_count):
    samples = {}
    finished = False
    for line in text.splitlines():
        fields = line.split()
        if fields == ["done"]:
            finished = True
        elif fields and fields[0] == "sample":
            if len(fields) != 2 + len(OUTPUTS) or not fields[1].isdigit():
                raise CompareError(f"garbled RTL sample: {line!r}")
            samples[int(fields[1])] = dict(zip(OUTPUTS, (value.lower() for value in fields[2:])))
    if not finished or len(samples) != sample_count:
        raise CompareError(f"the RTL run gave {len(samples)} of {sample_count} samples")
    return [samples[k] for k in range(sample_count)]


def simulate_rtl(folder, stimulus, sample_count):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise CompareError("Icarus Verilog (iverilog, vvp) is not installed")
    testbench = folder / "sequencer_tb.sv"
    testbench.write_text(write_testbench(stimulus, sample_count))
    image = folder / "sequencer_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(testbench)],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.returncode != 0:
        raise CompareError("iverilog failed:\n" + compiled.stdout + compiled.stderr)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / "sequencer_rtl.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise CompareError("vvp failed:\n" + run.stderr)
    return read_rtl_samples(run.stdout, sample_count)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def check_inputs(spice_samples, stimulus):
    """The deck's sampled inputs must agree with the stimulus read from it."""
    for time_ns, levels in spice_samples:
        for name in INPUTS:
            initial, events = stimulus[name]
            expected = str(level_at(initial, events, time_ns))
            if levels[name] != expected:
                raise CompareError(f"{name} reads {levels[name]} at {time_ns:.0f} ns in the deck, "
                                   f"{expected} in the stimulus")


def differences(spice_samples, rtl_samples, first=1):
    """[(period, output, cells, rtl)] for every sample from period first on.
    Sample 0 is the operating point, ahead of any clock edge."""
    if len(spice_samples) != len(rtl_samples):
        raise CompareError(f"{len(spice_samples)} samples from the deck, {len(rtl_samples)} from the RTL")
    found = []
    for period in range(first, len(spice_samples)):
        for name in OUTPUTS:
            cells = spice_samples[period][1][name]
            rtl = rtl_samples[period][name]
            if cells != rtl:
                found.append((period, name, cells, rtl))
    return found


def mute_release_periods(samples, first=1):
    """Periods from the first sample with EN high to the first with MUTE low."""
    enabled = next((k for k in range(first, len(samples)) if samples[k][1]["EN"] == "1"), None)
    if enabled is None:
        raise CompareError("EN never rises")
    released = next((k for k in range(enabled, len(samples)) if samples[k][1]["MUTE"] == "0"), None)
    if released is None:
        raise CompareError("MUTE never falls after EN rises")
    return released - enabled


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_log(folder / "run.log")
        sample_file = folder / SAMPLES
        if not sample_file.exists():
            raise CompareError(f"{sample_file} is missing")
        spice_samples = read_spice_samples(sample_file.read_text())
        for k, (time_ns, _) in enumerate(spice_samples):
            if abs(time_ns - k * PERIOD_NS) > 1.0:
                raise CompareError(f"sample {k} is at {time_ns:.1f} ns, off the {PERIOD_NS:.0f} ns grid")
        stimulus = read_stimulus(DECK.read_text(), spice_samples[-1][0])
        check_inputs(spice_samples, stimulus)
        rtl_samples = simulate_rtl(folder, stimulus, len(spice_samples))
        found = differences(spice_samples, rtl_samples)
        release = mute_release_periods(spice_samples)
    except (CompareError, MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sequencer_compare: {error}", file=sys.stderr)
        return 1

    for period, name, cells, rtl in found:
        print(f"differs: period {period} {name} cells {cells} rtl {rtl}")
    print(f"periods_compared = {len(spice_samples) - 1}")
    print(f"mismatches = {len(found)}")
    print(f"mute_release_periods = {release}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
