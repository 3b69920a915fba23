"""gndh along the drawn rail: the pull-down source farthest from the gndh pin.

With the array extracted with resistance, each cell's pull-down source is a piece
of the gndh net (gndh__...) behind diffusion contacts, li, vias and the met3
rails. We take every storage cell's pull-down source, find the one with the
largest DC resistance to the pin (the gndh net's resistors alone, the pin held),
and rerun the burst deck of a `signoff sim` run folder by hand with that node
written beside the pin's, so that its lowest and highest voltage from the first
access can be set beside the pin's.

Usage: python3 -m galram.rail RUN_FOLDER OPS SPICEINIT_DIR
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from galram.netcount import NetlistError, logical_lines
from galram.stimulus import OpsError, parse_ops

PORT = "gndh"
CELL_GATE = re.compile(r"^xr\d+_xc\d+_qb?(__|$)")


class RailError(Exception):
    pass


def array_lines(text: str) -> list[str]:
    """The element lines of the galram_array subcircuit."""
    lines, inside = [], False
    for line in logical_lines(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            inside = line.split()[1].lower() == "galram_array"
        elif head == ".ends":
            inside = False
        elif inside:
            lines.append(line)
    if not lines:
        raise RailError("no galram_array subcircuit")
    return lines


def on_rail(node: str) -> bool:
    return node == PORT or node.startswith(PORT + "__")


def farthest_source(text: str) -> tuple[str, float, str]:
    """(node, resistance to the pin in ohms, its cell's gate node) of the storage
    cell pull-down source farthest from the gndh pin."""
    lines = array_lines(text)
    edges = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "r" and on_rail(words[1]) and on_rail(words[2]):
            try:
                edges.append((words[1], words[2], float(words[3])))
            except (IndexError, ValueError) as e:
                raise RailError(f"a resistor without a value: {line!r}") from e
    if not edges:
        raise RailError("the gndh net has no resistors: extract with parasitics = rc")
    sources = {}
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "x" or "sky130_fd_pr__nfet_01v8" not in words:
            continue
        drain, gate, source = words[1:4]
        for node in (drain, source):
            if on_rail(node) and CELL_GATE.match(gate):
                sources[node] = gate
    if not sources:
        raise RailError("no storage cell's pull-down has a source on gndh")

    nodes = sorted({n for a, b, _ in edges for n in (a, b)} - {PORT})
    index = {n: i for i, n in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in edges:
        if ohms <= 0:
            raise RailError(f"a resistor of {ohms} ohms between {a} and {b}")
        g = 1.0 / ohms
        for x, y in ((a, b), (b, a)):
            if x != PORT:
                conductance[index[x], index[x]] += g
                if y != PORT:
                    conductance[index[x], index[y]] -= g
    try:
        resistance = np.diag(np.linalg.inv(conductance))
    except np.linalg.LinAlgError as e:
        raise RailError("part of the gndh net does not reach the pin") from e
    missing = [n for n in sources if n != PORT and n not in index]
    if missing:
        raise RailError(f"sources off the resistor network: {missing[:3]}")
    best = max((n for n in sources if n != PORT), key=lambda n: resistance[index[n]])
    return best, float(resistance[index[best]]), sources[best]


def extremes(path: Path, start_ns: float) -> tuple[float, float, float, float]:
    """(pin low, pin high, far low, far high) in mV from the first access on."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as e:
        raise RailError(f"cannot read {path}: {e}") from e
    if data.ndim != 2 or data.shape[1] != 3:
        raise RailError(f"{path}: expected time, pin and far columns")
    after = data[data[:, 0] >= start_ns * 1e-9]
    if len(after) == 0:
        raise RailError(f"{path}: nothing after {start_ns} ns")
    pin, far = after[:, 1] * 1e3, after[:, 2] * 1e3
    return pin.min(), pin.max(), far.min(), far.max()


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder, ops_path, init_dir = Path(argv[0]), Path(argv[1]), Path(argv[2])
    try:
        node, ohms, gate = farthest_source((folder / "cells.spice").read_text())
        ops = parse_ops(ops_path.read_text())
        deck = (folder / "run.sp").read_text()
        # the far node is saved beside the pin and written out after the transient
        if "\noptran" not in deck or "\nshell sh" not in deck:
            raise RailError(f"{folder / 'run.sp'}: not a burst deck (no optran and shell lines)")
        deck = deck.replace("\noptran", f"\nsave v(xdut.xarray.{node})\noptran", 1)
        deck = deck.replace("\nshell sh", f"\nwrdata rail_far.txt v(xdut.gndh) "
                            f"v(xdut.xarray.{node})\nshell sh", 1)
        (folder / "run_far.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "run_far.sp"], cwd=folder, capture_output=True,
                             text=True, env=os.environ | {"SPICE_USERINIT_DIR": str(init_dir.resolve())})
        (folder / "run_far.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise RailError(f"ngspice failed, see {folder / 'run_far.log'}")
        low, high, far_low, far_high = extremes(folder / "rail_far.txt", ops.edge_ns(ops.first_access))
    except (OSError, NetlistError, OpsError, RailError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print(f"far_node = {node} (pull-down source beside {gate})")
    print(f"far_ohms = {ohms:.1f}")
    print(f"pin_low_mv = {low:.2f}\npin_high_mv = {high:.2f}")
    print(f"far_low_mv = {far_low:.2f}\nfar_high_mv = {far_high:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
