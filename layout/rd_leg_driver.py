#!/usr/bin/env python3
# ==============================================================================
# rd_leg_driver.py: layout of the bridge driver stage, drawn with gdstk
# ==============================================================================
import math

import gdstk

from primitives import (CHANNEL, LICON_PITCH, MET1, MET2, MET3, MET4, MET5, NSDM, NWELL, PSDM,
                        VIA1, VIA2, VIA4, cut_array, finger_row, gate_channel, grid, label,
                        rect, tap_ring, tap_strip, via, via_stack, wire, write_cell)

# ==============================================================================
# Devices
# ==============================================================================
L = 0.15

# Switch fingers of 10 um. Every source and drain strip holds LICON_COLUMNS
# columns of licon over its whole length: with one column the switch path
# ends 0.4 ohm over its limit at slow_hot.
FINGER_WIDTH  = 10.0
LICON_COLUMNS = 2
FINGER_PITCH  = 0.78     # gate to gate
STRIPE        = FINGER_PITCH - L

# name: kind, fingers in two rows, source net, type of the inner ring
SWITCHES = {
    "XMsw_p": ("pfet_01v8", 146, "PVDD", "n"),
    "XMsw_n": ("nfet_01v8", 54,  "PVSS", "p"),
}

# Driver chains from the input: (pfet w, nf), (nfet w, nf), output net
CHAINS = {
    "PSW_ON":   [((10, 1),   (5, 1),    "psw_drv1"),
                 ((48, 8),   (24, 4),   "psw_drv2"),
                 ((224, 32), (112, 16), "PSW_GATE")],
    "NSW_ON_B": [((4, 1),    (2, 1),    "nsw_drv1"),
                 ((18, 2),   (9, 1),    "nsw_drv2"),
                 ((84, 12),  (42, 6),   "NSW_GATE")],
}
DRIVER_STRIPE = 0.29     # one licon column

PORTS = ["NSW_ON_B", "PSW_ON", "NSW_GATE", "PSW_GATE", "OUT", "PVDD", "PVSS"]

# ==============================================================================
# Floorplan
# ==============================================================================
# Each row half is a band of met2, met3 and met4 joined by full via arrays:
# drains on the half next to the gate channel, sources on the outer half
BAND_GAP   = 0.40     # met3 and met4 spacing beside a band over 3 um wide
BAND_INSET = 0.25     # drain band back from the gate channel

# met5 plates: OUT over the drain bands of both arrays, PVDD and PVSS over
# the source bands, each pair of source plates joined by a strip at the side
PLATE_GAP   = 1.6
STRIP       = 6.0     # width of the PVDD and PVSS strips
STRIP_SETIN = 1.75    # strip edge to the diffusion

# via4 pitch from the bands up to each plate, 10 nm over the minimum as in
# CUT_RULES
PLATE_VIA4 = {"PVDD": 1.61, "OUT": 1.61, "PVSS": 1.61}

# Gate bus: met2 trunk in the channel, fed at its middle by a met3 feeder
TRUNK = 0.40

# Guard rings and the met4 supply rails over the outer rings
RING         = 0.6
RING_GAP     = 1.0
ARRAY_MARGIN = 1.0
WELL_MARGIN  = 0.25
BLOCK_GAP    = 1.0
RAIL         = 1.6

# Drivers
CONN_GAP   = 0.6      # diffusion edge to the met2 joining two stages
DRIVER_GAP = 2.0


