"""The README's table of results, from a `signoff run` folder.

Every row, its limit and its verdict are signoff's own, copied from the run's
spec/table.md as they stand. Beside each row go the figures signoff wrote for it
at each corner (spec/values.csv, as printed) and, for a row on the pending list,
its reason there. Nothing is judged or computed here: a figure is only rounded
to four digits for the table.

The time table gives each bench's runs, the median and longest run, their sum,
and the largest peak memory of a run (the `peak_memory_mb` line that a deck
prints at its end through benches/peak_memory.sh). A run's time is from its
log's creation, when signoff gives the run its core, to the log's last change.
The block is written between the README's two marker lines:

    <!-- results: begin -->  ...  <!-- results: end -->

The same command writes the datasheet's table from the same run, between its own
markers (<!-- datasheet: begin --> and <!-- datasheet: end -->): each row's worst
figure and where signoff found it (table.md), and its source. The source is the
netlist that values.csv names for the row (schematic or extracted), "model" for a
row of the model bench, and RTL or gates for the logic's command benches.

signoff's table names each row by its `about` text; the configuration
(`signoff/galram.toml` and the files it includes) gives the row's own name.

Usage:
    python3 -m galram.results SIGNOFF_DIR --run TEXT [--pending FILE] [--readme FILE]
        [--config FILE] [--datasheet FILE]
"""

from __future__ import annotations

import argparse
import csv
import json
import re
import statistics
import subprocess
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
SHEET_BEGIN = "<!-- datasheet: begin -->"
SHEET_END = "<!-- datasheet: end -->"
LEAVES_BEGIN = "<!-- leaves: begin -->"
LEAVES_END = "<!-- leaves: end -->"
# what values.csv calls "configured" (a command bench) is the logic as it runs there
COMMAND_SOURCES = {"logic": "RTL", "flow": "gates"}
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
TABLE_HEAD = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
PEAK = re.compile(r"^peak_memory_mb = ([0-9]+)\s*$", re.MULTILINE)


class ResultsError(Exception):
    """A missing or garbled input."""


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def load_table(path: Path) -> list[dict[str, str]]:
    """signoff's spec/table.md, a dict a row keyed by its own column names."""
    try:
        lines = [x for x in path.read_text().splitlines() if x.strip()]
    except OSError as e:
        raise ResultsError(f"cannot read {path}: {e}") from e
    if len(lines) < 2 or _cells(lines[0]) != TABLE_HEAD:
        raise ResultsError(f"{path}: no table with the columns {' | '.join(TABLE_HEAD)}")
    rows = []
    for n, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if len(cells) != len(TABLE_HEAD):
            raise ResultsError(f"{path}, line {n}: {len(cells)} cells, "
                               f"expected {len(TABLE_HEAD)}")
        rows.append(dict(zip(TABLE_HEAD, cells)))
    if not rows:
        raise ResultsError(f"{path} lists no row")
    return rows


def load_values(path: Path) -> dict[str, dict[str, list[float]]]:
    """row -> corner -> values, in the order signoff wrote them."""
    out: dict[str, dict[str, list[float]]] = defaultdict(lambda: defaultdict(list))
    try:
        text = path.read_text()
    except OSError as e:
        raise ResultsError(f"cannot read {path}: {e}") from e
    reader = csv.DictReader(text.splitlines())
    need = {"row", "where", "value"}
    if reader.fieldnames is None or not need <= set(reader.fieldnames):
        raise ResultsError(f"{path}: no header with {', '.join(sorted(need))}")
    for n, rec in enumerate(reader, start=2):
        try:
            value = float(rec["value"])
        except (TypeError, ValueError) as e:
            raise ResultsError(f"{path}, line {n}: value {rec['value']!r} is not a number") from e
        # "tt, 3sigma of 8 samples" or, for a row with `at`, "ss_cold temp=0 vdd=1.35"
        place = (rec["where"] or "").split(",")[0].split()
        corner = place[0] if place else ""
        if corner not in CORNERS:
            raise ResultsError(f"{path}, line {n}: no known corner in {rec['where']!r}")
        out[rec["row"]][corner].append(value)
    return out


