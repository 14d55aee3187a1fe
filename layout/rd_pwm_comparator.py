#!/usr/bin/env python3
# ==============================================================================
# rd_pwm_comparator.py: layout of the PWM comparator, drawn with gdstk
# ==============================================================================
from primitives import (MET1, MET2, MET3, NSDM, NWELL, VIA1, VIA2, finger_nets, label, mos,
                        mos_width, rect, tap_ring, tap_strip, via, write_cell)

# ==============================================================================
# Devices
# ==============================================================================
NLVT, NFET = "nfet_01v8_lvt", "nfet_01v8"
PLVT, PFET = "pfet_01v8_lvt", "pfet_01v8"

# name: type, finger width, l, fingers, drain, gate, source
DEVICES = {
    "XMBIAS":    (PLVT, 3,    1,    4, "IBCMP",    "IBCMP",    "VDD"),
    "XMPTAIL":   (PLVT, 3,    1,    4, "ptail",    "IBCMP",    "VDD"),
    "XMNFEED":   (PLVT, 3,    1,    2, "nbias",    "IBCMP",    "VDD"),
    "XMNBIAS":   (NLVT, 0.8,  1,    2, "nbias",    "nbias",    "VSS"),
    "XMNTAIL":   (NLVT, 0.8,  1,    4, "ntail",    "nbias",    "VSS"),
    "XMLOADP_P": (PLVT, 4,    2,    1, "pdiode_p", "pdiode_p", "VDD"),
    "XMLOADP_M": (PLVT, 4,    2,    1, "pdiode_m", "pdiode_m", "VDD"),
    "XMLOADN_P": (NLVT, 1.6,  2,    1, "ndiode_p", "ndiode_p", "VSS"),
    "XMLOADN_M": (NLVT, 1.6,  2,    1, "ndiode_m", "ndiode_m", "VSS"),
    "XMTURNP":   (PLVT, 4,    2,    1, "nturn",    "pdiode_m", "VDD"),
    "XMTURNN_D": (NLVT, 1.6,  2,    1, "nturn",    "nturn",    "VSS"),
    "XMTURNN":   (NLVT, 1.6,  2,    1, "pturn",    "ndiode_m", "VSS"),
    "XMTURNP_D": (PLVT, 4,    2,    1, "pturn",    "pturn",    "VDD"),
    "XMUP_P":    (PLVT, 4,    2,    2, "sum",      "pdiode_p", "VDD"),
    "XMUP_M":    (PLVT, 4,    2,    2, "sum",      "pturn",    "VDD"),
    "XMDOWN_M":  (NLVT, 1.6,  2,    2, "sum",      "nturn",    "VSS"),
    "XMDOWN_P":  (NLVT, 1.6,  2,    2, "sum",      "ndiode_p", "VSS"),
    "XMINV1N":   (NLVT, 0.42, 2,    1, "sumb",     "sum",      "VSS"),
    "XMINV1P":   (PLVT, 1.05, 2,    1, "sumb",     "sum",      "VDD"),
    "XMINV2N":   (NFET, 0.84, 0.15, 1, "OUT",      "sumb",     "VSS"),
    "XMINV2P":   (PFET, 1.68, 0.15, 1, "OUT",      "sumb",     "VDD"),
    "XMONBN":    (NFET, 0.42, 0.15, 1, "onb",      "ON",       "VSS"),
    "XMONBP":    (PFET, 0.84, 0.15, 1, "onb",      "ON",       "VDD"),
    "XMOFFPB":   (PFET, 0.42, 0.15, 1, "IBCMP",    "ON",       "VDD"),
    "XMOFFNB":   (NFET, 0.42, 0.15, 1, "nbias",    "onb",      "VSS"),
    "XMOFFSUM":  (NFET, 0.42, 0.15, 1, "sum",      "onb",      "VSS"),
    # input pair units, four a device, and the dummies at the row ends
    "NA":        (NLVT, 2,    1,    1, "pdiode_p", "INP",      "ntail"),
    "NB":        (NLVT, 2,    1,    1, "pdiode_m", "INM",      "ntail"),
    "ND":        (NLVT, 2,    1,    1, "VSS",      "VSS",      "VSS"),
    "PA":        (PLVT, 3.5,  1,    1, "ndiode_p", "INP",      "ptail"),
    "PB":        (PLVT, 3.5,  1,    1, "ndiode_m", "INM",      "ptail"),
    "PD":        (PLVT, 3.5,  1,    1, "ptail",    "ptail",    "ptail"),
}

