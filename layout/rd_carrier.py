#!/usr/bin/env python3
# ==============================================================================
# rd_carrier.py: layout of the triangle carrier, drawn with gdstk
# ==============================================================================
import gdstk

from primitives import (LI, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, RPM, VIA1, VIA2, VIA3,
                        finger_nets, label, mim_unit, mos, mos_width, place_row, rect,
                        resistor_unit, tap_ring, tap_strip, via, via_stack, write_cell)

NLVT, NFET = "nfet_01v8_lvt", "nfet_01v8"
PLVT, PFET = "pfet_01v8_lvt", "pfet_01v8"

# ==============================================================================
# Devices
# ==============================================================================
# name: type, w a finger, l, fingers, drain, gate, source
DEVICES = {
    "MN_ON_B":          (NFET, 0.42, 0.15,  1, "on_b",        "ON",           "VSS"),
    "MP_ON_B":          (PFET, 0.84, 0.15,  1, "on_b",        "ON",           "VDD"),
    "MN_ON_BUF":        (NFET, 0.84, 0.15,  1, "on_buf",      "on_b",         "VSS"),
    "MP_ON_BUF":        (PFET, 1.68, 0.15,  1, "on_buf",      "on_b",         "VDD"),
    "MBIAS_DIODE":      (PLVT, 8,    2,     2, "IBCAR",       "IBCAR",        "VDD"),
    "MBIAS_OFF":        (PFET, 0.42, 0.15,  1, "IBCAR",       "on_buf",       "VDD"),
    "MBIAS_NREF":       (PLVT, 8,    2,     1, "bias_n",      "IBCAR",        "VDD"),
    "MBIAS_NDIODE":     (NLVT, 2,    2,     1, "bias_n",      "bias_n",       "VSS"),
    "MBIAS_NOFF":       (NFET, 0.42, 0.15,  1, "bias_n",      "on_b",         "VSS"),
    "MLADDER_FOOT":     (NFET, 2,    0.15,  2, "ladder_foot", "on_buf",       "VSS"),
    "MUP_SOURCE":       (PLVT, 8,    2,     1, "up_drain",    "IBCAR",        "VDD"),
    "MUP_STEER":        (PLVT, 1,    0.35,  1, "TRI",         "clk_b",        "up_drain"),
    "MUP_DUMP":         (PLVT, 1,    0.35,  1, "VSS",         "CLK",          "up_drain"),
    "MDN_SINK":         (NLVT, 1.9,  2,     1, "down_drain",  "bias_n",       "VSS"),
    "MDN_STEER":        (NLVT, 1,    0.5,   1, "TRI",         "clk_b",        "down_drain"),
    "MDN_DUMP":         (NLVT, 1,    0.5,   1, "VDD",         "CLK",          "down_drain"),
    "MTRI_CLAMP":       (NFET, 0.42, 0.15,  1, "TRI",         "on_b",         "VSS"),
    "MLOW_TAIL":        (PLVT, 9.6,  2,     1, "low_tail",    "IBCAR",        "VDD"),
    "MLOW_INP_1":       (PLVT, 3.2,  0.5,   1, "low_diode",   "TRI",          "low_tail"),
    "MLOW_INP_2":       (PLVT, 3.2,  0.5,   1, "low_diode",   "TRI",          "low_tail"),
    "MLOW_INM_1":       (PLVT, 3.2,  0.5,   1, "low_out1",    "thr_low",      "low_tail"),
    "MLOW_INM_2":       (PLVT, 3.2,  0.5,   1, "low_out1",    "thr_low",      "low_tail"),
    "MLOW_LOADD":       (NLVT, 0.42, 0.5,   1, "low_diode",   "low_diode",    "VSS"),
    "MLOW_LOAD":        (NLVT, 0.42, 0.5,   1, "low_out1",    "low_diode",    "VSS"),
    "MLOW_GAIN":        (NLVT, 0.6,  0.5,   1, "low_out2",    "low_out1",     "VSS"),
    "MLOW_SOURCE":      (PLVT, 6.4,  2,     1, "low_out2",    "IBCAR",        "VDD"),
    "MLOW_OFF1":        (NFET, 0.42, 0.15,  1, "low_out1",    "on_b",         "VSS"),
    "MLOW_OFF2":        (PFET, 0.42, 0.15,  1, "low_out2",    "on_buf",       "VDD"),
    "MN_LOW1":          (NFET, 0.42, 0.15,  1, "below_b",     "low_out2",     "VSS"),
    "MP_LOW1":          (PFET, 0.84, 0.15,  1, "below_b",     "low_out2",     "VDD"),
    "MN_LOW2":          (NFET, 0.42, 0.15,  1, "below",       "below_b",      "VSS"),
    "MP_LOW2":          (PFET, 0.84, 0.15,  1, "below",       "below_b",      "VDD"),
    "MHIGH_TAIL":       (NLVT, 2.4,  2,     1, "high_tail",   "bias_n",       "VSS"),
    "MHIGH_INP_1":      (NLVT, 0.5,  0.5,   1, "high_out1",   "TRI",          "high_tail"),
    "MHIGH_INP_2":      (NLVT, 0.5,  0.5,   1, "high_out1",   "TRI",          "high_tail"),
    "MHIGH_INM_1":      (NLVT, 0.5,  0.5,   1, "high_diode",  "thr_high",     "high_tail"),
    "MHIGH_INM_2":      (NLVT, 0.5,  0.5,   1, "high_diode",  "thr_high",     "high_tail"),
    "MHIGH_LOADD":      (PLVT, 2,    0.5,   1, "high_diode",  "high_diode",   "VDD"),
    "MHIGH_LOAD":       (PLVT, 2,    0.5,   1, "high_out1",   "high_diode",   "VDD"),
    "MHIGH_GAIN":       (PLVT, 2.8,  0.5,   1, "high_out2",   "high_out1",    "VDD"),
    "MHIGH_SINK":       (NLVT, 1.6,  2,     1, "high_out2",   "bias_n",       "VSS"),
    "MHIGH_OFF1":       (PFET, 0.42, 0.15,  1, "high_out1",   "on_buf",       "VDD"),
    "MHIGH_OFF2":       (NFET, 0.42, 0.15,  1, "high_out2",   "on_b",         "VSS"),
    "MN_HIGH1":         (NFET, 0.42, 0.15,  1, "above_b",     "high_out2",    "VSS"),
    "MP_HIGH1":         (PFET, 0.84, 0.15,  1, "above_b",     "high_out2",    "VDD"),
    "MN_HIGH2":         (NFET, 0.42, 0.15,  1, "above",       "above_b",      "VSS"),
    "MP_HIGH2":         (PFET, 0.84, 0.15,  1, "above",       "above_b",      "VDD"),
    "MLATCH_QN1":       (NFET, 0.42, 0.15,  1, "q",           "above",        "VSS"),
    "MLATCH_QN2":       (NFET, 0.42, 0.15,  1, "q",           "q_b",          "VSS"),
    "MLATCH_QN3":       (NFET, 0.42, 0.15,  1, "q",           "on_b",         "VSS"),
    "MLATCH_QP1":       (PFET, 1.26, 0.15,  1, "q_p1",        "above",        "VDD"),
    "MLATCH_QP2":       (PFET, 1.26, 0.15,  1, "q_p2",        "q_b",          "q_p1"),
    "MLATCH_QP3":       (PFET, 1.26, 0.15,  1, "q",           "on_b",         "q_p2"),
    "MLATCH_BN1":       (NFET, 0.42, 0.15,  1, "q_b",         "below",        "VSS"),
    "MLATCH_BN2":       (NFET, 0.42, 0.15,  1, "q_b",         "q",            "VSS"),
    "MLATCH_BP1":       (PFET, 0.84, 0.15,  1, "q_bp",        "below",        "VDD"),
    "MLATCH_BP2":       (PFET, 0.84, 0.15,  1, "q_b",         "q",            "q_bp"),
    "MN_CLK_B":         (NFET, 0.84, 0.15,  1, "clk_b",       "q",            "VSS"),
    "MP_CLK_B":         (PFET, 1.68, 0.15,  1, "clk_b",       "q",            "VDD"),
    "MN_CLK":           (NFET, 1.68, 0.15,  1, "CLK",         "clk_b",        "VSS"),
    "MP_CLK":           (PFET, 3.36, 0.15,  1, "CLK",         "clk_b",        "VDD"),
    "MWD_SWITCH":       (PFET, 0.84, 0.15,  1, "wd_top",      "on_b",         "VDD"),
    "MWD_SINK_A":       (NLVT, 0.5,  4,     1, "wd_a",        "wd_ref",       "VSS"),
    "MWD_SINK_B":       (NLVT, 0.5,  4,     1, "wd_b",        "wd_ref",       "VSS"),
    "MWD_NANDA_N1":     (NFET, 0.42, 0.15,  1, "pre_a_b",     "CLK",          "pre_a_n"),
    "MWD_NANDA_N2":     (NFET, 0.42, 0.15,  1, "pre_a_n",     "on_buf",       "VSS"),
    "MWD_NANDA_P1":     (PFET, 0.42, 0.15,  1, "pre_a_b",     "CLK",          "VDD"),
    "MWD_NANDA_P2":     (PFET, 0.42, 0.15,  1, "pre_a_b",     "on_buf",       "VDD"),
    "MWD_CHARGE_A":     (PFET, 0.84, 0.15,  1, "wd_a",        "pre_a_b",      "VDD"),
    "MWD_CLEAR_A":      (NFET, 0.42, 0.15,  1, "wd_a",        "on_b",         "VSS"),
    "MN_WD_SENSE_A":    (NLVT, 0.42, 1,     1, "bad_a",       "wd_a",         "VSS"),
    "MP_WD_SENSE_A":    (PLVT, 0.42, 1,     1, "bad_a",       "wd_a",         "VDD"),
    "MWD_NANDB_N1":     (NFET, 0.42, 0.15,  1, "pre_b_b",     "clk_b",        "pre_b_n"),
    "MWD_NANDB_N2":     (NFET, 0.42, 0.15,  1, "pre_b_n",     "on_buf",       "VSS"),
    "MWD_NANDB_P1":     (PFET, 0.42, 0.15,  1, "pre_b_b",     "clk_b",        "VDD"),
    "MWD_NANDB_P2":     (PFET, 0.42, 0.15,  1, "pre_b_b",     "on_buf",       "VDD"),
    "MWD_CHARGE_B":     (PFET, 0.84, 0.15,  1, "wd_b",        "pre_b_b",      "VDD"),
    "MWD_CLEAR_B":      (NFET, 0.42, 0.15,  1, "wd_b",        "on_b",         "VSS"),
    "MN_WD_SENSE_B":    (NLVT, 0.42, 1,     1, "bad_b",       "wd_b",         "VSS"),
    "MP_WD_SENSE_B":    (PLVT, 0.42, 1,     1, "bad_b",       "wd_b",         "VDD"),
    "MBIAS_SENSE":      (PLVT, 1,    2,     1, "bias_ok",     "IBCAR",        "VDD"),
    "MWD_SINK_BIAS":    (NLVT, 0.5,  4,     1, "bias_ok",     "wd_ref",       "VSS"),
    "MBIAS_SENSE_OFF":  (NFET, 0.42, 0.15,  1, "bias_ok",     "on_b",         "VSS"),
    "MN_BIAS_LOST":     (NFET, 0.42, 1,     1, "bias_lost",   "bias_ok",      "VSS"),
    "MP_BIAS_LOST":     (PFET, 0.42, 1,     1, "bias_lost",   "bias_ok",      "VDD"),
    "MWD_NOR_N1":       (NFET, 0.42, 0.15,  1, "wd_good",     "bad_a",        "VSS"),
    "MWD_NOR_N2":       (NFET, 0.42, 0.15,  1, "wd_good",     "bad_b",        "VSS"),
    "MWD_NOR_N3":       (NFET, 0.42, 0.15,  1, "wd_good",     "bias_lost",    "VSS"),
    "MWD_NOR_P1":       (PFET, 1.26, 0.15,  1, "wd_p1",       "bad_a",        "VDD"),
    "MWD_NOR_P2":       (PFET, 1.26, 0.15,  1, "wd_p2",       "bad_b",        "wd_p1"),
    "MWD_NOR_P3":       (PFET, 1.26, 0.15,  1, "wd_good",     "bias_lost",    "wd_p2"),
    "MN_CLKBAD":        (NFET, 0.84, 0.15,  1, "CLKBAD",      "wd_good",      "VSS"),
    "MP_CLKBAD":        (PFET, 1.68, 0.15,  1, "CLKBAD",      "wd_good",      "VDD"),
    # the 16 watchdog diode units as two rows of 8 fingers
    "MWD_DIODE_A":      (NLVT, 0.5,  4,     8, "wd_ref",      "wd_ref",       "VSS"),
    "MWD_DIODE_B":      (NLVT, 0.5,  4,     8, "wd_ref",      "wd_ref",       "VSS"),
    # dummies, dropped by LVS
    "DN_PAIR":          (NLVT, 0.5,  0.5,   1, "VSS",         "VSS",          "VSS"),
    "DN_MIRROR":        (NLVT, 1.9,  2,     1, "VSS",         "VSS",          "VSS"),
    "DP_PAIR":          (PLVT, 3.2,  0.5,   1, "VDD",         "VDD",          "VDD"),
    "DP_MIRROR":        (PLVT, 8,    2,     1, "VDD",         "VDD",          "VDD"),
}