def load_config(path: Path) -> tuple[dict[str, str], dict[str, str]]:
    """(about text -> row name, row name -> its figure's bench), over the configuration
    and the files it includes."""
    names: dict[str, str] = {}
    benches: dict[str, str] = {}
    seen: set[Path] = set()

    def read(p: Path) -> None:
        if p in seen:
            return
        seen.add(p)
        try:
            config = tomllib.loads(p.read_text())
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise ResultsError(f"cannot read {p}: {e}") from e
        include = config.get("include", [])
        for inc in [include] if isinstance(include, str) else include:
            read(Path(inc))
        for spec in config.get("spec", []):
            if "name" in spec:
                names[spec.get("about", spec["name"])] = spec["name"]
                benches[spec["name"]] = str(spec.get("figure", "")).split(".")[0]

    read(path)
    return names, benches


def load_netlists(path: Path) -> dict[str, set[str]]:
    """row -> the netlist words values.csv gives its figures."""
    try:
        text = path.read_text()
    except OSError as e:
        raise ResultsError(f"cannot read {path}: {e}") from e
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "netlist"} <= set(reader.fieldnames):
        raise ResultsError(f"{path}: no header with netlist, row")
    out: dict[str, set[str]] = defaultdict(set)
    for rec in reader:
        out[rec["row"]].add((rec["netlist"] or "").strip())
    return out


LEAVES = ["array", "rowdec", "colio", "sa", "rtimer", "gndh"]
SUBCKT = re.compile(r"^\.subckt\s+galram_(\w+)\s", re.MULTILINE | re.IGNORECASE)
MAGIC = re.compile(r"^\* galram_(\w+), extracted by Magic", re.MULTILINE)
# a leaf's own subcircuit inside a deck (galram_gndh_core): the leaf's schematic
INCLUDED = re.compile(r"^\.subckt\s+galram_([a-z]+)", re.MULTILINE | re.IGNORECASE)


def _names(words: list[str]) -> str:
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def leaf_netlists(bench_dir: Path) -> tuple[set[str], set[str]]:
    """(leaves present, leaves extracted) over a bench's runs (BENCH/RUN/cells.spice)."""
    present: set[str] = set()
    drawn: set[str] = set()
    for path in sorted(bench_dir.glob("*/cells.spice")):
        text = path.read_text(errors="replace")
        present |= {m for m in SUBCKT.findall(text) if m in LEAVES}
        drawn |= {m for m in MAGIC.findall(text) if m in LEAVES}
        # a deck may hold a leaf's schematic itself (the loop bench's generator core)
        deck = path.with_name("run.sp")
        if deck.exists():
            present |= {m for m in INCLUDED.findall(deck.read_text(errors="replace"))
                        if m in LEAVES}
    return present, drawn


def mixed_netlist(bench_dir: Path) -> str | None:
    """Which of the macro's leaves a bench simulated extracted and which as schematics,
    or None where it simulated none extracted."""
    present, drawn = leaf_netlists(bench_dir)
    if not drawn:
        return None
    rest = [leaf for leaf in LEAVES if leaf in present - drawn]
    text = "extracted " + _names([leaf for leaf in LEAVES if leaf in drawn])
    return text + (f", schematic {_names(rest)}" if rest else "")


def array_extracted(bench_dir: Path) -> bool:
    """Whether a bench's runs simulated the array's extraction."""
    return "array" in leaf_netlists(bench_dir)[1]


def extracted_benches(signoff_dir: Path) -> dict[str, str]:
    """bench -> its mixed netlist, for the benches whose runs simulated an extraction."""
    out = {}
    for d in sorted((signoff_dir / "spec").iterdir()):
        if d.is_dir() and (words := mixed_netlist(d)):
            out[d.name] = words
    return out


def source(name: str, netlists: dict[str, set[str]], benches: dict[str, str],
           extracted: dict[str, str] | None = None) -> str:
    """Where a row's figure comes from: schematic, extracted, model, RTL or gates."""
    bench = benches.get(name, "")
    if bench == "model":
        return "model"
    words = sorted(w for w in netlists.get(name, set()) if w)
    if bench in (extracted or set()) and words in (["schematic"], ["configured"]):
        # signoff calls a netlist schematic while any block in it is one
        return (extracted or {})[bench]
    if words == ["configured"]:
        return COMMAND_SOURCES.get(bench, "configured")
    return ", ".join(words)


def load_pending(path: Path) -> dict[str, str]:
    """spec row -> reason, from the pending list's NAME:spec:ROW keys."""
    try:
        text = path.read_text()
    except OSError as e:
        raise ResultsError(f"cannot read {path}: {e}") from e
    out: dict[str, str] = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            out[parts[2]] = reason.strip()
    return out


