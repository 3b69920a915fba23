"""The datasheet's curves as small PNGs, from a signoff run folder and the model's sweeps.

A bench's runs are looked up in RUN_DIR/spec/BENCH (a whole `signoff run`), and
else in the folder that `signoff sim` leaves beside it, RUN_DIR.sim.BENCH/spec/BENCH.
A corner's runs are its nominal folder CORNER and its mismatch samples
CORNER_sample_N. Every figure carries a footer with the run, the folders it was
drawn from and whether they are schematic, extracted or model.

Usage:
    python3 -m galram.plots [RUN_DIR] --run TEXT [--sweeps DIR] [--out DIR] [--config FILE]
        [--wake-corners tt,ss_cold,ff_hot] [--sweep-corners tt,fs_hot,ff_hot]
        [--snm-corner CORNER]
"""

from __future__ import annotations

import argparse
import csv
import datetime
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from galram.cycles import load_ops
from galram.model import parse_figures
from galram.results import array_extracted, mixed_netlist
from galram.wave import MeasurementError, read_wrdata, require_time, run_cli

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
NS = 1e-9
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<n>[0-9]+)$")

# small figures: 6.4 x 3.6 in at 100 dpi stays well under 120 kB
SIZE = (6.4, 3.6)
DPI = 100


def need(path: Path) -> Path:
    """A file the plots cannot do without."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return path


# run folders

@dataclass(frozen=True)
class BenchRun:
    folder: Path
    corner: str
    sample: int | None      # None for the nominal run

    @property
    def label(self) -> str:
        return self.corner if self.sample is None else f"{self.corner} sample {self.sample}"


def bench_folder(run_dir: Path, bench: str) -> Path:
    """RUN_DIR/spec/BENCH, else signoff sim's RUN_DIR.sim.BENCH/spec/BENCH."""
    whole = run_dir / "spec" / bench
    if whole.is_dir():
        return whole
    sim = run_dir.parent / f"{run_dir.name}.sim.{bench}" / "spec" / bench
    if sim.is_dir():
        return sim
    raise MeasurementError(f"no runs of the {bench} bench: neither {whole} nor {sim} exists")


def corner_runs(folder: Path, corner: str) -> list[BenchRun]:
    """The nominal run first, then the samples in their order."""
    runs = []
    samples = []
    for p in folder.iterdir() if folder.is_dir() else []:
        if not p.is_dir():
            continue
        if p.name == corner:
            runs.append(BenchRun(p, corner, None))
            continue
        m = SAMPLE.match(p.name)
        if m and m.group("corner") == corner:
            samples.append(BenchRun(p, corner, int(m.group("n"))))
    runs += sorted(samples, key=lambda r: r.sample)
    if not runs:
        raise MeasurementError(f"{folder}: no run at {corner} (neither {corner} nor "
                               f"{corner}_sample_N)")
    return runs


def printed(run: BenchRun, names: list[str]) -> dict[str, float]:
    """Figures a run's post script printed ('name = number' in post.log)."""
    path = need(run.folder / "post.log")
    return parse_figures(path.read_text(errors="replace"), names, str(path))


# signoff's values

@dataclass(frozen=True)
class Record:
    row: str
    corner: str
    where: str
    value: float
    netlist: str


def read_records(path: Path) -> list[Record]:
    """spec/values.csv, a record a line; a garbled line fails."""
    text = need(path).read_text()
    reader = csv.DictReader(text.splitlines())
    want = {"row", "where", "value", "netlist"}
    if reader.fieldnames is None or not want <= set(reader.fieldnames):
        raise MeasurementError(f"{path}: no header with {', '.join(sorted(want))}")
    out = []
    for n, rec in enumerate(reader, start=2):
        try:
            value = float(rec["value"])
        except (TypeError, ValueError) as exc:
            raise MeasurementError(
                f"{path}, line {n}: value {rec['value']!r} is not a number") from exc
        place = (rec["where"] or "").split(",")[0].split()
        corner = place[0] if place else ""
        if corner not in CORNERS:
            raise MeasurementError(f"{path}, line {n}: no known corner in {rec['where']!r}")
        out.append(Record(rec["row"], corner, rec["where"], value, rec["netlist"] or ""))
    return out


