#!/usr/bin/env python3
"""Run galram_seq through the stock ORFS flow and print the flow bench's figures."""

import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"

STEPS = ["synth", "floorplan", "place", "cts", "route", "do-finish"]
CORNERS = ["slow", "fast"]
PULSES = ["pre_n", "wl_en"]
LEVELS = ["wen", "ren", "ready"] + [f"a[{i}]" for i in range(4)] + [f"d[{i}]" for i in range(16)]

# The launch skew each skew row runs with: (row, its `at` parameter).
SKEW_ROWS = {
    "address": ("skew_late_address", "t_late_ad"),
    "wen": ("skew_late_wen", "t_late_wen"),
    "wl_en_late": ("skew_early_precharge", "t_late_en"),
}

# Timing repair after the tree is built, with port delays that now count from
# the registers' mean clock arrival (ORFS runs it as POST_CTS_TCL).
POST_CTS_TCL = r"""
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
repair_timing_helper
detailed_placement
"""

# STA on the routed design with the flow's own extraction. Each line that
# starts with "arrival" gives, for one output, corner, analysis, launching clock
# edge and output transition, the data arrival from the clk port and the clock
# arrival at the check's reference register.
REPORT_TCL = r"""
set ::clock_tree_built 1
source /opt/signoff/sdc.tcl
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
puts "period [get_property [get_clocks clk] period]"

foreach corner $::env(CORNERS) {
  puts "latency $corner [mean_clock_arrival clk $corner]"
  foreach delay {max min} {
    set worst ""
    foreach path_end [find_timing_paths -path_delay $delay -corner $corner \
                        -group_path_count 1] {
      set slack [$path_end slack]
      if { $worst == "" || $slack < $worst } { set worst $slack }
    }
    puts "slack $corner $delay [sta::format_time $worst 5]"
  }
}

foreach port [get_ports -quiet *] {
  if { [get_property $port direction] != "output" } { continue }
  set name [get_full_name $port]
  foreach corner $::env(CORNERS) {
    foreach delay {max min} {
      foreach edge {rise fall} {
        foreach transition {rise fall} {
          set path_ends [find_timing_paths -path_delay $delay -corner $corner \
                           -${edge}_from [get_clocks clk] -${transition}_to $port]
          foreach path_end $path_ends {
            puts "arrival $name $corner $delay $edge $transition\
                  [sta::format_time [$path_end data_arrival_time] 5]\
                  [sta::format_time [$path_end target_clk_delay] 5]"
          }
        }
      }
    }
  }
}

report_checks -path_delay max -corner slow -format full_clock_expanded -digits 4
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 4
"""


def fail(message, log=None):
    if log is not None and log.exists():
        tail = log.read_text(errors="replace").splitlines()[-40:]
        print("\n".join(tail), file=sys.stderr)
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            fail(f"{name} is not set")
    return env


def flow_variables(env, make):
    """The corners, their Liberty and the results and log folders, as ORFS sees them."""
    names = ["CORNERS", "RESULTS_DIR", "LOG_DIR"] + [f"{c.upper()}_LIB_FILES" for c in CORNERS]
    done = subprocess.run(make + [f"print-{name}" for name in names], env=env,
                          capture_output=True, text=True)
    found = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.strip()
    if done.returncode != 0 or any(not found.get(name) for name in names):
        fail(f"ORFS did not give {', '.join(names)}: {done.stderr.strip()}")
    if found["CORNERS"].split() != CORNERS:
        fail(f"flow/config.mk sets CORNERS = {found['CORNERS']}, not {' '.join(CORNERS)}")
    found["RESULTS"] = found.pop("RESULTS_DIR")
    return found


def run_flow(env, work, make):
    (work / "post_cts.tcl").write_text(POST_CTS_TCL)
    log = work / "flow.log"
    with log.open("w") as out:
        for step in STEPS:
            start = time.monotonic()
            done = subprocess.run(make + [step], stdout=out, stderr=subprocess.STDOUT,
                                  env=env)
            out.write(f"== {step}: {time.monotonic() - start:.1f} s\n")
            out.flush()
            if done.returncode != 0:
                fail(f"flow step {step} failed (see {log})", log)


def route_violations(env):
    metrics = Path(env["LOG_DIR"]) / "5_2_route.json"
    if not metrics.exists():
        fail(f"{metrics} is missing")
    data = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in data:
        fail(f"{metrics} has no {key}")
    return int(data[key])


def run_report(env, work):
    script = work / "report.tcl"
    script.write_text(REPORT_TCL)
    log = work / "report.log"
    with log.open("w") as out:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1",
                               "-exit", str(script)],
                              stdout=out, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        fail(f"the timing report failed (see {log})", log)

    slack = {}
    arrival = {}
    latency = {}
    period = None
    for line in log.read_text().splitlines():
        words = line.split()
        try:
            if words[:1] == ["period"] and len(words) == 2:
                period = float(words[1])
            elif words[:1] == ["latency"] and len(words) == 3:
                latency[words[1]] = float(words[2])
            elif words[:1] == ["slack"] and len(words) == 4:
                slack[words[1], words[2]] = float(words[3])
            elif words[:1] == ["arrival"] and len(words) == 8:
                key = tuple(words[1:6])
                if key in arrival:
                    fail(f"two paths for one case in {log}: {line}")
                arrival[key] = float(words[6]), float(words[7])
        except ValueError:
            fail(f"unreadable line in {log}: {line}")
    for corner in CORNERS:
        for delay in ("max", "min"):
            if (corner, delay) not in slack:
                fail(f"no {delay} slack at the {corner} corner in {log}")
    if period is None:
        fail(f"no clock period in {log}")
    for corner in CORNERS:
        if latency.get(corner, 0.0) <= 0.0:
            fail(f"no clock tree latency at the {corner} corner in {log}")
    return period, latency, slack, arrival