# ==============================================================================
# Switch arrays
# ==============================================================================
def rings(cell, content, inner_type):
    """Two tap rings round the content, the inner one n-type in the array's
    well or p-type; returns the outer boxes of the inner and the outer ring."""
    x0, y0, x1, y1 = content
    grow = ARRAY_MARGIN + RING
    inner = (x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    grow += RING_GAP + RING
    outer = (x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    implant = {"n": NSDM, "p": PSDM}
    outer_type = "p" if inner_type == "n" else "n"
    tap_ring(cell, *inner, RING, implant=implant[inner_type], metal=True)
    tap_ring(cell, *outer, RING, implant=implant[outer_type], metal=True)
    if inner_type == "n":
        rect(cell, NWELL, inner[0] - WELL_MARGIN, inner[1] - WELL_MARGIN,
             inner[2] + WELL_MARGIN, inner[3] + WELL_MARGIN)
    else:
        bx0, by0, bx1, by1 = outer
        for sx0, sy0, sx1, sy1 in ((bx0, by0, bx1, by0 + RING), (bx0, by1 - RING, bx1, by1),
                                   (bx0, by0, bx0 + RING, by1), (bx1 - RING, by0, bx1, by1)):
            rect(cell, NWELL, sx0 - WELL_MARGIN, sy0 - WELL_MARGIN, sx1 + WELL_MARGIN,
                 sy1 + WELL_MARGIN)
    return inner, outer


def switch_array(cell, x, y, name):
    """Two rows of the switch from (x, y) up, mirrored about a shared gate
    channel, inside their guard rings. Returns the bands as (net, box), the
    middle of each row's band gap, the trunk and the rings."""
    kind, fingers, source, inner_type = SWITCHES[name]
    per_row = fingers // 2
    assert per_row * 2 == fingers

    # fingers and the gate channel
    lower = finger_row(cell, x, y, FINGER_WIDTH, L, kind, per_row, STRIPE, LICON_COLUMNS,
                       above=0.25)
    channel = y + FINGER_WIDTH
    upper = finger_row(cell, x, channel + CHANNEL, FINGER_WIDTH, L, kind, per_row, STRIPE,
                       LICON_COLUMNS, below=0.25)
    gate_channel(cell, lower["gates"], L, channel)
    cy = channel + 0.365

    # gate trunk over the met1 bar
    centres = [gx + L / 2 for gx in lower["gates"]]
    trunk = rect(cell, MET2, centres[0] - TRUNK / 2, cy - TRUNK / 2, centres[-1] + TRUNK / 2,
                 cy + TRUNK / 2)
    for cx in centres:
        rect(cell, VIA1, cx - 0.075, cy - 0.075, cx + 0.075, cy + 0.075)

    x0, x1 = lower["box"][0], lower["box"][2]
    top = upper["box"][3]
    inner, outer = rings(cell, (x0, y - 0.13, x1, top + 0.13), inner_type)

    # bands; the source bands reach over the inner ring, which they tie
    low = (y + channel - BAND_INSET) / 2
    high = (channel + CHANNEL + BAND_INSET + top) / 2
    halves = [(source, inner[1], low - BAND_GAP / 2, lower),
              ("OUT", low + BAND_GAP / 2, channel - BAND_INSET, lower),
              ("OUT", channel + CHANNEL + BAND_INSET, high - BAND_GAP / 2, upper),
              (source, high + BAND_GAP / 2, inner[3], upper)]
    bands = []
    for net, b0, b1, row in halves:
        via_stack(cell, x0, b0, x1, b1, MET2, MET4)
        _, r0, _, r1 = row["box"]
        for i, cx in enumerate(row["strips"]):
            if (source if i % 2 == 0 else "OUT") == net:
                reach = row["half"] - 0.055
                cut_array(cell, VIA1, cx - reach, max(b0, r0) + 0.085, cx + reach,
                          min(b1, r1) - 0.085, 0.15, 0.32)
        bands.append((net, (x0, b0, x1, b1)))
    for edge in (inner[1], inner[3] - RING):
        cut_array(cell, VIA1, x0 + 0.085, edge + 0.085, x1 - 0.085, edge + RING - 0.085, 0.15, 0.32)

    return {"bands": bands, "splits": (low, high), "trunk": trunk, "inner": inner,
            "outer": outer, "box": (x0, y, x1, top)}


def plate_vias(cell, band, plate, pitch):
    """via4 over the part of a band under its plate."""
    bx0, by0, bx1, by1 = band
    px0, py0, px1, py1 = plate
    if py0 < by1 and by0 < py1:
        cut_array(cell, VIA4, max(bx0 + 0.19, px0 + 0.31), max(by0 + 0.19, py0 + 0.31),
                  min(bx1 - 0.19, px1 - 0.31), min(by1 - 0.19, py1 - 0.31), 0.8, pitch)


# ==============================================================================
# Driver chains
# ==============================================================================
def driver(cell, chain, y, rail_low, rail_high):
    """Inverter chain from its input at x = 0 rightwards, NMOS below and PMOS
    above a gate channel over y, with the p-tap and n-tap strips at rail_low and
    rail_high. Returns the input join, the x of the output and the right edge."""
    x_conn = 0.0
    cy = y + 0.365
    tops, bottoms = [], []
    for (pw, pnf), (nw, nnf), net in chain:
        dx = x_conn + CONN_GAP
        prow = finger_row(cell, dx, y + CHANNEL, pw / pnf, L, "pfet_01v8", pnf, DRIVER_STRIPE,
                          below=0.25)
        nrow = finger_row(cell, dx, y - nw / nnf, nw / nnf, L, "nfet_01v8", nnf, DRIVER_STRIPE,
                          above=0.25)
        wider = prow if pnf >= nnf else nrow
        gate_channel(cell, wider["gates"], L, y, x0=x_conn - 0.16)
        via(cell, x_conn, cy, VIA1, (0.26, 0.32), (0.4, 0.32))

        # drains to met2 bars beside the channel, joined right of the stage
        x_out = max(prow["box"][2], nrow["box"][2]) + CONN_GAP
        bars = {"p": y + CHANNEL + 0.5, "n": y - 0.5}
        for side, row in (("p", prow), ("n", nrow)):
            drains = row["strips"][1::2]
            rect(cell, MET2, drains[0] - 0.2, bars[side] - 0.2, x_out + 0.2, bars[side] + 0.2)
            for cx in drains:
                rect(cell, VIA1, cx - 0.075, bars[side] - 0.075, cx + 0.075, bars[side] + 0.075)
        rect(cell, MET2, x_out - 0.2, bars["n"] - 0.2, x_out + 0.2, bars["p"] + 0.2)
        # the gate ports take their labels at the far ends of the trunks
        if net not in PORTS:
            label(cell, MET2, net, x_out, bars["p"])

        tops.append((prow["box"][3], prow["strips"][0::2]))
        bottoms.append((nrow["box"][1], nrow["strips"][0::2]))
        x_conn = x_out

    # taps, with the sources run out to them
    right = x_conn + 0.5
    tap_strip(cell, -0.5, rail_high - RING, right, rail_high, NSDM, metal=True)
    tap_strip(cell, -0.5, rail_low, right, rail_low + RING, PSDM, metal=True)
    for top, sources in tops:
        for cx in sources:
            rect(cell, MET1, cx - 0.13, top, cx + 0.13, rail_high - RING + 0.1)
    for bottom, sources in bottoms:
        for cx in sources:
            rect(cell, MET1, cx - 0.13, rail_low + RING - 0.1, cx + 0.13, bottom)
    rect(cell, NWELL, -0.5 - WELL_MARGIN, y + CHANNEL - 0.18, right + WELL_MARGIN,
         rail_high + WELL_MARGIN)
    for y0 in (rail_low, rail_high - RING):
        via_stack(cell, -0.5, y0, right, y0 + RING, MET1, MET4)

    return {"input": (0.0, cy), "output": x_conn, "right": right}


# ==============================================================================
# Top cell
# ==============================================================================
def draw(lib):
    if STRIPE < 0.28 + LICON_PITCH * (LICON_COLUMNS - 1) - 1e-9:
        raise SystemExit(f"rd_leg_driver.py: a {FINGER_PITCH} um finger pitch leaves no room "
                         f"for {LICON_COLUMNS} licon columns")
    cell = lib.new_cell("rd_leg_driver")

    # --------------------------------------------------------------------------
    # Arrays side by side on one channel line, PMOS diffusion from x = 0
    # --------------------------------------------------------------------------
    ring_depth = ARRAY_MARGIN + RING + RING_GAP + RING
    base = ring_depth + 0.13
    p = switch_array(cell, 0.0, base, "XMsw_p")
    n_x = p["outer"][2] + BLOCK_GAP + ring_depth
    n = switch_array(cell, n_x, base, "XMsw_n")
    bottom, top = p["outer"][1], p["outer"][3]
    low, high = p["splits"]

    # --------------------------------------------------------------------------
    # met4 supply rails over the outer rings, tied to the rings of their net
    # --------------------------------------------------------------------------
    rails = {"PVSS": (bottom + RING - RAIL, bottom + RING), "PVDD": (top - RING, top - RING + RAIL)}
    via_stack(cell, p["outer"][0], bottom, p["outer"][2], bottom + RING, MET1, MET4)
    via_stack(cell, n["outer"][0], top - RING, n["outer"][2], top, MET1, MET4)

    # --------------------------------------------------------------------------
    # Drivers, mirrored on the right, each channel on the arrays' channel line
    # --------------------------------------------------------------------------
    channel = base + FINGER_WIDTH
    built = {}
    for port in ("PSW_ON", "NSW_ON_B"):
        unit = lib.new_cell(f"rd_leg_driver_{port.lower()}")
        built[port] = (unit, driver(unit, CHAINS[port], channel, bottom, top))
    p_unit, p_driver = built["PSW_ON"]
    n_unit, n_driver = built["NSW_ON_B"]
    p_origin = p["outer"][0] - DRIVER_GAP - p_driver["right"]
    n_origin = n["outer"][2] + DRIVER_GAP + n_driver["right"]
    cell.add(gdstk.Reference(p_unit, (p_origin, 0)))
    cell.add(gdstk.Reference(n_unit, (n_origin, 0), rotation=math.pi, x_reflection=True))
    left, right = p_origin - 0.5, n_origin + 0.5
    for y0, y1 in rails.values():
        rect(cell, MET4, left, y0, right, y1)

    # --------------------------------------------------------------------------
    # Plates and strips
    # --------------------------------------------------------------------------
    strip_p = (p["box"][0] - STRIP_SETIN - STRIP, p["box"][0] - STRIP_SETIN)
    strip_n = (n["box"][2] + STRIP_SETIN, n["box"][2] + STRIP_SETIN + STRIP)
    cell_low, cell_high = rails["PVSS"][0], rails["PVDD"][1]
    plates = {
        "PVDD": [(strip_p[0], high + PLATE_GAP / 2, p["inner"][2], cell_high),
                 (strip_p[0], cell_low, p["inner"][2], low - PLATE_GAP / 2)],
        "PVSS": [(n["inner"][0], high + PLATE_GAP / 2, strip_n[1], cell_high),
                 (n["inner"][0], cell_low, strip_n[1], low - PLATE_GAP / 2)],
        "OUT":  [(strip_p[1] + PLATE_GAP, low + PLATE_GAP / 2, strip_n[0] - PLATE_GAP,
                  high - PLATE_GAP / 2)],
    }
    for boxes in plates.values():
        for box in boxes:
            rect(cell, MET5, *box)
    for x0, x1 in (strip_p, strip_n):
        rect(cell, MET5, x0, cell_low, x1, cell_high)
    for array in (p, n):
        for net, band in array["bands"]:
            for plate in plates[net]:
                plate_vias(cell, band, plate, PLATE_VIA4[net])

    # PVDD rail up to its top plate, PVSS rail up to its bottom plate
    for net, plate in (("PVDD", plates["PVDD"][0]), ("PVSS", plates["PVSS"][1])):
        y0, y1 = rails[net]
        cut_array(cell, VIA4, plate[0] + 0.31, y0 + 0.19, plate[2] - 0.31, y1 - 0.19, 0.8,
                  PLATE_VIA4[net])

    # --------------------------------------------------------------------------
    # Feeders from the last stages to the middle of the trunks
    # --------------------------------------------------------------------------
    for (unit_driver, origin, sign), array, gate, far in (
            ((p_driver, p_origin, 1), p, "PSW_GATE", 2),
            ((n_driver, n_origin, -1), n, "NSW_GATE", 0)):
        xo = origin + sign * unit_driver["output"]
        trunk = array["trunk"]
        fy = (trunk[1] + trunk[3]) / 2
        xm = grid((trunk[0] + trunk[2]) / 2)
        via(cell, xo, fy, VIA2, (0.4, 0.4), (0.4, 0.4))
        wire(cell, MET3, xo, fy, xm, fy, TRUNK)
        via(cell, xm, fy, VIA2, (0.4, 0.4), (0.4, 0.4))

        # port at the far end, so that the dead-time sense sees the latest finger
        label(cell, MET2, gate, trunk[far] - sign * 0.2, fy)

    # --------------------------------------------------------------------------
    # Port labels
    # --------------------------------------------------------------------------
    cy = channel + 0.365
    for port, (unit_driver, origin, sign) in (("PSW_ON", (p_driver, p_origin, 1)),
                                              ("NSW_ON_B", (n_driver, n_origin, -1))):
        xi, yi = unit_driver["input"]
        label(cell, MET2, port, origin + sign * xi, yi)
    label(cell, MET5, "PVDD", sum(strip_p) / 2, cy)
    label(cell, MET5, "PVSS", sum(strip_n) / 2, cy)
    label(cell, MET5, "OUT", (p["outer"][2] + n["outer"][0]) / 2, cy)

    cell.flatten()
    return cell


if __name__ == "__main__":
    write_cell("rd_leg_driver", draw)
