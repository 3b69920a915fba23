"""galram_colio layout: the column slices under the array and their control logic.

Usage: python3 layout/colio.py OUT.gds
"""
import importlib.util
import sys
from pathlib import Path

import gdstk

_spec = importlib.util.spec_from_file_location("array_layout", Path(__file__).with_name("array.py"))
array_layout = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_layout)

WIDTH, HALF, BITLINE_X = array_layout.WIDTH, array_layout.HALF, array_layout.BITLINE_X
COLUMNS, SIDE_EDGE, BOTTOM_EDGE = array_layout.COLUMNS, array_layout.SIDE_EDGE, array_layout.BOTTOM_EDGE
NWELL, DIFF, TAP, POLY, LICON = (array_layout.NWELL, array_layout.DIFF, array_layout.TAP,
                                 array_layout.POLY, array_layout.LICON)
LI, MCON, MET1, VIA1, MET2, VIA2, MET3 = (array_layout.LI, array_layout.MCON, array_layout.MET1,
                                          array_layout.VIA1, array_layout.MET2, array_layout.VIA2,
                                          array_layout.MET3)
NSDM, PSDM, NPC = array_layout.NSDM, array_layout.PSDM, array_layout.NPC

TOP = -BOTTOM_EDGE
BOTTOM = -13.2
DONE_X = 87.40
GATE_X = 0.65       # precharge and driver gates, 0.24 um from the bitline contact

# Rows of the column slices (y, macro frame). The vdda n-well keeps 1.27 um from
# the array's edge-row n-wells, which end at y = -0.93.
WLE_LINE = (-1.54, -1.28)
PCHB_LINE = (-2.23, -1.97)
PCHB_PAD = -2.10
WELL_A = (-5.445, -2.20)
PRE = (-3.265, -2.425)
EQ = (-2.845, -2.425)
KEEP2_PAD = -3.59
KEEP = (-4.335, -3.915)
KEEP1_PAD = -4.66
TAP_A = (-5.265, -4.975)
VDDA_RAIL = (-5.31, -4.93)
TAP_S1 = (-5.865, -5.575)
VSS_RAIL1 = (-5.96, -5.48)
DRIVER = (-7.635, -6.135)
DRIVER_PAD = -7.91
WELL_D = (-10.605, -7.98)
TAP_D = (-8.475, -8.185)
VDD_RAIL = (-8.52, -8.14)
NOR_P = (-10.425, -8.745)
INV_P = (-10.425, -9.585)
WGOB_PAD = -10.75
WGOB_LINE = (-10.87, -10.63)
LOGIC_N = (-11.445, -11.025)
DATA_PAD = -11.72
TAP_S2 = (-12.34, -12.05)
VSS_RAIL2 = (-12.38, -12.01)
DONE_LINE = (-12.80, -12.54)

cell = None


def grid(v):
    return round(v * 200) / 200


def box(layer, x0, y0, x1, y1):
    array_layout.box(cell, layer, grid(x0), grid(y0), grid(x1), grid(y1))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x0, y0, x1, y1):
    array_layout.label(cell, layer, text, grid(x0), grid(y0), grid(x1), grid(y1))


def licon_rows(y0, y1):
    """Contact centres spread over a diffusion from y0 to y1."""
    low, high = y0 + 0.145, y1 - 0.145
    count = max(1, int((high - low) / 0.34 + 1e-6) + 1)
    if count == 1:
        return [grid((low + high) / 2)]
    step = int((high - low) / (count - 1) * 200) / 200
    start = grid((low + high) / 2 - step * (count - 1) / 2)
    return [grid(start + k * step) for k in range(count)]


def contacts(x, y0, y1, li_low=None, li_high=None):
    """A column of diffusion contacts with its li strip, optionally stretched."""
    ys = licon_rows(y0, y1)
    for y in ys:
        square(LICON, x, y, 0.17)
    low = ys[0] - 0.165 if li_low is None else min(li_low, ys[0] - 0.165)
    high = ys[-1] + 0.165 if li_high is None else max(li_high, ys[-1] + 0.165)
    box(LI, x - 0.085, low, x + 0.085, high)
    return ys


def mcon(x, y):
    square(MCON, x, y, 0.17)
    box(MET1, x - 0.175, y - 0.145, x + 0.175, y + 0.145)


def via1(x, y, pad=True):
    square(VIA1, x, y, 0.15)
    if pad:
        box(MET1, x - 0.16, y - 0.145, x + 0.16, y + 0.145)


def strap(x, ys, y_rail):
    """Supply contacts strapped on met1 to a rail, so that the current of a
    column's precharge or write driver does not run along the li."""
    last = None
    for y in ys:
        if last is None or y - last >= 0.36:
            square(MCON, x, y, 0.17)
            last = y
    box(MET1, x - 0.13, min(min(ys) - 0.145, y_rail), x + 0.13, max(max(ys) + 0.145, y_rail))


def gate(x, y0, y1):
    box(POLY, x - 0.075, y0, x + 0.075, y1)


