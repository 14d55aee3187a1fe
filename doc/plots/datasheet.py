#!/usr/bin/env python3
# ==============================================================================
# datasheet.py: typical characteristics curves of the datasheet
# ==============================================================================
"""Usage: datasheet.py [--sweep] [--jobs N] [--runs DIR] [--out DIR] [--only NAME,...]
                    [--thd CSV] [--gain CSV] [--origin TEXT]

--sweep runs the missing signoff sims first, at most N at a time. Each curve
is drawn from the runs found under DIR (build/datasheet), and its caption
names the runs, the commit they ran on and the netlist of rd_integrator."""
import argparse
import csv
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rdmeas import post, power, window                      # noqa: E402
from rdmeas.waveform import MeasurementError, read_wrdata   # noqa: E402

CONFIG = "signoff/ridgedrive.toml"
LIMITS = ROOT / "signoff/ridgedrive.limits.toml"

EFFICIENCY_LEVELS  = (0.05, 0.1, 0.2, 0.3, 0.35)
EFFICIENCY_CORNERS = ("slow_hot", "tt")
OFFSET_CORNERS     = ("tt", "slow_hot")
OFFSET_SAMPLES     = 30
SEQUENCE_CORNER    = "tt"
IBIAS              = 5e-6        # the bench draws IBIAS from the VDD pin

WIDTH_IN  = 6.4                  # 640 x 400 px at 100 dpi
HEIGHT_IN = 4.0
DPI       = 100

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def level_tag(level):
    return f"{level:g}".replace(".", "p").replace("-", "m")


def fullscale_name(corner, level):
    return f"fullscale_{corner}_{level_tag(level)}"


def wanted_runs():
    """Every signoff sim the curves read, as (folder name, arguments)."""
    runs = []
    for corner in EFFICIENCY_CORNERS:
        for level in EFFICIENCY_LEVELS:
            runs.append((fullscale_name(corner, level),
                         ["fullscale", "--corner", corner, "--at", f"sig_dc={level:g}"]))
    for corner in OFFSET_CORNERS:
        runs.append((f"offset_mc_{corner}",
                     ["offset_mc", "--corner", corner, "--samples", str(OFFSET_SAMPLES)]))
    runs.append((f"idle_{SEQUENCE_CORNER}", ["idle", "--corner", SEQUENCE_CORNER]))
    return runs


def run_complete(folder):
    """A run is there once every table or figure its curve reads is there."""
    name = folder.name
    try:
        if name.startswith("offset_mc_"):
            return len(offset_samples(folder, name[len("offset_mc_"):])) == OFFSET_SAMPLES
        return len(list(folder.glob("spec/*/*/wave.dat"))) == 1
    except MeasurementError:
        return False


