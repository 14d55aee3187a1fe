# ==============================================================================
# parameters.py: model parameters from the block figures of one corner
# ==============================================================================
import math
import os
import sys
from pathlib import Path

from rdmeas.waveform import MeasurementError

from . import blocks
from .figures import require

# ------------------------------------------------------------------------------
# Values that no block bench gives
# ------------------------------------------------------------------------------
SOURCE_RESISTANCE = 10e3       # bench, each leg
LOAD_RESISTANCE = 200.0
LOAD_INDUCTANCE = 2e-3
INTEGRATOR_LOAD = 0.2e-12      # comparator gates, INTP/INTN wires and OTA drains, estimated
OUTPUT_STRAP = 0.5e-12         # wire load of each bridge output at the top level
WATCHDOG_PERIODS = 4.5         # blk_carrier_edge read 4.1 to 7.4 periods over corners
OVERDRIVE = 0.02               # blk_pwm_comparator tips pass the input by 20 mV
STEP = 10e-9

# Overload clamps of rd_integrator: the carrier ladder taps they compare with
# (13 and 27 units of 40 from the top) and the switched bias unit; they act
# only while the bridge clips, so design values stand in for a bench
CLAMP_HIGH_OVER_VDD = 27 / 40
CLAMP_LOW_OVER_VDD = 13 / 40
CLAMP_CURRENT = 2.5e-6

CARRIER_FIGURES = ["frequency_khz", "tri_min_over_vdd", "tri_max_over_vdd", "vcm_over_vdd",
                   "first_clk_rise_us"]
COMPARATOR_FIGURES = ["bottom_delay_rise_ns", "bottom_delay_fall_ns", "middle_delay_rise_ns",
                      "middle_delay_fall_ns", "top_delay_rise_ns", "top_delay_fall_ns"]
LEG_FIGURES = ["dead_rise_ns", "dead_fall_ns", "delay_rise_ns", "delay_fall_ns"]


def derive(figures, vdd):
    """Model parameters (SI units) from the figures of each block bench."""
    carrier = require(figures["carrier"], CARRIER_FIGURES, "blk_carrier")
    comparator = require(figures["comparator"], COMPARATOR_FIGURES, "blk_pwm_comparator")
    leg = require(figures["leg"], LEG_FIGURES, "blk_bridge_leg")
    switches = require(figures["switches"], ["ron_p_ohm", "ron_n_ohm", "diode_p_v", "diode_n_v"],
                       "leg switches")
    units = require(figures["units"], ["rst_ohm", "cint_unit_f", "ccm_unit_f"], "units")
    ota = require(figures["integrator"], ["rin_total_ohm", "rfb_ohm", "ota_gm_s", "ota_imax_a",
                                          "ota_gout_s", "ota_span_v", "cmfb_gm_s", "cmfb_pole_hz"],
                  "integrator")
    if not vdd > 0:
        raise MeasurementError(f"supply {vdd} is not positive")
    vcm = carrier["vcm_over_vdd"] * vdd
    low = carrier["tri_min_over_vdd"] * vdd
    high = carrier["tri_max_over_vdd"] * vdd
    if not low < vcm < high:
        raise MeasurementError("carrier thresholds do not straddle VCM")
    ns = 1e-9
    params = {
        "dt": STEP,
        "vdd": vdd,
        "vcm": vcm,
        "rs": SOURCE_RESISTANCE,
        "rin": ota["rin_total_ohm"],
        "rmute": 0.0,
        # replica: 10 units against the 9 of Rin, with one switch
        "rrep": ota["rin_total_ohm"] * 10 / 9,
        "rfb": ota["rfb_ohm"],
        "rrst": units["rst_ohm"],
        "cint": 4 * units["cint_unit_f"],
        "ccm": 12 * units["ccm_unit_f"],
        "cout_int": INTEGRATOR_LOAD,
        "ota_gm": ota["ota_gm_s"],
        "ota_imax": ota["ota_imax_a"],
        "ota_gout": ota["ota_gout_s"],
        "ota_out_low": vcm - ota["ota_span_v"] / 2,
        "ota_out_high": vcm + ota["ota_span_v"] / 2,
        "clamp_high_over_vdd": CLAMP_HIGH_OVER_VDD,
        "clamp_low_over_vdd": CLAMP_LOW_OVER_VDD,
        "clamp_current": CLAMP_CURRENT,
        "cmfb_gm": ota["cmfb_gm_s"],
        "cmfb_tau": 1 / (2 * math.pi * ota["cmfb_pole_hz"]),
        "carrier_frequency": carrier["frequency_khz"] * 1e3,
        "carrier_low_over_vdd": carrier["tri_min_over_vdd"],
        "carrier_high_over_vdd": carrier["tri_max_over_vdd"],
        "carrier_first_rise": carrier["first_clk_rise_us"] * 1e-6,
        "carrier_watchdog": WATCHDOG_PERIODS,
        "comparator_level_bottom": 0.35 * vdd + OVERDRIVE,
        "comparator_level_top": 0.65 * vdd - OVERDRIVE,
        "leg_ron_p": switches["ron_p_ohm"],
        "leg_ron_n": switches["ron_n_ohm"],
        "leg_delay_rise": leg["delay_rise_ns"] * ns,
        "leg_delay_fall": leg["delay_fall_ns"] * ns,
        "leg_dead_rise": leg["dead_rise_ns"] * ns,
        "leg_dead_fall": leg["dead_fall_ns"] * ns,
        "leg_diode": 0.5 * (switches["diode_p_v"] + switches["diode_n_v"]),
        "leg_cout": OUTPUT_STRAP,
        "load_resistance": LOAD_RESISTANCE,
        "load_inductance": LOAD_INDUCTANCE,
    }
    for position in ("bottom", "middle", "top"):
        for edge in ("rise", "fall"):
            params[f"comparator_{edge}_{position}"] = comparator[f"{position}_delay_{edge}_ns"] * ns
    for edge in ("rise", "fall"):
        if not 0 < params[f"leg_dead_{edge}"] < params[f"leg_delay_{edge}"]:
            raise MeasurementError(f"leg dead time ({edge}) does not fit inside its delay")
    if min(params[f"comparator_{e}_{p}"] for e in ("rise", "fall")
           for p in ("bottom", "middle", "top")) + min(leg["delay_rise_ns"], leg["delay_fall_ns"]) * ns <= STEP:
        raise MeasurementError("comparator and leg delay is shorter than the model step")
    return params


