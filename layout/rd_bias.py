#!/usr/bin/env python3
# ==============================================================================
# rd_bias.py: layout of the bias diode and mirror bank, drawn with gdstk
# ==============================================================================
import gdstk

from primitives import (MET1, MET2, MET3, NSDM, VIA1, VIA2, label, mos, pack_tracks, place_trunks,
                        rect, tap_strip, via, write_cell)

# ==============================================================================
# Devices
# ==============================================================================
MIRROR_W = 3.25      # each 6.5/4 device drawn as two fingers, one each side
MIRROR_L = 4.0
SWITCH_W = 2.0
SWITCH_L = 0.15

# Common-centroid row, left half from the end inward; the right half is its
# mirror image. Each device is (name, drain net); "dummy" has every terminal on VSS.
ROW_HALF = [("dummy", "VSS"), ("XMOTA", "dota"), ("XMCAR", "dcar"), ("XMCMP1", "dcmp1"),
            ("XMCMP2", "dcmp2"), ("XMSNS", "dsns"), ("XMD", "IBIAS")]
ROW_PITCH = 5.4

# ON switches above the row: name, output, mirror drain
SWITCHES = [("XSOTA", "IBOTA", "dota"), ("XSCAR", "IBCAR", "dcar"), ("XSCMP1", "IBCMP1", "dcmp1"),
            ("XSCMP2", "IBCMP2", "dcmp2"), ("XSSNS", "IBSNS", "dsns")]
SWITCH_PITCH = 6.0

PORTS_TOP = ["IBIAS", "ON", "IBOTA", "IBCAR", "IBCMP1", "IBCMP2", "IBSNS"]

# ==============================================================================
# Floorplan
# ==============================================================================
STRIP       = 0.6
TRACK       = 0.3
TRACK_PITCH = 0.6
TRACK_GAP   = 0.5
TRUNK_PITCH = 0.9
CHANNEL_IN  = 0.7

VIA1_PADS = {"lower": (0.26, 0.32), "upper": (0.32, 0.26)}
VIA2_PADS = {"lower": (0.37, 0.30), "upper": (0.40, 0.40)}

MIRROR_HALF = (MIRROR_L + 0.8) / 2
SWITCH_HALF = (SWITCH_L + 0.8) / 2
EDGE = (len(ROW_HALF) - 0.5) * ROW_PITCH + MIRROR_HALF + 0.6


