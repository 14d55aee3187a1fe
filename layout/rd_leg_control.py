#!/usr/bin/env python3
# ==============================================================================
# rd_leg_control.py: layout of the bridge-half control, drawn with gdstk
# ==============================================================================
import gdstk

from primitives import (MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, RPM, VIA1, VIA2, VIA3, label,
                        mim_unit, mos, pack_tracks, place_trunks, rect, resistor_unit, tap_strip,
                        via, write_cell)

# ==============================================================================
# Devices
# ==============================================================================
L = 0.15

# Slots from left to right, each an NMOS and a PMOS on one gate net:
# (name, w, left column net, right column net). The NMOS dead-time side is on
# the left, the PMOS side mirrored on the right, the command gate between, so
# the sense inputs and RC nodes stay at the two ends, away from the command nets.
SLOTS = [
    (("XMnsen_n", 1, "VSS", "nsw_sense_b"),  ("XMnsen_p", 2, "VDD", "nsw_sense_b"),  "NSW_GATE"),
    (("XMnclr", 1, "VSS", "nsw_rc"),         None,                                    "NSW_GATE"),
    (("XMnlate_n", 1, "VSS", "nsw_late"),    ("XMnlate_p", 2, "VDD", "nsw_late"),    "nsw_rc"),
    (("XMnon_n2", 2, "VSS", "non_s"),        ("XMnon_p2", 2, "VDD", "NSW_ON_B"),     "psw_late"),
    (("XMnon_n1", 2, "non_s", "NSW_ON_B"),   ("XMnon_p1", 2, "VDD", "NSW_ON_B"),     "cmd_b"),
    (("XMcmd_n1", 2, "cmd_b", "cmd_s"),      ("XMcmd_p1", 2, "cmd_b", "VDD"),        "IN"),
    (("XMcmd_n2", 2, "cmd_s", "VSS"),        ("XMcmd_p2", 2, "VDD", "cmd_b"),        "BEN"),
    (("XMpon_n1", 1, "PSW_ON", "VSS"),       ("XMpon_p1", 4, "VDD", "pon_s"),        "cmd_b"),
    (("XMpon_n2", 1, "VSS", "PSW_ON"),       ("XMpon_p2", 4, "pon_s", "PSW_ON"),     "nsw_late"),
    (("XMplate_n", 1, "psw_late", "VSS"),    ("XMplate_p", 2, "psw_late", "VDD"),    "psw_rc"),
    (None,                                   ("XMpset", 2, "psw_rc", "VDD"),         "PSW_GATE"),
    (("XMpsen_n", 1, "psw_sense_b", "VSS"),  ("XMpsen_p", 2, "psw_sense_b", "VDD"),  "PSW_GATE"),
]
SLOT_PITCH = 2.2
MOS_HALF   = 0.475    # half the diffusion of one finger

# Dead-time RC of each side: four units in series between a dummy at each end,
# ordered outward to inward; the MIM sits over the resistor bodies
RES_W      = 1.41
RES_L      = 41.35
RES_PITCH  = 1.89
RES_ORDER  = ["dummy", "r1", "r2", "r3", "r4", "dummy"]
MIM_SIDE   = 9.0
RC_NETS    = {-1: ("nsw_sense_b", "nsw_rc"), 1: ("psw_sense_b", "psw_rc")}

PORTS_TOP  = ["IN", "BEN", "NSW_ON_B", "PSW_ON"]
PORTS_SIDE = {"NSW_GATE": -1, "PSW_GATE": 1}

# ==============================================================================
# Floorplan
# ==============================================================================
STRIP       = 0.6     # tap strips and ring sides
RING_CLEAR  = 1.0     # resistor poly to the ring
TRACK       = 0.3     # met2 channel tracks
TRACK_PITCH = 0.6
TRACK_GAP   = 0.5     # end to end of two nets on one track
TRUNK_PITCH = 0.9     # met3 trunks
CHANNEL_IN  = 0.7     # channel edge to its first track

VIA1_PADS = {"lower": (0.26, 0.32), "upper": (0.32, 0.26)}
VIA2_PADS = {"lower": (0.37, 0.30), "upper": (0.40, 0.40)}

ARRAY_HALF = 2.5 * RES_PITCH + RES_W / 2 + RING_CLEAR
ARRAY_X    = ARRAY_HALF + STRIP / 2
EDGE       = ARRAY_X + ARRAY_HALF + STRIP + 0.125


