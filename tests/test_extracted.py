"""Tests of galram.netcount, and of the drawn leaves' extractions: their devices against
their schematics, and the nets the initial state holds."""

import shutil
import subprocess
from pathlib import Path

import pytest

from galram import stimulus
from galram.netcount import NetlistError, count, count_file, main

ROOT = Path(__file__).resolve().parent.parent

NESTED = """* two levels
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends inv
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
+
xn3 y a vss
+ vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends buf
.subckt top a y vdd vss
xb a y vdd vss buf
xi a z vdd vss inv wn=1
.ends top
"""


def test_a_nested_netlist_counts_every_level():
    devices = count(NESTED, "top")
    # buf: two inverters and one nfet; top adds one more inverter
    assert devices["sky130_fd_pr__nfet_01v8"] == 4
    assert devices["sky130_fd_pr__pfet_01v8"] == 3


def test_the_top_is_chosen_by_name_in_any_case():
    assert sum(count(NESTED, "BUF").values()) == 5
    assert sum(count(NESTED, "inv").values()) == 2


@pytest.mark.parametrize("text, top, message", [
    (NESTED, "galram_nothing", "no subcircuit galram_nothing"),
    (NESTED.replace("x2 m y vdd vss inv", "x2 m y vdd vss nand"), "top", "no subcircuit nand"),
    (NESTED.replace(".ends buf", ""), "top", "opens inside"),
    (NESTED.replace(".ends top", ""), "top", "no .ends"),
    ("+ a b\n.subckt t\n.ends t\n", "t", "continuation"),
    (".subckt t a\nx1 a t\n.ends t\n", "t", "itself"),
])
def test_a_garbled_netlist_fails(text, top, message):
    with pytest.raises(NetlistError, match=message):
        count(text, top)


def test_the_command_prints_counts_and_fails_on_a_missing_file(tmp_path, capsys):
    path = tmp_path / "n.spice"
    path.write_text(NESTED)
    assert main([str(path), "top"]) == 0
    assert "devices = 7" in capsys.readouterr().out
    assert main([str(tmp_path / "missing.spice"), "top"]) == 1
    assert "cannot read" in capsys.readouterr().err


def drawn_leaves():
    return sorted(p.stem.removeprefix("galram_") for p in (ROOT / "signoff").glob("galram_*.toml")
                  if not p.name.endswith(".limits.toml"))


_EXTRACTED = {}


def extracted(leaf):
    """The leaf's extraction by `signoff extract`, once for the whole test run."""
    if leaf not in _EXTRACTED:
        cell = f"galram_{leaf}"
        gds = ROOT / "build" / "layout" / f"{cell}.gds"
        assert shutil.which("signoff"), "signoff is not on PATH"
        assert gds.exists(), f"{gds} is missing: run make layout"
        out = subprocess.run(["signoff", "extract", f"signoff/{cell}.toml", cell], cwd=ROOT,
                             capture_output=True, text=True, timeout=600)
        assert out.returncode == 0, out.stdout + out.stderr
        _EXTRACTED[leaf] = (ROOT / "build" / "extracted" / f"{cell}.spice").read_text()
    return _EXTRACTED[leaf]


@pytest.mark.parametrize("leaf", drawn_leaves())
def test_a_drawn_leaf_simulates_with_its_schematics_devices(leaf):
    # A leaf's extraction is what every whole-macro run simulates: it must hold
    # exactly the schematic's devices, model by model (no split fingers).
    cell = f"galram_{leaf}"
    schematic = count_file(ROOT / "spice" / f"{cell}.spice", cell)
    assert count(extracted(leaf), cell) == schematic


@pytest.mark.parametrize("leaf, instance", [("array", "xarray"), ("sa", "xsa")])
def test_every_held_node_is_a_net_of_the_leafs_extraction(leaf, instance):
    # A switch on a node the netlist lacks makes a new, floating node with no
    # error, so the state would silently not be set: every name the initial state
    # gives inside a drawn leaf must be a net of that leaf's extraction.
    nets = set(extracted(leaf).split())
    ops = stimulus.parse_ops("period_ns 25\nfirst_edge_ns 15\ninit 2 8001\nRST\nR 2 8001\n")
    prefix = f"xdut.{instance}."
    held = [line.split()[1][len(prefix):] for line in stimulus.ic_text(ops).splitlines()
            if line.startswith("sinit_") and line.split()[1].startswith(prefix)]
    assert held, f"no node held inside {instance}"
    assert [n for n in held if n not in nets] == []
