#!/usr/bin/env python3
# ------------------------------------------------------------------
# run_line.py   16 delivered steps at the settled delay, one seed
# ------------------------------------------------------------------

import os
import sys

import front_end
import line_figures
from loop_figures import MeasureError

QUIET = 2e-9
STEP_V = 15e-3
LINE_STEP = 50e-12

# Held settings in reference cycles: STEP_V below the front end's lock
# point from the start, STEP_V above it from SWITCH cycles on. Each is
# timed on one cycle, and the settled steps lie between them. The bias
# still moves the line by a few percent of the step two cycles after a
# change, which shifts each stage alike and leaves the steps even.
SWITCH = 4.3
WINDOWS = ((3, 3), (7, 7))
STOP = 8.5

# The loop settles up to this far from the front end's zero at 200 MHz
# (the project's fe_gap row), so the steps are read at the worse sign.
LOOP_GAP = 2e-12


def deck(root, header, netlist, vdd, period, band, vctrl):
    body = open(os.path.join(root, "benches", "line.sp")).read().replace("$ROOT", root)
    title, _, rest = body.partition("\n")
    switch = QUIET + SWITCH * period
    hold = front_end.held_points([(0.0, vctrl - STEP_V), (switch, vctrl + STEP_V)])
    phases = " ".join(f"ph{phase}" for phase in range(line_figures.PHASES))
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".param period = {period:.6e}",
        f".param quiet = {QUIET:.6e}",
        f".param band0_on = {band & 1}",
        f".param band1_on = {band >> 1}",
        f"vdd vdd 0 {vdd}",
        f"vhold vhold 0 pwl({front_end.pwl_text(hold)})",
        rest,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "save xdut.ck0 " + " ".join(f"ph{phase}" for phase in range(line_figures.PHASES)),
        f"tran 10p {QUIET + STOP * period:.6e} 0 {LINE_STEP:.3e}",
        "let ck0 = v(xdut.ck0)",
        *(f"let ph{phase} = v(ph{phase})" for phase in range(line_figures.PHASES)),
        f"wrdata line.txt ck0 {phases}",
        ".endc",
        ".end",
    ])


def measure(root, folder, header, netlist, vdd, period):
    """Front end of the seed, then the line held about its lock point."""
    front = front_end.zero_charge(root, os.path.join(folder, "front"), header, netlist, vdd, period, probe=False)
    table = front_end.run_deck(folder, "line", deck(root, header, netlist, vdd, period,
                                                    front["band"], front["vctrl"]), root)
    held = line_figures.line_table(table, vdd, WINDOWS)
    target = line_figures.settled_error(front)
    steps, worst, index, shift = line_figures.gap_steps(held[0], held[1], target, LOOP_GAP, period)
    return {"front": front, "held": held, "target": target, "steps": steps, "worst": worst,
            "index": index, "shift": shift}


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1e-6 / float(os.environ.get("SIGNOFF_FREF_MHZ", "200"))
    try:
        result = measure(root, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, period)
    except MeasureError as error:
        print(f"run_line: {error}", file=sys.stderr)
        return 1
    front = result["front"]
    print(f"band = {front['band']}")
    print(f"lock_vctrl_v = {front['vctrl']:.4g}")
    print(f"settled_error_ps = {result['target'] * 1e12:.4g}")
    print(f"gap_shift_ps = {result['shift'] * 1e12:.4g}")
    for setting, (_, error) in enumerate(result["held"]):
        print(f"held{setting}_error_ps = {error * 1e12:.4g}")
    for step, value in enumerate(result["steps"]):
        print(f"step{step:02d}_ps = {value * 1e12:.4g}")
    print(f"worst_step = {result['index']}")
    print(f"step_error_max_pct = {result['worst']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
