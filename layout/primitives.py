# ==============================================================================
# primitives.py: drawing units shared by the layout scripts
# ==============================================================================
import argparse
from pathlib import Path

import gdstk

# ==============================================================================
# Layers
# ==============================================================================
NWELL = (64, 20)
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
VIA4  = (71, 44)
MET5  = (72, 20)
CAPM  = (89, 44)
RPM   = (86, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
LVTN  = (125, 44)

LABEL_TYPE = 5    # label datatype of every routing layer

# Lower metal, upper metal, cut and square pad of each via level
VIAS = {
    VIA1: (MET1, MET2, 0.15, 0.32),
    VIA2: (MET2, MET3, 0.20, 0.50),
    VIA3: (MET3, MET4, 0.20, 0.60),
    VIA4: (MET4, MET5, 0.80, 1.60),
}

# ==============================================================================
# Primitives
# ==============================================================================
GRID      = 0.005
CUT       = 0.17     # licon and mcon
CUT_PITCH = 0.36     # set by mcon spacing
SD        = 0.40     # source or drain strip between gates of mos

LICON_PITCH = 0.34   # licon at its minimum spacing
CHANNEL     = 0.73   # diffusion to diffusion across a shared gate channel

# Metals from li up, each cut between the two it joins
STACK = [LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, VIA4, MET5]

# Cut size, pitch, and the larger enclosure of its two metals. Arrays of via2
# and up sit 10 nm over the minimum pitch: Magic reads cuts at the minimum
# spacing as one contact with a single node at its centre, and its resistance
# extraction then sends a whole band's current across the band to that node.
CUT_RULES = {
    MCON: (0.17, 0.36, 0.06),
    VIA1: (0.15, 0.32, 0.085),
    VIA2: (0.20, 0.41, 0.085),
    VIA3: (0.20, 0.41, 0.09),
    VIA4: (0.80, 1.61, 0.31),
}


def grid(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((grid(x0), grid(x1)))
    y0, y1 = sorted((grid(y0), grid(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (grid(x), grid(y)), layer=layer[0], texttype=LABEL_TYPE))


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def spread(lo, hi, size=CUT, pitch=CUT_PITCH):
    """Centres of the cuts that fit in lo..hi, the group centred."""
    count = max(1, int((hi - lo - size) / pitch + 1e-6) + 1)
    first = (lo + hi) / 2 - (count - 1) * pitch / 2
    return [grid(first + i * pitch) for i in range(count)]


def aligned(lo, hi, size, pitch):
    """As spread, but the group moves onto the grid as one, so that no cut
    loses size or spacing to rounding."""
    count = max(1, int((hi - lo - size) / pitch + 1e-6) + 1)
    first = grid((lo + hi) / 2 - (count - 1) * pitch / 2)
    if first - size / 2 < lo - 1e-9:
        first = grid(first + GRID)
    return [grid(first + i * pitch) for i in range(count)]


def cut_array(cell, layer, x0, y0, x1, y1, size, pitch):
    """Cuts on the grid filling the box."""
    half = size / 2
    for x in aligned(x0, x1, size, pitch):
        for y in aligned(y0, y1, size, pitch):
            rect(cell, layer, x - half, y - half, x + half, y + half)


def cuts(cell, layer, x0, y0, x1, y1, size=CUT, pitch=CUT_PITCH):
    half = size / 2
    for x in spread(x0, x1, size, pitch):
        for y in spread(y0, y1, size, pitch):
            rect(cell, layer, x - half, y - half, x + half, y + half)


def via(cell, x, y, level, lower=None, upper=None):
    """Via with its metal pads, (width, height) each, square from VIAS if not given."""
    bottom, top, size, pad = VIAS[level]
    for layer, (width, height) in ((level, (size, size)), (bottom, lower or (pad, pad)),
                                   (top, upper or (pad, pad))):
        rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via_stack(cell, x0, y0, x1, y1, bottom, top):
    """Plates of every metal from bottom to top over the box, joined by full cut
    arrays."""
    start, stop = STACK.index(bottom), STACK.index(top)
    for layer in STACK[start:stop + 1:2]:
        rect(cell, layer, x0, y0, x1, y1)
    for level in STACK[start + 1:stop:2]:
        size, pitch, margin = CUT_RULES[level]
        cut_array(cell, level, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, pitch)


def implanted(cell, layer, implant, x0, y0, x1, y1):
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


def tap_strip(cell, x0, y0, x1, y1, implant=PSDM, margin=0.2, pitch=CUT_PITCH, metal=False):
    """Tap with licon on li, and mcon and met1 over it if asked."""
    implanted(cell, TAP, implant, x0, y0, x1, y1)
    rect(cell, LI, x0, y0, x1, y1)
    inner = (x0 + margin, y0 + margin, x1 - margin, y1 - margin)
    cuts(cell, LICON, *inner, CUT, pitch)
    if metal:
        rect(cell, MET1, x0, y0, x1, y1)
        cuts(cell, MCON, *inner, CUT, pitch)


def tap_ring(cell, x0, y0, x1, y1, width, **strip):
    """Tap ring with its outer edge on the box."""
    tap_strip(cell, x0, y0, x1, y0 + width, **strip)
    tap_strip(cell, x0, y1 - width, x1, y1, **strip)
    tap_strip(cell, x0, y0 + width, x0 + width, y1 - width, **strip)
    tap_strip(cell, x1 - width, y0 + width, x1, y1 - width, **strip)


def gates(cell, x, y0, y1, length, sd, fingers):
    """Poly fingers from y0 to y1 with sd between them; returns their left edges."""
    edges = [x + sd + i * (length + sd) for i in range(fingers)]
    for gx in edges:
        rect(cell, POLY, gx, y0, gx + length, y1)
    return edges


def mos_width(length, fingers, sd=SD):
    return fingers * length + (fingers + 1) * sd


def mos(cell, x, y, w, l, kind, fingers=1):
    """Transistor with its diffusion's lower left corner at (x, y), gates contacted
    on a poly bar above the diffusion. Returns the source and drain columns,
    the bottom of their metal, and the gate contact point."""
    x, y = grid(x), grid(y)
    width = mos_width(l, fingers)
    top = y + w
    implanted(cell, DIFF, PSDM if kind.startswith("pfet") else NSDM, x, y, x + width, top)
    if "lvt" in kind:
        rect(cell, LVTN, x - 0.18, y - 0.18, x + width + 0.18, top + 0.18)

    # source and drain columns
    ys = spread(y + 0.06, top - 0.06)
    columns = []
    for i in range(fingers + 1):
        cx = grid(x + i * (l + SD) + SD / 2)
        columns.append(cx)
        for layer in (LICON, MCON):
            cuts(cell, layer, cx - CUT / 2, y + 0.06, cx + CUT / 2, top - 0.06)
        li_low = min(ys[0] - 0.165, ys[-1] + 0.165 - 0.5)
        rect(cell, LI, cx - 0.085, li_low, cx + 0.085, ys[-1] + 0.165)
        rect(cell, MET1, cx - 0.13, ys[0] - 0.145, cx + 0.13, ys[-1] + 0.145)

    # gates and contact bar
    pad = max(0.0, (0.33 - l) / 2)
    edges = gates(cell, x, y - 0.15, top + 0.25, l, SD, fingers)
    rect(cell, POLY, edges[0] - pad, top + 0.2, edges[-1] + l + pad, top + 0.53)
    cy = top + 0.365
    xs = []
    for gx in edges:
        xs += spread(gx - pad + 0.08, gx + l + pad - 0.08)
        for layer in (LICON, MCON):
            cuts(cell, layer, gx - pad + 0.08, cy - CUT / 2, gx + l + pad - 0.08, cy + CUT / 2)
    rect(cell, LI, xs[0] - 0.165, top + 0.28, xs[-1] + 0.165, top + 0.45)
    reach = max(0.165, 0.2 + (xs[0] - xs[-1]) / 2)
    rect(cell, MET1, xs[0] - reach, top + 0.25, xs[-1] + reach, top + 0.48)
    rect(cell, NPC, xs[0] - 0.185, top + 0.18, xs[-1] + 0.185, top + 0.55)

    return {"columns": columns, "bottom": ys[0] - 0.145,
            "gate": (grid(x + width / 2), top + 0.35)}


def finger_row(cell, x, y, w, l, kind, fingers, sd, columns=1, below=0.13, above=0.13):
    """Fingers of one device with the lower left corner of the diffusion at (x, y).
    Every source and drain strip is contacted over the whole finger width by
    columns of licon at the minimum pitch, with li and a met1 strip on top. Poly
    runs from below under the diffusion to above over it. Returns the strip
    centres, the gates' left edges, the diffusion and the half width of the
    met1 strips."""
    x, y = grid(x), grid(y)
    top = y + w
    span = mos_width(l, fingers, sd)
    implanted(cell, DIFF, PSDM if kind.startswith("pfet") else NSDM, x, y, x + span, top)

    licons = [(i - (columns - 1) / 2) * LICON_PITCH for i in range(columns)]
    mcons = [(i - (columns - 1) / 2) * CUT_PITCH for i in range(columns)]
    li_half = mcons[-1] + CUT / 2
    metal_half = max(0.13, li_half + 0.03)
    licon_ys = aligned(y + 0.06, top - 0.06, CUT, LICON_PITCH)
    mcon_ys = aligned(y + 0.06, top - 0.06, CUT, CUT_PITCH)
    li_low = min(licon_ys[0] - 0.165, mcon_ys[0] - 0.085)
    li_high = max(licon_ys[-1] + 0.165, mcon_ys[-1] + 0.085)
    strips = []
    for i in range(fingers + 1):
        cx = grid(x + sd / 2 + i * (l + sd))
        strips.append(cx)
        for dx in licons:
            cut_array(cell, LICON, cx + dx - CUT / 2, y + 0.06, cx + dx + CUT / 2, top - 0.06,
                      CUT, LICON_PITCH)
        for dx in mcons:
            cut_array(cell, MCON, cx + dx - CUT / 2, y + 0.06, cx + dx + CUT / 2, top - 0.06,
                      CUT, CUT_PITCH)
        rect(cell, LI, cx - li_half, li_low, cx + li_half, li_high)
        rect(cell, MET1, cx - metal_half, y, cx + metal_half, top)

    edges = gates(cell, x, y - below, top + above, l, sd, fingers)
    return {"strips": strips, "gates": edges, "box": (x, y, x + span, top), "half": metal_half}


def gate_channel(cell, edges, l, y, x0=None):
    """Poly bar over diffusion edge y joining the gates that reach it, with one
    licon and mcon a gate, li, and a met1 bar that may run left to x0."""
    centres = [grid(gx + l / 2) for gx in edges]
    cy = y + 0.365
    rect(cell, POLY, centres[0] - 0.165, y + 0.2, centres[-1] + 0.165, y + 0.53)
    for cx in centres:
        for layer in (LICON, MCON):
            rect(cell, layer, cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
    rect(cell, LI, centres[0] - 0.165, y + 0.28, centres[-1] + 0.165, y + 0.45)
    rect(cell, NPC, centres[0] - 0.185, y + 0.18, centres[-1] + 0.185, y + 0.55)
    left = centres[0] - 0.145 if x0 is None else min(x0, centres[0] - 0.145)
    rect(cell, MET1, left, cy - 0.16, centres[-1] + 0.145, cy + 0.16)


def wire(cell, layer, x0, y0, x1, y1, width):
    """Straight horizontal or vertical wire between two centre points."""
    if abs(y1 - y0) < 1e-9:
        return rect(cell, layer, min(x0, x1) - width / 2, y0 - width / 2, max(x0, x1) + width / 2, y0 + width / 2)
    return rect(cell, layer, x0 - width / 2, min(y0, y1) - width / 2, x0 + width / 2, max(y0, y1) + width / 2)



# ==============================================================================
# Resistor and MIM units
# ==============================================================================
def resistor_unit(cell, x, y, width, length):
    """res_high_po unit centred at (x, y), heads up and down; returns the head met1 boxes."""
    half = length / 2
    end  = half + 2.08
    rect(cell, POLY, x - width / 2, y - end, x + width / 2, y + end)
    rect(cell, PRES, x - width / 2, y - half, x + width / 2, y + half)
    rect(cell, NPC,  x - width / 2 - 0.095, y - end - 0.095, x + width / 2 + 0.095, y + end + 0.095)
    grow = max(0.2, (1.27 - width) / 2)
    rect(cell, RPM, x - width / 2 - grow, y - end - 0.2, x + width / 2 + grow, y + end + 0.2)

    slots = 1 if width < 1.0 else 2
    mcons = int((width - 0.29) / 0.36 + 1e-6) + 1
    heads = []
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


# ==============================================================================
# Rows, tracks and trunks
# ==============================================================================
def finger_nets(device, mirrored=False):
    """Net of each source and drain strip of a device given as (kind, w, l,
    fingers, drain, gate, source), from the left or, mirrored, from the right."""
    _, _, _, fingers, drain, _, source = device
    nets = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    return nets[::-1] if mirrored else nets


def place_row(widths, center, left, right, gap, axis_gap):
    """x of each device's left edge, with its mirror flag: the centre group
    on the axis, the left and right groups outward from it, the right ones
    mirrored. A row with no centre group keeps axis_gap either side of the
    axis."""
    total = sum(widths[n] for n in center) + gap * max(0, len(center) - 1)
    placed = []
    x = -total / 2
    for n in center:
        placed.append((n, x, False))
        x += widths[n] + gap
    edge = total / 2 + gap if center else axis_gap
    for n in left:
        placed.append((n, -edge - widths[n], False))
        edge += widths[n] + gap
    edge = total / 2 + gap if center else axis_gap
    for n in right:
        placed.append((n, edge, True))
        edge += widths[n] + gap
    return placed


def pack_tracks(spans, gap):
    """Track index of each net, nets sharing a track where they do not meet."""
    ends = []
    index = {}
    for net, (lo, hi) in sorted(spans.items(), key=lambda item: item[1][0]):
        for i, end in enumerate(ends):
            if end + gap < lo:
                index[net], ends[i] = i, hi
                break
        else:
            index[net] = len(ends)
            ends.append(hi)
    return index


def place_trunks(wanted, pitch, limit, fixed=None, order=abs):
    """x of each trunk, near its wish, pitch from every other and within
    limit of the axis; nets take their places in the order given."""
    placed = dict(fixed or {})
    for net, x in sorted(wanted.items(), key=lambda item: order(item[1])):
        for step in range(400):
            for candidate in (x + step * 0.1, x - step * 0.1):
                candidate = round(candidate, 2)
                if abs(candidate) < limit and \
                        all(abs(candidate - other) >= pitch for other in placed.values()):
                    placed[net] = candidate
                    break
            if net in placed:
                break
    return placed


# ==============================================================================
# LEF abstract
# ==============================================================================
# Routing layers of the kit's technology LEF and the GDS layer of each
LEF_LAYERS = {"li1": LI, "met1": MET1, "met2": MET2, "met3": MET3, "met4": MET4, "met5": MET5}
POWER_PORTS = {"VDD": "POWER", "PVDD": "POWER", "VSS": "GROUND", "PVSS": "GROUND"}
CELLS = Path(__file__).resolve().parent.parent / "cells"


def subckt_ports(name, folder=CELLS):
    """Port names of the cell's .subckt line in its schematic, continuations joined."""
    text = (folder / f"{name}.spice").read_text()
    lines = []
    for line in text.splitlines():
        if lines and line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise SystemExit(f"{folder / (name + '.spice')}: no .subckt line for {name}")


def abstract(cell, ports):
    """Pin and obstruction rectangles of a flat cell, by layer name.

    A pin is every rectangle of a metal that lies inside the merged shape under
    one of the port's labels on that metal; every other rectangle of the
    routing layers is an obstruction. Returns (pins, obstructions), pins as
    {port: [(layer, box)]} and obstructions as [(layer, box)]."""
    by_layer = {}
    for polygon in cell.polygons:
        for layer_name, (layer, datatype) in LEF_LAYERS.items():
            if polygon.layer == layer and polygon.datatype == datatype:
                by_layer.setdefault(layer_name, []).append(polygon)
    pins = {port: [] for port in ports}
    obstructions = []
    for layer_name, polygons in by_layer.items():
        layer, _ = LEF_LAYERS[layer_name]
        merged = gdstk.boolean(polygons, [], "or", layer=layer)
        owner = {}
        for text in cell.labels:
            if text.layer != layer or text.texttype != LABEL_TYPE or text.text not in pins:
                continue
            for index, shape in enumerate(merged):
                if shape.contain(text.origin):
                    if owner.get(index, text.text) != text.text:
                        raise SystemExit(f"ports {owner[index]} and {text.text} share one "
                                         f"{layer_name} shape")
                    owner[index] = text.text
        for polygon in polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if len(polygon.points) != 4 or abs(polygon.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
                raise SystemExit(f"a {layer_name} shape at ({x0}, {y0}) is not a rectangle")
            middle = ((x0 + x1) / 2, (y0 + y1) / 2)
            port = next((owner[i] for i in owner if merged[i].contain(middle)), None)
            box = (layer_name, (x0, y0, x1, y1))
            (pins[port] if port else obstructions).append(box)
    for port, shapes in pins.items():
        if not shapes:
            raise SystemExit(f"port {port} has no label on a metal shape")
    return pins, obstructions


def write_lef(cell, path, ports):
    """LEF abstract of a flat cell: its bounding box, a pin for each port and
    the rest of its routing metal as obstructions, in the layout's own
    coordinates with the origin at the lower left corner."""
    pins, obstructions = abstract(cell, ports)
    (x0, y0), (x1, y1) = cell.bounding_box()

    def rects(shapes, indent):
        lines, current = [], None
        for layer_name, (a, b, c, d) in sorted(shapes):
            if layer_name != current:
                lines.append(f"{indent}LAYER {layer_name} ;")
                current = layer_name
            lines.append(f"{indent}  RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;")
        return lines

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} ;",
             f"  ORIGIN {-x0:.3f} {-y0:.3f} ;", f"  SIZE {x1 - x0:.3f} BY {y1 - y0:.3f} ;"]
    for port in ports:
        lines += [f"  PIN {port}", "    DIRECTION INOUT ;",
                  f"    USE {POWER_PORTS.get(port, 'SIGNAL')} ;", "    PORT"]
        lines += rects(pins[port], "      ")
        lines += ["    END", f"  END {port}"]
    lines += ["  OBS"] + rects(obstructions, "    ") + ["  END", f"END {cell.name}", "",
                                                       "END LIBRARY", ""]
    Path(path).write_text("\n".join(lines))


# ==============================================================================
# Command line
# ==============================================================================
def write_cell(name, draw):
    """Draw one cell into the GDS file named by --out, flattened alone, and its
    LEF abstract into --lef if given."""
    parser = argparse.ArgumentParser(description=f"Draw {name}")
    parser.add_argument("--out", required=True, help="GDS file to write")
    parser.add_argument("--lef", help="LEF abstract to write")
    args = parser.parse_args()
    top = draw(gdstk.Library(name, unit=1e-6, precision=1e-9))
    out = gdstk.Library(name, unit=1e-6, precision=1e-9)
    out.add(top)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(args.out)
    if args.lef:
        flat = top.copy(name).flatten()
        write_lef(flat, args.lef, subckt_ports(name))
