"""Tests of galram.burst: access time, GNDH extremes, average supply current."""

import numpy as np
import pytest

from galram.burst import mean_whole_cycles
from synth import NS, Macro, figures, ramp_steps, run_tool

OPS = ["RST", "N", "W 3 00ff", "R 3 00ff", "W 4 ff00", "R 4 ff00", "W 3 0f0f", "R 3 0f0f"]
# first access: cycle 2 (edge at 15 + 2 x 25 = 65 ns); reads in cycles 3, 5 and 7


def run(tmp_path, m, *extra, extra_cols=None):
    ops, wave = m.write(tmp_path, extra=extra_cols)
    r = run_tool("galram.burst", ops, wave, "--vdd", "1.8", *extra)
    return r, figures(r.stdout)


@pytest.mark.parametrize("slow_cycle", [3, 7])
def test_access_is_the_worst_bit_of_the_worst_read(tmp_path, slow_cycle):
    m = Macro(OPS)
    # q starts at 0000: the reads change bits 0-7 (00ff), 0-15 (ff00), 0-3 and 12-15 (0f0f)
    m.delays[(slow_cycle, 0)] = 4.2            # one slow bit, early or late in the run
    m.delays[(5, 12)] = 3.7                    # a slower-than-usual bit in another read
    r, f = run(tmp_path, m)
    assert r.returncode == 0, r.stderr
    assert f["access_ns"] == pytest.approx(4.2, abs=0.005)


@pytest.mark.parametrize("bit", [0, 15])
def test_worst_bit_first_or_last_within_a_read(tmp_path, bit):
    m = Macro(OPS)
    m.delays[(5, 8 if bit == 0 else 15)] = 5.0   # read of ff00 after 00ff: bits 0-15 change
    r, f = run(tmp_path, m)
    assert f["access_ns"] == pytest.approx(5.0, abs=0.005)


def test_a_missed_read_is_an_error_and_prints_no_access(tmp_path):
    m = Macro(OPS)
    m.skip.add((5, 10))                        # bit 10 should rise in the read of ff00
    r, f = run(tmp_path, m, "--gndh", "gndh", extra_cols={"gndh": 0.15 + 0 * m.t})
    assert r.returncode == 1
    assert "access_ns" not in f
    assert "cycle 5" in r.stderr and "q10" in r.stderr
    assert f["gndh_min_mv"] == pytest.approx(150)   # the other figures still print


def test_a_late_read_that_misses_the_strobe_is_an_error(tmp_path):
    m = Macro(OPS)
    m.delays[(7, 0)] = 24.8                    # crosses after the strobe at 24.5 ns
    r, f = run(tmp_path, m)
    assert r.returncode == 1 and "access_ns" not in f


@pytest.mark.parametrize("order", ["min_first", "max_first"])
def test_gndh_extremes_from_the_first_access(tmp_path, order):
    m = Macro(OPS)
    t = m.t / NS
    g = np.full_like(t, 0.150)
    g[t < 60] = 0.020                          # charging before the first access (65 ns)
    dip, peak = (100, 150) if order == "min_first" else (150, 100)
    g = np.where(np.abs(t - dip) < 0.5, 0.121, g)
    g = np.where(np.abs(t - peak) < 0.5, 0.183, g)
    r, f = run(tmp_path, m, "--gndh", "gndh", extra_cols={"gndh": g})
    assert r.returncode == 0, r.stderr
    assert f["gndh_min_mv"] == pytest.approx(121, abs=1e-6)
    assert f["gndh_max_mv"] == pytest.approx(183, abs=1e-6)


def current(m):
    """Supply current as ngspice's i(vdd): negative while the supply delivers.
    100 uA steady, 2 mA for 1 ns after each edge (80 uA a cycle on average), and a
    large inrush before the first access that must not count."""
    t = m.t / NS
    drawn = np.full_like(t, 100e-6)
    phase = (t - m.first) % m.period
    drawn = np.where((phase >= 1.0) & (phase < 2.0), drawn + 2e-3, drawn)
    drawn = np.where(t < 60, 5e-3, drawn)
    return -drawn


