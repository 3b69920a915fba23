"""Tests of galram.pattern: wrong read bits, q changes across writes, q margin."""

import numpy as np
import pytest

from synth import NS, Macro, figures, run_tool

OPS = ["RST", "W 0 a5c3", "W 1 1234", "R 0 a5c3", "W 2 ffff", "R 1 1234", "N",
       "R 2 ffff", "S", "R 0 a5c3"]
# reads: cycles 3, 5, 7, 9; cycles after the first read that must leave q alone: 4, 6, 8


def run(tmp_path, m, *extra, env=None):
    ops, wave = m.write(tmp_path)
    r = run_tool("galram.pattern", ops, wave, *extra, env=env)
    return r, figures(r.stdout)


def test_clean_run(tmp_path):
    r, f = run(tmp_path, Macro(OPS), "--vdd", "1.8")
    assert r.returncode == 0, r.stderr
    assert f == {"errors": 0, "bits_checked": 64, "q_changes_in_writes": 0,
                 # q levels 0.1 and 1.75 V: the high side is nearer vdd/2 (850 mV)
                 "q_margin_mv": pytest.approx(800, abs=0.01)}



def test_waiting_cycles_before_the_first_access(tmp_path):
    # the reset and a wait at 5 ns, then the same accesses at 25 ns; one bit of
    # the read in cycle 6 (1234) is left at its old level
    ops = ["RST", "N"] + OPS[1:]
    m = Macro(ops, wait_ns=5)
    assert m.edge(2) == 25 * NS and m.edge(3) == 50 * NS
    r, f = run(tmp_path, m, "--vdd", "1.8")
    assert r.returncode == 0, r.stderr
    assert f["errors"] == 0 and f["bits_checked"] == 64 and f["q_changes_in_writes"] == 0
    m.skip.add((6, 4))
    r, f = run(tmp_path, m, "--vdd", "1.8")
    assert f["errors"] == 1 and "cycle 6" in r.stderr and "q4" in r.stderr

def test_one_wrong_bit_and_one_write_glitch(tmp_path):
    m = Macro(OPS)
    m.skip.add((5, 4))                         # read of 1234 leaves q4 at its old 0
    m.glitches.append((9, 15 + 4 * 25 + 6, 15 + 4 * 25 + 7))   # q9 flips 1 ns in cycle 4 (W)
    r, f = run(tmp_path, m, "--vdd", "1.8")
    assert r.returncode == 0, r.stderr
    assert f["errors"] == 2 and f["q_changes_in_writes"] == 1 and f["bits_checked"] == 64
    assert f["q_margin_mv"] == pytest.approx(-800, abs=0.01)   # the wrong bit, on the wrong side
    assert "cycle 5" in r.stderr and "q4" in r.stderr and "cycle 4" in r.stderr and "q9" in r.stderr


def test_glitches_before_the_first_read_or_inside_a_read_are_not_write_changes(tmp_path):
    m = Macro(OPS)
    m.glitches.append((3, 15 + 1 * 25 + 6, 15 + 1 * 25 + 7))   # cycle 1 (W), before any read
    m.glitches.append((3, 15 + 5 * 25 + 10, 15 + 5 * 25 + 11))  # cycle 5 (R), settles again
    r, f = run(tmp_path, m, "--vdd", "1.8")
    assert f["errors"] == 0 and f["q_changes_in_writes"] == 0


def test_glitch_in_standby_and_noop_cycles_counts_once_per_bit(tmp_path):
    m = Macro(OPS)
    for cycle in (6, 8):                                        # N and S
        a = 15 + cycle * 25
        m.glitches += [(12, a + 2, a + 3), (12, a + 5, a + 6)]  # two dips of one bit: one change
    r, f = run(tmp_path, m, "--vdd", "1.8")
    assert f["q_changes_in_writes"] == 2 and f["errors"] == 2


@pytest.mark.parametrize("delay_ns, wrong", [(24.3, 0), (24.7, 4)])
def test_strobe_is_half_a_ns_before_the_next_edge(tmp_path, delay_ns, wrong):
    # the read of 1234 in cycle 5 follows a5c3: a5c3 ^ 1234 = b7f7, so bits 0, 1, 2
    # and 4 change; arriving 24.7 ns after the edge they miss the strobe at 24.5 ns
    m = Macro(OPS)
    for i in (0, 1, 2, 4):                     # 4 of the changing bits arrive late
        m.delays[(5, i)] = delay_ns
    r, f = run(tmp_path, m, "--vdd", "1.8")
    assert f["errors"] == wrong
    # data that arrive after the next edge also change q in cycle 6 (N)
    assert f["q_changes_in_writes"] == 0


