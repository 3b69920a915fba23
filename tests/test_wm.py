"""Tests of galram.wm: the bitline voltage at which a slow ramp flips the cell."""

import numpy as np
import pytest

from synth import NS, figures, run_tool, write_wrdata

VDD = 1.8


def ramp(path, v_flip, vdd=VDD, end=-0.3, t_ramp=2000 * NS, flip_back=False,
         start_low=False, kick=False, upset_ns=None):
    """bl ramps from vdd to 'end'; q follows it until bl = v_flip, then the cell
    regenerates in 0.5 ns to q = 0, qb = vdd (a different time grid from the ramp's)."""
    t = np.linspace(0, 5 * NS + t_ramp, 4001)
    bl = np.interp(t, [0, 5 * NS, 5 * NS + t_ramp], [vdd, vdd, end])
    t_flip = 5 * NS + (vdd - v_flip) / (vdd - end) * t_ramp
    x = np.clip((t - t_flip) / (0.5 * NS), 0, 1)
    q = np.where(t < t_flip, vdd - 0.2 * (vdd - bl) / vdd, 0)   # q sags with bl
    q = q * (1 - x)
    qb = 0.05 + (vdd - 0.05) * x
    if flip_back:
        back = t > t_flip + 50 * NS
        q, qb = np.where(back, vdd, q), np.where(back, 0.0, qb)
    if start_low:
        q, qb = qb, q
    if kick:                                   # q under qb for 1 ns at the start, then back
        q = np.where((t > 1 * NS) & (t < 2 * NS), 0.0, q)
    if upset_ns is not None:                   # the cell flips for good at upset_ns
        q = np.where(t > upset_ns * NS, 0.0, q)
        qb = np.where(t > upset_ns * NS, vdd, qb)
    return write_wrdata(path, {"time": t, "bl": bl, "q": q, "qb": qb})


@pytest.mark.parametrize("assist, noassist", [(0.456, 0.421), (0.300, 0.650)])
def test_flip_voltages_and_their_order(tmp_path, assist, noassist):
    a = ramp(tmp_path / "a.txt", assist)
    b = ramp(tmp_path / "b.txt", noassist)
    r = run_tool("galram.wm", a, "--noassist", b)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    # 2.1 V in 2 us over 4001 points: 0.5 mV a point; the crossing is interpolated
    assert f["wm_mv"] == pytest.approx(1e3 * assist, abs=0.6)
    assert f["wm_noassist_mv"] == pytest.approx(1e3 * noassist, abs=0.6)


def test_a_flip_below_ground_is_a_negative_margin(tmp_path):
    r = run_tool("galram.wm", ramp(tmp_path / "a.txt", -0.12))
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["wm_mv"] == pytest.approx(-120, abs=0.6)


def test_a_recovered_dip_before_the_flip_is_not_the_flip(tmp_path):
    r = run_tool("galram.wm", ramp(tmp_path / "a.txt", 0.4, kick=True))
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["wm_mv"] == pytest.approx(400, abs=0.6)


def test_assist_alone_prints_one_figure(tmp_path):
    r = run_tool("galram.wm", ramp(tmp_path / "a.txt", 0.5))
    assert set(figures(r.stdout)) == {"wm_mv"}


@pytest.mark.parametrize("upset_ns", [2.0, 4.9])
def test_an_upset_before_the_ramp_fails(tmp_path, upset_ns):
    # the ramp starts at 5 ns; a flip with bl still at VDD is no write margin
    r = run_tool("galram.wm", ramp(tmp_path / "a.txt", 0.5, upset_ns=upset_ns))
    assert r.returncode == 2 and "before the bitline ramp began" in r.stderr and r.stdout == ""


def test_a_flip_just_after_the_ramp_starts_counts(tmp_path):
    # 5 mV into the ramp (about 5 ns after it starts): a margin of VDD - 5 mV
    r = run_tool("galram.wm", ramp(tmp_path / "a.txt", VDD - 0.005))
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["wm_mv"] == pytest.approx(1e3 * VDD - 5, abs=0.6)


@pytest.mark.parametrize("kind, message", [
    ("noflip", "did not flip"),
    ("back", "not a lasting flip"),
    ("low", "does not start with q above qb"),
])
def test_no_clean_flip_fails(tmp_path, kind, message):
    if kind == "noflip":
        p = ramp(tmp_path / "a.txt", -0.5)           # flips below the ramp's end
    elif kind == "back":
        p = ramp(tmp_path / "a.txt", 0.5, flip_back=True)
    else:
        p = ramp(tmp_path / "a.txt", 0.5, start_low=True)
    r = run_tool("galram.wm", p)
    assert r.returncode == 2 and message in r.stderr and r.stdout == ""


def test_missing_or_garbled_file_or_column_fails(tmp_path):
    a = ramp(tmp_path / "a.txt", 0.5)
    r = run_tool("galram.wm", a, "--noassist", tmp_path / "none.txt")
    assert r.returncode == 2 and "no such file" in r.stderr and r.stdout == ""
    g = tmp_path / "g.txt"
    g.write_text(a.read_text()[:3000] + "\n 1.0e-9 1.2\n")
    r = run_tool("galram.wm", g)
    assert r.returncode == 2 and "fields" in r.stderr
    r = run_tool("galram.wm", a, "--q", "v(xcell.q)")
    assert r.returncode == 2 and "no column 'v(xcell.q)'" in r.stderr