WIDTHS = {name: mos_width(device[2], device[3]) for name, device in DEVICES.items()}

# Rows from the bottom up: centre group, then left and right groups placed
# outward from it. Right-hand devices are drawn mirrored. The window
# comparators' pairs sit ABBA on the axis, where TRI comes up on its trunk,
# with each comparator's gain stage and first inverter in the analog rows, so
# that their slow high-impedance outputs stay short. The charging source and
# the discharging sink sit one above the other, each beside its mirror diode
# between dummies. The latch and the clock drivers sit on the left of the
# logic rows, on the side of the steering switches.
ROWS = [
    ("logic_n", [],
     ["MN_LOW2", "MN_HIGH2", "MLATCH_QN1", "MLATCH_QN2", "MLATCH_QN3", "MLATCH_BN1", "MLATCH_BN2",
      "MN_CLK_B", "MN_CLK"],
     ["MN_ON_B", "MN_ON_BUF", "MBIAS_NOFF", "MLADDER_FOOT", "MWD_NANDA_N1", "MWD_NANDA_N2",
      "MWD_NANDB_N1", "MWD_NANDB_N2", "MWD_CLEAR_A", "MWD_CLEAR_B", "MBIAS_SENSE_OFF",
      "MN_BIAS_LOST", "MWD_NOR_N1", "MWD_NOR_N2", "MWD_NOR_N3", "MN_CLKBAD"]),
    ("watchdog_n", ["MWD_DIODE_A", "MWD_DIODE_B"],
     ["MWD_SINK_A", "MN_WD_SENSE_A", "MWD_SINK_BIAS"],
     ["MWD_SINK_B", "MN_WD_SENSE_B"]),
    ("analog_n", ["DN_PAIR", "MHIGH_INP_1", "MHIGH_INM_1", "MHIGH_INM_2", "MHIGH_INP_2", "DN_PAIR"],
     ["MDN_STEER", "MDN_DUMP", "DN_MIRROR", "MDN_SINK", "MBIAS_NDIODE", "DN_MIRROR",
      "MLOW_LOADD", "MLOW_LOAD", "MLOW_GAIN", "MLOW_OFF1", "MN_LOW1"],
     ["MHIGH_TAIL", "MHIGH_SINK", "MHIGH_OFF2", "MN_HIGH1", "MTRI_CLAMP"]),
    ("analog_p", ["DP_PAIR", "MLOW_INP_1", "MLOW_INM_1", "MLOW_INM_2", "MLOW_INP_2", "DP_PAIR"],
     ["MUP_STEER", "MUP_DUMP", "DP_MIRROR", "MUP_SOURCE", "MBIAS_DIODE", "DP_MIRROR",
      "MLOW_TAIL", "MLOW_SOURCE", "MLOW_OFF2", "MP_LOW1"],
     ["MHIGH_LOADD", "MHIGH_LOAD", "MHIGH_GAIN", "MHIGH_OFF1", "MP_HIGH1", "MBIAS_NREF",
      "MBIAS_SENSE", "MP_WD_SENSE_A", "MP_WD_SENSE_B"]),
    ("logic_p", [],
     ["MP_LOW2", "MP_HIGH2", "MLATCH_QP1", "MLATCH_QP2", "MLATCH_QP3", "MLATCH_BP1", "MLATCH_BP2",
      "MP_CLK_B", "MP_CLK"],
     ["MP_ON_B", "MP_ON_BUF", "MBIAS_OFF", "MWD_SWITCH", "MWD_NANDA_P1", "MWD_NANDA_P2",
      "MWD_NANDB_P1", "MWD_NANDB_P2", "MWD_CHARGE_A", "MWD_CHARGE_B", "MP_BIAS_LOST",
      "MWD_NOR_P1", "MWD_NOR_P2", "MWD_NOR_P3", "MP_CLKBAD"]),
]
PMOS_ROWS = ("analog_p", "logic_p")
GAP = 0.8          # diffusion to diffusion in a row

