# ==============================================================================
# rd_integrator_passives.py: resistor arrays, Cint, CMFB MIMs, MOS capacitors
# ==============================================================================

import gdstk

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
PRES  = (66, 13)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
CAPM  = (89, 44)
RPM   = (86, 20)
NPC   = (95, 20)
PSDM  = (94, 20)
NSDM  = (93, 44)
LVTN  = (125, 44)

LABEL = {LI: 5, MET1: 5, MET2: 5, MET3: 5, MET4: 5}


def grid(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((grid(x0), grid(x1)))
    y0, y1 = sorted((grid(y0), grid(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (grid(x), grid(y)), layer=layer[0], texttype=LABEL[layer]))


def cuts(cell, layer, x0, y0, x1, y1, size, pitch):
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows    = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left    = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom  = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            x = left + i * pitch
            y = bottom + j * pitch
            rect(cell, layer, x, y, x + size, y + size)


# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------

# Cut sizes and pad sizes of each via level
VIAS = {
    VIA1: (MET1, MET2, 0.15, 0.17, 0.32),
    VIA2: (MET2, MET3, 0.20, 0.20, 0.50),
    VIA3: (MET3, MET4, 0.20, 0.20, 0.60),
}
def via(cell, x, y, level):
    lower, upper, size, _, pad = VIAS[level]
    rect(cell, level, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    rect(cell, lower, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    rect(cell, upper, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def resistor_unit(cell, x, y, width, length):
    """res_high_po unit centred at (x, y), heads up and down; returns the head met1 boxes."""
    half = length / 2
    end  = half + 2.08
    rect(cell, POLY, x - width / 2, y - end, x + width / 2, y + end)
    rect(cell, PRES, x - width / 2, y - half, x + width / 2, y + half)
    rect(cell, NPC,  x - width / 2 - 0.095, y - end - 0.095, x + width / 2 + 0.095, y + end + 0.095)
    grow = max(0.2, (1.27 - width) / 2)
    rect(cell, RPM, x - width / 2 - grow, y - end - 0.2, x + width / 2 + grow, y + end + 0.2)

    slots   = 1 if width < 1.0 else 2
    mcons   = int((width - 0.29) / 0.36 + 1e-6) + 1
    heads   = []
    for sign in (1, -1):
        inner = y + sign * half
        outer = y + sign * (half + 2.0)
        for i in range(slots):
            xs = x + (i - (slots - 1) / 2) * 0.71
            rect(cell, LICON, xs - 0.095, inner, xs + 0.095, outer)
        rect(cell, LI, x - width / 2, inner - sign * 0.08, x + width / 2, y + sign * end)
        for i in range(mcons):
            xm = x + (i - (mcons - 1) / 2) * 0.36
            for j in range(6):
                ym = inner + sign * (0.095 + 0.36 * j)
                rect(cell, MCON, xm - 0.085, ym - 0.085, xm + 0.085, ym + 0.085)
        heads.append(rect(cell, MET1, x - width / 2 + 0.05, inner - sign * 0.055,
                          x + width / 2 - 0.05, y + sign * (half + 2.05)))
    return heads


def mim_unit(cell, x, y, side, pitch=0.8):
    """cap_mim_m3_1 unit centred at (x, y); met3 bottom plate, met4 top plate."""
    half = side / 2
    rect(cell, CAPM, x - half, y - half, x + half, y + half)
    rect(cell, MET3, x - half - 0.2, y - half - 0.2, x + half + 0.2, y + half + 0.2)
    rect(cell, MET4, x - half + 0.2, y - half + 0.2, x + half - 0.2, y + half - 0.2)
    cuts(cell, VIA3, x - half + 0.4, y - half + 0.4, x + half - 0.4, y + half - 0.4, 0.2, pitch)


def tap_strip(cell, x0, y0, x1, y1):
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, LI, x0, y0, x1, y1)
    rect(cell, PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, LICON, x0 + 0.1, y0 + 0.12, x1 - 0.1, y1 - 0.12, 0.17, 0.34)


def mos_cap_row(cell, x0, y0, fingers, width, length):
    """nfet_01v8_lvt fingers with shared VSS diffusions and a tap strip below.

    (x0, y0) is the lower left corner of the diffusion. The gates join in a
    poly bar above the diffusion; the met1 bar over it is returned.
    """
    sd   = 0.29
    span = fingers * length + (fingers + 1) * sd
    top  = y0 + width
    rect(cell, DIFF, x0, y0, x0 + span, top)
    rect(cell, NSDM, x0 - 0.125, y0 - 0.125, x0 + span + 0.125, top + 0.125)
    rect(cell, LVTN, x0 + sd - 0.18, y0 - 0.18, x0 + span - sd + 0.18, top + 0.18)

    # gates and their poly bar
    for i in range(fingers):
        xg = x0 + sd + i * (length + sd)
        rect(cell, POLY, xg, y0 - 0.13, xg + length, top + 0.44)
    rect(cell, POLY, x0 + sd, top + 0.1, x0 + span - sd, top + 0.44)
    rect(cell, NPC, x0 + sd, top + 0.09, x0 + span - sd, top + 0.46)
    cuts(cell, LICON, x0 + sd + 0.1, top + 0.19, x0 + span - sd - 0.1, top + 0.36, 0.17, 0.34)
    rect(cell, LI, x0 + sd, top + 0.19 - 0.0, x0 + span - sd, top + 0.36)
    cuts(cell, MCON, x0 + sd + 0.1, top + 0.19, x0 + span - sd - 0.1, top + 0.36, 0.17, 0.36)
    bar = rect(cell, MET1, x0 + sd, top + 0.16, x0 + span - sd, top + 0.39)

    ty1 = y0 - 0.7
    tap_strip(cell, x0, ty1 - 0.41, x0 + span, ty1)

    # source and drain strips, tied to the tap through li
    for i in range(fingers + 1):
        xc = x0 + sd / 2 + i * (length + sd)
        cuts(cell, LICON, xc - 0.085, y0 + 0.06, xc + 0.085, top - 0.06, 0.17, 0.34)
        rect(cell, LI, xc - 0.085, ty1 - 0.1, xc + 0.085, top)
    return bar


def tap_ring(cell, x0, y0, x1, y1, width=0.41):
    """p-tap ring whose inner edge is the box (x0, y0, x1, y1)."""
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        rect(cell, TAP, sx0, sy0, sx1, sy1)
        rect(cell, LI, sx0, sy0, sx1, sy1)
        cuts(cell, LICON, sx0 + 0.12, sy0 + 0.12, sx1 - 0.12, sy1 - 0.12, 0.17, 0.34)
    rect(cell, PSDM, x0 - width - 0.125, y0 - width - 0.125, x1 + width + 0.125, y1 + width + 0.125)


def wire(cell, layer, x0, y0, x1, y1, width):
    """Straight horizontal or vertical wire between two centre points."""
    if abs(y1 - y0) < 1e-9:
        return rect(cell, layer, min(x0, x1) - width / 2, y0 - width / 2, max(x0, x1) + width / 2, y0 + width / 2)
    return rect(cell, layer, x0 - width / 2, min(y0, y1) - width / 2, x0 + width / 2, max(y0, y1) + width / 2)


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


# ------------------------------------------------------------------------------
# Resistor arrays
# ------------------------------------------------------------------------------

TRACK = 0.32      # met2 channel track and met1 stub width
PITCH = 0.8       # channel track pitch


def stub(cell, head, x, y):
    """met1 from a resistor head to a channel track, via1 at the track."""
    _, hy0, _, hy1 = head
    if y > hy1:
        rect(cell, MET1, x - TRACK / 2, hy0, x + TRACK / 2, y + TRACK / 2)
    else:
        rect(cell, MET1, x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, hy1)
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
            wire(cell, MET2, unit[1], y, after[1], y, TRACK)
            label(cell, MET2, nodes[index], (unit[1] + after[1]) / 2, y)

        for net, (unit, h) in ((start, (steps[0][0], steps[0][1])), (finish, (steps[-1][0], steps[-1][2]))):
            y = end_tracks.get(net, channels[(name, unit[0], h)])
            stub(cell, heads[unit][h], unit[1], y)
            ends[net] = (unit[1], y)

    return ends, [heads[d] for d in dummies]


# ------------------------------------------------------------------------------
# Region
# ------------------------------------------------------------------------------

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
        label(cell, MET2, net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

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
    t1 = [ring_in_top - 1.0 - i * PITCH for i in range(6)]
    yr0 = t1[-1] - 1.0 - rend
    mid = [yr0 - rend - 1.0 - i * PITCH for i in range(18)]
    yr1 = mid[-1] - 1.0 - rend
    b2  = [yr1 - rend - 1.0 - i * PITCH for i in range(7)]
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
    for x0, y0, x1, y1 in (box for pair in dummy_heads for box in pair):
        rect(cell, LI, -ring_x if x0 < 0 else x0, y0, x1 if x0 < 0 else ring_x, y1)
    tap_ring(cell, -ring_x, ring_in_bottom, ring_x, ring_in_top)

    # replica common node
    xa, ya = ends.pop("repc_a")
    xb, yb = ends.pop("repc_b")
    wire(cell, MET2, xa, ya, xb, yb, TRACK)
    label(cell, MET2, "repc", 0, ya)

    # string ends: input and feedback ports at the sides, the rest to spines
    for net, (x, y) in ends.items():
        if net in spine_x:
            to_spine(cell, MET2, x, y, spine_x[net], TRACK)
            spine_ends[net].append(y)
        else:
            target = -edge if x < 0 else edge
            wire(cell, MET2, x, y, target - 0.16 * (1 if x > 0 else -1), y, TRACK)
            pin(net, target, y - TRACK / 2, target - 0.5 * (1 if x > 0 else -1), y + TRACK / 2)

    # VSS on the ring's top side
    rect(cell, MET1, -ring_x - 0.41, ring_in_top, ring_x + 0.41, ring_in_top + 0.41)
    cuts(cell, MCON, -ring_x, ring_in_top + 0.12, ring_x, ring_in_top + 0.29, 0.17, 0.36)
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
    span = fingers * mos_l + (fingers + 1) * 0.29
    for x0 in (-1.5 - span, 1.5):
        tap_strip(cell, x0, mim_top - 1.11, x0 + span, mim_top - 0.7)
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
    ctop = [cring_top - 1.0 - i * PITCH for i in range(3)]
    yc   = ctop[-1] - 1.0 - cend
    cbot = [yc - cend - 1.0 - i * PITCH for i in range(2)]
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
    for x0, y0, x1, y1 in (box for pair in cdummy_heads for box in pair):
        rect(cell, LI, -cring_x if x0 < 0 else x0, y0, x1 if x0 < 0 else cring_x, y1)
    tap_ring(cell, -cring_x, cring_bottom, cring_x, cring_top)

    # VSS strap on the axis: resistor ring, MOS capacitor taps, sense ring
    vss_taps += [ring_in_bottom - 0.205, cring_top + 0.205]
    rect(cell, MET1, -0.2, min(vss_taps) - 0.2, 0.2, max(vss_taps) + 0.2)
    for y in vss_taps:
        rect(cell, LI, -1.5, y - 0.205, 1.5, y + 0.205)
        rect(cell, MCON, -0.085, y - 0.085, 0.085, y + 0.085)

    xa, ya = cends.pop("cms_a")
    xb, yb = cends.pop("cms_b")
    wire(cell, MET2, xa, ya, xb, yb, TRACK)
    via(cell, 0.0, ya, VIA2)
    spine_ends["cms"].append(ya)
    for net, (x, y) in cends.items():
        to_spine(cell, MET2, x, y, spine_x[net], TRACK)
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


if __name__ == "__main__":
    import sys
    lib = gdstk.Library("rd_integrator_passives")
    cell, pins = draw_passives(lib)
    lib.write_gds(sys.argv[1] if len(sys.argv) > 1 else "build/layout/rd_integrator_passives.gds")
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"region {x1 - x0:.2f} x {y1 - y0:.2f} um, x {x0:.2f} .. {x1:.2f}, y {y0:.2f} .. {y1:.2f}")
    for net, boxes in pins.items():
        print(net, boxes)
