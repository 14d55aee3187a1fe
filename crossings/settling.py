#!/usr/bin/env python3
# ==============================================================================
# settling.py: whole-circuit windows against a later window
# ==============================================================================
"""Command bench of crossings/settling.toml (make settling), outside CI.

Runs a whole-circuit deck twice as long as the bench does and prints each
figure over the bench's own window and over the window that follows it.

    python3 crossings/settling.py idle|fullscale|tone4k
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rdmeas import post, power, spectrum, window  # noqa: E402
from rdmeas.waveform import MeasurementError, read_wrdata  # noqa: E402
from rdmodel.blocks import run_deck, with_includes  # noqa: E402

TRAN = re.compile(r"^tran\s+(\S+)\s+(\d+(?:\.\d+)?)u\s*$", re.MULTILINE)
TRAN_PARAM = re.compile(r"^tran\s+\S+\s+\$&(\w+)\s*$", re.MULTILINE)
RLOAD = post.RLOAD

# A run twice as long as its bench, as long as testpin at fast_cold and more
RUN_MINUTES = 90


def held_input(text):
    """The deck with its overload step taken out, so that the input holds
    through both windows of a longer run."""
    return re.sub(r"\bover_dc=\{[^}]*\}|\bover_dc=\S+", "over_dc=0", text)


def longer_deck(text, factor=2):
    """The deck with its transient run made factor times as long.

    The stop is a number of us on the tran line, or a .csparam that the tran
    line reads as $&NAME."""
    found = TRAN.findall(text)
    named = TRAN_PARAM.findall(text)
    if len(found) + len(named) != 1:
        raise MeasurementError("the deck needs one 'tran STEP STOPu' or 'tran STEP $&NAME' line")
    if found:
        step, stop = found[0]
        return TRAN.sub(f"tran {step} {float(stop) * factor:g}u", text)
    param = re.compile(rf"^\.csparam\s+{named[0]}=\{{(.+)\}}\s*$", re.MULTILINE)
    if len(param.findall(text)) != 1:
        raise MeasurementError(f"the deck needs one '.csparam {named[0]}={{...}}' line")
    return param.sub(lambda match: f".csparam {named[0]}={{{factor}*({match.group(1)})}}", text)


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------
def period_windows(wave, vdd, periods):
    """The bench's window of whole carrier periods and the one that follows it."""
    _, _, edges, t0, t1, count = post.settled_window(wave, vdd, periods)
    later = window.period_window(edges, t1, periods=periods)
    return (t0, t1), later[:2]


def idle_figures(wave, t0, t1):
    time = wave["time"]
    return {"offset_mv": window.mean_over(time, wave["vdiff"], t0, t1) * 1e3,
            "idd_ua": window.mean_over(time, wave["idd"] + wave["ipdd"], t0, t1) * 1e6}


def fullscale_figures(wave, t0, t1):
    time = wave["time"]
    vin = window.mean_over(time, wave["vin"], t0, t1)
    load = window.mean_over(time, wave["iload"] ** 2 * RLOAD, t0, t1)
    supply = window.mean_over(time, wave["pdd"], t0, t1)
    return {"gain": window.mean_over(time, wave["vdiff"], t0, t1) / vin,
            "efficiency_pct": power.efficiency(load, supply)}


def tone_figures(wave, t0, frequency=4e3):
    time = wave["time"]
    gain = spectrum.gain(time, wave["vin"], wave["vdiff"], frequency, t0)
    return {"gain_db": 20 * float(np.log10(abs(gain))),
            "thd_pct": 100 * spectrum.thd(time, wave["iload"], frequency, t0)}


def compare(first, later):
    """name = value lines of both windows and their difference."""
    if set(first) != set(later):
        raise MeasurementError("the two windows measured different figures")
    lines = []
    for name in first:
        lines.append(f"{name}_first = {first[name]:.4f}")
        lines.append(f"{name}_later = {later[name]:.4f}")
        lines.append(f"{name}_change = {later[name] - first[name]:.4f}")
    return lines


def measure(bench, folder, vdd):
    if bench == "idle":
        wave = read_wrdata(folder / "wave.dat", ["vdiff", "iload", "idd", "ipdd", "mute", "clk",
                                                 "en"])
        first, later = period_windows(wave, vdd, 40)
        return compare(idle_figures(wave, *first), idle_figures(wave, *later))
    if bench == "fullscale":
        wave = read_wrdata(folder / "wave.dat", ["vdiff", "vin", "iload", "pdd", "mute", "clk",
                                                 "en"])
        first, later = period_windows(wave, vdd, 40)
        return compare(fullscale_figures(wave, *first), fullscale_figures(wave, *later))
    if bench == "tone4k":
        wave = read_wrdata(folder / "wave.dat", ["vdiff", "vin", "iload", "mute", "clk", "en"])
        t_en = post.enable_time(wave, vdd)
        t0 = post.mute_release(wave, vdd, t_en) + post.SETTLE_AFTER_MUTE
        return compare(tone_figures(wave, t0), tone_figures(wave, t0 + 1 / 4e3))
    raise MeasurementError(f"no settling run for {bench}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("idle", "fullscale", "tone4k"):
        print("usage: python3 crossings/settling.py idle|fullscale|tone4k", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise MeasurementError(f"{name} is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        text = longer_deck(held_input(text))
        run_deck(with_includes(text, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]),
                 folder, "run_long", minutes=RUN_MINUTES)
        lines = measure(bench, folder, float(os.environ["SIGNOFF_VDD"]))
    except (MeasurementError, OSError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
