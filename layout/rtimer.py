"""galram_rtimer layout: the replica timer under column 16, beside the sense amplifiers.

Usage: python3 layout/rtimer.py OUT.gds
"""
import importlib.util
import sys
from pathlib import Path

import gdstk


def _load(name, file):
    spec = importlib.util.spec_from_file_location(name, Path(__file__).with_name(file))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


array_layout = _load("array_layout", "array.py")
sa_layout = _load("sa_layout", "sa.py")

NWELL, DIFF, TAP, POLY = array_layout.NWELL, array_layout.DIFF, array_layout.TAP, array_layout.POLY
LI, MCON, MET1, VIA1, MET2 = array_layout.LI, array_layout.MCON, array_layout.MET1, array_layout.VIA1, array_layout.MET2
VIA2, MET3, NSDM, PSDM = array_layout.VIA2, array_layout.MET3, array_layout.NSDM, array_layout.PSDM
label = array_layout.label

LEFT = array_layout.COLUMNS * array_layout.WIDTH      # the timer's left edge, x = 83.84
RBL_X = array_layout.HALF - array_layout.BITLINE_X   # rbl, from the left edge
DONE_X = 3.56                                         # done at x = 87.40
WIDTH = 8.09                                          # to the array's right edge
SAE_Y, BOTTOM = sa_layout.SAE_Y, sa_layout.BOTTOM

# Strips: pfets bottom-aligned on the gap, nfets top-aligned on it. Gate poly
# contacts sit in the gap on two rows, each with its met1 track.
P_BOTTOM, N_TOP = -9.55, -10.65
ROW_A, ROW_B = -9.875, -10.355
VDD_Y, VSS_Y = -0.9, -15.1


