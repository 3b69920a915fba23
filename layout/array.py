"""galram_array layout: our own 6T cell under the kit's logic rules, stepped into
16 x 16 with a dummy row, a replica column, edge rows with taps, and rail straps.

Usage: python3 layout/array.py OUT.gds
"""
import sys

import gdstk

# GDS layers of sky130 (drawing, label, pin)
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2, VIA2, MET3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# Cell frame. x runs along the wordline, centred on the cell's mirror axis; y runs
# along the bitline from the bitline-contact edge (0) to the gndh/vdd edge (HEIGHT).
# Rows are mirrored in y, so each edge and its contacts are shared by two rows.
HALF = 2.62
WIDTH = 2 * HALF
HEIGHT = 1.45
BITLINE_X = 1.73   # bl/blb contact and bitline centre, |x|
PDIFF_X = 0.79     # pull-up contact centre, |x|
GATE_PC_X = 0.25   # inverter gate poly contacts, |x|

# Device rows (y)
WL_POLY = (0.29, 0.44)
Q_CONTACT = (0.62, 0.79)
INV_POLY = (0.845, 0.995)
GATE_PC = (0.96, 1.13)
WL_MET1 = (0.28, 0.45)
GNDH_VIA_Y = 1.0
RAIL_HALF = 0.15        # vdd met1 rail, about each gndh/vdd edge
GNDH_MET3_LOW = 0.835   # gndh met3 rail spans from here to its mirror across the edge

# Outside the core
BOTTOM_EDGE = 1.0
SIDE_EDGE = 3.0
ROWS = 16
COLUMNS = 16
ACTIVE_REPLICA = 4      # rows 12..15 of the replica column are on rwl


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def both(cell, layer, x0, y0, x1, y1):
    """A rectangle and its mirror image about the cell's axis."""
    box(cell, layer, x0, y0, x1, y1)
    box(cell, layer, -x0, y0, -x1, y1)


