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
PIN = {1: (8, 2), 4: (50, 2), 5: (67, 2)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
VIA_SIZE = 0.19
PAD = 0.2

# Floor plan (um)
COLUMN = 7.2        # npn13G2 pitch, 0.5 um between the kit cells' pSD rings
CELL = 2 * COLUMN
ROW_Y = (0.0, 7.8, 16.8, 25.2)  # input pair, then steering to VCC, OUTP and OUTN
ORIENT = (1, 1, 1, -1)          # the OUTN row is mirrored, so that its collectors face the OUTP row's
COLLECTOR_Y = 1.13  # collector and base strips of the kit's npn13G2
BASE_Y = -1.14
TRACK = 1.6         # internal node and emitter lead, off the device axis
RESISTOR_BOTTOM = -5.44
RAIL = (-8.0, -6.6)
TAP_ACTIV = (-7.7, -6.9)

# Cell order about the centre, unit 0 for a dummy
ORDER = [0, 6, 3, 6, 2, 6, 3, 1, 6, 2, 6, 3, 6, 0]
UNITS = (1, 2, 3, 6)
DUMMY_SLOT = 6

# Steering rows above the input pair: base lines of the left and the right device
# The right device of the OUTP row is steered by N and that of the OUTN row by P, so
# that every collector of a row goes to one output and no collector wire crosses another.
STEERING_ROWS = {1: ("D", "D"), 2: ("P", "N"), 3: ("N", "P")}
COLLECTOR_NETS = {1: "VCC", 2: "OUTP", 3: "OUTN"}
COLLECTOR_METAL = {1: 4, 2: 5, 3: 5}

# Bus lines
# Base lines run beside their row, on the side away from its collectors. The OUTP and
# OUTN lines run on Metal5 straight over the collectors of their rows, and VCC on Metal4.
# No grounded line runs beside an input or output line, because every neighbour adds
# to its load.
INPUT_LINES = {"INP": -1.7, "INN": -5.0}
FIRST_LINE = 1.8
LINE_PITCH = 0.7
LINE_WIDTH = 0.3
OUTPUT_WIDTH = 0.8
JUMPER_PITCH = 0.6  # Metal3 jumpers that join the P and N lines of the two output rows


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
        for y, orient in zip(ROW_Y, ORIENT):
            cell.add(gdstk.Reference(npn, (x, y), x_reflection=orient < 0))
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
        box(cell, METAL[3], inner - 0.2, 0.985, inner + 0.2, ROW_Y[-1] + 0.3)

        # lift the bases to Metal3
        for y, orient in zip(ROW_Y, ORIENT):
            base = y + orient * BASE_Y
            cut(cell, 1, x, base)
            box(cell, METAL[2], x - 0.4, base - orient * 0.22, x + 0.4, base + orient * 0.12)
            cut(cell, 2, x, base)
            box(cell, METAL[3], x - PAD, base - PAD, x + PAD, base + PAD)

        # join the steering emitters to the internal node, lift their collectors to their bus
        for row in STEERING_ROWS:
            y, orient = ROW_Y[row], ORIENT[row]
            box(cell, METAL[2], x - side * 0.9, y - 0.3, inner - side * 0.25, y + 0.3)
            cut(cell, 2, inner, y)
            collector = y + orient * COLLECTOR_Y
            cut(cell, 1, x, collector)
            box(cell, METAL[2], x - 0.25, collector - orient * 0.12, x + 0.25, collector + orient * 0.23)
            stack(cell, x, collector, 2, COLLECTOR_METAL[row])
    return cell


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
    ground_x = half_span + 1.7
    ground_end = ground_x + 1.0
    centres = [(index - (count - 1) / 2) * CELL for index in range(count)]
    active = max(abs(centre) for centre, unit in zip(centres, ORDER) if unit)
    dummy = min(abs(centre) for centre, unit in zip(centres, ORDER) if not unit)
    line_end = active + COLUMN / 2 + 1.0
    segment_start = dummy - COLUMN / 2 - 1.0

    # place the cells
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

    # collect the bus lines: height, width and metal, by row and net
    buses = {}
    for name, y in INPUT_LINES.items():
        buses[(0, name)] = (y, LINE_WIDTH, 4)
    for row, prefixes in STEERING_ROWS.items():
        names = [f"{prefix}{unit}" for unit in UNITS for prefix in dict.fromkeys(prefixes)]
        for index, name in enumerate(names):
            offset = FIRST_LINE + index * LINE_PITCH
            buses[(row, name)] = (ROW_Y[row] - ORIENT[row] * offset, LINE_WIDTH, 4)
        collector = ROW_Y[row] + ORIENT[row] * COLLECTOR_Y
        buses[(row, COLLECTOR_NETS[row])] = (collector, OUTPUT_WIDTH, COLLECTOR_METAL[row])
    top_edge = max(y + width / 2 for y, width, level in buses.values())

    # join the base lines of the two output rows at both ends, between the last active cell and the dummy
    shared = sorted({name for row, name in buses if row == 2} & {name for row, name in buses if row == 3})
    jumpers = {name: line_end + 0.2 + index * JUMPER_PITCH for index, name in enumerate(shared)}
    base_end = max(jumpers.values()) + 0.35
    for name, offset in jumpers.items():
        low, high = buses[(2, name)][0], buses[(3, name)][0]
        for side in (-1, 1):
            box(top, METAL[3], side * offset - 0.15, low - 0.2, side * offset + 0.15, high + 0.2)
            cut(top, 3, side * offset, low)
            cut(top, 3, side * offset, high)

    # draw each bus over the active cells, and a grounded piece of it under each dummy
    for (row, name), (y, width, level) in buses.items():
        end = base_end if name in jumpers else line_end
        box(top, METAL[level], -end, y - width / 2, end, y + width / 2)
        for side in (-1, 1):
            box(top, METAL[level], side * segment_start, y - width / 2, side * ground_end, y + width / 2)

    # strap the rail to every grounded piece at both ends
    for side in (-1, 1):
        x0, x1 = side * ground_x, side * ground_end
        box(top, METAL[3], x0, RAIL[0], x1, top_edge)
        box(top, METAL[2], x0, RAIL[0], x1, RAIL[1])
        middle = (x0 + x1) / 2
        for y in (RAIL[0] + 0.45, RAIL[0] + 0.95):
            for dx in (-0.25, 0.25):
                cut(top, 1, middle + dx, y)
                cut(top, 2, middle + dx, y)
        for y, width, level in buses.values():
            # One Metal4 pad spans both stacks, because two would leave a notch under 0.21 um.
            for dx in (-0.25, 0.25):
                stack(top, middle + dx, y, 3, level)
            box(top, METAL[4], middle - 0.45, y - PAD, middle + 0.45, y + PAD)

    # tap each cell's bases onto their lines
    # A dummy taps the same heights as an active cell, where the bus is a grounded piece.
    for centre, unit in zip(centres, ORDER):
        slot = unit or DUMMY_SLOT
        for index, side in enumerate((-1, 1)):
            x = centre + side * COLUMN / 2
            bases = {0: "INP" if side < 0 else "INN"}
            for row, prefixes in STEERING_ROWS.items():
                bases[row] = f"{prefixes[index]}{slot}"
            for row, name in bases.items():
                y = buses[(row, name)][0]
                base = ROW_Y[row] + ORIENT[row] * BASE_Y
                reach = 0.2 if base < y else -0.2
                box(top, METAL[3], x - 0.15, y + reach, x + 0.15, base)
                cut(top, 3, x, y)

    # label the ports at the centre
    # The deck merges pins with their metal, so a pin spans its line's whole width.
    labelled = set()
    for (row, name), (y, width, level) in buses.items():
        if name in labelled:
            continue
        labelled.add(name)
        box(top, PIN[level], -0.5, y - width / 2, 0.5, y + width / 2)
        top.add(gdstk.Label(name, (0, y), layer=PIN[level][0], texttype=PIN[level][1]))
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
