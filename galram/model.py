"""The model bench: the real-number model's access time against the transistors.

Three short block decks at the corner give the model's parameters:

    benches/model_cell.sp     I_cell (one replica cell), V_M (the timer's first
                              inverter), write margin at two GNDH and two supplies
    benches/model_array.sp    t_in, t_en, t_rwl (row decoder into the array), C_rbl
    benches/model_leak.sp     array leakage against temperature
    benches/model_sense.sp    t_rt (rbl at V_M to sae), t_sa, t_out

Icarus then runs model/galram_model.sv under model/galram_model_read.sv, which
times one read, and benches/model_reference.sp runs one write and one read on
the whole macro, measured as the burst bench's access_ns (galram.burst). The
figures: access_error_pct (|model - reference| / reference), model_access_ns,
reference_access_ns and the model's terms.

Run by signoff as a command bench (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_T_SEQ), from the project's root:

    python3 -m galram.model
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from galram.burst import access_times
from galram.cycles import load_run
from galram.wave import MeasurementError, fmt, read_wrdata, require_time, run_cli
from galram.wm import flip_voltage

# the design's own values
GNDH_V = 0.15             # regulated cell ground
REPLICA_CELLS = 4         # k: replica cells on rwl
WM_GNDH_LOW = 0.11        # the write margin's GNDH points (model_cell.sp)
WM_GNDH_HIGH = 0.19
LEAK_TEMP_REF_C = 27.0
KELVIN = 273.15
BOLTZMANN_EV = 8.617333e-5   # eV/K
SUPPLY_RANGE = (1.5, 1.95)

NGSPICE_INIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
"""

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
_ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


@dataclass(frozen=True)
class Corner:
    vdd: float
    temp_c: float
    t_seq_ns: float
    header: Path
    netlist: Path
    run_dir: Path
    root: Path


def _env_number(name: str) -> float:
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise MeasurementError(f"{name} is not set: run under signoff")
    try:
        value = float(text)
    except ValueError as exc:
        raise MeasurementError(f"{name} is not a number: '{text}'") from exc
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite: '{text}'")
    return value


def _env_file(name: str) -> Path:
    text = os.environ.get(name)
    if not text:
        raise MeasurementError(f"{name} is not set: run under signoff")
    path = Path(text)
    if not path.is_file():
        raise MeasurementError(f"{name}: {path}: no such file")
    return path


def corner_from_env(root: Path) -> Corner:
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise MeasurementError("SIGNOFF_DIR is not set: run under signoff")
    if not (root / "spice" / "galram.spice").is_file():
        raise MeasurementError(f"{root}: not the project's root (no spice/galram.spice)")
    vdd = _env_number("SIGNOFF_VDD")
    if not 0.5 <= vdd <= 3.0:
        raise MeasurementError(f"SIGNOFF_VDD = {vdd} V is out of range (0.5 to 3 V)")
    t_seq = _env_number("SIGNOFF_T_SEQ")
    if not 0 < t_seq < 25e-9:
        raise MeasurementError(f"SIGNOFF_T_SEQ = {t_seq} s is not a delay within a cycle")
    return Corner(vdd=vdd, temp_c=_env_number("SIGNOFF_TEMP"), t_seq_ns=t_seq * 1e9,
                  header=_env_file("SIGNOFF_HEADER"), netlist=_env_file("SIGNOFF_NETLIST"),
                  run_dir=Path(run_dir), root=root)


# ngspice output

def parse_figures(text: str, names: list[str], where: str) -> dict[str, float]:
    """The 'name = number' lines of a log; every name asked for must be there once
    and finite."""
    found: dict[str, list[float]] = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m:
            try:
                found.setdefault(m.group(1).lower(), []).append(float(m.group(2)))
            except ValueError:
                continue
    out = {}
    for name in names:
        values = found.get(name.lower(), [])
        if not values:
            raise MeasurementError(f"{where}: no figure '{name}'")
        if len(values) > 1:
            raise MeasurementError(f"{where}: figure '{name}' is printed {len(values)} times")
        if not math.isfinite(values[0]):
            raise MeasurementError(f"{where}: figure '{name}' is not finite")
        out[name] = values[0]
    return out


