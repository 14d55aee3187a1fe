#!/usr/bin/env python3
# ==============================================================================
# rd_integrator.py: layout of the loop integrator, drawn with gdstk
# ==============================================================================

import gdstk

from primitives import (CUT, DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET4, NPC, NSDM, NWELL,
                        POLY, PSDM, RPM, VIA1, VIA2, VIA3, centre, cuts, finger_nets, gates,
                        implanted, label, mim_unit, mos, mos_width, place_row, rect, resistor_unit,
                        tap_ring, tap_strip, via, wire, write_cell)

# ==============================================================================
# Passive half: resistor arrays, Cint, CMFB MIMs, MOS capacitors
# ==============================================================================
RES_TRACK = 0.32     # met2 channel track and met1 stub width
RES_PITCH = 0.8      # channel track pitch


def to_spine(cell, layer, x, y, spine, width):
    """Run a wire on met1, met2 or met4 from x to the met3 spine at x = spine."""
    inward = 1 if spine < x else -1
    if layer == MET1:
        wire(cell, MET1, x, y, spine + 0.8 * inward, y, width)
        via(cell, spine + 0.8 * inward, y, VIA1)
        wire(cell, MET2, spine + 0.8 * inward, y, spine, y, 0.32)
        via(cell, spine, y, VIA2)
    elif layer == MET2:
        wire(cell, MET2, x, y, spine, y, width)
        via(cell, spine, y, VIA2)
    else:
        wire(cell, MET4, x, y, spine, y, width)
        via(cell, spine, y, VIA3)


def mos_cap_row(cell, x0, y0, fingers, width, length):
    """nfet_01v8_lvt fingers with shared VSS diffusions and a tap strip below.

    (x0, y0) is the lower left corner of the diffusion. The gates join in a
    poly bar above the diffusion; the met1 bar over it is returned.
    """
    sd   = 0.29
    span = mos_width(length, fingers, sd)
    top  = y0 + width
    implanted(cell, DIFF, NSDM, x0, y0, x0 + span, top)
    rect(cell, LVTN, x0 + sd - 0.18, y0 - 0.18, x0 + span - sd + 0.18, top + 0.18)

    # gates and their poly bar
    gates(cell, x0, y0 - 0.13, top + 0.44, length, sd, fingers)
    rect(cell, POLY, x0 + sd, top + 0.1, x0 + span - sd, top + 0.44)
    rect(cell, NPC, x0 + sd, top + 0.09, x0 + span - sd, top + 0.46)
    cuts(cell, LICON, x0 + sd + 0.1, top + 0.19, x0 + span - sd - 0.1, top + 0.36, CUT, 0.34)
    rect(cell, LI, x0 + sd, top + 0.19, x0 + span - sd, top + 0.36)
    cuts(cell, MCON, x0 + sd + 0.1, top + 0.19, x0 + span - sd - 0.1, top + 0.36)
    bar = rect(cell, MET1, x0 + sd, top + 0.16, x0 + span - sd, top + 0.39)

    ty1 = y0 - 0.7
    tap_strip(cell, x0, ty1 - 0.41, x0 + span, ty1, margin=0.1, pitch=0.34)

    # source and drain strips, tied to the tap through li
    for i in range(fingers + 1):
        xc = x0 + sd / 2 + i * (length + sd)
        cuts(cell, LICON, xc - 0.085, y0 + 0.06, xc + 0.085, top - 0.06, CUT, 0.34)
        rect(cell, LI, xc - 0.085, ty1 - 0.1, xc + 0.085, top)
    return bar


def resistor_ring(cell, x0, y0, x1, y1):
    """p-tap ring 0.41 wide around the box, p+ implant over all of it."""
    tap_ring(cell, x0 - 0.41, y0 - 0.41, x1 + 0.41, y1 + 0.41, 0.41, margin=0.12, pitch=0.34)
    rect(cell, PSDM, x0 - 0.535, y0 - 0.535, x1 + 0.535, y1 + 0.535)


def stub(cell, head, x, y):
    """met1 from a resistor head to a channel track, via1 at the track."""
    _, hy0, _, hy1 = head
    if y > hy1:
        rect(cell, MET1, x - RES_TRACK / 2, hy0, x + RES_TRACK / 2, y + RES_TRACK / 2)
    else:
        rect(cell, MET1, x - RES_TRACK / 2, y - RES_TRACK / 2, x + RES_TRACK / 2, hy1)
    via(cell, x, y, VIA1)


def string_order(units, side):
    """Series order: row 0 then row 1, snaking, A from the left and B from the right."""
    order = []
    for row in (0, 1):
        xs = sorted(x for r, x in units if r == row)
        if (row == 0) == (side == "B"):
            xs.reverse()
        order += [(row, x) for x in xs]
    return order


