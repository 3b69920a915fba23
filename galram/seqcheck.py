"""Cycle check and clock-to-output delays of the sequencer at the macro's pins.

Reads an ops file and a wrdata file (one time column, a header line of names)
holding v(clk) and the sequencer's analog outputs: pre_n wl_en wen ren ready
a0-a3 d0-d15. Prints, as name = number:

  cycles_checked  op cycles compared
  wrong_cycles    cycles where any output has a wrong or unsettled level
  t_clk_wl_en_ns  mean delay from clk rising (50 %) to wl_en rising (50 %)
  t_out_min_ns    shortest delay from the clk edge before it to any output edge
  t_out_max_ns    longest such delay
  out_edges       output edges measured

The expected levels follow the sequencer's cycle (architecture, "One cycle at
40 MHz"): an access is accepted on a rising edge with ce & ready & !stby;
pre_n and wl_en are high from that rising edge to the falling edge; ren = !we
and wen = we for a whole accepted cycle; a and d hold the last
accepted access; ready is low for WAKE_CYCLES rising edges after reset or the
end of standby, and during standby. Each cycle is sampled a quarter period
after its rising edge and a quarter period after its falling edge; a level
counts as settled below 10 % or above 90 % of the clk's high level.

Usage: python3 -m galram.seqcheck OPS_FILE WRDATA_FILE [--wake N]
(a relative WRDATA_FILE is taken in $SIGNOFF_DIR when that is set).
"""

from __future__ import annotations

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from galram.stimulus import Ops, OpsError, input_levels, read_ops

WAKE_CYCLES = 4
OUTPUTS = (["pre_n", "wl_en", "wen", "ren", "ready"]
           + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(16)])


class CheckError(ValueError):
    """Input that cannot be checked."""


@dataclass(frozen=True)
class CycleLevels:
    """Expected levels in the clk-high and clk-low halves of one cycle."""
    high: dict[str, int]
    low: dict[str, int]


def expected_levels(ops: Ops, wake_cycles: int = WAKE_CYCLES) -> list[CycleLevels]:
    """The sequencer's outputs in each op cycle, from its cycle-level behaviour."""
    if wake_cycles < 1:
        raise CheckError("wake_cycles must be at least 1")
    ready, count, a, d = 0, wake_cycles, 0, 0
    out = []
    for op, lv in zip(ops.ops, input_levels(ops)):
        if not lv["rst_n"]:
            # asynchronous reset, applied before the rising edge
            ready, count, a, d = 0, wake_cycles, 0, 0
            access = ren = wen = 0
        else:
            access = int(lv["ce"] and ready and not lv["stby"])
            ren = int(access and not lv["we"])
            wen = int(access and lv["we"])
            if access:
                a, d = lv["addr"], lv["din"]
            if lv["stby"]:
                count, ready = wake_cycles, 0
            elif count:
                count -= 1
                ready = int(count == 0)
            else:
                ready = 1
        common = dict(ren=ren, wen=wen, ready=ready)
        common.update({f"a{i}": (a >> i) & 1 for i in range(4)})
        common.update({f"d{i}": (d >> i) & 1 for i in range(16)})
        high = dict(common, pre_n=access, wl_en=access)
        low = dict(common, pre_n=0, wl_en=0)
        out.append(CycleLevels(high, low))
    return out