def records_of(records: list[Record], row: str, corner: str | None = None) -> list[Record]:
    return [r for r in records if r.row == row and (corner is None or r.corner == corner)]


def read_corner(records: list[Record]) -> str:
    """The corner of the smallest read_snm figure: the cell's weakest read."""
    snm = records_of(records, "read_snm")
    if not snm:
        raise MeasurementError("values.csv holds no read_snm figure: no read corner")
    return min(snm, key=lambda r: (r.value, CORNERS.index(r.corner))).corner


def source_of(records: list[Record], rows: list[str], corner: str) -> str | None:
    """schematic or extracted, as signoff recorded it for a bench's rows at the corner
    (at any corner if none is at this one); None if it recorded none."""
    kinds = {r.netlist for row in rows for r in records_of(records, row, corner)}
    if not kinds:
        kinds = {r.netlist for row in rows for r in records_of(records, row)}
    if not kinds:
        return None
    if len(kinds) != 1:
        raise MeasurementError(f"values.csv: rows {', '.join(rows)} give netlists "
                               f"{', '.join(sorted(kinds))} at {corner}")
    return kinds.pop()


def netlist_kinds(folder: Path) -> str:
    """The kinds of the project's netlists a run used (netlists/CELL.KIND.spice)."""
    kinds = {}
    for p in sorted(folder.glob("galram_*.spice")) if folder.is_dir() else []:
        parts = p.name.split(".")
        if len(parts) == 3:
            kinds[parts[0]] = parts[1]
    if not kinds:
        raise MeasurementError(f"{folder}: no galram_*.KIND.spice netlist: "
                               "cannot tell schematic from extracted")
    other = {c: k for c, k in kinds.items() if k != "schematic"}
    if not other:
        return "schematic"
    return ", ".join(f"{c} {k}" for c, k in other.items()) + ", the rest schematic"


def bench_source(folder: Path, rows: list[str], corner: str) -> str:
    """A bench's source from spec/values.csv, else (signoff sim with no row) its netlists.
    signoff calls a netlist schematic while any block in it is one, so a bench whose
    runs hold the extracted array says so."""
    found = source_of(read_records(folder.parent / "values.csv"), rows, corner)
    if found is None:
        found = netlist_kinds(folder.parent.parent / "netlists")
    if found in ("schematic", "configured") and (words := mixed_netlist(folder)):
        return words
    return found


def bench_rows(config: Path) -> dict[str, list[str]]:
    """bench -> the rows its figures feed, over the configuration and what it includes."""
    out: dict[str, list[str]] = {}
    seen: set[Path] = set()

    def read(p: Path) -> None:
        if p in seen:
            return
        seen.add(p)
        try:
            data = tomllib.loads(need(p).read_text())
        except tomllib.TOMLDecodeError as exc:
            raise MeasurementError(f"{p}: {exc}") from exc
        include = data.get("include", [])
        for inc in [include] if isinstance(include, str) else include:
            read(Path(inc))
        for spec in data.get("spec", []):
            bench = str(spec.get("figure", "")).split(".")[0]
            out.setdefault(bench, []).append(spec["name"])

    read(config)
    return out


def values_for(run: BenchRun) -> list[Record]:
    """The values.csv of the run folder that holds this bench run."""
    return read_records(run.folder.parent.parent / "values.csv")


# the model's sweeps