# ------------------------------------------------------------------------------
# Typical set
# ------------------------------------------------------------------------------
# The parameter step's output at tt, typed in for logic testbenches that run the
# model without a corner.
TYPICAL = {
    "dt": 10e-9, "vdd": 1.8, "vcm": 0.9004, "rs": 10e3, "rin": 91.01e3, "rmute": 0.0,
    "rrep": 101.1e3, "rfb": 402.6e3, "rrst": 4016.0, "cint": 12.58e-12, "ccm": 44.96e-12,
    "cout_int": 0.2e-12, "ota_gm": 76.05e-6, "ota_imax": 5.228e-6, "ota_gout": 0.527e-6,
    "ota_out_low": 0.127, "ota_out_high": 1.674, "cmfb_gm": 52.71e-6, "cmfb_tau": 82.9e-9,
    "clamp_high_over_vdd": 0.675, "clamp_low_over_vdd": 0.325, "clamp_current": 2.5e-6,
    "carrier_frequency": 401.0e3, "carrier_low_over_vdd": 0.3473,
    "carrier_high_over_vdd": 0.6528, "carrier_first_rise": 0.0, "carrier_watchdog": 4.5,
    "comparator_level_bottom": 0.65, "comparator_level_top": 1.15,
    "leg_ron_p": 2.233, "leg_ron_n": 1.407, "leg_delay_rise": 5.926e-9,
    "leg_delay_fall": 6.799e-9, "leg_dead_rise": 4.978e-9, "leg_dead_fall": 5.473e-9,
    "leg_diode": 0.603, "leg_cout": 0.5e-12, "load_resistance": 200.0, "load_inductance": 2e-3,
    "comparator_rise_bottom": 27.62e-9, "comparator_fall_bottom": 25.83e-9,
    "comparator_rise_middle": 27.34e-9, "comparator_fall_middle": 25.41e-9,
    "comparator_rise_top": 28.08e-9, "comparator_fall_top": 25.89e-9,
}


def write_parameters(path, params):
    lines = [f"{name} {value:.9e}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            params[words[0]] = float(words[1])
        except ValueError as err:
            raise MeasurementError(f"{path}:{number}: unreadable line {line!r}") from err
    return params


# ------------------------------------------------------------------------------
# Block benches of one corner
# ------------------------------------------------------------------------------
def measure(folder, header, netlist, vdd):
    folder = Path(folder)
    figures = {}
    for key in ("carrier", "comparator", "leg"):
        figures[key] = blocks.run_block(key, folder, header, netlist)
    figures["switches"] = blocks.run_leg(folder, header, netlist, vdd)
    figures["units"] = blocks.run_units(folder, header, vdd)
    figures["integrator"] = blocks.run_integrator(folder, header, netlist, vdd)
    return figures


def signoff_environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except KeyError as err:
        raise MeasurementError(f"{err.args[0]} is not set") from err


def corner_parameters():
    """Runs the block benches in $SIGNOFF_DIR and writes model.params there."""
    folder, header, netlist, vdd = signoff_environment()
    params = derive(measure(folder, header, netlist, vdd), vdd)
    write_parameters(folder / "model.params", params)
    return folder, params


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--typical"]:
        if len(argv) != 2:
            print("usage: python3 -m rdmodel.parameters [--typical FILE]", file=sys.stderr)
            return 2
        write_parameters(argv[1], TYPICAL)
        return 0
    try:
        _, params = corner_parameters()
    except MeasurementError as err:
        print(f"rdmodel.parameters: {err}", file=sys.stderr)
        return 1
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
