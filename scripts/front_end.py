# ------------------------------------------------------------------
# front_end.py   held-vctrl runs of the PFD and pump front end
# ------------------------------------------------------------------

import os
import subprocess

import ngspice_log
import presets
import run_loop
import spe_figures
from loop_figures import MeasureError

EDGE = 80e-12
QUIET = 1e-9
STAGES = 16
BANDS = 4
SEARCH_STEP = 50e-12
REFINE_V = 20e-3

# Zero-charge search. The coarse cycles only aim the first fine run, so
# they take a 40 ps step cap, which reads their charge within about 5 ps
# of skew at ss and 10 ps at ff. Every fine cycle takes the 10 ps cap,
# which a 5 ps cap moved by under 0.5 ps of skew at ss and 100 MHz, and
# only a fine cycle can end the search. A run's first edge leaves the
# line up to 8 ps apart from the later ones, so every fine run, which
# holds one cycle, is aimed by the offset of the coarse run's first
# cycle. Near the zero a first cycle's charge gave the same zero as the
# next two cycles within 0.4 ps.
COARSE_SKEWS_PS = (-60, 0, 60, 120)
COARSE_STEP = 40e-12
SWEEP_STEP = 10e-12
TOLERANCE = 0.25e-12
FINE_RUNS = 4

# A cycle's window closes three quarters of a period after ck0 rises,
# which is at most EXIT after 7T/8 from its launch (1.6 ns at ss and
# 100 MHz), and the coarse run stops there. A fine run stops MARGIN after
# the close that the coarse run's first cycle showed. The coarse run
# then steps vhold by PROBE_V and repeats the cycle at the skew of
# PROBE_OF, which gives the charge's dependence on vctrl, and the probe
# cycle's window opens at least PROBE_SETTLE after the step, so the bias
# has settled. The two cycles share the coarse step cap, whose error of
# charge cancels between them.
EXIT = 2.5e-9
MARGIN = 0.3e-9
PROBE_V = 20e-3
PROBE_OF = 2
PROBE_SETTLE = 3.5e-9

NODES = {"vrefa": "refa_src", "vrefb": "refb_src", "vband0": "band0", "vband1": "band1"}


# ------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------

