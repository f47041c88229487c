#!/usr/bin/env python3
# ------------------------------------------------------------------
# first_pulse.py   first PFD pulse at 0.9 T and 1.25 T, mid-cycle drop
# ------------------------------------------------------------------

import os
import resource
import subprocess
import sys

import edge_figures
import ngspice_log
from edge_figures import MeasureError

PERIOD = 5e-9
QUIET = 2e-9
EDGE = 80e-12
HOLD = 3 * PERIOD
SETTLE = 3e-9
POINTS = 5
TARGETS = {"d0p90": (0.90, 1, "dn"), "d1p25": (1.25, -1, "up")}   # delay, sign and name of the first pulse

# Band and held vctrl range (shares of vdd, inside the clamps) of the
# sweep for each start at each corner. The drop moves the line one band
# slower while it is locked.
BANDS = {
    "tt_1v80_27c":  {"d0p90": (0, 0.375, 0.575), "d1p25": (1, 0.375, 0.525)},
    "ss_1v71_125c": {"d0p90": (0, 0.375, 0.575), "d1p25": (0, 0.375, 0.575)},
    "ff_1v89_m40c": {"d0p90": (1, 0.375, 0.575), "d1p25": (2, 0.375, 0.575)},
}

# Reference rise after which the band steps in the 1.25 T run, and the
# length of each run in periods
DROP_RISE = 2
CYCLES = {"d0p90": 3, "d1p25": 7}


def start_target(points, target, sign):
    """Delay of a start, the fastest held one where a short target lies below it.

    At ss band 0's fast preset reads about 0.92 T with the buffers' input
    load, and the clamp keeps vctrl from going faster, so the short start
    runs from the fast preset itself.
    """
    fastest = min(delay for _, delay in points)
    if sign > 0 and target < fastest:
        return fastest
    return target


def deck(root, template, params, tokens):
    body = open(os.path.join(root, "benches", template)).read().replace("$ROOT", root)
    for token, value in tokens.items():
        body = body.replace(token, value)
    title, _, rest = body.partition("\n")
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".param {name} = {value}" for name, value in params.items()]
    return "\n".join(lines + [rest])


def run(folder, name, text):
    """Run one deck in its own folder; an error or early stop fails it."""
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, f"{name}.sp"), "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(work, "run.log"), "w") as log:
        code = subprocess.call(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"cpu_{name}_s = {used:.1f}")
    ngspice_log.check_log(os.path.join(work, "run.log"))
    if code:
        raise MeasureError(f"{name}: ngspice exit {code}")
    return work


def read_run(work, table, stop):
    """A run's table, which must reach the run's stop time."""
    path = os.path.join(work, table)
    ngspice_log.check_table(path, stop)
    return edge_figures.read_table(path)


# ------------------------------------------------------------------
# Held sweep
# ------------------------------------------------------------------

def sweep(root, folder, name, vdd, band, low, high):
    # The sweep runs from the slow end down, so the first fall, whose
    # excess sets the first low phase of both runs, leaves the buffers at
    # the lowest current of the sweep.
    levels = [high - step * (high - low) / (POINTS - 1) for step in range(POINTS)]
    holds = [(QUIET + index * HOLD, QUIET + (index + 1) * HOLD) for index in range(POINTS)]
    corners = ["0", f"{levels[0] * vdd:.5f}"]
    for (start, _), level in zip(holds[1:], levels[1:]):
        corners += [f"{start * 1e9:.3f}n", corners[-1], f"{start * 1e9 + 0.1:.3f}n", f"{level * vdd:.5f}"]
    source = "vhold vhold_src 0 pwl(" + " ".join(corners) + ")"
    params = {"period": PERIOD, "quiet": QUIET, "band0_on": band & 1, "band1_on": band >> 1}
    stop = float(f"{holds[-1][1] * 1e9:.3f}") * 1e-9
    text = deck(root, "line_hold.sp", params, {"$STOP": f"{stop * 1e9:.3f}n"})
    text = text.replace("\n.control", f"\n{source}\n\n.control", 1)
    work = run(folder, name, text)
    columns, time_name = read_run(work, "hold.txt", stop)
    time = columns[time_name]
    ck0 = edge_figures.signal(columns, "ck0")
    excess = edge_figures.first_low_excess(time, ck0, vdd / 2)
    if abs(excess) > PERIOD / 4:
        raise MeasureError(f"first ck0 low phase differs by {excess:.4g} s from the steady one")
    points = edge_figures.held_delays(time, ck0, edge_figures.signal(columns, "ck16"),
                                      edge_figures.signal(columns, "vctrl"), vdd / 2, holds, SETTLE)
    return points, excess


