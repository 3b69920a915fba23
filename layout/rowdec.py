"""galram_rowdec layout: a wordline driver on every row at the array's pitch, the
predecoders and the enable chain in four cell rows below them.

Usage: python3 layout/rowdec.py OUT.gds
"""
import importlib.util
import sys
from pathlib import Path

import gdstk

_spec = importlib.util.spec_from_file_location("array_layout", Path(__file__).with_name("array.py"))
array_layout = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_layout)

A = array_layout
NWELL, DIFF, TAP, POLY, LICON, LI = A.NWELL, A.DIFF, A.TAP, A.POLY, A.LICON, A.LI
MCON, MET1, VIA1, MET2, VIA2, MET3 = A.MCON, A.MET1, A.VIA1, A.MET2, A.VIA2, A.MET3
NSDM, PSDM, NPC = A.NSDM, A.PSDM, A.NPC
HEIGHT, ROWS, EDGE = A.HEIGHT, A.ROWS, -A.SIDE_EDGE

# Row drivers. Gates run along x (horizontal poly), so each device's width lies
# along the wordline and only the stack of gates must fit the row pitch. An even
# row is drawn from its bottom edge up (y_rel); an odd row is its mirror, so the
# supply contacts on the pair edges are shared.
XN1, XN0 = -3.65, -5.65         # NOR2 nfets: done 2.0 um, selb 1.0 um (left part)
XNN1 = XN0 + 1.0
XP1, XP0 = -6.55, -11.05        # NOR2 series pfets, 4.5 um
XQ1, XQ0 = -12.05, -12.89      # NAND2 pfets, 0.84 um
XM1, XM0 = -13.45, -14.71      # NAND2 series nfets, 1.26 um
X_SELB_JOG = XP1 + 0.13
X_DONE = XP1 + 0.49            # done poly bar on each even row edge
X_VSS_NOR = XN0 + 0.5
X_VSS_NAND = (XM0 + XM1) / 2
X_VDD = (XQ0 + XQ1) / 2

# predecode lines (met2), pbd nearest the rows
LINE_PITCH = 0.65
LINES = ["pbd", "pb3", "pb2", "pb1", "pb0", "pa3", "pa2", "pa1", "pa0"]
LINE_X = {name: XM0 - 0.5 - i * LINE_PITCH for i, name in enumerate(LINES)}
PB_Y, PA_Y = 0.325, 0.955       # gate centres in the row (y_rel)

# wordline met1 in the row, as the array's
WL_Y = (HEIGHT - A.WL_MET1[1], HEIGHT - A.WL_MET1[0])


def snap(v):
    return round(v / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    A.box(cell, layer, snap(x0), snap(y0), snap(x1), snap(y1))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def spread(a, b, size=0.17, pitch=0.34, enclosure=0.06):
    """Centres of contacts in a row from a to b, as many as fit."""
    lo, hi = a + enclosure + size / 2, b - enclosure - size / 2
    count = max(1, int((hi - lo) / pitch + 1e-9) + 1)
    if count == 1:
        return [(a + b) / 2]
    step = (hi - lo) / (count - 1)
    return [snap(lo + i * step) for i in range(count)]


class Row:
    """Shapes of one row driver, y given from the row's own bottom edge."""

    def __init__(self, cell, row):
        self.cell, self.row = cell, row

    def y(self, y_rel):
        if self.row % 2:
            return (self.row + 1) * HEIGHT - y_rel
        return self.row * HEIGHT + y_rel

    def box(self, layer, x0, y0, x1, y1):
        box(self.cell, layer, x0, self.y(y0), x1, self.y(y1))

    def square(self, layer, x, y, size):
        square(self.cell, layer, x, self.y(y), size)

    def contacts_x(self, x0, x1, y0, y1, mcon=False):
        """A row of licons along x over y0..y1 with its li, and mcons if asked."""
        xs = spread(x0, x1)
        yc = (y0 + y1) / 2
        for x in xs:
            self.square(LICON, x, yc, 0.17)
        self.box(LI, xs[0] - 0.165, yc - 0.085, xs[-1] + 0.165, yc + 0.085)
        if mcon:
            for x in spread(x0, x1, pitch=0.36):
                self.square(MCON, x, yc, 0.17)
        return xs

    def poly_contact(self, x, y):
        self.box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        self.square(LICON, x, y, 0.17)
        self.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)

    def via_pad(self, x, y):
        """mcon and via1 on an li pad at (x, y), met1 between."""
        self.square(MCON, x, y, 0.17)
        self.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.square(VIA1, x, y, 0.15)