def source_state():
    """Commit of the tree and whether its tracked design files differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                              "cells", "benches", "layout", "signoff", "rdmeas"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    return commit, bool(changed)


def run_one(runs_dir, name, arguments):
    folder = runs_dir / name
    commit, changed = source_state()
    # signoff sim spreads samples over every core unless told otherwise
    command = ["signoff", "sim", CONFIG, *arguments, "-j", "1", "--out", str(folder)]
    record = {"command": " ".join(command), "commit": commit, "local_changes": changed}
    (runs_dir / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    with open(runs_dir / f"{name}.log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    record["exit"] = status
    (runs_dir / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    return name, status, run_complete(folder)


def sweep(runs_dir, jobs):
    """Run every missing sim. A run whose post rejects a level below full scale
    still counts when its tables are complete, since the curves read the tables."""
    runs_dir.mkdir(parents=True, exist_ok=True)
    missing = [(n, a) for n, a in wanted_runs() if not run_complete(runs_dir / n)]
    failed = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, status, complete in pool.map(lambda run: run_one(runs_dir, *run), missing):
            print(f"{name}: exit {status}, {'complete' if complete else 'incomplete'}")
            if not complete:
                failed.append(name)
    if failed:
        raise MeasurementError(f"runs without their tables: {', '.join(failed)}")


def run_netlist(folder):
    """What one run simulated, from the cells file signoff writes beside its deck."""
    found = sorted(folder.glob("spec/*/*/cells.spice"))
    if not found:
        raise MeasurementError(f"{folder}: no cells.spice, so its netlist is not known")
    included, extracted = [], []
    for line in found[0].read_text().splitlines()[1:]:
        if line.startswith(".include"):
            path = Path(line.split(None, 1)[1].strip().strip('"'))
            where = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
            included.append(f"{path.stem} from {where}")
        elif line.startswith("* ") and line.endswith(", extracted by Magic"):
            extracted.append(line[2:-len(", extracted by Magic")])
    parts = [f"{name} extracted" for name in extracted] + included
    return ", ".join(parts + ["other blocks schematic" if parts else "every block schematic"])


def provenance(folder):
    """Commit and netlist of one run, for the caption."""
    record = folder.parent / f"{folder.name}.json"
    if not record.is_file():
        raise MeasurementError(f"{record} is missing, so the run's commit is not known")
    entry = json.loads(record.read_text())
    commit = entry["commit"] + (" with local changes" if entry["local_changes"] else "")
    return commit, run_netlist(folder)


def short_names(names):
    """fullscale_tt_0p1 and fullscale_tt_0p2 as fullscale_tt_{0p1,0p2}."""
    if len(names) == 1:
        return names[0]
    stem = os.path.commonprefix(names)
    stem = stem[:stem.rfind("_") + 1] if "_" in stem else stem
    return stem + "{" + ",".join(n[len(stem):] for n in names) + "}"


def caption(folders, what):
    """One clause for each set of runs that share a commit and a netlist."""
    groups = {}
    for folder in folders:
        groups.setdefault(provenance(folder), []).append(folder.name)
    common = folders[0].parent
    where = common.relative_to(ROOT) if common.is_relative_to(ROOT) else common
    clauses = [f"{short_names(names)} on commit {commit}, {netlist}"
               for (commit, netlist), names in groups.items()]
    return f"{what}. Runs in {where}: " + "; ".join(clauses) + "."


def corner_entry(corner):
    table = tomllib.loads(LIMITS.read_text())
    for entry in table.get("corner", []):
        if entry["name"] == corner:
            return entry
    raise MeasurementError(f"corner {corner} is not in {LIMITS.name}")


def corner_vdd(corner):
    return float(corner_entry(corner)["vdd"])


def corner_label(corner):
    entry = corner_entry(corner)
    return f"{corner} ({entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C)"


def run_figures(path):
    """The name = number lines of a run log or post log."""
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as err:
                raise MeasurementError(f"{path}: unparsed figure line {line!r}") from err
    return figures


def left_out(folder):
    print(f"datasheet: {folder.name} is not complete and is left out of its curve", file=sys.stderr)


def single_run_dir(folder, bench):
    found = sorted(folder.glob(f"spec/{bench}/*/wave.dat"))
    if len(found) != 1:
        raise MeasurementError(f"{folder}: {len(found)} {bench} runs, one expected")
    return found[0].parent


# ------------------------------------------------------------------------------
# Figures from the tables
# ------------------------------------------------------------------------------
def fullscale_point(run_dir, vdd):
    """Input, load power and efficiency over fullscale's own 40-period window."""
    names = ["vdiff", "vin", "iload", "pdd", "mute", "clk", "en"]
    wave = read_wrdata(run_dir / "wave.dat", names)
    time = wave["time"]
    _, _, _, t0, t1, _ = post.settled_window(wave, vdd, 40)
    vin = window.mean_over(time, wave["vin"], t0, t1)
    load = window.mean_over(time, wave["iload"] ** 2 * post.RLOAD, t0, t1)
    supply = window.mean_over(time, wave["pdd"], t0, t1)
    point = {"vin_v": vin, "load_mw": load * 1e3, "supply_mw": supply * 1e3,
             "efficiency_pct": power.efficiency(load, supply),
             "shutdown_ua": shutdown_current(wave, vdd) * 1e6}

    # The post prints efficiency_pct at full scale only; where it did, the two must agree.
    post_log = run_dir / "post.log"
    if post_log.is_file():
        printed = run_figures(post_log).get("efficiency_pct")
        if printed is not None and abs(printed - point["efficiency_pct"]) > 0.01:
            raise MeasurementError(f"{run_dir}: post printed {printed}%, the table gives "
                                   f"{point['efficiency_pct']:.3f}%")
    return point


