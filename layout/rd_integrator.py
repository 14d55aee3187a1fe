#!/usr/bin/env python3
# ==============================================================================
# rd_integrator.py: layout of the loop integrator, drawn with gdstk
# ==============================================================================
import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rd_integrator_ota import draw_ota                  # noqa: E402
from rd_integrator_passives import draw_passives        # noqa: E402

MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)

# Ports in the schematic's order
PORTS = ["INP", "INN", "FBP", "FBN", "INTP", "INTN", "VCM", "MUTE", "RST",
         "IBOTA", "ON", "VDD", "VSS"]

# ------------------------------------------------------------------------------
# Channel between the passive half (below) and the OTA half (above)
# ------------------------------------------------------------------------------
# One met3 track a row, bottom first. The A and B nets of a pair share a track
# on their own side of the axis, so the two halves stay mirror images. cms runs
# below VSS because both leave the halves on the axis.
TRACKS = [
    ("cms",),
    ("VSS",),
    ("sa", "sb"),
    ("ina", "inb"),
    ("repa", "repb"),
    ("INTN", "INTP"),
]

TRACK_WIDTH = 0.5
TRACK_PITCH = 1.2
CHANNEL_MARGIN = 1.5
VIA_PAD = 0.4        # met2 and met3 around one 0.2 um via2


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def via2(cell, x, y):
    half = VIA_PAD / 2
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, MET2, x - half, y - half, x + half, y + half)
    rect(cell, MET3, x - half, y - half, x + half, y + half)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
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
            ends = [(box, 0.0, y) for box in lower(net)] + [(box, y, channel) for box in upper(net)]
            if len(lower(net)) == 0 or len(upper(net)) == 0:
                raise SystemExit(f"rd_integrator.py: {net} lacks a pin on one side of the channel")
            xs = []
            for box, y0, y1 in ends:
                x = centre(box)[0]
                xs.append(x)
                rect(top, MET2, box[0], min(y0, y - VIA_PAD / 2), box[2], max(y1, y + VIA_PAD / 2))
                via2(top, x, y)
                verticals.append((net, box[0], box[2], min(y0, y - VIA_PAD / 2), max(y1, y + VIA_PAD / 2)))
            rect(top, MET3, min(xs) - VIA_PAD / 2, y - TRACK_WIDTH / 2,
                 max(xs) + VIA_PAD / 2, y + TRACK_WIDTH / 2)

    # met2 verticals of different nets must keep 0.14 um apart
    for i, (net_a, a0, a1, ay0, ay1) in enumerate(verticals):
        for net_b, b0, b1, by0, by1 in verticals[i + 1:]:
            apart = max(b0 - a1, a0 - b1)
            if net_a != net_b and apart < 0.14 and ay0 < by1 and by0 < ay1:
                raise SystemExit(f"rd_integrator.py: {net_a} and {net_b} meet on met2 near "
                                 f"x = {a0:.2f}; reorder TRACKS")

    # Port labels on met2, at the block's edges
    for net in PORTS:
        if net in ("INTP", "INTN"):
            box = lower(net)[0]
        elif net in ota_pins:
            box = max(ota_pins[net], key=lambda b: b[3])
            box = (box[0], box[1] + channel, box[2], box[3] + channel)
        else:
            box = passive_pins[net][0]
        label(top, MET2_LABEL, net, *centre(box))

    top.flatten()
    return top


def main():
    parser = argparse.ArgumentParser(description="Draw rd_integrator")
    parser.add_argument("--out", required=True, help="GDS file to write")
    args = parser.parse_args()
    lib = gdstk.Library("rd_integrator", unit=1e-6, precision=1e-9)
    top = draw(lib)
    out = gdstk.Library("rd_integrator", unit=1e-6, precision=1e-9)
    out.add(top)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(args.out)


if __name__ == "__main__":
    main()