# Rows from the bottom up, each centred on the axis and drawn in one
# orientation. The pairs are ABBA over BAAB with a dummy at each row end. In
# the load rows every mirror sits beside its diode, and the two loads and the
# two summing devices each form an adjacent pair.
ROWS = [
    ("logic", ["XMOFFSUM", "XMOFFNB", "XMONBN", "XMNBIAS", "XMNTAIL", "XMINV1N", "XMINV2N"]),
    ("nload", ["XMTURNN", "XMLOADN_M", "XMLOADN_P", "XMDOWN_P", "XMDOWN_M", "XMTURNN_D"]),
    ("npair1", ["ND", "NA", "NB", "NB", "NA", "ND"]),
    ("npair2", ["ND", "NB", "NA", "NA", "NB", "ND"]),
    ("ppair1", ["PD", "PA", "PB", "PB", "PA", "PD"]),
    ("ppair2", ["PD", "PB", "PA", "PA", "PB", "PD"]),
    ("pload", ["XMTURNP", "XMLOADP_M", "XMLOADP_P", "XMUP_P", "XMUP_M", "XMTURNP_D"]),
    ("pbias", ["XMOFFPB", "XMONBP", "XMNFEED", "XMBIAS", "XMPTAIL", "XMINV1P", "XMINV2P"]),
]

# n-wells by their tie net, with their rows; the input pair's well is its tail
WELLS = [("ptail", ["ppair1", "ppair2"]), ("VDD", ["pload", "pbias"])]
PMOS_ROWS = [row for _, rows in WELLS for row in rows]
GAP = 0.8          # diffusion to diffusion in a row

PORTS = ["INP", "INM", "OUT", "IBCMP", "ON", "VDD", "VSS"]

# ==============================================================================
# Floorplan
# ==============================================================================
# met3 trunks, one a net, the input nets either side of the axis
TRUNK_PITCH = 0.8
TRUNK_LEFT  = ["INP", "ntail", "pdiode_p", "pdiode_m", "nbias", "onb", "ON", "IBCMP", "VSS"]
TRUNK_RIGHT = ["INM", "ptail", "ndiode_p", "ndiode_m", "nturn", "pturn", "sum", "sumb",
               "OUT", "VDD"]
TRUNK_X = {}
for i, net in enumerate(TRUNK_LEFT):
    TRUNK_X[net] = -(i + 0.5) * TRUNK_PITCH
for i, net in enumerate(TRUNK_RIGHT):
    TRUNK_X[net] = (i + 0.5) * TRUNK_PITCH

BOTTOM_PINS = ["INP", "INM", "OUT", "IBCMP", "ON", "VSS"]

TRACK_PITCH = 0.6
RING        = 0.6
PIN_ZONE    = 2.4     # ring edge to the first channel
WELL_GAP    = 1.4     # n-well to n-well at different potentials

# via pads stretched along the met1 columns and the met2 tracks
VIA1_PADS = {"lower": (0.26, 0.32), "upper": (0.32, 0.26)}
VIA2_PADS = {"lower": (0.37, 0.30), "upper": (0.40, 0.40)}


def place(names):
    """x of each device's left edge, the row centred on the axis."""
    widths = [mos_width(DEVICES[n][2], DEVICES[n][3]) for n in names]
    x = -(sum(widths) + GAP * (len(names) - 1)) / 2
    placed = []
    for name, width in zip(names, widths):
        placed.append((name, x))
        x += width + GAP
    return placed


def tracks_of(spans):
    """Track index of each net in a channel, in order of first use."""
    return {net: i for i, net in enumerate(spans)}