@pytest.mark.parametrize("tail_ns, sign, expect", [
    (25, "negative", 180.0),        # data end on a whole cycle
    (13, "negative", 180.0),        # a partial last cycle (with its pulse) is left out
    (25, "positive", -180.0),       # the sign of the column is the user's to state
])
def test_average_current_over_whole_cycles(tmp_path, tail_ns, sign, expect):
    m = Macro(OPS + ["N", "N"], tail_ns=tail_ns, dt_ns=0.01)
    r, f = run(tmp_path, m, "--isupply", "i(vdd)", "--drawn", sign,
               extra_cols={"i(vdd)": current(m)})
    assert r.returncode == 0, r.stderr
    assert f["iavg_ua"] == pytest.approx(expect, rel=2e-3)


def test_mean_over_a_partial_cycle_would_differ():
    t = np.linspace(0, 62.5e-9, 6251)
    y = np.where((t % 25e-9) < 1e-9, 1.0, 0.0)
    mean, n = mean_whole_cycles(t, y, 0.0, 25e-9)
    # 1 ns pulses sampled every 10 ps: 1.01 ns each by the trapezoid rule
    assert n == 2 and mean == pytest.approx(1.01 / 25, rel=1e-6)
    # over all the data, the half cycle with its third pulse would read 20 % high
    assert np.trapezoid(y, t) / t[-1] > 1.15 * mean


def test_isupply_needs_a_sign(tmp_path):
    m = Macro(OPS)
    r, _ = run(tmp_path, m, "--isupply", "i(vdd)", extra_cols={"i(vdd)": current(m)})
    assert r.returncode == 2 and "--drawn" in r.stderr


@pytest.mark.parametrize("case, message", [
    ("no_wave", "no such file"),
    ("garbled", "not a number"),
    ("no_gndh", "no column 'v(xdut.gndh)'"),
    ("no_reads", "no read changes"),
])
def test_bad_inputs_fail(tmp_path, case, message):
    ops = OPS if case != "no_reads" else ["RST", "W 0 0000", "R 0 0000", "N"]
    m = Macro(ops)
    o, wave = m.write(tmp_path)
    if case == "no_wave":
        wave = tmp_path / "missing.txt"
    if case == "garbled":
        lines = wave.read_text().splitlines()
        lines[50] = lines[50].replace("e", "x", 3)
        wave.write_text("\n".join(lines) + "\n")
    extra = ["--gndh", "v(xdut.gndh)"] if case == "no_gndh" else []
    r = run_tool("galram.burst", o, wave, "--vdd", "1.8", *extra)
    assert r.returncode == 2 and message in r.stderr and r.stdout == ""


# Write flip margin and read split. Word 3 is written twice in OPS: 0000 -> 00ff
# (cycle 2, bits 0-7 rise) and 00ff -> 0f0f (cycle 6, bits 4-7 fall, 8-11 rise);
# the write of word 4 (cycle 4) is another row's and is not measured.
WL = "v(xdut.wl3)"
CELL = "v(xdut.xarray.xr3.xc{i}.{node})"
SAE, BL, BLB = "v(xdut.sae)", "v(xdut.bl{i})", "v(xdut.blb{i})"
FLIP = ["--row", "3", "--wl", WL, "--cell", CELL]
SPLIT = ["--sae", SAE, "--bl", BL, "--blb", BLB]