def row_driver(cell, row, pa, pb):
    """NAND2(pa, pb) into NOR2(selb, done) driving wordline `row`. pa or pb
    None ties that input to vdd (the dummy row)."""
    r = Row(cell, row)

    # diffusions
    r.box(DIFF, XM0, -0.145, XM1, 1.295)
    r.box(DIFF, XQ0, -0.145, XQ1, 1.595)
    r.box(DIFF, XP0, -0.145, XP1, 0.935)
    r.box(DIFF, XN0, 0.135, XN1, 0.815)
    r.box(DIFF, XN0, 0.565, XNN1, 1.31)

    # NAND2: vss | pb | m | pa | selb (n), vdd | pb | selb | pa | vdd (p)
    r.contacts_x(XM0, XM1, -0.085, 0.085, mcon=True)
    r.contacts_x(XM0, XM1, 1.085, 1.255)
    r.contacts_x(XQ0, XQ1, -0.085, 0.085, mcon=True)
    r.contacts_x(XQ0, XQ1, 0.545, 0.715)
    r.contacts_x(XQ0, XQ1, 1.365, 1.535, mcon=True)
    for name, yc in ((pb, PB_Y), (pa, PA_Y)):
        x_line = LINE_X[name] if name else LINE_X["pb3"]
        r.box(POLY, x_line - 0.135, yc - 0.075, XQ1 + 0.13, yc + 0.075)
        r.poly_contact(x_line, yc)
        r.square(MCON, x_line, yc, 0.17)
        r.box(MET1, x_line - 0.13, yc - 0.16, x_line + 0.13, yc + 0.16)
        if name:
            r.square(VIA1, x_line, yc, 0.15)

    # selb: NAND outputs to the selb poly pad between the two well columns
    x_pad = XQ1 + 0.475
    r.box(LI, XM0 - 0.02, 1.085, XQ0 - 0.19, 1.255)
    r.box(LI, XQ0 - 0.36, 0.545, XQ0 - 0.19, 1.255)
    r.box(LI, XQ0 - 0.36, 0.545, x_pad + 0.165, 0.715)
    r.box(POLY, x_pad - 0.135, 0.465, x_pad + 0.135, 0.795)
    r.square(LICON, x_pad, 0.63, 0.17)
    r.box(NPC, x_pad - 0.185, 0.445, x_pad + 0.185, 0.815)

    # NOR2 pfets: vdd | done | m | selb | wl
    r.contacts_x(XP0, XP1, -0.085, 0.085, mcon=True)
    r.contacts_x(XP0, XP1, 0.705, 0.875, mcon=True)
    r.box(POLY, x_pad, 0.50, X_SELB_JOG + 0.15, 0.65)
    r.box(POLY, X_SELB_JOG, 0.50, X_SELB_JOG + 0.15, 1.045)
    r.box(POLY, X_SELB_JOG, 0.895, XNN1 + 0.13, 1.045)
    r.box(POLY, XP0 - 0.13, 0.14, X_DONE + 0.15, 0.29)

    # done: a poly bar joins the done gates of the two rows on this edge
    r.box(POLY, X_DONE, -0.55, X_DONE + 0.15, 0.55)
    r.box(POLY, X_DONE, 0.40, XN1 + 0.13, 0.55)
    x_done = X_DONE + 0.075
    r.box(POLY, x_done - 0.135, -0.165, x_done + 0.135, 0.165)
    r.square(LICON, x_done, 0, 0.17)
    r.box(LI, x_done - 0.085, -0.165, x_done + 0.085, 0.165)
    r.box(NPC, x_done - 0.185, -0.185, x_done + 0.185, 0.185)
    r.via_pad(x_done, 0)

    # NOR2 nfets: wl | done | vss | selb | wl, the selb part 1.0 um wide
    xs = r.contacts_x(XN0, XN1, 0.175, 0.345)
    r.box(LI, XN1 - 0.15, 0.175, xs[-1] + 0.165, 1.27)
    r.contacts_x(XN0, XN1 - 0.45, 0.605, 0.775)
    r.via_pad(X_VSS_NOR, 0.69)
    r.contacts_x(XN0, XNN1, 1.10, 1.27, mcon=True)
    r.box(LI, XN0 - 0.02, 1.10, XN1 + 0.02, 1.27)

    # wordline on met1 to the array
    r.box(MET1, XP0 - 0.05, 0.675, XP1 + 0.05, WL_Y[1])
    r.box(MET1, XP1, WL_Y[0], EDGE, WL_Y[1])
    r.box(MET1, XN0 - 0.05, 1.07, XNN1 + 0.05, 1.30)

    # supplies: vdd met1 on both edges of the n-well column, vss pads
    r.box(MET1, XQ0 - 0.05, -0.13, XP1 + 0.05, 0.13)
    r.box(MET1, XQ0 - 0.05, 1.32, XQ1 + 0.05, 1.58)
    r.square(VIA1, X_VDD, 0, 0.15)
    r.square(VIA1, X_VDD, 1.45, 0.15)
    r.box(MET1, XM0 - 0.05, -0.13, XM1 + 0.05, 0.13)
    r.square(VIA1, X_VSS_NAND, 0, 0.15)


