"""galram_sa layout: 16 sense amplifier slices at the array's column pitch.

Usage: python3 layout/sa.py OUT.gds
"""
import importlib.util
import sys
from pathlib import Path

import gdstk

_spec = importlib.util.spec_from_file_location("array_layout", Path(__file__).with_name("array.py"))
array_layout = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_layout)

WIDTH, HALF, BITLINE_X, COLUMNS = array_layout.WIDTH, array_layout.HALF, array_layout.BITLINE_X, array_layout.COLUMNS
NWELL, DIFF, TAP, POLY, LICON = array_layout.NWELL, array_layout.DIFF, array_layout.TAP, array_layout.POLY, array_layout.LICON
LI, MCON, MET1, VIA1, MET2 = array_layout.LI, array_layout.MCON, array_layout.MET1, array_layout.VIA1, array_layout.MET2
NSDM, PSDM, NPC = array_layout.NSDM, array_layout.PSDM, array_layout.NPC
box, label = array_layout.box, array_layout.label

# The timer's script reads these: sae leaves on this met1 rail at the right edge.
SAE_Y = -5.745
RIGHT_EDGE = COLUMNS * WIDTH
BOTTOM = -17.26

# Horizontal met1 rails (y centre), 0.3 um tall, across the leaf
RAILS = {
    "vdd": (-0.65, -7.4, -13.92),
    "vss": (-6.2, -8.67, -9.87, -12.28),
}
RAIL_HALF = 0.15
STRAP_X = {"vss": -2.22, "vdd": 2.22}   # met2 straps joining the rails, slice frame

# Diffusion strips, top and bottom (y)
P1 = (-2.39, -1.55)       # isolation and latch pfets
N1 = (-5.32, -3.64)       # latch nfets
P2 = (-7.82, -6.98)       # buffer pfets
N2 = (-8.88, -8.46)       # buffer nfets
STACK_TOP = -9.45         # set and reset stacks
N3_TOP = -12.07           # keeper and output nfets
P3_TOP = -13.71           # keeper and output pfets


