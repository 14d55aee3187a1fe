#!/usr/bin/env python3
# ==============================================================================
# gmid.py: gm/ID, ron and inverter delay tables
# ==============================================================================
"""Sweeps the kit's own core devices in ngspice and writes build/sizing/*.csv.

Run: python3 sizing/gmid.py [--out build/sizing] [--jobs 4]
"""
import argparse
import csv
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import CORNERS, header, run_ngspice  # noqa: E402

DEVICES = {
    "nfet_01v8":     {"pol": +1, "lengths": [0.15, 0.5, 1.0, 2.0, 4.0]},
    "nfet_01v8_lvt": {"pol": +1, "lengths": [0.5, 1.0, 2.0, 4.0]},
    "pfet_01v8":     {"pol": -1, "lengths": [0.15, 0.5, 1.0, 2.0, 4.0]},
    "pfet_01v8_lvt": {"pol": -1, "lengths": [0.35, 0.5, 1.0, 2.0, 4.0]},
}
WIDTH = 5.0
VDS = 0.6
VGS_STEP = 0.01


# ------------------------------------------------------------------------------
# gm/ID sweep
# ------------------------------------------------------------------------------
def gmid_deck(device, length, corner):
    pol = DEVICES[device]["pol"]
    vdd = CORNERS[corner]["vdd"]
    inst = f"@m.xm1.msky130_fd_pr__{device}"
    return f"""gm/ID sweep {device} L={length} {corner}
{header(corner)}
XM1 d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 ad={WIDTH*0.29:.4f} as={WIDTH*0.29:.4f} pd={2*(WIDTH+0.29):.4f} ps={2*(WIDTH+0.29):.4f}
VD d 0 {pol*VDS}
VG g 0 0
.control
set num_threads=1
save {inst}[id] {inst}[gm] {inst}[gds] {inst}[cgg] {inst}[vth]
dc VG 0 {pol*vdd} {pol*VGS_STEP}
wrdata sweep.dat {inst}[id] {inst}[gm] {inst}[gds] {inst}[cgg] {inst}[vth]
.endc
.end
"""


def gmid_rows(args):
    device, length, corner = args
    work = run_ngspice(gmid_deck(device, length, corner))
    data = np.loadtxt(work / "sweep.dat")
    pol = DEVICES[device]["pol"]
    rows = []
    for rec in data:
        vgs = abs(rec[0])
        ident = abs(rec[1])
        gm, gds, cgg, vth = abs(rec[3]), abs(rec[5]), abs(rec[7]), abs(rec[9])
        if ident < 1e-12 or vgs < 0.05:
            continue
        rows.append({
            "device": device, "corner": corner, "l_um": length, "vgs": round(vgs, 4),
            "vds": VDS, "gm_id": gm / ident, "id_w_ua_um": ident / WIDTH * 1e6,
            "gm_gds": gm / gds if gds > 0 else math.inf,
            "ft_mhz": gm / (2 * math.pi * cgg) / 1e6 if cgg > 0 else 0.0,
            "vth": vth,
        })
    _ = pol
    return rows


# ------------------------------------------------------------------------------
# switch on-resistance
# ------------------------------------------------------------------------------
def ron_deck(device, corner):
    pol = DEVICES[device]["pol"]
    vdd = CORNERS[corner]["vdd"]
    return f"""ron {device} {corner}
{header(corner)}
XM1 d g s b sky130_fd_pr__{device} w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
VS s 0 {0 if pol > 0 else vdd}
VB b 0 {0 if pol > 0 else vdd}
VG g 0 {vdd if pol > 0 else 0}
VD d s {pol*0.05}
.control
set num_threads=1
op
print -i(VD)
.endc
.end
"""


def ron_rows(args):
    device, corner = args
    work = run_ngspice(ron_deck(device, corner))
    text = (work / "run.log").read_text()
    value = None
    for line in text.splitlines():
        if line.strip().startswith("-i(vd)"):
            value = abs(float(line.split("=")[1]))
    if value is None:
        raise RuntimeError(f"no current in {work}")
    return [{"device": device, "corner": corner, "ron_ohm_um": 0.05 / value * 10.0}]


# ------------------------------------------------------------------------------
# inverter delay against fanout
# ------------------------------------------------------------------------------
FANOUTS = [1, 2, 4, 6, 8]


def inverter_deck(corner, fanout):
    vdd = CORNERS[corner]["vdd"]
    inv = ("sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
           "sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    loads = "\n".join(
        f"XLP{k} o{k} y vdd vdd {inv[0]}\nXLN{k} o{k} y 0 0 {inv[1]}" for k in range(fanout))
    return f"""inverter delay {corner} FO{fanout}
{header(corner)}
VDD vdd 0 {vdd}
VIN in 0 pulse(0 {vdd} 1n 40p 40p 4n 10n)
XDP a in vdd vdd {inv[0]}
XDN a in 0 0 {inv[1]}
XP y a vdd vdd {inv[0]}
XN y a 0 0 {inv[1]}
{loads}
.control
set num_threads=1
tran 2p 12n
meas tran tphl trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
meas tran tplh trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
echo "tphl_ps = $&tphl" > delay.txt
echo "tplh_ps = $&tplh" >> delay.txt
.endc
.end
"""


def inverter_rows(args):
    corner, fanout = args
    work = run_ngspice(inverter_deck(corner, fanout))
    found = {}
    for line in (work / "delay.txt").read_text().splitlines():
        key, value = line.split("=")
        found[key.strip()] = float(value) * 1e12
    if len(found) != 2:
        raise RuntimeError(f"delay not measured in {work}")
    return [{"corner": corner, "fanout": fanout, "wn_um": 1.0, "wp_um": 2.0,
             "tphl_ps": found["tphl_ps"], "tplh_ps": found["tplh_ps"]}]


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0].keys()))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    gmid_jobs = [(d, length, c) for d, spec in DEVICES.items()
                 for length in spec["lengths"] for c in CORNERS]
    ron_jobs = [(d, c) for d in DEVICES if not d.endswith("lvt") for c in CORNERS]
    inv_jobs = [(c, f) for c in CORNERS for f in FANOUTS]
    with ProcessPoolExecutor(args.jobs) as pool:
        gmid = [r for rows in pool.map(gmid_rows, gmid_jobs) for r in rows]
        ron = [r for rows in pool.map(ron_rows, ron_jobs) for r in rows]
        inv = [r for rows in pool.map(inverter_rows, inv_jobs) for r in rows]
    write_csv(out / "gmid.csv", gmid)
    write_csv(out / "ron.csv", ron)
    write_csv(out / "inverter_delay.csv", inv)
    print(f"gmid rows = {len(gmid)}, ron rows = {len(ron)}, inverter rows = {len(inv)}")


if __name__ == "__main__":
    main()