def reference(vdd, excess, cycles):
    """Rest high, a first fall early by excess, then rises every period."""
    first = QUIET + PERIOD / 2
    points = [(0.0, vdd), (QUIET - excess, vdd), (QUIET - excess + EDGE, 0.0)]
    for cycle in range(cycles + 1):
        rise = first + cycle * PERIOD
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + EDGE, 0.0)]
    return "vref refsrc 0 pwl(" + " ".join(f"{moment * 1e9:.4f}n {level:.4f}" for moment, level in points) + ")"


# ------------------------------------------------------------------
# Ten-cycle runs
# ------------------------------------------------------------------

def drop_at(drop):
    """Band step on the reference fall after rise DROP_RISE, or never."""
    return QUIET + (DROP_RISE + 1) * PERIOD if drop else 1.0


def pulse_run(root, folder, vdd, band, name, vctrl, excess, drop):
    after = band + 1 if drop else band
    params = {"period": PERIOD, "quiet": QUIET,
              "band0_on": band & 1, "band1_on": band >> 1,
              "band0_drop": after & 1, "band1_drop": after >> 1,
              "drop_at": drop_at(drop)}
    stop = float(f"{(QUIET + (CYCLES[name] + 0.5) * PERIOD) * 1e9:.3f}") * 1e-9
    text = deck(root, "first_pulse.sp", params,
                {"$STOP": f"{stop * 1e9:.3f}n", "$VCTRL": f"{vctrl:.5f}", "$VDD": f"{vdd:.4f}"})
    text = text.replace("\nrref refsrc ref", f"\n{reference(vdd, excess, CYCLES[name] + 1)}\nrref refsrc ref", 1)
    work = run(folder, name, text)
    columns, time_name = read_run(work, "pulse.txt", stop)
    return columns[time_name], columns


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if corner not in BANDS:
        print(f"first_pulse: no band for corner {corner}", file=sys.stderr)
        return 2
    level = vdd / 2
    fc = 1e15

    try:
        sweeps = {}
        for name, (share, sign, pulse) in TARGETS.items():
            band, low, high = BANDS[corner][name]
            if (band, low, high) not in sweeps:
                points, excess = sweep(root, folder, f"hold_b{band}", vdd, band, low, high)
                sweeps[(band, low, high)] = (points, excess)
                print(f"first_low_excess_b{band}_ps = {excess * 1e12:.1f}")
                for number, (control, delay) in enumerate(points):
                    print(f"hold_b{band}_{number}_vctrl_v = {control:.4f}")
                    print(f"hold_b{band}_{number}_delay_t = {delay / PERIOD:.4f}")
            points, excess = sweeps[(band, low, high)]

            control = edge_figures.control_for_delay(points, start_target(points, share * PERIOD, sign))
            print(f"vctrl_{name}_v = {control:.4f}")
            time, columns = pulse_run(root, folder, vdd, band, name, control, excess, name == "d1p25")
            ck0 = edge_figures.signal(columns, "ck0")
            ck16 = edge_figures.signal(columns, "ck16")
            lock = edge_figures.signal(columns, "lock")
            current = edge_figures.signal(columns, "icap")
            first = edge_figures.handover(time, ck0, ck16, lock, current, level)
            print(f"band_{name} = {band}")
            print(f"start_delay_{name}_t = {first['delay_t']:.4f}")
            print(f"release_{name}_t = {first['release_t']:.4f}")
            print(f"q_first_{name}_fc = {first['charge'] * fc:.4g}")
            print(f"first_{pulse}_{name} = {edge_figures.sign_flag(first['charge'], sign)}")
            print(f"lock_held_{name} = {first['held']}")

            # Where lock already fell in the first cycle, the band step
            # may find no lock to drop. Its figure is then left out, and
            # the row that reads it reports no value.
            if name == "d1p25":
                try:
                    drop = edge_figures.dropped_cycle(time, ck0, lock, current, level, 0.25, drop_at(True))
                except MeasureError as error:
                    print(f"first_pulse: no dropped cycle to measure: {error}", file=sys.stderr)
                    continue
                print(f"q_before_drop_fc = {drop['before'] * fc:.4g}")
                print(f"q_dropped_fc = {drop['dropped'] * fc:.4g}")
                print(f"q_forced_fc = {drop['forced'] * fc:.4g}")
                print(f"drop_lag_t = {drop['lag_t']:.4f}")
                print(f"dropped_share = {edge_figures.dropped_share(drop):.4f}")
    except (MeasureError, OSError) as error:
        print(f"first_pulse: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
