# ------------------------------------------------------------------
# model_grid.py   start grid of the real-number model
# ------------------------------------------------------------------
"""Runs the SystemVerilog model with fitted parameters over the start
grid and reads its verdicts. Calibrations that need only a reference
period go through tb_sweep, one process for many; runs with a starting
vctrl, a step or a stop go through tb_model, one process each."""

import math
import os
import subprocess

from loop_figures import MeasureError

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
]

NOT_LOCKED = 100000     # lock cycles printed for a run that never locked
CONTROL_AUTO = 0x11     # enable, auto-relock
PROCESSES = 4


def control_override(band):
    """CONTROL with the band override set, enable and auto-relock on."""
    return CONTROL_AUTO | 0x02 | (band << 2)


# ------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------

def compile_bench(root, folder, top):
    image = os.path.join(folder, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-o", image] + [os.path.join(root, source) for source in SOURCES]
    command.append(os.path.join(root, "model", f"{top}.sv"))
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"iverilog not found: {error}")
    if result.returncode:
        raise MeasureError(f"iverilog failed on {top}: {result.stdout}{result.stderr}")
    return image


def run_images(runs, processes=PROCESSES):
    """Run (name, argv, folder) vvp jobs, at most processes at once, and
    return {name: output}. A run that exits non-zero or reports a fatal
    error fails the whole grid."""
    waiting = list(runs)
    running = []
    outputs = {}
    problems = []
    while waiting or running:
        while waiting and len(running) < processes:
            name, argv, folder = waiting.pop(0)
            log_path = os.path.join(folder, f"{name}.log")
            log = open(log_path, "w")
            running.append((name, subprocess.Popen(argv, cwd=folder, stdout=log, stderr=subprocess.STDOUT),
                            log, log_path))
        name, process, log, log_path = running.pop(0)
        code = process.wait()
        log.close()
        with open(log_path) as handle:
            text = handle.read()
        if code or "FATAL" in text:
            problems.append(f"{name}: vvp exit {code}")
        outputs[name] = text
    if problems:
        raise MeasureError("; ".join(problems))
    return outputs


# ------------------------------------------------------------------
# Reading results
# ------------------------------------------------------------------

def summary(text, keys=("lock_cycle", "lock_ok", "cal_fail", "band", "false_locks", "lock_ok_errors")):
    """The 'name = value' summary of one tb_model run."""
    found = {}
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() in keys:
            try:
                found[fields[0].strip()] = float(fields[1])
            except ValueError:
                raise MeasureError(f"unreadable summary line: {line.strip()}")
    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasureError("summary lacks " + ", ".join(missing))
    return found


def chosen_band(summaries):
    """The band that every run of one reference period locked in.

    Runs that ended without lock_ok are passed over. A period with no
    locked run, or with runs locked in different bands, has no answer.
    """
    bands = sorted({int(result["band"]) for result in summaries if result["lock_ok"] > 0.5})
    if not bands:
        raise MeasureError("no run locked, so no band was chosen")
    if len(bands) > 1:
        raise MeasureError("runs locked in bands " + ", ".join(str(band) for band in bands))
    return bands[0]


def sweep_cases(text, count):
    """Per-case lines of tb_sweep and its closing counts."""
    cases = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["case"]:
            if len(fields) != 7:
                raise MeasureError(f"unreadable case line: {line.strip()}")
            cases.append({"lock_cycles": int(fields[2]), "cal_fail": int(fields[3]), "band": int(fields[4]),
                          "first_ratio": float(fields[5]), "drops": int(fields[6])})
    if len(cases) != count:
        raise MeasureError(f"tb_sweep reported {len(cases)} of {count} cases")
    totals = summary(text, ("false_locks", "lock_ok_errors"))
    return cases, totals


TRACE_FIELDS = ("time", "period", "delay", "vctrl", "band", "lead", "lag", "lock", "early", "rail",
                "lock_ok", "cal_fail")


