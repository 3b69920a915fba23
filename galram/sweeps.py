"""Write margin and leakage sweeps, model beside schematic (make sweeps, outside CI).

Under signoff (the sweeps bench, one corner a run) it fits the model as the model
bench does (benches/model_cell.sp, benches/model_array.sp), runs one cell over the
supply and GNDH grid (benches/model_sweep.sp), and evaluates the model at the same
points in Icarus (model/galram_model_sweep.sv). The schematic's leakage is the
array deck's own temperature sweep. It writes sweep_wm.txt and sweep_leak.txt
into the run folder and prints the largest differences.

With --report it writes the document from the run folders of several corners:

    python3 -m galram.sweeps
    python3 -m galram.sweeps --report docs/sweeps.md --command "make sweeps" RUN_DIR...
"""

from __future__ import annotations

import argparse
import datetime
import math
import os
import textwrap
from pathlib import Path

import numpy as np

from galram.model import (GNDH_V, corner_from_env, measure_array, measure_cell, model_params,
                          run_icarus, run_ngspice)
from galram.wave import MeasurementError, fmt, read_wrdata, run_cli
from galram.wm import flip_voltage

SUPPLIES = (1.5, 1.65, 1.8, 1.95)
GROUNDS = (0.11, 0.13, 0.15, 0.17, 0.19)


def point_file(supply: float, ground: float) -> str:
    """The name model_sweep.sp gives a point's data (ngspice prints 0.11 as 0.11)."""
    return f"sweep_wm_{supply:g}_{ground:g}.txt"


def schematic_margin(run_dir: Path, supply: float, ground: float) -> tuple[float, str]:
    """(write margin in mV, '') or (nan, the reason it has none)."""
    try:
        tab = read_wrdata(run_dir / point_file(supply, ground))
        mv = flip_voltage(tab.scale, tab.col("bl"), tab.col("q"), tab.col("qb"),
                          f"{supply:g} V, {ground * 1e3:g} mV") * 1e3
    except MeasurementError as exc:
        return math.nan, str(exc)
    return mv, ""


def model_points(text: str, kind: str) -> dict[tuple[float, ...], float]:
    """The sweep driver's lines 'wm VDD GNDH MV' or 'leak TEMP UA' by their point."""
    out = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != kind:
            continue
        try:
            values = [float(f) for f in fields[1:]]
        except ValueError as exc:
            raise MeasurementError(f"model sweep: garbled line '{line}'") from exc
        want = 3 if kind == "wm" else 2
        if len(values) != want:
            raise MeasurementError(f"model sweep: line '{line}' has {len(values)} numbers, "
                                   f"not {want}")
        out[tuple(round(v, 4) for v in values[:-1])] = values[-1]
    return out


def run_corner() -> int:
    corner = corner_from_env(Path.cwd())
    cell = measure_cell(corner)
    array = measure_array(corner, cell)
    params = model_params(corner, cell, array)

    run_ngspice(corner.root / "benches" / "model_sweep.sp", corner, {}, [])
    points = [f"wm {s:g} {g:g}" for s in SUPPLIES for g in GROUNDS]
    points += [f"leak {t:g}" for t in array.leak_temp_c]
    (corner.run_dir / "sweep_points.txt").write_text("\n".join(points) + "\n")
    out = run_icarus(corner, params, "galram_model_sweep")
    wm_model = model_points(out, "wm")
    leak_model = model_points(out, "leak")

    failures = 0
    wm_errors = []
    lines = ["vdd_v gndh_mv wm_schematic_mv wm_model_mv note"]
    for s in SUPPLIES:
        for g in GROUNDS:
            mv, why = schematic_margin(corner.run_dir, s, g)
            model_mv = wm_model.get((round(s, 4), round(g, 4)))
            if model_mv is None:
                raise MeasurementError(f"the model gave no write margin at {s} V, {g} V")
            if why:
                failures += 1
            else:
                wm_errors.append(abs(model_mv - mv))
            note = why.replace(" ", "_") if why else "-"
            lines.append(f"{s:g} {g * 1e3:g} {mv:.1f} {model_mv:.1f} {note}")
    (corner.run_dir / "sweep_wm.txt").write_text("\n".join(lines) + "\n")

    leak_errors = []
    lines = ["temp_c leak_schematic_ua leak_model_ua"]
    for t, ua in zip(array.leak_temp_c, array.leak_ua):
        model_ua = leak_model.get((round(float(t), 4),))
        if model_ua is None:
            raise MeasurementError(f"the model gave no leakage at {t} C")
        leak_errors.append(abs(model_ua / ua - 1.0) * 100.0)
        lines.append(f"{t:g} {ua:.6g} {model_ua:.6g}")
    (corner.run_dir / "sweep_leak.txt").write_text("\n".join(lines) + "\n")

    (corner.run_dir / "sweep_corner.txt").write_text(
        f"{os.environ.get('SIGNOFF_CORNER', '?')} {os.environ.get('SIGNOFF_PROCESS', '?')} "
        f"{corner.vdd:g} {corner.temp_c:g}\n"
        + " ".join(f"{k}={v:.6g}" for k, v in params.items()) + "\n")

    if wm_errors:
        print(fmt("wm_error_max_mv", max(wm_errors)))
    print(fmt("leak_error_max_pct", max(leak_errors)))
    print(fmt("wm_points_failed", failures))
    return 1 if failures else 0


