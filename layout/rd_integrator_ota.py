# ==============================================================================
# rd_integrator_ota.py: OTA half of the rd_integrator layout
# ==============================================================================

import gdstk

# ==============================================================================
# Primitives
# ==============================================================================

# GDS layers
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
LVTN  = (125, 44)
TEXT  = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

GRID   = 0.005
SD     = 0.40     # source or drain strip between gates
CUT    = 0.17     # licon and mcon
PITCH  = 0.36     # cut pitch, set by mcon spacing


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    layer, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


def spread(lo, hi, margin):
    """Centres of contact cuts filling [lo, hi] with a margin at each end."""
    count = max(1, int((hi - lo - 2 * margin - CUT) / PITCH + 1e-6) + 1)
    first = (lo + hi) / 2 - (count - 1) * PITCH / 2
    return [snap(first + i * PITCH) for i in range(count)]


def cuts(cell, layer, xs, ys, size=CUT):
    for x in xs:
        for y in ys:
            rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def mos_width(l, fingers):
    return fingers * l + (fingers + 1) * SD


def mos(cell, x, y, w, l, kind, fingers=1):
    """MOS unit with its diffusion's lower left corner at (x, y), gates contacted
    on a poly bar above the diffusion. Returns the source and drain columns,
    the bottom of their metal, and the gate contact point."""
    x, y = snap(x), snap(y)
    width = mos_width(l, fingers)
    top = y + w
    rect(cell, DIFF, x, y, x + width, top)
    implant = PSDM if kind.startswith("pfet") else NSDM
    rect(cell, implant, x - 0.125, y - 0.125, x + width + 0.125, top + 0.125)
    if "lvt" in kind:
        rect(cell, LVTN, x - 0.18, y - 0.18, x + width + 0.18, top + 0.18)

    # source and drain columns
    ys = spread(y, top, 0.06)
    columns = []
    for i in range(fingers + 1):
        cx = snap(x + i * (l + SD) + SD / 2)
        columns.append(cx)
        cuts(cell, LICON, [cx], ys)
        cuts(cell, MCON, [cx], ys)
        li_low = min(ys[0] - 0.165, ys[-1] + 0.165 - 0.5)
        rect(cell, LI, cx - 0.085, li_low, cx + 0.085, ys[-1] + 0.165)
        rect(cell, MET1, cx - 0.13, ys[0] - 0.145, cx + 0.13, ys[-1] + 0.145)

    # gates and contact bar
    pad = max(0.0, (0.33 - l) / 2)
    gates = [x + SD + i * (l + SD) for i in range(fingers)]
    for gx in gates:
        rect(cell, POLY, gx, y - 0.15, gx + l, top + 0.25)
    rect(cell, POLY, gates[0] - pad, top + 0.2, gates[-1] + l + pad, top + 0.53)
    xs = [c for gx in gates for c in spread(gx - pad, gx + l + pad, 0.08)]
    cy = top + 0.365
    cuts(cell, LICON, xs, [cy])
    cuts(cell, MCON, xs, [cy])
    rect(cell, LI, xs[0] - 0.165, top + 0.28, xs[-1] + 0.165, top + 0.45)
    reach = max(0.165, 0.2 + (xs[0] - xs[-1]) / 2)
    rect(cell, MET1, xs[0] - reach, top + 0.25, xs[-1] + reach, top + 0.48)
    rect(cell, NPC, xs[0] - 0.185, top + 0.18, xs[-1] + 0.185, top + 0.55)

    return {"columns": columns, "bottom": ys[0] - 0.145,
            "gate": (snap(x + width / 2), top + 0.35)}


