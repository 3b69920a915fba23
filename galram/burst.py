"""Burst figures: read access time, GNDH extremes and average supply current.

access_ns
    For each R cycle, the bits whose expected value differs from the one before
    (the previous read's expected data, or for the first read the q level at its
    clock edge) must change. Each such bit's access is from the clock's rising
    crossing of the middle of its swing to q's last crossing of vdd/2 before the
    cycle ends, and q must then hold the expected level at the strobe (0.5 ns
    before the cycle's end). access_ns is the worst bit of the worst read. A
    read whose expected change does not happen is reported and access_ns is not
    printed: the tool exits with status 1.
gndh_min_mv, gndh_max_mv
    Extremes of the GNDH column from the first access's rising edge (the first W
    or R cycle) to the end of the data.
iavg_ua
    Mean of a supply current column over the largest whole number of clock
    periods from the first access's rising edge; positive is current drawn from
    the supply (--drawn says the column's sign for drawn current: ngspice's
    i(vsource) is negative for a source that delivers current).

Usage:
    python3 -m galram.burst OPS_FILE WAVE_FILE [--vdd V] [--clk NAME] [--q FORMAT]
        [--gndh NAME] [--isupply NAME --drawn negative|positive]
"""

from __future__ import annotations

import argparse
import sys

import numpy as np

from galram.cycles import NS, Run, first_access, gndh_extremes, load_run, word_bits
from galram.wave import MeasurementError, crossings, fmt, run_cli


class MissedRead(Exception):
    """A read whose expected q change did not happen."""


def access_times(run: Run) -> list[tuple[int, int, float]]:
    """(cycle, bit, access in s) of every bit that changes in a read."""
    half = 0.5 * run.vdd
    out: list[tuple[int, int, float]] = []
    missed: list[str] = []
    before = None
    for k, op in enumerate(run.ops.ops):
        if op.kind != "R":
            continue
        edge, strobe = run.edges[k], run.strobe(k)
        want = word_bits(op.data)
        if before is None:
            before = (run.bits_at(edge) > half).astype(int)
        at_strobe = run.bits_at(strobe)
        for i in np.nonzero(want != before)[0]:
            xs = crossings(run.t, run.q[i], half, "any", edge, run.ends[k])
            ok_level = (at_strobe[i] > half) == bool(want[i])
            if xs.size == 0 or not ok_level:
                missed.append(f"cycle {k} (line {op.line}) R {op.addr}: q{i} should go "
                              f"to {want[i]} but is {at_strobe[i]:.3f} V at the strobe")
                continue
            out.append((k, int(i), float(xs[-1] - edge)))
        before = want
    if missed:
        raise MissedRead("; ".join(missed))
    if not out:
        raise MeasurementError("no read changes any q bit: access time cannot be measured")
    return out


def mean_whole_cycles(t: np.ndarray, y: np.ndarray, t0: float, period: float
                      ) -> tuple[float, int]:
    """Mean of y over the most whole periods from t0 that the data cover."""
    n = int(np.floor((t[-1] - t0) / period + 1e-9))
    if n < 1:
        raise MeasurementError(
            f"the data cover {(t[-1] - t0) / NS:.3f} ns after the first access, "
            f"less than one period ({period / NS:.3f} ns)")
    t1 = t0 + n * period
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    yy = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))
    area = float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))
    return area / (n * period), n


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(
        prog="python3 -m galram.burst",
        description="Access time, GNDH extremes and average supply current of a burst.")
    ap.add_argument("ops", help="ops file (cycle list with expected read data)")
    ap.add_argument("wave", help="wrdata file with time, clock, q0..q15 and the columns named below")
    ap.add_argument("--vdd", type=float, help="supply, V (default $SIGNOFF_VDD)")
    ap.add_argument("--clk", default="v(clk)", help="clock column (default v(clk))")
    ap.add_argument("--q", default="v(q{i})", help="q column format (default 'v(q{i})')")
    ap.add_argument("--gndh", help="GNDH column: prints gndh_min_mv and gndh_max_mv")
    ap.add_argument("--isupply", help="supply current column: prints iavg_ua")
    ap.add_argument("--drawn", choices=("negative", "positive"),
                    help="sign of the --isupply column when current is drawn from the supply")
    args = ap.parse_args(argv)
    if args.isupply and not args.drawn:
        ap.error("--isupply needs --drawn negative|positive")
    run = load_run(args.ops, args.wave, args.vdd, args.clk, args.q)

    figures: list[tuple[str, float]] = []
    missed = None
    try:
        worst = max(access_times(run), key=lambda x: x[2])
        figures.append(("access_ns", worst[2] / NS))
    except MissedRead as exc:
        missed = str(exc)
    if args.gndh:
        lo, hi = gndh_extremes(run, args.gndh)
        figures += [("gndh_min_mv", 1e3 * lo), ("gndh_max_mv", 1e3 * hi)]
    if args.isupply:
        i = run.table.col(args.isupply)
        mean, _ = mean_whole_cycles(run.t, i, first_access(run), run.period)
        sign = -1.0 if args.drawn == "negative" else 1.0
        figures.append(("iavg_ua", 1e6 * sign * mean))
    for name, value in figures:
        print(fmt(name, value))
    if missed:
        print(f"burst: error: read data did not arrive, access_ns not measured: {missed}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    run_cli(main)
