"""Tests of galram.stimulus: ops files to d_source vector files."""

import subprocess
import sys
from pathlib import Path

import pytest

from galram import stimulus

ROOT = Path(__file__).resolve().parents[1]

TINY = """\
# a tiny case
period_ns 10
first_edge_ns 5     # inputs of cycle 0 at t = 0
RST
W 3 a5c3            # write
R 3 A5C3
"""


def _bits(clk, rst_n, ce, we, stby, addr, din):
    cols = f"{clk}{rst_n}{ce}{we}{stby}{addr:04b}{din:016b}"
    return " ".join(f"{c}s" for c in cols)


# Hand-written from the format: cycle k's inputs at 5 + 10 k - 5 ns, its rising
# edge at 5 + 10 k ns, the last falling edge at 30 ns; the RST inputs at t = 0
# replace the power-up row; addr and din are kept by R.
TINY_ROWS = [
    ("0.000000000e+00", _bits(0, 0, 0, 0, 0, 0, 0)),
    ("5.000000000e-09", _bits(1, 0, 0, 0, 0, 0, 0)),
    ("1.000000000e-08", _bits(0, 1, 1, 1, 0, 3, 0xA5C3)),
    ("1.500000000e-08", _bits(1, 1, 1, 1, 0, 3, 0xA5C3)),
    ("2.000000000e-08", _bits(0, 1, 1, 0, 0, 3, 0xA5C3)),
    ("2.500000000e-08", _bits(1, 1, 1, 0, 0, 3, 0xA5C3)),
    ("3.000000000e-08", _bits(0, 1, 1, 0, 0, 3, 0xA5C3)),
]


def _data_rows(text):
    return [tuple(line.split(" ", 1)) for line in text.splitlines()
            if line and not line.startswith("*")]


def test_tiny_vector_file():
    ops = stimulus.parse_ops(TINY)
    assert ops.period_ns == 10 and ops.first_edge_ns == 5
    assert [op.kind for op in ops.ops] == ["RST", "W", "R"]
    assert ops.ops[1].addr == 3 and ops.ops[1].data == 0xA5C3
    assert ops.ops[2].data == 0xA5C3
    assert ops.end_ns == 35
    assert _data_rows(stimulus.dsrc_text(ops)) == TINY_ROWS


def test_reset_gets_a_falling_edge():
    # With the first edge later than half a period, rst_n starts high and the
    # RST op pulls it low: a real falling edge for the asynchronous reset.
    ops = stimulus.parse_ops("period_ns 25\nfirst_edge_ns 15\nRST\nN\n")
    ev = stimulus.dsrc_events(ops)
    assert ev[0] == (0.0, [0, 1] + [0] * 23)
    assert ev[1][0] == pytest.approx(2.5) and ev[1][1][1] == 0
    rising = [t for (t, b), (_, p) in zip(ev[1:], ev) if b[0] == 1 and p[0] == 0]
    assert rising == pytest.approx([15.0, 40.0])


def test_standby_and_idle_levels():
    ops = stimulus.parse_ops("period_ns 20\nfirst_edge_ns 10\nRST\nW 15 ffff\nS\nN\n")
    lv = stimulus.input_levels(ops)
    assert lv[1] == dict(rst_n=1, ce=1, we=1, stby=0, addr=15, din=0xFFFF)
    assert lv[2] == dict(rst_n=1, ce=0, we=0, stby=1, addr=15, din=0xFFFF)
    assert lv[3] == dict(rst_n=1, ce=0, we=0, stby=0, addr=15, din=0xFFFF)


def test_a_reset_in_standby_holds_stby_high_from_t_zero():
    # With the first edge half a period in, the RS inputs replace the power-up
    # row at t = 0, so the operating point sees stby high and rst_n low.
    ops = stimulus.parse_ops("period_ns 20\nfirst_edge_ns 10\nRS\nS\nN\n")
    lv = stimulus.input_levels(ops)
    assert lv[0] == dict(rst_n=0, ce=0, we=0, stby=1, addr=0, din=0)
    assert lv[1]["stby"] == 1 and lv[1]["rst_n"] == 1
    assert lv[2]["stby"] == 0
    ev = stimulus.dsrc_events(ops)
    assert ev[0] == (0.0, [0, 0, 0, 0, 1] + [0] * 20)
    falls = [t for (t, b), (_, p) in zip(ev[1:], ev) if b[4] == 0 and p[4] == 1]
    assert falls == pytest.approx([40.0])