def results_table(rows, values, pending: dict[str, str],
                  names: dict[str, str] | None = None, sources: dict[str, str] | None = None) -> str:
    head = ("| row | limit | " + " | ".join(CORNERS) + " | unit | status | netlist |\n"
            "|---|---|" + "---|" * len(CORNERS) + "---|---|---|\n")
    lines = []
    for r in rows:
        name = (names or {}).get(r["Row"], r["Row"])
        got = values.get(name, {})
        cells = [", ".join(f"{v:.4g}" for v in got.get(c, [])) for c in CORNERS]
        status = r["Status"]
        if name in pending:
            status += f" (pending: {pending[name]})"
        lines.append(f"| `{name}` | {r['Limit']} | " + " | ".join(cells)
                     + f" | {r['Unit']} | {status} | {(sources or {}).get(name, '')} |")
    return head + "\n".join(lines) + "\n"


def least(corners: dict[str, list[float]]) -> tuple[float, str]:
    """The smallest figure over the corners, and its corner (the first of equals)."""
    found = [(v, c) for c in CORNERS for v in corners.get(c, [])]
    if not found:
        raise ResultsError("no figures to take the least of")
    return min(found, key=lambda pair: pair[0])


def datasheet_table(rows, pending: dict[str, str], names: dict[str, str],
                    sources: dict[str, str], values=None) -> str:
    """Every row with its worst figure, where it was found, its limit, source and status.

    A row with no limit has no worst, and signoff's table then names one corner's
    figure; the datasheet gives the least over the corners instead (for a row over
    samples, the least mean - 3 sigma), so that it reads beside a floor's worst.
    """
    lines = ["| row | figure | unit | where | limit | source | status |",
             "|---|---|---|---|---|---|---|"]
    for r in rows:
        name = names.get(r["Row"], r["Row"])
        status = r["Status"] + (" (pending)" if name in pending else "")
        figure, where = r["Worst"], r["Where"]
        if r["Limit"] == "no limit" and (values or {}).get(name):
            value, corner = least(values[name])
            samples = where.partition(",")[2].strip()
            figure = f"{value:.5g}"
            where = f"{corner}, the least over the corners" + (f" ({samples})" if samples else "")
        lines.append(f"| `{name}` | {figure} | {r['Unit']} | {where} | {r['Limit']} | "
                     f"{sources.get(name, '')} | {status} |")
    return "\n".join(lines) + "\n"


def between(path: Path, begin: str, end: str, body: str) -> str:
    """path's text with body in place of its marked block (markers included in body)."""
    try:
        text = path.read_text()
    except OSError as e:
        raise ResultsError(f"cannot read {path}: {e}") from e
    return between_text(text, path, begin, end, body)


def between_text(text: str, path: Path, begin: str, end: str, body: str) -> str:
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ResultsError(f"{path} must hold each marker line once ({begin} {end})")
    i, j = text.index(begin), text.index(end) + len(end)
    return text[:i] + body + text[j:]


def created(path: Path) -> float:
    """A file's creation time (signoff creates a run's log when the run gets its core)."""
    out = subprocess.run(["stat", "-c", "%W", str(path)], capture_output=True, text=True)
    try:
        t = float(out.stdout.strip())
    except ValueError:
        t = 0.0
    if out.returncode != 0 or t <= 0:
        raise ResultsError(f"no creation time for {path}: cannot time its run")
    return t


ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
TRANSIENT = re.compile(r"^Transient analysis time = ([0-9.eE+-]+)", re.MULTILINE)
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)


def phases(text: str) -> tuple[float, float, float] | None:
    """(parse and expand, operating point, transient) in seconds, from the rusage
    lines a deck prints after its transient, or None where it printed none."""
    found = [pattern.findall(text) for pattern in (ANALYSIS, TRANSIENT, ELAPSED)]
    if not all(found):
        return None
    analysis, transient, elapsed = (float(f[-1]) for f in found)
    if not 0 <= transient <= analysis <= elapsed:
        raise ResultsError(f"run times out of order: transient {transient} s, analysis "
                           f"{analysis} s, elapsed {elapsed} s")
    return elapsed - analysis, analysis - transient, transient


def run_logs(bench: Path) -> list[Path]:
    """Each run's log (a deck's run.log, a command bench's command.log)."""
    logs = []
    for run in sorted(p for p in bench.iterdir() if p.is_dir()):
        for name in ("run.log", "command.log"):
            if (run / name).exists():
                logs.append(run / name)
                break
    return logs


def run_minutes(log: Path) -> float:
    return (log.stat().st_mtime - created(log)) / 60


