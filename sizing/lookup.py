#!/usr/bin/env python3
# ==============================================================================
# lookup.py: read the gm/ID tables at a chosen inversion level
# ==============================================================================
"""Example: python3 sizing/lookup.py nfet_01v8_lvt 1.0 15 --current 10e-6"""
import argparse
import csv
from pathlib import Path

TABLES = Path(__file__).resolve().parent.parent / "build" / "sizing"


def load(name="gmid.csv"):
    path = TABLES / name
    if not path.exists():
        raise FileNotFoundError(f"{path} missing: run make sizing")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def at_gm_id(device, length, gm_id, corner="tt", rows=None):
    """Interpolate the sweep of one device and length at a gm/ID on its falling side."""
    rows = rows if rows is not None else load()
    sweep = [r for r in rows if r["device"] == device and r["corner"] == corner
             and abs(float(r["l_um"]) - length) < 1e-9]
    if not sweep:
        raise KeyError(f"no sweep for {device} L={length} at {corner}")
    sweep.sort(key=lambda r: float(r["vgs"]))
    keys = ("vgs", "id_w_ua_um", "gm_gds", "ft_mhz", "vth")
    for low, high in zip(sweep, sweep[1:]):
        g0, g1 = float(low["gm_id"]), float(high["gm_id"])
        if (g0 - gm_id) * (g1 - gm_id) <= 0 and g0 != g1:
            frac = (gm_id - g0) / (g1 - g0)
            return {k: float(low[k]) + frac * (float(high[k]) - float(low[k])) for k in keys}
    raise ValueError(f"gm/ID {gm_id} outside the sweep of {device} L={length}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("device")
    parser.add_argument("length", type=float)
    parser.add_argument("gm_id", type=float)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--current", type=float, help="drain current in A, to get a width")
    args = parser.parse_args()
    point = at_gm_id(args.device, args.length, args.gm_id, args.corner)
    for key, value in point.items():
        print(f"{key:12s} {value:10.4g}")
    if args.current:
        width = args.current * 1e6 / point["id_w_ua_um"]
        print(f"{'width_um':12s} {width:10.4g}")
        print(f"{'gm_us':12s} {args.gm_id * args.current * 1e6:10.4g}")


if __name__ == "__main__":
    main()