_ROOT_INCLUDE = re.compile(r"^\.include\s+\"?\$ROOT/([^\"\s]+)\"?\s*$", re.IGNORECASE)


def with_root(lines: list[str], root: Path, depth: int = 0) -> list[str]:
    """$ROOT made the project's root, and each '.include $ROOT/...' put in place
    (ngspice would take $ROOT in an included file's control block for a variable)."""
    if depth > 4:
        raise MeasurementError("includes nest more than four deep")
    out = []
    for line in lines:
        m = _ROOT_INCLUDE.match(line.strip())
        if m:
            path = root / m.group(1)
            if not path.is_file():
                raise MeasurementError(f"{line.strip()}: {path}: no such file")
            out.append(f"* included from {m.group(1)}")
            out += with_root(path.read_text().splitlines(), root, depth + 1)
        else:
            out.append(line.replace("$ROOT", str(root)))
    return out


def deck_text(deck: Path, corner: Corner, params: dict[str, float]) -> str:
    """The deck as run: its title, the corner's header and cells, the params, its body."""
    if not deck.is_file():
        raise MeasurementError(f"{deck}: no such file")
    lines = deck.read_text().splitlines()
    if not lines or lines[0].startswith(("*", ".")):
        raise MeasurementError(f"{deck}: the first line must be the deck's title")
    body = "\n".join(with_root(lines[1:], corner.root))
    head = [lines[0], f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    head += [f".param {k}={v:.9g}" for k, v in params.items()]
    return "\n".join(head) + "\n" + body + "\n"


def run_ngspice(deck: Path, corner: Corner, params: dict[str, float],
                figures: list[str]) -> dict[str, float]:
    """Run one deck in the run folder; its figures, or an error if it failed."""
    run_deck = corner.run_dir / deck.name
    run_deck.write_text(deck_text(deck, corner, params))
    (corner.run_dir / ".spiceinit").write_text(NGSPICE_INIT)
    log = run_deck.with_suffix(".log")
    start = time.monotonic()
    with log.open("w") as fh:
        proc = subprocess.run(["ngspice", "-b", run_deck.name], cwd=corner.run_dir,
                              stdout=fh, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    print(f"model: {deck.name} ran in {time.monotonic() - start:.1f} s")
    if proc.returncode != 0:
        raise MeasurementError(f"{log}: ngspice exited with status {proc.returncode}")
    errors = [ln.strip() for ln in text.splitlines() if _ERROR.match(ln)]
    if errors:
        raise MeasurementError(f"{log}: {errors[0]}")
    return parse_figures(text, figures, str(log))


# parameters from the block decks

def harmonic_mean_current(v: np.ndarray, i: np.ndarray, low: float, high: float) -> float:
    """The current that discharges a capacitor from high to low in the same time as
    i(v): (high - low) / integral of dv / i(v)."""
    if high <= low:
        raise MeasurementError(f"empty swing: {low:.3f} to {high:.3f} V")
    order = np.argsort(v)
    v, i = v[order], i[order]
    if low < v[0] - 1e-9 or high > v[-1] + 1e-9:
        raise MeasurementError(f"the sweep covers {v[0]:.3f} to {v[-1]:.3f} V, "
                               f"not the swing {low:.3f} to {high:.3f} V")
    inner = (v > low) & (v < high)
    grid = np.concatenate(([low], v[inner], [high]))
    current = np.interp(grid, v, i)
    if np.any(current <= 0):
        raise MeasurementError(f"the cell current is not positive over "
                               f"{low:.3f} to {high:.3f} V (least {current.min():.3g} A)")
    return float((high - low) / np.trapezoid(1.0 / current, grid))


def other_supply(vdd: float) -> float:
    """The second supply of the write margin's slope: 0.2 V inside the range."""
    return vdd + 0.2 if vdd + 0.2 <= SUPPLY_RANGE[1] + 1e-9 else vdd - 0.2


def write_margin_fit(vdd: float, vdd_other: float, wm_low: float, wm_high: float,
                     wm_other: float) -> dict[str, float]:
    """The model's plane through three write margins (mV): (vdd, 110 mV),
    (vdd, 190 mV) and (vdd_other, 110 mV)."""
    if abs(vdd_other - vdd) < 1e-3:
        raise MeasurementError("the write margin's two supplies are the same")
    return {"WM_REF_MV": wm_low, "WM_VDD_REF": vdd, "WM_GNDH_REF": WM_GNDH_LOW,
            "WM_PER_VDD": (wm_other - wm_low) / (vdd_other - vdd),
            "WM_PER_GNDH": (wm_high - wm_low) / (WM_GNDH_HIGH - WM_GNDH_LOW)}


def leakage_fit(temp_c: np.ndarray, leak_ua: np.ndarray) -> dict[str, float]:
    """A floor plus an Arrhenius term: least squares of ln(leakage) on 1/T over the
    points at least ten times the smallest (where the Arrhenius term rules),
    giving its value at 27 C and its activation energy; the floor is what the
    coldest point holds beyond it."""
    if temp_c.size < 3 or np.ptp(temp_c) <= 0:
        raise MeasurementError("the leakage needs at least three temperatures")
    if np.any(leak_ua <= 0):
        raise MeasurementError(f"array leakage is not positive (least {leak_ua.min():.3g} uA)")
    steep = leak_ua >= 10.0 * leak_ua.min()
    if np.count_nonzero(steep) < 2:
        raise MeasurementError("array leakage does not grow with temperature")
    inverse = 1.0 / (LEAK_TEMP_REF_C + KELVIN) - 1.0 / (temp_c + KELVIN)
    slope, intercept = np.polyfit(inverse[steep], np.log(leak_ua[steep]), 1)
    if slope <= 0:
        raise MeasurementError("array leakage does not grow with temperature")
    cold = int(np.argmin(temp_c))
    floor = leak_ua[cold] - math.exp(intercept + slope * inverse[cold])
    return {"LEAK_FLOOR_UA": max(0.0, float(floor)), "LEAK_REF_UA": float(math.exp(intercept)),
            "LEAK_TEMP_REF_C": LEAK_TEMP_REF_C, "LEAK_EA_EV": float(slope * BOLTZMANN_EV)}


def leakage_ua(params: dict[str, float], temp_c: float) -> float:
    """The model's array leakage (the same equation as galram_model.sv)."""
    inverse = 1.0 / (params["LEAK_TEMP_REF_C"] + KELVIN) - 1.0 / (temp_c + KELVIN)
    return params["LEAK_FLOOR_UA"] + params["LEAK_REF_UA"] * math.exp(
        params["LEAK_EA_EV"] / BOLTZMANN_EV * inverse)


def slower_edge(figures: dict[str, float]) -> tuple[float, float]:
    """t_sa and t_out of the slower of the two q edges."""
    rise = (figures["t_sa_rise_ns"], figures["t_out_rise_ns"])
    fall = (figures["t_sa_fall_ns"], figures["t_out_fall_ns"])
    return rise if sum(rise) >= sum(fall) else fall


def replica_ns(c_rbl_ff: float, vdd: float, v_m: float, k: float, i_cell_ua: float) -> float:
    """C_rbl (VDD - V_M) / (k I_cell); fF x V / uA is ns."""
    return c_rbl_ff * (vdd - v_m) / (k * i_cell_ua)


def params_svh(params: dict[str, float]) -> str:
    """The model's parameter overrides, one '.NAME(value)' a line."""
    return ",\n".join(f"    .{k}({v:.9g})" for k, v in params.items()) + "\n"


def access_error_pct(model_ns: float, reference_ns: float) -> float:
    if reference_ns <= 0:
        raise MeasurementError(f"reference access {reference_ns} ns is not positive")
    return abs(model_ns - reference_ns) / reference_ns * 100.0


# the model in Icarus

def run_icarus(corner: Corner, params: dict[str, float], top: str) -> str:
    """Build model/TOP.sv with the model and these parameters, run it in the run
    folder and return what it printed."""
    (corner.run_dir / "galram_model_params.svh").write_text(params_svh(params))
    sources = [corner.root / "model" / f"{top}.sv", corner.root / "model" / "galram_model.sv"]
    image = corner.run_dir / f"{top}.vvp"
    try:
        build = subprocess.run(["iverilog", "-g2012", "-I", str(corner.run_dir), "-o", str(image)]
                               + [str(s) for s in sources], capture_output=True, text=True)
    except FileNotFoundError as exc:
        raise MeasurementError("iverilog is not on the path") from exc
    if build.returncode != 0:
        raise MeasurementError(f"iverilog failed on {top}: {build.stderr.strip()}")
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         cwd=corner.run_dir)
    (corner.run_dir / f"{top}.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0 or "error" in sim.stdout.lower():
        raise MeasurementError(f"{top} failed: {(sim.stdout + sim.stderr).strip()}")
    return sim.stdout


def run_model(corner: Corner, params: dict[str, float]) -> float:
    """The model's access time (ns) from galram_model_read."""
    out = run_icarus(corner, params, "galram_model_read")
    return parse_figures(out, ["model_access_ns"], "galram_model_read")["model_access_ns"]


# the block decks

@dataclass(frozen=True)
class CellFigures:
    v_m: float                  # V
    i_cell_ua: float
    vdd_other: float
    wm_mv: tuple[float, float, float]
    wm_params: dict[str, float]


def measure_cell(corner: Corner) -> CellFigures:
    vdd = corner.vdd
    vdd_other = other_supply(vdd)
    cell = run_ngspice(corner.root / "benches" / "model_cell.sp", corner,
                       {"gndh": GNDH_V, "vdd_other": vdd_other}, ["v_m_v"])
    v_m = cell["v_m_v"]
    if not 0.2 * vdd < v_m < 0.8 * vdd:
        raise MeasurementError(f"V_M = {v_m:.3f} V is not a switching point of a {vdd} V inverter")
    iv = read_wrdata(corner.run_dir / "model_cell_iv.txt")
    i_cell_ua = harmonic_mean_current(iv.col("v_bl"), iv.col("i_cell"), v_m, vdd) * 1e6
    tab = read_wrdata(corner.run_dir / "model_cell_wm.txt")
    require_time(tab.scale, tab.path)
    wm = tuple(flip_voltage(tab.scale, tab.col(f"bl{n}"), tab.col(f"q{n}"), tab.col(f"qb{n}"),
                            f"write margin cell {n}") * 1e3 for n in (1, 2, 3))
    return CellFigures(v_m, i_cell_ua, vdd_other, wm, write_margin_fit(vdd, vdd_other, *wm))


@dataclass(frozen=True)
class ArrayFigures:
    delays: dict[str, float]    # t_in_ns, t_en_ns, t_rwl_ns
    c_rbl_ff: float
    leak_temp_c: np.ndarray
    leak_ua: np.ndarray
    leak_params: dict[str, float]


def state_ties(instance: str, rows: int = 16, columns: int = 16) -> str:
    """Switches that hold a checkerboard in the cells of an array instance until
    15 ps: the high node of each cell (q for a 1) is tied to init_rail, at vdd."""
    lines = ["* cell states: a checkerboard, held until 15 ps",
             "vinit_rail init_rail 0 {vdd}",
             "vinit_release init_release 0 pwl(0 1 10p 1 20p 0)",
             ".model init_switch sw vt=0.5 vh=0 ron=1 roff=1e15"]
    for row in range(rows):
        for column in range(columns):
            node = "q" if (row + column) % 2 else "qb"
            lines.append(f"sinit_r{row}_c{column} {instance}.xr{row}_xc{column}_{node} "
                         "init_rail init_release 0 init_switch")
    return "\n".join(lines) + "\n"


def measure_array(corner: Corner, cell: CellFigures) -> ArrayFigures:
    i_test = REPLICA_CELLS * cell.i_cell_ua * 1e-6
    (corner.run_dir / "model_array_states.inc").write_text(state_ties("xarray"))
    figures = run_ngspice(corner.root / "benches" / "model_array.sp", corner,
                          {"gndh": GNDH_V, "v_m": cell.v_m, "i_test": i_test},
                          ["c_rbl_ff", "t_in_ns", "t_en_ns", "t_rwl_ns"])
    if figures["c_rbl_ff"] <= 0:
        raise MeasurementError(f"C_rbl = {figures['c_rbl_ff']:.4g} fF is not positive")
    run_ngspice(corner.root / "benches" / "model_leak.sp", corner, {"gndh": GNDH_V}, [])
    leak = read_wrdata(corner.run_dir / "model_leak.txt")
    temps, leak_ua = leak.scale, leak.col("leak_ua")
    return ArrayFigures({k: figures[k] for k in ("t_in_ns", "t_en_ns", "t_rwl_ns")},
                        figures["c_rbl_ff"], temps, leak_ua, leakage_fit(temps, leak_ua))


def measure_sense(corner: Corner, cell: CellFigures, array: ArrayFigures) -> dict[str, float]:
    slope = REPLICA_CELLS * cell.i_cell_ua * 1e-6 / (array.c_rbl_ff * 1e-15)
    return run_ngspice(corner.root / "benches" / "model_sense.sp", corner,
                       {"v_m": cell.v_m, "rbl_slope": slope,
                        "split": (corner.vdd - cell.v_m) / REPLICA_CELLS},
                       ["t_rt_ns", "t_sa_rise_ns", "t_out_rise_ns", "t_sa_fall_ns",
                        "t_out_fall_ns"])


def model_params(corner: Corner, cell: CellFigures, array: ArrayFigures,
                 sense: dict[str, float] | None = None) -> dict[str, float]:
    """The model's parameters at the corner; without the sense figures the
    model's defaults stand for t_rt, t_sa and t_out."""
    params = {"VDD": corner.vdd, "GNDH": GNDH_V, "TEMP_C": corner.temp_c,
              "T_SEQ_NS": corner.t_seq_ns, "T_IN_NS": array.delays["t_in_ns"],
              "T_EN_NS": array.delays["t_en_ns"], "T_RWL_NS": array.delays["t_rwl_ns"]}
    if sense is not None:
        t_sa, t_out = slower_edge(sense)
        params.update({"T_RT_NS": sense["t_rt_ns"], "T_SA_NS": t_sa, "T_OUT_NS": t_out})
    params.update({"C_RBL_FF": array.c_rbl_ff, "V_M": cell.v_m,
                   "K_REPLICA": float(REPLICA_CELLS), "I_CELL_UA": cell.i_cell_ua,
                   **cell.wm_params, **array.leak_params})
    for name, value in params.items():
        if name.startswith("T_") and name != "T_SEQ_NS" and value <= 0:
            raise MeasurementError(f"{name} = {value:.4g} ns: a delay must be positive")
    return params


def main(argv: list[str]) -> int:
    if argv:
        print("usage: python3 -m galram.model (under signoff: SIGNOFF_* set)", file=sys.stderr)
        return 2
    corner = corner_from_env(Path.cwd())

    cell = measure_cell(corner)
    array = measure_array(corner, cell)
    sense = measure_sense(corner, cell, array)
    params = model_params(corner, cell, array, sense)
    model_ns = run_model(corner, params)

    # reference: the whole macro
    run_ngspice(corner.root / "benches" / "model_reference.sp", corner, {}, [])
    run = load_run(str(corner.root / "tests" / "cases" / "model.ops"),
                   str(corner.run_dir / "model_reference.txt"), corner.vdd)
    reference_ns = max(a for _, _, a in access_times(run)) * 1e9

    print(fmt("access_error_pct", access_error_pct(model_ns, reference_ns)))
    print(fmt("model_access_ns", model_ns))
    print(fmt("reference_access_ns", reference_ns))
    for name, value in array.delays.items():
        print(fmt(name, value))
    print(fmt("t_replica_ns", replica_ns(array.c_rbl_ff, corner.vdd, cell.v_m,
                                         REPLICA_CELLS, cell.i_cell_ua)))
    print(fmt("t_rt_ns", params["T_RT_NS"]))
    print(fmt("t_sa_ns", params["T_SA_NS"]))
    print(fmt("t_out_ns", params["T_OUT_NS"]))
    print(fmt("c_rbl_ff", array.c_rbl_ff))
    print(fmt("v_m_v", cell.v_m))
    print(fmt("i_cell_ua", cell.i_cell_ua))
    print(fmt("wm_model_mv", cell.wm_params["WM_REF_MV"]))
    return 0


if __name__ == "__main__":
    run_cli(main)