def read_columns(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """A whitespace table with a header line (the sweeps' sweep_wm.txt, sweep_leak.txt)."""
    lines = [ln.split() for ln in need(path).read_text().splitlines() if ln.strip()]
    if not lines or any(n not in lines[0] for n in names):
        raise MeasurementError(f"{path}: no header with {' '.join(names)}")
    head = lines[0]
    rows = []
    for k, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(head):
            raise MeasurementError(f"{path}: line {k} has {len(fields)} fields, "
                                   f"the header has {len(head)}")
        try:
            rows.append([float(fields[head.index(n)]) for n in names])
        except ValueError as exc:
            raise MeasurementError(f"{path}: line {k}: not a number ({exc})") from exc
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds nan or inf")
    return {n: data[:, i] for i, n in enumerate(names)}


def sweep_corner(folder: Path) -> tuple[str, str, float, float]:
    """(corner, process, supply in V, temperature in C) from sweep_corner.txt."""
    path = need(folder / "sweep_corner.txt")
    fields = path.read_text().split()
    try:
        return fields[0], fields[1], float(fields[2]), float(fields[3])
    except (IndexError, ValueError) as exc:
        raise MeasurementError(f"{path}: expected 'corner process vdd temp'") from exc


# drawing

def figure(rows: int = 1, cols: int = 1, height: float = SIZE[1], **kw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "axes.labelsize": 7,
                         "legend.fontsize": 6, "lines.linewidth": 1.0})
    fig, ax = plt.subplots(rows, cols, figsize=(SIZE[0], height), dpi=DPI, **kw)
    return fig, ax


def save(fig, out: Path, footer: str) -> Path:
    import matplotlib.pyplot as plt
    fig.text(0.005, 0.005, f"Generated by make plots (galram/plots.py). {footer}",
             fontsize=5, color="0.35", ha="left", va="bottom", wrap=True)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    return out


def where(run_dir: Path, run: BenchRun | Path) -> str:
    """A run's folder, relative to the run folder's parent."""
    folder = run.folder if isinstance(run, BenchRun) else run
    try:
        return str(folder.relative_to(run_dir.parent))
    except ValueError:
        return str(folder)


def sample_span(runs: list[BenchRun]) -> str:
    if len(runs) == 1:
        return runs[0].folder.name
    return f"{runs[0].folder.name} .. {runs[-1].folder.name} ({len(runs)} runs)"


def plot_butterfly(run_dir: Path, run_text: str, config: Path, out: Path,
                   corner: str | None = None) -> Path:
    snm = bench_folder(run_dir, "snm")
    corner = corner or read_corner(read_records(snm.parent / "values.csv"))
    runs = corner_runs(snm, corner)
    source = bench_source(snm, bench_rows(config)["snm"], corner)
    fig, ax = figure(height=4.2)
    for i, run in enumerate(reversed(runs)):
        first = i == len(runs) - 1
        a = read_wrdata(need(run.folder / "snm_qb_of_q.txt"))
        b = read_wrdata(need(run.folder / "snm_q_of_qb.txt"))
        style = dict(lw=1.2, color="C0") if first else dict(lw=0.4, color="0.75")
        ax.plot(a.col("vin"), a.col("vout"), **style)
        style = dict(lw=1.2, color="C3") if first else dict(lw=0.4, color="0.75")
        ax.plot(b.col("vout"), b.col("vin"), **style)
    lobes = printed(runs[0], ["snm_left_mv", "snm_right_mv"])
    ax.set_aspect("equal")
    ax.set_xlabel("q (V)")
    ax.set_ylabel("qb (V)")
    ax.set_title(f"Read butterfly at {corner}, GNDH 190 mV, wordline and bitlines at VDD")
    ax.plot([], [], color="C0", label="qb of q")
    ax.plot([], [], color="C3", label="q of qb")
    if len(runs) > 1:
        ax.plot([], [], color="0.75", lw=0.4, label="other samples")
    ax.legend(loc="upper left", bbox_to_anchor=(1.03, 1.0),
              title=f"{runs[0].label}\nSNM left {lobes['snm_left_mv']:.0f} mV\n"
              f"SNM right {lobes['snm_right_mv']:.0f} mV", title_fontsize=6)
    ax.grid(alpha=0.3)
    return save(fig, out / "butterfly.png",
                f"{run_text}: {source}, snm bench at {corner}, {where(run_dir, snm)}/"
                f"{sample_span(runs)}.")