def resistor_array(cell, strings, dummies, width, length, yrows, channels, end_tracks):
    """Units of every string and the dummies, wired through met2 channel tracks.

    strings: name -> (order, nodes, start, finish, entry), order of (row, x) in
    series, entry 0 for the top head of the first unit, 1 for its bottom head.
    channels: (name, row, head) -> track y. Returns the end points {net: (x, y)}
    and the heads of the dummies.
    """
    heads = {}
    for order, *_ in strings.values():
        for row, x in order:
            heads[(row, x)] = resistor_unit(cell, x, yrows[row], width, length)
    for row, x in dummies:
        heads[(row, x)] = resistor_unit(cell, x, yrows[row], width, length)

    end = length / 2 + 2.08
    for row, y in enumerate(yrows):
        xs = [x for r, x in heads if r == row]
        rect(cell, RPM, min(xs) - width / 2 - 0.2, y - end - 0.2, max(xs) + width / 2 + 0.2, y + end + 0.2)

    ends = {}
    for name, (order, nodes, start, finish, entry) in strings.items():
        steps = []
        head = entry
        for index, unit in enumerate(order):
            if index and unit[0] != order[index - 1][0]:
                head = 0
            steps.append((unit, head, 1 - head))
            head = 1 - head

        for index in range(len(steps) - 1):
            unit, _, leave = steps[index]
            after, enter, _ = steps[index + 1]
            key = (name, unit[0], leave) if unit[0] == after[0] else (name, "turn")
            y = channels[key]
            stub(cell, heads[unit][leave], unit[1], y)
            stub(cell, heads[after][enter], after[1], y)
            wire(cell, MET2, unit[1], y, after[1], y, RES_TRACK)
            label(cell, MET2, nodes[index], (unit[1] + after[1]) / 2, y)

        for net, (unit, h) in ((start, (steps[0][0], steps[0][1])), (finish, (steps[-1][0], steps[-1][2]))):
            y = end_tracks.get(net, channels[(name, unit[0], h)])
            stub(cell, heads[unit][h], unit[1], y)
            ends[net] = (unit[1], y)

    return ends, [heads[d] for d in dummies]


def dummy_ties(cell, dummy_heads, ring_x):
    """li from the dummies' heads out to the tap ring."""
    for x0, y0, x1, y1 in (box for pair in dummy_heads for box in pair):
        rect(cell, LI, -ring_x if x0 < 0 else x0, y0, x1 if x0 < 0 else ring_x, y1)


def interleave(count, kinds):
    """Spread the kinds over column pairs 1..count in proportion to their share."""
    total = sum(n for _, n in kinds)
    placed = {k: 0 for k, _ in kinds}
    result = []
    for k in range(1, count + 1):
        best = max(kinds, key=lambda item: item[1] * k / total - placed[item[0]])
        placed[best[0]] += 1
        result.append(best[0])
    return result


