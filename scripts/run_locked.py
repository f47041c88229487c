#!/usr/bin/env python3
# ------------------------------------------------------------------
# run_locked.py   locked transistor loop, supply ripple or power
# ------------------------------------------------------------------

import os
import subprocess
import sys

import locked_figures as figures
import ngspice_log

PERIOD = 5e-9
QUIET = 1e-9
FAST_PRESET = 15 / 40
SLOW_HELD = 23 / 40

# ------------------------------------------------------------------
# Held sweep schedule
# ------------------------------------------------------------------

# Three held points a band, in bands 0 and 1, one of which holds
# 200 MHz at each sign-off corner: the fast preset, 23/40 of vdd and
# their midpoint. The slow preset follows the load's threshold, and
# 23/40 of vdd lies within about 20 mV of it, inside the slow clamp, at
# the three sign-off corners. Each slot
# lasts the settling time, one period and the longest delay expected at
# that point. A step near the slow preset, where the bias current is
# lowest, takes about 9 ns before the delay stops moving fast.
SETTLE = 9e-9
SWEEP = [
    (0, FAST_PRESET, 19e-9),
    (0, (FAST_PRESET + SLOW_HELD) / 2, 20e-9),
    (0, SLOW_HELD, 22e-9),
    (1, FAST_PRESET, 20e-9),
    (1, (FAST_PRESET + SLOW_HELD) / 2, 22e-9),
    (1, SLOW_HELD, 26e-9),
]

# ------------------------------------------------------------------
# Loop schedules
# ------------------------------------------------------------------

# The ripple run keeps 200 time steps a cycle for jitter, the power run
# 100, which is enough for an average over whole cycles. The power run
# averages from its seventh cycle. Its supply power still rises by about
# 0.1 % a cycle there, so two more skipped cycles would add 0.2 %.
RIPPLE_STEP = 25e-12
POWER_STEP = 50e-12
RIPPLE_PKPK = 0.020
TONE_PERIOD = 50e-9
SETTLE_CYCLES = 16
QUIET_CYCLES = 6
TONE_PERIODS = 3
POWER_SKIP_CYCLES = 6
POWER_CYCLES = 10


class BenchError(Exception):
    pass


def run_ngspice(folder, deck_name):
    """Run one deck and raise on a failed simulation."""
    log_path = os.path.join(folder, deck_name.replace(".sp", ".log"))
    with open(log_path, "w") as log:
        code = subprocess.call(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    ngspice_log.check_log(log_path)
    if code:
        raise BenchError(f"{deck_name}: ngspice exit {code}")


def write_deck(root, folder, source, name, parameters, stop, step=None):
    body = open(os.path.join(root, "benches", source)).read()
    body = body.replace("$ROOT", root).replace("$STOP", f"{stop:.6g}")
    if step is not None:
        body = body.replace("$STEP", f"{step:.6g}")
    title, _, rest = body.partition("\n")
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".param {key} = {value}" for key, value in parameters.items()]
    with open(os.path.join(folder, name), "w") as handle:
        handle.write("\n".join(lines + [rest]))


def pwl(name, node, points):
    pairs = " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points)
    return f"{name} {node} 0 pwl({pairs})\n"


# ------------------------------------------------------------------
# Held sweep of the line alone
# ------------------------------------------------------------------

def held_points(root, folder, vdd, sweep):
    """Line delay at each slot of sweep, as (band, vctrl, delay)."""
    slots, hold, bit0, bit1 = [], [], [], []
    start = 0.0
    for band, share, length in sweep:
        begin = start + (100e-12 if start else 0.0)
        for points, value in ((hold, share * vdd), (bit0, vdd * (band & 1)), (bit1, vdd * (band >> 1))):
            points += [(begin, value), (start + length, value)]
        slots.append((start, start + length))
        start += length
    with open(os.path.join(folder, "slots.sp"), "w") as handle:
        handle.write(pwl("vhold", "hold", hold) + pwl("vb0", "band0_src", bit0) + pwl("vb1", "band1_src", bit1))
    write_deck(root, folder, "held_line.sp", "held.sp", {}, start)
    run_ngspice(folder, "held.sp")
    ngspice_log.check_table(os.path.join(folder, "held.txt"), start)

    columns = figures.read_table(os.path.join(folder, "held.txt"))
    time = columns["time"]
    launches = figures.crossings(time, figures.signal(columns, "ck0"), vdd / 2)
    arrivals = figures.crossings(time, figures.signal(columns, "ck16"), vdd / 2)
    delays = figures.slot_delays(launches, arrivals, slots, SETTLE)
    return [(band, share * vdd, delay) for (band, share, _), delay in zip(sweep, delays)]


