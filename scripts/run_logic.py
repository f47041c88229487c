#!/usr/bin/env python3
# ------------------------------------------------------------------
# run_logic.py   logic testbench, one Icarus run a case
# ------------------------------------------------------------------
"""Logic bench of dll_ctrl closed around the real-number model.

The testbench is compiled once, then every case runs in its own vvp
process with its own parameter file. Each run must end in exactly one
verdict line for its case. A compile error, a missing tool, a run that
stops without its verdict or exits non-zero is a failed simulation, and
the bench exits non-zero after printing what it has.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SOURCES = [
    "model/dll_params.sv",
    "model/vcdl_model.sv",
    "model/cp_model.sv",
    "model/pfd_model.sv",
    "model/lock_det_model.sv",
    "model/div4_model.sv",
    "model/ref_mon_model.sv",
    "model/dll_model.sv",
    "rtl/dll_ctrl.sv",
    "model/tb_logic.sv",
]

NOMINAL  = "tests/cases/params_nominal.txt"
TOO_FAST = "tests/cases/params_too_fast.txt"
GAP      = "tests/cases/params_gap.txt"
OFFSET15 = "tests/cases/params_offset_15.txt"
OFFSET45 = "tests/cases/params_offset_45.txt"
THREE    = "tests/cases/params_three_periods.txt"
HIGHGAIN = "tests/cases/params_high_gain.txt"

# case name and parameter file
CASES = [
    ("lock_100_band0",    NOMINAL),
    ("lock_100_band1",    NOMINAL),
    ("lock_100_band2",    NOMINAL),
    ("lock_100_band3",    NOMINAL),
    ("lock_150_band0",    NOMINAL),
    ("lock_150_band1",    NOMINAL),
    ("lock_150_band2",    NOMINAL),
    ("lock_150_band3",    NOMINAL),
    ("lock_200_band0",    NOMINAL),
    ("lock_200_band1",    NOMINAL),
    ("lock_200_band2",    NOMINAL),
    ("lock_200_band3",    NOMINAL),
    ("band_above_lead",   NOMINAL),
    ("band_above_window", NOMINAL),
    ("cal_fail_too_slow", NOMINAL),
    ("cal_fail_too_fast", TOO_FAST),
    ("cal_fail_gap",      GAP),
    ("cal_fail_restart",  NOMINAL),
    ("edge_90",           NOMINAL),
    ("edge_220",          NOMINAL),
    ("step_200_100",      NOMINAL),
    ("step_100_200",      NOMINAL),
    ("step_140_200",      NOMINAL),
    ("step_searching",    NOMINAL),
    ("stop_locked_high",  NOMINAL),
    ("stop_search_low",   NOMINAL),
    ("drop_auto_relock",  NOMINAL),
    ("drop_no_relock",    NOMINAL),
    ("rail_held",         NOMINAL),
    ("rail_held_manual",  NOMINAL),
    ("rail_glitches",     NOMINAL),
    ("rail_flicker",      NOMINAL),
    ("rail_at_release",   NOMINAL),
    ("rail_at_qualify",   NOMINAL),
    ("settle_count",      NOMINAL),
    ("override_right",    NOMINAL),
    ("override_wrong",    NOMINAL),
    ("reset_mid_cal",     NOMINAL),
    ("offset_15ps",       OFFSET15),
    ("offset_45ps",       OFFSET45),
    ("three_periods",     THREE),
    ("timeout_restart",   HIGHGAIN),
    ("disable_enable",    NOMINAL),
]

VERDICT = re.compile(r"^CASE (\S+) (PASS|FAIL)(?:: (.*))?$")


class SimulationError(Exception):
    """A run that gave no usable verdict."""


def verdict(name, output):
    """(passed, reason) of case name from its simulation output.

    Exactly one verdict line must name the case, and a failing verdict
    must give its reason.
    """
    found = []
    for line in output.splitlines():
        match = VERDICT.match(line.strip())
        if match:
            found.append(match)
        elif line.startswith("CASE "):
            raise SimulationError(f"{name}: garbled verdict line '{line.strip()}'")
    if len(found) != 1:
        raise SimulationError(f"{name}: {len(found)} verdict lines, one expected")
    match = found[0]
    if match.group(1) != name:
        raise SimulationError(f"{name}: verdict names case {match.group(1)}")
    if match.group(2) == "PASS":
        if match.group(3):
            raise SimulationError(f"{name}: passing verdict with a reason")
        return True, ""
    if not match.group(3):
        raise SimulationError(f"{name}: failing verdict without a reason")
    return False, match.group(3)


def report_line(name, status, reason=""):
    """One printed line a case. Its reason never holds '=', so that no part
    of it reads as a figure."""
    text = f"{name:<20} {status:<7} {reason.replace('=', 'is')}"
    return text.rstrip()


def compile_bench(work):
    """Compile the testbench and return the vvp image."""
    image = os.path.join(work, "tb_logic.vvp")
    command = ["iverilog", "-g2012", "-o", image] + [os.path.join(ROOT, source) for source in SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimulationError(f"iverilog not found: {error}")
    if result.returncode != 0:
        raise SimulationError("iverilog failed:\n" + result.stdout + result.stderr)
    return image


def run_case(image, work, name, params):
    """Run one case and return (passed, reason)."""
    command = ["vvp", "-n", image, f"+case={name}", f"+params={os.path.join(ROOT, params)}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    except FileNotFoundError as error:
        raise SimulationError(f"vvp not found: {error}")
    with open(os.path.join(work, f"{name}.log"), "w") as log:
        log.write(result.stdout)
        log.write(result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: vvp exited with {result.returncode}")
    return verdict(name, result.stdout)


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)

    broken = []
    failures = 0
    try:
        image = compile_bench(work)
    except SimulationError as error:
        print(error)
        return 1

    for name, params in CASES:
        try:
            passed, reason = run_case(image, work, name, params)
        except SimulationError as error:
            broken.append(str(error))
            failures += 1
            print(report_line(name, "BROKEN", str(error)))
            continue
        if passed:
            print(report_line(name, "PASS"))
        else:
            failures += 1
            print(report_line(name, "FAIL", reason))

    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    if broken:
        print(f"{len(broken)} simulations gave no verdict")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