# ==============================================================================
# Dead-time RC arrays
# ==============================================================================
def rc_region(cell):
    """Both resistor strings and MIMs inside one VSS ring with a shared middle
    side; returns the landing points of the RC nets and the ring's top."""
    end = RES_L / 2 + 2.08
    bottom_in = 0.125 + STRIP
    yr = bottom_in + RING_CLEAR + end
    top_in = yr + end + RING_CLEAR

    # ring: bottom rail, top strip shared with the logic, three sides
    tap_strip(cell, -EDGE + 0.125, 0.125, EDGE - 0.125, bottom_in, metal=True)
    tap_strip(cell, -EDGE + 0.125, top_in, EDGE - 0.125, top_in + STRIP, metal=True)
    for x in (-EDGE + 0.125, -STRIP / 2, EDGE - 0.125 - STRIP):
        tap_strip(cell, x, bottom_in, x + STRIP, top_in, metal=True)
    rect(cell, PSDM, -EDGE, 0.0, EDGE, top_in + STRIP + 0.125)

    landings = {}
    for side in (-1, 1):
        xc = side * ARRAY_X
        xs = [xc - side * (i - 2.5) * RES_PITCH for i in range(len(RES_ORDER))]
        heads = {}
        for name, x in zip(RES_ORDER, xs):
            top, bottom = resistor_unit(cell, x, yr, RES_W, RES_L)
            heads.setdefault(name, []).append((x, top, bottom))
        rect(cell, RPM, min(xs) - RES_W / 2 - 0.2, yr - end - 0.2, max(xs) + RES_W / 2 + 0.2,
             yr + end + 0.2)

        # series joins: r1-r2 and r3-r4 below, r2-r3 above
        for a, b, which in (("r1", "r2", 2), ("r2", "r3", 1), ("r3", "r4", 2)):
            box_a, box_b = heads[a][0][which], heads[b][0][which]
            rect(cell, MET1, min(box_a[0], box_b[0]), box_a[1], max(box_a[2], box_b[2]), box_a[3])

        # dummies tied to the ring beside them
        ring_inner = (xc + side * ARRAY_HALF, xc - side * ARRAY_HALF)
        for (x, top, bottom), wall in zip(heads["dummy"], ring_inner):
            for box in (top, bottom):
                rect(cell, MET1, wall, box[1], box[0] if wall < x else box[2], box[3])

        # MIM over the bodies; bottom plate to the rail, top plate to r4
        # kept just under the top heads, so that the delayed node's trunk ends
        # at r4 and its wiring stays a small part of the MIM
        mim_y = yr + RES_L / 2 - 0.5 - (MIM_SIDE / 2 + 0.2)
        mim_unit(cell, xc, mim_y, MIM_SIDE)
        rect(cell, MET3, xc - 0.3, 0.125 + STRIP / 2, xc + 0.3, mim_y - MIM_SIDE / 2)
        via(cell, xc, 0.125 + STRIP / 2, VIA2)
        via(cell, xc, 0.125 + STRIP / 2, VIA1)

        sense, delayed = RC_NETS[side]
        x1, top1, _ = heads["r1"][0]
        x4, top4, _ = heads["r4"][0]
        tab_y = (top4[1] + top4[3]) / 2 + 0.5
        rect(cell, MET4, x4 - 0.3, mim_y + MIM_SIDE / 2 - 1.0, x4 + 0.3, tab_y + 0.3)
        via(cell, x4, tab_y, VIA3)
        for net, x, box in ((sense, x1, top1), (delayed, x4, top4)):
            y = (box[1] + box[3]) / 2
            via(cell, x, y, VIA1)
            via(cell, x, y, VIA2)
            landings[net] = (x, y)
            label(cell, MET3, net, x, y)

    label(cell, MET1, "VSS", 0.0, 0.125 + STRIP / 2)
    return landings, top_in + STRIP