LOGIC_FROM = TRACE_FIELDS.index("band")


def unknown_as(value, text):
    """A logic field that is unknown during reset reads as value."""
    return value if text.lower() in ("x", "z") else float(text)


def read_trace(path):
    """Rows of a model trace, one a ck0 rise."""
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    with handle:
        for number, line in enumerate(handle, start=1):
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            if len(fields) != len(TRACE_FIELDS):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields")
            try:
                rows.append({name: unknown_as(-1.0, value) if index >= LOGIC_FROM else float(value)
                             for index, (name, value) in enumerate(zip(TRACE_FIELDS, fields))})
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
    if len(rows) < 2:
        raise MeasureError(f"{path}: no trace")
    return rows


def period_step_row(rows, old_period, new_period):
    """First row whose measured period is the new one."""
    for index, row in enumerate(rows):
        if abs(row["period"] - new_period) < 0.25 * abs(new_period - old_period) and index > 0:
            return index
    raise MeasureError("the trace shows no period step")


def jump_row(rows, period, jump):
    """First row that arrived jump late."""
    for index in range(1, len(rows)):
        if rows[index]["time"] - rows[index - 1]["time"] > period + 0.5 * jump:
            return index
    raise MeasureError("the trace shows no phase step")


def relock_cycles(rows, start):
    """Cycles from row start until lock_ok rises for good, or NOT_LOCKED.

    lock_ok must be high on the last row and stay high from the returned
    cycle on.
    """
    if rows[-1]["lock_ok"] < 0.5:
        return NOT_LOCKED
    index = len(rows) - 1
    while index > start and rows[index - 1]["lock_ok"] > 0.5:
        index -= 1
    return index - start


def failed_then_locked(rows, step, least_restarts=2):
    """The 50 MHz case: no lock_ok before step, cal_fail high on the last
    row before it, and at least least_restarts searches that began again
    from a lower band with cal_fail high. Returns that verdict and the
    cycles to lock after the step."""
    before = rows[:step]
    if any(row["lock_ok"] > 0.5 for row in before) or before[-1]["cal_fail"] < 0.5:
        return False, NOT_LOCKED
    restarts = sum(1 for a, b in zip(before, before[1:])
                   if a["cal_fail"] > 0.5 and 0 <= b["band"] < a["band"])
    if restarts < least_restarts:
        return False, NOT_LOCKED
    return True, relock_cycles(rows, step)


def corrections_from_trace(rows, step, baseline_cycles, cycles):
    """Delay change after row step, less the mean of the rows before."""
    if step < baseline_cycles or step + cycles > len(rows):
        raise MeasureError(f"trace too short around row {step}")
    baseline = sum(row["delay"] for row in rows[step - baseline_cycles:step]) / baseline_cycles
    return [row["delay"] - baseline for row in rows[step:step + cycles]]


# ------------------------------------------------------------------
# Grid periods
# ------------------------------------------------------------------

def sweep_periods(low_hz=100e6, high_hz=200e6, step=0.005):
    periods = []
    frequency = low_hz
    while frequency <= high_hz * (1 + 1e-9):
        periods.append(1.0 / frequency)
        frequency *= 1 + step
    return periods


def release_periods(fast_delay, slow_delay, count=16):
    """Periods over the band's lock range inside 100 to 200 MHz where the
    fast preset reads lead, so the release crosses 0.8 T at a phase that
    moves from run to run."""
    low = max(5e-9, fast_delay / 0.8 * 1.01)
    high = min(10e-9, slow_delay * 0.99)
    if high <= low:
        return []
    return [low + (high - low) * k / (count - 1) for k in range(count)]


def in_range(period):
    return 5e-9 * (1 - 1e-9) <= period <= 10e-9 * (1 + 1e-9)


def settle_cycles(gain, constants=3.0, least=12):
    return max(least, math.ceil(constants / max(gain, 1e-3)) + 4)