def tap_strip(cell, kind, x0, x1, y0, y1, x_via):
    """A contacted tap (n: vdd, p: vss) with its implant, met1 and a via1 up to
    the strap at x_via."""
    yc = (y0 + y1) / 2
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    xs = spread(x0, x1, enclosure=0.12)
    for x in xs:
        square(cell, LICON, x, yc, 0.17)
    box(cell, LI, xs[0] - 0.165, yc - 0.085, xs[-1] + 0.165, yc + 0.085)
    for x in spread(x0, x1, pitch=0.36, enclosure=0.12):
        square(cell, MCON, x, yc, 0.17)
    box(cell, MET1, x0 - 0.05, yc - 0.13, x1 + 0.05, yc + 0.13)
    square(cell, VIA1, x_via, yc, 0.15)


def row_drivers(cell, bottom):
    """The 17 row drivers with their wells, taps and straps; the straps and
    lines run down to y = bottom."""
    rows = [(row, f"pa{row % 4}", f"pb{row // 4}") for row in range(ROWS)]
    rows.append((ROWS, None, "pbd"))
    for row, pa, pb in rows:
        row_driver(cell, row, pa, pb)
    top = (ROWS + 1) * HEIGHT

    # the dummy row's pa is tied to vdd
    x = LINE_X["pb3"]
    y = ROWS * HEIGHT + PA_Y
    box(cell, MET1, x - 0.13, y - 0.16, x + 0.13, top + 0.13)
    box(cell, MET1, x - 0.13, top - 0.13, XQ0, top + 0.13)

    # taps below row 0 and above the dummy row, inset so that their implants
    # stay 0.38 um from the rows' implants of the same kind
    for y0 in (-0.72, top + 0.42):
        tap_strip(cell, "n", XQ0 + 0.07, XP1 - 0.07, y0, y0 + 0.3, X_VDD)
        tap_strip(cell, "p", XM0, XM1 - 0.07, y0, y0 + 0.3, X_VSS_NAND)
        tap_strip(cell, "p", XN0, XN1, y0, y0 + 0.3, X_VSS_NOR)

    # wells and implants
    box(cell, NWELL, XQ0 - 0.18, -0.9, XP1 + 0.18, top + 0.9)
    box(cell, PSDM, XQ0 - 0.125, -0.27, XP1 + 0.125, top + 0.27)
    box(cell, NSDM, XM0 - 0.125, -0.27, XM1 + 0.125, top - 0.03)
    box(cell, NSDM, XN0 - 0.125, 0.01, XN1 + 0.125, top - 0.015)

    # straps and lines
    strap_top = top + 0.8
    box(cell, MET2, X_VDD - 0.28, bottom, X_VDD + 0.28, strap_top)
    box(cell, MET2, X_VSS_NAND - 0.27, ROW_Y[0] - 0.2, X_VSS_NAND + 0.27, strap_top)
    box(cell, MET2, X_VSS_NOR - 0.26, ROW_Y[0] - 0.2, X_VSS_NOR + 0.26, strap_top)
    box(cell, MET2, X_DONE + 0.075 - 0.13, bottom, X_DONE + 0.205, ROWS * HEIGHT + 0.16)
    last = {}
    for row, pa, pb in rows:
        for name, yc in ((pa, PA_Y), (pb, PB_Y)):
            if name:
                last[name] = max(last.get(name, 0), Row(cell, row).y(yc))
    for name, y in last.items():
        box(cell, MET2, LINE_X[name] - 0.13, bottom, LINE_X[name] + 0.13, y + 0.16)