def test_cli_writes_file(tmp_path):
    src = tmp_path / "tiny.ops"
    src.write_text(TINY)
    out = tmp_path / "sub" / "tiny.dsrc"
    res = subprocess.run([sys.executable, "-m", "galram.stimulus", str(src), str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    assert _data_rows(out.read_text()) == TINY_ROWS


WAIT = """\
period_ns 10
first_edge_ns 5
wait_period_ns 4    # the reset and the wait before the first access
RST
N
W 3 a5c3
R 3 a5c3
"""

# Hand-written from the format: cycles 0 and 1 (before the first access) last
# 4 ns, so the edges are at 5, 9, 13 and 23 ns; each cycle's inputs come with the
# falling edge before it, half of the previous cycle's period earlier (3, 7, 11
# and 18 ns), and the last falling edge is at 28 ns.
WAIT_ROWS = [
    ("0.000000000e+00", _bits(0, 1, 0, 0, 0, 0, 0)),
    ("3.000000000e-09", _bits(0, 0, 0, 0, 0, 0, 0)),
    ("5.000000000e-09", _bits(1, 0, 0, 0, 0, 0, 0)),
    ("7.000000000e-09", _bits(0, 1, 0, 0, 0, 0, 0)),
    ("9.000000000e-09", _bits(1, 1, 0, 0, 0, 0, 0)),
    ("1.100000000e-08", _bits(0, 1, 1, 1, 0, 3, 0xA5C3)),
    ("1.300000000e-08", _bits(1, 1, 1, 1, 0, 3, 0xA5C3)),
    ("1.800000000e-08", _bits(0, 1, 1, 0, 0, 3, 0xA5C3)),
    ("2.300000000e-08", _bits(1, 1, 1, 0, 0, 3, 0xA5C3)),
    ("2.800000000e-08", _bits(0, 1, 1, 0, 0, 3, 0xA5C3)),
]


def test_waiting_cycles_take_the_waiting_period():
    ops = stimulus.parse_ops(WAIT)
    assert ops.wait_period_ns == 4 and ops.first_access == 2
    assert [ops.period_of(k) for k in range(4)] == [4, 4, 10, 10]
    assert [ops.edge_ns(k) for k in range(4)] == [5, 9, 13, 23]
    assert [ops.input_ns(k) for k in range(4)] == [3, 7, 11, 18]
    assert ops.end_ns == 33
    assert _data_rows(stimulus.dsrc_text(ops)) == WAIT_ROWS


def test_without_an_access_every_cycle_is_a_waiting_cycle():
    ops = stimulus.parse_ops("period_ns 10\nfirst_edge_ns 5\nwait_period_ns 4\nRST\nN\nN\n")
    assert ops.first_access == 3 and ops.end_ns == 17


def test_first_edge_is_held_to_half_the_first_cycle():
    # 3 ns is too early for a 10 ns first cycle, and enough for a 4 ns waiting cycle
    with pytest.raises(stimulus.OpsError):
        stimulus.parse_ops("period_ns 10\nfirst_edge_ns 3\nRST\n")
    assert stimulus.parse_ops("period_ns 10\nfirst_edge_ns 3\nwait_period_ns 4\nRST\n").edge_ns(1) == 7


GARBLED = {
    "bad hex": "period_ns 25\nfirst_edge_ns 15\nRST\nW 3 g5c3\n",
    "hex too long": "period_ns 25\nfirst_edge_ns 15\nRST\nW 3 1a5c3\n",
    "address out of range": "period_ns 25\nfirst_edge_ns 15\nRST\nR 16 0000\n",
    "negative address": "period_ns 25\nfirst_edge_ns 15\nRST\nR -1 0000\n",
    "hex address": "period_ns 25\nfirst_edge_ns 15\nRST\nW a 0000\n",
    "missing data": "period_ns 25\nfirst_edge_ns 15\nRST\nW 3\n",
    "extra operand": "period_ns 25\nfirst_edge_ns 15\nRST\nN 3\n",
    "unknown op": "period_ns 25\nfirst_edge_ns 15\nRST\nX 3 0000\n",
    "lower-case op": "period_ns 25\nfirst_edge_ns 15\nRST\nw 3 0000\n",
    "operand on a reset in standby": "period_ns 25\nfirst_edge_ns 15\nRS 1\n",
    "no header": "RST\nW 3 0000\n",
    "headers swapped": "first_edge_ns 15\nperiod_ns 25\nRST\n",
    "bad period": "period_ns fast\nfirst_edge_ns 15\nRST\n",
    "zero period": "period_ns 0\nfirst_edge_ns 15\nRST\n",
    "first edge too early": "period_ns 25\nfirst_edge_ns 12\nRST\n",
    "no ops": "period_ns 25\nfirst_edge_ns 15\n# nothing\n",
    "no reset first": "period_ns 25\nfirst_edge_ns 15\nW 3 0000\n",
    "empty": "",
    "waiting period above the period": "period_ns 10\nfirst_edge_ns 15\nwait_period_ns 12\nRST\n",
    "zero waiting period": "period_ns 10\nfirst_edge_ns 15\nwait_period_ns 0\nRST\n",
    "waiting period after an op": "period_ns 10\nfirst_edge_ns 15\nRST\nwait_period_ns 4\n",
    "waiting period twice": "period_ns 10\nfirst_edge_ns 15\nwait_period_ns 4\nwait_period_ns 4\nRST\n",
    "waiting period without a number": "period_ns 10\nfirst_edge_ns 15\nwait_period_ns\nRST\n",
    "first edge too early for the waiting period": "period_ns 10\nfirst_edge_ns 1\nwait_period_ns 4\nRST\n",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_fails(case):
    with pytest.raises(stimulus.OpsError):
        stimulus.parse_ops(GARBLED[case])


def test_garbled_cli_fails_and_writes_nothing(tmp_path):
    src = tmp_path / "bad.ops"
    src.write_text("period_ns 25\nfirst_edge_ns 15\nRST\nW 3 zz\n")
    out = tmp_path / "bad.dsrc"
    res = subprocess.run([sys.executable, "-m", "galram.stimulus", str(src), str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    assert res.returncode != 0
    assert "bad.ops:4" in res.stderr and "hex" in res.stderr
    assert not out.exists()


def test_missing_file_fails(tmp_path):
    with pytest.raises(stimulus.OpsError):
        stimulus.read_ops(tmp_path / "absent.ops")


# The array's initial contents: 'init' lines before the first op.
INIT = """\
period_ns 25
first_edge_ns 15
init 2 8001
init 15 0004
RST
R 2 8001
"""


def _held_nodes(text):
    """Node of every switch that ties a node to the initial-state rail."""
    return [ln.split()[1] for ln in text.splitlines() if ln.startswith("sinit_")]


def test_init_words_and_held_nodes():
    ops = stimulus.parse_ops(INIT)
    assert ops.init[2] == 0x8001 and ops.init[15] == 0x0004
    assert sum(1 for w in ops.init if w) == 2
    text = stimulus.ic_text(ops)
    held = _held_nodes(text)
    # bit 15 and bit 0 of word 2 hold 1: q is held; bit 1 holds 0: qb is held;
    # the node at 0 is never held (it sits at gndh); the names are the extracted
    # array's, where xr2/xc15/q becomes xr2_xc15_q
    assert "xdut.xarray.xr2_xc15_q" in held
    assert "xdut.xarray.xr2_xc0_q" in held
    assert "xdut.xarray.xr2_xc1_qb" in held
    assert "xdut.xarray.xr2_xc1_q" not in held and "xdut.xarray.xr2_xc15_qb" not in held
    assert "xdut.xarray.xr15_xc2_q" in held
    assert "xdut.xarray.xr15_xc3_qb" in held
    # one node for every cell, none twice
    cells = [n for n in held if n.startswith("xdut.xarray.")]
    assert len(cells) == 16 * 16 and len(set(cells)) == 16 * 16
    assert {n.rsplit("_", 1)[0] for n in cells} == {
        f"xdut.xarray.xr{w}_xc{b}" for w in range(16) for b in range(16)}
    # and every sense amplifier's output keeper, q at 0 (holdb high)
    assert [n for n in held if n.startswith("xdut.xsa.")] == [
        f"xdut.xsa.xs{bit}_holdb" for bit in range(16)]
    assert len(held) == 16 * 16 + 16
    # gndh only a starting guess for the operating point; no .ic anywhere
    assert ".nodeset v(xdut.gndh)=0.15" in text
    assert not any(ln.startswith(".ic") for ln in text.splitlines())


def test_held_nodes_go_to_the_rail_and_are_released():
    text = stimulus.ic_text(stimulus.parse_ops(INIT))
    lines = text.splitlines()
    # every switch ties its node to the vdd rail under the release control
    for ln in lines:
        if ln.startswith("sinit_"):
            assert ln.split()[2:] == ["init_rail", "init_release", "0", "init_switch"]
    assert "vinit_rail init_rail 0 {vdd}" in lines
    # the control is high (closed) at t = 0 and low (open) from 20 ps on,
    # across the switch threshold
    release = next(ln for ln in lines if ln.startswith("vinit_release "))
    points = release[release.index("pwl(") + 4:release.rindex(")")].split()
    times = [float(t.replace("p", "e-12")) for t in points[0::2]]
    levels = [float(v) for v in points[1::2]]
    model = next(ln for ln in lines if ln.startswith(".model init_switch sw"))
    vt = float(model.split("vt=")[1].split()[0])
    assert times[0] == 0 and levels[0] > vt
    assert levels[-1] < vt and 0 < times[-1] <= 1e-10
    assert "ron=1 " in model and "roff=1e15" in model


@pytest.mark.parametrize("bad", [
    INIT.replace("init 15 0004", "init 2 0004"),          # word given twice
    INIT.replace("init 15 0004", "init 16 0004"),         # address out of range
    INIT.replace("init 15 0004", "init 15 00g4"),         # not hex
    INIT.replace("init 15 0004\nRST", "RST\ninit 15 0004"),  # after the first op
    INIT.replace("init 15 0004", "init 15"),              # no data
])
def test_init_garbled_fails(bad):
    with pytest.raises(stimulus.OpsError):
        stimulus.parse_ops(bad)

