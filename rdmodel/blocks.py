# ==============================================================================
# blocks.py: short transistor benches that give the model its parameters
# ==============================================================================
from pathlib import Path

import numpy as np

from rdmeas.runlog import run_ngspice
from rdmeas.waveform import MeasurementError, read_wrdata

from .figures import parse_figures, require

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
INTEGRATOR_DECK = """rdmodel integrator: resistors, OTA and CMFB of rd_integrator
.include {header}
.include {netlist}
VDD   vdd  0 {vdd}
VCMS  vcms 0 {half}
VON   on   0 {vdd}
VMUTE mute 0 0
VRST  rst  0 0
IBOTA ibota 0 5u                $ rd_bias sinks 5 uA from IBOTA
VX    x    0 0
VY    y    0 0
VZ    z    0 0
VZA   za   0 0 ac 1             $ common-mode drive of both outputs
BINP  inp_s  0 V = {half} + v(x)/2
BINN  inn_s  0 V = {half} - v(x)/2
VAIP  inp_s  inp  0
VAIN  inn_s  inn  0
VFBP  fbp    0 {half}
VFBN  fbn    0 {half}
BOP   intp_s 0 V = {half} + v(y)/2 + v(z) + v(za)
BON   intn_s 0 V = {half} - v(y)/2 + v(z) + v(za)
VAP   intp_s intp 0
VAN   intn_s intn 0
* carrier ladder taps for the overload clamps, through their own resistance
VCLH  clamph_s 0 {{0.675*{vdd}}}
RCLH  clamph_s clamph 86k
VCLL  clampl_s 0 {{0.325*{vdd}}}
RCLL  clampl_s clampl 86k
XDUT  inp inn fbp fbn intp intn vcms clamph clampl mute rst ibota on vdd 0 rd_integrator
* comparator input gates, as in the loop
CLP   intp 0 50f
CLN   intn 0 50f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc VX -0.6 0.6 0.005
let vd = v(xdut.sa) - v(xdut.sb)
let id = (i(van) - i(vap)) / 2
let iin = i(vaip)
let vsa = v(xdut.sa)
let vinp = v(inp)
wrdata input.dat vd id iin vsa vinp
dc VY -0.1 0.1 0.002
let id = (i(van) - i(vap)) / 2
wrdata output.dat id
alter vx dc = 0.4
dc VY 0 {span} 0.005
let id = (i(van) - i(vap)) / 2
wrdata limit.dat id
alter vx dc = 0
dc VZ -0.05 0.05 0.002
let icm = -(i(vap) + i(van)) / 2
wrdata common.dat icm
ac dec 20 1k 100meg
let cmfb_re = real(v(xdut.cmfb))
let cmfb_im = imag(v(xdut.cmfb))
wrdata cmfb.dat cmfb_re cmfb_im
.endc
.end
"""

UNITS_DECK = """rdmodel units: capacitor and switch units of rd_integrator
.include {header}
VDD  vdd 0 {vdd}
VH   h   0 dc {half} ac 1
VL   l   0 {low}                  $ 10 mV across the reset switch
VAM  h   cm  0
VAC  h   cc  0
VAR  h   rr  0
{mim}
{moscap}
{reset}
.control
set num_threads=1
op
let rst_ohm = 0.01 / i(var)
print rst_ohm
ac lin 1 100k 100k
let cint_unit_f = mag(i(vam)) / (2 * pi * 1e5)
let ccm_unit_f = mag(i(vac)) / (2 * pi * 1e5)
print cint_unit_f ccm_unit_f
.endc
.end
"""