def held_sweep(root, folder, vdd, above=False):
    # Band 0's slots lead the sweep, so a run cut after them reads them
    # exactly as the whole sweep does. The whole sweep follows only where
    # band 0 does not reach the period.
    first = [slot for slot in SWEEP if slot[0] == 0]
    if above:
        first.append((1, FAST_PRESET, 20e-9))
    points = held_points(root, folder, vdd, first)
    if not figures.brackets(points, 0, PERIOD) or (above and fast_end(points, 1) < LEAD_BELOW * PERIOD):
        points = held_points(root, folder, vdd, SWEEP)
    for band, vctrl, delay in points:
        print(f"held_b{band}_{vctrl / vdd * 1000:.0f}m_ns = {delay * 1e9:.4f}")
    if not above:
        return figures.start_point(points, PERIOD)
    band = logic_band(points, PERIOD)
    print(f"logic_band = {band}")
    return figures.start_point([point for point in points if point[0] == band], PERIOD)


# ------------------------------------------------------------------
# Band that calibration takes
# ------------------------------------------------------------------

LEAD_BELOW = 0.8


def fast_end(points, band):
    """Held delay at the band's fast preset, its lowest held vctrl."""
    held = sorted((vctrl, delay) for number, vctrl, delay in points if number == band)
    if not held:
        raise figures.MeasureError(f"band {band} has no held point")
    return held[0][1]


def logic_band(points, period):
    """The lowest band whose held points bracket the period, or the band
    above it where that band brackets the period too and its fast preset
    reads lead, as the calibration of dll_ctrl takes it."""
    bands = sorted({band for band, _, _ in points})
    lowest = next((band for band in bands if figures.brackets(points, band, period)), None)
    if lowest is None:
        raise figures.MeasureError(f"no band brackets the period of {period:.4g} s")
    if lowest == 3:
        return lowest
    if fast_end(points, lowest + 1) >= LEAD_BELOW * period:
        return lowest
    if len([band for band, _, _ in points if band == lowest + 1]) < 3:
        raise figures.MeasureError(f"band {lowest + 1} reads lead at its fast preset, but its slow end was not read")
    if not figures.brackets(points, lowest + 1, period):
        raise figures.MeasureError(f"band {lowest + 1} reads lead at its fast preset and short at its slow one")
    return lowest + 1


# ------------------------------------------------------------------
# Loop started in lock
# ------------------------------------------------------------------

def locked_run(root, folder, vdd, band, vstart, ripple, tone_start, stop, step):
    parameters = {
        "band0_on": band & 1,
        "band1_on": band >> 1,
        "vstart": f"{vstart:.6g}",
        "ripple": f"{ripple:.6g}",
        "tone_t": f"{tone_start:.6g}",
    }
    write_deck(root, folder, "locked_loop.sp", "locked.sp", parameters, stop, step)
    run_ngspice(folder, "locked.sp")
    ngspice_log.check_table(os.path.join(folder, "locked.txt"), stop)
    return figures.read_table(os.path.join(folder, "locked.txt"))


def reference_edges(columns, vdd):
    return figures.crossings(columns["time"], figures.signal(columns, "refsrc"), vdd / 2)


def check_lock(columns, vdd, start, end):
    """Lock must be asserted over the whole measured window."""
    time = columns["time"]
    level = [value / 2 for value in figures.signal(columns, "supply")]
    lock = figures.signal(columns, "lock")
    low = [moment for moment, value, half in zip(time, lock, level) if start <= moment <= end and value <= half]
    if low:
        raise BenchError(f"lock low at {low[0]:.4g} s inside the window from {start:.4g} to {end:.4g} s")


