#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py   dll_ctrl through the stock flow, routed figures
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING_TCL = ROOT / "flow" / "timing.tcl"
POWER_TCL = ROOT / "flow" / "power.tcl"

# Liberty corners of the final timing, and the typical one for power
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"

FLOAT = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-000([12])\] Found (\d+) (net|pin) violations\.$")
ROUTED = re.compile(r"^routed (cells|cell_area_um2|die_area_um2) " + FLOAT + "$")


# ============================================================================
# Report parsers
# ============================================================================

def worst_slack_ns(log):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    found = {}
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith("worst slack"):
            continue
        match = WORST_SLACK.match(line)
        if not match:
            raise ValueError(f"unparsed slack line: {line}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"unparsed slack line: {line}") from None
        if not math.isfinite(value):
            raise ValueError(f"non-finite slack: {line}")
        if match.group(1) in found:
            raise ValueError(f"worst slack {match.group(1)} reported twice")
        found[match.group(1)] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise ValueError(f"no worst slack {kind} in the timing log")
    return found["max"], found["min"]


def worst_over_corners(slacks):
    """Least setup and least hold slack over {corner: (setup, hold)}."""
    if not slacks:
        raise ValueError("no corner was timed")
    return (min(setup for setup, _ in slacks.values()),
            min(hold for _, hold in slacks.values()))


def drc_violations(report, route_log):
    """Violations in the detailed router's final report, checked against its log."""
    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line[0].isspace() and count:
            continue
        else:
            raise ValueError(f"unparsed DRC report line: {line}")
    counts = [int(match.group(1)) for match in
              (ROUTER_COUNT.match(line.strip()) for line in route_log.splitlines()) if match]
    if not counts:
        raise ValueError("the route log gives no violation count")
    if "DRT-0198" not in route_log:
        raise ValueError("the route log does not show detailed routing complete")
    if counts[-1] != count:
        raise ValueError(f"the DRC report lists {count} violations, the router's last count is {counts[-1]}")
    return count


def antenna_violations(log):
    """Nets and pins that break the antenna rule, from check_antennas."""
    found = {}
    for line in log.splitlines():
        line = line.strip()
        if "ANT-0001" not in line and "ANT-0002" not in line:
            continue
        match = ANTENNA_COUNT.match(line)
        if not match or {"1": "pin", "2": "net"}[match.group(1)] != match.group(3):
            raise ValueError(f"unparsed antenna line: {line}")
        if match.group(3) in found:
            raise ValueError(f"antenna {match.group(3)} count reported twice")
        found[match.group(3)] = int(match.group(2))
    for kind in ("net", "pin"):
        if kind not in found:
            raise ValueError(f"check_antennas gave no {kind} count")
    return found["net"], found["pin"]


def routed_figures(log):
    """Cell count and areas printed by the power script."""
    found = {}
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith("routed "):
            continue
        match = ROUTED.match(line)
        if not match:
            raise ValueError(f"unparsed line: {line}")
        if match.group(1) in found:
            raise ValueError(f"{match.group(1)} reported twice")
        found[match.group(1)] = float(match.group(2))
    for name in ("cells", "cell_area_um2", "die_area_um2"):
        if name not in found:
            raise ValueError(f"no {name} in the power log")
        if not found[name] > 0:
            raise ValueError(f"{name} is {found[name]}")
    return found


def total_power_w(report):
    """Total power in watts from the Total row of report_power."""
    rows = [line.split() for line in report.splitlines()
            if line.split()[:1] == ["Total"]]
    if len(rows) != 1:
        raise ValueError(f"expected one Total row in report_power, found {len(rows)}")
    fields = rows[0]
    if len(fields) != 6 or not fields[5].endswith("%"):
        raise ValueError(f"unparsed Total row: {' '.join(fields)}")
    internal, switching, leakage, total = (float(value) for value in fields[1:5])
    if not all(math.isfinite(value) for value in (internal, switching, leakage, total)):
        raise ValueError(f"non-finite power in Total row: {' '.join(fields)}")
    if min(internal, switching, leakage, total) < 0:
        raise ValueError(f"negative power in Total row: {' '.join(fields)}")
    if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
        raise ValueError(f"Total row does not add up: {' '.join(fields)}")
    if total <= 0:
        raise ValueError("total power is zero")
    return total


# ============================================================================
# Runs
# ============================================================================

def tool_env():
    env = dict(os.environ, TMPDIR="/tmp")
    env.pop("TERM", None)
    for name in ("PDK_ROOT", "FLOW_HOME"):
        if name not in env:
            raise RuntimeError(f"{name} is not set")
    return env


def run(command, env, log, cwd):
    """Runs command with its output in log, and returns that output."""
    result = subprocess.run(command, cwd=cwd, env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, errors="replace")
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-30:])
        raise RuntimeError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def read_report(path):
    if not path.is_file():
        raise RuntimeError(f"the flow wrote no {path}")
    return path.read_text(errors="replace")


def main():
    env = tool_env()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    cores = env.get("NUM_CORES") or str(len(os.sched_getaffinity(0)))
    liberty_dir = pathlib.Path(env["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

    # fresh work folder, so no earlier result is read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # stock flow to the final report, without the merged GDS
    logs = work / "logs" / "sky130hd" / "dll_ctrl" / "base"
    results = work / "results" / "sky130hd" / "dll_ctrl" / "base"
    reports = work / "reports" / "sky130hd" / "dll_ctrl" / "base"
    run(["make", "-f", str(pathlib.Path(env["FLOW_HOME"]) / "Makefile"),
         f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}",
         str(logs / "6_report.log")],
        env, work / "make.log", work)
    for name in ("6_final.odb", "6_final.spef"):
        read_report(results / name)
    drc = drc_violations(read_report(reports / "5_route_drc.rpt"),
                         read_report(logs / "5_2_route.log"))

    # timing, one Liberty corner a session
    slacks = {}
    for corner, liberty in CORNERS.items():
        corner_env = dict(env, FLOW_RESULTS=str(results), FLOW_SDC=str(SDC),
                          FLOW_LIBERTY=str(liberty_dir / liberty))
        log = run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING_TCL)],
                  corner_env, work / f"timing_{corner}.log", work)
        slacks[corner] = worst_slack_ns(log)
    setup, hold = worst_over_corners(slacks)

    # power, antennas and cells at the typical corner
    power_env = dict(env, FLOW_RESULTS=str(results), FLOW_SDC=str(SDC),
                     FLOW_LIBERTY=str(liberty_dir / TYPICAL))
    log = run(["openroad", "-no_init", "-no_splash", "-exit", str(POWER_TCL)],
              power_env, work / "power.log", work)
    antenna_nets, antenna_pins = antenna_violations(log)
    routed = routed_figures(log)
    power = total_power_w(log)

    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"cells = {int(routed['cells'])}")
    print(f"area_um2 = {routed['cell_area_um2']:.2f}")
    print(f"die_area_um2 = {routed['die_area_um2']:.2f}")
    print(f"ctrl_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        sys.stderr.write(f"run_flow: {error}\n")
        sys.exit(1)