# Cell rows below the drivers, gates along y (vertical poly). u runs from a
# row's vss rail towards its vdd rail. Each gate's input contact sits in the band
# between the n and p diffusions; outputs cross the band on li.
CELL_PITCH = 5.33
U_N, U_P = 0.42, 4.91          # n diffusions start at U_N, p diffusions end at U_P
U_PAD = 2.035
TRACKS = dict(A=0.65, B=1.1, C=1.55, P1=2.55, P2=3.0, P3=3.45, P4=3.9, P5=4.35, P6=4.8)
ROW_Y = (-1.75, -12.41, -12.41, -23.07)     # vss rail of each cell row
ROW_UP = (False, True, False, True)

# kind: (n contact, p contact, crosses the band) for each column; gate names
KINDS = {
    "inv": ([("vss", "vdd", False), ("out", "out", True)], ["a"]),
    "nand2": ([("vss", "vdd", False), (None, "out", True), ("out", "vdd", False)], ["b", "a"]),
    "nand3": ([("vss", "vdd", False), (None, "out", True), (None, "vdd", False),
               ("out", "out", True)], ["a", "b", "c"]),
}


class CellRow:
    def __init__(self, cell, index):
        self.cell = cell
        self.y_vss = ROW_Y[index]
        self.sign = 1 if ROW_UP[index] else -1

    def y(self, u):
        return self.y_vss + self.sign * u

    def box(self, layer, x0, u0, x1, u1):
        box(self.cell, layer, x0, self.y(u0), x1, self.y(u1))

    def square(self, layer, x, u, size):
        square(self.cell, layer, x, self.y(u), size)

    def column(self, x, u0, u1):
        """Licons along u over a diffusion u0..u1; returns their centres."""
        us = spread(u0, u1)
        for u in us:
            self.square(LICON, x, u, 0.17)
        return us


def gate(row, x0, kind, wn, wp, ln=0.15, ties=None):
    """One gate from x0 (its left diffusion edge). Returns its right diffusion
    edge and its pins: input name -> x of its pad, 'y' -> (x, u0, u1) of the
    output's li where tracks may land."""
    columns, names = KINDS[kind]
    ties = ties or {}
    n_lo, n_hi = U_N, U_N + wn
    p_lo, p_hi = U_P - wp, U_P

    # column and gate positions along x
    xs, gates = [x0 + 0.145], []
    for i, name in enumerate(names):
        left = xs[-1] + 0.14 if i == 0 else xs[-1] + (0.265 if columns[i][2] else 0.17)
        length = ln if kind == "inv" else 0.15
        gates.append((left, length))
        right = left + length
        crossing = columns[i + 1][2]
        xs.append(right + (max(0.14, 0.34 - length / 2) if crossing else
                           (0.14 if i + 1 == len(names) else 0.17)))
    x1 = xs[-1] + 0.145

    # diffusions; a long nfet keeps its pfet and the pfet's source at its right end
    p_x0 = x0 if ln == 0.15 else gates[0][0] + ln - 0.15 - 0.285
    row.box(DIFF, x0, n_lo, x1, n_hi)
    row.box(DIFF, p_x0, p_lo, x1, p_hi)

    # contacts and their li
    out_top = None
    for i, (n_kind, p_kind, crossing) in enumerate(columns):
        xn, xp = xs[i], (xs[i] if i or ln == 0.15 else p_x0 + 0.145)
        n_us = row.column(xn, n_lo, n_hi) if n_kind else None
        p_us = row.column(xp, p_lo, p_hi)
        if n_kind == "vss":
            row.box(LI, xn - 0.085, 0, xn + 0.085, n_us[-1] + 0.165)
        elif n_kind == "out":
            row.box(LI, xn - 0.085, n_us[0] - 0.165, xn + 0.085, n_us[-1] + 0.165)
            out_top = n_us[-1]
        if p_kind == "vdd":
            row.box(LI, xp - 0.085, p_us[0] - 0.165, xp + 0.085, CELL_PITCH)
    pins = {}
    for i, (n_kind, p_kind, crossing) in enumerate(columns):
        if crossing:
            x = xs[i]
            p_us = spread(p_lo, p_hi)
            lo = (spread(n_lo, n_hi)[0] - 0.165) if n_kind else out_top - 0.085
            row.box(LI, x - 0.085, lo, x + 0.085, p_us[-1] + 0.165)
            pins["y"] = (x, lo + 0.085, p_us[-1] + 0.08)
    if kind != "inv":
        row.box(LI, xs[1] - 0.085, out_top - 0.085, xs[-1] + 0.085, out_top + 0.085)

    # gates with their contacts in the band
    for (left, length), name in zip(gates, names):
        xc = left + length / 2
        row.box(POLY, left, n_lo - 0.13, left + length, U_PAD + 0.165)
        row.box(POLY, left + length - 0.15, U_PAD - 0.165, left + length, p_hi + 0.13)
        if ties.get(name) == "poly":
            continue
        row.box(POLY, xc - 0.135, U_PAD - 0.165, xc + 0.135, U_PAD + 0.165)
        row.square(LICON, xc, U_PAD, 0.17)
        row.box(LI, xc - 0.085, U_PAD - 0.165, xc + 0.085, U_PAD + 0.165)
        if ties.get(name) == "vdd":
            row.box(LI, xs[0] - 0.085, U_PAD - 0.165, xc + 0.085, U_PAD + 0.165)
            row.box(LI, xs[0] - 0.085, U_PAD - 0.165, xs[0] + 0.085, p_lo + 0.2)
        elif ties.get(name) == "vss":
            row.box(LI, xs[0] - 0.085, U_PAD - 0.165, xc + 0.085, U_PAD + 0.165)
            row.box(LI, xs[0] - 0.085, n_hi - 0.2, xs[0] + 0.085, U_PAD + 0.165)
        else:
            pins[name] = xc
    if any(t == "poly" for t in ties.values()):
        (l0, _), (l1, len1) = gates[0], gates[1]
        row.box(POLY, l0, U_PAD - 0.165, l1 + len1, U_PAD + 0.165)
    return x1, pins


