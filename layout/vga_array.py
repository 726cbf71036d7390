#!/usr/bin/env python3
"""VGA unit array layout"""

import argparse
import os
import sys
from pathlib import Path

import gdstk

# IHP SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
HEATRES = (52, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
PIN = {1: (8, 2), 4: (50, 2)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
VIA_SIZE = 0.19
PAD = 0.2

# Floor plan (um)
COLUMN = 7.2        # npn13G2 pitch, 0.5 um between the kit cells' pSD rings
CELL = 2 * COLUMN
ROW = 7.8
ROWS = 4            # input pair, then steering to P, N and D
COLLECTOR_Y = 1.13  # collector and base strips of the kit's npn13G2
BASE_Y = -1.14
TRACK = 1.6         # internal node and emitter lead, off the device axis
OUTPUT_TRACKS = {1: 2.5, 2: 1.5, 3: 0.0}  # collector risers on Metal5, outward from the device axis
RESISTOR_BOTTOM = -5.44
RAIL = (-8.0, -6.6)
TAP_ACTIV = (-7.7, -6.9)

# Cell order about the centre, unit 0 for a dummy
ORDER = [0, 6, 3, 6, 2, 6, 3, 1, 6, 2, 6, 3, 6, 0]

# Metal4 bus lines, offsets from their row's devices
# Ground lines flank INP and INN, and VCC and ground flank OUTP and OUTN, so that each
# side of a pair sees the same neighbours.
INPUT_LINES = {"shield": -1.1, "INP": -1.8, "INN": -2.5, "GND": -3.2}
STEERING_LINES = {1: -1.8, 2: -2.5, 3: -3.2, 6: -3.9, 0: -4.6}
LINE_WIDTH = 0.4
OUTPUT_LINES = {"VCC": (5.0, 1.5), "OUTP": (7.0, 1.5), "OUTN": (9.0, 1.5), "GND": (10.75, 1.0)}
GROUND = ("GND", "shield")


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def cut(cell, level, x, y):
    half = VIA_SIZE / 2
    box(cell, VIA[level], x - half, y - half, x + half, y + half)


def stack(cell, x, y, lower, upper):
    """Vias from Metal `lower` to Metal `upper`, with square pads on the metals between."""
    for level in range(lower, upper):
        cut(cell, level, x, y)
        if level > lower:
            box(cell, METAL[level], x - PAD, y - PAD, x + PAD, y + PAD)
    if upper > lower:
        box(cell, METAL[upper], x - PAD, y - PAD, x + PAD, y + PAD)


def emitter_resistor():
    """rppd w=1u l=1u, as the kit's PCell draws it."""
    cell = gdstk.Cell("vga_emitter_rppd")
    width, length = 1.0, 1.0
    box(cell, GATPOLY, 0, -0.43, width, length + 0.43)
    for y0, y1 in ((-0.36, -0.2), (length + 0.2, length + 0.36)):
        box(cell, CONT, 0.07, y0, width - 0.07, y1)
    for y0, y1 in ((-0.43, -0.13), (length + 0.13, length + 0.43)):
        box(cell, METAL[1], 0.02, y0, width - 0.02, y1)
        box(cell, PIN[1], 0.02, y0, width - 0.02, y1)
    box(cell, SALBLOCK, -0.2, 0, width + 0.2, length)
    for layer in (PSD, EXTBLOCK):
        box(cell, layer, -0.18, -0.61, width + 0.18, 0)
        box(cell, layer, -0.2, 0, width + 0.2, length)
        box(cell, layer, -0.18, length, width + 0.18, length + 0.61)
    box(cell, POLYRES, 0, 0, width, length)
    box(cell, HEATRES, 0, 0, width, length)
    cell.add(gdstk.Label("rppd", (width / 2, length / 2), layer=HEATRES[0], texttype=HEATRES[1]))
    return cell


def unit_cell(npn, resistor):
    """One Gm cell: input pair over its emitter resistors, each collector steered three ways."""
    cell = gdstk.Cell("vga_cell")
    for side in (-1, 1):
        x = side * COLUMN / 2
        outer, inner = x + side * TRACK, x - side * TRACK

        # place the devices
        for row in range(ROWS):
            cell.add(gdstk.Reference(npn, (x, row * ROW)))
        cell.add(gdstk.Reference(resistor, (outer - 0.5, RESISTOR_BOTTOM)))

        # run the emitter down to its resistor, and the resistor to the rail
        head = RESISTOR_BOTTOM + 1.28
        box(cell, METAL[2], x + side * 0.9, -0.3, outer + side * 0.25, 0.3)
        box(cell, METAL[2], outer - 0.25, 0.3, outer + 0.25, head - 0.15)
        cut(cell, 1, outer, head)
        box(cell, METAL[1], outer - 0.48, RAIL[1], outer + 0.48, RESISTOR_BOTTOM - 0.13)

        # join the input collector to the internal node
        cut(cell, 1, x, COLLECTOR_Y)
        box(cell, METAL[2], x + side * 0.4, 1.01, inner - side * 0.25, 1.36)
        cut(cell, 2, inner, 1.185)
        box(cell, METAL[3], inner - 0.2, 0.985, inner + 0.2, (ROWS - 1) * ROW + 0.3)

        # lift the bases to Metal3
        for row in range(ROWS):
            y = row * ROW + BASE_Y
            cut(cell, 1, x, y)
            box(cell, METAL[2], x - 0.4, y - 0.22, x + 0.4, y + 0.12)
            cut(cell, 2, x, y)
            box(cell, METAL[3], x - PAD, y - PAD, x + PAD, y + PAD)

        # join the steering emitters to the internal node, lift their collectors to Metal5
        for row in range(1, ROWS):
            y = row * ROW
            box(cell, METAL[2], x - side * 0.9, y - 0.3, inner - side * 0.25, y + 0.3)
            cut(cell, 2, inner, y)
            cut(cell, 1, x, y + COLLECTOR_Y)
            box(cell, METAL[2], x - 0.4, y + 1.01, x + 0.4, y + 1.36)
            stack(cell, x, y + COLLECTOR_Y, 2, 5)
    return cell


def riser(x, row):
    """Metal5 track of the collector in `row`, kept off the internal node on the inner side."""
    side = 1 if x > 0 else -1
    return x + side * OUTPUT_TRACKS[row]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="build/gds/vga_array.gds")
    args = parser.parse_args(argv)

    # load the kit's npn13G2
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("vga_array: PDK_ROOT is not set")
    kit_gds = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
    kit = {cell.name: cell for cell in gdstk.read_gds(str(kit_gds), unit=1e-6).cells}
    npn = kit["npn13G2"]
    resistor = emitter_resistor()
    cell = unit_cell(npn, resistor)
    top = gdstk.Cell("vga_array")

    count = len(ORDER)
    half_span = count * CELL / 2
    line_end = half_span + 0.7
    ground_x = half_span + 1.7
    ground_end = ground_x + 1.0
    top_row = (ROWS - 1) * ROW
    riser_top = top_row + OUTPUT_LINES["GND"][0] + OUTPUT_LINES["GND"][1] / 2

    # place the cells
    centres = [(index - (count - 1) / 2) * CELL for index in range(count)]
    for centre in centres:
        top.add(gdstk.Reference(cell, (centre, 0)))

    # draw the ground rail over a substrate tap strip
    box(top, METAL[1], -ground_end, RAIL[0], ground_end, RAIL[1])
    box(top, ACTIV, -ground_end + 0.3, TAP_ACTIV[0], ground_end - 0.3, TAP_ACTIV[1])
    box(top, PSD, -ground_end + 0.27, TAP_ACTIV[0] - 0.03, ground_end - 0.27, TAP_ACTIV[1] + 0.03)
    tap_y = sum(TAP_ACTIV) / 2
    contacts = int((2 * ground_end - 1.0) / 0.5) + 1
    for contact in range(contacts):
        x = -ground_end + 0.5 + contact * 0.5
        box(top, CONT, x - 0.08, tap_y - 0.08, x + 0.08, tap_y + 0.08)

    # draw the Metal4 bus lines
    lines = {}
    for name, offset in INPUT_LINES.items():
        lines[(0, name)] = offset
    for row, prefix in ((1, "P"), (2, "N"), (3, "D")):
        for unit, offset in STEERING_LINES.items():
            lines[(row, f"{prefix}{unit}" if unit else "GND")] = row * ROW + offset
    for (row, name), y in lines.items():
        end = ground_end if name in GROUND else line_end
        box(top, METAL[4], -end, y - LINE_WIDTH / 2, end, y + LINE_WIDTH / 2)
    for name, (offset, width) in OUTPUT_LINES.items():
        y = top_row + offset
        lines[("out", name)] = y
        end = ground_end if name in GROUND else line_end
        box(top, METAL[4], -end, y - width / 2, end, y + width / 2)

    # strap the rail to every ground line at both ends
    for side in (-1, 1):
        x0, x1 = side * ground_x, side * ground_end
        box(top, METAL[3], x0, RAIL[0], x1, riser_top)
        box(top, METAL[2], x0, RAIL[0], x1, RAIL[1])
        middle = (x0 + x1) / 2
        for y in (RAIL[0] + 0.45, RAIL[0] + 0.95):
            for dx in (-0.25, 0.25):
                cut(top, 1, middle + dx, y)
                cut(top, 2, middle + dx, y)
        for (row, name), y in lines.items():
            if name in GROUND:
                for dx in (-0.25, 0.25):
                    cut(top, 3, middle + dx, y)

    # tap each cell onto its buses
    for centre, unit in zip(centres, ORDER):
        for side in (-1, 1):
            x = centre + side * COLUMN / 2
            bases = {0: ("INP" if side < 0 else "INN") if unit else "GND"}
            for row, prefix in ((1, "P"), (2, "N"), (3, "D")):
                bases[row] = f"{prefix}{unit}" if unit else "GND"
            for row, name in bases.items():
                y = lines[(row, name)]
                box(top, METAL[3], x - 0.15, y - 0.2, x + 0.15, row * ROW + BASE_Y)
                cut(top, 3, x, y)
            collectors = {1: "OUTP" if side < 0 else "OUTN", 2: "OUTN" if side < 0 else "OUTP", 3: "VCC"}
            for row, name in collectors.items():
                track = riser(x - centre, row) + centre
                y = row * ROW + COLLECTOR_Y
                box(top, METAL[5], min(x, track) - 0.2, y - 0.2, max(x, track) + 0.2, y + 0.2)
                box(top, METAL[5], track - 0.2, y - 0.2, track + 0.2, riser_top)
                target = lines[("out", name if unit else "GND")]
                for dy in (-0.205, 0.205):
                    cut(top, 4, track, target + dy)

    # label the ports at the centre
    # The deck merges pins with their metal, so a pin spans its line's whole width.
    widths = {("out", name): width for name, (offset, width) in OUTPUT_LINES.items()}
    for key, y in lines.items():
        name = key[1]
        if name in GROUND:
            continue
        half = widths.get(key, LINE_WIDTH) / 2
        box(top, PIN[4], -0.5, y - half, 0.5, y + half)
        top.add(gdstk.Label(name, (0, y), layer=PIN[4][0], texttype=PIN[4][1]))
    ground_y = sum(RAIL) / 2
    box(top, PIN[1], -0.5, RAIL[0], 0.5, RAIL[1])
    top.add(gdstk.Label("GND", (0, ground_y), layer=PIN[1][0], texttype=PIN[1][1]))

    # write the library
    library = gdstk.Library("vga_array", unit=1e-6, precision=1e-9)
    library.add(top, cell, resistor, npn, *npn.dependencies(True))
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    (left, bottom), (right, top_edge) = top.bounding_box()
    width, height = right - left, top_edge - bottom
    print(f"vga_array: {count} cells, {width:.1f} x {height:.1f} um, written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