def ripple_bench(root, folder, vdd, band, vstart):
    tone_start = QUIET + (SETTLE_CYCLES + QUIET_CYCLES) * PERIOD
    tone_end = tone_start + TONE_PERIODS * TONE_PERIOD
    columns = locked_run(root, folder, vdd, band, vstart, RIPPLE_PKPK, tone_start, tone_end + QUIET, RIPPLE_STEP)
    check_lock(columns, vdd, tone_start - QUIET_CYCLES * PERIOD, tone_end)

    time = columns["time"]
    half_supply = [value / 2 for value in figures.signal(columns, "supply")]
    last_tap = figures.crossings(time, figures.signal(columns, "ph0"), half_supply)
    offsets = figures.edge_offsets(reference_edges(columns, vdd), last_tap, PERIOD)
    quiet = figures.pkpk_in_window(offsets, tone_start - QUIET_CYCLES * PERIOD, tone_start, QUIET_CYCLES - 1)
    edges = int(TONE_PERIODS * TONE_PERIOD / PERIOD) - 1
    rippled = figures.pkpk_in_window(offsets, tone_start, tone_end, edges)
    print(f"dj_quiet_ps = {quiet * 1e12:.3f}")
    print(f"dj_pkpk_ps = {rippled * 1e12:.3f}")

    # split: receiver, stage 0 and ck0 buffer against the line from ck0 to ph0
    first_tap = figures.crossings(time, figures.signal(columns, "ck0"), half_supply)
    front = figures.edge_offsets(reference_edges(columns, vdd), first_tap, PERIOD)
    line = figures.edge_offsets(first_tap, last_tap, PERIOD)
    print(f"dj_front_ps = {figures.pkpk_in_window(front, tone_start, tone_end, edges) * 1e12:.3f}")
    print(f"dj_line_ps = {figures.pkpk_in_window(line, tone_start, tone_end, edges) * 1e12:.3f}")

    # gate drive of the line's loads at the tone, vdd less vctrl, over the
    # last two tone periods
    drive = [high - low for high, low in zip(figures.signal(columns, "supply"), figures.signal(columns, "vctrl"))]
    track = figures.tone_amplitude(time, drive, 1 / TONE_PERIOD, tone_end - 2 * TONE_PERIOD, tone_end)
    print(f"vctrl_track_mv = {2 * track * 1e3:.4f}")


def power_bench(root, folder, vdd, band, vstart):
    stop = QUIET + (POWER_SKIP_CYCLES + POWER_CYCLES + 1) * PERIOD
    columns = locked_run(root, folder, vdd, band, vstart, 0.0, stop, stop, POWER_STEP)
    edges = reference_edges(columns, vdd)
    if len(edges) < POWER_SKIP_CYCLES + POWER_CYCLES + 1:
        raise BenchError(f"{len(edges)} reference edges")
    start, end = edges[POWER_SKIP_CYCLES], edges[POWER_SKIP_CYCLES + POWER_CYCLES]
    check_lock(columns, vdd, start, end)

    core = figures.average_power(columns["time"], figures.signal(columns, "supply"),
                                 figures.signal(columns, "supply_current"), start, end)

    # dll_ctrl is not in the transistor run, so its share is the estimate
    # of its routed netlist at 50 MHz from the stock flow, run here afresh
    result = subprocess.run([sys.executable, os.path.join(root, "scripts", "run_flow.py")],
                            cwd=root, capture_output=True, text=True)
    if result.returncode:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"run_flow.py exit {result.returncode}")
    ctrl = figures.printed_figure(result.stdout, "ctrl_mw") * 1e-3

    print(f"core_mw = {core * 1e3:.4f}")
    print(f"ctrl_mw = {ctrl * 1e3:.4f}")
    print(f"total_mw = {(core + ctrl) * 1e3:.4f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("ripple", "power"):
        print("usage: run_locked.py ripple|power", file=sys.stderr)
        return 2
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        band, vstart = held_sweep(root, folder, vdd, above=sys.argv[1] == "power")
        print(f"start_band = {band}")
        print(f"start_vctrl_v = {vstart:.4f}")
        if sys.argv[1] == "ripple":
            ripple_bench(root, folder, vdd, band, vstart)
        else:
            power_bench(root, folder, vdd, band, vstart)
    except (BenchError, figures.MeasureError) as error:
        print(f"run_locked: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
