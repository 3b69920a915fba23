"""Copies of the leaf schematics with every estimated wire load scaled.

The crossings put the wire capacitance at the far end from the transistors, as
they do the MIM. Every capacitor element (a line starting with c) in the leaf
schematics is an estimated wire load, so each copy multiplies those values by
one factor and leaves every device as drawn.

Usage: python3 crossings/wires.py FACTOR OUT_DIR
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

# The array and the periphery are drawn and come from their extractions, so only
# the generator's estimated wire loads are scaled.
LEAVES = ["galram_gndh"]
CAP = re.compile(r"^(c\S+\s+\S+\s+\S+\s+)([0-9.]+)f(\s*)$", re.IGNORECASE)


def scale(text: str, factor: float, where: str) -> tuple[str, int]:
    out, count = [], 0
    for n, line in enumerate(text.splitlines(), start=1):
        if line[:1].lower() == "c":
            m = CAP.match(line)
            if not m:
                raise ValueError(f"{where}, line {n}: a capacitor not of the form "
                                 f"'cNAME a b VALUEf': {line!r}")
            line = f"{m.group(1)}{float(m.group(2)) * factor:.4g}f{m.group(3)}"
            count += 1
        out.append(line)
    return "\n".join(out) + "\n", count


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    factor, out = float(argv[0]), Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for leaf in LEAVES:
        src = Path("spice") / f"{leaf}.spice"
        text, count = scale(src.read_text(), factor, str(src))
        (out / src.name).write_text(f"* {src} with its {count} wire loads x {factor:g} "
                                    f"(written by crossings/wires.py)\n" + text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        sys.exit(1)
