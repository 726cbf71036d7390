#!/usr/bin/env python3
"""Plot of the VGA unit array layout"""

import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vga_array  # noqa: E402

# Layers drawn, bottom first: (layer, datatype), name, colour, opacity
LAYERS = [
    (vga_array.ACTIV, "Activ", "#4caf50", 0.35),
    (vga_array.GATPOLY, "GatPoly (rppd)", "#d32f2f", 0.8),
    (vga_array.METAL[1], "Metal1", "#1565c0", 0.35),
    (vga_array.METAL[2], "Metal2", "#8e24aa", 0.35),
    (vga_array.METAL[3], "Metal3", "#ef6c00", 0.4),
    (vga_array.METAL[4], "Metal4", "#00838f", 0.3),
    (vga_array.METAL[5], "Metal5", "#616161", 0.45),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/vga_array.gds")
    parser.add_argument("--output", default="doc/plots/vga_array_layout.png")
    args = parser.parse_args(argv)

    # flatten the top cell
    library = gdstk.read_gds(args.gds)
    top = next(cell for cell in library.top_level() if cell.name == "vga_array")
    flat = top.copy("flat").flatten()
    (left, bottom), (right, top_edge) = flat.bounding_box()
    print(f"plot_layout: {args.gds}, {right - left:.1f} x {top_edge - bottom:.1f} um")

    # draw the layers
    figure, axis = plt.subplots(figsize=(13, 3.9))
    handles = []
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in flat.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))

    # name the cells and the ports
    count = len(vga_array.ORDER)
    for index, unit in enumerate(vga_array.ORDER):
        x = (index - (count - 1) / 2) * vga_array.CELL
        axis.text(x, top_edge + 1.0, f"unit {unit}" if unit else "dummy", ha="center", va="bottom", fontsize=7)
    # Stagger the port names, because a band's lines are only 0.7 um apart.
    for order, label in enumerate(sorted(top.labels, key=lambda label: label.origin[1])):
        x = label.origin[0] + 0.8 + 5.5 * (order % 4)
        axis.text(x, label.origin[1], label.text, ha="left", va="center", fontsize=5)

    axis.set_xlim(left - 2, right + 2)
    axis.set_ylim(bottom - 2, top_edge + 4)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"vga_array: 12 Gm cells and 2 dummies, {right - left:.1f} x {top_edge - bottom:.1f} um", fontsize=9)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.legend(handles=handles, fontsize=7, ncol=len(handles), loc="lower center", frameon=False)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=110)
    print(f"plot_layout: written to {args.output}, {Path(args.output).stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
