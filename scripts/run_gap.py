#!/usr/bin/env python3
# ------------------------------------------------------------------
# run_gap.py   loop error against the front end near lock
# ------------------------------------------------------------------

import math
import os
import sys

import front_end
import loop_figures
import run_loop
import spe_figures
from loop_figures import MeasureError

CYCLES = 40
FIT_CYCLES = 20
RELEASE_CYCLES = 4.5
QUIET = 10e-9
LEAD_SHARE = 0.8
BANDS = 4


# ------------------------------------------------------------------
# Lock point by the band rule
# ------------------------------------------------------------------

def lock_band(period, points):
    """Band and vctrl of one-period delay as calibration takes them.

    Band b is the lowest whose slow end reaches the period. Where band
    b + 1's fast end reads lead (below 0.8 T), b + 1 is taken in its
    place. Within a band the logarithm of the delay is linear in vctrl.
    """
    band, vctrl = spe_figures.lock_point(period, points)
    higher = band + 1
    if higher >= BANDS:
        return band, vctrl
    if (higher, "fast") not in points or (higher, "slow") not in points:
        raise MeasureError(f"band {higher} lacks a preset point")
    if points[(higher, "fast")][1] >= LEAD_SHARE * period:
        return band, vctrl
    fast_v, fast_d = points[(higher, "fast")]
    slow_v, slow_d = points[(higher, "slow")]
    if min(fast_d, slow_d) <= 0 or slow_d <= fast_d:
        raise MeasureError(f"band {higher}: presets give no rising delay")
    if slow_d < period:
        raise MeasureError(f"band {higher}: slow end {slow_d * 1e9:.3f} ns is shorter than the period")
    share = math.log(period / fast_d) / math.log(slow_d / fast_d)
    return higher, fast_v + share * (slow_v - fast_v)


# ------------------------------------------------------------------
# Front end without mismatch
# ------------------------------------------------------------------

def line_delays(root, folder, name, header, netlist, vdd, period, settings):
    sources, plan, stop = front_end.search_sources(period, vdd, settings)
    control = [f"tran 10p {stop:.6e} 0 {front_end.SEARCH_STEP:.3e}",
               f"wrdata {name}.txt v(t15p) v(t15n) v(t16p) v(t16n)"]
    text = front_end.deck(root, "fe_line.sp", header, netlist, vdd, sources, "vctrl", control)
    run_loop.run_deck(folder, name, text, f"{name}.txt", stop, seed=False)
    return spe_figures.search_points(os.path.join(folder, f"{name}.txt"), period, front_end.STAGES, plan)


def front(root, folder, header, netlist, vdd, period):
    """Band, lock vctrl and zero-charge skew of the front end, every log checked."""
    points = line_delays(root, folder, "search", header, netlist, vdd, period, front_end.preset_settings(vdd))
    band, first = lock_band(period, points)
    step = front_end.REFINE_V if first < front_end.SLOW_SHARE * vdd - front_end.REFINE_V else -front_end.REFINE_V
    near = line_delays(root, folder, "refine", header, netlist, vdd, period,
                       [(band, "near", first), (band, "near", first), (band, "step", first + step)])
    vctrl = spe_figures.refine(period, near[(band, "near")], near[(band, "step")])

    sources, stop = front_end.sweep_sources(period, vdd, band, vctrl, probe=False)
    control = [f"tran 5p {stop:.6e} 0 {front_end.SWEEP_STEP:.3e}",
               "let qhold = integ(i(vhold))",
               "let ck0 = v(ck0)",
               "let ck16 = v(ph0)",
               "let ripple = v(vctrl) - v(vhold)",
               "wrdata sweep.txt v(t0p) v(t0n) v(t15p) v(t15n) v(t16p) v(t16n) ck0 ck16 qhold ripple"]
    text = front_end.deck(root, "spe.sp", header, netlist, vdd, sources, "vhold", control)
    fallback = run_loop.run_deck(folder, "sweep", text, "sweep.txt", stop)
    result = spe_figures.sweep_skew(os.path.join(folder, "sweep.txt"), period, vdd, front_end.PROBE_CYCLE)
    result.update(band=band, vctrl=vctrl, fallback=fallback)
    return result


# ------------------------------------------------------------------
# Loop started at the lock point
# ------------------------------------------------------------------

def deck(root, header, netlist, vdd, period, band, vctrl, cap):
    body = open(os.path.join(root, "benches", "gap.sp")).read().replace("$ROOT", root)
    title, _, rest = body.partition("\n")
    stop = QUIET + (CYCLES + 1.5) * period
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
        near = front(root, os.path.join(folder, "front"), header, netlist, vdd, period)
        text, stop = deck(root, header, netlist, vdd, period, near["band"], near["vctrl"], run_loop.STEP_CAPS[corner])
        fallback = run_loop.run_deck(folder, "gap", text, "gap.txt", stop)
        columns, time_name = loop_figures.read_table(os.path.join(folder, "gap.txt"))
        errors = loop_figures.cycle_errors(columns[time_name], loop_figures.signal(columns, "ck0"),
                                           loop_figures.signal(columns, "ck16"), vdd / 2)
        final, gain = spe_figures.settled(errors, FIT_CYCLES)
    except MeasureError as error:
        print(f"run_gap: {error}", file=sys.stderr)
        return 1
    print(f"band = {near['band']}")
    print(f"lock_vctrl_v = {near['vctrl']:.4g}")
    print(f"step_cap_ps = {run_loop.STEP_CAPS[corner] * 1e12:g}")
    print(f"seed_fallbacks = {near['fallback'] + fallback}")
    print(f"zero_skew_ps = {near['zero_skew'] * 1e12:.4g}")
    print(f"zero_skew_buffered_ps = {near['zero_skew_buffered'] * 1e12:.4g}")
    for index, error in enumerate(errors):
        print(f"error_{index:02d}_ps = {error * 1e12:.4g}")
    print(f"loop_gain = {gain:.4g}")
    print(f"settled_error_ps = {final * 1e12:.4g}")
    print(f"fe_gap_ps = {abs(final - near['zero_skew_buffered']) * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