def via1(cell, x, y):
    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cell, x, y):
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, MET2, x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    rect(cell, MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def tap_strip(cell, x0, y0, x1, y1, implant, metal=True):
    """Tap with licon and li along its length, and mcon and met1 if asked."""
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, LI, x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        xs, ys = spread(x0, x1, 0.2), [snap((y0 + y1) / 2)]
    else:
        xs, ys = [snap((x0 + x1) / 2)], spread(y0, y1, 0.2)
    cuts(cell, LICON, xs, ys)
    if metal:
        rect(cell, MET1, x0, y0, x1, y1)
        cuts(cell, MCON, xs, ys)


def tap_ring(cell, x0, y0, x1, y1, width=0.6):
    """P-tap ring with its outer edge on the given box."""
    tap_strip(cell, x0, y0, x1, y0 + width, PSDM)
    tap_strip(cell, x0, y1 - width, x1, y1, PSDM)
    tap_strip(cell, x0, y0 + width, x0 + width, y1 - width, PSDM)
    tap_strip(cell, x1 - width, y0 + width, x1, y1 - width, PSDM)


# ==============================================================================
# Devices
# ==============================================================================

NLVT, NFET = "nfet_01v8_lvt", "nfet_01v8"
PLVT, PFET = "pfet_01v8_lvt", "pfet_01v8"

# name: type, w, l, fingers, drain, gate, source
DEVICES = {
    "MMUTEA":  (NLVT, 20,  0.5,  1, "ina",    "mute_n", "sa"),
    "MMUTEB":  (NLVT, 20,  0.5,  1, "inb",    "mute_n", "sb"),
    "MREPA":   (NLVT, 20,  0.5,  1, "sa",     "MUTE",   "repa"),
    "MREPB":   (NLVT, 20,  0.5,  1, "sb",     "MUTE",   "repb"),
    "MRSTA":   (NLVT, 2,   0.5,  1, "INTN",   "RST",    "sa"),
    "MRSTB":   (NLVT, 2,   0.5,  1, "INTP",   "RST",    "sb"),
    "MMUTEIP": (PFET, 1,   0.15, 1, "mute_n", "MUTE",   "VDD"),
    "MMUTEIN": (NFET, 0.5, 0.15, 1, "mute_n", "MUTE",   "VSS"),
    "MONIP":   (PFET, 1,   0.15, 1, "on_n",   "ON",     "VDD"),
    "MONIN":   (NFET, 0.5, 0.15, 1, "on_n",   "ON",     "VSS"),
    "MPD1":    (PFET, 20,  8,    1, "IBOTA",  "IBOTA",  "VDD"),
    "MPD2":    (PFET, 20,  8,    1, "IBOTA",  "IBOTA",  "VDD"),
    "MPNB":    (PFET, 20,  8,    1, "nbias",  "IBOTA",  "VDD"),
    "MPNC":    (PFET, 20,  8,    1, "vnc",    "IBOTA",  "VDD"),
    "MNB":     (NFET, 2,   4,    1, "nbias",  "nbias",  "VSS"),
    "MNPC":    (NFET, 2,   4,    1, "vpc",    "nbias",  "VSS"),
    "MNCT":    (NFET, 2,   4,    1, "cmtail", "nbias",  "VSS"),
    "MPCD":    (PLVT, 1,   3,    1, "vpc",    "vpc",    "VDD"),
    "MNCD":    (NLVT, 0.5, 5,    1, "vnc",    "vnc",    "VSS"),
    "MOFFP":   (PFET, 1,   0.15, 1, "IBOTA",  "ON",     "VDD"),
    "MOFFN":   (NFET, 1,   0.15, 1, "nbias",  "on_n",   "VSS"),
    "MOFFC":   (NFET, 1,   0.15, 1, "vnc",    "on_n",   "VSS"),
    "MOFFM":   (NFET, 1,   0.15, 1, "cmfb",   "on_n",   "VSS"),
    "MCA":     (PLVT, 12,  1,    1, "INTN",   "vpc",    "fa"),
    "MCB":     (PLVT, 12,  1,    1, "INTP",   "vpc",    "fb"),
    "MNCA":    (NLVT, 4,   1,    1, "INTN",   "vnc",    "ka"),
    "MNCB":    (NLVT, 4,   1,    1, "INTP",   "vnc",    "kb"),
    "MCM1":    (NLVT, 4,   1,    1, "cmd",    "cms",    "cmtail"),
    "MCM2":    (NLVT, 4,   1,    1, "cmr",    "VCM",    "cmtail"),
    "MCP1":    (PLVT, 2,   1,    1, "cmd",    "cmd",    "VDD"),
    "MCP2":    (PLVT, 2,   1,    1, "cmfb",   "cmd",    "VDD"),
    "MCP3":    (PLVT, 2,   1,    1, "cmr",    "cmr",    "VDD"),
    "MCD":     (NFET, 1.1, 8,    1, "cmfb",   "cmfb",   "VSS"),
    "DN":      (NLVT, 10,  4,    2, "VSS",    "VSS",    "VSS"),
    "DP":      (PFET, 20,  8,    1, "VDD",    "VDD",    "VDD"),
}
for i in range(1, 5):
    DEVICES[f"M1A{i}"] = (NLVT, 10, 4, 2, "fa", "sa", "tail")
    DEVICES[f"M1B{i}"] = (NLVT, 10, 4, 2, "fb", "sb", "tail")
for i in range(1, 7):
    DEVICES[f"MT{i}"] = (NFET, 2, 4, 1, "tail", "nbias", "VSS")
for i in range(1, 6):
    DEVICES[f"MPA{i}"] = (PFET, 20, 8, 1, "fa", "IBOTA", "VDD")
    DEVICES[f"MPB{i}"] = (PFET, 20, 8, 1, "fb", "IBOTA", "VDD")
for i in range(1, 3):
    DEVICES[f"MSA{i}"] = (NFET, 2.2, 8, 1, "ka", "cmfb", "VSS")
    DEVICES[f"MSB{i}"] = (NFET, 2.2, 8, 1, "kb", "cmfb", "VSS")

# ==============================================================================
# Floorplan
# ==============================================================================

# Rows from the bottom up: centre group, then left and right groups placed
# outward from it. Right-hand devices are drawn mirrored.
ROWS = [
    ("switch", [], ["MRSTA", "MREPA", "MMUTEA"], ["MRSTB", "MREPB", "MMUTEB"]),
    ("pair1", ["DN", "M1A1", "M1B1", "M1B2", "M1A2", "DN"], [], []),
    ("pair2", ["DN", "M1B3", "M1A3", "M1A4", "M1B4", "DN"], [], []),
    ("nmos", ["MT1", "MT2", "MT3", "MSA1", "MSB1", "MSB2", "MSA2", "MT4", "MT5", "MT6"],
             ["MNCA", "MCM1", "MNB", "MNCT", "MOFFN", "MOFFM", "MMUTEIN"],
             ["MNCB", "MCM2", "MNPC", "MCD", "MNCD", "MOFFC", "MONIN"]),
    ("fold", ["DP", "MPNB", "MPB1", "MPD1", "MPA1", "MPA2", "MPB2", "MPA3", "DP",
              "MPB3", "MPA4", "MPB4", "MPB5", "MPD2", "MPA5", "MPNC", "DP"], [], []),
    ("pmos", ["MCP1", "MCP2", "MCP3"], ["MCA", "MPCD", "MMUTEIP"], ["MCB", "MOFFP", "MONIP"]),
]
PMOS_ROWS = ("fold", "pmos")
GAP = 0.8          # diffusion to diffusion in a row

# Met3 trunks, A half left of the axis and B half mirrored
TRUNK_PITCH = 0.8
TRUNK_LEFT  = ["sa", "ina", "repa", "INTN", "fa", "tail", "nbias", "vnc", "vpc",
               "IBOTA", "cmd", "VDD", "MUTE", "RST"]
TRUNK_RIGHT = ["sb", "inb", "repb", "INTP", "fb", "cmfb", "cmr", "cms", "VCM",
               "mute_n", "on_n", "ON"]
TRUNK_X = {"VSS": 0.0}
for i, net in enumerate(TRUNK_LEFT):
    TRUNK_X[net] = -(i + 1) * TRUNK_PITCH
for i, net in enumerate(TRUNK_RIGHT):
    TRUNK_X[net] = (i + 1) * TRUNK_PITCH

PARTNER = {"sb": "sa", "inb": "ina", "repb": "repa", "INTP": "INTN", "fb": "fa", "kb": "ka"}

BOTTOM_PINS = ["sa", "sb", "ina", "inb", "repa", "repb", "INTP", "INTN", "cms", "VSS"]
TOP_PINS    = ["VCM", "MUTE", "RST", "IBOTA", "ON", "VDD", "VSS"]

TRACK_PITCH = 0.6
RING        = 0.6
PIN_ZONE    = 2.4     # ring edge to the first channel


def columns_of(name, mirrored):
    kind, w, l, fingers, drain, gate, source = DEVICES[name]
    nets = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    return nets[::-1] if mirrored else nets


# ==============================================================================
# Drawing
# ==============================================================================

def place(center, left, right):
    """x of each device's left edge, with its mirror flag."""
    widths = {n: mos_width(DEVICES[n][2], DEVICES[n][3]) for n in center + left + right}
    total = sum(widths[n] for n in center) + GAP * max(0, len(center) - 1)
    placed = []
    x = -total / 2
    for n in center:
        placed.append((n, x, False))
        x += widths[n] + GAP
    edge = total / 2 + GAP if center else GAP / 2
    for n in left:
        placed.append((n, -edge - widths[n], False))
        edge += widths[n] + GAP
    edge = total / 2 + GAP if center else GAP / 2
    for n in right:
        placed.append((n, edge, True))
        edge += widths[n] + GAP
    return placed


def assign(spans):
    """Track index of each net. A B-half net takes its A partner's track
    where the two do not overlap, so the pair is routed as mirror images."""
    index = {}
    for net, (lo, hi) in spans.items():
        if net in TRUNK_X:
            lo, hi = min(lo, TRUNK_X[net]), max(hi, TRUNK_X[net])
        partner = PARTNER.get(net)
        if partner in index:
            plo, phi = spans[partner]
            if partner in TRUNK_X:
                plo, phi = min(plo, TRUNK_X[partner]), max(phi, TRUNK_X[partner])
            if hi + 0.6 < plo or phi + 0.6 < lo:
                index[net] = index[partner]
                continue
        index[net] = max(index.values(), default=-1) + 1
    return index


def draw_ota(lib):
    cell = lib.new_cell("rd_integrator_ota")

    # tracks of each channel
    plan = []
    for row, center, left, right in ROWS:
        placed = place(center, left, right)
        sd_spans, gate_spans = {}, {}
        for name, x, mirrored in placed:
            right_edge = x + mos_width(DEVICES[name][2], DEVICES[name][3])
            channels = [(sd_spans, net) for net in columns_of(name, mirrored)]
            for spans, net in channels + [(gate_spans, DEVICES[name][5])]:
                lo, hi = spans.get(net, (x, right_edge))
                spans[net] = (min(lo, x), max(hi, right_edge))
        plan.append((row, placed, assign(sd_spans), assign(gate_spans)))

    # vertical stack
    tracks = {}       # (channel, net) -> y
    bases = {}        # row -> y of its diffusion
    taps = {}
    strips = []       # (y, row is PMOS)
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
    terminals = {}    # (channel, net) -> [(x, y)]
    half = 0.0
    for row, placed, sd_nets, gate_nets in plan:
        base = bases[row]
        for name, x, mirrored in placed:
            kind, w, l, fingers, drain, gate, source = DEVICES[name]
            unit = mos(cell, x, base, w, l, kind, fingers)
            for cx, net in zip(unit["columns"], columns_of(name, mirrored)):
                terminals.setdefault((row + ".sd", net), []).append((cx, unit["bottom"]))
            terminals.setdefault((row + ".g", gate), []).append(unit["gate"])
            half = max(half, abs(x), abs(x + mos_width(l, fingers)))
    half = max(half, max(abs(v) for v in TRUNK_X.values())) + 3.0

    # n-well and its taps
    well_low = taps["low"] - 1.0
    rect(cell, NWELL, -half + 1.4, well_low, half - 1.4, taps["high"] + 1.0)
    for key in ("low", "high"):
        tap_strip(cell, -half + 2.0, taps[key] - 0.3, half - 2.0, taps[key] + 0.3, NSDM)
        via1(cell, TRUNK_X["VDD"], taps[key])
        via2(cell, TRUNK_X["VDD"], taps[key])
    side = half - 2.0
    for x in (-side, side - 0.6):
        tap_strip(cell, x, taps["low"] + 0.3, x + 0.6, taps["high"] - 0.3, NSDM)
    label(cell, MET1, "VDD", -half + 2.3, taps["low"])

    # row taps, li only, so that row metal crosses them; latch-up asks for
    # a tap within 15 um of every diffusion
    for y, pmos in strips:
        if pmos:
            tap_strip(cell, -side + 0.6, y - 0.25, side - 0.6, y + 0.25, NSDM, metal=False)
        else:
            tap_strip(cell, -half + RING, y - 0.25, half - RING, y + 0.25, PSDM, metal=False)

    # substrate ring
    # implant edge, not tap edge, on the region's boundary
    tap_ring(cell, -half, 0.125, half, top - 0.125, RING)
    label(cell, MET1, "VSS", -half + 0.4, 0.4)

    # channels
    reach = {}        # net -> y of every trunk stop
    for (channel, net), points in terminals.items():
        ty = tracks[(channel, net)]
        xs = [px for px, py in points]
        if net in TRUNK_X:
            xs.append(TRUNK_X[net])
            via2(cell, TRUNK_X[net], ty)
            reach.setdefault(net, []).append(ty)
        rect(cell, MET2, min(xs) - 0.2, ty - 0.15, max(xs) + 0.2, ty + 0.15)
        label(cell, MET2, net, min(xs), ty)
        for px, py in points:
            rect(cell, MET1, px - 0.13, min(py, ty), px + 0.13, max(py, ty))
            via1(cell, px, ty)

    # trunks and pins
    pins = {}
    bottom_stop, top_stop = RING + 1.0, top - RING - 1.0
    reach["VDD"] += [taps["low"], taps["high"]]
    for net in BOTTOM_PINS:
        reach[net].append(bottom_stop)
    for net in TOP_PINS:
        reach[net].append(top_stop)
    for net, stops in reach.items():
        x = TRUNK_X[net]
        if len(stops) > 1:
            rect(cell, MET3, x - 0.2, min(stops) - 0.2, x + 0.2, max(stops) + 0.2)
    for net in BOTTOM_PINS:
        x = TRUNK_X[net]
        via2(cell, x, bottom_stop)
        box = (snap(x - 0.2), 0.0, snap(x + 0.2), snap(bottom_stop + 0.15))
        rect(cell, MET2, *box)
        label(cell, MET2, net, x, 0.3)
        pins.setdefault(net, []).append(box)
    for net in TOP_PINS:
        x = TRUNK_X[net]
        via2(cell, x, top_stop)
        box = (snap(x - 0.2), snap(top_stop - 0.15), snap(x + 0.2), snap(top))
        rect(cell, MET2, *box)
        label(cell, MET2, net, x, top - 0.3)
        pins.setdefault(net, []).append(box)
    via1(cell, TRUNK_X["VSS"], 0.125 + RING / 2)
    via1(cell, TRUNK_X["VSS"], top - 0.125 - RING / 2)

    return cell, pins