def draw_passives(lib):
    cell = lib.new_cell("rd_integrator_passives")
    pins = {}

    def pin(net, x0, y0, x1, y1):
        box = rect(cell, MET2, x0, y0, x1, y1)
        pins.setdefault(net, []).append(box)
        label(cell, MET2, net, *centre(box))

    # --------------------------------------------------------------------------
    # Floorplan
    # --------------------------------------------------------------------------
    edge   = 97.0
    spines = {"sa": 88.0, "INTN": 90.0, "ina": 92.0, "repa": 94.0}
    mirror = {"sa": "sb", "INTN": "INTP", "ina": "inb", "repa": "repb"}
    spine_x = {"cms": 0.0}
    for net, x in spines.items():
        spine_x[net] = -x
        spine_x[mirror[net]] = x
    spine_ends = {net: [] for net in spine_x}

    # --------------------------------------------------------------------------
    # Rin, Rfb and replica array
    # --------------------------------------------------------------------------
    rpitch  = 1.89
    rlength = 42.5
    rend    = rlength / 2 + 2.05
    rcols   = 29
    ring_in_top = -2.41
    t1  = [ring_in_top - 1.0 - i * RES_PITCH for i in range(6)]
    yr0 = t1[-1] - 1.0 - rend
    mid = [yr0 - rend - 1.0 - i * RES_PITCH for i in range(18)]
    yr1 = mid[-1] - 1.0 - rend
    b2  = [yr1 - rend - 1.0 - i * RES_PITCH for i in range(7)]
    ring_in_bottom = b2[-1] - 1.0
    ring_x = (rcols + 1) * rpitch + 1.41 / 2 + 1.0

    # column pairs +-k hold A at (0, -k), (1, +k) and B mirrored, or the reverse
    kinds = interleave(rcols, [("rfb", 20), ("rep", 5), ("rin", 4)])
    units = {name: [] for name in ("rina", "rinb", "rfba", "rfbb", "repa", "repb")}
    for k, kind in enumerate(kinds, start=1):
        a, b = {"rin": ("rina", "rinb"), "rfb": ("rfba", "rfbb"), "rep": ("repa", "repb")}[kind]
        s = -1 if k % 2 else 1
        units[a] += [(0, s * k * rpitch), (1, -s * k * rpitch)]
        units[b] += [(0, -s * k * rpitch), (1, s * k * rpitch)]
    units["rina"].append((0, 0.0))
    units["rinb"].append((1, 0.0))

    spec = {
        "rina": ("A", "rina",  9,  "INP",  "ina"),
        "rinb": ("B", "rinb",  9,  "INN",  "inb"),
        "rfba": ("A", "rfba",  40, "FBN",  "sa"),
        "rfbb": ("B", "rfbb",  40, "FBP",  "sb"),
        "repa": ("A", "rrepa", 10, "repa", "repc_a"),
        "repb": ("B", "rrepb", 10, "repb", "repc_b"),
    }
    strings, channels = {}, {}
    for i, (name, (side, node, count, start, finish)) in enumerate(spec.items()):
        order = string_order(units[name], side)
        assert len(order) == count
        first_row = sum(1 for r, _ in order if r == 0)
        entry = 1 if first_row % 2 == 0 else 0
        nodes = [f"{node}{j}" for j in range(1, count)]
        strings[name] = (order, nodes, start, finish, entry)
        channels[(name, 0, 0)] = t1[i]
        channels[(name, 0, 1)] = mid[i]
        channels[(name, "turn")] = mid[6 + i]
        channels[(name, 1, 0)] = mid[12 + i]
        channels[(name, 1, 1)] = b2[i]
    dummies = [(row, s * (rcols + 1) * rpitch) for row in (0, 1) for s in (-1, 1)]

    ends, dummy_heads = resistor_array(cell, strings, dummies, 1.41, rlength, [yr0, yr1], channels,
                                       {"repc_a": b2[6], "repc_b": b2[6]})
    dummy_ties(cell, dummy_heads, ring_x)
    resistor_ring(cell, -ring_x, ring_in_bottom, ring_x, ring_in_top)

    # replica common node
    xa, ya = ends.pop("repc_a")
    xb, yb = ends.pop("repc_b")
    wire(cell, MET2, xa, ya, xb, yb, RES_TRACK)
    label(cell, MET2, "repc", 0, ya)

    # string ends: input and feedback ports at the sides, the rest to spines
    for net, (x, y) in ends.items():
        if net in spine_x:
            to_spine(cell, MET2, x, y, spine_x[net], RES_TRACK)
            spine_ends[net].append(y)
        else:
            target = -edge if x < 0 else edge
            wire(cell, MET2, x, y, target - 0.16 * (1 if x > 0 else -1), y, RES_TRACK)
            pin(net, target, y - RES_TRACK / 2, target - 0.5 * (1 if x > 0 else -1), y + RES_TRACK / 2)

    # VSS on the ring's top side
    rect(cell, MET1, -ring_x - 0.41, ring_in_top, ring_x + 0.41, ring_in_top + 0.41)
    cuts(cell, MCON, -ring_x, ring_in_top + 0.12, ring_x, ring_in_top + 0.29)
    label(cell, MET1, "VSS", 0, ring_in_top + 0.205)
    for x in (-20.0, 20.0):
        via(cell, x, ring_in_top + 0.205, VIA1)
        pin("VSS", x - 0.16, ring_in_top + 0.045, x + 0.16, 0)

    # --------------------------------------------------------------------------
    # Cint, ABBA over BAAB, over the common-mode MOS capacitors
    # --------------------------------------------------------------------------
    side     = 39.5
    plate    = side + 0.4
    mim_top  = ring_in_bottom - 0.41 - 3.0
    ym0      = mim_top - plate / 2
    channel  = [mim_top - plate - 1.8 - i * 1.0 for i in range(4)]
    ym1      = channel[-1] - 1.8 - plate / 2
    mim_x    = [-65.25, -21.75, 21.75, 65.25]
    pattern  = ["ABBA", "BAAB"]
    nets     = {"A": ("INTN", "sa"), "B": ("INTP", "sb")}
    track    = {"INTN": channel[0], "sa": channel[1], "sb": channel[2], "INTP": channel[3]}
    reach    = {net: [spine_x[net]] for net in track}
    for row, (y, letters) in enumerate(zip((ym0, ym1), pattern)):
        toward = -1 if row == 0 else 1
        edge_y = y + toward * plate / 2
        for x, letter in zip(mim_x, letters):
            top, bottom = nets[letter]
            mim_unit(cell, x, y, side)
            offset = 10.0 if row == 0 else 5.0
            xb_tab, xt_tab = x - offset, x + offset
            rect(cell, MET3, xb_tab - 0.3, edge_y, xb_tab + 0.3, track[bottom] - toward * 0.25)
            via(cell, xb_tab, track[bottom], VIA2)
            rect(cell, MET4, xt_tab - 0.3, y + toward * (side / 2 - 1.0), xt_tab + 0.3,
                 track[top] - toward * 0.3)
            via(cell, xt_tab, track[top], VIA3)
            via(cell, xt_tab - 0.8, track[top], VIA2)
            rect(cell, MET3, xt_tab - 1.1, track[top] - 0.3, xt_tab + 0.3, track[top] + 0.3)
            reach[bottom].append(xb_tab)
            reach[top] += [xt_tab - 0.8]
            label(cell, MET4, top, x, y)
            label(cell, MET3, bottom, x - side / 2 + 0.5, y)
    for net, y in track.items():
        wire(cell, MET2, min(reach[net]), y, max(reach[net]), y, 0.5)
        via(cell, spine_x[net], y, VIA2)
        spine_ends[net].append(y)
    mim_bottom = ym1 - plate / 2

    # common-mode MOS capacitors, A side left and B side mirrored
    # Each schematic device is two w = 20 fingers, so that no diffusion is over
    # 15 um from a tap (LU.2); netgen merges the parallel fingers.
    fingers, mos_w, mos_l = 6, 20.0, 12.5
    span = mos_width(mos_l, fingers, 0.29)
    for x0 in (-1.5 - span, 1.5):
        tap_strip(cell, x0, mim_top - 1.11, x0 + span, mim_top - 0.7, margin=0.1, pitch=0.34)
    for row in range(4):
        top = mim_top - 2.0 - row * 22.2
        for net, x0 in (("sa", -1.5 - span), ("sb", 1.5)):
            bar = mos_cap_row(cell, x0, top - mos_w, fingers, mos_w, mos_l)
            y = (bar[1] + bar[3]) / 2
            outer = bar[0] if net == "sa" else bar[2]
            to_spine(cell, MET1, outer, y, spine_x[net], 0.23)
            spine_ends[net].append(y)
            label(cell, MET1, net, (bar[0] + bar[2]) / 2, y)
    label(cell, LI, "VSS", -1.5 - span / 2, mim_top - 0.9)
    vss_taps = [mim_top - 0.905] + [mim_top - 2.0 - row * 22.2 - 20.905 for row in range(4)]

    # --------------------------------------------------------------------------
    # CMFB sense resistors, ABBA in one row, with the bypass MIMs beside
    # --------------------------------------------------------------------------
    cpitch  = 0.83
    clength = 100.0
    cend    = clength / 2 + 2.05
    cring_top = mim_bottom - 4.0 - 0.41
    ctop = [cring_top - 1.0 - i * RES_PITCH for i in range(3)]
    yc   = ctop[-1] - 1.0 - cend
    cbot = [yc - cend - 1.0 - i * RES_PITCH for i in range(2)]
    cring_bottom = cbot[-1] - 1.0
    cring_x = 20.5 * cpitch + 0.35 / 2 + 1.0

    positions = [(p - 19.5) * cpitch for p in range(40)]
    sense = {
        "rsn": [(0, x) for p, x in enumerate(positions) if p % 4 in (0, 3)],
        "rsp": [(0, x) for p, x in enumerate(positions) if p % 4 in (1, 2)],
    }
    cstrings = {
        "rsn": (sorted(sense["rsn"]), [f"rsn{j}" for j in range(1, 20)], "INTN", "cms_a", 0),
        "rsp": (sorted(sense["rsp"], reverse=True), [f"rsp{j}" for j in range(1, 20)], "INTP", "cms_b", 0),
    }
    cchannels = {("rsn", 0, 0): ctop[0], ("rsp", 0, 0): ctop[1],
                 ("rsn", 0, 1): cbot[0], ("rsp", 0, 1): cbot[1]}
    cdummies = [(0, -20.5 * cpitch), (0, 20.5 * cpitch)]
    cends, cdummy_heads = resistor_array(cell, cstrings, cdummies, 0.35, clength, [yc], cchannels,
                                         {"cms_a": ctop[2], "cms_b": ctop[2]})
    dummy_ties(cell, cdummy_heads, cring_x)
    resistor_ring(cell, -cring_x, cring_bottom, cring_x, cring_top)

    # VSS strap on the axis: resistor ring, MOS capacitor taps, sense ring
    vss_taps += [ring_in_bottom - 0.205, cring_top + 0.205]
    rect(cell, MET1, -0.2, min(vss_taps) - 0.2, 0.2, max(vss_taps) + 0.2)
    for y in vss_taps:
        rect(cell, LI, -1.5, y - 0.205, 1.5, y + 0.205)
        rect(cell, MCON, -0.085, y - 0.085, 0.085, y + 0.085)

    xa, ya = cends.pop("cms_a")
    xb, yb = cends.pop("cms_b")
    wire(cell, MET2, xa, ya, xb, yb, RES_TRACK)
    via(cell, 0.0, ya, VIA2)
    spine_ends["cms"].append(ya)
    for net, (x, y) in cends.items():
        to_spine(cell, MET2, x, y, spine_x[net], RES_TRACK)
        spine_ends[net].append(y)

    # bypass MIMs, top plates to INTN and INTP, bottom plates joined on cms
    cs_side = 17.0
    cs_x = cring_x + 0.41 + 3.0 + cs_side / 2 + 0.2
    for net, x in (("INTN", -cs_x), ("INTP", cs_x)):
        mim_unit(cell, x, yc, cs_side)
        to_spine(cell, MET4, x, yc, spine_x[net], 2.0)
        spine_ends[net].append(yc)
        label(cell, MET4, net, x, yc + 4.0)
    rect(cell, MET3, -cs_x, yc - 1.0, cs_x, yc + 1.0)
    spine_ends["cms"].append(yc)
    label(cell, MET3, "cms", -cs_x + 1.0, yc)

    # --------------------------------------------------------------------------
    # Spines and top pins
    # --------------------------------------------------------------------------
    for net, x in spine_x.items():
        low = min(spine_ends[net])
        rect(cell, MET3, x - 0.3, low - 0.3, x + 0.3, -1.0)
        label(cell, MET3, net, x, -1.5)
        via(cell, x, -1.0, VIA2)
        pin(net, x - 0.25, -1.25, x + 0.25, 0.0)

    return cell, pins