LEG_DECK = """rdmodel leg: switch resistances and body diodes of rd_bridge_leg
.include {header}
.include {netlist}
.include {root}/cells/rd_bridge_leg.spice
VDD   vdd  0 {vdd}
VPVDD pvdd 0 {vdd}
VBEN  ben  0 {vdd}
VINA  ina  0 {vdd}
VINB  inb  0 0
XA    ina outa ben vdd 0 pvdd 0 rd_bridge_leg
XB    inb outb ben vdd 0 pvdd 0 rd_bridge_leg
ILD   outa outb dc 5m           $ about the full-scale receiver current
IDP   0 doutp 5m
IDN   doutn 0 5m
{switch_p}
{switch_n}
.control
set num_threads=1
op
let ron_p_ohm = ({vdd} - v(outa)) / 5m
let ron_n_ohm = v(outb) / 5m
let diode_p_v = v(doutp) - {vdd}
let diode_n_v = -v(doutn)
print ron_p_ohm ron_n_ohm diode_p_v diode_n_v
.endc
.end
"""

# A block bench takes seconds to a minute; a settling run of a whole-circuit
# deck takes some minutes of one core
BLOCK_MINUTES = 60

BLOCK_BENCHES = {
    "carrier": "benches/blocks/carrier.sp",
    "comparator": "benches/blocks/pwm_comparator.sp",
    "leg": "benches/blocks/bridge_leg.sp",
}


# ------------------------------------------------------------------------------
# Device lines taken from the cells, so the units stay those that are drawn
# ------------------------------------------------------------------------------
def cell_line(cell, instance):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    for line in text.splitlines():
        if line.split()[:1] == [instance]:
            return line.split("$")[0].strip()
    raise MeasurementError(f"{cell}: no instance {instance}")


def rewire(line, name, nodes):
    """The device line with its name and terminals replaced."""
    words = line.split()
    count = len(nodes)
    return " ".join([name] + list(nodes) + words[1 + count:])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_deck(text, folder, name, minutes=BLOCK_MINUTES):
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    return run_ngspice(folder, f"{name}.sp", folder / f"{name}.log", minutes)


def with_includes(text, header, netlist):
    """A deck's text with the header and netlist included after its title, and
    $ROOT spelled out, since command benches run without it."""
    lines = text.replace("$ROOT", str(ROOT)).splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def block_deck(relative, header, netlist):
    """A block bench of the project with the header and netlist included after its title."""
    return with_includes((ROOT / relative).read_text(), header, netlist)


def run_block(key, folder, header, netlist):
    log = run_deck(block_deck(BLOCK_BENCHES[key], header, netlist), folder, f"blk_{key}")
    return parse_figures(log)


def run_units(folder, header, vdd):
    values = dict(header=header, vdd=vdd, half=vdd / 2, low=vdd / 2 - 0.01)
    values["mim"] = rewire(cell_line("rd_integrator", "XCINTA1"), "XCINT", ["cm", "0"])
    values["moscap"] = rewire(cell_line("rd_integrator", "XCCMA1"), "XCCM", ["0", "cc", "0", "0"])
    values["reset"] = rewire(cell_line("rd_integrator", "XMRSTA"), "XRST", ["rr", "vdd", "l", "0"])
    log = run_deck(UNITS_DECK.format(**values), folder, "units")
    return require(parse_figures(log), ["rst_ohm", "cint_unit_f", "ccm_unit_f"], "units")


def run_leg(folder, header, netlist, vdd):
    values = dict(header=header, netlist=netlist, vdd=vdd, root=ROOT)
    values["switch_p"] = rewire(cell_line("rd_leg_driver", "XMsw_p"), "XDP",
                                ["doutp", "pvdd", "pvdd", "pvdd"])
    values["switch_n"] = rewire(cell_line("rd_leg_driver", "XMsw_n"), "XDN",
                                ["doutn", "0", "0", "0"])
    log = run_deck(LEG_DECK.format(**values), folder, "leg")
    return require(parse_figures(log), ["ron_p_ohm", "ron_n_ohm", "diode_p_v", "diode_n_v"], "leg")


def run_integrator(folder, header, netlist, vdd):
    values = dict(header=header, netlist=netlist, vdd=vdd, half=vdd / 2, span=vdd - 0.04)
    run_deck(INTEGRATOR_DECK.format(**values), folder, "integrator")
    return integrator_figures(folder, vdd)