def plot_write_margin(sweeps: Path, corners: list[str], out: Path) -> Path:
    fig, (left, right) = figure(1, 2)
    stamp = None
    for i, corner in enumerate(corners):
        folder = sweeps / "spec" / "sweeps" / corner
        path = need(folder / "sweep_wm.txt")
        stamp = max(stamp or 0.0, path.stat().st_mtime)
        cols = read_columns(path, ["vdd_v", "gndh_mv", "wm_schematic_mv", "wm_model_mv"])
        name = "{0} ({3:g} C)".format(*sweep_corner(folder))
        lowest = cols["gndh_mv"] == cols["gndh_mv"].min()
        low_vdd = cols["vdd_v"] == cols["vdd_v"].min()
        for ax, sel, x in ((left, lowest, "vdd_v"), (right, low_vdd, "gndh_mv")):
            order = np.argsort(cols[x][sel])
            ax.plot(cols[x][sel][order], cols["wm_model_mv"][sel][order], color=f"C{i}",
                    label=f"{name}, model")
            ax.plot(cols[x][sel][order], cols["wm_schematic_mv"][sel][order], "o", ms=2.5,
                    color=f"C{i}", label=f"{name}, schematic")
        left_gndh = cols["gndh_mv"].min()
        right_vdd = cols["vdd_v"].min()
    for ax in (left, right):
        ax.axhline(100, color="k", ls="--", lw=0.7)
        ax.set_ylabel("write margin (mV)")
        ax.grid(alpha=0.3)
        ax.set_ylim(bottom=0)
    left.set_xlabel("supply (V)")
    left.set_title(f"Against supply, GNDH {left_gndh:g} mV")
    right.set_xlabel("GNDH (mV)")
    right.set_title(f"Against GNDH, supply {right_vdd:g} V")
    left.legend(loc="lower right", ncol=1)
    left.text(left.get_xlim()[0], 104, " limit 100 mV", fontsize=6, va="bottom")
    day = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")
    return save(fig, out / "write_margin.png",
                f"make sweeps, {day}: model (lines) beside schematic (points), one cell without "
                f"mismatch, sweeps bench at {', '.join(corners)}, "
                f"{sweeps.name}/spec/sweeps/CORNER/sweep_wm.txt.")


