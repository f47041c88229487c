#!/usr/bin/env python3
# ------------------------------------------------------------------
# run_loop.py   two preset starts of the transistor loop
# ------------------------------------------------------------------
"""Runs the line-short and line-long starts of benches/loop.sp side by side,
one ngspice process and one folder each, then prints the loop figures."""

import os
import subprocess
import sys
import threading

import front_end
import loop_figures
import spe_figures

# Starts at each corner and reference frequency, as (band, preset,
# cycles). The short start takes a fast preset below 0.8 T where one
# exists, so lead overrides; the long start takes a slow preset above
# 1.33 T, so lag overrides. Each run ends once its last 20 cycles are
# settled. Cut cycle by cycle, the earlier runs of 48 to 64 cycles give
# the same hold_error_ps and fe_gap_ps within 0.3 ps down to these counts.
# The matched-leg pump closes errors under about 30 ps by a few per cent a
# cycle, so the long start at tt and the short one at ss run 64 cycles.
STARTS = {
    ("tt_1v80_27c", 200):  {"short": (0, "fast", 38), "long": (1, "slow", 64)},
    ("ss_1v71_125c", 200): {"short": (0, "fast", 64), "long": (0, "slow", 42)},
    ("ff_1v89_m40c", 200): {"short": (1, "fast", 43), "long": (2, "slow", 52)},
    ("tt_1v80_27c", 100):  {"short": (3, "fast", 48)},
}
HOLD_CYCLES = 6


def deck(root, header, netlist, band, preset, mhz=200, cycles=48):
    """The loop deck for one start: preset held for HOLD_CYCLES edges, then
    cycles more reference edges."""
    period_ns = 1e3 / mhz
    stop_ns = 2 + (HOLD_CYCLES + cycles + 1) * period_ns
    body = open(os.path.join(root, "benches", "loop.sp")).read()
    body = body.replace("$ROOT", root).replace("$STOP", f"{stop_ns:g}n")
    title, _, rest = body.partition("\n")
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".param period      = {period_ns:g}n",
        f".param hold_cycles = {HOLD_CYCLES}",
        f".param band0_on    = {band & 1}",
        f".param band1_on    = {band >> 1}",
        f".param fast_on     = {1 if preset == 'fast' else 0}",
        f".param slow_on     = {1 if preset == 'slow' else 0}",
        rest,
    ])


def failed(log_path):
    """An ngspice run that stopped early or reported an error."""
    with open(log_path) as handle:
        text = handle.read()
    for mark in ("Error", "error:", "Transient solution failed", "timestep too small"):
        if mark in text:
            return mark
    return None


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    mhz = round(float(os.environ.get("SIGNOFF_FREF_MHZ", "200")))
    if (corner, mhz) not in STARTS:
        print(f"run_loop: no start bands for corner {corner} at {mhz} MHz", file=sys.stderr)
        return 2

    # front end without mismatch at the same frequency, beside the starts
    front = {}

    def run_front():
        try:
            front.update(front_end.zero_charge(root, os.path.join(folder, "front"), os.environ["SIGNOFF_HEADER"],
                                               os.environ["SIGNOFF_NETLIST"], vdd, 1e-6 / mhz))
        except loop_figures.MeasureError as error:
            front["error"] = str(error)

    front_thread = threading.Thread(target=run_front)
    front_thread.start()

    runs = {}
    for name, (band, preset, cycles) in STARTS[(corner, mhz)].items():
        work = os.path.join(folder, name)
        os.makedirs(work, exist_ok=True)
        with open(os.path.join(work, "loop.sp"), "w") as handle:
            handle.write(deck(root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              band, preset, mhz, cycles))
        log = open(os.path.join(work, "run.log"), "w")
        runs[name] = (subprocess.Popen(["ngspice", "-b", "loop.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT),
                      log, band, preset)

    front_thread.join()
    problems = [f"front end: {front['error']}"] if "error" in front or not front else []
    for name, (process, log, band, preset) in runs.items():
        code = process.wait()
        log.close()
        mark = failed(os.path.join(folder, name, "run.log"))
        if code or mark:
            problems.append(f"{name} start: ngspice exit {code}, {mark or 'no error text'}")
    if problems:
        print("run_loop: " + "; ".join(problems), file=sys.stderr)
        return 1

    try:
        starts = []
        for name, (_, _, band, preset) in runs.items():
            figures = loop_figures.start_figures(os.path.join(folder, name, "loop.txt"), vdd)
            print(f"{name}_band = {band}")
            for key in ("start_delay_ns", "start_error_ps", "hold_error_ps", "final_error_ps", "cycles"):
                print(f"{name}_{key} = {figures[key]:.4g}")
            if "gain_per_cycle" in figures:
                print(f"{name}_gain_per_cycle = {figures['gain_per_cycle']:.4g}")
            else:
                print(f"run_loop: {name} start, too few PFD-driven cycles to fit the loop gain", file=sys.stderr)
            starts.append(figures)
        for key, value in loop_figures.worst(starts).items():
            print(f"{key} = {value:.4g}")

        # loop's settled error against the front end's zero-charge skew
        gaps = []
        for name in runs:
            columns, time_name = loop_figures.read_table(os.path.join(folder, name, "loop.txt"))
            errors = loop_figures.cycle_errors(columns[time_name], loop_figures.signal(columns, "ck0"),
                                               loop_figures.signal(columns, "ck16"), vdd / 2)
            error, _ = spe_figures.settled(errors, loop_figures.HOLD_CYCLES)
            print(f"{name}_settled_error_ps = {error * 1e12:.4g}")
            gaps.append(abs(error - front["zero_skew_buffered"]))
        print(f"fe_zero_skew_ps = {front['zero_skew_buffered'] * 1e12:.4g}")
        print(f"fe_gap_ps = {max(gaps) * 1e12:.4g}")
    except loop_figures.MeasureError as error:
        print(f"run_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