def contact(cell, layer, x, y, size=0.17):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def bitcell(lib, name, kind):
    """kind: 'cell' (storage), 'replica' (qb and the left gate on vdd, wordline cut
    at both sides), 'dummy' (each pass gate's bitline end strapped to its own
    storage node, left gate on vdd, no bitline vias)."""
    cell = lib.new_cell(name)
    top = HEIGHT
    y_q = sum(Q_CONTACT) / 2
    y_pc = sum(GATE_PC) / 2
    y_wl = sum(WL_MET1) / 2

    # wells and implants
    box(cell, NWELL, -1.18, 0, 1.18, top)
    box(cell, PSDM, -1.26, -0.27, 1.26, top + 0.27)
    both(cell, NSDM, -HALF - 0.385, -0.27, -1.26, top + 0.27)
    box(cell, NPC, -0.185, 0.18, 0.185, 0.55)
    box(cell, NPC, -0.435, 0.86, 0.435, 1.23)

    # diffusion: pass gate 0.42 wide, pull-down 0.84, the step 0.08 above the
    # wordline poly and 0.325 below the pull-down gate
    both(cell, DIFF, -1.94, -0.145, -1.52, 0.52)
    both(cell, DIFF, -2.36, 0.52, -1.52, top + 0.145)
    both(cell, DIFF, -HALF - 0.26, 1.07, -2.36, top + 0.145)
    both(cell, DIFF, -1.0, 0.56, -0.58, top + 0.145)

    # poly: wordline, and each inverter's gate with its contact pad by the axis
    if kind == "replica":
        box(cell, POLY, -HALF + 0.21, WL_POLY[0], HALF - 0.21, WL_POLY[1])
    else:
        box(cell, POLY, -HALF, WL_POLY[0], HALF, WL_POLY[1])
    box(cell, POLY, -0.135, 0.20, 0.135, 0.53)
    both(cell, POLY, -2.49, INV_POLY[0], -0.115, INV_POLY[1])
    both(cell, POLY, -0.385, 0.88, -0.115, 1.21)

    # contacts
    for x in (-BITLINE_X, BITLINE_X):
        contact(cell, LICON, x, 0)
        contact(cell, LICON, x, y_q)
    for x in (-PDIFF_X, PDIFF_X):
        contact(cell, LICON, x, y_q)
        contact(cell, LICON, x, top)
    for x in (-HALF, -2.17, -1.75, 1.75, 2.17, HALF):
        contact(cell, LICON, x, top)
    contact(cell, LICON, 0, y_wl)
    contact(cell, LICON, -GATE_PC_X, y_pc)
    contact(cell, LICON, GATE_PC_X, y_pc)

    # li: bitline pads, storage nodes, supply bars
    both(cell, LI, -1.815, -0.17, -1.645, 0.17)
    box(cell, LI, -0.2, WL_MET1[0], 0.2, WL_MET1[1])
    box(cell, LI, -1.895, Q_CONTACT[0], 0.335, Q_CONTACT[1])       # q
    box(cell, LI, 0.165, Q_CONTACT[0], 0.335, GATE_PC[1])           # q to the right gate
    box(cell, LI, 0.085, GATE_PC[0], 0.415, GATE_PC[1])
    box(cell, LI, 0.625, Q_CONTACT[0], 1.895, Q_CONTACT[1])         # qb
    box(cell, LI, -0.415, GATE_PC[0], -0.085, GATE_PC[1])           # left gate pad
    box(cell, LI, -0.955, top - 0.085, 0.955, top + 0.085)          # vdd
    both(cell, LI, -HALF - 0.165, top - 0.2, -1.585, top + 0.2)      # gndh
    both(cell, LI, -HALF - 0.3, GNDH_VIA_Y - 0.085, -HALF + 0.3, top)
    if kind == "dummy":
        both(cell, LI, -1.815, 0, -1.645, Q_CONTACT[0])

    # mcon
    contact(cell, MCON, 0, y_wl)
    contact(cell, MCON, 0, top)
    for x in (-HALF - 0.19, -HALF + 0.19, HALF - 0.19, HALF + 0.19):
        contact(cell, MCON, x, GNDH_VIA_Y)
    contact(cell, MCON, -GATE_PC_X, y_pc)
    if kind != "dummy":
        contact(cell, MCON, -BITLINE_X, 0)
        contact(cell, MCON, BITLINE_X, 0)
        contact(cell, MCON, PDIFF_X, y_q)

    # met1: wordline, bitline landing pads, the qb jumper over q, vdd rail, gndh pads
    if kind == "replica":
        box(cell, MET1, -HALF + 0.14, WL_MET1[0], HALF - 0.14, WL_MET1[1])
        box(cell, MET1, -0.16, 0.235, 0.16, 0.495)
    else:
        box(cell, MET1, -HALF, WL_MET1[0], HALF, WL_MET1[1])
        box(cell, MET1, -0.145, 0.25, 0.145, 0.48)
    if kind != "dummy":
        both(cell, MET1, -1.89, -0.135, -1.57, 0.135)
        box(cell, MET1, 0.645, 0.59, 0.935, 1.16)
        box(cell, MET1, -0.395, 0.93, 0.935, 1.16)
    if kind == "replica":
        box(cell, MET1, 0.645, 1.16, 0.935, top - RAIL_HALF)
    if kind == "dummy":
        box(cell, MET1, -0.395, 0.93, -0.105, top - RAIL_HALF)
    box(cell, MET1, -HALF, top - RAIL_HALF, HALF, top + RAIL_HALF)
    both(cell, MET1, -HALF - 0.335, 0.87, -HALF + 0.335, 1.13)

    # vias up to the gndh met3 rail, two of each; bitline vias
    for x in (-HALF, HALF):
        box(cell, MET2, x - 0.385, 0.86, x + 0.385, 1.14)
        for side in (-1, 1):
            contact(cell, VIA1, x + side * 0.17, GNDH_VIA_Y, 0.15)
            contact(cell, VIA2, x + side * 0.2, GNDH_VIA_Y, 0.2)
    if kind != "dummy":
        contact(cell, VIA1, -BITLINE_X, 0, 0.15)
        contact(cell, VIA1, BITLINE_X, 0, 0.15)
    if kind == "replica":
        contact(cell, VIA1, 0, y_wl, 0.15)
    box(cell, MET3, -HALF, GNDH_MET3_LOW, HALF, 2 * top - GNDH_MET3_LOW)
    return cell


def turn_cell(lib):
    """The dummy row's place in the replica column: rwl turns down to met2."""
    cell = lib.new_cell("galram_rturn")
    y_wl = sum(WL_MET1) / 2
    box(cell, NWELL, -1.18, 0, 1.18, HEIGHT)
    box(cell, PSDM, -1.26, -0.27, 1.26, HEIGHT + 0.27)
    both(cell, NSDM, -HALF - 0.385, -0.27, -1.26, HEIGHT + 0.27)
    box(cell, MET1, -HALF, WL_MET1[0], 0.16, WL_MET1[1])
    box(cell, MET1, -0.16, 0.235, 0.16, 0.495)
    contact(cell, VIA1, 0, y_wl, 0.15)
    box(cell, MET1, -HALF, HEIGHT - RAIL_HALF, HALF, HEIGHT + RAIL_HALF)
    box(cell, MET3, -HALF, GNDH_MET3_LOW, HALF, 2 * HEIGHT - GNDH_MET3_LOW)
    return cell