def all_run_minutes(signoff_dirs: list[Path]) -> float:
    """Run-minutes of every bench run of these folders, the faults' reruns included."""
    total = 0.0
    for folder in signoff_dirs:
        for spec in [folder / "spec", *sorted(folder.glob("faults/*/run/spec"))]:
            if spec.is_dir():
                total += sum(run_minutes(log) for bench in sorted(spec.iterdir())
                             if bench.is_dir() for log in run_logs(bench))
    return total


def bench_times(signoff_dir: Path) -> str:
    """Runs, median, longest and summed run time, peak memory, and the median run's
    split into parse and expand, operating point and transient, for each bench."""
    spec = signoff_dir / "spec"
    if not spec.is_dir():
        raise ResultsError(f"no folder {spec}")
    lines = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        minutes, peaks, split = [], [], []
        for log in run_logs(bench):
            minutes.append(run_minutes(log))
            text = log.read_text(errors="replace")
            found = PEAK.findall(text)
            if found:
                peaks.append(int(found[-1]))
            try:
                parts = phases(text)
            except ResultsError as e:
                raise ResultsError(f"{log}: {e}") from e
            if parts:
                split.append(parts)
        if not minutes:
            continue
        median = statistics.median(minutes)
        ratio = f"{max(minutes) / median:.2f}" if median > 0 else "n/a"
        if len(peaks) == len(minutes):
            memory = f"{max(peaks)}"
        else:
            memory = f"not printed by {len(minutes) - len(peaks)} of {len(minutes)} runs"
        if len(split) == len(minutes):
            times = " | ".join(f"{statistics.median(p[k] for p in split):.0f}" for k in range(3))
        else:
            times = " | ".join(["not printed"] * 3)
        lines.append(f"| {bench.name} | {len(minutes)} | {median:.1f} | {max(minutes):.1f} | "
                     f"{ratio} | {sum(minutes):.1f} | {memory} | {times} |")
    if not lines:
        raise ResultsError(f"no bench runs under {spec}")
    return ("| bench | runs | median run, min | longest run, min | longest / median "
            "| run-minutes, summed | peak memory of a run, MB | parse and expand, s "
            "| operating point, s | transient, s |\n"
            "|---|---|---|---|---|---|---|---|---|---|\n" + "\n".join(lines) + "\n")


def two_core_estimate(signoff_dirs: list[Path], check_seconds: float, cores: int,
                      crowding: float) -> str:
    """make check's time on 2 cores from a run on `cores` cores.

    The run-minutes R of every bench run (faults' reruns too) were spent `cores` at
    a time, so the steps that ran alone took the rest of the wall time, T - R /
    cores (imperfect packing of the last runs counts there too). On 2 cores a run
    is `crowding` times faster than with `cores` of them sharing the machine, so
    the estimate is T - R / cores + R / (2 crowding).
    """
    if check_seconds <= 0 or cores < 2 or crowding < 1:
        raise ResultsError(f"no estimate from {check_seconds} s on {cores} cores "
                           f"at a crowding of {crowding}")
    total = check_seconds / 60
    work = all_run_minutes(signoff_dirs)
    serial = total - work / cores
    if serial < 0:
        raise ResultsError(f"{work:.0f} run-minutes cannot fit in {total:.1f} minutes "
                           f"on {cores} cores")
    estimate = serial + work / (2 * crowding)
    return (f"make check took {total:.1f} minutes on {cores} cores for {work:.0f} "
            f"run-minutes over {len(signoff_dirs)} configurations, so the steps that "
            f"ran alone took {serial:.1f} minutes. A run is {crowding:.2f} times faster "
            f"with 2 at once than with {cores}, so 2 cores would take about "
            f"{serial:.1f} + {work:.0f} / 2 / {crowding:.2f} = **{estimate:.0f} minutes**.\n")