# Cell rows, top (under the drivers) to bottom: predecoder B, predecoder A with
# the a0 and a1 buffers, the enable chain with the a2 and a3 buffers, and the
# dummy loads with the rwl chain. Each entry: instance, kind, wn, wp, pins.
GATES = [
    [("xpbn0", "nand3", 1.26, 0.84, dict(a="a2b", b="a3b", c="wled", y="pbn0")),
     ("xpbi0", "inv", 0.84, 2.52, dict(a="pbn0", y="pb0")),
     ("xpbn1", "nand3", 1.26, 0.84, dict(a="a2t", b="a3b", c="wled", y="pbn1")),
     ("xpbi1", "inv", 0.84, 2.52, dict(a="pbn1", y="pb1")),
     ("xpbn2", "nand3", 1.26, 0.84, dict(a="a2b", b="a3t", c="wled", y="pbn2")),
     ("xpbi2", "inv", 0.84, 2.52, dict(a="pbn2", y="pb2")),
     ("xpbn3", "nand3", 1.26, 0.84, dict(a="a2t", b="a3t", c="wled", y="pbn3")),
     ("xpbi3", "inv", 0.84, 2.52, dict(a="pbn3", y="pb3")),
     ("xrl0", "nand2", 1.26, 0.84, dict(a="pbd", b="vss", y="dl6"))],
    [("xib0", "inv", 0.84, 1.68, dict(a="a0", y="a0b")),
     ("xit0", "inv", 1.26, 2.52, dict(a="a0b", y="a0t")),
     ("xib1", "inv", 0.84, 1.68, dict(a="a1", y="a1b")),
     ("xit1", "inv", 1.26, 2.52, dict(a="a1b", y="a1t")),
     ("xpan0", "nand2", 0.84, 0.84, dict(a="a0b", b="a1b", y="pan0")),
     ("xpai0", "inv", 1.26, 2.52, dict(a="pan0", y="pa0")),
     ("xpan1", "nand2", 0.84, 0.84, dict(a="a0t", b="a1b", y="pan1")),
     ("xpai1", "inv", 1.26, 2.52, dict(a="pan1", y="pa1")),
     ("xpan2", "nand2", 0.84, 0.84, dict(a="a0b", b="a1t", y="pan2")),
     ("xpai2", "inv", 1.26, 2.52, dict(a="pan2", y="pa2")),
     ("xpan3", "nand2", 0.84, 0.84, dict(a="a0t", b="a1t", y="pan3")),
     ("xpai3", "inv", 1.26, 2.52, dict(a="pan3", y="pa3"))],
    [("xeb", "inv", 0.84, 1.68, dict(a="wl_en", y="enb")),
     ("xet", "inv", 1.26, 2.52, dict(a="enb", y="ent")),
     ("xel0", "nand2", 0.84, 0.84, dict(a="ent", b="vdd", y="dl0")),
     ("xel1", "nand2", 0.84, 0.84, dict(a="ent", b="vdd", y="dl1")),
     ("xen", "nand2", 0.84, 0.84, dict(a="ent", b="vdd", y="enn")),
     ("xei", "inv", 1.26, 2.52, dict(a="enn", y="enp")),
     ("xsk1", "inv", 0.42, 0.84, dict(a="enp", y="sk1"), 1.4),
     ("xsk2", "inv", 0.84, 2.52, dict(a="sk1", y="wled")),
     ("xib2", "inv", 0.84, 1.68, dict(a="a2", y="a2b")),
     ("xit2", "inv", 1.26, 2.52, dict(a="a2b", y="a2t")),
     ("xib3", "inv", 0.84, 1.68, dict(a="a3", y="a3b")),
     ("xit3", "inv", 1.26, 2.52, dict(a="a3b", y="a3t"))],
    [("xed0", "nand2", 1.26, 0.84, dict(a="enp", b="vss", y="dl2")),
     ("xed1", "nand2", 1.26, 0.84, dict(a="enp", b="vss", y="dl3")),
     ("xed2", "nand2", 1.26, 0.84, dict(a="enp", b="vss", y="dl4")),
     ("xed3", "nand2", 1.26, 0.84, dict(a="enp", b="vss", y="dl5")),
     ("xrbn", "nand3", 1.26, 0.84, dict(a="vdd", b="vdd", c="wled", y="rbn")),
     ("xwle", "inv", 0.84, 1.68, dict(a="rbn", y="wle")),
     ("xrbi", "inv", 0.84, 2.52, dict(a="rbn", y="pbd")),
     ("xrl1", "nand2", 1.26, 0.84, dict(a="pbd", b="vss", y="dl7")),
     ("xrl2", "nand2", 1.26, 0.84, dict(a="pbd", b="vss", y="dl8"))],
]
X_CELLS = -20.45