# ==============================================================================
# OTA half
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

# Overload clamps, A side on INTN and sa, B side on INTP and sb
DEVICES.update({
    "MKTH":    (NFET, 0.42, 8,    1, "kth",    "nbias",  "VSS"),
    "MKTL":    (PFET, 2,    8,    1, "ktl",    "IBOTA",  "VDD"),
    "MKHA":    (NLVT, 2,    2,    1, "khxa",   "INTN",   "kth"),
    "MKHRA":   (NLVT, 2,    2,    1, "khra",   "CLAMPH", "kth"),
    "MKHLA":   (PFET, 1,    2,    1, "khra",   "khra",   "VDD"),
    "MKHMA":   (PFET, 1,    2,    1, "khxa",   "khra",   "VDD"),
    "MKHA2":   (NLVT, 2,    2,    1, "khxb",   "INTP",   "kth"),
    "MKHRB":   (NLVT, 2,    2,    1, "khrb",   "CLAMPH", "kth"),
    "MKHLB":   (PFET, 1,    2,    1, "khrb",   "khrb",   "VDD"),
    "MKHMB":   (PFET, 1,    2,    1, "khxb",   "khrb",   "VDD"),
    "MKLA":    (PLVT, 4,    2,    1, "klxa",   "INTN",   "ktl"),
    "MKLRA":   (PLVT, 4,    2,    1, "klra",   "CLAMPL", "ktl"),
    "MKLLA":   (NFET, 0.5,  2,    1, "klra",   "klra",   "VSS"),
    "MKLMA":   (NFET, 0.5,  2,    1, "klxa",   "klra",   "VSS"),
    "MKLB":    (PLVT, 4,    2,    1, "klxb",   "INTP",   "ktl"),
    "MKLRB":   (PLVT, 4,    2,    1, "klrb",   "CLAMPL", "ktl"),
    "MKLLB":   (NFET, 0.5,  2,    1, "klrb",   "klrb",   "VSS"),
    "MKLMB":   (NFET, 0.5,  2,    1, "klxb",   "klrb",   "VSS"),
    "MKSHA":   (PFET, 20,   8,    1, "kiha",   "IBOTA",  "VDD"),
    "MKWHA":   (PFET, 1,    0.15, 1, "sa",     "khxa",   "kiha"),
    "MKSHB":   (PFET, 20,   8,    1, "kihb",   "IBOTA",  "VDD"),
    "MKWHB":   (PFET, 1,    0.15, 1, "sb",     "khxb",   "kihb"),
    "MKSLA":   (NFET, 2,    4,    1, "kila",   "nbias",  "VSS"),
    "MKWLA":   (NFET, 0.5,  0.15, 1, "sa",     "klxa",   "kila"),
    "MKSLB":   (NFET, 2,    4,    1, "kilb",   "nbias",  "VSS"),
    "MKWLB":   (NFET, 0.5,  0.15, 1, "sb",     "klxb",   "kilb"),
})

