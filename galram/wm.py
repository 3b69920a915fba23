"""Write margin: the highest bitline voltage that still flips the cell.

The bench holds the wordline and blb at VDD, starts the cell with q (the bl
side) high, and ramps bl down slowly enough to be quasi-static. The cell flips
where its two storage nodes cross for good, q falling through qb; the write margin is
the bitline voltage at that instant, measured from true ground (vss). A cell
that flips only with bl below ground has a negative margin, which the bench
can see because its ramp goes below 0 V.

The file is a wrdata table with the scale (time) first and columns for bl, q
and qb (default names bl, q, qb). Checked: q starts above qb, the flip happens
once the ramp has begun, and q ends below qb (the cell stays written).

Usage:
    python3 -m galram.wm ASSIST_FILE [--noassist FILE] [--bl NAME --q NAME --qb NAME]

Prints wm_mv (and wm_noassist_mv from the second file).
"""

from __future__ import annotations

import argparse

import numpy as np

from galram.wave import MeasurementError, crossings, fmt, read_wrdata, require_time, run_cli

# bl this far below its first value marks the start of the ramp
RAMP_START_V = 1e-3


def flip_voltage(t: np.ndarray, bl: np.ndarray, q: np.ndarray, qb: np.ndarray,
                 where: str = "") -> float:
    """Bitline voltage (V) where q falls through qb for good (its last fall).

    A dip of q under qb that recovers (a kick as the initial condition is
    released) is not a flip; the lasting one is the last fall, after which q
    must stay below qb to the end of the data. The flip must come after the
    ramp has begun (bl RAMP_START_V below its first value): a cell that upsets
    while bl still sits at its start would otherwise report a margin near VDD."""
    pre = f"{where}: " if where else ""
    d = q - qb
    if d[0] <= 0:
        raise MeasurementError(
            f"{pre}the cell does not start with q above qb (q = {q[0]:.3f} V, "
            f"qb = {qb[0]:.3f} V): the bench must store 1 on the bl side")
    fall = crossings(t, d, 0.0, "fall")
    if fall.size == 0:
        raise MeasurementError(
            f"{pre}the cell did not flip: bl went down to {bl.min() * 1e3:.1f} mV "
            f"with q still above qb")
    if d[-1] >= 0:
        raise MeasurementError(
            f"{pre}q crossed qb at {fall[-1]:.4g} s but ends above it: not a lasting flip")
    moved = np.nonzero(bl < bl[0] - RAMP_START_V)[0]
    if moved.size == 0:
        raise MeasurementError(f"{pre}bl never moves from {bl[0]:.3f} V: no ramp")
    start = t[moved[0]]
    if fall[-1] <= start:
        raise MeasurementError(
            f"{pre}the cell flipped at {fall[-1]:.4g} s, before the bitline ramp began "
            f"at {start:.4g} s: an upset, not a write margin")
    return float(np.interp(fall[-1], t, bl))


def _measure(path: str, names: tuple[str, str, str]) -> float:
    tab = read_wrdata(path)
    t = tab.scale
    require_time(t, tab.path)
    bl, q, qb = (tab.col(n) for n in names)
    return flip_voltage(t, bl, q, qb, str(tab.path))


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(
        prog="python3 -m galram.wm",
        description="Write margin from a slow bitline ramp: bl voltage at the flip.")
    ap.add_argument("assist", help="wrdata file of the ramp with write assist (GNDH raised)")
    ap.add_argument("--noassist", help="wrdata file of the same ramp with GNDH at 0 V")
    ap.add_argument("--bl", default="bl", help="bitline column (default bl)")
    ap.add_argument("--q", default="q", help="bl-side storage node column (default q)")
    ap.add_argument("--qb", default="qb", help="blb-side storage node column (default qb)")
    args = ap.parse_args(argv)
    names = (args.bl, args.q, args.qb)
    wm = _measure(args.assist, names)
    wm0 = _measure(args.noassist, names) if args.noassist else None
    print(fmt("wm_mv", 1e3 * wm))
    if wm0 is not None:
        print(fmt("wm_noassist_mv", 1e3 * wm0))
    return 0


if __name__ == "__main__":
    run_cli(main)