def read_wrdata(path: str | Path) -> dict[str, np.ndarray]:
    """A wrdata file with one time column and a header of names, by name."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except (OSError, UnicodeDecodeError) as exc:
        raise CheckError(f"{path}: cannot read: {exc}") from None
    lines = [ln for ln in lines if ln.strip()]
    if len(lines) < 3:
        raise CheckError(f"{path}: no data")
    names = [_bare(n) for n in lines[0].split()]
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError as exc:
        raise CheckError(f"{path}: garbled number: {exc}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise CheckError(f"{path}: rows do not match the header's {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise CheckError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise CheckError(f"{path}: time goes backwards")
    return {n: data[:, i] for i, n in enumerate(names)}


def _bare(name: str) -> str:
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def crossings(t: np.ndarray, v: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Times where v crosses level (linear interpolation), and +1 rising / -1 falling."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = v[idx], v[idx + 1]
    frac = (level - v0) / (v1 - v0)
    times = t[idx] + frac * (t[idx + 1] - t[idx])
    return times, np.where(v1 > v0, 1, -1)


def check(ops: Ops, wave: dict[str, np.ndarray],
          wake_cycles: int = WAKE_CYCLES) -> dict[str, float]:
    missing = [n for n in ["time", "clk"] + OUTPUTS if n not in wave]
    if missing:
        raise CheckError(f"missing columns: {' '.join(missing)}")
    t = wave["time"]
    if t[-1] < ops.end_ns * 1e-9 - 0.25 * ops.period_of(len(ops.ops) - 1) * 1e-9:
        raise CheckError(f"data ends at {t[-1] * 1e9:.3f} ns, before the last "
                         f"cycle's samples (end {ops.end_ns:g} ns)")
    vhigh = float(np.max(wave["clk"]))
    if vhigh <= 0.5:
        raise CheckError(f"clk never rises (max {vhigh:.3f} V)")
    half = 0.5 * vhigh

    # cycle levels
    wrong = 0
    for k, exp in enumerate(expected_levels(ops, wake_cycles)):
        bad = False
        quarter = ops.period_of(k) / 4
        for when, levels in ((ops.edge_ns(k) + quarter, exp.high),
                             (ops.edge_ns(k) + 3 * quarter, exp.low)):
            ts = when * 1e-9
            for name, want in levels.items():
                v = float(np.interp(ts, t, wave[name])) / vhigh
                if (want and v < 0.9) or (not want and v > 0.1):
                    bad = True
        wrong += bad

    # clk-to-output delays at 50 %
    clk_t, clk_dir = crossings(t, wave["clk"], half)
    if len(clk_t) == 0:
        raise CheckError("no clk edge")
    delays = []
    wl_rise = []
    for name in OUTPUTS:
        ot, odir = crossings(t, wave[name], half)
        for te, de in zip(ot, odir):
            i = np.searchsorted(clk_t, te) - 1
            if i < 0:
                raise CheckError(f"{name} moves at {te * 1e9:.3f} ns before any clk edge")
            delays.append(te - clk_t[i])
            if name == "wl_en" and de > 0:
                if clk_dir[i] <= 0:
                    raise CheckError(f"wl_en rises at {te * 1e9:.3f} ns after a falling clk edge")
                wl_rise.append(te - clk_t[i])
    if not wl_rise:
        raise CheckError("wl_en never rises: no access to time")
    d = np.array(delays) * 1e9
    return dict(
        cycles_checked=len(ops.ops),
        wrong_cycles=wrong,
        t_clk_wl_en_ns=float(np.mean(wl_rise) * 1e9),
        t_out_min_ns=float(d.min()),
        t_out_max_ns=float(d.max()),
        out_edges=len(d),
    )


def main(argv: list[str]) -> int:
    args = list(argv)
    wake = WAKE_CYCLES
    if "--wake" in args:
        i = args.index("--wake")
        try:
            wake = int(args[i + 1])
        except (IndexError, ValueError):
            print("error: --wake needs a whole number", file=sys.stderr)
            return 2
        del args[i:i + 2]
    if len(args) != 2:
        print("usage: python3 -m galram.seqcheck OPS_FILE WRDATA_FILE [--wake N]",
              file=sys.stderr)
        return 2
    data = Path(args[1])
    if not data.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        data = Path(os.environ["SIGNOFF_DIR"]) / data
    try:
        result = check(read_ops(args[0]), read_wrdata(data), wake)
    except (OpsError, CheckError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
