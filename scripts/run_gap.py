#!/usr/bin/env python3
# ------------------------------------------------------------------
# run_gap.py   loop error against the front end near lock
# ------------------------------------------------------------------

import os
import sys

import front_end
import loop_figures
import run_loop
import spe_figures
from loop_figures import MeasureError

# At 40 cycles the loop at ss and 200 MHz, whose gain fell by about a
# third with the bandwidth mend, was still creeping back by 0.2 ps a
# cycle from an overshoot of -12.5 ps, and the fit of its last 20 cycles
# found no decay (CI run of 0f5de9a), so the run takes 64. That creep
# comes from the floating channels of switched-off band capacitors, and
# band 3 switches both on: there the settled error after 32 cycles read
# within 0.01 ps of the one after 64 at tt and ff (CI run of efba4b1).
CYCLES = 64
CYCLES_ALL_LOADS_ON = 32
FIT_CYCLES = 20
RELEASE_CYCLES = 4.5
QUIET = 10e-9


# ------------------------------------------------------------------
# Loop started at the lock point
# ------------------------------------------------------------------

def cycles(band):
    return CYCLES_ALL_LOADS_ON if band == 3 else CYCLES


def deck(root, header, netlist, vdd, period, band, vctrl, cap):
    body = open(os.path.join(root, "benches", "gap.sp")).read().replace("$ROOT", root)
    title, _, rest = body.partition("\n")
    stop = QUIET + (cycles(band) + 1.5) * period
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".param period = {period:.6e}",
        f".param band0_on = {band & 1}",
        f".param band1_on = {band >> 1}",
        f".param vstart = {vctrl:.6g}",
        f".param release = {QUIET + RELEASE_CYCLES * period:.6e}",
        f"vdd vdd 0 {vdd}",
        rest,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "save xdut.ck0 ph0 lock xdut.vctrl",
        f"tran {cap:.4g} {stop:.6e} 0 {cap:.4g}",
        "let ck0 = v(xdut.ck0)",
        "let ck16 = v(ph0)",
        "let lock = v(lock)",
        "let vctrl = v(xdut.vctrl)",
        "wrdata gap.txt ck0 ck16 lock vctrl",
        ".endc",
        ".end",
    ]), stop


def measure(root, folder, corner, vdd, period, header, netlist, slots=None):
    """Front end without mismatch at its own lock point, then the loop
    released there; slots, where given, bounds the loop runs at once."""
    # the front end's own search takes the band by the calibration rule
    near = front_end.zero_charge(root, os.path.join(folder, "front"), header, netlist, vdd, period, probe=False)
    text, stop = deck(root, header, netlist, vdd, period, near["band"], near["vctrl"], run_loop.STEP_CAPS[corner])
    fallback = run_loop.run_deck(folder, "gap", text, "gap.txt", stop, slots=slots)
    columns, time_name = loop_figures.read_table(os.path.join(folder, "gap.txt"))
    errors = loop_figures.cycle_errors(columns[time_name], loop_figures.signal(columns, "ck0"),
                                       loop_figures.signal(columns, "ck16"), vdd / 2)
    final, gain = spe_figures.settled(errors, FIT_CYCLES)
    return {"near": near, "fallback": fallback, "errors": errors, "final": final, "gain": gain,
            "fe_gap": abs(final - near["zero_skew_buffered"])}


def figure_lines(result, corner, prefix=""):
    near = result["near"]
    lines = [f"band = {near['band']}",
             f"lock_vctrl_v = {near['vctrl']:.4g}",
             f"step_cap_ps = {run_loop.STEP_CAPS[corner] * 1e12:g}",
             f"seed_fallbacks = {result['fallback']}",
             f"zero_skew_ps = {near['zero_skew'] * 1e12:.4g}",
             f"zero_skew_buffered_ps = {near['zero_skew_buffered'] * 1e12:.4g}"]
    lines += [f"error_{index:02d}_ps = {error * 1e12:.4g}" for index, error in enumerate(result["errors"])]
    lines += [f"loop_gain = {result['gain']:.4g}",
              f"settled_error_ps = {result['final'] * 1e12:.4g}",
              f"fe_gap_ps = {result['fe_gap'] * 1e12:.4g}"]
    return [prefix + line for line in lines]


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1e-6 / float(os.environ.get("SIGNOFF_FREF_MHZ", "200"))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if corner not in run_loop.STEP_CAPS:
        print(f"run_gap: no step cap for corner {corner}", file=sys.stderr)
        return 2
    try:
        result = measure(root, folder, corner, vdd, period, header, netlist)
    except MeasureError as error:
        print(f"run_gap: {error}", file=sys.stderr)
        return 1
    print("\n".join(figure_lines(result, corner)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