# In every channel TRI takes the first track and the clocks the last, so that
# no clock track runs beside TRI
FIRST_TRACK = ("TRI",)
LAST_TRACK  = ("clk_b", "CLK")

TRUNK_PITCH     = 0.8
TRI_CLEARANCE   = 2.4     # no other trunk this close to TRI's, which every latch input would kick
TRACK_PITCH     = 0.6
RING            = 0.6
PIN_ZONE        = 2.4     # ring edge to the first channel
TOP_PINS        = ["TRI", "CLK", "CLKBAD", "VCM", "CLAMPH", "CLAMPL", "IBCAR", "ON", "VDD", "VSS"]

# Via pads stretched along the met1 columns and the met2 tracks
MOS_VIA1 = {"lower": (0.26, 0.32), "upper": (0.32, 0.26)}
MOS_VIA2 = {"lower": (0.37, 0.30), "upper": (0.40, 0.40)}


def track_order(nets):
    rank = {net: (0 if net in FIRST_TRACK else 2 if net in LAST_TRACK else 1) for net in nets}
    return {net: i for i, net in enumerate(sorted(nets, key=lambda n: (rank[n], n)))}


def trunk_slots(terminals, fixed, pins, reach):
    """x of every met3 trunk. Fixed trunks come from the resistor taps and the
    axis; every other net that leaves its channel gets the free slot nearest
    the middle of its terminals."""
    channels = {}
    for (channel, net), points in terminals.items():
        channels.setdefault(net, []).extend(px for px, _ in points)
    seen = {}
    for channel, net in terminals:
        seen.setdefault(net, set()).add(channel)
    needed = {net for net, chans in seen.items() if len(chans) > 1} | set(pins) | set(fixed)
    slots = dict(fixed)
    # Nets with equal terminal counts go in reverse name order. The order sets
    # which of high_out1 (the high comparator's slow output) and bias_ok takes
    # the slot nearer the axis, and with bias_ok there the carrier ran at
    # 499 kHz at fast_cold against 416 kHz
    for net in sorted(sorted(needed - set(fixed), reverse=True),
                      key=lambda n: -len(channels.get(n, []))):
        xs = channels.get(net, [0.0])
        target = sum(xs) / len(xs)
        options = [k * TRUNK_PITCH for k in range(-int(reach / TRUNK_PITCH), int(reach / TRUNK_PITCH) + 1)]
        options = [x for x in options if all(abs(x - used) > TRUNK_PITCH - 1e-6 for used in slots.values())
                   and abs(x - fixed["TRI"]) > TRI_CLEARANCE - 1e-6]
        slots[net] = min(options, key=lambda x: abs(x - target))
    return slots