def plot_leakage(sweeps: Path, corners: list[str], out: Path) -> Path:
    fig, ax = figure()
    stamp = None
    kinds: set[str] = set()
    for i, corner in enumerate(corners):
        folder = sweeps / "spec" / "sweeps" / corner
        path = need(folder / "sweep_leak.txt")
        stamp = max(stamp or 0.0, path.stat().st_mtime)
        cols = read_columns(path, ["temp_c", "leak_schematic_ua", "leak_model_ua"])
        name = "{0} ({2:g} V)".format(*sweep_corner(folder))
        kind = "extracted" if array_extracted(folder.parent) else "schematic"
        kinds.add(kind)
        ax.semilogy(cols["temp_c"], cols["leak_model_ua"] * 1e3, color=f"C{i}",
                    label=f"{name}, model")
        ax.semilogy(cols["temp_c"], cols["leak_schematic_ua"] * 1e3, "o", ms=2.5,
                    color=f"C{i}", label=f"{name}, {kind}")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("array leakage (nA)")
    ax.set_title("Idle array leakage against temperature (wordlines low, GNDH 150 mV)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(loc="upper left")
    day = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")
    return save(fig, out / "leakage.png",
                f"make sweeps, {day}: model (lines) beside {' and '.join(sorted(kinds))} "
                "(points), the idle array "
                f"without mismatch, sweeps bench at {', '.join(corners)}, "
                f"{sweeps.name}/spec/sweeps/CORNER/sweep_leak.txt.")


def cycle_marks(ax, ops, t_scale: float = 1.0) -> None:
    """A W or R over each access cycle's rising edge."""
    for k, op in enumerate(ops.ops):
        if op.kind in ("W", "R"):
            t = ops.edge_ns(k) * t_scale
            ax.axvline(t, color="0.85", lw=0.5, zorder=0)
            ax.text(t + 0.5, 1.0, op.kind, transform=ax.get_xaxis_transform(), fontsize=5,
                    va="top", color="0.4")


def plot_gndh_burst(run_dir: Path, run_text: str, config: Path, ops_file: Path,
                    out: Path) -> Path:
    folder = bench_folder(run_dir, "burst")
    runs = corner_runs(folder, "tt")
    source = bench_source(folder, bench_rows(config)["burst"], "tt")
    ops = load_ops(str(need(ops_file)))
    fig, ax = figure()
    for i, run in enumerate(reversed(runs)):
        tab = read_wrdata(need(run.folder / "burst.txt"))
        require_time(tab.scale, tab.path)
        first = i == len(runs) - 1
        ax.plot(tab.scale / NS, tab.col("v(xdut.gndh)") * 1e3,
                color="C0" if first else "0.7", lw=1.0 if first else 0.5,
                label=runs[0].label if first else None)
    if len(runs) > 1:
        ax.plot([], [], color="0.7", lw=0.5, label="other samples")
    for level in (110, 190):
        ax.axhline(level, color="k", ls="--", lw=0.7)
    ax.axhline(150, color="0.5", ls=":", lw=0.7)
    cycle_marks(ax, ops)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("GNDH (mV)")
    ax.set_ylim(100, 200)
    ax.set_title("GNDH through the burst at tt: writes to word 15 (W) and reads (R) at 40 MHz")
    ax.legend(loc="lower right")
    return save(fig, out / "gndh_burst.png",
                f"{run_text}: {source}, burst bench at tt, {where(run_dir, folder)}/"
                f"{sample_span(runs)}. Window 110-190 mV dashed.")


def stby_fall_ns(ops) -> float:
    """When stby falls: with the inputs of the first cycle out of standby."""
    for k, op in enumerate(ops.ops):
        if k > 0 and op.kind not in ("S", "RS") and ops.ops[k - 1].kind in ("S", "RS"):
            return ops.input_ns(k)
    raise MeasurementError("the ops file has no standby exit (S or RS, then another op)")


def first_access_ns(ops) -> float:
    k = ops.first_access
    if k == len(ops.ops):
        raise MeasurementError("the ops file has no access (W or R)")
    return ops.edge_ns(k)


def plot_gndh_wake(run_dir: Path, run_text: str, config: Path, ops_file: Path,
                   corners: list[str], out: Path) -> Path:
    folder = bench_folder(run_dir, "wake_settled")
    rows = bench_rows(config)["wake_settled"]
    ops = load_ops(str(need(ops_file)))
    fig, ax = figure()
    used = []
    sources = set()
    for i, corner in enumerate(corners):
        run = corner_runs(folder, corner)[0]
        tab = read_wrdata(need(run.folder / "wake_settled.txt"))
        require_time(tab.scale, tab.path)
        ax.plot(tab.scale / NS, tab.col("v(xdut.gndh)") * 1e3, color=f"C{i}", label=run.label)
        used.append(run.folder.name)
        sources.add(bench_source(folder, rows, corner))
    for level in (110, 190):
        ax.axhline(level, color="k", ls="--", lw=0.7)
    t_wake = stby_fall_ns(ops)
    ax.axvline(t_wake, color="k", lw=0.7)
    ax.text(t_wake + 1, 192, "stby falls", fontsize=6, va="bottom")
    t_ready = first_access_ns(ops)
    ax.text(t_ready + 1, 196, "first access after ready", fontsize=6, va="bottom")
    cycle_marks(ax, ops)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("GNDH (mV)")
    ax.set_ylim(100, 205)
    ax.set_title("GNDH through the exit from a settled standby, accesses from ready")
    ax.legend(loc="lower right")
    return save(fig, out / "gndh_wake.png",
                f"{run_text}: {', '.join(sorted(sources))}, wake_settled bench, "
                f"{where(run_dir, folder)}/{', '.join(used)}. Window 110-190 mV dashed.")


def plot_access(run_dir: Path, run_text: str, config: Path, out: Path) -> Path:
    folder = bench_folder(run_dir, "burst")
    values = folder.parent / "values.csv"
    records = read_records(values)
    fig, ax = figure()
    sources = set()
    counted = []
    modelled = False
    for x, corner in enumerate(CORNERS):
        bounds = [r.value for r in records_of(records, "access_time", corner)]
        if not bounds:
            raise MeasurementError(f"{values}: no access_time figure at {corner}")
        sources.add(bench_source(folder, ["access_time"], corner))
        ax.plot([x, x], [min(bounds), max(bounds)], color="C0", lw=4, alpha=0.35,
                solid_capstyle="butt", label="mean -/+ 3 sigma (signoff)" if x == 0 else None)
        runs = corner_runs(folder, corner)
        each = [printed(r, ["access_ns"])["access_ns"] for r in runs]
        ax.plot([x] * len(each), each, "o", ms=2.5, color="C0", mfc="none",
                label="each run" if x == 0 else None)
        counted.append(f"{corner} {len(runs)}")
        for m in records_of(records, "model_access", corner):
            ax.plot(x + 0.2, m.value, "x", color="C3", ms=4,
                    label=None if modelled else "model (model_access)")
            modelled = True
    ax.axhline(8, color="k", ls="--", lw=0.7)
    ax.text(-0.4, 8.1, "limit 8 ns", fontsize=6, va="bottom")
    ax.set_xticks(range(len(CORNERS)), CORNERS)
    ax.set_xlim(-0.5, len(CORNERS) - 0.5)
    ax.set_ylim(0, 9)
    ax.set_ylabel("read access, clk to q (ns)")
    ax.set_title("Read access by corner, over the burst's runs")
    ax.legend(loc="upper right")
    return save(fig, out / "access_time.png",
                f"{run_text}: {', '.join(sorted(sources))}, burst bench "
                f"({where(run_dir, folder)}; runs: {', '.join(counted)}); bars from "
                f"spec/values.csv (access_time), points from each run's post.log; "
                f"model_access from the model bench.")


TIMING = [
    ("clk", ["v(clk)"]),
    ("wordline and sae", ["v(xdut.wl15)", "v(xdut.sae)"]),
    ("bitlines, column 0", ["v(xdut.bl0)", "v(xdut.blb0)"]),
    ("cell 15.0", ["v(xdut.xarray.xr15_xc0_q)", "v(xdut.xarray.xr15_xc0_qb)"]),
    ("output", ["v(q0)"]),
]


def write_then_read(ops) -> int:
    """The first cycle that writes a word and is followed by a read of it."""
    for k, op in enumerate(ops.ops[:-1]):
        nxt = ops.ops[k + 1]
        if op.kind == "W" and nxt.kind == "R" and nxt.addr == op.addr:
            return k
    raise MeasurementError("the ops file has no write followed by a read of the same word")


def plot_timing(run_dir: Path, run_text: str, config: Path, ops_file: Path, out: Path) -> Path:
    folder = bench_folder(run_dir, "burst")
    run = corner_runs(folder, "tt")[0]
    source = bench_source(folder, bench_rows(config)["burst"], "tt")
    ops = load_ops(str(need(ops_file)))
    tab = read_wrdata(need(run.folder / "burst.txt"))
    require_time(tab.scale, tab.path)
    k = write_then_read(ops)
    fig, axes = figure(len(TIMING), 2, height=4.8, sharex="col", sharey="row")
    for col, cycle in enumerate((k, k + 1)):
        t0, t1 = ops.edge_ns(cycle) - 1, ops.edge_ns(cycle) + 14
        sel = (tab.scale / NS >= t0) & (tab.scale / NS <= t1)
        if sel.sum() < 10:
            raise MeasurementError(f"{tab.path}: fewer than 10 points from {t0:g} to {t1:g} ns")
        t = tab.scale[sel] / NS - ops.edge_ns(cycle)
        for ax, (title, names) in zip(axes[:, col], TIMING):
            for j, name in enumerate(names):
                ax.plot(t, tab.col(name)[sel], color=f"C{j}",
                        label=name[2:-1].replace("xdut.", "").replace("xarray.", ""))
            ax.set_ylim(-0.15, 2.0)
            ax.axvline(0, color="0.8", lw=0.5)
            ax.grid(alpha=0.3)
            if col == 0:
                ax.set_ylabel("V")
            else:
                ax.legend(loc="upper left", bbox_to_anchor=(1.02, 1.05), title=title,
                          title_fontsize=6, fontsize=5)
        op = ops.ops[cycle]
        what = "write" if op.kind == "W" else "read"
        axes[0, col].set_title(f"{what} of {op.data:04x}, word {op.addr} (cycle {cycle})")
        axes[-1, col].set_xlabel("time from clk rising (ns)")
    return save(fig, out / "timing.png",
                f"{run_text}: {source}, burst bench at tt, {where(run_dir, run)}, "
                f"cycles {k} and {k + 1} of {ops_file.name}.")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run_dir", nargs="?", type=Path, default=Path("build/signoff/galram"))
    ap.add_argument("--run", required=True, help="the run that made the folder (command, date)")
    ap.add_argument("--sweeps", type=Path, default=Path("build/sweeps"))
    ap.add_argument("--out", type=Path, default=Path("docs"))
    ap.add_argument("--config", type=Path, default=Path("signoff/galram.toml"))
    ap.add_argument("--wake-corners", default="tt,ss_cold,ff_hot")
    ap.add_argument("--sweep-corners", default="tt,fs_hot,ff_hot")
    ap.add_argument("--snm-corner", help="the butterfly's corner (default: the corner of the "
                    "smallest read_snm figure in spec/values.csv)")
    a = ap.parse_args(argv)
    wake = [c for c in a.wake_corners.split(",") if c]
    sweep = [c for c in a.sweep_corners.split(",") if c]
    burst_ops = Path("tests/cases/burst.ops")
    plots = [
        lambda: plot_butterfly(a.run_dir, a.run, a.config, a.out, a.snm_corner),
        lambda: plot_write_margin(a.sweeps, sweep, a.out),
        lambda: plot_gndh_burst(a.run_dir, a.run, a.config, burst_ops, a.out),
        lambda: plot_gndh_wake(a.run_dir, a.run, a.config, Path("tests/cases/wake_settled.ops"),
                               wake, a.out),
        lambda: plot_access(a.run_dir, a.run, a.config, a.out),
        lambda: plot_leakage(a.sweeps, sweep, a.out),
        lambda: plot_timing(a.run_dir, a.run, a.config, burst_ops, a.out),
    ]

    # Every plot is tried, so that one run lists every missing input.
    failed = 0
    for plot in plots:
        try:
            path = plot()
        except MeasurementError as exc:
            print(f"plots: error: {exc}", file=sys.stderr)
            failed += 1
            continue
        print(f"{path} ({path.stat().st_size // 1024} kB)")
    if failed:
        print(f"plots: {failed} of {len(plots)} plots not made", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    run_cli(main)