def clock_points(rises, period, vdd):
    """A bench clock with 80 ps edges, high for half a period after each rise."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + period / 2, vdd), (rise + period / 2 + EDGE, 0.0)]
    return points


def held_points(levels):
    """Held levels with 100 ps steps; levels is a list of (time, value)."""
    points = []
    for moment, value in levels:
        if points:
            points.append((moment, points[-1][1]))
            moment += 100e-12
        points.append((moment, value))
    return points


def pwl_text(points):
    return " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points)


# ------------------------------------------------------------------
# Search and cycle plans
# ------------------------------------------------------------------

def preset_settings(fast_level, slow_level):
    """Every band at its slow preset, then at its fast preset.

    vctrl jumps once, so the first fast setting is held twice.
    """
    slow = [(band, "slow", slow_level) for band in range(BANDS)]
    fast = [(band, "fast", fast_level) for band in reversed(range(BANDS))]
    return slow + fast[:1] + fast


def search_sources(period, vdd, settings):
    """One held period a setting; the edge launched mid-setting is timed."""
    launches = [QUIET + cycle * period for cycle in range(len(settings) + 1)]
    plan = [(launch, band, label, vctrl) for launch, (band, label, vctrl) in zip(launches[1:], settings)]
    starts = [0.0] + [launch - period / 2 for launch, _, _, _ in plan[1:]]
    sources = {
        "vrefb": clock_points(launches, period, vdd),
        "vhold": held_points([(start, vctrl) for start, (_, _, _, vctrl) in zip(starts, plan)]),
        "vband0": held_points([(start, vdd * (band & 1)) for start, (_, band, _, _) in zip(starts, plan)]),
        "vband1": held_points([(start, vdd * (band >> 1)) for start, (_, band, _, _) in zip(starts, plan)]),
    }
    return sources, plan, plan[-1][0] + period / 2


def sweep_sources(period, vdd, band, vctrl, skews, probe_of=None, exit=EXIT):
    """Skewed stage 14 launches, stage 0 two stages of the locked line later.

    skews are in seconds from the expected lock, one a cycle. With
    probe_of, vhold steps after the last cycle and a cycle at the skew of
    cycle probe_of follows. The run stops exit after 7T/8 from the last
    launch, or at 1.25 T if that is sooner. Returns the sources, the stop
    time and the step time.
    """
    launches = [QUIET + cycle * period for cycle in range(len(skews))]
    skews = list(skews)
    levels = [(0.0, vctrl)]
    step = None
    if probe_of is not None:
        step = launches[-1] + 7 * period / 8 + EXIT
        levels.append((step, vctrl + PROBE_V))
        launches.append(launches[-1] + period + EXIT + PROBE_SETTLE)
        skews.append(skews[probe_of])
    sources = {
        "vrefb": clock_points([moment + skew for moment, skew in zip(launches, skews)], period, vdd),
        "vrefa": clock_points([moment + 2 * period / STAGES for moment in launches], period, vdd),
        "vhold": held_points(levels),
        "vband0": [(0.0, vdd * (band & 1))],
        "vband1": [(0.0, vdd * (band >> 1))],
    }
    return sources, launches[-1] + min(1.25 * period, 7 * period / 8 + exit), step


# ------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------

def deck(root, bench, header, netlist, vdd, sources, hold_node, control):
    body = open(os.path.join(root, "benches", bench)).read().replace("$ROOT", root)
    title, _, rest = body.partition("\n")
    nodes = dict(NODES, vhold=hold_node)
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        *(f"{name} {nodes[name]} 0 pwl({pwl_text(points)})" for name, points in sources.items()),
        rest,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        *control,
        ".endc",
        ".end",
    ])


def tables(text):
    """Each table that a deck writes, with the stop time of its last transient."""
    stop = None
    written = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].lower() == "tran":
            stop = float(fields[2])
        elif len(fields) >= 2 and fields[0].lower() == "wrdata":
            if stop is None:
                raise MeasureError(f"{fields[1]} is written before any transient")
            written.append((fields[1], stop))
    return written


def ngspice(folder, name, text, root):
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        return subprocess.call(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               env=dict(os.environ, ROOT=root))


def fell_back(log_path):
    """True where the log shows the transient operating-point fallback."""
    fallback = dict(ngspice_log.MARKS)["transient operating point"]
    with open(log_path, errors="replace") as handle:
        return any(fallback.search(line) for line in handle)


def run_deck(folder, name, text, root):
    """Run one deck, then check its log and that each table reaches its stop time."""
    os.makedirs(folder, exist_ok=True)
    log_path = os.path.join(folder, f"{name}.log")
    code = ngspice(folder, name, text, root)
    if fell_back(log_path):
        # Some seeds' front ends at ff fail gmin and source stepping. The
        # run is repeated with every inner node held by .ic at a seed run's
        # values, as bench loop starts its runs, so that its own operating
        # point converges.
        code = ngspice(folder, f"{name}_seed", run_loop.seed_deck(text, name), root)
        run_loop.seed_trouble(os.path.join(folder, f"{name}_seed.log"))
        if code:
            raise MeasureError(f"{name}_seed: ngspice exit {code}")
        lines = run_loop.start_lines(os.path.join(folder, f"{name}_seed.txt"))
        with open(os.path.join(folder, f"{name}_start.inc"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        code = ngspice(folder, name, run_loop.started(text, name), root)
    ngspice_log.check_log(log_path)
    if code:
        raise MeasureError(f"{name}: ngspice exit {code} (see {log_path})")
    for table, stop in tables(text):
        ngspice_log.check_table(os.path.join(folder, table), stop)
    return os.path.join(folder, f"{name}.txt")


def line_delays(root, folder, name, header, netlist, vdd, period, settings):
    sources, plan, stop = search_sources(period, vdd, settings)
    control = [f"tran 10p {stop:.6e} 0 {SEARCH_STEP:.3e}",
               f"wrdata {name}.txt v(t15p) v(t15n) v(t16p) v(t16n)"]
    table = run_deck(folder, name, deck(root, "fe_line.sp", header, netlist, vdd, sources, "vctrl", control), root)
    return spe_figures.search_points(table, period, STAGES, plan)


def lock_point(root, folder, header, netlist, vdd, period):
    """Band and vctrl of one-period delay: presets first, then two points near lock."""
    fast_level, slow_level = presets.read(root, folder, header, netlist, vdd)
    points = line_delays(root, folder, "search", header, netlist, vdd, period,
                         preset_settings(fast_level, slow_level))
    band, first = spe_figures.lock_point(period, points)
    step = REFINE_V if first < slow_level - REFINE_V else -REFINE_V
    near = line_delays(root, folder, "refine", header, netlist, vdd, period,
                       [(band, "near", first), (band, "near", first), (band, "step", first + step)])
    vctrl = spe_figures.refine(period, near[(band, "near")], near[(band, "step")])
    return band, vctrl, points


def cycles_run(root, folder, name, header, netlist, vdd, period, band, vctrl, skews, cap, probe_of=None,
               exit=EXIT):
    """One front-end run of held cycles at the given skews."""
    sources, stop, step = sweep_sources(period, vdd, band, vctrl, skews, probe_of, exit)
    control = [f"tran 5p {stop:.6e} 0 {cap:.3e}",
               "let qhold = integ(i(vhold))",
               "let ck0 = v(ck0)",
               "let ck16 = v(ph0)",
               "let ripple = v(vctrl) - v(vhold)",
               f"wrdata {name}.txt v(t0p) v(t0n) v(t15p) v(t15n) v(t16p) v(t16n) ck0 ck16 qhold ripple"]
    table = run_deck(folder, name, deck(root, "spe.sp", header, netlist, vdd, sources, "vhold", control), root)
    return spe_figures.read_cycles(table, period, vdd, len(skews), step)


def zero_charge(root, folder, header, netlist, vdd, period, probe=True):
    """Lock point and zero-charge skew of the front end at one frequency.

    A coarse run aims the search, and fine runs of one cycle each follow
    Newton steps on net charge until a fine cycle's charge is worth less
    than TOLERANCE of skew. The coarse run carries the vctrl probe, and
    the fine runs near lock give the ripple, unless the caller needs no
    gap bound.
    """
    band, vctrl, points = lock_point(root, folder, header, netlist, vdd, period)
    commanded = [skew * 1e-12 for skew in COARSE_SKEWS_PS]
    coarse = cycles_run(root, folder, "coarse", header, netlist, vdd, period, band, vctrl, commanded, COARSE_STEP,
                        PROBE_OF if probe else None)
    cycles = [cycle + (False,) for cycle in coarse["cycles"]]
    offset = coarse["cycles"][0][0] - commanded[0]
    exit = coarse["first_close"] - QUIET - 7 * period / 8 + MARGIN

    fines = []
    for run in range(FINE_RUNS + 1):
        found = spe_figures.search_step(cycles, TOLERANCE)
        if "zero" in found:
            break
        if run == FINE_RUNS:
            raise MeasureError(f"no fine cycle within {TOLERANCE * 1e12:.2f} ps after {FINE_RUNS} fine runs")
        target = found["next"] - offset
        read = cycles_run(root, folder, f"fine{run + 1}", header, netlist, vdd, period, band, vctrl, [target],
                          SWEEP_STEP, exit=exit)
        cycles += [cycle + (True,) for cycle in read["cycles"]]
        offset = read["cycles"][0][0] - target
        fines.append(read)

    result = {"zero_skew": found["zero"], "zero_skew_buffered": found["zero_buffered"],
              "charge_slope": found["slope"], "line_ratio": fines[0]["line_ratio"], "cycles": cycles,
              "fine_runs": run, "band": band, "vctrl": vctrl, "points": points}
    if probe:
        reference = coarse["cycles"][PROBE_OF]
        ripple = max(read["ripple"] for read in fines)
        bound, per_volt = spe_figures.gap_bound((reference[0], reference[2]), coarse["probe"], found["slope"],
                                                PROBE_V, ripple)
        result.update(gap_bound=bound, charge_per_volt=per_volt, ripple=ripple)
    return result