def shutdown_current(wave, vdd, settle=1e-6, guard=0.5e-6):
    """Supply current with EN low, from the record ahead of EN rising, less IBIAS."""
    time = wave["time"]
    t_en = post.enable_time(wave, vdd)
    if t_en - guard <= settle:
        raise MeasurementError("EN rises before the shutdown record settles")
    if "idd" in wave:
        supply = wave["idd"] + wave["ipdd"]
    else:
        # fullscale writes supply power only; both supplies sit at vdd within a 1 ohm drop
        supply = wave["pdd"] / vdd
    total = window.mean_over(time, supply, settle, t_en - guard)
    return total - IBIAS


def offset_samples(folder, corner, bench="offset_mc", figure="vout_offset_mv"):
    """Each mismatch sample's figure at one corner, in sample order."""
    runs = list(folder.glob(f"spec/{bench}/{corner}_sample_*"))
    if not runs:
        raise MeasurementError(f"{folder}: no {bench} samples at {corner}")
    values = {}
    for run in runs:
        try:
            number = int(run.name[len(corner) + len("_sample_"):])
        except ValueError as err:
            raise MeasurementError(f"{run}: not a sample folder") from err
        figures = run_figures(run / "run.log")
        if figure not in figures:
            raise MeasurementError(f"{run}: no {figure} line")
        values[number] = figures[figure]
    return np.array([values[k] for k in sorted(values)])