# ==============================================================================
# Top cell
# ==============================================================================
def draw(lib):
    cell = lib.new_cell("rd_bias")

    # --------------------------------------------------------------------------
    # Placement: mirror row below, switches above
    # --------------------------------------------------------------------------
    fingers = []      # x, name, left net, right net, gate net
    count = len(ROW_HALF)
    for i, (name, drain) in enumerate(ROW_HALF):
        x = (i - count + 0.5) * ROW_PITCH
        gate = "VSS" if name == "dummy" else "IBIAS"
        fingers.append((x, name, "VSS", drain, gate))
        fingers.append((-x, name, drain, "VSS", gate))
    switches = []
    for i, (name, out, drain) in enumerate(SWITCHES):
        x = (i - (len(SWITCHES) - 1) / 2) * SWITCH_PITCH
        switches.append((x, name, out, drain))

    terminals = {"low": {}, "gate": {}, "high": {}}
    for x, name, left, right, gate in fingers:
        for net, dx in ((left, -MIRROR_HALF + 0.2), (right, MIRROR_HALF - 0.2)):
            terminals["low"].setdefault(net, []).append(round(x + dx, 3))
        terminals["gate"].setdefault(gate, []).append(x)
    for x, name, out, drain in switches:
        for net, dx in ((out, -SWITCH_HALF + 0.2), (drain, SWITCH_HALF - 0.2)):
            terminals["high"].setdefault(net, []).append(round(x + dx, 3))
        terminals["gate"].setdefault("ON", []).append(x)
    for channel in terminals.values():
        channel.pop("VSS", None)

    # trunks: nets in two channels or on a pin at the top
    wanted = {}
    for net in sorted({n for channel in terminals.values() for n in channel}):
        seen = [c for c in terminals if net in terminals[c]]
        if net in PORTS_TOP or len(seen) > 1:
            xs = sorted(x for c in seen for x in terminals[c][net])
            wanted[net] = xs[len(xs) // 2] if net != "IBIAS" else 0.0
    trunk_x = place_trunks(wanted, TRUNK_PITCH, EDGE - 1.0)

    spans, tracks = {}, {}
    for name, channel in terminals.items():
        spans[name] = {}
        for net, xs in channel.items():
            xs = xs + ([trunk_x[net]] if net in trunk_x else [])
            spans[name][net] = (min(xs) - 0.2, max(xs) + 0.2)
        tracks[name] = pack_tracks(spans[name], TRACK_GAP)

    # --------------------------------------------------------------------------
    # Vertical plan from the VSS rail
    # --------------------------------------------------------------------------
    def used(name):
        return max(tracks[name].values(), default=-1) + 1

    rail_low, rail_high = 0.125, 0.125 + STRIP
    track_y = {}
    y = rail_high + CHANNEL_IN
    for net, i in tracks["low"].items():
        track_y[("low", net)] = y + i * TRACK_PITCH
    row_base = y + (used("low") - 1) * TRACK_PITCH + 0.8
    y = row_base + MIRROR_W + 0.48 + 0.65
    for net, i in tracks["gate"].items():
        track_y[("gate", net)] = y + i * TRACK_PITCH
    switch_top = y + (used("gate") - 1) * TRACK_PITCH + 0.65 + 0.48 + SWITCH_W
    y = switch_top + 0.8
    for net, i in tracks["high"].items():
        track_y[("high", net)] = y + i * TRACK_PITCH
    vdd_low = y + (used("high") - 1) * TRACK_PITCH + CHANNEL_IN
    top = vdd_low + STRIP

    # --------------------------------------------------------------------------
    # Devices and their drops to the tracks
    # --------------------------------------------------------------------------
    def drop(channel, net, x, y_end):
        if net == "VSS":
            rect(cell, MET1, x - 0.13, rail_high - 0.2, x + 0.13, y_end)
            return
        ty = track_y[(channel, net)]
        rect(cell, MET1, x - 0.13, min(ty, y_end), x + 0.13, max(ty, y_end))
        via(cell, x, ty, VIA1, **VIA1_PADS)

    # one implant over the row, so that the gaps between fingers keep no
    # sliver of nsdm narrower than its spacing
    row_end = fingers[0][0] - MIRROR_HALF - 0.125
    rect(cell, NSDM, row_end, row_base - 0.125, -row_end, row_base + MIRROR_W + 0.125)
    gate_top = row_base + MIRROR_W + 0.48
    for x, name, left, right, gate in fingers:
        unit = mos(cell, x - MIRROR_HALF, row_base, MIRROR_W, MIRROR_L, "nfet_01v8")
        for cx, net in zip(unit["columns"], (left, right)):
            drop("low", net, cx, unit["bottom"])
        if gate == "VSS":
            # dummy gate down to the rail beside its outer source
            outer = x - MIRROR_HALF - 0.45 if x < 0 else x + MIRROR_HALF + 0.45
            rect(cell, MET1, min(outer, x) - 0.13, gate_top - 0.23, max(outer, x) + 0.13, gate_top)
            rect(cell, MET1, outer - 0.13, rail_high - 0.2, outer + 0.13, gate_top)
        else:
            drop("gate", gate, x, gate_top - 0.1)

    for x, name, out, drain in switches:
        flipped = gdstk.Cell("flipped")
        unit = mos(flipped, x - SWITCH_HALF, 0.0, SWITCH_W, SWITCH_L, "nfet_01v8")
        for polygon in flipped.polygons:
            polygon.mirror((0, switch_top / 2), (1, switch_top / 2))
            cell.add(polygon)
        for cx, net in zip(unit["columns"], (out, drain)):
            drop("high", net, cx, switch_top - unit["bottom"])
        drop("gate", "ON", x, switch_top - SWITCH_W - 0.3)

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
    for net in PORTS_TOP:
        stops[net].append(top)
    for net, x in trunk_x.items():
        rect(cell, MET3, x - 0.2, min(stops[net]) - 0.2, x + 0.2, min(top, max(stops[net]) + 0.2))
    for net in PORTS_TOP:
        rect(cell, MET3, trunk_x[net] - 0.2, top - 0.6, trunk_x[net] + 0.2, top)
        label(cell, MET3, net, trunk_x[net], top - 0.3)

    # --------------------------------------------------------------------------
    # Rails: VSS tap at the bottom, VDD along the top
    # --------------------------------------------------------------------------
    # No device of the bank sits on VDD; the rail only carries the port.
    tap_strip(cell, -EDGE + 0.125, rail_low, EDGE - 0.125, rail_high, metal=True)
    label(cell, MET1, "VSS", 0.0, (rail_low + rail_high) / 2)
    rect(cell, MET1, -EDGE, vdd_low, EDGE, top)
    label(cell, MET1, "VDD", 0.0, (vdd_low + top) / 2)

    return cell


if __name__ == "__main__":
    write_cell("rd_bias", draw)