def cell_rows(cell):
    """Places the gates. Returns {net: [(row, x, 'in' | 'li' | (u0, u1))]}, an
    output giving the u range of its li, and the li joins of neighbours."""
    pins, joins = {}, []
    for index, gates in enumerate(GATES):
        row = CellRow(cell, index)
        x = X_CELLS
        previous = None
        for entry in gates:
            name, kind, wn, wp, nets = entry[:5]
            ln = entry[5] if len(entry) > 5 else 0.15
            ties = {pin: net for pin, net in nets.items() if net in ("vdd", "vss")}
            if kind == "nand3" and nets["a"] == "vdd":
                ties = {"a": "vdd", "b": "poly"}
            x1, gate_pins = gate(row, x, kind, wn, wp, ln, ties)
            first = KINDS[kind][1][0]
            for pin, where in gate_pins.items():
                net = nets[pin]
                if pin == "y":
                    pins.setdefault(net, []).append((index, where[0], where[1:]))
                elif pin == first and previous and previous[1] == net:
                    joins.append((index, previous[2], where))
                    pins.setdefault(net, []).append((index, where, "li"))
                else:
                    pins.setdefault(net, []).append((index, where, "in"))
            previous = (kind, nets["y"], gate_pins["y"][0]) if kind != "nand2" else None
            x = x1 + 0.27
    return pins, joins