class Slice:
    """One column's amplifier, drawn about the column's centre xc. Shapes given in
    the slice frame (x from the centre) are placed at xc + x."""

    def __init__(self, cell, xc):
        self.cell, self.xc = cell, xc

    def box(self, layer, x0, y0, x1, y1):
        box(self.cell, layer, self.xc + x0, y0, self.xc + x1, y1)

    def both(self, layer, x0, y0, x1, y1):
        """A shape and its mirror image about the column's centre."""
        self.box(layer, x0, y0, x1, y1)
        self.box(layer, -x0, y0, -x1, y1)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def diff_contact(self, x, y0, y1, li=True):
        """Licons down a contact column of a strip spanning y0..y1, and li over them."""
        count = max(1, int((y1 - y0 - 0.12 + 0.17) / 0.34 + 1e-9))
        first = (y0 + y1) / 2 - (count - 1) * 0.17
        for k in range(count):
            self.square(LICON, x, first + 0.34 * k, 0.17)
        if li:
            self.box(LI, x - 0.085, first - 0.165, x + 0.085, first + 0.34 * (count - 1) + 0.165)

    def poly_contact(self, x, y, along="y", li_along=None):
        """Licon on a poly pad, with npc and an li pad; the pad and the li each
        reach 0.08 past the licon along one axis."""
        self.square(LICON, x, y, 0.17)
        self.square(NPC, x, y, 0.37)
        if along == "y":
            self.box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        else:
            self.box(POLY, x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        if (li_along or along) == "y":
            self.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        else:
            self.box(LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)

    def mcon(self, x, y):
        self.square(MCON, x, y, 0.17)
        self.square(MET1, x, y, 0.29)

    def via(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.box(MET1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.box(MET2, x - 0.145, y - 0.16, x + 0.145, y + 0.16)

    def tap(self, x, y):
        """A 0.41 x 0.3 tap with its licon and li pad; its implant is the band's window."""
        self.box(TAP, x - 0.205, y - 0.15, x + 0.205, y + 0.15)
        self.square(LICON, x, y, 0.17)
        self.box(LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)

    def strip(self, x0, x1, y0, y1):
        self.box(DIFF, x0, y0, x1, y1)


def sense_slice(cell, xc, sides=(-1, 1)):
    s = Slice(cell, xc)
    p1_mid, n2_mid, p2_mid = sum(P1) / 2, sum(N2) / 2, sum(P2) / 2

    # isolation and latch pfets, mirrored: bl | xi1 (sae) | sn | xp1 (snb) | vdd
    s.both(DIFF, -1.875, P1[0], -0.575, P1[1])
    s.both(POLY, -1.59, P1[0] - 0.13, -1.44, -1.06)
    s.box(POLY, -1.59, -1.21, 1.59, -1.06)
    s.poly_contact(0, -1.135, along="y")
    s.via(0, -1.135)
    s.mcon(0, -1.135)
    for side in (-1, 1):
        s.diff_contact(side * 1.73, *P1)
        s.mcon(side * 1.73, p1_mid)
        s.via(side * 1.73, p1_mid)
        s.diff_contact(side * 0.72, *P1)
        s.box(LI, side * 0.72 - 0.085, P1[0] + 0.085, side * 0.72 + 0.085, -0.565)
        s.mcon(side * 0.72, RAILS["vdd"][0])
        s.diff_contact(side * 1.30, *P1, li=False)
    s.tap(0, p1_mid)
    s.box(LI, -0.805, p1_mid - 0.085, 0.805, p1_mid + 0.085)

    # latch gates: the left column is snb (xp1, xn1), the right sn (xp2, xn2).
    # Each reaches the far node on li through a stub into the gap, the two
    # crossings 0.34 apart so that the halves stay mirror images but for them.
    s.both(POLY, -1.16, N1[0] - 0.13, -0.86, P1[1] + 0.13)
    y_snb, y_sn = -2.715, -3.055
    s.box(POLY, -1.16, y_snb - 0.135, -0.285, y_snb + 0.135)
    s.box(POLY, 0.285, y_sn - 0.135, 1.16, y_sn + 0.135)
    s.poly_contact(-0.45, y_snb, along="x")
    s.poly_contact(0.45, y_sn, along="x")
    s.box(LI, -0.535, y_snb - 0.085, 1.385, y_snb + 0.085)
    s.box(LI, -1.385, y_sn - 0.085, 0.535, y_sn + 0.085)

    # latch nfets: sn | xn1 | tail | xn2 | snb, the tail's foot xt hanging below
    s.strip(-1.445, 1.445, *N1)
    for side in (-1, 1):
        s.diff_contact(side * 1.30, *N1, li=False)
        s.box(LI, side * 1.30 - 0.085, N1[0] - 0.005, side * 1.30 + 0.085, P1[1] - 0.085)
        s.mcon(side * 1.30, N1[0] + 0.33)
        s.via(side * 1.30, N1[0] + 0.33)
    gate_top = N1[0] - 0.36
    s.strip(-0.75, 0.75, -6.115, N1[0])
    s.box(POLY, -1.765, gate_top - 0.15, 1.765, gate_top)
    for side in (-1, 1):
        s.poly_contact(side * 1.6, SAE_Y, along="y")
        s.mcon(side * 1.6, SAE_Y)
    for x in (-0.51, -0.17, 0.17, 0.51):
        s.square(LICON, x, -5.97, 0.17)
    s.box(LI, -0.675, -6.295, 0.675, -5.885)
    for x in (-0.34, 0.34):
        s.mcon(x, RAILS["vss"][0])
    # substrate taps for this well strip at the slice's sides, shared with the
    # neighbours' implant; none at the leaf's ends
    for side in sides:
        s.tap(side * 2.2, RAILS["vss"][0])
        s.mcon(side * 2.2, RAILS["vss"][0])
        s.box(PSDM, side * 1.87, RAILS["vss"][0] - 0.275, side * HALF, RAILS["vss"][0] + 0.275)

    # sae down the column's centre on met2, from the isolation gates to the feet
    s.box(MET2, -0.15, -11.515, 0.15, -0.975)
    s.via(0, SAE_Y)

    # buffers: nr = not sn on the left, ns = not snb on the right
    y_buffer = -6.65
    for side in (-1, 1):
        s.box(POLY, side * 1.225, N2[0] - 0.13, side * 1.375, y_buffer)
        s.poly_contact(side * 1.30, y_buffer, along="y")
        s.mcon(side * 1.30, y_buffer)
        s.via(side * 1.30, y_buffer)
        s.box(MET2, side * 1.30 - 0.15, y_buffer, side * 1.30 + 0.15, N1[0] + 0.33)
    s.both(DIFF, -1.66, P2[0], -0.94, P2[1])
    s.both(DIFF, -1.66, N2[0], -0.94, N2[1])
    for side in (-1, 1):
        s.diff_contact(side * 1.515, *P2)
        s.diff_contact(side * 1.515, *N2)
        s.diff_contact(side * 1.085, *P2)
        s.diff_contact(side * 1.085, *N2)
        s.mcon(side * 0.55, p2_mid)
        s.mcon(side * 0.55, n2_mid)
    s.tap(0, p2_mid)
    s.tap(0, n2_mid)
    s.box(LI, -1.17, p2_mid - 0.085, 1.17, p2_mid + 0.085)
    s.box(LI, -1.17, n2_mid - 0.085, 1.17, n2_mid + 0.085)

    # set and reset stacks, sae at the foot: hold | xrn (nr) | rx | xrf (sae) | vss
    # on the left (0.84), mirrored by vss | xsf | sx | xsn (ns) | holdb (1.68).
    # The inner nodes are bare diffusion between the gates, which keeps the
    # charge they share with the keeper small.
    y_stack_gate = -9.165
    left = (STACK_TOP - 0.84, STACK_TOP)
    right = (STACK_TOP - 1.68, STACK_TOP)
    s.strip(-2.09, -0.97, *left)
    s.strip(0.97, 2.09, *right)
    s.box(POLY, -1.805, left[0] - 0.13, -1.655, y_stack_gate)
    s.box(POLY, 1.655, right[0] - 0.13, 1.805, y_stack_gate)
    s.both(POLY, -1.805, y_stack_gate - 0.165, -1.625, y_stack_gate + 0.165)
    y_sae_line = -11.355
    s.box(POLY, -1.405, y_sae_line - 0.075, -1.255, left[1] + 0.13)
    s.box(POLY, 1.255, y_sae_line - 0.075, 1.405, right[1] + 0.13)
    s.box(POLY, -1.405, y_sae_line - 0.075, 1.405, y_sae_line + 0.075)
    s.poly_contact(0, y_sae_line, along="y")
    s.mcon(0, y_sae_line)
    s.via(0, y_sae_line)
    for side in (-1, 1):
        s.poly_contact(side * 1.76, y_stack_gate, along="y", li_along="x")
        s.box(LI, side * 1.515 - 0.085, y_stack_gate - 0.085, side * 1.515 + 0.085, P2[1] - 0.085)
        s.box(LI, min(side * 1.76, side * 1.515) - 0.165, y_stack_gate - 0.085,
              max(side * 1.76, side * 1.515) + 0.165, y_stack_gate + 0.085)
    s.diff_contact(-1.945, *left)
    s.diff_contact(-1.115, *left)
    s.diff_contact(1.115, *right)
    s.diff_contact(1.945, *right)
    y_vss = RAILS["vss"][2]
    s.tap(0, y_vss)
    s.box(LI, -1.2, y_vss - 0.085, 1.2, y_vss + 0.085)
    s.mcon(-0.55, y_vss)
    s.mcon(0.55, y_vss)

    # keeper and output: B (holdb -> hold: xkn2, xkp2) and A (hold -> holdb:
    # xkn1, xkp1) on the left, the output inverter Q on the right
    n3_k = (N3_TOP - 0.42, N3_TOP)
    n3_q = (N3_TOP - 1.0, N3_TOP)
    p3_a = (P3_TOP - 0.42, P3_TOP)
    p3_b = (P3_TOP - 0.84, P3_TOP)
    p3_q = (P3_TOP - 2.0, P3_TOP)
    s.strip(-2.09, -0.22, *n3_k)
    s.strip(0.94, 1.66, *n3_q)
    s.strip(-2.09, -1.22, *p3_a)
    s.strip(-0.94, -0.22, *p3_b)
    s.strip(0.94, 1.66, *p3_q)
    y_a_gate, y_b_gate, y_q_gate = -14.88, -12.775, -11.79
    s.box(POLY, -1.73, n3_k[0] - 0.13, -1.58, n3_k[1] + 0.13)
    s.box(POLY, -1.805, p3_a[0] - 0.13, -1.505, n3_k[0] - 0.13)
    s.box(POLY, -0.655, y_a_gate, -0.505, n3_k[1] + 0.13)
    s.box(POLY, 1.225, p3_q[0] - 0.13, 1.375, y_q_gate)
    s.box(POLY, -1.765, y_b_gate - 0.135, -1.505, y_b_gate + 0.135)
    s.poly_contact(-1.60, y_b_gate, along="y")
    s.poly_contact(-0.58, y_a_gate, along="x")
    s.poly_contact(1.30, y_q_gate, along="x")
    for x in (-1.945, -1.365, -0.365):
        s.diff_contact(x, *n3_k)
    for x in (1.085, 1.515):
        s.diff_contact(x, *n3_q)
        s.diff_contact(x, *p3_q)
    s.diff_contact(-1.945, *p3_a)
    s.diff_contact(-1.365, *p3_a)
    s.diff_contact(-0.795, *p3_b)
    s.diff_contact(-0.365, *p3_b)
    y_n3, y_p3 = RAILS["vss"][3], RAILS["vdd"][2]
    s.tap(0.3, y_n3)
    s.tap(0.3, y_p3)
    for x in (-1.365, 0.3, 1.085):
        s.mcon(x, y_n3)
    for x in (-1.365, -0.795, 0.3, 1.085):
        s.mcon(x, y_p3)

    # hold: down the left from the reset stack to both keeper drains, then under
    # the pfets to A's gate
    s.box(LI, -2.03, y_a_gate - 0.085, -1.86, STACK_TOP - 0.2)
    s.box(LI, -2.03, y_a_gate - 0.085, -0.495, y_a_gate + 0.085)
    # holdb: from the set stack across above the nfets to Q's gate and A's
    # drains, then through the gap to B's gate
    s.box(LI, 1.86, y_q_gate - 0.085, 2.03, STACK_TOP - 0.2)
    s.box(LI, -0.45, y_q_gate - 0.085, 2.03, y_q_gate + 0.085)
    s.box(LI, -0.45, p3_b[0] + 0.08, -0.28, y_q_gate)
    s.box(LI, -1.685, y_b_gate - 0.085, -0.28, y_b_gate + 0.085)
    # q: both drains, then down on met2 to the bottom edge
    s.box(LI, 1.43, p3_q[0] + 0.08, 1.60, n3_q[1] - 0.08)
    y_q = -15.25
    s.mcon(1.515, y_q)
    s.via(1.515, y_q)
    s.box(MET2, 1.385, BOTTOM, 1.645, y_q + 0.16)

    # wells and implants
    s.box(NSDM, -1.87, N1[0] - 0.92, 1.87, N1[1] + 0.125)
    s.both(NSDM, -HALF, N1[0] - 0.125, -1.87, N1[1] + 0.125)
    s.box(NSDM, -HALF, STACK_TOP - 1.68 - 0.125, -0.33, N2[1] + 0.125)
    s.box(NSDM, 0.33, STACK_TOP - 1.68 - 0.125, HALF, N2[1] + 0.125)
    s.box(NSDM, -HALF, n3_q[0] - 0.125, -0.03, N3_TOP + 0.125)
    s.box(NSDM, 0.63, n3_q[0] - 0.125, HALF, N3_TOP + 0.125)
    s.box(PSDM, -0.33, n2_mid - 0.275, 0.33, n2_mid + 0.275)
    s.box(PSDM, -0.33, y_vss - 0.275, 0.33, y_vss + 0.275)
    s.box(PSDM, -0.03, y_n3 - 0.275, 0.63, y_n3 + 0.275)
    for (low, high), (w0, w1) in ((P1, (-0.33, 0.33)), (P2, (-0.33, 0.33)), ((p3_q[0], P3_TOP), (-0.03, 0.63))):
        s.box(PSDM, -HALF, low - 0.125, w0, high + 0.125)
        s.box(PSDM, w1, low - 0.125, HALF, high + 0.125)
        s.box(NSDM, w0, low - 0.125, w1, high + 0.125)

    # supply straps
    for net, x in STRAP_X.items():
        ys = RAILS[net]
        s.box(MET2, x - 0.16, min(ys) - RAIL_HALF, x + 0.16, max(ys) + RAIL_HALF)
        for y in ys:
            s.square(VIA1, x, y, 0.15)


def build(path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("galram_sa")
    for column in range(COLUMNS):
        sides = [side for side, end in ((-1, 0), (1, COLUMNS - 1)) if column != end]
        sense_slice(cell, column * WIDTH + HALF, sides)

    # rails, wells
    for net, ys in RAILS.items():
        for y in ys:
            box(cell, MET1, 0.24, y - RAIL_HALF, RIGHT_EDGE - 0.24, y + RAIL_HALF)
    box(cell, MET1, 0.24, SAE_Y - RAIL_HALF, RIGHT_EDGE, SAE_Y + RAIL_HALF)
    for low, high in (P1, P2, (P3_TOP - 2.0, P3_TOP)):
        box(cell, NWELL, 0.3, low - 0.18, RIGHT_EDGE - 0.3, high + 0.18)

    # pins: bitlines on the top edge, q on the bottom edge, sae on the right edge,
    # and the supplies on column 0's straps at the bottom edge
    for column in range(COLUMNS):
        x = column * WIDTH + HALF
        for side, name in ((-1, "bl"), (1, "blb")):
            xb = x + side * BITLINE_X
            box(cell, MET2, xb - 0.13, P1[1] - 0.42 - 0.16, xb + 0.13, 0)
            label(cell, MET2, f"{name}{column}", xb - 0.13, -0.1, xb + 0.13, 0)
        label(cell, MET2, f"q{column}", x + 1.385, BOTTOM, x + 1.645, BOTTOM + 0.1)
    label(cell, MET1, "sae", RIGHT_EDGE - 0.1, SAE_Y - RAIL_HALF, RIGHT_EDGE, SAE_Y + RAIL_HALF)
    for net, x in STRAP_X.items():
        x += HALF
        box(cell, MET2, x - 0.16, BOTTOM, x + 0.16, min(RAILS[net]))
        label(cell, MET2, net, x - 0.16, BOTTOM, x + 0.16, BOTTOM + 0.1)

    # implants clear of the leaf's side edges
    for layer in (NSDM, PSDM):
        shapes = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == layer]
        for shape in shapes:
            cell.remove(shape)
        frame = gdstk.rectangle((0.38, BOTTOM), (RIGHT_EDGE - 0.38, 0))
        for shape in gdstk.boolean(gdstk.boolean(shapes, [], "or"), frame, "and", layer=layer[0], datatype=layer[1]):
            cell.add(shape)

    lib.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/sa.py OUT.gds")
    width, height = build(sys.argv[1])
    print(f"galram_sa: {width:.2f} x {height:.2f} um, slice {WIDTH:.2f} x {-BOTTOM:.2f} um")