WIDTHS = {name: mos_width(device[2], device[3]) for name, device in DEVICES.items()}

# Rows from the bottom up: centre group, then left and right groups placed
# outward from it. Right-hand devices are drawn mirrored. The clamps sit
# just above the input pair, on the axis where the sa and sb trunks end, with
# the switches into the summing nodes innermost; their shared tails take the
# middle of each row.
ROWS = [
    ("switch", [], ["MRSTA", "MREPA", "MMUTEA"], ["MRSTB", "MREPB", "MMUTEB"]),
    ("pair1", ["DN", "M1A1", "M1B1", "M1B2", "M1A2", "DN"], [], []),
    ("pair2", ["DN", "M1B3", "M1A3", "M1A4", "M1B4", "DN"], [], []),
    ("clamp_n", ["MKTH"], ["MKWLA", "MKSLA", "MKHA", "MKHRA", "MKLMA", "MKLLA"],
                          ["MKWLB", "MKSLB", "MKHA2", "MKHRB", "MKLMB", "MKLLB"]),
    ("clamp_p", ["MKTL"], ["MKWHA", "MKSHA", "MKLA", "MKLRA", "MKHMA", "MKHLA"],
                          ["MKWHB", "MKSHB", "MKLB", "MKLRB", "MKHMB", "MKHLB"]),
    ("nmos", ["MT1", "MT2", "MT3", "MSA1", "MSB1", "MSB2", "MSA2", "MT4", "MT5", "MT6"],
             ["MNCA", "MCM1", "MNB", "MNCT", "MOFFN", "MOFFM", "MMUTEIN"],
             ["MNCB", "MCM2", "MNPC", "MCD", "MNCD", "MOFFC", "MONIN"]),
    ("fold", ["DP", "MPNB", "MPB1", "MPD1", "MPA1", "MPA2", "MPB2", "MPA3", "DP",
              "MPB3", "MPA4", "MPB4", "MPB5", "MPD2", "MPA5", "MPNC", "DP"], [], []),
    ("pmos", ["MCP1", "MCP2", "MCP3"], ["MCA", "MPCD", "MMUTEIP"], ["MCB", "MOFFP", "MONIP"]),
]
WELLS     = [("clamp_p",), ("fold", "pmos")]    # rows of each n-well
PMOS_ROWS = tuple(row for rows in WELLS for row in rows)
GAP = 0.8          # diffusion to diffusion in a row