# Wiring between the gates: met1 tracks along each cell row (n tracks A-C,
# p tracks P1-P6), met2 from each input contact to its track, and met3 columns
# between rows; the predecode lines turn from met2 to met3 at Y_TURN. A 'pad'
# row lands the net's column on the input contact itself. Adjacent output and
# input pairs join on li in the band.
Y_TURN = -1.23
BOTTOM = -23.4
X_VSS_LEFT, X_VDD_LEFT = -21.35, -21.95
# wle leaves at the column periphery's wle line; done enters just above it
WLE_Y = (-1.54, -1.28)
Y_DONE = -1.0
X_NWELL = EDGE - 1.37           # n-well spacing and 0.1 um from the side shared with colio
ROUTES = {
    "pb0": dict(tracks={0: "A"}, column=LINE_X["pb0"]),
    "pb1": dict(tracks={0: "B"}, column=LINE_X["pb1"]),
    "pb2": dict(tracks={0: "C"}, column=LINE_X["pb2"]),
    "pb3": dict(tracks={0: "A"}, column=LINE_X["pb3"]),
    "pbd": dict(tracks={0: "A", 3: "P2"}, column=-4.9),
    "a2b": dict(tracks={0: "P1", 2: "P1"}, column=-13.29),
    "a3b": dict(tracks={0: "P2", 2: "P2"}, column=-16.01),
    "wled": dict(tracks={0: "P3", 2: "C", 3: "B"}, column=-12.12),
    "a2t": dict(tracks={0: "P4", 2: "P3"}, column=-9.89),
    "a3t": dict(tracks={0: "P5", 2: "B"}, column=-9.21),
    "a0": dict(tracks={1: "B"}, column=-20.85),
    "a1": dict(tracks={1: "pad"}),
    "a0b": dict(tracks={1: "A"}),
    "a1b": dict(tracks={1: "B"}),
    "a0t": dict(tracks={1: "P1"}),
    "a1t": dict(tracks={1: "P2"}),
    "pan0": dict(tracks={1: "C"}),
    "pan1": dict(tracks={1: "C"}),
    "pan2": dict(tracks={1: "C"}),
    "pan3": dict(tracks={1: "C"}),
    "pa0": dict(tracks={1: "P3"}, column=LINE_X["pa0"]),
    "pa1": dict(tracks={1: "P4"}, column=LINE_X["pa1"]),
    "pa2": dict(tracks={1: "P5"}, column=LINE_X["pa2"]),
    "pa3": dict(tracks={1: "P6"}, column=LINE_X["pa3"]),
    "wl_en": dict(tracks={2: "pad"}),
    "a2": dict(tracks={2: "pad"}),
    "a3": dict(tracks={2: "pad"}),
    "ent": dict(tracks={2: "A"}),
    "enn": dict(tracks={2: "C"}),
    "enp": dict(tracks={2: "P4", 3: "A"}, column=-14.4),
    "rbn": dict(tracks={3: "C"}),
    "wle": dict(tracks={3: "P1"}, column=-3.6, right=WLE_Y),
}
PINS_BOTTOM = ["a0", "a1", "a2", "a3", "wl_en"]


