"""Ops files to XSPICE d_source vector files for the whole-macro decks.

An ops file lists one macro cycle a line:

    # comment lines and blank lines are ignored; '#' starts a comment anywhere
    period_ns 25          # clock period
    first_edge_ns 15      # time of the first rising clk edge (cycle 0); >= period/2
    wait_period_ns 5      # optional: the period of the cycles before the first access
    RST                   # a cycle with rst_n low (ce low)
    RS                    # a cycle with rst_n low in standby (stby high, ce low)
    N                     # a cycle with no access (ce low)
    S                     # a cycle in standby (stby high, ce low)
    W 3 a5c3              # write word 3 (decimal 0-15) with hex data
    R 3 a5c3              # read word 3; the expected data is hex

Before the first op, lines 'init ADDR HEX' give the array's contents at t = 0
(the whole-macro decks start the cells from .ic states); a word without one
starts at 0. After the header lines, the k-th op line is cycle k. Cycle k lasts one
period from its rising clk edge to the next, so its edge is at first_edge_ns plus
the periods of the cycles before it; with wait_period_ns, the cycles before the
first access (the reset and the sequencer's wake count, in which the macro sits
idle) take that shorter period, and every cycle from the first W or R on takes
period_ns. The inputs of cycle k are applied at the falling edge before it, half
the period of cycle k - 1 earlier. addr and din keep their last
value in cycles that do not set them (N, S, RST, and din in R). The first op
must be RST or RS: the sequencer has no defined state before a reset. A deck
that starts with RS and first_edge_ns = period_ns / 2 has stby high at t = 0,
so its operating point is the settled standby.

The d_source file carries 25 columns after the time, in the order of the
sequencer's d_cosim input vector, highest bit first:

    clk rst_n ce we stby addr[3] .. addr[0] din[15] .. din[0]

clk is low from t = 0 to the first rising edge and is high for the first half of
each cycle.
At t = 0 every input is low but rst_n, so that the first op (RST) gives the
asynchronous reset a falling edge, which event-driven simulators need (with
first_edge_ns = period_ns / 2 the RST inputs are already there at t = 0). The file ends
with the falling clk edge of the last cycle; a deck runs to end_ns, the end
of the last cycle, which the file's header states.

With a third argument the array's initial state is also written as an
include for a deck whose macro instance is xdut. The node of every cell that
holds a 1 (q, the bl side, for a 1 bit; qb for a 0 bit), and each sense
amplifier's output keeper at holdb (q starts at 0), is tied to a rail at {vdd}
through a switch that is closed at the operating point and opens at 15 ps, so
the transient starts from these states and then runs free, as with .ic. We use
switches, not .ic: ngspice re-imposes every .ic node on every operating-point
iteration by searching the whole matrix for it, which made each iteration about
30 times dearer, and the cold corners' operating points need hundreds of
iterations (docs/failures.md). A switch costs what a resistor costs and, unlike
a .nodeset, holds through gmin stepping. The node that holds a 0
is left free: it sits at gndh, not at 0 V (a 0 V clamp on 256 of them pulled
gndh to 0 V). gndh gets a .nodeset at 150 mV, a starting guess: the operating
point then finds the regulator's own level.

Usage: python3 -m galram.stimulus OPS_FILE DSRC_FILE [IC_FILE]
"""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

N_WORDS = 16
N_BITS = 16

# Column order of the d_source file (and of the d_cosim input vector).
COLUMNS = (["clk", "rst_n", "ce", "we", "stby"]
           + [f"addr{i}" for i in range(3, -1, -1)]
           + [f"din{i}" for i in range(N_BITS - 1, -1, -1)])

_HEX = re.compile(r"[0-9a-fA-F]{1,4}")
_DEC = re.compile(r"[0-9]{1,2}")


class OpsError(ValueError):
    """A malformed ops file."""


@dataclass(frozen=True)
class Op:
    kind: str          # RST N S W R
    addr: int | None   # W, R
    data: int | None   # W: written data; R: expected data
    line: int          # line number in the ops file


@dataclass(frozen=True)
class Ops:
    period_ns: float
    first_edge_ns: float
    ops: tuple[Op, ...]
    init: tuple[int, ...] = (0,) * N_WORDS   # array contents at t = 0
    wait_period_ns: float | None = None      # period of the cycles before the first access

    @property
    def first_access(self) -> int:
        """Index of the first W or R cycle (the number of cycles if there is none)."""
        for k, op in enumerate(self.ops):
            if op.kind in ("W", "R"):
                return k
        return len(self.ops)

    def period_of(self, k: int) -> float:
        """Period of cycle k, from its rising edge to the next."""
        if self.wait_period_ns is not None and k < self.first_access:
            return self.wait_period_ns
        return self.period_ns

    def edge_ns(self, k: int) -> float:
        """Time of the rising clk edge of cycle k."""
        if self.wait_period_ns is None:
            return self.first_edge_ns + k * self.period_ns
        n_wait = min(k, self.first_access)
        return self.first_edge_ns + n_wait * self.wait_period_ns + (k - n_wait) * self.period_ns

    def input_ns(self, k: int) -> float:
        """Time at which cycle k's inputs are applied: the falling edge before it."""
        return self.edge_ns(k) - self.period_of(max(k - 1, 0)) / 2

    @property
    def end_ns(self) -> float:
        """End of the last cycle (its next rising edge)."""
        return self.edge_ns(len(self.ops))