def poly_pad(x, y, along_x=True, metal=False):
    """Poly contact: pad, licon, li, NPC; a met1 pad over an mcon if metal."""
    if along_x:
        box(POLY, x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        box(LI, x - 0.175, y - 0.085, x + 0.175, y + 0.085)
    else:
        box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        box(LI, x - 0.085, y - 0.175, x + 0.085, y + 0.175)
    square(LICON, x, y, 0.17)
    square(NPC, x, y, 0.37)
    if metal:
        square(MCON, x, y, 0.17)
        box(MET1, x - 0.145, y - 0.175, x + 0.145, y + 0.175)


def tap_stripe(x0, x1, y0, y1, pitch=0.52, strip=True):
    """A tap diffusion with contacts every `pitch` and a continuous li strip."""
    box(TAP, x0, y0, x1, y1)
    y = grid((y0 + y1) / 2)
    if not strip:
        return y
    count = int((x1 - x0 - 0.3) / pitch) + 1
    for k in range(count):
        square(LICON, x0 + 0.21 + k * pitch, y, 0.17)
    box(LI, x0 + 0.045, y - 0.085, x1 - 0.045, y + 0.085)
    return y


def rail_mcons(x0, x1, y, pitch=1.04):
    count = int((x1 - x0 - 0.3) / pitch) + 1
    for k in range(count):
        square(MCON, x0 + 0.21 + k * pitch, y, 0.17)


# column slices

def column(c):
    """The devices of column c that lie between its bitlines: eq, keepers,
    data inverter and the d pin. xc is the column's centre."""
    xc = c * WIDTH + HALF
    bl, blb = xc - BITLINE_X, xc + BITLINE_X

    # eq: bl | pchb | blb
    box(DIFF, xc - 0.695, EQ[0], xc + 0.695, EQ[1])
    gate(xc, EQ[0] - 0.13, PCHB_PAD)
    poly_pad(xc, PCHB_PAD)
    square(MCON, xc, PCHB_PAD, 0.17)
    for side in (-1, 1):
        y = contacts(xc + side * 0.55, EQ[0], EQ[1])[0]
        x_in, x_out = xc + side * 0.55, xc + side * BITLINE_X
        box(LI, min(x_in, x_out) - 0.165, y - 0.085, max(x_in, x_out) + 0.165, y + 0.085)

    # bitline li from the precharge contact down to the keeper contact
    for x in (bl, blb):
        box(LI, x - 0.085, KEEP[0] + 0.06, x + 0.085, PRE[1] - 0.06)

    # keepers: bl | kp1 (blb) | vdda | kp2 (bl) | blb
    box(DIFF, bl - 0.145, KEEP[0], blb + 0.145, KEEP[1])
    for x in (bl, xc, blb):
        contacts(x, KEEP[0], KEEP[1])
    box(LI, xc - 0.085, TAP_A[0] + 0.06, xc + 0.085, KEEP[1] - 0.06)
    gate(xc - 1.35, KEEP1_PAD, KEEP[1] + 0.13)
    gate(xc + 1.35, KEEP[0] - 0.13, KEEP2_PAD)
    poly_pad(xc - 1.35, KEEP1_PAD, along_x=False)
    poly_pad(xc + 1.35, KEEP2_PAD, along_x=False)
    square(MCON, xc - 1.35, KEEP1_PAD, 0.17)
    square(MCON, xc + 1.35, KEEP2_PAD, 0.17)
    # cross-coupling: the same met1 run for each, turned through 180 degrees
    box(MET1, bl - 0.16, KEEP2_PAD - 0.13, xc + 1.35 + 0.145, KEEP2_PAD + 0.13)
    via1(bl, KEEP2_PAD, pad=False)
    box(MET1, xc - 1.35 - 0.145, KEEP1_PAD - 0.13, blb + 0.16, KEEP1_PAD + 0.13)
    via1(blb, KEEP1_PAD, pad=False)

    # data inverter d -> db
    box(DIFF, xc - 0.595, INV_P[0], xc + 0.595, INV_P[1])
    box(DIFF, xc - 0.595, LOGIC_N[0], xc + 0.595, LOGIC_N[1])
    gate(xc, DATA_PAD, INV_P[1] + 0.13)
    contacts(xc - 0.45, INV_P[0], INV_P[1], li_high=grid(sum(TAP_D) / 2) + 0.165)
    contacts(xc - 0.45, LOGIC_N[0], LOGIC_N[1], li_low=TAP_S2[1] - 0.1)
    contacts(xc + 0.45, INV_P[0], INV_P[1])
    contacts(xc + 0.45, LOGIC_N[0], LOGIC_N[1])
    box(LI, xc + 0.365, DATA_PAD - 0.085, xc + 0.535, INV_P[1] - 0.06)
    square(LICON, xc - 0.45, grid(sum(TAP_D) / 2), 0.17)
    square(MCON, xc - 0.45, grid(sum(TAP_D) / 2), 0.17)

    # d reaches the inverter and the bl-side NOR through one poly bar
    box(POLY, xc - 1.59 - 0.075, DATA_PAD - 0.135, xc + 0.165, DATA_PAD + 0.135)
    poly_pad(xc, DATA_PAD)
    square(MCON, xc, DATA_PAD, 0.17)
    box(MET1, xc - 0.16, DATA_PAD - 0.13, xc + 0.16, DATA_PAD + 0.13)
    square(VIA1, xc, DATA_PAD, 0.15)
    box(MET2, xc - 0.185, DATA_PAD - 0.185, xc + 0.185, DATA_PAD + 0.185)
    square(VIA2, xc, DATA_PAD, 0.2)
    box(MET3, xc - 0.2, DATA_PAD - 0.2, xc + 0.2, DATA_PAD + 0.2)
    box(MET3, xc - 0.15, BOTTOM, xc + 0.15, DATA_PAD)
    label(MET3, f"d{c}", xc - 0.15, BOTTOM, xc + 0.15, BOTTOM + 0.3)

    # db to the blb-side NOR
    box(POLY, xc + 0.735, DATA_PAD - 0.135, xc + 1.59 + 0.075, DATA_PAD + 0.135)
    poly_pad(xc + 0.9, DATA_PAD)
    box(LI, xc + 0.365, DATA_PAD - 0.085, xc + 1.075, DATA_PAD + 0.085)


def boundary(c):
    """The mirrored pair of half slices on each side of column boundary c: the
    precharge, write driver and write NOR of blb(c-1) on the left and of bl(c) on
    the right, sharing their supply contacts on the boundary."""
    xb = c * WIDTH
    left, right = c > 0, c < COLUMNS
    sides = [s for s, keep in ((-1, left), (1, right)) if keep]
    x0 = xb - 1.035 if left else xb - 0.145

    # precharge: blb(c-1) | pre2 | vdda | pre1 | bl(c), with rbl's at c = 16
    box(DIFF, x0, PRE[0], xb + 1.035, PRE[1])
    ys = contacts(xb, PRE[0], PRE[1], li_low=TAP_A[0] + 0.06)
    strap(xb, ys, VDDA_RAIL[1] - 0.1)
    for s in sides + ([1] if c == COLUMNS else []):
        x = xb + s * GATE_X
        gate(x, PRE[0] - 0.13, PCHB_PAD)
        poly_pad(x, PCHB_PAD)
        square(MCON, x, PCHB_PAD, 0.17)
        xl = xb + s * 0.89
        contacts(xl, PRE[0], PRE[1])
        square(MCON, xl, -2.95, 0.17)
        via1(xl, -2.95)
        box(MET1, xl - 0.16, -3.11, xl + 0.16, -2.79)

    # write drivers: blb(c-1) | wd2 | vss | wd1 | bl(c)
    xd0 = xb - 1.035 if left else xb - 0.145
    xd1 = xb + 1.035 if right else xb + 0.145
    box(DIFF, xd0, DRIVER[0], xd1, DRIVER[1])
    ys = contacts(xb, DRIVER[0], DRIVER[1], li_high=TAP_S1[1] - 0.06)
    strap(xb, ys, VSS_RAIL1[0] + 0.1)
    for s in sides:
        x = xb + s * GATE_X
        gate(x, DRIVER_PAD, DRIVER[1] + 0.13)
        poly_pad(x, DRIVER_PAD)
        xl = xb + s * 0.89
        contacts(xl, DRIVER[0], DRIVER[1])
        ym = grid(sum(DRIVER) / 2)
        square(MCON, xl, ym, 0.17)
        via1(xl, ym)

    # write NORs: pdiff vdd | wgob | m | d | gbl, ndiff vss | wgob | gbl | d | vss
    xn0 = xb - 1.405 if left else xb - 0.145
    xn1 = xb + 1.405 if right else xb + 0.145
    box(DIFF, xn0, NOR_P[0], xn1, NOR_P[1])
    box(DIFF, xn0, LOGIC_N[0], xn1, LOGIC_N[1])
    y_tap = grid(sum(TAP_D) / 2)
    ys = contacts(xb, NOR_P[0], NOR_P[1], li_high=y_tap + 0.165)
    strap(xb, ys, VDD_RAIL[0] + 0.1)
    square(LICON, xb, y_tap, 0.17)
    square(MCON, xb, y_tap, 0.17)
    contacts(xb, LOGIC_N[0], LOGIC_N[1], li_low=TAP_S2[1] - 0.1)
    for s in sides:
        xw, xd, xo, xs = xb + s * 0.4, xb + s * 1.03, xb + s * 1.26, xb + s * 0.715
        gate(xw, LOGIC_N[0] - 0.13, NOR_P[1] + 0.13)
        gate(xd, DATA_PAD, NOR_P[1] + 0.13)
        # gbl: up from the nfets, across to the pfet output, on up to the driver
        contacts(xo, NOR_P[0], NOR_P[1], li_low=WGOB_PAD - 0.085, li_high=DRIVER_PAD + 0.085)
        contacts(xs, LOGIC_N[0], LOGIC_N[1], li_high=WGOB_PAD + 0.085)
        box(LI, min(xs, xo) - 0.085, WGOB_PAD - 0.085, max(xs, xo) + 0.085, WGOB_PAD + 0.085)
        xp = xb + s * GATE_X
        box(LI, min(xp, xo) - 0.085, DRIVER_PAD - 0.085, max(xp, xo) + 0.085, DRIVER_PAD + 0.085)
        contacts(xo, LOGIC_N[0], LOGIC_N[1], li_low=TAP_S2[1] - 0.1)
    # wgob: one poly bar joins the two wgob gates at the boundary
    bar0 = xb - 0.475 if left else xb - 0.165
    bar1 = xb + 0.475 if right else xb + 0.165
    box(POLY, bar0, WGOB_PAD - 0.135, bar1, WGOB_PAD + 0.135)
    poly_pad(xb, WGOB_PAD)
    square(MCON, xb, WGOB_PAD, 0.17)


# control logic
# The pchb and wgob drivers (xp3, xw3) stand as one tall pair, nfets above and
# pfets below, and the small gates in two rows to their right. The pair's pfet
# well starts 1.27 um below the rbl precharge's vdda well.

PAIR_X = {"pchb": 85.545, "xp3": 85.885, "s": 86.185, "xw3": 86.425, "wgob": 86.765}
PAIR_N = {"xp3": (-5.10, -2.60), "xw3": (-5.60, -2.60)}
PAIR_P = {"xp3": (-11.715, -6.715), "xw3": (-12.715, -6.715)}
P2_PAD, W2_PAD = -5.95, -6.35
P2_LINE, W2_LINE = -5.90, -6.35

ROW1_RAIL = (-2.76, -2.39)
ROW1_TAP = (-2.72, -2.43)
ROW1_N_TOP = -3.00
ROW1_PAD = -4.375
ROW1_P_TOP = -4.75
MID_TAP = (-7.31, -7.02)
MID_RAIL = (-7.35, -6.98)
MID_LI = -7.165             # the middle tap li, which the supply contacts reach
ROW2_P_TOP = -7.58
ROW2_PAD = -9.635
ROW2_N_TOP = -10.01
ROW2_TAP = (-12.25, -11.96)
ROW2_RAIL = (-12.29, -11.92)
ROW2_LI = -12.105
LINK_N1 = -3.21             # n-region links of row 1
LINK_P1 = -5.00             # p-region link of row 1
TRACK_W1, TRACK_DONEB = -10.30, -10.80   # n-region links of row 2


def control():
    X = PAIR_X
    # pair: pchb | xp3 | S | xw3 | wgob; the shorter device of each side steps
    # back from the taller one's gate
    box(DIFF, X["pchb"] - 0.145, PAIR_N["xp3"][0], X["s"] + 0.145, PAIR_N["xp3"][1])
    box(DIFF, X["s"] - 0.145, PAIR_N["xw3"][0], X["wgob"] + 0.145, PAIR_N["xw3"][1])
    box(DIFF, X["pchb"] - 0.145, PAIR_P["xp3"][0], X["s"] + 0.145, PAIR_P["xp3"][1])
    box(DIFF, X["s"] - 0.145, PAIR_P["xw3"][0], X["wgob"] + 0.145, PAIR_P["xw3"][1])
    gate(X["xp3"], PAIR_P["xp3"][0] - 0.13, PAIR_N["xp3"][1] + 0.13)
    gate(X["xw3"], PAIR_P["xw3"][0] - 0.13, PAIR_N["xw3"][1] + 0.13)
    poly_pad(X["xp3"], P2_PAD, along_x=False, metal=True)
    poly_pad(X["xw3"], W2_PAD, along_x=False, metal=True)
    box(NPC, X["xp3"] - 0.185, W2_PAD - 0.185, X["xw3"] + 0.185, P2_PAD + 0.185)

    # pchb: both drains and up to the pchb line
    contacts(X["pchb"], *PAIR_N["xp3"], li_high=PCHB_PAD + 0.085)
    contacts(X["pchb"], *PAIR_P["xp3"], li_high=PAIR_N["xp3"][0])
    square(MCON, X["pchb"], PCHB_PAD, 0.17)
    # wgob: both drains and the wgob line
    contacts(X["wgob"], *PAIR_N["xw3"])
    contacts(X["wgob"], *PAIR_P["xw3"], li_high=PAIR_N["xw3"][0])
    square(MCON, X["wgob"], WGOB_PAD, 0.17)
    # sources: vss above (row 1 rail and the column vss rail), vdd below
    contacts(X["s"], *PAIR_N["xw3"], li_high=-2.445)
    square(MCON, X["s"], grid(sum(ROW1_RAIL) / 2), 0.17)
    square(MCON, X["s"], -5.36, 0.17)
    contacts(X["s"], *PAIR_P["xw3"])
    square(MCON, X["s"], grid(sum(MID_RAIL) / 2), 0.17)
    square(MCON, X["s"], grid(sum(VDD_RAIL) / 2), 0.17)

    # row 1, nfets above: xp2 and xp1 sharing a source, and the pre_n/wle NOR
    # p2 | xp2 | S | xp1 | p1
    s2 = {"p2": 88.055, "xp2": 88.395, "s": 88.635, "xp1": 88.935, "p1": 89.275}
    n_top = ROW1_N_TOP
    box(DIFF, s2["p2"] - 0.145, n_top - 1.0, s2["s"] + 0.145, n_top)        # xp2 n 1.0
    box(DIFF, s2["s"] - 0.145, n_top - 0.42, s2["p1"] + 0.145, n_top)       # xp1 n 0.42
    box(DIFF, s2["p2"] - 0.145, ROW1_P_TOP - 2.0, s2["s"] + 0.145, ROW1_P_TOP)   # xp2 p 2.0
    box(DIFF, s2["s"] - 0.145, ROW1_P_TOP - 0.84, s2["p1"] + 0.145, ROW1_P_TOP)  # xp1 p 0.84
    gate(s2["xp2"], ROW1_P_TOP - 2.0 - 0.13, n_top + 0.13)
    gate(s2["xp1"], ROW1_P_TOP - 0.84 - 0.13, n_top + 0.13)
    for name in ("xp2", "xp1"):
        poly_pad(s2[name], ROW1_PAD, along_x=False, metal=True)
    # outputs through the pad row
    contacts(s2["p2"], n_top - 1.0, n_top, li_low=ROW1_P_TOP)
    contacts(s2["p2"], ROW1_P_TOP - 2.0, ROW1_P_TOP)
    contacts(s2["p1"], n_top - 0.42, n_top, li_low=ROW1_P_TOP)
    contacts(s2["p1"], ROW1_P_TOP - 0.84, ROW1_P_TOP)
    # sources
    contacts(s2["s"], n_top - 1.0, n_top, li_high=ROW1_TAP[1])
    contacts(s2["s"], ROW1_P_TOP - 2.0, ROW1_P_TOP, li_low=MID_LI)
    # p1 to xp2 through the n region
    mcon(s2["p1"], LINK_N1)
    box(MET1, s2["xp2"] - 0.145, LINK_N1 - 0.13, s2["p1"] + 0.175, LINK_N1 + 0.13)
    box(MET1, s2["xp2"] - 0.145, ROW1_PAD, s2["xp2"] + 0.145, LINK_N1)
    # p2 to the pchb driver's gate
    mcon(s2["p2"], P2_LINE)

    # NOR: out | wle | c2 | pre_n | c3
    nor = {"out": 89.835, "wle": 90.175, "c2": 90.655, "pre_n": 91.135, "c3": 91.375}
    box(DIFF, nor["out"] - 0.145, n_top - 0.42, nor["c3"] + 0.145, n_top)
    box(DIFF, nor["out"] - 0.145, ROW1_P_TOP - 1.68, nor["c3"] + 0.145, ROW1_P_TOP)
    for name in ("wle", "pre_n"):
        gate(nor[name], ROW1_P_TOP - 1.68 - 0.13, n_top + 0.13)
        poly_pad(nor[name], ROW1_PAD, along_x=False, metal=True)
    contacts(nor["out"], n_top - 0.42, n_top, li_low=ROW1_P_TOP)
    contacts(nor["out"], ROW1_P_TOP - 1.68, ROW1_P_TOP)
    contacts(nor["c2"], n_top - 0.42, n_top, li_high=ROW1_TAP[1])
    contacts(nor["c3"], n_top - 0.42, n_top)
    contacts(nor["c3"], ROW1_P_TOP - 1.68, ROW1_P_TOP, li_low=MID_LI)
    # the two nfet outputs
    mcon(nor["out"], LINK_N1)
    mcon(nor["c3"], LINK_N1)
    box(MET1, nor["out"] - 0.175, LINK_N1 - 0.13, nor["c3"] + 0.175, LINK_N1 + 0.13)
    # pch_on to xp1 through the p region
    mcon(nor["out"], LINK_P1)
    box(MET1, s2["xp1"] - 0.145, LINK_P1 - 0.13, nor["out"] + 0.175, LINK_P1 + 0.13)
    box(MET1, s2["xp1"] - 0.145, LINK_P1, s2["xp1"] + 0.145, ROW1_PAD)

    # row 2, pfets above: xdn and xw2 sharing a source, and the NAND4 xwn
    r2 = {"doneb": 87.575, "xdn": 87.915, "s": 88.215, "xw2": 88.455, "w2": 88.795}
    p_top, n_top2 = ROW2_P_TOP, ROW2_N_TOP
    box(DIFF, r2["doneb"] - 0.145, p_top - 0.84, r2["s"] + 0.145, p_top)     # xdn p 0.84
    box(DIFF, r2["s"] - 0.145, p_top - 1.68, r2["w2"] + 0.145, p_top)        # xw2 p 1.68
    box(DIFF, r2["doneb"] - 0.145, n_top2 - 0.42, r2["s"] + 0.145, n_top2)   # xdn n 0.42
    box(DIFF, r2["s"] - 0.145, n_top2 - 0.84, r2["w2"] + 0.145, n_top2)      # xw2 n 0.84
    gate(r2["xdn"], n_top2 - 0.42 - 0.13, p_top + 0.13)
    gate(r2["xw2"], n_top2 - 0.84 - 0.13, p_top + 0.13)
    for name in ("xdn", "xw2"):
        poly_pad(r2[name], ROW2_PAD, along_x=False, metal=True)
    contacts(r2["doneb"], p_top - 0.84, p_top, li_low=n_top2 - 0.25)
    contacts(r2["doneb"], n_top2 - 0.42, n_top2, li_low=TRACK_DONEB - 0.085)
    contacts(r2["w2"], p_top - 1.68, p_top, li_low=n_top2 - 0.25)
    contacts(r2["w2"], n_top2 - 0.84, n_top2)
    contacts(r2["s"], p_top - 1.68, p_top, li_high=MID_LI)
    contacts(r2["s"], n_top2 - 0.84, n_top2, li_low=ROW2_LI)
    # done in, w2 up to the wgob driver's gate
    via1(DONE_X, ROW2_PAD)
    box(MET1, DONE_X - 0.16, ROW2_PAD - 0.145, r2["xdn"] + 0.145, ROW2_PAD + 0.145)
    mcon(r2["w2"], -8.0)
    via1(r2["w2"], -8.0)
    box(MET2, r2["w2"] - 0.13, -8.165, r2["w2"] + 0.13, W2_LINE + 0.165)
    via1(r2["w2"], W2_LINE)

    # NAND4: w1 | a (wen) | b (wle) | c (pchb) | d (doneb) | vss
    nand = {"w1": 89.355, "a": 89.695, "c2": 89.935, "b": 90.175, "c3": 90.415,
            "c": 90.655, "c4": 90.895, "d": 91.135, "c5": 91.375}
    box(DIFF, nand["w1"] - 0.145, p_top - 0.84, nand["c5"] + 0.145, p_top)
    box(DIFF, nand["w1"] - 0.145, n_top2 - 1.68, nand["c5"] + 0.145, n_top2)
    for name in ("a", "b", "c", "d"):
        gate(nand[name], n_top2 - 1.68 - 0.13, p_top + 0.13)
        poly_pad(nand[name], ROW2_PAD, along_x=False, metal=True)
    contacts(nand["w1"], p_top - 0.84, p_top, li_low=n_top2 - 0.25)
    contacts(nand["w1"], n_top2 - 1.68, n_top2)
    for name in ("c2", "c4"):
        contacts(nand[name], p_top - 0.84, p_top, li_high=MID_LI)
    for name in ("c3", "c5"):
        contacts(nand[name], p_top - 0.84, p_top)
    contacts(nand["c5"], n_top2 - 1.68, n_top2, li_low=ROW2_LI)
    # the three pfet outputs
    y_p = grid(p_top - 0.42)
    for name in ("w1", "c3", "c5"):
        mcon(nand[name], y_p)
    box(MET1, nand["w1"] - 0.175, y_p - 0.145, nand["c5"] + 0.175, y_p + 0.145)
    # w1 to xw2, doneb to d, through the n region
    mcon(nand["w1"], TRACK_W1)
    box(MET1, r2["xw2"] - 0.145, TRACK_W1 - 0.13, nand["w1"] + 0.175, TRACK_W1 + 0.13)
    box(MET1, r2["xw2"] - 0.145, TRACK_W1, r2["xw2"] + 0.145, ROW2_PAD)
    mcon(r2["doneb"], TRACK_DONEB)
    box(MET1, r2["doneb"] - 0.175, TRACK_DONEB - 0.13, nand["d"] + 0.145, TRACK_DONEB + 0.13)
    box(MET1, nand["d"] - 0.145, TRACK_DONEB, nand["d"] + 0.145, ROW2_PAD)

    # gate lines
    box(MET1, X["xp3"] - 0.145, P2_LINE - 0.13, s2["p2"] + 0.175, P2_LINE + 0.13)
    box(MET1, X["xw3"] - 0.145, W2_LINE - 0.13, r2["w2"] + 0.16, W2_LINE + 0.13)

    # vertical lines: done, wle, pchb, pre_n, wen
    box(MET2, DONE_X - 0.13, BOTTOM, DONE_X + 0.13, ROW2_PAD + 0.165)
    via1(DONE_X, grid(sum(DONE_LINE) / 2))
    label(MET2, "done", DONE_X - 0.13, BOTTOM, DONE_X + 0.13, BOTTOM + 0.1)
    y_wle = grid(sum(WLE_LINE) / 2)
    box(MET2, nor["wle"] - 0.13, ROW2_PAD - 0.165, nor["wle"] + 0.13, y_wle + 0.165)
    via1(nor["wle"], y_wle)
    square(VIA1, nor["wle"], ROW1_PAD, 0.15)
    square(VIA1, nand["b"], ROW2_PAD, 0.15)
    box(MET2, nand["c"] - 0.13, ROW2_PAD - 0.165, nand["c"] + 0.13, PCHB_PAD + 0.165)
    via1(nand["c"], PCHB_PAD)
    square(VIA1, nand["c"], ROW2_PAD, 0.15)
    box(MET2, nor["pre_n"] - 0.13, BOTTOM, nor["pre_n"] + 0.13, ROW1_PAD + 0.165)
    square(VIA1, nor["pre_n"], ROW1_PAD, 0.15)
    label(MET2, "pre_n", nor["pre_n"] - 0.13, BOTTOM, nor["pre_n"] + 0.13, BOTTOM + 0.1)
    box(MET2, nand["a"] - 0.13, BOTTOM, nand["a"] + 0.13, ROW2_PAD + 0.165)
    square(VIA1, nand["a"], ROW2_PAD, 0.15)
    label(MET2, "wen", nand["a"] - 0.13, BOTTOM, nand["a"] + 0.13, BOTTOM + 0.1)

    # supplies: row 1 vss above, the shared vdd rail between the rows, row 2 vss below
    x_rows1 = 91.52
    tap_stripe(87.75, 91.45, *ROW1_TAP)
    box(MET1, X["s"] - 0.175, ROW1_RAIL[0], x_rows1, ROW1_RAIL[1])
    rail_mcons(87.75, 91.45, grid(sum(ROW1_TAP) / 2))
    for y in (grid(sum(ROW1_TAP) / 2), MID_LI, ROW2_LI):
        box(LI, 91.0, y - 0.085, nor["c3"] + 0.085, y + 0.085)
    tap_stripe(87.55, 91.45, *MID_TAP)
    box(MET1, X["s"] - 0.175, MID_RAIL[0], x_rows1, MID_RAIL[1])
    rail_mcons(87.55, 91.45, grid(sum(MID_TAP) / 2))
    tap_stripe(87.55, 91.45, *ROW2_TAP)
    box(MET1, 84.9, ROW2_RAIL[0], x_rows1, ROW2_RAIL[1])
    rail_mcons(87.55, 91.45, grid(sum(ROW2_TAP) / 2))

    # one NPC strip a pad row
    box(NPC, s2["xp2"] - 0.185, ROW1_PAD - 0.185, nor["pre_n"] + 0.185, ROW1_PAD + 0.185)
    box(NPC, r2["xdn"] - 0.185, ROW2_PAD - 0.185, nand["d"] + 0.185, ROW2_PAD + 0.185)

    # wells and implants
    well_low = ROW2_P_TOP - 1.68 - 0.18
    box(NWELL, 85.22, PAIR_P["xw3"][0] - 0.18, 87.09, -6.535)
    box(NWELL, 87.09, well_low, 87.725, -6.535)
    box(NWELL, 87.25, well_low, x_rows1 + 0.18, MID_TAP[1] + 0.18)
    box(NWELL, 87.725, MID_TAP[1] + 0.18, x_rows1 + 0.18, ROW1_P_TOP + 0.18)
    # the implants reach 0.125 um past the diffusions that end at x_rows1 (nsd.5a, psd.5a)
    implant_end = x_rows1 + 0.125
    box(NSDM, 85.275, PAIR_N["xw3"][0] - 0.125, 87.035, PAIR_N["xp3"][1] + 0.125)
    box(PSDM, 85.275, PAIR_P["xw3"][0] - 0.125, 87.035, PAIR_P["xp3"][1] + 0.125)
    box(PSDM, 87.035, ROW2_P_TOP - 1.805, 87.305, ROW2_P_TOP + 0.125)
    box(PSDM, 87.035, ROW2_TAP[0] - 0.125, implant_end, ROW2_TAP[1] + 0.125)
    box(PSDM, 87.6, ROW1_TAP[0] - 0.125, implant_end, ROW1_TAP[1] + 0.125)
    box(NSDM, 87.78, ROW1_N_TOP - 1.125, implant_end, ROW1_N_TOP + 0.125)
    box(PSDM, 87.78, ROW1_P_TOP - 2.125, implant_end, ROW1_P_TOP + 0.125)
    box(NSDM, 87.375, MID_TAP[0] - 0.125, implant_end, MID_TAP[1] + 0.125)
    box(PSDM, 87.305, ROW2_P_TOP - 1.805, implant_end, ROW2_P_TOP + 0.125)
    box(NSDM, 87.305, ROW2_N_TOP - 1.805, implant_end, ROW2_N_TOP + 0.125)


# assembly

def build(path):
    global cell
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("galram_colio")
    x_end = COLUMNS * WIDTH

    for c in range(COLUMNS):
        column(c)
    for c in range(COLUMNS + 1):
        boundary(c)

    # bitlines and rbl straight through
    for c in range(COLUMNS + 1):
        xc = c * WIDTH + HALF
        names = [("bl", xc - BITLINE_X)] + ([("blb", xc + BITLINE_X)] if c < COLUMNS else [])
        for name, x in names:
            box(MET2, x - 0.13, BOTTOM, x + 0.13, TOP)
            port = "rbl" if c == COLUMNS else f"{name}{c}"
            label(MET2, port, x - 0.13, TOP - 0.1, x + 0.13, TOP)

    # rows that run along the slices
    tap_stripe(-0.30, x_end + 0.3, *TAP_A)
    tap_stripe(-0.45, x_end + 1.25, *TAP_S1)
    tap_stripe(-0.30, x_end + 0.30, *TAP_D, strip=False)
    tap_stripe(-0.45, x_end + 1.15, *TAP_S2)
    box(MET1, -2.85, VDDA_RAIL[0], x_end + 0.3, VDDA_RAIL[1])
    rail_mcons(-0.30, x_end + 0.3, grid(sum(TAP_A) / 2))
    box(MET1, -1.95, VSS_RAIL1[0], x_end + 1.3, VSS_RAIL1[1])
    box(MET1, x_end + 0.9, -5.48, PAIR_X["s"] + 0.175, -5.24)
    rail_mcons(-0.45, x_end + 1.25, grid(sum(TAP_S1) / 2))
    box(MET1, -1.05, VDD_RAIL[0], PAIR_X["s"] + 0.175, VDD_RAIL[1])
    box(MET1, -0.2, WGOB_LINE[0], PAIR_X["wgob"] + 0.175, WGOB_LINE[1])
    box(MET1, -1.95, VSS_RAIL2[0], x_end + 1.2, VSS_RAIL2[1])
    rail_mcons(-0.45, x_end + 1.15, grid(sum(TAP_S2) / 2))
    box(MET1, -0.3, PCHB_LINE[0], 90.80, PCHB_LINE[1])
    box(MET1, -SIDE_EDGE, WLE_LINE[0], 90.33, WLE_LINE[1])
    box(MET1, -SIDE_EDGE, DONE_LINE[0], DONE_X + 0.16, DONE_LINE[1])
    label(MET1, "wle", -SIDE_EDGE, WLE_LINE[0], -SIDE_EDGE + 0.1, WLE_LINE[1])
    label(MET1, "done", -SIDE_EDGE, DONE_LINE[0], -SIDE_EDGE + 0.1, DONE_LINE[1])

    # wells and implants of the slices; the rbl precharge's well stops at the
    # precharge row, clear of the control logic's vdd well below it
    box(NWELL, -0.6, WELL_A[0], x_end + 0.48, WELL_A[1])
    box(NWELL, x_end + 0.48, PRE[0] - 0.18, x_end + 1.215, WELL_A[1])
    box(NWELL, -0.6, WELL_D[0], 85.3, WELL_D[1])
    box(PSDM, -0.27, KEEP[0] - 0.125, x_end + 1.16, PRE[1] + 0.125)
    box(NSDM, -0.425, TAP_A[0] - 0.125, x_end + 0.425, TAP_A[1] + 0.125)
    box(PSDM, -0.575, TAP_S1[0] - 0.125, x_end + 1.375, TAP_S1[1] + 0.125)
    box(NSDM, -0.425, TAP_D[0] - 0.125, x_end + 0.46, DRIVER[1] + 0.125)
    box(PSDM, -0.425, NOR_P[0] - 0.125, 85.275, NOR_P[1] + 0.125)
    box(NSDM, -0.425, LOGIC_N[0] - 0.125, x_end + 1.16, LOGIC_N[1] + 0.125)
    box(PSDM, -0.575, TAP_S2[0] - 0.125, 85.275, TAP_S2[1] + 0.125)
    # one NPC strip a pad row
    for y in (PCHB_PAD, DRIVER_PAD, WGOB_PAD, DATA_PAD):
        box(NPC, -0.5, y - 0.185, x_end + 1.1, y + 0.185)

    # supply straps at the left end, continuing the array's
    straps = {"vdda": (-2.8, -2.2, TOP), "vss": (-1.9, -1.3, TOP), "vdd": (-1.0, -0.4, VDD_RAIL[1] + 0.1)}
    for name, (x0, x1, y_top) in straps.items():
        box(MET2, x0, BOTTOM, x1, y_top)
        label(MET2, name, x0, BOTTOM, x1, BOTTOM + 0.1)
    for x in (-2.67, -2.33):
        via1(x, grid(sum(VDDA_RAIL) / 2), pad=False)
    for y in (sum(VSS_RAIL1) / 2, sum(VSS_RAIL2) / 2):
        for x in (-1.77, -1.43):
            via1(x, grid(y), pad=False)
    for x in (-0.87, -0.53):
        via1(x, grid(sum(VDD_RAIL) / 2), pad=False)

    control()

    cell.flatten()
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    out.add(cell)
    out.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/colio.py OUT.gds")
    width, height = build(sys.argv[1])
    print(f"galram_colio: {width:.2f} x {height:.2f} um, slice {WIDTH:.2f} um")