# ==============================================================================
# Cell
# ==============================================================================
def draw(lib):
    cell = lib.new_cell("rd_pwm_comparator")

    # channel tracks of each row
    plan = []
    for row, names in ROWS:
        placed = place(names)
        sd_spans, gate_spans = {}, {}
        for name, x in placed:
            for net in finger_nets(DEVICES[name]):
                sd_spans.setdefault(net, x)
            gate_spans.setdefault(DEVICES[name][5], x)
        plan.append((row, placed, tracks_of(sd_spans), tracks_of(gate_spans)))

    # vertical stack
    tracks = {}       # (channel, net) -> y
    bases = {}        # row -> y of its diffusion
    taps = {}         # well net -> {"low", "high"}
    strips = []       # (y, well net or None)
    first = {rows[0]: net for net, rows in WELLS}
    last = {rows[-1]: net for net, rows in WELLS}
    well_of = {row: net for net, rows in WELLS for row in rows}
    y = RING + PIN_ZONE
    for row, placed, sd_tracks, gate_tracks in plan:
        if row in first:
            taps[first[row]] = {"low": y + 0.5}
            y += 1.8
        for net, i in sd_tracks.items():
            tracks[(row + ".sd", net)] = y + i * TRACK_PITCH
        y += max(sd_tracks.values()) * TRACK_PITCH + 0.8
        bases[row] = y
        height = max(DEVICES[n][1] for n, x in placed)
        well = well_of.get(row)
        strips += [(y - 0.75, well), (y + height + 1.05, well)]
        y += height + 1.2
        for net, i in gate_tracks.items():
            tracks[(row + ".g", net)] = y + i * TRACK_PITCH
        y += max(gate_tracks.values()) * TRACK_PITCH + 1.0
        if row in last:
            taps[last[row]]["high"] = y + 0.3
            y += 1.0
            if row != PMOS_ROWS[-1]:
                y += WELL_GAP + 0.8
    top = y + PIN_ZONE + RING

    # devices and their terminals
    terminals = {}    # (channel, net) -> [(x, y)]
    half = 0.0
    for row, placed, sd_nets, gate_nets in plan:
        for name, x in placed:
            kind, w, l, fingers, drain, gate, source = DEVICES[name]
            unit = mos(cell, x, bases[row], w, l, kind, fingers)
            for cx, net in zip(unit["columns"], finger_nets(DEVICES[name])):
                terminals.setdefault((row + ".sd", net), []).append((cx, unit["bottom"]))
            terminals.setdefault((row + ".g", gate), []).append(unit["gate"])
            half = max(half, abs(x), abs(x + mos_width(l, fingers)))
    half = max(half, max(abs(v) for v in TRUNK_X.values())) + 3.0

    # Each well's tap columns stand 0.4 um off its widest row. The tail well
    # is kept to its own rows, since all of its area loads ptail.
    sides = {}
    for net, rows in WELLS:
        extent = max(max(abs(x), abs(x + mos_width(DEVICES[n][2], DEVICES[n][3])))
                     for row, placed, _, _ in plan if row in rows for n, x in placed)
        sides[net] = extent + 1.0

    # n-wells, each with a metal tap strip at its bottom and top joined to
    # its trunk, and li tap columns at its sides
    reach = {}        # net -> y of every trunk stop
    for net, _ in WELLS:
        low, high = taps[net]["low"], taps[net]["high"]
        side = sides[net]
        rect(cell, NWELL, -side - 0.6, low - 1.0, side + 0.6, high + 1.0)
        for y_tap in (low, high):
            tap_strip(cell, -side, y_tap - 0.3, side, y_tap + 0.3, NSDM, metal=True)
            via(cell, TRUNK_X[net], y_tap, VIA1, **VIA1_PADS)
            via(cell, TRUNK_X[net], y_tap, VIA2, **VIA2_PADS)
            reach.setdefault(net, []).append(y_tap)
        for x in (-side, side - 0.6):
            tap_strip(cell, x, low + 0.3, x + 0.6, high - 0.3, NSDM, metal=True)
        label(cell, MET1, net, -side + 0.3, low)

    # row taps, li only, so that the row metal crosses them
    for y_strip, well in strips:
        if well:
            side = sides[well]
            tap_strip(cell, -side + 0.6, y_strip - 0.25, side - 0.6, y_strip + 0.25, NSDM)
        else:
            tap_strip(cell, -half + RING, y_strip - 0.25, half - RING, y_strip + 0.25)

    # substrate ring, its implant edge on the cell's boundary
    tap_ring(cell, -half, 0.125, half, top - 0.125, RING, metal=True)

    # channels
    for (channel, net), points in terminals.items():
        y_track = tracks[(channel, net)]
        xs = [px for px, py in points]
        xs.append(TRUNK_X[net])
        via(cell, TRUNK_X[net], y_track, VIA2, **VIA2_PADS)
        reach.setdefault(net, []).append(y_track)
        rect(cell, MET2, min(xs) - 0.2, y_track - 0.15, max(xs) + 0.2, y_track + 0.15)
        for px, py in points:
            rect(cell, MET1, px - 0.13, min(py, y_track), px + 0.13, max(py, y_track))
            via(cell, px, y_track, VIA1, **VIA1_PADS)

    # trunks, the signal pins and VSS at the bottom edge, VDD along the top
    bottom_stop, top_stop = RING + 1.0, top - RING - 1.0
    for net in BOTTOM_PINS:
        reach[net].append(bottom_stop)
        x = TRUNK_X[net]
        via(cell, x, bottom_stop, VIA2, **VIA2_PADS)
        rect(cell, MET2, x - 0.2, 0.0, x + 0.2, bottom_stop + 0.15)
        label(cell, MET2, net, x, 0.3)
    reach["VDD"].append(top_stop)
    via(cell, TRUNK_X["VDD"], top_stop, VIA2, **VIA2_PADS)
    rect(cell, MET2, -half, top_stop - 0.2, half, top - 0.125)
    label(cell, MET2, "VDD", 0.0, top - 0.5)
    for net, stops in reach.items():
        x = TRUNK_X[net]
        rect(cell, MET3, x - 0.2, min(stops) - 0.2, x + 0.2, max(stops) + 0.2)

    # VSS trunk onto the ring
    via(cell, TRUNK_X["VSS"], 0.125 + RING / 2, VIA1, **VIA1_PADS)
    label(cell, MET1, "VSS", -half + 0.4, 0.4)
    return cell


if __name__ == "__main__":
    write_cell("rd_pwm_comparator", draw)