def array_columns(m, flip_ns=None, fall_ns=None, stuck=(), split_mv=None, no_sae=()):
    """Word 3's wordline and cells, sae and the bitlines, for the ops of m.

    Each access to word 3 raises its wordline at edge + 1.5 ns and drops it at
    edge + fall_ns[cycle] (default 4 ns). A changed bit's q and qb swap with equal
    ramps centred on edge + flip_ns[(cycle, bit)] (default 3 ns), so they cross
    there; a (cycle, bit) in stuck keeps its old state. Each read splits every
    column by split_mv[(cycle, column)] (default 200 mV, on the read data's side)
    from edge + 2.5 ns, and raises sae at edge + 3.5 ns unless the cycle is in no_sae.
    """
    flip_ns, fall_ns, split_mv = flip_ns or {}, fall_ns or {}, split_mv or {}
    hi, lo = m.vdd, 0.15
    wl_steps, sae_steps = [], []
    q_steps = [[] for _ in range(16)]
    line_steps = {(i, side): [] for i in range(16) for side in ("bl", "blb")}
    word = 0
    for k, op in enumerate(m.ops):
        f = op.split()
        edge = m.edge(k) / NS
        if f[0] in ("W", "R") and f[1] == "3":
            wl_steps += [((edge + 1.5) * NS, m.vdd), ((edge + fall_ns.get(k, 4.0)) * NS, 0.0)]
        if f[0] == "W" and f[1] == "3":
            new = int(f[2], 16)
            for i in range(16):
                if (new ^ word) >> i & 1 and (k, i) not in stuck:
                    q_steps[i].append(((edge + flip_ns.get((k, i), 3.0)) * NS, new >> i & 1))
            word = new
        if f[0] == "R":
            if k not in no_sae:
                sae_steps += [((edge + 3.5) * NS, m.vdd), ((edge + 12.5) * NS, 0.0)]
            data = int(f[2], 16)
            for i in range(16):
                s = 1e-3 * split_mv.get((k, i), 200.0)
                d = s if data >> i & 1 else -s            # wanted v(bl) - v(blb)
                for side, drop in (("bl", max(0.0, -d)), ("blb", max(0.0, d))):
                    line_steps[(i, side)] += [((edge + 2.5) * NS, m.vdd - drop),
                                              ((edge + 12.5) * NS, m.vdd)]
    cols = {WL: ramp_steps(m.t, 0.0, wl_steps, 0.1 * NS),
            SAE: ramp_steps(m.t, 0.0, sae_steps, 0.1 * NS)}
    for i in range(16):
        cols[CELL.format(i=i, node="q")] = ramp_steps(
            m.t, lo, [(w, hi if b else lo) for w, b in q_steps[i]])
        cols[CELL.format(i=i, node="qb")] = ramp_steps(
            m.t, hi, [(w, lo if b else hi) for w, b in q_steps[i]])
        cols[BL.format(i=i)] = ramp_steps(m.t, m.vdd, line_steps[(i, "bl")])
        cols[BLB.format(i=i)] = ramp_steps(m.t, m.vdd, line_steps[(i, "blb")])
    return cols


def test_flip_margin_and_split_of_a_clean_run(tmp_path):
    m = Macro(OPS)
    r, f = run(tmp_path, m, *FLIP, *SPLIT, extra_cols=array_columns(m))
    assert r.returncode == 0, r.stderr
    assert f["flip_margin_ns"] == pytest.approx(1.0, abs=0.005)   # fall at 4, flip at 3
    assert f["split_mv"] == pytest.approx(200, abs=0.01)
    assert f["access_ns"] == pytest.approx(3.0, abs=0.005)       # the old figures stay


@pytest.mark.parametrize("slow", [(2, 0), (2, 7), (6, 4), (6, 11)])
def test_flip_margin_is_the_latest_flip_against_its_own_wordline(tmp_path, slow):
    m = Macro(OPS)
    # a late flip (3.6 ns) in either write, first or last of the changed bits; the
    # other write's wordline falls early (3.8 ns) but its flips are at 3 ns
    other = 6 if slow[0] == 2 else 2
    cols = array_columns(m, flip_ns={slow: 3.6}, fall_ns={other: 3.8})
    r, f = run(tmp_path, m, *FLIP, extra_cols=cols)
    assert r.returncode == 0, r.stderr
    assert f["flip_margin_ns"] == pytest.approx(0.4, abs=0.005)


