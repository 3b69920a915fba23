"""Tests of galram.seqcheck: the sequencer's cycle check and delays at the pins."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from galram import seqcheck, stimulus

ROOT = Path(__file__).resolve().parents[1]
SMOKE = ROOT / "tests" / "cases" / "seq_smoke.ops"
VDD = 1.8


def _pwl(t, changes, edge=0.2e-9):
    """A waveform through (time, level) changes, each a ramp centred on its time."""
    xs, ys = [0.0], [changes[0][1] * VDD] if changes and changes[0][0] <= 0 else [0.0]
    for when, level in changes:
        if when <= 0:
            continue
        xs += [when - edge / 2, when + edge / 2]
        ys += [ys[-1], level * VDD]
    xs.append(t[-1] + 1e-9)
    ys.append(ys[-1])
    return np.interp(t, xs, ys)


def synth(ops, delay_s, swap=None, stuck_low=None):
    """Waves of a sequencer that follows the expected levels with a given delay."""
    t = np.arange(0.0, ops.end_ns * 1e-9 + 1e-9, 0.05e-9)
    half = ops.period_ns / 2 * 1e-9
    clk = []
    for k in range(len(ops.ops)):
        edge = ops.edge_ns(k) * 1e-9
        clk += [(edge, 1), (edge + half, 0)]
    wave = {"time": t, "clk": _pwl(t, clk)}
    levels = seqcheck.expected_levels(ops)
    for name in seqcheck.OUTPUTS:
        ch = []
        for k, lv in enumerate(levels):
            edge = ops.edge_ns(k) * 1e-9
            ch += [(edge + delay_s, lv.high[name]), (edge + half + delay_s, lv.low[name])]
        wave[name] = _pwl(t, ch)
    if stuck_low:
        wave[stuck_low] = np.zeros_like(t)
    if swap:
        x, y = swap
        wave[x], wave[y] = wave[y], wave[x]
    return wave


def test_accepted_cycles_follow_wake_rules():
    # Hand-read from the case's comments: cycles 1-4 wake after reset, 13-16
    # wake after standby, 11-12 standby; accesses land in 5 6 8 9 10 17 18.
    ops = stimulus.read_ops(SMOKE)
    lv = seqcheck.expected_levels(ops)
    assert [k for k, c in enumerate(lv) if c.high["wl_en"]] == [5, 6, 8, 9, 10, 17, 18]
    assert [k for k, c in enumerate(lv) if c.high["wen"]] == [5, 8, 9, 18]
    assert [k for k, c in enumerate(lv) if c.high["ren"]] == [6, 10, 17]
    assert [k for k, c in enumerate(lv) if c.high["ready"]] == list(range(4, 11)) + list(range(16, 20))
    assert all(not c.low["wl_en"] and not c.low["pre_n"] for c in lv)
    assert all(c.low["ren"] == c.high["ren"] and c.low["wen"] == c.high["wen"] for c in lv)
    # a and d hold the last accepted access: 0xa5c3 at word 5 from cycle 5 on
    c5 = lv[5].high
    assert [c5[f"a{i}"] for i in range(4)] == [1, 0, 1, 0]
    assert sum(c5[f"d{i}"] << i for i in range(16)) == 0xA5C3


@pytest.mark.parametrize("delay_ns", [0.8, 1.6])
def test_known_delay(delay_ns):
    ops = stimulus.read_ops(SMOKE)
    r = seqcheck.check(ops, synth(ops, delay_ns * 1e-9))
    assert r["wrong_cycles"] == 0
    assert r["cycles_checked"] == 20
    assert r["t_clk_wl_en_ns"] == pytest.approx(delay_ns, abs=2e-3)
    assert r["t_out_min_ns"] == pytest.approx(delay_ns, abs=2e-3)
    assert r["t_out_max_ns"] == pytest.approx(delay_ns, abs=2e-3)


def test_swapped_enables_are_wrong_cycles():
    ops = stimulus.read_ops(SMOKE)
    r = seqcheck.check(ops, synth(ops, 0.8e-9, swap=("wen", "ren")))
    assert r["wrong_cycles"] == 7  # every accepted access


def test_stuck_wordline_enable():
    ops = stimulus.read_ops(SMOKE)
    with pytest.raises(seqcheck.CheckError):  # nothing left to time
        seqcheck.check(ops, synth(ops, 0.8e-9, stuck_low="wl_en"))


def test_address_bits_swapped():
    ops = stimulus.read_ops(SMOKE)
    r = seqcheck.check(ops, synth(ops, 0.8e-9, swap=("a0", "a1")))
    # a = 0 in cycles 0-4, 5 (0101) in 5-7, 10 (1010) in 8, 15 in 9,
    # 10 in 10-16, 15 in 17, 0 in 18-19: a0 != a1 in 5-8 and 10-16
    assert r["wrong_cycles"] == 4 + 7


def test_late_output_is_unsettled():
    ops = stimulus.read_ops(SMOKE)
    # an output a whole quarter period late has not settled at the sample
    r = seqcheck.check(ops, synth(ops, 7e-9))
    assert r["wrong_cycles"] > 0


def _write(path, wave, names=None):
    names = names or list(wave)
    head = " ".join(n if n == "time" else f"v({n})" for n in names)
    rows = np.column_stack([wave[n] for n in names])
    path.write_text(head + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in r) for r in rows) + "\n")


def test_cli_on_file(tmp_path):
    ops = stimulus.read_ops(SMOKE)
    _write(tmp_path / "w.txt", synth(ops, 0.8e-9))
    res = subprocess.run([sys.executable, "-m", "galram.seqcheck", str(SMOKE), "w.txt"],
                         cwd=ROOT, capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert res.returncode == 0, res.stderr
    assert "wrong_cycles = 0" in res.stdout
    assert "t_clk_wl_en_ns = 0.8" in res.stdout


def test_missing_column_fails(tmp_path):
    ops = stimulus.read_ops(SMOKE)
    wave = synth(ops, 0.8e-9)
    _write(tmp_path / "w.txt", wave, [n for n in wave if n != "d7"])
    with pytest.raises(seqcheck.CheckError, match="d7"):
        seqcheck.check(ops, seqcheck.read_wrdata(tmp_path / "w.txt"))


def test_short_data_fails(tmp_path):
    ops = stimulus.read_ops(SMOKE)
    wave = synth(ops, 0.8e-9)
    keep = wave["time"] < 300e-9
    _write(tmp_path / "w.txt", {n: v[keep] for n, v in wave.items()})
    with pytest.raises(seqcheck.CheckError, match="ends"):
        seqcheck.check(ops, seqcheck.read_wrdata(tmp_path / "w.txt"))


@pytest.mark.parametrize("text", [
    "",
    "time v(clk)\n",
    "time v(clk)\n0 0\n1e-9 zz\n2e-9 0\n",
    "time v(clk)\n0 0\n1e-9 0 5\n2e-9 0\n",
    "time v(clk)\n0 0\n1e-9 nan\n2e-9 0\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    (tmp_path / "w.txt").write_text(text)
    with pytest.raises(seqcheck.CheckError):
        seqcheck.read_wrdata(tmp_path / "w.txt")


def test_cli_missing_file_fails(tmp_path):
    res = subprocess.run([sys.executable, "-m", "galram.seqcheck", str(SMOKE),
                          str(tmp_path / "absent.txt")], cwd=ROOT, capture_output=True, text=True)
    assert res.returncode != 0 and "cannot read" in res.stderr
