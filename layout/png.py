"""Plots of the array's GDS (docs/array.png, docs/cell.png), of each periphery leaf
(docs/rowdec.png, colio.png, sa.png, rtimer.png), and the area table against the
kit's OpenRAM macros, printed as markdown.

Usage: python3 layout/png.py build/layout/galram_array.gds docs
"""
import glob
import importlib.util
import os
import re
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layout/array.py by path: the name array is the standard library's
_spec = importlib.util.spec_from_file_location("galram_layout", os.path.join(os.path.dirname(__file__), "array.py"))
layout = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layout)

# drawing order and colours: layer, datatype, colour, alpha
LAYERS = [
    ((64, 20), "nwell", "#c8e6c9", 0.6),
    ((65, 20), "diff", "#2e7d32", 0.7),
    ((65, 44), "tap", "#6d4c41", 0.7),
    ((66, 20), "poly", "#d32f2f", 0.6),
    ((66, 44), "licon", "#000000", 0.9),
    ((67, 20), "li", "#7b1fa2", 0.35),
    ((67, 44), "mcon", "#4a148c", 0.9),
    ((68, 20), "met1", "#1565c0", 0.35),
    ((68, 44), "via1", "#0d47a1", 0.9),
    ((69, 20), "met2", "#ef6c00", 0.3),
    ((70, 20), "met3", "#9e9d24", 0.15),
]