def draw_mos(lib, fixed, straps, half_min):
    """Transistor rows with their channels, met3 trunks and pins. straps maps a
    net to the row whose middle takes its met4 strap from a MIM. Returns the
    cell, the half width, the top, the trunk of every net and the strap ys."""
    cell = lib.new_cell("rd_carrier_mos")

    plan = []
    for row, center, left, right in ROWS:
        placed = place_row(WIDTHS, center, left, right, GAP, TRI_CLEARANCE)
        sd_nets, gate_nets = [], []
        for name, x, mirrored in placed:
            for net in finger_nets(DEVICES[name], mirrored):
                if net not in sd_nets:
                    sd_nets.append(net)
            if DEVICES[name][5] not in gate_nets:
                gate_nets.append(DEVICES[name][5])
        plan.append((row, placed, track_order(sd_nets), track_order(gate_nets)))

    # vertical stack
    tracks = {}
    bases = {}
    taps = {}
    strips = []
    y = RING + PIN_ZONE
    for row, placed, sd_tracks, gate_tracks in plan:
        if row == PMOS_ROWS[0]:
            taps["low"] = y + 0.5
            y += 1.8
        for net, i in sd_tracks.items():
            tracks[(row + ".sd", net)] = y + i * TRACK_PITCH
        y += max(sd_tracks.values()) * TRACK_PITCH + 0.8
        bases[row] = y
        height = max(DEVICES[n][1] for n, x, m in placed)
        strips += [(y - 0.75, row in PMOS_ROWS), (y + height + 1.05, row in PMOS_ROWS)]
        y += height + 1.2
        for net, i in gate_tracks.items():
            tracks[(row + ".g", net)] = y + i * TRACK_PITCH
        y += max(gate_tracks.values()) * TRACK_PITCH + 1.0
    taps["high"] = y + 0.3
    y += 1.0
    top = y + PIN_ZONE + RING

    # devices and their terminals
    terminals = {}
    extent = 0.0
    for row, placed, sd_nets, gate_nets in plan:
        for name, x, mirrored in placed:
            kind, w, l, fingers, drain, gate, source = DEVICES[name]
            unit = mos(cell, x, bases[row], w, l, kind, fingers)
            for cx, net in zip(unit["columns"], finger_nets(DEVICES[name], mirrored)):
                terminals.setdefault((row + ".sd", net), []).append((cx, unit["bottom"]))
            terminals.setdefault((row + ".g", gate), []).append(unit["gate"])
            extent = max(extent, abs(x), abs(x + mos_width(l, fingers)))
    trunk_x = trunk_slots(terminals, fixed, TOP_PINS + list(straps), extent)
    half = max(half_min, extent + 3.0, max(abs(v) for v in trunk_x.values()) + 3.0)

    # n-well and its taps
    rect(cell, NWELL, -half + 1.4, taps["low"] - 1.0, half - 1.4, taps["high"] + 1.0)
    for key in ("low", "high"):
        tap_strip(cell, -half + 2.0, taps[key] - 0.3, half - 2.0, taps[key] + 0.3, NSDM, metal=True)
        via(cell, trunk_x["VDD"], taps[key], VIA1, **MOS_VIA1)
        via(cell, trunk_x["VDD"], taps[key], VIA2, **MOS_VIA2)
    side = half - 2.0
    for x in (-side, side - 0.6):
        tap_strip(cell, x, taps["low"] + 0.3, x + 0.6, taps["high"] - 0.3, NSDM, metal=True)
    label(cell, MET1, "VDD", -half + 2.3, taps["high"])

    # row taps, li only, so that row metal crosses them
    for y, pmos in strips:
        if pmos:
            tap_strip(cell, -side + 0.6, y - 0.25, side - 0.6, y + 0.25, NSDM)
        else:
            tap_strip(cell, -half + RING, y - 0.25, half - RING, y + 0.25)

    # substrate ring, implant edge on the boundary
    tap_ring(cell, -half, 0.125, half, top - 0.125, RING, metal=True)
    label(cell, MET1, "VSS", -half + 0.4, 0.4)

    # channels
    reach = {}
    for (channel, net), points in terminals.items():
        ty = tracks[(channel, net)]
        xs = [px for px, py in points]
        if net in trunk_x:
            xs.append(trunk_x[net])
            via(cell, trunk_x[net], ty, VIA2, **MOS_VIA2)
            reach.setdefault(net, []).append(ty)
        rect(cell, MET2, min(xs) - 0.2, ty - 0.15, max(xs) + 0.2, ty + 0.15)
        label(cell, MET2, net, min(xs), ty)
        for px, py in points:
            rect(cell, MET1, px - 0.13, min(py, ty), px + 0.13, max(py, ty))
            via(cell, px, ty, VIA1, **MOS_VIA1)

    # MIM straps land on their trunks through via3
    strap_y = {}
    for net, row in straps.items():
        if row == "well":
            strap_y[net] = taps["low"] - 1.6
        else:
            height = max(DEVICES[n][1] for r, placed, *_ in plan if r == row for n, x, m in placed)
            strap_y[net] = bases[row] + height / 2
        via(cell, trunk_x[net], strap_y[net], VIA3)
        reach.setdefault(net, []).append(strap_y[net])

    # trunks, pins at the top and stubs down to the resistor taps
    bottom_stop, top_stop = RING + 1.0, top - RING - 1.0
    reach["VDD"] += [taps["low"], taps["high"]]
    for net in fixed:
        reach.setdefault(net, []).append(bottom_stop)
        via(cell, trunk_x[net], bottom_stop, VIA2, **MOS_VIA2)
        rect(cell, MET2, trunk_x[net] - 0.2, 0.0, trunk_x[net] + 0.2, bottom_stop + 0.15)
    for net in TOP_PINS:
        reach.setdefault(net, []).append(top_stop)
        x = trunk_x[net]
        via(cell, x, top_stop, VIA2, **MOS_VIA2)
        rect(cell, MET2, x - 0.2, top_stop - 0.15, x + 0.2, top)
        label(cell, MET2, net, x, top - 0.3)
    for net, stops in reach.items():
        x = trunk_x[net]
        if len(stops) > 1:
            rect(cell, MET3, x - 0.2, min(stops) - 0.2, x + 0.2, max(stops) + 0.2)
            label(cell, MET3, net, x, (min(stops) + max(stops)) / 2)
    via(cell, trunk_x["VSS"], top - 0.125 - RING / 2, VIA1, **MOS_VIA1)

    return cell, half, top, trunk_x, strap_y


