#!/usr/bin/env python3
# ==============================================================================
# loop_ac.py: averaged loop gain with the OTA's transistor response
# ==============================================================================
"""Command bench. Simulates rd_integrator in AC with the bridge as its averaged
model (gain VDD/Vtri a leg), measures the delay of one PWM comparator and bridge
leg in a transient, and prints the phase margin of the loop with that delay."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rdmeas import loop, window  # noqa: E402
from rdmeas.waveform import MeasurementError, read_wrdata  # noqa: E402

TRIANGLE_SHARE = 0.3    # Vtri / VDD

AC_DECK = """loop_ac averaged loop
.include {header}
.include {netlist}
VDD   vdd  0 {vdd}
VCMS  vcms 0 {half}
VON   on   0 {vdd}
VMUTE mute 0 0
VRST  rst  0 0
IBIAS vdd  ibias 5u
RSP vcms inp 10k
RSN vcms inn 10k
BFP fbpd 0 V = max(0, min({vdd}, {half} + {gain}*(v(intp) - {half})))
BFN fbnd 0 V = max(0, min({vdd}, {half} + {gain}*(v(intn) - {half})))
VIP fbpd fbp dc 0 ac 0.5
VIN fbnd fbn dc 0 ac 0.5 180
XBIAS ibias on ibota ibcar ibcmp1 ibcmp2 ibsns vdd 0 rd_bias
* carrier ladder taps for the overload clamps, through their own resistance
VCLH  clamph_s 0 {{0.675*{vdd}}}
RCLH  clamph_s clamph 86k
VCLL  clampl_s 0 {{0.325*{vdd}}}
RCLL  clampl_s clampl 86k
XDUT inp inn fbp fbn intp intn vcms clamph clampl mute rst ibota on vdd 0 rd_integrator
XCMPP intp vcms cmpp ibcmp1 on vdd 0 rd_pwm_comparator
XCMPN intn vcms cmpn ibcmp2 on vdd 0 rd_pwm_comparator
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 40 100 100meg
let loop = -(v(fbpd) - v(fbnd))/(v(fbp) - v(fbn))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.dat loop_re loop_im
.endc
.end
"""

DELAY_DECK = """loop_ac modulator delay
.include {header}
.include {netlist}
.include {root}/cells/rd_bridge_leg.spice
VDD   vdd  0 {vdd}
VON   on   0 {vdd}
VBEN  ben  0 {vdd}
IBIAS vdd  ibias 5u
VMID  mid  0 {half}
VTRI  trisrc 0 pwl(0 {low} 1.25u {high} 2.5u {low} 3.75u {high} 5u {low} 6.25u {high} 7.5u {low})
RTRI  trisrc tri 1k
XBIAS ibias on ibota ibcar ibcmp1 ibcmp2 ibsns vdd 0 rd_bias
XCMP  mid tri cmp ibcmp1 on vdd 0 rd_pwm_comparator
XLEG  cmp out ben vdd 0 vdd 0 rd_bridge_leg
RLD   out ld 200
LLD   ld mid 2m
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1n 7.5u
let tri = v(tri)
let out = v(out)
wrdata delay.dat tri out
.endc
.end
"""


def run(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise MeasurementError(f"ngspice failed on {name}: see {name}.log")


def modulator_delay(folder, vdd):
    """Mean delay from the triangle crossing mid-supply to the leg output crossing it.

    The output is high while the triangle is below the comparator's INP, so a
    falling triangle crossing starts a rising output edge and the other way round.
    """
    wave = read_wrdata(folder / "delay.dat", ["tri", "out"])
    time = wave["time"]
    half = vdd / 2
    delays = []
    for tri_rising in (True, False):
        starts = window.crossings(time, wave["tri"], half, rising=tri_rising)
        ends = window.crossings(time, wave["out"], half, rising=not tri_rising)
        for start in starts[1:]:
            later = ends[ends > start]
            if len(later) == 0:
                raise MeasurementError("the leg output does not follow the triangle")
            delays.append(later[0] - start)
    if len(delays) < 2:
        raise MeasurementError("too few triangle crossings to measure the delay")
    return float(np.mean(delays))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as err:
        print(f"loop_ac: {err} is not set", file=sys.stderr)
        return 2
    half = vdd / 2
    values = dict(header=header, netlist=netlist, root=ROOT, vdd=vdd, half=half, gain=1 / TRIANGLE_SHARE,
                  low=(0.5 - TRIANGLE_SHARE / 2) * vdd, high=(0.5 + TRIANGLE_SHARE / 2) * vdd)
    try:
        run(AC_DECK.format(**values), folder, "loop")
        run(DELAY_DECK.format(**values), folder, "delay")
        delay = modulator_delay(folder, vdd)
        wave = read_wrdata(folder / "loop.dat", ["loop_re", "loop_im"], scale="frequency")
        frequency = wave["frequency"]
        gain = loop.with_delay(frequency, wave["loop_re"] + 1j * wave["loop_im"], delay)
        ugf, margin = loop.phase_margin(frequency, gain)
    except MeasurementError as err:
        print(f"loop_ac: {err}", file=sys.stderr)
        return 1
    print(f"pm_deg = {margin:.2f}")
    print(f"ugf_khz = {ugf / 1e3:.2f}")
    print(f"delay_ns = {delay * 1e9:.2f}")
    print(f"gain_1k_db = {20 * np.log10(abs(np.interp(1e3, frequency, np.abs(gain)))):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
