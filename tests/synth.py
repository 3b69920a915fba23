"""Synthetic waveforms with known answers for the measurement tests."""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9


def write_wrdata(path: Path, columns: dict[str, np.ndarray]) -> Path:
    """A wrdata-style table: a header line of names, then rows."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[n], float) for n in names])
    with open(path, "w") as f:
        f.write(" " + " ".join(f"{n:<17}" for n in names) + "\n")
        for row in data:
            f.write(" " + " ".join(f"{v: .10e}" for v in row) + "\n")
    return path


def ramp_steps(t: np.ndarray, start: float, steps: list[tuple[float, float]],
               edge: float = 0.2 * NS) -> np.ndarray:
    """A level that starts at 'start' and moves to each (time, level) with a linear
    edge whose middle lies at that time."""
    y = np.full_like(t, start, dtype=float)
    level = start
    for when, new in sorted(steps):
        a, b = when - edge / 2, when + edge / 2
        frac = np.clip((t - a) / (b - a), 0.0, 1.0)
        y = np.where(t >= a, level + (new - level) * frac, y)
        level = new
    return y


def run_tool(module: str, *args: str, env: dict | None = None) -> subprocess.CompletedProcess:
    e = dict(os.environ)
    e.pop("SIGNOFF_DIR", None)
    e.pop("SIGNOFF_VDD", None)
    if env:
        e.update(env)
    return subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=e)


def figures(stdout: str) -> dict[str, float]:
    out = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            out[name.strip()] = float(value)
    return out


class Macro:
    """A whole-macro run built from an ops list: clk, q0..q15 and extra columns.

    Reads put their data on q at edge + delay (per bit, default 3 ns); q levels
    are lo and hi, not the rails, so that q_margin has a known value.
    """

    def __init__(self, ops: list[str], period_ns: float = 25, first_ns: float = 15,
                 vdd: float = 1.8, lo: float = 0.1, hi: float = 1.75, dt_ns: float = 0.02,
                 tail_ns: float | None = None, wait_ns: float | None = None):
        self.ops, self.period, self.first, self.vdd = ops, period_ns, first_ns, vdd
        self.lo, self.hi = lo, hi
        # cycles before the first W or R take wait_ns, when given
        self.wait = wait_ns
        kinds = [op.split("#")[0].split()[0] for op in ops]
        self.first_access = next((k for k, op in enumerate(kinds) if op in ("W", "R")), len(ops))
        n = len(ops)
        end = self.edge(n) / NS if tail_ns is None else self.edge(n - 1) / NS + tail_ns
        self.t = np.arange(0.0, end * NS + 1e-15, dt_ns * NS)
        self.delays: dict[tuple[int, int], float] = {}   # (cycle, bit) -> ns
        self.skip: set[tuple[int, int]] = set()          # (cycle, bit) that do not change
        self.glitches: list[tuple[int, float, float]] = []  # (bit, from ns, to ns)
        self.weak: list[tuple[int, int, float]] = []     # (cycle, bit, volts) held late in the cycle
        self.start_word = 0

    def period_of(self, k: int) -> float:
        return self.wait if self.wait is not None and k < self.first_access else self.period

    def edge(self, k: int) -> float:
        return (self.first + sum(self.period_of(j) for j in range(k))) * NS

    def ops_text(self) -> str:
        wait = [f"wait_period_ns {self.wait:g}"] if self.wait is not None else []
        return "\n".join([f"period_ns {self.period:g}  # clock", f"first_edge_ns {self.first:g}",
                          *wait, *self.ops]) + "\n"

    def clk(self) -> np.ndarray:
        steps = []
        for k in range(len(self.ops) + 1):
            steps += [(self.edge(k), self.vdd),
                      (self.edge(k) + self.period_of(k) * NS / 2, 0.0)]
        return ramp_steps(self.t, 0.0, steps)

    def q(self) -> list[np.ndarray]:
        level = [(self.start_word >> i) & 1 for i in range(16)]
        steps: list[list[tuple[float, float]]] = [[] for _ in range(16)]
        for k, op in enumerate(self.ops):
            f = op.split("#")[0].split()
            if f[0] != "R":
                continue
            word = int(f[2], 16)
            for i in range(16):
                bit = (word >> i) & 1
                if bit != level[i] and (k, i) not in self.skip:
                    d = self.delays.get((k, i), 3.0)
                    steps[i].append((self.edge(k) + d * NS, self.hi if bit else self.lo))
                    level[i] = bit
        out = []
        for i in range(16):
            start = self.hi if (self.start_word >> i) & 1 else self.lo
            y = ramp_steps(self.t, start, steps[i])
            for bit, a, b in self.glitches:
                if bit == i:
                    inside = (self.t >= a * NS) & (self.t <= b * NS)
                    y = np.where(inside, self.vdd - y, y)
            for k, bit, v in self.weak:
                if bit == i:
                    inside = (self.t >= self.edge(k) + 5 * NS) & (self.t <= self.edge(k + 1) - 0.1 * NS)
                    y = np.where(inside, v, y)
            out.append(y)
        return out

    def write(self, folder: Path, extra: dict[str, np.ndarray] | None = None,
              order: list[str] | None = None) -> tuple[Path, Path]:
        cols = {"time": self.t, "v(clk)": self.clk()}
        for i, y in enumerate(self.q()):
            cols[f"v(q{i})"] = y
        if extra:
            cols.update(extra)
        if order:
            cols = {"time": cols["time"], **{n: cols[n] for n in order}}
        ops = folder / "run.ops"
        ops.write_text(self.ops_text())
        return ops, write_wrdata(folder / "run.txt", cols)