@pytest.mark.parametrize("early, late", [(1.2, 1.3), (1.3, 1.2)])
def test_worst_margin_early_and_late(tmp_path, early, late):
    # bit 0 reads 1 in cycles 3 and 9; each holds a weak level at its strobe
    m = Macro(OPS)
    m.weak += [(3, 0, early), (9, 0, late), (5, 3, 0.55)]   # and a weak 0: 350 mV
    r, f = run(tmp_path, m, "--vdd", "1.8")
    assert f["errors"] == 0
    assert f["q_margin_mv"] == pytest.approx(300, abs=0.01)


def test_columns_in_any_order_and_vdd_from_signoff(tmp_path):
    m = Macro(OPS)
    order = [f"v(q{i})" for i in range(15, -1, -1)] + ["v(clk)"]
    ops, wave = m.write(tmp_path, order=order)
    r = run_tool("galram.pattern", ops, wave, env={"SIGNOFF_VDD": "1.8"})
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["errors"] == 0


@pytest.mark.parametrize("case, message", [
    ("no_ops", "no such file"),
    ("bad_ops", "unknown op"),
    ("no_column", "no column 'v(q7)'"),
    ("short", "data end"),
    ("shifted_clock", "no rising clk edge"),
    ("no_vdd", "no supply"),
])
def test_bad_inputs_fail(tmp_path, case, message):
    m = Macro(OPS, tail_ns=20 if case == "short" else None)
    if case == "shifted_clock":
        m.first = 27.5                      # the clock runs half a period off the ops file
    ops, wave = m.write(tmp_path)
    if case == "shifted_clock":
        ops.write_text(ops.read_text().replace("first_edge_ns 27.5", "first_edge_ns 15"))
    if case == "no_ops":
        ops = tmp_path / "none.ops"
    if case == "bad_ops":
        ops.write_text(ops.read_text().replace("W 2 ffff", "X 2 ffff"))
    if case == "no_column":
        wave.write_text(wave.read_text().replace("v(q7)", "v(q77)"))
    args = [ops, wave] + ([] if case == "no_vdd" else ["--vdd", "1.8"])
    r = run_tool("galram.pattern", *args)
    assert r.returncode == 2 and message in r.stderr and r.stdout == ""


def test_ops_file_without_reads_fails(tmp_path):
    ops, wave = Macro(["RST", "W 0 0001", "N"]).write(tmp_path)
    r = run_tool("galram.pattern", ops, wave, "--vdd", "1.8")
    assert r.returncode == 2 and "no read" in r.stderr


@pytest.mark.parametrize("low_first", [True, False])
def test_gndh_extremes_from_the_first_access(tmp_path, low_first):
    # the first access is cycle 1 (edge at 40 ns); an excursion before it is ignored
    m = Macro(OPS)
    g = np.full_like(m.t, 0.150)
    g[m.t < 30 * NS] = 0.400
    dip, peak = (0.120, 0.185) if low_first else (0.185, 0.120)
    g[(m.t > 100 * NS) & (m.t < 101 * NS)] = dip
    g[(m.t > 200 * NS) & (m.t < 201 * NS)] = peak
    ops, wave = m.write(tmp_path, extra={"v(xdut.gndh)": g})
    r = run_tool("galram.pattern", ops, wave, "--vdd", "1.8", "--gndh", "v(xdut.gndh)")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["gndh_min_mv"] == pytest.approx(120, abs=0.01)
    assert f["gndh_max_mv"] == pytest.approx(185, abs=0.01)
    assert f["errors"] == 0


def test_gndh_column_missing_fails(tmp_path):
    ops, wave = Macro(OPS).write(tmp_path)
    r = run_tool("galram.pattern", ops, wave, "--vdd", "1.8", "--gndh", "v(xdut.gndh)")
    assert r.returncode == 2 and "v(xdut.gndh)" in r.stderr