# ==============================================================================
# Top cell
# ==============================================================================
def draw(lib):
    cell = lib.new_cell("rd_leg_control")
    landings, logic_base = rc_region(cell)
    slot_x = [(k - (len(SLOTS) - 1) / 2) * SLOT_PITCH for k in range(len(SLOTS))]

    # --------------------------------------------------------------------------
    # Terminals of every channel, before the rows have their heights
    # --------------------------------------------------------------------------
    terminals = {"nsd": {}, "gate": {}, "psd": {}}
    for x, (nmos, pmos, gate) in zip(slot_x, SLOTS):
        for device, channel in ((nmos, "nsd"), (pmos, "psd")):
            if device is None:
                continue
            _, w, left, right = device
            for net, dx in ((left, -0.275), (right, 0.275)):
                terminals[channel].setdefault(net, []).append(round(x + dx, 3))
            terminals["gate"].setdefault(gate, []).append(x)
    for channel in terminals.values():
        channel.pop("VSS", None)
        channel.pop("VDD", None)

    # trunks: nets in two channels, on a pin at the top, or on the RC
    fixed = {net: landings[net][0] for side in RC_NETS.values() for net in side}
    wanted = {}
    for net in {n for channel in terminals.values() for n in channel}:
        seen = [c for c in terminals if net in terminals[c]]
        if net in fixed or net in PORTS_TOP or len(seen) > 1:
            xs = sorted(x for c in seen for x in terminals[c][net])
            wanted[net] = xs[len(xs) // 2]
    for net in fixed:
        wanted.pop(net, None)
    trunk_x = place_trunks(wanted, TRUNK_PITCH, EDGE - 1.0, fixed, order=float)

    spans = {}
    for name, channel in terminals.items():
        spans[name] = {}
        for net, xs in channel.items():
            xs = xs + ([trunk_x[net]] if net in trunk_x else [])
            if net in PORTS_SIDE:
                xs.append(PORTS_SIDE[net] * (EDGE - 0.2))
            spans[name][net] = (min(xs) - 0.2, max(xs) + 0.2)
    tracks = {name: pack_tracks(spans[name], TRACK_GAP) for name in spans}

    # --------------------------------------------------------------------------
    # Vertical plan from the ring's top strip
    # --------------------------------------------------------------------------
    def count(name):
        return max(tracks[name].values(), default=-1) + 1

    track_y = {}
    y = logic_base + CHANNEL_IN
    for net, i in tracks["nsd"].items():
        track_y[("nsd", net)] = y + i * TRACK_PITCH
    n_base = y + (count("nsd") - 1) * TRACK_PITCH + 0.8
    y = n_base + 2.0 + 0.48 + 0.65
    for net, i in tracks["gate"].items():
        track_y[("gate", net)] = y + i * TRACK_PITCH
    p_base = y + (count("gate") - 1) * TRACK_PITCH + 0.65 + 0.48 + 4.0    # top of the PMOS diffusion
    y = p_base + 0.8
    for net, i in tracks["psd"].items():
        track_y[("psd", net)] = y + i * TRACK_PITCH
    vdd_low = y + (count("psd") - 1) * TRACK_PITCH + CHANNEL_IN
    vdd_high = vdd_low + STRIP
    top = vdd_high + 0.3

    # --------------------------------------------------------------------------
    # Devices and their drops to the tracks
    # --------------------------------------------------------------------------
    def drop(channel, net, x, y_end):
        if net == "VSS":
            rect(cell, MET1, x - 0.13, logic_base - 0.2, x + 0.13, y_end)
            return
        if net == "VDD":
            rect(cell, MET1, x - 0.13, y_end, x + 0.13, vdd_low + 0.2)
            return
        ty = track_y[(channel, net)]
        rect(cell, MET1, x - 0.13, min(ty, y_end), x + 0.13, max(ty, y_end))
        via(cell, x, ty, VIA1, **VIA1_PADS)

    for x, (nmos, pmos, gate) in zip(slot_x, SLOTS):
        if nmos:
            _, w, left, right = nmos
            unit = mos(cell, x - MOS_HALF, n_base, w, L, "nfet_01v8")
            for cx, net in zip(unit["columns"], (left, right)):
                drop("nsd", net, cx, unit["bottom"])
            drop("gate", gate, x, n_base + w + 0.3)
        if pmos:
            _, w, left, right = pmos
            flipped = gdstk.Cell("flipped")
            unit = mos(flipped, x - MOS_HALF, 0.0, w, L, "pfet_01v8")
            for polygon in flipped.polygons:
                polygon.mirror((0, p_base / 2), (1, p_base / 2))
                cell.add(polygon)
            for cx, net in zip(unit["columns"], (left, right)):
                drop("psd", net, cx, p_base - unit["bottom"])
            drop("gate", gate, x, p_base - w - 0.3)

    # --------------------------------------------------------------------------
    # Tracks, trunks and pins
    # --------------------------------------------------------------------------
    stops = {net: [] for net in trunk_x}
    for (channel, net), ty in track_y.items():
        lo, hi = spans[channel][net]
        rect(cell, MET2, lo, ty - TRACK / 2, hi, ty + TRACK / 2)
        if net in trunk_x:
            via(cell, trunk_x[net], ty, VIA2, **VIA2_PADS)
            stops[net].append(ty)
    for net, (x, y_land) in landings.items():
        stops[net].append(y_land)
    for net in PORTS_TOP:
        stops[net].append(top)
    for net, x in trunk_x.items():
        rect(cell, MET3, x - 0.2, min(stops[net]) - 0.2, x + 0.2, min(top, max(stops[net]) + 0.2))
    for net in PORTS_TOP:
        rect(cell, MET3, trunk_x[net] - 0.2, top - 0.6, trunk_x[net] + 0.2, top)
        label(cell, MET3, net, trunk_x[net], top - 0.3)
    for net, side in PORTS_SIDE.items():
        label(cell, MET2, net, side * (EDGE - 0.3), track_y[("gate", net)])

    # --------------------------------------------------------------------------
    # n-well and the VDD rail
    # --------------------------------------------------------------------------
    tap_strip(cell, -EDGE + 0.3, vdd_low, EDGE - 0.3, vdd_high, NSDM, metal=True)
    rect(cell, NWELL, -EDGE, p_base - 4.7, EDGE, top)
    label(cell, MET1, "VDD", 0.0, (vdd_low + vdd_high) / 2)

    return cell


if __name__ == "__main__":
    write_cell("rd_leg_control", draw)