def plot(cell, window, out, title, note, size, edges, devices=(), pins=False):
    polygons = {}
    for polygon in cell.polygons:
        polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    figure, axes = plt.subplots(figsize=size, dpi=100)
    handles = []
    for spec, name, colour, alpha in LAYERS:
        if spec not in polygons:
            continue
        axes.add_collection(PolyCollection(polygons[spec], facecolors=colour, edgecolors=colour,
                                           linewidths=0.4 if edges else 0, alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    for name, points in devices:
        axes.add_collection(PolyCollection([points], facecolors="none", edgecolors="black",
                                           linewidths=1.2))
        (gx0, gy0), (gx1, gy1) = points.min(axis=0), points.max(axis=0)
        axes.annotate(name, ((gx0 + gx1) / 2, (gy0 + gy1) / 2), fontsize=8, ha="center",
                      va="center", color="black", weight="bold")
    if devices:
        handles.append(plt.Rectangle((0, 0), 1, 1, facecolor="none", edgecolor="black",
                                     label="device"))
    if pins:
        for pin in cell.labels:
            axes.plot(*pin.origin, "k.", ms=2)
            axes.annotate(pin.text, pin.origin, fontsize=5, ha="left", va="bottom",
                          rotation=45 if size[0] > size[1] else 0)
    (x0, y0), (x1, y1) = window
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title, fontsize=10)
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    figure.text(0.01, 0.01, note, fontsize=7, color="#555555")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(out)
    plt.close(figure)


# the periphery leaves, drawn by layout/<leaf>.py beside the array's GDS
LEAVES = [("rowdec", "row decoder at the 1.45 um row pitch"),
          ("colio", "precharge, keepers and write drivers at the 5.24 um column pitch"),
          ("sa", "sense amplifiers at the column pitch"),
          ("rtimer", "replica timer under the replica column")]


def gates(cell):
    """(name, outline) of each transistor's gate, poly over diffusion: pass gates on
    the wordline poly, pull-ups in the n-well, pull-downs between."""
    def shapes(spec):
        return [p for p in cell.polygons if (p.layer, p.datatype) == spec]

    nwell = shapes(layout.NWELL)
    found = []
    for gate in gdstk.boolean(shapes(layout.POLY), shapes(layout.DIFF), "and"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        side = "1" if x < 0 else "2"
        if any(w.contain((x, y)) for w in nwell):
            kind = "PU"
        elif y < layout.WL_POLY[1] + 0.01:
            kind = "PG"
        else:
            kind = "PD"
        found.append((kind + side, gate.points))
    if sorted(name for name, _ in found) != ["PD1", "PD2", "PG1", "PG2", "PU1", "PU2"]:
        sys.exit(f"error: the cell's gates are {sorted(name for name, _ in found)}, not six devices")
    return found


def openram_macros():
    """(name, area um2, bits) of each OpenRAM macro LEF in the kit."""
    rows = []
    pattern = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_sram_macros/lef/*.lef")
    for path in sorted(glob.glob(pattern)):
        name = os.path.basename(path)[:-4]
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", open(path).read())
        shape = re.search(r"(\d+)[x_](\d+)_8", name)
        if not size or not shape:
            sys.exit(f"error: no SIZE or word shape in {path}")
        rows.append((name, float(size.group(1)) * float(size.group(2)), int(shape.group(1)) * int(shape.group(2))))
    if not rows:
        sys.exit(f"error: no LEF matches {pattern}")
    return rows


def main(gds, docs):
    cells = gdstk.read_gds(gds).top_level()
    if len(cells) != 1 or cells[0].name != "galram_array":
        sys.exit(f"error: {gds} must hold the one top cell galram_array")
    array = cells[0]
    (x0, y0), (x1, y1) = array.bounding_box()
    note = f"Generated by layout/png.py (make layout-png) from {gds}"
    plot(array, ((x0, y0), (x1, y1)), os.path.join(docs, "array.png"),
         "galram_array: 16 x 16 cells, dummy row (top), replica column (right), edge rows", note, (13, 4.6), False)
    # one whole cell drawn alone from the script, its six gates outlined
    cell = layout.bitcell(gdstk.Library(), "galram_cell", "cell")
    plot(cell, ((-layout.HALF - 0.3, -0.3), (layout.HALF + 0.3, layout.HEIGHT + 0.3)),
         os.path.join(docs, "cell.png"),
         f"galram_cell: {layout.WIDTH:.2f} x {layout.HEIGHT:.2f} um (bitline contacts below, gndh and vdd above)",
         f"Generated by layout/png.py (make layout-png) from layout/array.py", (8, 3.4), True,
         gates(cell))

    # each periphery leaf beside its GDS, its pins marked
    for leaf, title in LEAVES:
        path = os.path.join(os.path.dirname(gds), f"galram_{leaf}.gds")
        cells = gdstk.read_gds(path).top_level()
        if len(cells) != 1 or cells[0].name != f"galram_{leaf}":
            sys.exit(f"error: {path} must hold the one top cell galram_{leaf}")
        (lx0, ly0), (lx1, ly1) = cells[0].bounding_box()
        width, height = lx1 - lx0, ly1 - ly0
        size = (13, max(3.0, 11 * height / width + 1.2)) if width > height else (7, 12)
        plot(cells[0], ((lx0 - 0.5, ly0 - 0.5), (lx1 + 0.5, ly1 + 0.5)),
             os.path.join(docs, f"{leaf}.png"),
             f"galram_{leaf}: {title}, {width:.2f} x {height:.2f} um, pins labelled",
             f"Generated by layout/png.py (make layout-png) from {path}", size, False, pins=True)

    bits = layout.ROWS * layout.COLUMNS
    area = (x1 - x0) * (y1 - y0)
    print("| layout | area (um2) | bits | area per bit (um2) |")
    print("|---|---|---|---|")
    print(f"| galram_array (array alone, with dummy row, replica column and edges) | {area:.1f} | {bits} | {area / bits:.2f} |")
    cell = layout.WIDTH * layout.HEIGHT
    print(f"| galram_cell | {cell:.2f} | 1 | {cell:.2f} |")
    for name, macro_area, macro_bits in openram_macros():
        print(f"| {name} (whole macro, LEF) | {macro_area:.0f} | {macro_bits} | {macro_area / macro_bits:.2f} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 layout/png.py GDS DOCS")
    main(sys.argv[1], sys.argv[2])
