#!/usr/bin/env python3
# ------------------------------------------------------------------
# run_loop.py   preset starts and near-lock runs of the loop
# ------------------------------------------------------------------
"""Runs the line-short and line-long starts of benches/loop.sp and, at
200 MHz, the near-lock runs of bench gap at 100 and 200 MHz side by side,
one folder each, then prints the loop figures."""

import os
import re
import subprocess
import sys
import threading

import loop_figures
import ngspice_log
import run_gap
from loop_figures import MeasureError

# Starts at each corner and reference frequency, as (band, preset,
# cycles). The short start takes a fast preset below 0.8 T where one
# exists, so lead overrides; the long start takes a slow preset above
# 1.33 T, so lag overrides. Each run ends once its last 20 cycles are
# settled. Cut cycle by cycle at a 50 ps cap, earlier runs of 48 to 64
# cycles gave the same hold_error_ps within 0.3 ps down to counts two
# thirds of these. The loop's gain has since fallen by about a third, and
# the long start at ss then held 134.3 ps after 42 cycles, so each count
# grew by half, except the short start at ss, which held 10.2 ps at 64.
# Those counts left the long start at tt and both starts at ff settled
# well before their ends: cut to the counts below, the same runs read a
# hold error within 0.5 ps and a cycle jump under 0.06 ps (CI run of
# efba4b1), so they end there.
STARTS = {
    ("tt_1v80_27c", 200):  {"short": (0, "fast", 57), "long": (1, "slow", 70)},
    ("ss_1v71_125c", 200): {"short": (0, "fast", 64), "long": (0, "slow", 63)},
    ("ff_1v89_m40c", 200): {"short": (1, "fast", 45), "long": (2, "slow", 58)},
    ("tt_1v80_27c", 100):  {"short": (3, "fast", 72)},
}
HOLD_CYCLES = 6

# Largest time step at each corner, also used by bench gap. At ff a 50 ps
# cap swings the settled error by about 20 ps from one cycle to the next,
# and halving 12.5 ps moved the settled figures of both starts by under
# 0.4 ps there. At tt halving 25 ps still moved the settled error by about
# 2 ps, so 12.5 ps serves at tt and ss too.
STEP_CAPS = {
    "tt_1v80_27c":  12.5e-12,
    "ss_1v71_125c": 12.5e-12,
    "ff_1v89_m40c": 12.5e-12,
}

SEED_NODES = 100
FALLBACK = "transient operating point"

# The near-lock runs of the loop's gap against the front end run in this
# bench beside the two starts, because signoff starts benches in the order
# of their first rows and a bench of its own would start only after every
# bench of the specification's rows (design failures section 6.7). Three
# loop runs at a time keep a corner near 3 GB.
GAP_MHZ = (100, 200)
HEAVY_RUNS = 3


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def deck(root, header, netlist, band, preset, mhz=200, cycles=48, cap=50e-12):
    """The loop deck for one start: preset held for HOLD_CYCLES edges, then
    cycles more reference edges."""
    period_ns = 1e3 / mhz
    stop_ns = 2 + (HOLD_CYCLES + cycles + 1) * period_ns
    body = open(os.path.join(root, "benches", "loop.sp")).read()
    body = (body.replace("$ROOT", root).replace("$STOP", f"{stop_ns:g}n")
            .replace("$STEP", f"{cap * 1e12:g}p"))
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
    ]), stop_ns * 1e-9


def seed_deck(text, name):
    """The same circuit with an operating point alone, written as .ic lines."""
    circuit = text.split("\n.control", 1)[0]
    return "\n".join([circuit, ".control", "set num_threads=1", "op", f"wrnodev {name}_seed.txt", ".endc", ".end", ""])


def started(text, name):
    """The deck with every node held at the seed's values for its operating point."""
    circuit, control = text.split("\n.control", 1)
    return f"{circuit}\n.include {name}_start.inc\n.control{control}"


# ------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------

def seed_trouble(path):
    """Errors and aborts of the seed run; its fallback is counted, not refused.

    The seed only supplies start values. The loop run holds them with .ic
    and its own operating point must converge, which check_log enforces.
    """
    if not os.path.exists(path):
        raise MeasureError(f"no ngspice log {path}")
    with open(path, errors="replace") as handle:
        text = handle.read()
    fallback = 0
    for line in text.splitlines():
        for name, pattern in ngspice_log.MARKS:
            if pattern.search(line):
                if name != FALLBACK:
                    raise MeasureError(f"{os.path.basename(path)}: {name}: {line.strip()[:120]}")
                fallback = 1
    return fallback


