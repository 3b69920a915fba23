"""The pattern checker: bits read back wrong, and any q change across a write.

For each R cycle the 16 q outputs are strobed 0.5 ns before the cycle's end (the
next rising clk edge) and compared with the expected hex data (q > vdd/2 reads
1). Every W, N, S or RST cycle after the first read must leave q alone: a bit
whose q crosses vdd/2 anywhere within such a cycle (rising edge to next rising
edge) is one error, however often it crosses.

Figures:
    errors               wrong bits plus q changes in non-read cycles
    bits_checked         16 for each R cycle
    q_changes_in_writes  the q changes alone
    q_margin_mv          the least distance of a strobed q from vdd/2, on the side
                         of its expected value (negative for a wrong bit)
    gndh_min_mv, gndh_max_mv
                         with --gndh, the extremes of that column from the first
                         access's rising edge to the end of the data

With --table it first lists every access: what was written, and for each
read the word expected and the word read at its strobe (make sim prints it).

Usage:
    python3 -m galram.pattern OPS_FILE WAVE_FILE [--vdd V] [--clk NAME] [--q FORMAT]
        [--gndh NAME] [--table]

WAVE_FILE is a wrdata table: time, the clock and q0..q15, found by name in any
order (defaults v(clk) and v(q{i})). --vdd defaults to $SIGNOFF_VDD.
"""

from __future__ import annotations

import argparse
import sys

import numpy as np

from galram.cycles import NS, N_BITS, Run, gndh_extremes, load_run, word_bits
from galram.wave import MeasurementError, crossings, fmt, run_cli


def check(run: Run) -> dict[str, float]:
    half = 0.5 * run.vdd
    kinds = [op.kind for op in run.ops.ops]
    if "R" not in kinds:
        raise MeasurementError("the ops file has no read: nothing to check")
    first_read = kinds.index("R")
    wrong = changes = checked = 0
    margin = np.inf
    for k, op in enumerate(run.ops.ops):
        if op.kind == "R":
            when = run.strobe(k)
            v = run.bits_at(when)
            want = word_bits(op.data)
            got = (v > half).astype(int)
            bad = np.nonzero(got != want)[0]
            for i in bad:
                print(f"pattern: cycle {k} (line {op.line}) R {op.addr}: q{i} = "
                      f"{v[i]:.3f} V at {when / NS:.2f} ns, expected {want[i]}",
                      file=sys.stderr)
            wrong += bad.size
            checked += N_BITS
            signed = np.where(want == 1, v - half, half - v)
            margin = min(margin, float(signed.min()))
        elif k > first_read:
            t0, t1 = run.edges[k], min(run.ends[k], run.t[-1])
            for i in range(N_BITS):
                if crossings(run.t, run.q[i], half, "any", t0, t1).size:
                    print(f"pattern: cycle {k} (line {op.line}) {op.kind}: q{i} "
                          f"changed between {t0 / NS:.2f} and {t1 / NS:.2f} ns",
                          file=sys.stderr)
                    changes += 1
    return {
        "errors": wrong + changes,
        "bits_checked": checked,
        "q_changes_in_writes": changes,
        "q_margin_mv": 1e3 * margin,
    }


def table(run: Run) -> None:
    """Print each access: the written word, or the expected and the read word."""
    half = 0.5 * run.vdd
    for k, op in enumerate(run.ops.ops):
        if op.kind == "W":
            print(f"cycle {k:3d}  write word {op.addr:2d}  {op.data:04x}")
        elif op.kind == "R":
            bits = (run.bits_at(run.strobe(k)) > half).astype(int)
            got = sum(int(b) << i for i, b in enumerate(bits))
            mark = "ok" if got == op.data else "WRONG"
            print(f"cycle {k:3d}  read  word {op.addr:2d}  expected {op.data:04x}  "
                  f"read {got:04x}  {mark}")


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(
        prog="python3 -m galram.pattern",
        description="Count wrong read bits and q changes outside reads.")
    ap.add_argument("ops", help="ops file (cycle list with expected read data)")
    ap.add_argument("wave", help="wrdata file with time, clock and q0..q15")
    ap.add_argument("--vdd", type=float, help="supply, V (default $SIGNOFF_VDD)")
    ap.add_argument("--clk", default="v(clk)", help="clock column (default v(clk))")
    ap.add_argument("--q", default="v(q{i})", help="q column format (default 'v(q{i})')")
    ap.add_argument("--gndh", help="GNDH column: prints gndh_min_mv and gndh_max_mv")
    ap.add_argument("--table", action="store_true",
                    help="first list every write and every read (expected, read)")
    args = ap.parse_args(argv)
    run = load_run(args.ops, args.wave, args.vdd, args.clk, args.q)
    if args.table:
        table(run)
    res = check(run)
    for name in ("errors", "bits_checked", "q_changes_in_writes", "q_margin_mv"):
        print(fmt(name, res[name]))
    if args.gndh:
        lo, hi = gndh_extremes(run, args.gndh)
        print(fmt("gndh_min_mv", 1e3 * lo))
        print(fmt("gndh_max_mv", 1e3 * hi))
    return 0


if __name__ == "__main__":
    run_cli(main)