def leaf_block(leaf_dir: Path) -> str:
    """One drawn leaf's configuration: its verdict, checks, figures and rows, as
    signoff wrote them (report.json and spec/table.md)."""
    path = leaf_dir / "report.json"
    try:
        report = json.loads(path.read_text())
        name, verdict, checks, figures = (report["name"], report["verdict"], report["checks"],
                                          report["figures"])
        statuses = [(check, entry["status"]) for check, entry in checks.items()]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as e:
        raise ResultsError(f"{path}: no name, verdict, checks and figures: {e}") from e
    table = leaf_dir / "spec" / "table.md"
    try:
        rows = table.read_text().strip()
    except OSError as e:
        raise ResultsError(f"cannot read {table}: {e}") from e
    if not rows.startswith("| Row |"):
        raise ResultsError(f"{table}: no table of rows")
    lines = [f"#### {name}", "", f"`signoff run signoff/{name}.toml` ended in {verdict} "
             "(report.json).", "", "| check | status |", "|---|---|"]
    lines += [f"| {check} | {status} |" for check, status in statuses]
    lines += ["", "| figure | value |", "|---|---|"]
    lines += [f"| {figure} | {value:.6g} |" for figure, value in sorted(figures.items())]
    return "\n".join(lines + ["", rows])


def leaves_block(leaf_dirs: list[Path], run: str) -> str:
    """Every drawn leaf's block between the leaves markers."""
    body = "\n\n".join(leaf_block(d) for d in leaf_dirs)
    return (f"{LEAVES_BEGIN}\n<!-- written by `python3 -m galram.results`; do not edit -->\n\n"
            f"From {run}.\n\n{body}\n{LEAVES_END}")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("signoff_dir", type=Path)
    ap.add_argument("--run", required=True, help="the run that made the figures (command, date)")
    ap.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    ap.add_argument("--readme", type=Path, default=Path("README.md"))
    ap.add_argument("--config", type=Path, default=Path("signoff/galram.toml"))
    ap.add_argument("--datasheet", type=Path, default=Path("docs/datasheet.md"))
    ap.add_argument("--leaf", type=Path, action="append", default=[],
                    help="a drawn leaf's configuration run folder (galram_array, ...)")
    ap.add_argument("--layout-doc", type=Path, default=Path("docs/layout.md"))
    ap.add_argument("--also", type=Path, action="append", default=[],
                    help="another configuration's run folder of the same make check, "
                         "whose runs count toward the 2-core estimate")
    ap.add_argument("--check-seconds", type=float, required=True,
                    help="make check's wall time in that run (the CI log's last line)")
    ap.add_argument("--cores", type=int, default=8, help="the cores that run had")
    ap.add_argument("--crowding", type=float, required=True,
                    help="how many times faster a whole-macro run is with 2 at once than "
                         "with --cores at once, measured on the same host")
    a = ap.parse_args(argv)
    try:
        rows = load_table(a.signoff_dir / "spec" / "table.md")
        values = load_values(a.signoff_dir / "spec" / "values.csv")
        netlists = load_netlists(a.signoff_dir / "spec" / "values.csv")
        pending = load_pending(a.pending)
        names, benches = load_config(a.config)
        extracted = extracted_benches(a.signoff_dir)
        sources = {names.get(r["Row"], r["Row"]): source(names.get(r["Row"], r["Row"]), netlists,
                                                          benches, extracted) for r in rows}
        body = (f"{BEGIN}\n<!-- written by `python3 -m galram.results`; do not edit -->\n\n"
                f"From {a.run}. Limit and status are signoff's own (spec/table.md); the "
                "corner columns hold the figures it wrote for each row (spec/values.csv).\n\n"
                + results_table(rows, values, pending, names, sources)
                + "\nTime and memory of each bench's runs in that run (the three last "
                "columns from the median run's own rusage lines):\n\n"
                + bench_times(a.signoff_dir) + "\n"
                + two_core_estimate([a.signoff_dir, *a.also], a.check_seconds, a.cores,
                                    a.crowding) + END)
        sheet = (f"{SHEET_BEGIN}\n<!-- written by `python3 -m galram.results`; do not edit -->"
                 f"\n\nFrom {a.run}. Figure, place, limit and status are signoff's own "
                 "(spec/table.md), the source is the netlist of the row's runs "
                 "(spec/values.csv, and each run's cells.spice for the array).\n\n"
                 + datasheet_table(rows, pending, names, sources, values) + SHEET_END)
        readme = between(a.readme, BEGIN, END, body)
        layout_doc = None
        if a.leaf:
            block = leaves_block(a.leaf, a.run)
            readme = between_text(readme, a.readme, LEAVES_BEGIN, LEAVES_END, block)
            layout_doc = between(a.layout_doc, LEAVES_BEGIN, LEAVES_END, block)
        datasheet = between(a.datasheet, SHEET_BEGIN, SHEET_END, sheet)
        a.readme.write_text(readme)
        a.datasheet.write_text(datasheet)
        if layout_doc is not None:
            a.layout_doc.write_text(layout_doc)
    except ResultsError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