def build(path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("galram_rtimer")
    s = sa_layout.Slice(cell, LEFT)

    def column(x, strip, reach=None, vias=()):
        """met1 over a strip's contact column, tied to its li every 0.38 um, and
        on to a rail at y = reach."""
        y0, y1 = strip
        s.box(MET1, x - 0.145, min(y0, reach or y0), x + 0.145, max(y1, reach or y1))
        licons = max(1, int((y1 - y0 - 0.12 + 0.17) / 0.34 + 1e-9))
        low = (y0 + y1) / 2 - (licons - 1) * 0.17 - 0.08
        count = int((2 * ((y0 + y1) / 2 - low) - 0.17) / 0.38) + 1
        first = (y0 + y1) / 2 - (count - 1) * 0.19
        for k in range(count):
            s.square(MCON, x, first + 0.38 * k, 0.17)
        for y in vias:
            s.square(VIA1, x, y, 0.15)

    def pfet_strip(x0, x1, width):
        s.strip(x0, x1, P_BOTTOM, P_BOTTOM + width)
        return P_BOTTOM, P_BOTTOM + width

    def nfet_strip(x0, x1, width):
        s.strip(x0, x1, N_TOP - width, N_TOP)
        return N_TOP - width, N_TOP

    def gate(x0, x1, p_width, n_width):
        s.box(POLY, x0, N_TOP - n_width - 0.13, x1, P_BOTTOM + p_width + 0.13)

    # xi1: rbl -> dm, a unit inverter   | dm | rbl | supply |
    p1, n1 = pfet_strip(1.18, 1.90, 0.84), nfet_strip(1.18, 1.90, 0.42)
    gate(1.465, 1.615, 0.84, 0.42)
    # xd1: dm -> d1                     | supply | dm | d1 |
    p2, n2 = pfet_strip(2.17, 2.89, 2.4), nfet_strip(2.17, 2.89, 1.2)
    gate(2.455, 2.605, 2.4, 1.2)
    # xd2 and xs1 share their supply:   | done | d1 | supply | saeb | sae |
    p3, n3 = pfet_strip(3.415, 5.285, 8.0), nfet_strip(3.415, 5.285, 4.0)
    gate(3.70, 3.85, 8.0, 4.0)
    gate(4.85, 5.0, 8.0, 4.0)
    # NAND2 saeb = not (dm and ren): pfets | saeb | dm | vdd | ren | saeb |,
    # nfets | saeb | dm | m | ren | vss |
    p4, n4 = pfet_strip(5.555, 6.905, 1.68), nfet_strip(5.555, 6.905, 1.68)
    gate(5.84, 5.99, 1.68, 1.68)
    gate(6.47, 6.62, 1.68, 1.68)

    for x in (1.325, 1.755):
        s.diff_contact(x, *p1)
        s.diff_contact(x, *n1)
    for x in (2.315, 2.745):
        s.diff_contact(x, *p2)
        s.diff_contact(x, *n2)
    for x in (3.56, 4.35, 5.14):
        s.diff_contact(x, *p3)
        s.diff_contact(x, *n3)
    # the middle column stops short of the gap, clear of the dm gate contact
    p4_vdd = (p4[0] + 0.3, p4[1])
    for x, strip in ((5.70, p4), (6.13, p4_vdd), (6.76, p4)):
        s.diff_contact(x, *strip)
    for x in (5.70, 6.76):
        s.diff_contact(x, *n4)

    # supplies: met1 columns to the rails
    for x, p in ((1.755, p1), (2.315, p2), (4.35, p3), (6.13, p4_vdd)):
        column(x, p, VDD_Y)
    for x, n in ((1.755, n1), (2.315, n2), (4.35, n3), (6.76, n4)):
        column(x, n, VSS_Y)
    s.box(MET1, 1.0, VDD_Y - 0.15, 7.9, VDD_Y + 0.15)
    s.box(MET1, 1.0, VSS_Y - 0.15, 7.9, VSS_Y + 0.15)
    s.tap(1.755, -2.2)
    s.tap(1.755, -12.5)
    s.mcon(1.755, -2.2)
    s.mcon(1.755, -12.5)

    # outputs through the gap: li for the small stages; done and sae also on met2
    for x in (1.325, 2.745, 5.70):
        s.box(LI, x - 0.085, N_TOP - 0.2, x + 0.085, P_BOTTOM + 0.2)
    s.box(LI, 3.40, N_TOP - 0.4, 3.72, P_BOTTOM + 0.4)
    s.box(LI, 5.0, N_TOP - 0.4, 5.30, P_BOTTOM + 0.4)
    s.box(LI, 6.675, ROW_B - 0.085, 6.845, P_BOTTOM + 0.2)
    column(3.56, p3, vias=(-9.2, -7.0, -4.0, -1.9))
    column(3.56, n3, vias=(-10.95, -11.6))
    s.box(MET2, DONE_X - 0.13, n3[1] - 1.15, DONE_X + 0.13, 0)
    column(5.14, p3, vias=(-9.2, -7.0, SAE_Y))
    column(5.14, n3, vias=(-10.95, -11.6))
    s.box(MET2, 5.01, n3[1] - 1.15, 5.27, SAE_Y + 0.2)

    # sae leaves on met3 over the stages and drops to met1 at the left edge
    for x in (5.14, 0.6):
        s.square(VIA2, x, SAE_Y, 0.2)
        s.box(MET2, x - 0.17, SAE_Y - 0.185, x + 0.17, SAE_Y + 0.185)
    s.box(MET3, 0.435, SAE_Y - 0.2, 5.305, SAE_Y + 0.2)
    s.square(VIA1, 0.6, SAE_Y, 0.15)
    s.box(MET1, 0, SAE_Y - 0.15, 0.745, SAE_Y + 0.15)
    s.box(MET1, 0.455, SAE_Y - 0.16, 0.745, SAE_Y + 0.16)

    # gate contacts: row A carries dm, row B rbl, d1 and saeb
    s.poly_contact(1.69, ROW_B)
    s.poly_contact(2.38, ROW_A)
    s.box(POLY, 3.70, ROW_B - 0.165, 4.185, ROW_B + 0.165)
    s.poly_contact(4.05, ROW_B)
    s.box(POLY, 4.515, ROW_B - 0.165, 5.0, ROW_B + 0.165)
    s.poly_contact(4.65, ROW_B)
    s.box(array_layout.NPC, 3.865, ROW_B - 0.185, 4.835, ROW_B + 0.185)
    s.poly_contact(6.08, ROW_A)
    for x, y in ((1.325, ROW_A), (2.38, ROW_A), (6.08, ROW_A), (1.69, ROW_B), (2.745, ROW_B),
                 (4.05, ROW_B), (4.65, ROW_B), (5.70, ROW_B), (6.76, ROW_B)):
        s.mcon(x, y)
    s.box(MET1, 1.325, ROW_A - 0.1, 6.08, ROW_A + 0.1)
    s.box(MET1, 2.745, ROW_B - 0.1, 4.05, ROW_B + 0.1)
    s.box(MET1, 4.65, ROW_B - 0.1, 6.76, ROW_B + 0.1)

    # rbl: down from the top edge, past the sae drop, to xi1's gate
    s.box(MET2, RBL_X - 0.13, -1.43, RBL_X + 0.13, 0)
    s.box(MET2, RBL_X - 0.13, -1.43, 1.48, -1.17)
    s.box(MET2, 1.22, ROW_B - 0.16, 1.48, -1.17)
    s.via(1.35, ROW_B)
    s.box(MET1, 1.35, ROW_B - 0.145, 1.69, ROW_B + 0.145)

    # ren: up from the bottom edge to the NAND's second gate, under the nfets
    y_ren = -12.77
    s.box(POLY, 6.165, y_ren - 0.165, 6.62, y_ren + 0.165)
    s.box(POLY, 6.47, y_ren - 0.165, 6.62, n4[0])
    s.poly_contact(6.30, y_ren)
    s.mcon(6.30, y_ren)
    s.via(6.30, y_ren)
    s.box(MET2, 6.17, BOTTOM, 6.43, y_ren)

    # supplies to the bottom edge
    s.square(VIA1, 7.6, VDD_Y, 0.15)
    s.box(MET2, 7.44, BOTTOM, 7.76, VDD_Y + 0.16)
    s.square(VIA1, 7.0, VSS_Y, 0.15)
    s.box(MET2, 6.84, BOTTOM, 7.16, VSS_Y + 0.16)

    # wells and implants: the implants begin 0.125 um left of xi1's strips at 1.18
    # (nsd.5a, psd.5a), and each tap's window of the other implant shares that edge
    s.box(NWELL, 1.0, P_BOTTOM - 0.18, 7.09, -1.37)
    for band, window, layer in (((1.055, P_BOTTOM - 0.125, 7.03, -1.425), (1.055, -2.475, 2.085, -1.925), PSDM),
                                ((1.055, -14.775, 7.03, N_TOP + 0.125), (1.055, -12.775, 2.085, -12.225), NSDM)):
        other = NSDM if layer == PSDM else PSDM
        x0, y0, x1, y1 = band
        shape = gdstk.boolean(gdstk.rectangle((LEFT + x0, y0), (LEFT + x1, y1)),
                              gdstk.rectangle((LEFT + window[0], window[1]), (LEFT + window[2], window[3])),
                              "not", layer=layer[0], datatype=layer[1])
        cell.add(*shape)
        s.box(other, *window)

    # pins
    label(cell, MET2, "rbl", LEFT + RBL_X - 0.13, -0.1, LEFT + RBL_X + 0.13, 0)
    label(cell, MET2, "done", LEFT + DONE_X - 0.13, -0.1, LEFT + DONE_X + 0.13, 0)
    label(cell, MET1, "sae", LEFT, SAE_Y - 0.15, LEFT + 0.1, SAE_Y + 0.15)
    label(cell, MET2, "ren", LEFT + 6.17, BOTTOM, LEFT + 6.43, BOTTOM + 0.1)
    label(cell, MET2, "vdd", LEFT + 7.44, BOTTOM, LEFT + 7.76, BOTTOM + 0.1)
    label(cell, MET2, "vss", LEFT + 6.84, BOTTOM, LEFT + 7.16, BOTTOM + 0.1)

    lib.write_gds(path)
    return WIDTH, -BOTTOM


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/rtimer.py OUT.gds")
    width, height = build(sys.argv[1])
    print(f"galram_rtimer: {width:.2f} x {height:.2f} um from x = {LEFT:.2f}")