# ==============================================================================
# Threshold ladder and watchdog string
# ==============================================================================
RES_WIDTH  = 1.41
RES_LENGTH = 41.35
RES_PITCH  = 1.89
RES_END    = RES_LENGTH / 2 + 2.08 + 0.2    # rpm edge from the unit centre
COLUMNS    = 52

# Ladder units 1 to 40 in columns 9 to 48 of the upper row, so that the VCM
# tap (between units 20 and 21), the thr_high and thr_low taps (14 and 26)
# and the clamp taps (13 and 27) stay clear of TRI's trunk on the axis. The
# clamp taps sit on bottom bridges and rise on met2 over the row, between
# their two units. The watchdog's 50 units fill the lower row. Every other
# column holds a dummy.
LADDER_FIRST   = 9
LADDER_UNITS   = 40
LADDER_TAPS    = {13: "CLAMPH", 14: "thr_high", 20: "VCM", 26: "thr_low", 27: "CLAMPL"}
WATCHDOG_FIRST = 1
WATCHDOG_UNITS = 50


def column_x(column):
    return (column - (COLUMNS - 1) / 2) * RES_PITCH


def string_row(cell, y, first, count, start, finish, taps):
    """One series string, its first unit entered at the top head. Neighbouring
    heads are joined by met1 bridges, alternately at the bottom and the top,
    so that every even junction and both ends sit at the top. Returns the
    via1 point of every end and tap, on its bridge."""
    half = RES_LENGTH / 2
    for i in range(count):
        resistor_unit(cell, column_x(first + i), y, RES_WIDTH, RES_LENGTH)
    points = {}
    for k in range(1, count):
        x0, x1 = column_x(first + k - 1), column_x(first + k)
        sign = 1 if k % 2 == 0 else -1
        rect(cell, MET1, x0 - 0.655, y + sign * (half + 1.2), x1 + 0.655, y + sign * (half + 2.05))
        if k in taps:
            points[taps[k]] = ((x0 + x1) / 2, y + sign * (half + 1.6))
    points[start] = (column_x(first), y + half + 1.6)
    points[finish] = (column_x(first + count - 1), y + half + 1.6)
    return points