def start_lines(path):
    """The .ic lines of a seed run for nodes inside subcircuits, checked
    for count and numbers."""
    if not os.path.exists(path):
        raise MeasureError(f"no seed values {path}")
    lines = []
    with open(path) as handle:
        for line in handle:
            if not line.startswith(".ic"):
                continue
            match = re.fullmatch(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
            if not match:
                raise MeasureError(f"{os.path.basename(path)}: garbled line {line.strip()[:80]}")
            try:
                float(match.group(2))
            except ValueError:
                raise MeasureError(f"{os.path.basename(path)}: {match.group(1)} is not a number")
            # Bench nodes stay free: sources set them, and an .ic on a
            # node that only a source and a switch's control see makes
            # ngspice abort the transient with 'out of memory'.
            if "." in match.group(1):
                lines.append(line.strip())
    if len(lines) < SEED_NODES:
        raise MeasureError(f"{os.path.basename(path)}: {len(lines)} node values, at least {SEED_NODES} expected")
    return lines


def check_run(work, name, table, stop):
    """Refuse a run whose log shows a failure or whose table stops short."""
    ngspice_log.check_log(os.path.join(work, f"{name}.log"))
    ngspice_log.check_table(os.path.join(work, table), stop)


# ------------------------------------------------------------------
# One start
# ------------------------------------------------------------------

def ngspice(work, name):
    """One batch run in work; ROOT serves the decks' nested includes."""
    with open(os.path.join(work, f"{name}.log"), "w") as log:
        return subprocess.call(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                               env=dict(os.environ, ROOT=os.getcwd()))


def run_deck(work, name, text, table, stop, seed=True, slots=None):
    """One deck, checked by its log and its table's stop time.

    With seed, a first run of the same circuit finds the operating point
    and the deck holds every node there by .ic, so its own operating point
    converges directly. At ff the extracted pump fails gmin and source
    stepping, and ngspice would otherwise fall back to a transient
    operating point, which check_log refuses. Returns the seed's fallback
    flag (0 without seed). slots, where given, is held for both runs.
    """
    if slots is not None:
        with slots:
            return run_deck(work, name, text, table, stop, seed)
    os.makedirs(work, exist_ok=True)
    fallback = 0
    if seed:
        with open(os.path.join(work, f"{name}_seed.sp"), "w") as handle:
            handle.write(seed_deck(text, name))
        code = ngspice(work, f"{name}_seed")
        fallback = seed_trouble(os.path.join(work, f"{name}_seed.log"))
        if code:
            raise MeasureError(f"{name}_seed: ngspice exit {code}")
        lines = start_lines(os.path.join(work, f"{name}_seed.txt"))
        with open(os.path.join(work, f"{name}_start.inc"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        text = started(text, name)

    with open(os.path.join(work, f"{name}.sp"), "w") as handle:
        handle.write(text)
    code = ngspice(work, name)
    check_run(work, name, table, stop)
    if code:
        raise MeasureError(f"{name}: ngspice exit {code}")
    return fallback


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    mhz = round(float(os.environ.get("SIGNOFF_FREF_MHZ", "200")))
    if (corner, mhz) not in STARTS or corner not in STEP_CAPS:
        print(f"run_loop: no start bands or step cap for corner {corner} at {mhz} MHz", file=sys.stderr)
        return 2

    results = {}
    gaps = {}
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    slots = threading.BoundedSemaphore(HEAVY_RUNS)

    def start(name, band, preset, cycles):
        text, stop = deck(root, header, netlist, band, preset, mhz, cycles, STEP_CAPS[corner])
        try:
            results[name] = run_deck(os.path.join(folder, name), "loop", text, "loop.txt", stop, slots=slots)
        except MeasureError as error:
            results[name] = error

    def gap(gap_mhz):
        work = os.path.join(folder, f"gap_{gap_mhz}")
        try:
            if gap_mhz == GAP_MHZ[0]:
                # the longest run holds its slot from its front end on,
                # so that no other loop run takes it first
                with slots:
                    gaps[gap_mhz] = run_gap.measure(root, work, corner, vdd, 1e-6 / gap_mhz, header, netlist)
            else:
                gaps[gap_mhz] = run_gap.measure(root, work, corner, vdd, 1e-6 / gap_mhz, header, netlist, slots)
        except MeasureError as error:
            gaps[gap_mhz] = error

    jobs = [(gap, (GAP_MHZ[0],))] if mhz == 200 else []
    jobs += [(start, (name, band, preset, cycles)) for name, (band, preset, cycles) in STARTS[(corner, mhz)].items()]
    jobs += [(gap, (gap_mhz,)) for gap_mhz in GAP_MHZ[1:]] if mhz == 200 else []
    threads = []
    for target, args in jobs:
        thread = threading.Thread(target=target, args=args)
        thread.start()
        threads.append(thread)
    for thread in threads:
        thread.join()
    problems = [f"{name} start: {result}" for name, result in results.items() if isinstance(result, MeasureError)]
    problems += [f"gap at {gap_mhz} MHz: {result}" for gap_mhz, result in gaps.items()
                 if isinstance(result, MeasureError)]
    if problems:
        print("run_loop: " + "; ".join(problems), file=sys.stderr)
        return 1

    print(f"step_cap_ps = {STEP_CAPS[corner] * 1e12:g}")
    try:
        starts = []
        for name, (band, _, _) in STARTS[(corner, mhz)].items():
            figures = loop_figures.start_figures(os.path.join(folder, name, "loop.txt"), vdd)
            print(f"{name}_band = {band}")
            print(f"{name}_seed_fallback = {results[name]}")
            for key in ("start_delay_ns", "start_error_ps", "hold_error_ps", "cycle_jump_ps", "final_error_ps",
                        "cycles"):
                print(f"{name}_{key} = {figures[key]:.4g}")
            if "gain_per_cycle" in figures:
                print(f"{name}_gain_per_cycle = {figures['gain_per_cycle']:.4g}")
            else:
                print(f"run_loop: {name} start, too few PFD-driven cycles to fit the loop gain", file=sys.stderr)
            starts.append(figures)
        for key, value in loop_figures.worst(starts).items():
            print(f"{key} = {value:.4g}")
        if gaps:
            for gap_mhz, result in sorted(gaps.items()):
                print("\n".join(run_gap.figure_lines(result, corner, f"gap{gap_mhz}_")))
            print(f"fe_gap_ps = {max(result['fe_gap'] for result in gaps.values()) * 1e12:.4g}")
            print(f"fe_gap_200_ps = {gaps[200]['fe_gap'] * 1e12:.4g}")
    except MeasureError as error:
        print(f"run_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