# Met3 trunks, A half left of the axis and B half mirrored
TRUNK_PITCH = 0.8
TRUNK_LEFT  = ["sa", "ina", "repa", "INTN", "fa", "tail", "nbias", "vnc", "vpc",
               "IBOTA", "cmd", "VDD", "MUTE", "RST",
               "khxa", "khra", "klxa", "klra"]
TRUNK_RIGHT = ["sb", "inb", "repb", "INTP", "fb", "cmfb", "cmr", "cms", "VCM",
               "mute_n", "on_n", "ON", "CLAMPH", "CLAMPL",
               "khxb", "khrb", "klxb", "klrb"]
TRUNK_X = {"VSS": 0.0}
for i, net in enumerate(TRUNK_LEFT):
    TRUNK_X[net] = -(i + 1) * TRUNK_PITCH
for i, net in enumerate(TRUNK_RIGHT):
    TRUNK_X[net] = (i + 1) * TRUNK_PITCH

PARTNER = {"sb": "sa", "inb": "ina", "repb": "repa", "INTP": "INTN", "fb": "fa", "kb": "ka",
           "khxb": "khxa", "khrb": "khra", "klxb": "klxa", "klrb": "klra", "kihb": "kiha",
           "kilb": "kila"}

BOTTOM_PINS = ["sa", "sb", "ina", "inb", "repa", "repb", "INTP", "INTN", "cms", "VSS"]
TOP_PINS    = ["VCM", "CLAMPH", "CLAMPL", "MUTE", "RST", "IBOTA", "ON", "VDD", "VSS"]

OTA_TRACK_PITCH = 0.6
RING            = 0.6
PIN_ZONE        = 2.4     # ring edge to the first channel

