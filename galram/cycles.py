"""A whole-macro run cut into clock cycles: the ops file, the clock and q0..q15.

Shared by the pattern checker and the burst measurements. The ops file (format
in galram.stimulus) names one op a cycle; cycle k's rising clk edge is nominally
at the ops file's edge time (first_edge_ns plus the periods of the cycles before
it). The measured edge is the rising crossing of the clk column through the
middle of its swing nearest that time (within a quarter of the cycle's period);
cycle k runs from its edge to the next one (for the last cycle, one period after
its edge).
"""

from __future__ import annotations

import os
from dataclasses import dataclass

import numpy as np

from galram.stimulus import Ops, OpsError, read_ops
from galram.wave import MeasurementError, Table, crossings, read_wrdata, require_time, resolve

N_BITS = 16
NS = 1e-9


def load_ops(path: str) -> Ops:
    p = resolve(path)
    if not p.is_file():
        raise MeasurementError(f"{p}: no such file")
    try:
        return read_ops(p)
    except OpsError as exc:
        raise MeasurementError(str(exc)) from exc


def supply(vdd: float | None) -> float:
    """The supply from the argument, else from $SIGNOFF_VDD (set in a signoff run)."""
    if vdd is None:
        env = os.environ.get("SIGNOFF_VDD")
        if env is None:
            raise MeasurementError("no supply given: pass --vdd (or run under signoff)")
        try:
            vdd = float(env)
        except ValueError as exc:
            raise MeasurementError(f"SIGNOFF_VDD is not a number: '{env}'") from exc
    if not 0.5 <= vdd <= 3.0:
        raise MeasurementError(f"supply {vdd} V is out of range (0.5 to 3 V)")
    return vdd


@dataclass
class Run:
    ops: Ops
    table: Table
    t: np.ndarray            # s
    q: np.ndarray            # (16, n) V, q[i] is bit i (q0 is the least significant)
    vdd: float
    edges: np.ndarray        # measured rising clk edge of each cycle, s
    ends: np.ndarray         # end of each cycle (the next edge), s

    @property
    def period(self) -> float:
        """The period of the access cycles (the waiting cycles before them may be shorter)."""
        return self.ops.period_ns * NS

    def strobe(self, k: int) -> float:
        """Time at which cycle k's read data is taken: 0.5 ns before its end."""
        return self.ends[k] - 0.5 * NS

    def bits_at(self, when: float) -> np.ndarray:
        """q voltages of the 16 bits at a time within the data."""
        if when < self.t[0] or when > self.t[-1]:
            raise MeasurementError(
                f"{self.table.path}: data end at {self.t[-1] / NS:.3f} ns, "
                f"needed up to {when / NS:.3f} ns")
        return np.array([np.interp(when, self.t, self.q[i]) for i in range(N_BITS)])


def load_run(ops_path: str, wave_path: str, vdd: float | None,
             clk: str = "v(clk)", qfmt: str = "v(q{i})") -> Run:
    ops = load_ops(ops_path)
    vdd = supply(vdd)
    tab = read_wrdata(wave_path)
    t = tab.scale
    require_time(t, tab.path)
    c = tab.col(clk)
    q = np.array([tab.col(qfmt.format(i=i)) for i in range(N_BITS)])
    lo, hi = float(c.min()), float(c.max())
    if hi - lo < 0.25 * vdd:
        raise MeasurementError(
            f"{tab.path}: '{clk}' swings {lo:.3f} to {hi:.3f} V: no clock")
    rises = crossings(t, c, 0.5 * (lo + hi), "rise")
    n = len(ops.ops)
    edges = np.empty(n)
    for k in range(n):
        nominal = ops.edge_ns(k) * NS
        if nominal > t[-1]:
            raise MeasurementError(
                f"{tab.path}: data end at {t[-1] / NS:.3f} ns, before cycle {k}'s "
                f"edge at {nominal / NS:.3f} ns")
        window = 0.25 * ops.period_of(k) * NS
        near = rises[np.abs(rises - nominal) <= window] if rises.size else rises
        if near.size == 0:
            raise MeasurementError(
                f"{tab.path}: no rising clk edge within a quarter period of cycle {k}'s "
                f"edge at {nominal / NS:.3f} ns: the clock and the ops file disagree")
        edges[k] = near[np.argmin(np.abs(near - nominal))]
    ends = np.append(edges[1:], edges[-1] + ops.period_of(n - 1) * NS)
    return Run(ops, tab, t, q, vdd, edges, ends)


def word_bits(word: int) -> np.ndarray:
    """The 16 bits of a word, bit i at index i."""
    return np.array([(word >> i) & 1 for i in range(N_BITS)], dtype=int)


def first_access(run: Run) -> float:
    k = run.ops.first_access
    if k == len(run.ops.ops):
        raise MeasurementError("the ops file has no access (W or R)")
    return float(run.edges[k])


def gndh_extremes(run: Run, name: str) -> tuple[float, float]:
    g = run.table.col(name)
    t0 = first_access(run)
    sel = run.t >= t0
    vals = np.append(g[sel], np.interp(t0, run.t, g))
    return float(vals.min()), float(vals.max())