# ------------------------------------------------------------------------------
# Integrator figures from the sweeps
# ------------------------------------------------------------------------------
def slope_at_zero(x, y, span):
    """Least-squares slope of y over |x| <= span."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    near = np.abs(x) <= span
    if np.count_nonzero(near) < 3:
        raise MeasurementError("too few sweep points near zero")
    return float(np.polyfit(x[near], y[near], 1)[0])


def pole_frequency(frequency, response):
    """First frequency where |response| falls 3 dB below its lowest-frequency value."""
    frequency = np.asarray(frequency, float)
    mag = np.abs(np.asarray(response, complex))
    if len(mag) < 3 or mag[0] == 0:
        raise MeasurementError("empty CMFB response")
    below = np.nonzero(mag <= mag[0] / np.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasurementError("the CMFB response shows no pole in the sweep")
    k = below[0]
    target = np.log10(mag[0] / np.sqrt(2))
    m0, m1 = np.log10(mag[k - 1]), np.log10(mag[k])
    frac = (m0 - target) / (m0 - m1)
    return float(10 ** (np.log10(frequency[k - 1]) + frac * np.log10(frequency[k] / frequency[k - 1])))


def limit_span(y, current):
    """Output difference at which the OTA's pushing current falls to half its start."""
    y = np.asarray(y, float)
    current = np.asarray(current, float)
    if current[0] <= 0:
        raise MeasurementError("the OTA does not push its outputs apart")
    below = np.nonzero(current <= current[0] / 2)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasurementError("the OTA output never reaches its limit in the sweep")
    k = below[0]
    half = current[0] / 2
    return float(y[k - 1] + (current[k - 1] - half) / (current[k - 1] - current[k]) * (y[k] - y[k - 1]))


def integrator_figures(folder, vdd):
    folder = Path(folder)
    half = vdd / 2
    sweep = read_wrdata(folder / "input.dat", ["vd", "id", "iin", "vsa", "vinp"], scale="v-sweep")
    x = sweep["v-sweep"]
    small = (x > 0.02) & (x <= 0.1)
    if np.count_nonzero(small) < 3:
        raise MeasurementError("input sweep has too few points")
    # resistors: INP to sa is Rin with its switch, sa to FBN is Rfb
    rin = np.median((sweep["vinp"][small] - sweep["vsa"][small]) / sweep["iin"][small])
    rfb = np.median((sweep["vsa"][small] - half) / sweep["iin"][small])
    gm = slope_at_zero(sweep["vd"], sweep["id"] - np.interp(0, x, sweep["id"]), 0.01)
    imax = 0.5 * (abs(sweep["id"][0]) + abs(sweep["id"][-1]))
    out = read_wrdata(folder / "output.dat", ["id"], scale="v-sweep")
    gout = -2 * slope_at_zero(out["v-sweep"], out["id"], 0.05)
    lim = read_wrdata(folder / "limit.dat", ["id"], scale="v-sweep")
    span = limit_span(lim["v-sweep"], lim["id"])
    common = read_wrdata(folder / "common.dat", ["icm"], scale="v-sweep")
    gcm = -slope_at_zero(common["v-sweep"], common["icm"], 0.02)
    ac = read_wrdata(folder / "cmfb.dat", ["cmfb_re", "cmfb_im"], scale="frequency")
    pole = pole_frequency(ac["frequency"], ac["cmfb_re"] + 1j * ac["cmfb_im"])
    values = dict(rin_total_ohm=float(rin), rfb_ohm=float(rfb), ota_gm_s=gm, ota_imax_a=float(imax),
                  ota_gout_s=gout, ota_span_v=span, cmfb_gm_s=gcm, cmfb_pole_hz=pole)
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise MeasurementError(f"integrator figure {name} = {value} is not a positive number")
    return values