def test_a_flip_after_the_wordline_falls_is_a_negative_margin(tmp_path):
    m = Macro(OPS)
    cols = array_columns(m, flip_ns={(6, 9): 4.5})
    r, f = run(tmp_path, m, *FLIP, extra_cols=cols)
    assert r.returncode == 0, r.stderr
    assert f["flip_margin_ns"] == pytest.approx(-0.5, abs=0.005)


def test_a_write_that_does_not_flip_fails(tmp_path):
    m = Macro(OPS)
    cols = array_columns(m, stuck={(6, 5)})           # bit 5 should fall in cycle 6
    r, f = run(tmp_path, m, *FLIP, "--gndh", "gndh",
               extra_cols={**cols, "gndh": 0.15 + 0 * m.t})
    assert r.returncode == 1
    assert "flip_margin_ns" not in f and f["gndh_min_mv"] == pytest.approx(150)
    assert "cycle 6" in r.stderr and "cell 5" in r.stderr


def test_a_cell_that_lost_its_data_before_a_write_fails(tmp_path):
    m = Macro(OPS)
    cols = array_columns(m, stuck={(2, 4)})           # bit 4 never rose, so cycle 6 finds 0
    r, f = run(tmp_path, m, *FLIP, extra_cols=cols)
    assert r.returncode == 1 and "flip_margin_ns" not in f
    assert "cycle 2" in r.stderr and "cycle 6" in r.stderr and "holds 0" in r.stderr


@pytest.mark.parametrize("small", [(3, 0), (3, 15), (7, 0), (7, 15)])
def test_split_is_the_smallest_column_of_the_smallest_read(tmp_path, small):
    m = Macro(OPS)
    other = (5, 15 - small[1])
    cols = array_columns(m, split_mv={small: 95.0, other: 140.0})
    r, f = run(tmp_path, m, *SPLIT, extra_cols=cols)
    assert r.returncode == 0, r.stderr
    assert f["split_mv"] == pytest.approx(95, abs=0.01)


def test_a_split_the_wrong_way_is_negative(tmp_path):
    m = Macro(OPS)
    cols = array_columns(m, split_mv={(5, 9): -30.0})   # read of ff00: bl9 falls instead
    r, f = run(tmp_path, m, *SPLIT, extra_cols=cols)
    assert r.returncode == 0, r.stderr
    assert f["split_mv"] == pytest.approx(-30, abs=0.01)


@pytest.mark.parametrize("case, options, message", [
    ("no_sae", SPLIT, "no rise"),
    ("missing_cell", FLIP, "no column 'v(xdut.xarray.xr3.xc12.qb)'"),
    ("missing_blb", SPLIT, "no column 'v(xdut.blb0)'"),
    ("missing_wl", FLIP, f"no column '{WL}'"),
    ("partial", ["--sae", SAE, "--bl", BL], "--sae, --bl and --blb together"),
    ("partial", ["--row", "3", "--cell", CELL], "--row, --wl and --cell together"),
    ("no_node", ["--row", "3", "--wl", WL, "--cell", "v(xdut.xc{i}.q)"], "{node}"),
])
def test_bad_array_inputs_fail(tmp_path, case, options, message):
    m = Macro(OPS)
    cols = array_columns(m, no_sae={5} if case == "no_sae" else ())
    drop = {"missing_cell": CELL.format(i=12, node="qb"), "missing_blb": BLB.format(i=0),
            "missing_wl": WL}.get(case)
    if drop:
        del cols[drop]
    r, f = run(tmp_path, m, *options, extra_cols=cols)
    assert r.returncode == 2 and message in r.stderr and r.stdout == ""