def _number(text: str, what: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise OpsError(f"{where}: {what} must be a number, not '{text}'") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise OpsError(f"{where}: {what} must be finite, not '{text}'")
    return value


def _addr_data(tok: list[str], kind: str, body: str, where: str) -> tuple[int, int]:
    """The address and hex data of a 'W', 'R' or 'init' line."""
    if len(tok) != 3:
        raise OpsError(f"{where}: expected '{kind} ADDR HEXDATA', got '{body}'")
    if not _DEC.fullmatch(tok[1]) or int(tok[1]) >= N_WORDS:
        raise OpsError(f"{where}: address must be decimal 0-{N_WORDS - 1}, "
                       f"got '{tok[1]}'")
    if not _HEX.fullmatch(tok[2]):
        raise OpsError(f"{where}: data must be 1-4 hex digits, got '{tok[2]}'")
    return int(tok[1]), int(tok[2], 16)


def parse_ops(text: str, name: str = "<ops>") -> Ops:
    """Parse the text of an ops file; raise OpsError on any malformed line."""
    header: dict[str, float] = {}
    ops: list[Op] = []
    init = [0] * N_WORDS
    seen_init: set[int] = set()
    for lineno, raw in enumerate(text.splitlines(), start=1):
        body = raw.split("#", 1)[0].strip()
        if not body:
            continue
        where = f"{name}:{lineno}"
        tok = body.split()
        if len(header) < 2:
            want = "period_ns" if not header else "first_edge_ns"
            if tok[0] != want or len(tok) != 2:
                raise OpsError(f"{where}: expected '{want} NUMBER', got '{body}'")
            header[want] = _number(tok[1], want, where)
            continue
        kind = tok[0]
        if kind == "wait_period_ns":
            if ops or seen_init or "wait_period_ns" in header:
                raise OpsError(f"{where}: 'wait_period_ns' must follow first_edge_ns, once")
            if len(tok) != 2:
                raise OpsError(f"{where}: expected 'wait_period_ns NUMBER', got '{body}'")
            header[kind] = _number(tok[1], kind, where)
            continue
        if kind == "init":
            if ops:
                raise OpsError(f"{where}: 'init' lines must come before the first op")
            addr, data = _addr_data(tok, "init", body, where)
            if addr in seen_init:
                raise OpsError(f"{where}: word {addr} has two 'init' lines")
            seen_init.add(addr)
            init[addr] = data
        elif kind in ("RST", "RS", "N", "S"):
            if len(tok) != 1:
                raise OpsError(f"{where}: '{kind}' takes no operands, got '{body}'")
            ops.append(Op(kind, None, None, lineno))
        elif kind in ("W", "R"):
            addr, data = _addr_data(tok, kind, body, where)
            ops.append(Op(kind, addr, data, lineno))
        else:
            raise OpsError(f"{where}: unknown op '{kind}' (RST RS N S W R)")
    if len(header) < 2:
        raise OpsError(f"{name}: missing header (period_ns, first_edge_ns)")
    period, first = header["period_ns"], header["first_edge_ns"]
    wait = header.get("wait_period_ns")
    if period <= 0:
        raise OpsError(f"{name}: period_ns must be positive, got {period:g}")
    if wait is not None and not 0 < wait <= period:
        raise OpsError(f"{name}: wait_period_ns must be above 0 and at most period_ns "
                       f"({period:g}), got {wait:g}")
    if not ops:
        raise OpsError(f"{name}: no op lines")
    if ops[0].kind not in ("RST", "RS"):
        raise OpsError(f"{name}:{ops[0].line}: the first op must be RST or RS "
                       f"(the sequencer is undefined before a reset), got '{ops[0].kind}'")
    # the first op is a reset, so the first cycle takes the waiting period if one is set
    first_period = wait if wait is not None else period
    if first < first_period / 2:
        raise OpsError(f"{name}: first_edge_ns ({first:g}) must be >= half the first "
                       f"cycle's period ({first_period / 2:g})")
    return Ops(period, first, tuple(ops), tuple(init), wait)


def read_ops(path: str | Path) -> Ops:
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise OpsError(f"{path}: cannot read: {exc}") from None
    return parse_ops(text, str(path))


def input_levels(ops: Ops) -> list[dict[str, int]]:
    """Sequencer input levels applied for each cycle (before its rising edge)."""
    addr, din = 0, 0
    levels = []
    for op in ops.ops:
        rst_n, ce, we, stby = 1, 0, 0, 0
        if op.kind == "RST":
            rst_n = 0
        elif op.kind == "RS":
            rst_n, stby = 0, 1
        elif op.kind == "S":
            stby = 1
        elif op.kind == "W":
            ce, we, addr, din = 1, 1, op.addr, op.data
        elif op.kind == "R":
            ce, addr = 1, op.addr
        levels.append(dict(rst_n=rst_n, ce=ce, we=we, stby=stby, addr=addr, din=din))
    return levels


def _row(clk: int, lv: dict[str, int]) -> list[int]:
    bits = [clk, lv["rst_n"], lv["ce"], lv["we"], lv["stby"]]
    bits += [(lv["addr"] >> i) & 1 for i in range(3, -1, -1)]
    bits += [(lv["din"] >> i) & 1 for i in range(N_BITS - 1, -1, -1)]
    return bits


def dsrc_events(ops: Ops) -> list[tuple[float, list[int]]]:
    """(time_ns, column values) at each change, first at t = 0."""
    idle = dict(rst_n=1, ce=0, we=0, stby=0, addr=0, din=0)
    events: list[tuple[float, list[int]]] = [(0.0, _row(0, idle))]

    def put(t: float, bits: list[int]) -> None:
        if bits == events[-1][1]:
            return
        if abs(t - events[-1][0]) < 1e-9:
            events[-1] = (events[-1][0], bits)
        else:
            events.append((t, bits))

    lv = idle
    for k, lv in enumerate(input_levels(ops)):
        put(ops.input_ns(k), _row(0, lv))  # inputs with the falling edge before
        put(ops.edge_ns(k), _row(1, lv))   # rising edge of cycle k
    last = len(ops.ops) - 1
    put(ops.edge_ns(last) + ops.period_of(last) / 2, _row(0, lv))  # last falling edge
    return events


def dsrc_text(ops: Ops, source: str = "") -> str:
    lines = [
        "* galram sequencer stimulus: XSPICE d_source vector file",
        f"* from {source}" if source else "* from an ops file",
        f"* period_ns {ops.period_ns:g} first_edge_ns {ops.first_edge_ns:g} "
        + (f"wait_period_ns {ops.wait_period_ns:g} " if ops.wait_period_ns is not None else "")
        + f"cycles {len(ops.ops)} end_ns {ops.end_ns:g}",
        "* columns: time_s " + " ".join(COLUMNS),
    ]
    for t_ns, bits in dsrc_events(ops):
        lines.append(f"{t_ns * 1e-9:.9e} " + " ".join(f"{b}s" for b in bits))
    return "\n".join(lines) + "\n"


def ic_text(ops: Ops, source: str = "") -> str:
    """The initial state (array contents, output keepers) for the macro instance xdut."""
    lines = ["* galram initial state for a deck whose macro is xdut",
             f"* from {source}" if source else "* from an ops file",
             "* written by galram/stimulus.py; cell q (bl side) holds the data bit",
             "* gndh: a starting guess for the operating point (the regulator sets it)",
             ".nodeset v(xdut.gndh)=0.15",
             "* each node that holds a 1 is tied to the rail until 15 ps",
             "vinit_rail init_rail 0 {vdd}",
             "vinit_release init_release 0 pwl(0 1 10p 1 20p 0)",
             ".model init_switch sw vt=0.5 vh=0 ron=1 roff=1e15"]
    for word, data in enumerate(ops.init):
        for bit in range(N_BITS):
            node = "q" if (data >> bit) & 1 else "qb"
            lines.append(f"sinit_r{word}_b{bit} xdut.xarray.xr{word}_xc{bit}_{node} "
                         "init_rail init_release 0 init_switch")
    lines.append("* each sense amplifier's output keeper: holdb high, so q starts at 0")
    for bit in range(N_BITS):
        lines.append(f"sinit_sa{bit} xdut.xsa.xs{bit}_holdb init_rail init_release 0 init_switch")
    return "\n".join(lines) + "\n"


def _write(out: Path, text: str) -> None:
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(out)


def main(argv: list[str]) -> int:
    if len(argv) not in (2, 3):
        print("usage: python3 -m galram.stimulus OPS_FILE DSRC_FILE [IC_FILE]",
              file=sys.stderr)
        return 2
    try:
        ops = read_ops(argv[0])
    except OpsError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    _write(Path(argv[1]), dsrc_text(ops, argv[0]))
    if len(argv) == 3:
        _write(Path(argv[2]), ic_text(ops, argv[0]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