def via_stack(cell, x, y):
    """via1 and via2 from a met1 track up to met3 at (x, y)."""
    square(cell, VIA1, x, y, 0.15)
    box(cell, MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    square(cell, VIA2, x, y, 0.2)
    box(cell, MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def input_contact(row, x):
    """mcon, met1 and via1 on an input's li pad in the band."""
    row.square(MCON, x, U_PAD, 0.17)
    row.box(MET1, x - 0.13, U_PAD - 0.16, x + 0.13, U_PAD + 0.16)
    row.square(VIA1, x, U_PAD, 0.15)


def wiring(cell, pins, joins):
    rows = [CellRow(cell, index) for index in range(len(GATES))]
    for index, x0, x1 in joins:
        rows[index].box(LI, x0 - 0.085, U_PAD - 0.085, x1 + 0.085, U_PAD + 0.085)

    for net, route in ROUTES.items():
        column = route.get("column")
        ys = []
        for index, track in route["tracks"].items():
            row = rows[index]
            here = [(x, kind) for r, x, kind in pins[net] if r == index]
            if track == "pad":
                (column, _), = here
                x = column
                input_contact(row, x)
                box(cell, MET2, x - 0.14, row.y(U_PAD) - 0.185, x + 0.14, row.y(U_PAD) + 0.185)
                square(cell, VIA2, x, row.y(U_PAD), 0.2)
                ys.append(row.y(U_PAD))
                continue
            u = TRACKS[track]
            xs = []
            for x, kind in here:
                if kind == "li":
                    continue
                if kind == "in":
                    input_contact(row, x)
                    row.box(MET2, x - 0.13, min(U_PAD, u) - 0.16, x + 0.13, max(U_PAD, u) + 0.16)
                    row.square(VIA1, x, u, 0.15)
                else:
                    row.square(MCON, x, u, 0.17)
                xs.append(x)
            if column is not None:
                # a column beside an input of its own net shares that input's via1
                near = [x for x, kind in here if kind == "in" and 0 < abs(x - column) < 0.45]
                if near:
                    x = near[0]
                    row.box(MET2, min(x, column) - 0.14, u - 0.185, max(x, column) + 0.14, u + 0.185)
                    square(cell, VIA2, column, row.y(u), 0.2)
                    box(cell, MET3, column - 0.165, row.y(u) - 0.165, column + 0.165, row.y(u) + 0.165)
                else:
                    via_stack(cell, column, row.y(u))
                xs.append(column)
                ys.append(row.y(u))
            row.box(MET1, min(xs) - 0.16, u - 0.13, max(xs) + 0.16, u + 0.13)

        # columns on met3, from a line's turn or from the bottom edge
        if column is None:
            continue
        if net in LINE_X:
            x_line = LINE_X[net]
            box(cell, MET2, x_line - 0.14, Y_TURN - 0.185, x_line + 0.14, Y_TURN + 0.185)
            square(cell, VIA2, x_line, Y_TURN, 0.2)
            box(cell, MET3, min(x_line, column) - 0.165, Y_TURN - 0.165,
                max(x_line, column) + 0.165, Y_TURN + 0.165)
            ys.append(Y_TURN)
        if route.get("right"):
            y0, y1 = route["right"]
            via_stack(cell, column, (y0 + y1) / 2)
            box(cell, MET1, column - 0.16, y0, EDGE, y1)
            A.label(cell, MET1, net, EDGE - 0.1, y0, EDGE, y1)
            ys.append((y0 + y1) / 2)
        if net in PINS_BOTTOM:
            ys.append(BOTTOM + 0.165)
            A.label(cell, MET3, net, column - 0.165, BOTTOM, column + 0.165, BOTTOM + 0.3)
        box(cell, MET3, column - 0.165, min(ys) - 0.165, column + 0.165, max(ys) + 0.165)


def cell_supplies(cell, x_right):
    """Rails with their taps, wells and implants of the cell rows, the straps at
    the left end, and the joins to the drivers' straps."""
    x0, x1 = X_VDD_LEFT - 0.3, x_right
    for index in range(len(GATES)):
        row = CellRow(cell, index)
        for u, kind in ((0, "p"), (CELL_PITCH, "n")):
            y = row.y(u)
            # the top rail stops short of wle's pin
            end = x1 - 0.5 if index == 0 and u == 0 else x1
            tap_strip(cell, kind, X_CELLS, (X_NWELL - 0.18 if kind == "n" else end - 0.3),
                      y - 0.15, y + 0.15, X_VDD_LEFT if kind == "n" else X_VSS_LEFT)
            box(cell, MET1, x0, y - 0.24, end, y + 0.24)
        row.box(NSDM, X_CELLS - 0.2, U_N - 0.125, x1 - 0.1, U_N + 1.26 + 0.125)
        row.box(PSDM, X_CELLS - 0.2, U_P - 2.52 - 0.125, x1 - 0.1, U_P + 0.125)
        row.box(NWELL, X_CELLS - 0.4, U_P - 2.52 - 0.18, X_NWELL, CELL_PITCH + 0.33)
        row.box(NPC, X_CELLS, U_PAD - 0.185, x1 - 0.3, U_PAD + 0.185)

    # left straps; vdd reaches the drivers' strap on met1 along Y_TURN
    y_top = CellRow(cell, 0).y(0)
    box(cell, MET2, X_VSS_LEFT - 0.2, BOTTOM, X_VSS_LEFT + 0.2, y_top + 0.2)
    box(cell, MET2, X_VDD_LEFT - 0.2, BOTTOM, X_VDD_LEFT + 0.2, Y_TURN + 0.2)
    box(cell, MET1, X_VDD_LEFT - 0.2, Y_TURN - 0.13, X_VDD + 0.28, Y_TURN + 0.13)
    square(cell, VIA1, X_VDD_LEFT, Y_TURN, 0.15)
    square(cell, VIA1, X_VDD, Y_TURN, 0.15)
    for x in (X_VSS_NAND, X_VSS_NOR):
        square(cell, VIA1, x, y_top, 0.15)
    A.label(cell, MET2, "vss", X_VSS_LEFT - 0.2, BOTTOM, X_VSS_LEFT + 0.2, BOTTOM + 0.3)
    A.label(cell, MET2, "vdd", X_VDD_LEFT - 0.2, BOTTOM, X_VDD_LEFT + 0.2, BOTTOM + 0.3)

    # done from its strap to the column periphery's side
    x_done = X_DONE + 0.075
    box(cell, MET1, x_done - 0.16, Y_DONE - 0.13, EDGE, Y_DONE + 0.13)
    square(cell, VIA1, x_done, Y_DONE, 0.15)
    A.label(cell, MET1, "done", EDGE - 0.1, Y_DONE - 0.13, EDGE, Y_DONE + 0.13)


def build(path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("galram_rowdec")
    row_drivers(cell, Y_TURN - 0.185)
    wiring(cell, *cell_rows(cell))
    cell_supplies(cell, -3.5)
    for row in range(ROWS + 1):
        y0, y1 = A.wordline_y(row)
        A.label(cell, MET1, "rwl" if row == ROWS else f"wl{row}", EDGE - 0.1, y0, EDGE, y1)
    lib.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/rowdec.py OUT.gds")
    width, height = build(sys.argv[1])
    print(f"galram_rowdec: {width:.2f} x {height:.2f} um")