def tap_pair(cell, x, y, kind):
    """A contacted tap 0.5 x 0.3 centred at (x, y) with its implant."""
    box(cell, TAP, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
    contact(cell, LICON, x, y)
    box(cell, NSDM if kind == "n" else PSDM, x - 0.375, y - 0.275, x + 0.375, y + 0.275)


def edge_cell(lib, name, bottom):
    """One column's share of an edge row: an n-well tap (vdd) under the column's
    n-well and substrate taps (vss) at both column boundaries. In the bottom row
    the n-well tap's li rises to row 0's vdd bar; in the top row both taps reach
    the edge row's own met1 rails."""
    cell = lib.new_cell(name)
    sign = -1 if bottom else 1
    y_tap = sign * 0.6
    box(cell, NWELL, -1.18, 0, 1.18, sign * 0.93)
    tap_pair(cell, 0, y_tap, "n")
    for x in (-HALF, HALF):
        tap_pair(cell, x, y_tap, "p")
    if bottom:
        box(cell, LI, -0.085, -0.765, 0.085, 0)
        for x in (-HALF, HALF):
            box(cell, LI, x - 0.17, -0.685, x + 0.17, -0.515)
            contact(cell, MCON, x, y_tap)
    else:
        box(cell, LI, -0.2, 0.515, 0.2, 0.685)
        contact(cell, MCON, 0, y_tap)
        for x in (-HALF, HALF):
            box(cell, LI, x - 0.085, 0.435, x + 0.085, 1.185)
            contact(cell, MCON, x, 1.1)
    return cell


def label(cell, layer, text, x0, y0, x1, y1):
    box(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2),
                         layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def wordline_y(row):
    """The wordline met1 track of a row (even rows are mirrored)."""
    if row % 2:
        return row * HEIGHT + WL_MET1[0], row * HEIGHT + WL_MET1[1]
    return (row + 1) * HEIGHT - WL_MET1[1], (row + 1) * HEIGHT - WL_MET1[0]


def build(path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    storage = bitcell(lib, "galram_cell", "cell")
    replica = bitcell(lib, "galram_rcell", "replica")
    dummy = bitcell(lib, "galram_dcell", "dummy")
    turn = turn_cell(lib)
    bottom = edge_cell(lib, "galram_edge_bottom", True)
    top_edge = edge_cell(lib, "galram_edge_top", False)
    array = lib.new_cell("galram_array")

    core_width = (COLUMNS + 1) * WIDTH
    core_height = (ROWS + 1) * HEIGHT

    # cells: rows 0..15 and the dummy row 16; columns 0..15 and the replica column
    for row in range(ROWS + 1):
        mirrored = row % 2 == 0
        y = (row + 1) * HEIGHT if mirrored else row * HEIGHT
        for column in range(COLUMNS + 1):
            if row == ROWS:
                master = turn if column == COLUMNS else dummy
            else:
                master = replica if column == COLUMNS else storage
            array.add(gdstk.Reference(master, (column * WIDTH + HALF, y), x_reflection=mirrored))

    # edge rows
    for column in range(COLUMNS + 1):
        x = column * WIDTH + HALF
        array.add(gdstk.Reference(bottom, (x, 0)))
        array.add(gdstk.Reference(top_edge, (x, core_height)))

    # bitlines leave at the bottom edge; the replica's blb is tied to vdd at the top
    for column in range(COLUMNS + 1):
        x = column * WIDTH + HALF
        for side, name in ((-1, "bl"), (1, "blb")):
            xb = x + side * BITLINE_X
            if column == COLUMNS and name == "blb":
                box(array, MET2, xb - 0.13, 0, xb + 0.13, core_height + 0.76)
                contact(array, VIA1, xb, core_height + 0.6, 0.15)
                continue
            box(array, MET2, xb - 0.13, -BOTTOM_EDGE, xb + 0.13, ROWS * HEIGHT)
            port = "rbl" if column == COLUMNS else f"{name}{column}"
            label(array, MET2, port, xb - 0.13, -BOTTOM_EDGE, xb + 0.13, -BOTTOM_EDGE + 0.1)

    # replica column: wordlines of rows 12..15 on rwl, the others on vss
    x = COLUMNS * WIDTH + HALF
    first_active = ROWS - ACTIVE_REPLICA
    low, _ = wordline_y(first_active - 1)
    box(array, MET2, x - 0.13, -0.8, x + 0.13, low + 0.245)
    contact(array, VIA1, x, -0.6, 0.15)
    _, high = wordline_y(first_active)
    box(array, MET2, x - 0.13, high - 0.255, x + 0.13, wordline_y(ROWS)[1] + 0.085)

    # wordlines enter from the left
    for row in range(ROWS + 1):
        y0, y1 = wordline_y(row)
        box(array, MET1, -SIDE_EDGE, y0, 0, y1)
        label(array, MET1, "rwl" if row == ROWS else f"wl{row}", -SIDE_EDGE, y0, -SIDE_EDGE + 0.1, y1)

    # supply rails and straps: vdd met1 rails on every gndh/vdd edge, vss met1 in
    # the edge rows, gndh met3 rails; vertical straps at both sides, and gndh met3
    # straps every fourth column
    left_vdd, left_vss, left_gndh = (-2.8, -2.2), (-1.9, -1.3), (-2.8, -0.6)
    right_vdd = (core_width + 2.2, core_width + 2.8)
    right_vss = (core_width + 1.3, core_width + 1.9)
    right_gndh = (core_width + 0.6, core_width + 2.8)
    top_vdd_y = core_height + 0.6
    top_vss_y = core_height + 1.1
    vdd_rails = [2 * k * HEIGHT for k in range((ROWS + 2) // 2)]
    for y in vdd_rails:
        box(array, MET1, -2.85, y - RAIL_HALF, 0, y + RAIL_HALF)
        box(array, MET1, core_width, y - RAIL_HALF, core_width + 2.85, y + RAIL_HALF)
    box(array, MET1, -2.85, top_vdd_y - 0.18, core_width + 2.85, top_vdd_y + 0.18)
    box(array, MET1, -1.9, -0.78, core_width + 1.9, -0.42)
    box(array, MET1, -1.9, top_vss_y - 0.15, core_width + 1.9, top_vss_y + 0.15)
    for xs in (left_vdd, right_vdd):
        box(array, MET2, xs[0], -BOTTOM_EDGE, xs[1], top_vdd_y + 0.25)
        for y in vdd_rails + [top_vdd_y]:
            contact(array, VIA1, sum(xs) / 2, y, 0.15)
    for xs in (left_vss, right_vss):
        box(array, MET2, xs[0], -BOTTOM_EDGE, xs[1], top_vss_y + 0.15)
        for y in (-0.6, top_vss_y):
            contact(array, VIA1, sum(xs) / 2, y, 0.15)
    gndh_top = ROWS * HEIGHT + (HEIGHT - GNDH_MET3_LOW)
    for xs in (left_gndh, right_gndh):
        box(array, MET3, xs[0], -BOTTOM_EDGE, xs[1], gndh_top)
    for y in vdd_rails:
        reach = HEIGHT - GNDH_MET3_LOW
        box(array, MET3, left_gndh[0], y - reach, 0, y + reach)
        box(array, MET3, core_width, y - reach, right_gndh[1], y + reach)
    for column in range(4, COLUMNS, 4):
        x = column * WIDTH
        box(array, MET3, x - 0.3, -(HEIGHT - GNDH_MET3_LOW), x + 0.3, gndh_top)

    label(array, MET2, "vdd", left_vdd[0], -BOTTOM_EDGE, left_vdd[1], -BOTTOM_EDGE + 0.1)
    label(array, MET2, "vss", left_vss[0], -BOTTOM_EDGE, left_vss[1], -BOTTOM_EDGE + 0.1)
    label(array, MET3, "gndh", left_gndh[0], -BOTTOM_EDGE, left_gndh[1], -BOTTOM_EDGE + 0.3)

    # one flat cell: Magic checks devices and contacts that straddle subcells badly
    array.flatten()
    flat = gdstk.Library(unit=1e-6, precision=1e-9)
    flat.add(array)
    flat.write_gds(path)
    (x0, y0), (x1, y1) = array.bounding_box()
    return x1 - x0, y1 - y0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/array.py OUT.gds")
    width, height = build(sys.argv[1])
    print(f"galram_array: {width:.2f} x {height:.2f} um, cell {WIDTH:.2f} x {HEIGHT:.2f} um")