# Via pads stretched along the met1 columns and the met2 tracks
OTA_VIA1 = {"lower": (0.26, 0.32), "upper": (0.32, 0.26)}
OTA_VIA2 = {"lower": (0.37, 0.30), "upper": (0.40, 0.40)}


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
        placed = place_row(WIDTHS, center, left, right, GAP, GAP / 2)
        sd_spans, gate_spans = {}, {}
        for name, x, mirrored in placed:
            right_edge = x + mos_width(DEVICES[name][2], DEVICES[name][3])
            channels = [(sd_spans, net) for net in finger_nets(DEVICES[name], mirrored)]
            for spans, net in channels + [(gate_spans, DEVICES[name][5])]:
                lo, hi = spans.get(net, (x, right_edge))
                spans[net] = (min(lo, x), max(hi, right_edge))
        plan.append((row, placed, assign(sd_spans), assign(gate_spans)))

    # vertical stack
    tracks = {}       # (channel, net) -> y
    bases = {}        # row -> y of its diffusion
    wells = []        # (low tap, high tap) of each n-well
    strips = []       # (y, row is PMOS)
    y = RING + PIN_ZONE
    for row, placed, sd_tracks, gate_tracks in plan:
        if any(row == rows[0] for rows in WELLS):
            low = y + 0.5
            y += 1.8
        for net, i in sd_tracks.items():
            tracks[(row + ".sd", net)] = y + i * OTA_TRACK_PITCH
        y += max(sd_tracks.values()) * OTA_TRACK_PITCH + 0.8
        bases[row] = y
        height = max(DEVICES[n][1] for n, x, m in placed)
        strips += [(y - 0.75, row in PMOS_ROWS), (y + height + 1.05, row in PMOS_ROWS)]
        y += height + 1.2
        for net, i in gate_tracks.items():
            tracks[(row + ".g", net)] = y + i * OTA_TRACK_PITCH
        y += max(gate_tracks.values()) * OTA_TRACK_PITCH + 1.0
        if any(row == rows[-1] for rows in WELLS):
            wells.append((low, y + 0.3))
            # a well under further rows keeps their p-taps 0.3 um off its edge
            y += 1.0 if row == plan[-1][0] else 1.8
    top = y + PIN_ZONE + RING

    # devices and their terminals
    terminals = {}    # (channel, net) -> [(x, y)]
    half = 0.0
    for row, placed, sd_nets, gate_nets in plan:
        base = bases[row]
        for name, x, mirrored in placed:
            kind, w, l, fingers, drain, gate, source = DEVICES[name]
            unit = mos(cell, x, base, w, l, kind, fingers)
            for cx, net in zip(unit["columns"], finger_nets(DEVICES[name], mirrored)):
                terminals.setdefault((row + ".sd", net), []).append((cx, unit["bottom"]))
            terminals.setdefault((row + ".g", gate), []).append(unit["gate"])
            half = max(half, abs(x), abs(x + mos_width(l, fingers)))
    half = max(half, max(abs(v) for v in TRUNK_X.values())) + 3.0

    # n-wells and their taps
    side = half - 2.0
    for low, high in wells:
        rect(cell, NWELL, -half + 1.4, low - 1.0, half - 1.4, high + 1.0)
        for tap in (low, high):
            tap_strip(cell, -half + 2.0, tap - 0.3, half - 2.0, tap + 0.3, NSDM, metal=True)
            via(cell, TRUNK_X["VDD"], tap, VIA1, **OTA_VIA1)
            via(cell, TRUNK_X["VDD"], tap, VIA2, **OTA_VIA2)
        for x in (-side, side - 0.6):
            tap_strip(cell, x, low + 0.3, x + 0.6, high - 0.3, NSDM, metal=True)
    label(cell, MET1, "VDD", -half + 2.3, wells[-1][0])

    # row taps, li only, so that row metal crosses them; latch-up asks for
    # a tap within 15 um of every diffusion
    for y, pmos in strips:
        if pmos:
            tap_strip(cell, -side + 0.6, y - 0.25, side - 0.6, y + 0.25, NSDM)
        else:
            tap_strip(cell, -half + RING, y - 0.25, half - RING, y + 0.25)

    # substrate ring
    # implant edge, not tap edge, on the region's boundary
    tap_ring(cell, -half, 0.125, half, top - 0.125, RING, metal=True)
    label(cell, MET1, "VSS", -half + 0.4, 0.4)

    # channels
    reach = {}        # net -> y of every trunk stop
    for (channel, net), points in terminals.items():
        ty = tracks[(channel, net)]
        xs = [px for px, py in points]
        if net in TRUNK_X:
            xs.append(TRUNK_X[net])
            via(cell, TRUNK_X[net], ty, VIA2, **OTA_VIA2)
            reach.setdefault(net, []).append(ty)
        rect(cell, MET2, min(xs) - 0.2, ty - 0.15, max(xs) + 0.2, ty + 0.15)
        label(cell, MET2, net, min(xs), ty)
        for px, py in points:
            rect(cell, MET1, px - 0.13, min(py, ty), px + 0.13, max(py, ty))
            via(cell, px, ty, VIA1, **OTA_VIA1)

    # trunks and pins
    pins = {}
    bottom_stop, top_stop = RING + 1.0, top - RING - 1.0
    reach["VDD"] += [tap for well in wells for tap in well]
    for net in BOTTOM_PINS:
        reach[net].append(bottom_stop)
    for net in TOP_PINS:
        reach[net].append(top_stop)
    for net, stops in reach.items():
        x = TRUNK_X[net]
        if len(stops) > 1:
            rect(cell, MET3, x - 0.2, min(stops) - 0.2, x + 0.2, max(stops) + 0.2)
    for pins_here, stop, y0, y1, text_y in ((BOTTOM_PINS, bottom_stop, 0.0, bottom_stop + 0.15, 0.3),
                                            (TOP_PINS, top_stop, top_stop - 0.15, top, top - 0.3)):
        for net in pins_here:
            x = TRUNK_X[net]
            via(cell, x, stop, VIA2, **OTA_VIA2)
            pins.setdefault(net, []).append(rect(cell, MET2, x - 0.2, y0, x + 0.2, y1))
            label(cell, MET2, net, x, text_y)
    via(cell, TRUNK_X["VSS"], 0.125 + RING / 2, VIA1, **OTA_VIA1)
    via(cell, TRUNK_X["VSS"], top - 0.125 - RING / 2, VIA1, **OTA_VIA1)

    return cell, pins