def read_columns(path, columns, text=()):
    """A small CSV with a header row, every named column present."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasurementError(f"{path} has no rows")
    absent = [c for c in columns if c not in rows[0]]
    if absent:
        raise MeasurementError(f"{path}: columns {absent} not found")
    table = {}
    for column in columns:
        cells = [row[column] for row in rows]
        if column in text:
            if any(not c for c in cells):
                raise MeasurementError(f"{path}: empty {column}")
            table[column] = cells
            continue
        try:
            table[column] = np.array([float(c) for c in cells])
        except (TypeError, ValueError) as err:
            raise MeasurementError(f"{path}: unparsed {column} ({err})") from err
    return table


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9})
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI,
                                sharex=True, squeeze=False)
    return figure, axes[:, 0]


def finish(figure, note, png):
    import matplotlib.pyplot as plt
    note = f"{note} Made by doc/plots/datasheet.py."
    figure.text(0.01, 0.01, note, fontsize=6, ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    return png


def plot_efficiency(curves, note, png):
    """curves: {corner: [points]}, each point a dict of fullscale_point."""
    figure, (axis,) = new_figure()
    for corner, points in curves.items():
        points = sorted(points, key=lambda p: p["load_mw"])
        axis.plot([p["load_mw"] for p in points], [p["efficiency_pct"] for p in points],
                  marker="o", label=corner_label(corner))
    # The specification's 80% holds at full scale and slow_hot only, so it is a point, not a line.
    full_scale_mw = (4 * post.FULL_SCALE) ** 2 / post.RLOAD * 1e3
    axis.plot([full_scale_mw], [80], marker="^", color="grey", linestyle="none",
              label="80% min, full scale, slow_hot")
    axis.set_xscale("log")
    axis.xaxis.set_major_formatter(lambda value, _: f"{value:g}")
    axis.set_xlabel("Output power into 200 ohm + 2 mH (mW)")
    axis.set_ylabel("Efficiency (%)")
    axis.set_title("Efficiency against output power, steady DC input (transistors)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower right")
    return finish(figure, note, png)


def plot_offset_histogram(samples, note, png):
    """samples: {corner: array of bridge offsets in mV}."""
    figure, (axis,) = new_figure()
    stats = {c: (float(np.mean(v)), float(np.std(v, ddof=1))) for c, v in samples.items()}
    span = max([float(np.max(np.abs(v))) for v in samples.values()]
               + [abs(m) + 3 * s for m, s in stats.values()])
    edges = np.arange(-np.ceil(span + 1), np.ceil(span + 1) + 0.5, 1.0)
    tallest = 0
    for corner, values in samples.items():
        mean, sigma = stats[corner]
        counts, _, bars = axis.hist(values, bins=edges, histtype="step", linewidth=1.2,
                                    label=f"{corner_label(corner)}: mean {mean:.2f} mV, "
                                          f"sigma {sigma:.2f} mV, {len(values)} samples")
        tallest = max(tallest, counts.max())
        colour = bars[0].get_edgecolor()
        axis.axvline(mean, color=colour, linewidth=0.8)
        for side in (-3, 3):
            axis.axvline(mean + side * sigma, color=colour, linestyle="--", linewidth=0.8)
    axis.set_ylim(0, tallest * 1.45)
    axis.set_xlabel("Bridge offset, inputs shorted (mV); solid: mean, dashed: mean +- 3 sigma")
    axis.set_ylabel("Samples")
    axis.set_title("Bridge offset of the mismatch samples (offset_mc, transistors)")
    axis.legend(loc="upper left", fontsize=6)
    return finish(figure, note, png)


def plot_enable_sequence(wave, note, png, stop=100e-6):
    """EN, MUTE, BEN (or leg P where BEN is not written) and the receiver voltage."""
    time = wave["time"]
    shown = time <= stop
    figure, (logic, receiver) = new_figure(rows=2)
    traces = [("EN", wave["en"]), ("MUTE", wave["mute"])]
    traces.append(("BEN", wave["ben"]) if "ben" in wave else ("OUTP", wave["outp"]))
    for k, (label, signal) in enumerate(reversed(traces)):
        scale = max(float(np.max(signal[shown])), 1e-3)
        logic.plot(time[shown] * 1e6, 1.3 * k + signal[shown] / scale, linewidth=0.7)
        logic.text(-0.01 * stop * 1e6, 1.3 * k + 0.5, label, ha="right", va="center", fontsize=7)
    logic.set_yticks([])
    logic.set_title("Enable sequence, inputs shorted (transistors, idle)")
    volts = wave["iload"][shown] * post.RLOAD
    scale, unit = (1e3, "mV") if np.max(np.abs(volts)) >= 1e-3 else (1e6, "uV")
    receiver.plot(time[shown] * 1e6, volts * scale, linewidth=0.7)
    receiver.set_ylabel(f"Receiver, i x 200 ohm ({unit})")
    receiver.set_xlabel("Time (us)")
    receiver.grid(True, linewidth=0.3)
    return finish(figure, note, png)


def plot_thd(table, note, png):
    figure, (axis,) = new_figure()
    sources = sorted(set(table["source"]))
    for source in sources:
        pick = np.array([s == source for s in table["source"]])
        order = np.argsort(table["amplitude_pct"][pick])
        style = "o-" if source.startswith("model") else "s"
        axis.plot(table["amplitude_pct"][pick][order], table["thd_pct"][pick][order],
                  style, label=source)
    axis.set_yscale("log")
    axis.set_xlabel("Amplitude (% of full scale, 0.35 V peak)")
    axis.set_ylabel("THD (%)")
    axis.set_title("THD against amplitude")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    return finish(figure, note, png)


def plot_gain(table, note, png):
    figure, (axis,) = new_figure()
    order = np.argsort(table["frequency_hz"])
    axis.plot(table["frequency_hz"][order], table["gain_db"][order], marker=".")
    axis.set_xscale("log")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain, receiver over source (dB)")
    axis.set_title("Gain against frequency")
    axis.grid(True, which="both", linewidth=0.3)
    return finish(figure, note, png)


# ------------------------------------------------------------------------------
# Curves from the runs
# ------------------------------------------------------------------------------
def efficiency_curve(runs_dir, out_dir):
    curves, folders = {}, []
    for corner in EFFICIENCY_CORNERS:
        found = []
        for level in EFFICIENCY_LEVELS:
            folder = runs_dir / fullscale_name(corner, level)
            if run_complete(folder):
                found.append(folder)
            else:
                left_out(folder)
        if not found:
            continue
        vdd = corner_vdd(corner)
        curves[corner] = [fullscale_point(single_run_dir(f, "fullscale"), vdd) for f in found]
        folders += found
        for folder, point in zip(found, curves[corner]):
            print(f"{folder.name}: vin {point['vin_v']:.4f} V, load {point['load_mw']:.3f} mW, "
                  f"efficiency {point['efficiency_pct']:.2f}%, "
                  f"shutdown current {point['shutdown_ua']:.3f} uA ahead of EN, IBIAS excluded")
    if not curves:
        raise MeasurementError(f"no fullscale runs under {runs_dir}")
    levels = sorted({round(p["vin_v"], 3) for points in curves.values() for p in points})
    levels = ", ".join(f"{level:g}" for level in levels)
    note = caption(folders, f"fullscale with VSP - VSN = {levels} V, mean over 40 carrier periods")
    return plot_efficiency(curves, note, out_dir / "efficiency.png")


def offset_histogram(runs_dir, out_dir):
    samples, folders = {}, []
    for corner in OFFSET_CORNERS:
        folder = runs_dir / f"offset_mc_{corner}"
        if not run_complete(folder):
            left_out(folder)
            continue
        samples[corner] = offset_samples(folder, corner)
        folders.append(folder)
        values = samples[corner]
        print(f"{folder.name}: mean {np.mean(values):.3f} mV, sigma {np.std(values, ddof=1):.3f} mV, "
              f"{len(values)} samples")
    if not samples:
        raise MeasurementError(f"no offset_mc runs under {runs_dir}")
    note = caption(folders, f"offset_mc, {OFFSET_SAMPLES} fixed-seed samples a corner, "
                            "the same seeds at every corner")
    return plot_offset_histogram(samples, note, out_dir / "offset_histogram.png")


def enable_sequence(runs_dir, out_dir):
    folder = runs_dir / f"idle_{SEQUENCE_CORNER}"
    run_dir = single_run_dir(folder, "idle")
    names = ["vdiff", "outp", "iload", "idd", "ipdd", "mute", "clk", "intp", "intn", "en"]
    header = (run_dir / "wave.dat").read_text().split("\n", 1)[0].split()
    wave = read_wrdata(run_dir / "wave.dat", names + (["ben"] if "ben" in header else []))
    vdd = corner_vdd(SEQUENCE_CORNER)
    print(f"{folder.name}: shutdown current {shutdown_current(wave, vdd) * 1e6:.3f} uA "
          f"ahead of EN, IBIAS excluded")
    note = caption([folder], f"idle at {SEQUENCE_CORNER}")
    return plot_enable_sequence(wave, note, out_dir / "enable_sequence.png")


def thd_curve(path, out_dir, origin):
    table = read_columns(path, ["amplitude_pct", "thd_pct", "source"], text=("source",))
    return plot_thd(table, f"THD against amplitude, {origin}.", out_dir / "thd_amplitude.png")


def gain_curve(path, out_dir, origin):
    table = read_columns(path, ["frequency_hz", "gain_db"])
    return plot_gain(table, f"Gain against frequency, {origin}.", out_dir / "gain_frequency.png")


CURVES = {"efficiency": efficiency_curve, "offset": offset_histogram, "sequence": enable_sequence}


def main(argv):
    parser = argparse.ArgumentParser(usage=__doc__)
    parser.add_argument("--sweep", action="store_true")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--runs", type=Path, default=ROOT / "build/datasheet")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots")
    parser.add_argument("--thd", type=Path)
    parser.add_argument("--gain", type=Path)
    parser.add_argument("--origin", help="the run that wrote the --thd and --gain tables")
    parser.add_argument("--only", default=",".join(CURVES))
    args = parser.parse_args(argv[1:])
    try:
        if args.sweep:
            sweep(args.runs, args.jobs)
        made = []
        for name in args.only.split(","):
            if name not in CURVES:
                raise MeasurementError(f"no curve {name}; curves are {', '.join(CURVES)}")
            made.append(CURVES[name](args.runs, args.out))
        if (args.thd or args.gain) and not args.origin:
            raise MeasurementError("--thd and --gain need --origin, the run that wrote them")
        if args.thd:
            made.append(thd_curve(args.thd, args.out, args.origin))
        if args.gain:
            made.append(gain_curve(args.gain, args.out, args.origin))
    except MeasurementError as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    for png in made:
        print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