def clock_to_output(arrival, period, reference):
    """Each output's clock-to-output by corner: {(port, edge): {(corner, delay): ns}}.

    With reference, it counts from the clock's arrival at the register the port
    delays refer to, as the check does (so a setup slack is t_seq less this).
    Without, it counts from the clock edge at the clk port. Either way it takes
    what the macro can see: a, d, wen, ren and ready move either way on the
    rising edge, pre_n and wl_en rise on the rising edge and fall on the falling
    edge. The pulses' other two transitions have no setup path, because the SDC
    declares the returns of the flops that make them false.
    """
    launch = {"rise": 0.0, "fall": period / 2}
    table = {}
    for port in LEVELS + PULSES:
        if port not in PULSES:
            cases = [("rise", "rise"), ("rise", "fall")]
        else:
            cases = [("rise", "rise"), ("fall", "fall")]
        for corner in CORNERS:
            for delay in ("max", "min"):
                for edge, transition in cases:
                    key = (port, corner, delay, edge, transition)
                    if key not in arrival:
                        fail(f"no {delay} path to {port} ({transition}) from the "
                             f"{edge} edge at the {corner} corner")
                    row = table.setdefault((port, edge), {})
                    data, clock = arrival[key]
                    value = data - launch[edge] - (clock if reference else 0.0)
                    pick = max if delay == "max" else min
                    row[corner, delay] = pick(value, row.get((corner, delay), value))
    return table


def skews(table):
    """Worst launch skew of each group at either corner: late side at its max, early at its min."""
    def late(ports, edge, corner):
        return max(table[port, edge][corner, "max"] for port in ports)

    def early(ports, edge, corner):
        return min(table[port, edge][corner, "min"] for port in ports)

    address = [port for port in LEVELS if port[0] in "ad"]
    result = {}
    for corner in CORNERS:
        values = {
            "address": late(address, "rise", corner) - early(["wl_en"], "rise", corner),
            "wen": late(["wen"], "rise", corner) - early(["wl_en"], "rise", corner),
            "wl_en_late": max(late(["wl_en"], edge, corner) - early(["pre_n"], edge, corner)
                             for edge in ("rise", "fall")),
            "pre_n_late": max(late(["pre_n"], edge, corner) - early(["wl_en"], edge, corner)
                                for edge in ("rise", "fall")),
        }
        for name, value in values.items():
            result[name] = max(value, result.get(name, value))
    return result


def covered_skews():
    """The launch skews the skew rows run with, from the project's configuration (ns)."""
    config = tomllib.loads((ROOT / "signoff" / "galram.toml").read_text())
    rows = {row["name"]: row for row in config.get("spec", [])}
    covered = {}
    for group, (row, parameter) in SKEW_ROWS.items():
        try:
            covered[group] = float(rows[row]["at"][parameter]) * 1e9
        except (KeyError, TypeError, ValueError):
            fail(f"signoff/galram.toml: row {row} has no at.{parameter}")
    return covered


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/flow",
                        help="build folder, emptied first (default: build/flow)")
    parser.add_argument("overrides", nargs="*", metavar="VAR=VALUE",
                        help="ORFS variables over flow/config.mk, for exploration")
    args = parser.parse_args()
    work = (ROOT / args.work).resolve()

    start = time.monotonic()
    env = environment()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "NUM_CORES=1"] + args.overrides
    env.update(flow_variables(env, make))

    run_flow(env, work, make)
    violations = route_violations(env)
    period, latency, slack, arrival = run_report(env, work)
    table = clock_to_output(arrival, period, reference=True)
    from_port = clock_to_output(arrival, period, reference=False)
    skew = skews(from_port)
    covered = covered_skews()
    seconds = time.monotonic() - start
    peak_mb = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024

    # clock-to-output table
    print(f"{'output':8} {'edge':5} " + " ".join(
        f"{corner + ' ' + delay:>9}" for corner in CORNERS for delay in ("min", "max")))
    for (port, edge), row in table.items():
        print(f"{port:8} {edge:5} " + " ".join(
            f"{row[corner, delay]:9.4f}" for corner in CORNERS for delay in ("min", "max")))

    for corner in CORNERS:
        print(f"clock_latency_{corner}_ns = {latency[corner]:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner, 'max']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner, 'min']:.4f}")
    print(f"setup_slack_ns = {min(slack[c, 'max'] for c in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slack[c, 'min'] for c in CORNERS):.4f}")
    print(f"route_violations = {violations}")
    print(f"clock_to_output_max_ns = {max(row['slow', 'max'] for row in table.values()):.4f}")
    print(f"clock_to_output_min_ns = {min(row['fast', 'min'] for row in table.values()):.4f}")
    print(f"port_clock_to_output_max_ns = "
          f"{max(row['slow', 'max'] for row in from_port.values()):.4f}")
    for name, value in skew.items():
        print(f"skew_{name}_ns = {value:.4f}")
    margin = min(covered[group] - skew[group] for group in covered)
    print(f"skew_margin_ns = {margin:.4f}")
    print(f"flow_seconds = {seconds:.0f}")
    print(f"flow_peak_memory_mb = {peak_mb:.0f}")


if __name__ == "__main__":
    main()