# the document

def _table(path: Path) -> list[list[str]]:
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file (run the sweeps bench first)")
    rows = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(rows) < 2:
        raise MeasurementError(f"{path}: no data")
    return rows


def _paragraph(text: str) -> list[str]:
    return textwrap.wrap(text, width=88) + [""]


def report(run_dirs: list[Path], command: str) -> str:
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    out = ["# Write margin and leakage sweeps", ""]
    out += _paragraph(
        "The real-number model (`model/galram_model.sv`) gives the write margin as a "
        "plane in supply and GNDH, and the array's leakage as a floor plus an Arrhenius "
        "term in temperature. Its parameters come from the model bench's block decks at "
        "each corner. The plane passes through one cell's margins at the corner's supply "
        "with GNDH at 110 and 190 mV and at a second supply 0.2 V away "
        "(`benches/model_cell.sp`). The leakage terms are fitted to the idle array's "
        "leakage from -40 to 125 C in steps of 15 C (`benches/model_leak.sp`). Here the "
        "model is set beside the transistors: one cell over a grid of supply and GNDH "
        "(`benches/model_sweep.sp`, the wm bench's ramp), and the leakage deck's own "
        "points, so the leakage columns show how well the fitted curve follows them.")
    out += _paragraph(
        f"Run on {when} with `{command}`: the `sweeps` bench (`python3 -m galram.sweeps`) "
        "once at each corner below, without mismatch, two corners at a time. The write "
        "margins are ngspice on the cell's schematic and the leakage ngspice on the "
        "extracted array; a model figure is Icarus on the real-number model with that "
        "corner's parameters.")
    summary = ["| corner | write margin, largest model - schematic (mV) | leakage, model / "
               "extracted | write-margin points without a figure |", "|---|---|---|---|"]
    sections = []
    for run_dir in run_dirs:
        head = _table(run_dir / "sweep_corner.txt")[0]
        name, process, vdd, temp = head[:4]
        wm_rows = _table(run_dir / "sweep_wm.txt")[1:]
        leak_rows = _table(run_dir / "sweep_leak.txt")[1:]
        section = [f"## Corner {name} ({process}, {vdd} V, {temp} C)", "",
                   "Write margin (mV), the highest bitline voltage that still flips the "
                   "cell, at the corner's process and temperature:", "",
                   "| supply (V) | GNDH (mV) | schematic | model | model - schematic |",
                   "|---|---|---|---|---|"]
        missed, worst = [], 0.0
        for vdd_v, gndh_mv, sch, mod, note in wm_rows:
            if note != "-":
                missed.append(f"{vdd_v} V, {gndh_mv} mV: {note.replace('_', ' ')}")
                section.append(f"| {vdd_v} | {gndh_mv} | no figure | {mod} | |")
                continue
            diff = float(mod) - float(sch)
            worst = diff if abs(diff) > abs(worst) else worst
            section.append(f"| {vdd_v} | {gndh_mv} | {sch} | {mod} | {diff:+.1f} |")
        section.append("")
        if missed:
            section += ["Points without a schematic figure:", ""]
            section += [f"- {m}" for m in missed] + [""]
        section += [f"Array leakage (uA), idle, wordlines at 0 V, bitlines at {vdd} V, GNDH at "
                    f"{GNDH_V * 1e3:g} mV:", "",
                    "| temperature (C) | extracted | model | model / extracted |",
                    "|---|---|---|---|"]
        ratios = []
        for temp_c, sch, mod in leak_rows:
            ratio = float(mod) / float(sch)
            ratios.append(ratio)
            section.append(f"| {temp_c} | {float(sch):.4g} | {float(mod):.4g} | {ratio:.2f} |")
        section.append("")
        sections += section
        summary.append(f"| {name} | {worst:+.1f} | {min(ratios):.2f} to {max(ratios):.2f} | "
                       f"{len(missed)} of {len(wm_rows)} |")
    out += ["## Summary", ""] + summary + [""]
    out += _paragraph(
        "The plane passes exactly through its three points, so its error grows towards "
        "the far corners of the grid. The leakage terms are fitted where the Arrhenius "
        "term rules (ten times the coldest point and more), so the largest ratios "
        "come at the cold end, on the smallest leakage.")
    return "\n".join(out + sections).rstrip() + "\n"


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="galram.sweeps", description=__doc__.splitlines()[0])
    ap.add_argument("--report", metavar="FILE", help="write the document from RUN_DIRs")
    ap.add_argument("--command", default="make sweeps", help="the command named in the document")
    ap.add_argument("run_dirs", nargs="*", type=Path)
    args = ap.parse_args(argv)
    if args.report is None:
        if args.run_dirs:
            ap.error("run folders go with --report")
        return run_corner()
    if not args.run_dirs:
        ap.error("--report needs at least one run folder")
    Path(args.report).write_text(report(args.run_dirs, args.command))
    return 0


if __name__ == "__main__":
    run_cli(main)
