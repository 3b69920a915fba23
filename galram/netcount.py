"""Kit devices in a SPICE netlist, flattened from one subcircuit down.

Every whole-macro run pays for each device on every iteration, so a drawn leaf
must simulate with the schematic's devices and no more: a unit drawn as two
fingers would double its device. This counts the kit's devices (names starting
sky130_fd_pr__) by model under a top subcircuit, expanding the netlist's own
subcircuits. A subcircuit that is neither in the file nor the kit's stops the
count, as does a top that is not there.

Usage: python3 -m galram.netcount NETLIST TOP
"""

from __future__ import annotations

import sys
from collections import Counter
from pathlib import Path

KIT = "sky130_fd_pr__"


class NetlistError(Exception):
    pass


def logical_lines(text: str) -> list[str]:
    """Lines with continuations joined and comments dropped."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text: str) -> dict[str, list[str]]:
    """{name: instance lines} of every .subckt in the text."""
    found: dict[str, list[str]] = {}
    current: str | None = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            if len(words) < 2:
                raise NetlistError("a .subckt line without a name")
            current = words[1].lower()
            found[current] = []
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
        elif current is not None and head[0] == "x":
            found[current].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def master(line: str) -> str:
    """The subcircuit an X line instantiates: its last word before any name=value."""
    words = [w for w in line.split() if "=" not in w]
    if len(words) < 2:
        raise NetlistError(f"an instance without a subcircuit: {line!r}")
    return words[-1].lower()


def count(text: str, top: str) -> Counter:
    """{kit model: devices} under the subcircuit top."""
    cells = subcircuits(text)
    memo: dict[str, Counter] = {}

    def walk(name: str, path: tuple[str, ...]) -> Counter:
        if name in path:
            raise NetlistError(f"subcircuit {name} instantiates itself")
        if name in memo:
            return memo[name]
        total: Counter = Counter()
        for line in cells[name]:
            sub = master(line)
            if sub.startswith(KIT):
                total[sub] += 1
            elif sub in cells:
                total.update(walk(sub, path + (name,)))
            else:
                raise NetlistError(f"{name}: no subcircuit {sub}")
        memo[name] = total
        return total

    top = top.lower()
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    return walk(top, ())


def count_file(path: Path, top: str) -> Counter:
    try:
        text = path.read_text()
    except OSError as e:
        raise NetlistError(f"cannot read {path}: {e}") from e
    try:
        return count(text, top)
    except NetlistError as e:
        raise NetlistError(f"{path}: {e}") from e


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        devices = count_file(Path(argv[0]), argv[1])
    except NetlistError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    for model, n in sorted(devices.items()):
        print(f"{model} {n}")
    print(f"devices = {sum(devices.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