# ==============================================================================
# Top cell
# ==============================================================================
# Ports in the schematic's order
PORTS = ["INP", "INN", "FBP", "FBN", "INTP", "INTN", "VCM", "CLAMPH", "CLAMPL",
         "MUTE", "RST", "IBOTA", "ON", "VDD", "VSS"]

# One met3 track a row in the channel between the passive half (below) and the
# OTA half (above), bottom first. The A and B nets of a pair share a track on
# their own side of the axis, so the two halves stay mirror images. cms runs
# below VSS because both leave the halves on the axis.
TRACKS = [
    ("cms",),
    ("VSS",),
    ("sa", "sb"),
    ("ina", "inb"),
    ("repa", "repb"),
    ("INTN", "INTP"),
]

TRACK_WIDTH    = 0.5
TRACK_PITCH    = 1.2
CHANNEL_MARGIN = 1.5
VIA_PAD        = 0.4        # met2 and met3 around one 0.2 um via2


def draw(lib):
    passives, passive_pins = draw_passives(lib)
    ota, ota_pins = draw_ota(lib)
    channel = CHANNEL_MARGIN * 2 + TRACK_PITCH * len(TRACKS)
    top = lib.new_cell("rd_integrator")
    top.add(gdstk.Reference(passives, (0, 0)))
    top.add(gdstk.Reference(ota, (0, channel)))

    def lower(net):
        return [box for box in passive_pins[net] if abs(box[3]) < 1e-6]

    def upper(net):
        return [(x0, y0 + channel, x1, y1 + channel)
                for x0, y0, x1, y1 in ota_pins[net] if abs(y0) < 1e-6]

    # met2 down from the OTA and up from the passives, met3 across
    verticals = []
    for row, nets in enumerate(TRACKS):
        y = CHANNEL_MARGIN + TRACK_PITCH * (row + 0.5)
        for net in nets:
            below, above = lower(net), upper(net)
            if not below or not above:
                raise SystemExit(f"rd_integrator.py: {net} lacks a pin on one side of the channel")
            ends = [(box, 0.0, y) for box in below] + [(box, y, channel) for box in above]
            xs = []
            for box, y0, y1 in ends:
                x = centre(box)[0]
                xs.append(x)
                bottom, top_end = min(y0, y - VIA_PAD / 2), max(y1, y + VIA_PAD / 2)
                rect(top, MET2, box[0], bottom, box[2], top_end)
                via(top, x, y, VIA2, (VIA_PAD, VIA_PAD), (VIA_PAD, VIA_PAD))
                verticals.append((net, box[0], box[2], bottom, top_end))
            rect(top, MET3, min(xs) - VIA_PAD / 2, y - TRACK_WIDTH / 2,
                 max(xs) + VIA_PAD / 2, y + TRACK_WIDTH / 2)

    # met2 verticals of different nets must keep 0.14 um apart
    for i, (net_a, a0, a1, ay0, ay1) in enumerate(verticals):
        for net_b, b0, b1, by0, by1 in verticals[i + 1:]:
            apart = max(b0 - a1, a0 - b1)
            if net_a != net_b and apart < 0.14 and ay0 < by1 and by0 < ay1:
                raise SystemExit(f"rd_integrator.py: {net_a} and {net_b} meet on met2 near "
                                 f"x = {a0:.2f}; reorder TRACKS")

    # port labels on met2, at the block's edges
    for net in PORTS:
        if net in ("INTP", "INTN"):
            box = lower(net)[0]
        elif net in ota_pins:
            box = max(ota_pins[net], key=lambda b: b[3])
            box = (box[0], box[1] + channel, box[2], box[3] + channel)
        else:
            box = passive_pins[net][0]
        label(top, MET2, net, *centre(box))

    top.flatten()
    return top


if __name__ == "__main__":
    write_cell("rd_integrator", draw)