def dummy_row(cell, y, columns, ring_inner):
    """Dummy units with both heads tied to the ring by li."""
    half = RES_LENGTH / 2
    for group in columns:
        for column in group:
            resistor_unit(cell, column_x(column), y, RES_WIDTH, RES_LENGTH)
        inner = column_x(group[-1])
        edge = -ring_inner if inner < 0 else ring_inner
        reach = inner + 0.705 if inner < 0 else inner - 0.705
        for sign in (1, -1):
            rect(cell, LI, edge, y + sign * (half + 0.5), reach, y + sign * (half + 1.9))


def draw_resistors(cell, half, top):
    """Both strings under the transistor rows; the ring's top side is the
    rows' own bottom side. Returns the tap points and the block's bottom."""
    y_ladder = top - RING - 1.5 - RES_END
    y_watchdog = y_ladder - 2 * RES_END - 2.0
    bottom = y_watchdog - RES_END - 1.5 - RING

    points = string_row(cell, y_ladder, LADDER_FIRST, LADDER_UNITS, "VDD", "ladder_foot", LADDER_TAPS)
    ladder_last = LADDER_FIRST + LADDER_UNITS - 1
    dummy_row(cell, y_ladder, [list(range(LADDER_FIRST)), list(range(COLUMNS - 1, ladder_last, -1))],
              half - RING)
    points.update(string_row(cell, y_watchdog, WATCHDOG_FIRST, WATCHDOG_UNITS, "wd_top", "wd_ref", {}))
    dummy_row(cell, y_watchdog, [[0], [COLUMNS - 1]], half - RING)
    for y in (y_ladder, y_watchdog):
        rect(cell, RPM, column_x(0) - RES_WIDTH / 2 - 0.2, y - RES_END,
             column_x(COLUMNS - 1) + RES_WIDTH / 2 + 0.2, y + RES_END)

    rect(cell, PSDM, -half + RING, bottom + RING, half - RING, top - RING)
    tap_ring(cell, -half, bottom, half, top, RING, metal=True)
    label(cell, MET1, "VSS", 0.0, bottom + RING / 2)

    # every tap rises on met2 to its trunk
    for net, (x, y) in points.items():
        via(cell, x, y, VIA1)
        rect(cell, MET2, x - 0.16, y - 0.16, x + 0.16, top)
        label(cell, MET2, net, x, y + 2.0)
    return points, bottom


