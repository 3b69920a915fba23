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
flip_margin_ns
    With --row, --wl and --cell: for every write to that word and every bit the
    write changes, the time from the cell's flip to the wordline's fall through
    vdd/2 in that cycle; the smallest. The flip is the last crossing of the
    cell's q and qb within the cycle: past it the cell's own feedback completes
    the change. Each such cell must hold the old data at the cycle's edge and
    end the cycle in the new state, q and qb at least vdd/2 apart; otherwise the
    write is reported and flip_margin_ns is not printed (status 1).
split_mv
    With --sae, --bl and --blb: for every read, each column's bitline split at
    sae's rise through vdd/2, v(bl) - v(blb) for a 1 and v(blb) - v(bl) for a 0
    (the read data's side, so a split the wrong way is negative); the smallest.

Usage:
    python3 -m galram.burst OPS_FILE WAVE_FILE [--vdd V] [--clk NAME] [--q FORMAT]
        [--gndh NAME] [--isupply NAME --drawn negative|positive]
        [--row WORD --wl NAME --cell FORMAT] [--sae NAME --bl FORMAT --blb FORMAT]
"""

from __future__ import annotations

import argparse
import sys

import numpy as np

from galram.cycles import N_BITS, NS, Run, first_access, gndh_extremes, load_run, word_bits
from galram.wave import MeasurementError, crossings, fmt, run_cli, value_at


class MissedRead(Exception):
    """A read whose expected q change did not happen."""


class MissedWrite(Exception):
    """A write that did not flip a cell it should have."""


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


def one_edge(t: np.ndarray, y: np.ndarray, level: float, direction: str,
             t0: float, t1: float, what: str) -> float:
    """The first crossing of y through level in [t0, t1]; an error if there is none."""
    xs = crossings(t, y, level, direction, t0, t1)
    if xs.size == 0:
        raise MeasurementError(f"{what}: no {direction} through {level:.3f} V "
                               f"between {t0 / NS:.3f} and {t1 / NS:.3f} ns")
    return float(xs[0])


def flip_margins(run: Run, row: int, wl: str, cell: str) -> list[tuple[int, int, float]]:
    """(cycle, bit, wordline fall less flip time in s) of every bit that a write
    to word 'row' changes."""
    half = 0.5 * run.vdd
    t = run.t
    line = run.table.col(wl)
    q = [run.table.col(cell.format(i=i, node="q")) for i in range(N_BITS)]
    qb = [run.table.col(cell.format(i=i, node="qb")) for i in range(N_BITS)]
    stored = word_bits(run.ops.init[row])
    out: list[tuple[int, int, float]] = []
    missed: list[str] = []
    for k, op in enumerate(run.ops.ops):
        if op.kind != "W" or op.addr != row:
            continue
        edge, end = run.edges[k], run.ends[k]
        if end > t[-1]:
            raise MeasurementError(f"{run.table.path}: data end at {t[-1] / NS:.3f} ns, "
                                   f"before the end of cycle {k} ({end / NS:.3f} ns)")
        what = f"cycle {k} (line {op.line}) W {op.addr}: '{wl}'"
        rise = one_edge(t, line, half, "rise", edge, end, what)
        fall = one_edge(t, line, half, "fall", rise, end, what)
        new = word_bits(op.data)
        for i in np.nonzero(new != stored)[0]:
            diff = q[i] - qb[i]
            before = value_at(t, diff, edge)
            after = value_at(t, diff, end)
            sign = 1.0 if new[i] else -1.0
            if before * sign >= 0:
                missed.append(f"cycle {k} (line {op.line}) W {op.addr}: cell {i} holds "
                              f"{int(before > 0)} at the edge, not the {stored[i]} written "
                              f"before (or set at the start)")
                continue
            xs = crossings(t, diff, 0.0, "rise" if new[i] else "fall", edge, end)
            if xs.size == 0 or after * sign < half:
                missed.append(f"cycle {k} (line {op.line}) W {op.addr}: cell {i} should go "
                              f"to {new[i]} but q - qb is {after:.3f} V at the cycle's end")
                continue
            out.append((k, int(i), fall - float(xs[-1])))
        stored = new
    if missed:
        raise MissedWrite("; ".join(missed))
    if not out:
        raise MeasurementError(f"no write to word {row} changes a bit: "
                               f"flip_margin_ns cannot be measured")
    return out


def read_splits(run: Run, sae: str, bl: str, blb: str) -> list[tuple[int, int, float]]:
    """(cycle, column, split in V on the read data's side at sae's rise) of every
    column of every read."""
    half = 0.5 * run.vdd
    t = run.t
    enable = run.table.col(sae)
    lines = [(run.table.col(bl.format(i=i)), run.table.col(blb.format(i=i)))
             for i in range(N_BITS)]
    out: list[tuple[int, int, float]] = []
    for k, op in enumerate(run.ops.ops):
        if op.kind != "R":
            continue
        when = one_edge(t, enable, half, "rise", run.edges[k], min(run.ends[k], t[-1]),
                        f"cycle {k} (line {op.line}) R {op.addr}: '{sae}'")
        want = word_bits(op.data)
        for i, (b, bb) in enumerate(lines):
            split = value_at(t, b, when) - value_at(t, bb, when)
            out.append((k, i, split if want[i] else -split))
    if not out:
        raise MeasurementError("the ops file has no read: split_mv cannot be measured")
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
        description="Access time, GNDH extremes, average supply current, write flip "
                    "margin and read split of a burst.")
    ap.add_argument("ops", help="ops file (cycle list with expected read data)")
    ap.add_argument("wave", help="wrdata file with time, clock, q0..q15 and the columns named below")
    ap.add_argument("--vdd", type=float, help="supply, V (default $SIGNOFF_VDD)")
    ap.add_argument("--clk", default="v(clk)", help="clock column (default v(clk))")
    ap.add_argument("--q", default="v(q{i})", help="q column format (default 'v(q{i})')")
    ap.add_argument("--gndh", help="GNDH column: prints gndh_min_mv and gndh_max_mv")
    ap.add_argument("--isupply", help="supply current column: prints iavg_ua")
    ap.add_argument("--drawn", choices=("negative", "positive"),
                    help="sign of the --isupply column when current is drawn from the supply")
    ap.add_argument("--row", type=int, help="word whose wordline and cells are in the file")
    ap.add_argument("--wl", help="that word's wordline column, e.g. 'v(xdut.wl15)'")
    ap.add_argument("--cell", help="its cells' storage node columns, with {i} and {node} "
                                   "(q, qb): prints flip_margin_ns")
    ap.add_argument("--sae", help="sense enable column")
    ap.add_argument("--bl", help="bitline column format with {i}")
    ap.add_argument("--blb", help="complement bitline column format with {i}: with --sae "
                                  "and --bl prints split_mv")
    args = ap.parse_args(argv)
    if args.isupply and not args.drawn:
        ap.error("--isupply needs --drawn negative|positive")
    flip = (args.row, args.wl, args.cell)
    if any(x is not None for x in flip) and not all(x is not None for x in flip):
        ap.error("flip_margin_ns needs --row, --wl and --cell together")
    if args.row is not None and not 0 <= args.row < 16:
        ap.error(f"--row must be a word 0-15, not {args.row}")
    if args.cell and not ("{i}" in args.cell and "{node}" in args.cell):
        ap.error("--cell needs {i} and {node} in it")
    split = (args.sae, args.bl, args.blb)
    if any(x is not None for x in split) and not all(x is not None for x in split):
        ap.error("split_mv needs --sae, --bl and --blb together")
    for name in ("bl", "blb"):
        if getattr(args, name) and "{i}" not in getattr(args, name):
            ap.error(f"--{name} needs {{i}} in it")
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
    unflipped = None
    if args.cell:
        try:
            worst = min(flip_margins(run, args.row, args.wl, args.cell), key=lambda x: x[2])
            figures.append(("flip_margin_ns", worst[2] / NS))
        except MissedWrite as exc:
            unflipped = str(exc)
    if args.sae:
        worst = min(read_splits(run, args.sae, args.bl, args.blb), key=lambda x: x[2])
        figures.append(("split_mv", 1e3 * worst[2]))
    for name, value in figures:
        print(fmt(name, value))
    status = 0
    if missed:
        print(f"burst: error: read data did not arrive, access_ns not measured: {missed}",
              file=sys.stderr)
        status = 1
    if unflipped:
        print(f"burst: error: a write did not flip its cell, flip_margin_ns not measured: "
              f"{unflipped}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    run_cli(main)