# ==============================================================================
# MIM capacitors
# ==============================================================================
TRI_SIDE      = 25.3      # four units, trimmed on the extraction
TIMER_SIDE    = 34.0
MIM_GAP       = 2.0       # capm to capm
STRAP         = 1.0       # met4 strap width
STRAP_COLUMNS = 4.5       # capm edge to the rows' ring, room for two straps


def draw_mims(cell, half, bottom, top, trunk_x, strap_y):
    """TRI's 2 x 2 block beside the analog rows and the timer units below it,
    on one met3 bottom plate (VSS) that reaches over the rings' left side."""
    right = -half - STRAP_COLUMNS
    pitch = TRI_SIDE + MIM_GAP
    centre_x = right - pitch / 2 - TRI_SIDE / 2
    centre_y = strap_y["TRI"]
    for dx in (-pitch / 2, pitch / 2):
        for dy in (-pitch / 2, pitch / 2):
            mim_unit(cell, centre_x + dx, centre_y + dy, TRI_SIDE)
    for offset in (-pitch / 2, pitch / 2):
        rect(cell, MET4, centre_x - pitch / 2, centre_y + offset - STRAP / 2, centre_x + pitch / 2,
             centre_y + offset + STRAP / 2)
        rect(cell, MET4, centre_x + offset - STRAP / 2, centre_y - pitch / 2, centre_x + offset + STRAP / 2,
             centre_y + pitch / 2)
    rect(cell, MET4, centre_x + pitch / 2, centre_y - STRAP / 2, trunk_x["TRI"] + 0.3,
         centre_y + STRAP / 2)
    label(cell, MET4, "TRI", centre_x + pitch / 2, centre_y + pitch / 2)
    left = centre_x - pitch / 2 - TRI_SIDE / 2

    # timers: the upper one's strap runs next to the capacitors, the lower
    # one's outside it, and it lands lower in the rows, so they never cross
    columns = {"wd_a": right + 1.5, "wd_b": right + 3.0}
    y = centre_y - pitch / 2 - TRI_SIDE / 2 - MIM_GAP - TIMER_SIDE / 2
    x = right - TIMER_SIDE / 2
    for net in ("wd_a", "wd_b"):
        mim_unit(cell, x, y, TIMER_SIDE)
        label(cell, MET4, net, x, y)
        column = columns[net]
        rect(cell, MET4, x, y - STRAP / 2, column + STRAP / 2, y + STRAP / 2)
        rect(cell, MET4, column - STRAP / 2, y - STRAP / 2, column + STRAP / 2, strap_y[net] + STRAP / 2)
        rect(cell, MET4, column - STRAP / 2, strap_y[net] - STRAP / 2, trunk_x[net] + 0.3,
             strap_y[net] + STRAP / 2)
        low = y - TIMER_SIDE / 2
        y -= TIMER_SIDE + MIM_GAP
    if low - 1.0 < bottom:
        raise SystemExit("rd_carrier.py: the timer capacitors run below the cell")

    # bottom plate, tied to the rings through a via stack on their left side
    plate_left = left - 1.0
    rect(cell, MET3, plate_left, bottom, -half + RING, top)
    via_stack(cell, -half, bottom + 0.125, -half + RING, top - 0.125, MET1, MET3)
    label(cell, MET3, "VSS", plate_left + 0.5, bottom + 1.0)
    return plate_left


# ==============================================================================
# Top cell
# ==============================================================================
PORTS = ["TRI", "CLK", "CLKBAD", "VCM", "CLAMPH", "CLAMPL", "IBCAR", "ON", "VDD", "VSS"]


def ladder_trunks():
    """The resistor taps fix their trunks; TRI's is the axis."""
    half = RES_LENGTH / 2
    fixed = {"TRI": 0.0}
    for k, net in LADDER_TAPS.items():
        fixed[net] = (column_x(LADDER_FIRST + k - 1) + column_x(LADDER_FIRST + k)) / 2
    fixed["VDD"] = column_x(LADDER_FIRST)
    fixed["ladder_foot"] = column_x(LADDER_FIRST + LADDER_UNITS - 1)
    fixed["wd_top"] = column_x(WATCHDOG_FIRST)
    fixed["wd_ref"] = column_x(WATCHDOG_FIRST + WATCHDOG_UNITS - 1)
    return fixed


def draw(lib):
    fixed = ladder_trunks()
    straps = {"TRI": "well", "wd_a": "watchdog_n", "wd_b": "logic_n"}
    half_min = column_x(COLUMNS - 1) + RES_WIDTH / 2 + 1.5 + RING
    mos_cell, half, top, trunk_x, strap_y = draw_mos(lib, fixed, straps, half_min)
    for net in ("CLAMPH", "CLAMPL"):
        if any(abs(trunk_x[net] - trunk_x[other]) < TRI_CLEARANCE for other in ("TRI", "CLK", "clk_b")):
            raise SystemExit(f"rd_carrier.py: {net} runs beside TRI or a clock")

    cell = lib.new_cell("rd_carrier")
    cell.add(gdstk.Reference(mos_cell, (0, 0)))
    resistor_fixed = {net: x for net, x in fixed.items() if net != "TRI"}
    points, bottom = draw_resistors(cell, half, 0.725)
    for net, (x, y) in points.items():
        if abs(x - resistor_fixed[net]) > 1e-6:
            raise SystemExit(f"rd_carrier.py: {net} rises off its trunk")
    draw_mims(cell, half, bottom - 0.125, top, trunk_x, strap_y)

    cell.flatten()
    return cell


if __name__ == "__main__":
    write_cell("rd_carrier", draw)
