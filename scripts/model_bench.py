#!/usr/bin/env python3
# ------------------------------------------------------------------
# model_bench.py   model fits, start grid and loop agreement
# ------------------------------------------------------------------
"""Bench model: block fits at held control voltages, then the model over
the start grid. Bench agree: the same fits, then one transistor loop run
with a phase step and a period step, compared with the model."""

import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_agree
import model_fits
import model_grid
import ngspice_log
from loop_figures import MeasureError, read_table, signal

# ------------------------------------------------------------------
# Fit settings
# ------------------------------------------------------------------

# Reference period of each band's line fit, near the periods the band
# locks to, because the line's delay at a held level depends on the
# reference frequency.
BAND_PERIODS = {0: 5e-9, 1: 6.5e-9, 2: 8e-9, 3: 10e-9}

# Expected line delay of each band with 20 uA of pump current, from the
# typical corner. The delay at a level is guessed from the pump current
# there as D20 (20 uA / I)^0.66, because both follow the cell tail, and a
# plateau holds for the guess with margin. A plateau shorter than its
# edge needs fails the fit, and the band is run once more with longer
# plateaus.
DELAY_AT_20UA = {0: 3.9e-9, 1: 5.5e-9, 2: 7.8e-9, 3: 9.5e-9}
DELAY_EXPONENT = 0.66

# Every band at tt and ss needs the margin of 1.8, so the fit starts there.
# The margin also sets how long each level has settled when its edge is
# launched, and a tighter schedule moved fitted delays by up to 0.6 %.
MARGINS = (1.8, 2.7)

LINE_POINTS = 8
# A level step near the slow clamp at ss moves the line's delay for
# several ns after bias_rep has settled, so each level's edge waits 8 ns.
SETTLE = 8e-9
RAMP = 0.5e-9
QUIET = 2e-9
STEP = 50e-12
# The line fits and the charge runs, which need only the pump fit, run
# together. A planted fault reruns this bench at two corners at a time,
# so four processes each keep the machine's cores full without crowding
# the spec check's start.
PROCESSES = 4
POLL = 5.0


# ------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------

def deck(root, template, params, substitutions):
    body = open(os.path.join(root, "benches", template)).read().replace("$ROOT", root)
    for key, value in substitutions.items():
        body = body.replace(key, value)
    title, _, rest = body.partition("\n")
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".param {key} = {value}" for key, value in params.items()]
    return "\n".join(lines + [rest])


def run_all(jobs, processes=PROCESSES):
    """Run (folder, deck file) jobs, at most processes at once."""
    waiting = list(jobs)
    running = []
    problems = []
    while waiting or running:
        while waiting and len(running) < processes:
            folder, name = waiting.pop(0)
            log = open(os.path.join(folder, "run.log"), "w")
            running.append((subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=log,
                                             stderr=subprocess.STDOUT), log, folder))
        process, log, folder = running.pop(0)
        code = finish(process, os.path.join(folder, "run.log"))
        log.close()
        if code is None:
            # a failed run fails the bench, so the others stop with it
            for other, other_log, _ in running:
                other.kill()
                other.wait()
                other_log.close()
            running = []
            waiting = []
            code = -1
        try:
            ngspice_log.check_log(os.path.join(folder, "run.log"))
            if code:
                raise MeasureError(f"ngspice exit {code}")
        except MeasureError as error:
            problems.append(f"{os.path.basename(folder)}: {error}")
    if problems:
        raise MeasureError("; ".join(problems))


def finish(process, log_path, poll=POLL):
    """The exit code of process, or None once its log shows a failed run.

    A fallback to a transient operating point shows at the start of a
    run that then goes on for up to half an hour before check_log would
    refuse it, so the log is read while the run goes on.
    """
    while True:
        try:
            return process.wait(timeout=poll)
        except subprocess.TimeoutExpired:
            with open(log_path, errors="replace") as handle:
                if ngspice_log.trouble(handle.read()):
                    process.kill()
                    process.wait()
                    return None


def write(folder, name, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    return folder, name


def cloop_line(root):
    """The loop capacitor line of dll_core, moved onto the bench's node."""
    with open(os.path.join(root, "circuits", "dll_core.sp")) as handle:
        for line in handle:
            fields = line.split("$")[0].split()
            if fields and fields[0].lower() == "xcloop":
                if len(fields) < 4 or fields[1].lower() != "vctrl" or fields[2].lower() != "vdd":
                    raise MeasureError("xcloop of dll_core is not placed between vctrl and vdd")
                return " ".join(["xcloop", "cl_top", "vdd"] + fields[3:])
    raise MeasureError("dll_core has no xcloop")


# ------------------------------------------------------------------
# Line plateaus
# ------------------------------------------------------------------

def plateaus(levels, period, guesses):
    """PWL of held levels, the (launch_after, exit_before) of each timed
    edge, and the stop time.

    Each level is timed on the first reference edge at least SETTLE after
    it was set, and holds until that edge's guessed delay has passed.
    """
    points = [f"0 {levels[0]:.5g}"]
    timed = []
    step_at = 0.0
    for index, level in enumerate(levels):
        if index:
            points.append(f"{step_at:.6g} {levels[index - 1]:.5g}")
            points.append(f"{step_at + RAMP:.6g} {level:.5g}")
        edges = max(1, math.ceil((step_at + SETTLE - QUIET) / period))
        launch = QUIET + edges * period
        step_next = launch + guesses[index] + 1e-9
        timed.append((launch - 0.1e-9, step_next))
        step_at = step_next
    return " ".join(points), timed, step_at


def delay_guesses(band, levels, pump, margin):
    """Guessed line delay at each level from the band 0 pump current."""
    guesses = []
    for level in levels:
        current = max(model_fits.interpolate([(v, up) for v, up, _ in pump], level),
                      model_fits.interpolate([(v, dn) for v, _, dn in pump], level))
        if current <= 0:
            raise MeasureError(f"no pump current at {level:.3f} V to guess the line delay")
        guesses.append(margin * DELAY_AT_20UA[band] * (20e-6 / current) ** DELAY_EXPONENT)
    return guesses


def line_levels(preset_fast, preset_slow, vdd):
    """Held levels from the fast clamp tap to the slow clamp tap."""
    low = preset_fast - vdd / 40
    high = preset_slow + vdd / 40
    return [low + (high - low) * k / (LINE_POINTS - 1) for k in range(LINE_POINTS)]


# ------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------

PUMP_RAMP = 800e-9          # 1 mV/ns, slow against the follower and clamps
PUMP_HOLD = 200e-9          # settling after a band or pump mode change
PUMP_STEP = 4e-9
PFD_STOP = 16e-9            # stop time of benches/model_pfd.sp


def pump_levels(vdd):
    """Levels of the pump curves, 0.25 to 0.70 of vdd in steps of 0.01,
    which reach 0.125 of vdd past each preset."""
    return [vdd * (0.25 + 0.01 * k) for k in range(46)]


def run_fits(root, folder, vdd, bands=tuple(range(model_fits.BANDS))):
    """Block runs at the corner, returning the model's parameters, with
    line and charge fits of the given bands alone."""
    fits = block_fits(root, folder, vdd)
    charge_jobs, read_charges = charge_runs(root, folder, fits, bands)
    add_lines(root, folder, fits, bands, charge_jobs)
    read_charges()
    return fits


def block_fits(root, folder, vdd):
    """Pump, clamp and PFD fits and the loop capacitor, with no line yet."""
    levels_pump = pump_levels(vdd)
    low, high = levels_pump[0] - 0.01 * vdd, levels_pump[-1] + 0.01 * vdd
    waves, pump_sweeps, pump_stop = model_fits.ramps(low, high, vdd, PUMP_RAMP, PUMP_HOLD)
    pump_job = write(os.path.join(folder, "fit_pump"), "pump.sp",
                     deck(root, "model_pump.sp", {},
                          {"$VCTRL": waves["vctrl"], "$UP": waves["up"], "$DN": waves["dn"],
                           "$BAND0": waves["band0"], "$BAND1": waves["band1"],
                           "$STEP": f"{PUMP_STEP:.3g}", "$STOP": f"{pump_stop:.6e}", "$VDD": f"{vdd:.4g}"}))
    pfd_job = write(os.path.join(folder, "fit_pfd"), "pfd.sp",
                    deck(root, "model_pfd.sp", {}, {"$CLOOP": cloop_line(root)}))
    run_all([pump_job, pfd_job])
    ngspice_log.check_table(os.path.join(pump_job[0], "pump.txt"), pump_stop)
    ngspice_log.check_table(os.path.join(pfd_job[0], "pfd.txt"), PFD_STOP)

    # presets and pump
    with open(os.path.join(pump_job[0], "run.log")) as handle:
        presets = model_fits.printed_values(handle.read(), "v(vpre)")
    if len(presets) != 2:
        raise MeasureError(f"fit_pump: {len(presets)} preset levels printed, 2 expected")
    preset_fast, preset_slow = presets
    if not preset_fast < preset_slow:
        raise MeasureError("fast preset is not below the slow preset")
    pumps = {}
    clamp = None
    rails = None
    sweeps = model_fits.read_ramps(os.path.join(pump_job[0], "pump.txt"), pump_sweeps, low, high, PUMP_RAMP,
                                   levels_pump)
    for band in range(model_fits.BANDS):
        i_up, i_dn, idle = model_fits.ramp_curves(sweeps[band])
        pumps[band] = list(zip(levels_pump, i_up, i_dn))
        if band == 0:
            clamp = list(zip(levels_pump, idle))
            rails = model_fits.ramp_rails(sweeps[band], vdd, preset_fast, preset_slow)

    # PFD overlap and loop capacitor
    with open(os.path.join(pfd_job[0], "run.log")) as handle:
        c_values = model_fits.printed_values(handle.read(), "c_loop")
    if len(c_values) != 1 or not c_values[0] > 0:
        raise MeasureError("fit_pfd: no loop capacitance printed")
    overlap, skew_width = model_fits.pfd_overlap(os.path.join(pfd_job[0], "pfd.txt"), vdd, QUIET + 2 * 5e-9 - 1e-9)

    return {
        "vdd": vdd,
        "c_loop": c_values[0],
        "preset_fast": preset_fast,
        "preset_slow": preset_slow,
        "rail_fast": rails[0],
        "rail_slow": rails[1],
        "pfd_reset": overlap,
        "pfd_skew_width": skew_width,
        "line": {},
        "pump": pumps,
        "clamp": clamp,
    }


def add_lines(root, folder, fits, bands, extra=()):
    """Line fits of those bands that fits does not hold yet, one run a
    band, with a second try at longer plateaus. Band 0 also gives the
    reference delay. The extra jobs run beside the first try."""
    vdd = fits["vdd"]
    levels = line_levels(fits["preset_fast"], fits["preset_slow"], vdd)
    lines = fits["line"]
    wanted = [band for band in bands if band not in lines]
    for margin in MARGINS:
        jobs = {}
        for band in wanted:
            if band in lines:
                continue
            guesses = delay_guesses(band, levels, fits["pump"][0], margin)
            pwl, timed, stop = plateaus(levels, BAND_PERIODS[band], guesses)
            job = write(os.path.join(folder, f"fit_line_b{band}"), "line.sp",
                        deck(root, "model_line.sp",
                             {"period": BAND_PERIODS[band], "band0_on": band & 1, "band1_on": band >> 1},
                             {"$PLATEAUS": pwl, "$STEP": f"{STEP:.3g}", "$STOP": f"{stop:.6g}"}))
            jobs[band] = (job, timed)
        run_all([job for job, _ in jobs.values()] + list(extra))
        extra = ()
        short = []
        for band, ((job_folder, _), timed) in jobs.items():
            ngspice_log.check_table(os.path.join(job_folder, "line.txt"), timed[-1][1])
            try:
                delays = model_fits.plateau_delays(os.path.join(job_folder, "line.txt"), vdd, timed)
                lines[band] = list(zip(levels, delays))
                if band == 0:
                    fits["ref_delay"] = model_fits.reference_delay(os.path.join(job_folder, "line.txt"), vdd,
                                                                   timed[len(timed) // 2][0])
            except model_fits.PlateauShort as error:
                short.append(str(error))
        if not short:
            break
    if short:
        raise MeasureError("; ".join(short))
    return fits


# ------------------------------------------------------------------
# Charge per unit of skew
# ------------------------------------------------------------------

CHARGE_PERIOD = 5e-9
CHARGE_EDGE = 80e-12
CHARGE_STEP = 5e-12         # as in bench pfd_cp, for the switches' charge spikes
# The ratio of this charge to the held current moved by less than 7 %
# from a tenth to nine tenths of the way between the presets, with a third
# level halfway, in bands 1 and 3 at ff and band 3 at ss (these decks on
# the extracted pump and bias), so two levels stand for a band.
CHARGE_SHARES = (0.1, 0.9)


def charge_levels(preset_fast, preset_slow):
    """Held levels of the charge fit, spread between the presets, where
    every lock level lies."""
    return [preset_fast + (preset_slow - preset_fast) * share for share in CHARGE_SHARES]


def add_charges(root, folder, fits, bands):
    """The detector's and pump's charge per unit of skew at held levels
    of each band, one run a level: fits["charge_q"][band] holds (vctrl, A)
    rows and fits["charge"][band] the same over the held pump current."""
    jobs, read = charge_runs(root, folder, fits, bands)
    run_all(jobs)
    return read()


def charge_runs(root, folder, fits, bands):
    """The charge fit's jobs, and the function that reads them into fits
    once they have run."""
    vdd = fits["vdd"]
    levels = charge_levels(fits["preset_fast"], fits["preset_slow"])
    waves, windows, stop = model_fits.charge_pattern(vdd, CHARGE_PERIOD, CHARGE_EDGE)
    jobs = {}
    for band in bands:
        for number, level in enumerate(levels):
            jobs[band, number] = write(
                os.path.join(folder, f"fit_charge_b{band}_l{number}"), "charge.sp",
                deck(root, "model_charge.sp", {"band0_on": band & 1, "band1_on": band >> 1, "level": f"{level:.5f}"},
                     {"$CKREF": waves["ckref"], "$CKFB": waves["ckfb"],
                      "$STEP": f"{CHARGE_STEP:.3g}", "$STOP": f"{stop:.6e}"}))

    def read():
        for band in bands:
            charges = []
            for number, level in enumerate(levels):
                table = os.path.join(jobs[band, number][0], "charge.txt")
                ngspice_log.check_table(table, stop)
                charges.append((level, model_fits.charge_gain(table, windows, vdd)))
            fits.setdefault("charge_q", {})[band] = charges
            fits.setdefault("charge", {})[band] = model_fits.charge_ratios(charges, fits["pump"][band])
        return fits

    return list(jobs.values()), read


def print_fits(fits):
    print(f"c_loop_pf = {fits['c_loop'] * 1e12:.4f}")
    print(f"preset_fast_v = {fits['preset_fast']:.4f}")
    print(f"preset_slow_v = {fits['preset_slow']:.4f}")
    print(f"rail_fast_v = {fits['rail_fast']:.4f}")
    print(f"rail_slow_v = {fits['rail_slow']:.4f}")
    print(f"pfd_reset_ps = {fits['pfd_reset'] * 1e12:.2f}")
    print(f"pfd_skew_width_ps = {fits['pfd_skew_width'] * 1e12:.2f}")
    print(f"ref_delay_ps = {fits['ref_delay'] * 1e12:.1f}")
    for band, line in sorted(fits["line"].items()):
        print(f"d_b{band}_fast_clamp_ns = {line[0][1] * 1e9:.4f}")
        print(f"d_b{band}_slow_clamp_ns = {line[-1][1] * 1e9:.4f}")
    for band, rows in sorted(fits.get("charge_q", {}).items()):
        for number, ((_, gain), (_, ratio)) in enumerate(zip(rows, fits["charge"][band])):
            print(f"q_b{band}_l{number}_ua = {gain * 1e6:.3f}")
            print(f"q_b{band}_l{number}_ratio = {ratio:.4f}")


# ------------------------------------------------------------------
# Model parameter file
# ------------------------------------------------------------------

def model_parameters(fits):
    return model_fits.parameter_text(fits)


def preset_delays(fits, band):
    line = fits["line"][band]
    return (model_fits.interpolate(line, fits["preset_fast"]), model_fits.interpolate(line, fits["preset_slow"]))


# ------------------------------------------------------------------
# Bench model
# ------------------------------------------------------------------

def run_grid(root, folder, fits, params):
    """The model over the start grid, returning the printed figures."""
    work = os.path.join(folder, "grid")
    os.makedirs(work, exist_ok=True)
    sweep_image = model_grid.compile_bench(root, work, "tb_sweep")
    model_image = model_grid.compile_bench(root, work, "tb_model")
    figures = {}

    # loop gain over bands and 100 to 200 MHz
    periods = model_grid.sweep_periods()
    table = model_fits.gain_table(fits["line"], fits["pump"], fits["charge"], fits["c_loop"], periods,
                                  (fits["preset_fast"], fits["preset_slow"]))
    gains = [(band, period, gain) for band, rows in table.items() for period, gain in rows]
    if not gains:
        raise MeasureError("no band covers 100 to 200 MHz")
    for band in range(model_fits.BANDS):
        rows = table[band]
        if rows:
            figures[f"g_b{band}_min"] = min(gain for _, gain in rows)
            figures[f"g_b{band}_max"] = max(gain for _, gain in rows)
    top = max(gains, key=lambda row: row[2])
    low = min(gains, key=lambda row: row[2])
    figures["g_max"] = top[2]
    figures["g_max_band"] = top[0]
    figures["g_max_mhz"] = 1e-6 / top[1]
    figures["g_min"] = low[2]
    figures["g_min_band"] = low[0]
    figures["g_min_mhz"] = 1e-6 / low[1]
    figures["bw_pct_min"] = model_fits.bandwidth_pct(low[2])
    figures["bw_pct_max"] = model_fits.bandwidth_pct(top[2])

    # The gain figures stand even where a later run of the grid fails.
    print_figures(figures)
    figures = {}

    # calibrations by reference period alone
    groups = {"sweep": [(period, model_grid.CONTROL_AUTO) for period in periods]}

    # Only a band whose fast preset reads lead is captured by forced
    # cycles, so the release sweep takes the highest gain among those.
    captured = [(band, period, gain) for band, period, gain in gains
                if period >= preset_delays(fits, band)[0] / 0.8]
    if not captured:
        raise MeasureError("no band's fast preset reads lead anywhere in 100 to 200 MHz")
    release = max(captured, key=lambda row: row[2])
    figures["release_band"] = release[0]
    figures["release_g"] = release[2]
    groups["release"] = [(period, model_grid.control_override(release[0]))
                         for period in model_grid.release_periods(*preset_delays(fits, release[0]))]
    groups["band"] = []
    groups["clamp"] = []
    for band in range(model_fits.BANDS):
        covered = [period for period, _ in table[band]]
        if covered:
            groups["band"].append((covered[len(covered) // 2], model_grid.control_override(band)))
        groups["clamp"].append((0.99 * preset_delays(fits, band)[1], model_grid.control_override(band)))
    listed = [(group, period, control) for group, rows in groups.items() for period, control in rows]
    halves = [listed[0::2], listed[1::2]]
    runs = []
    for half, rows in enumerate(halves):
        with open(os.path.join(work, f"cases_{half}.txt"), "w") as handle:
            for _, period, control in rows:
                handle.write(f"{period:.6e} {control:02x} {CASE_CYCLES}\n")
        runs.append((f"sweep_{half}", ["vvp", "-n", sweep_image, f"+params={params}",
                                       f"+cases=cases_{half}.txt"], work))

    # runs with a start level, a step or a stop
    single = []
    for level in (fits["rail_fast"], fits["preset_fast"], 0.5 * (fits["preset_fast"] + fits["preset_slow"]),
                  fits["preset_slow"], fits["rail_slow"]):
        for period in (5e-9, 10e-9):
            single.append((f"start_{level:.3f}_{period * 1e9:.0f}", period,
                           [f"+vctrl0={level:.4f}", f"+cycles={CASE_CYCLES}"]))
    for old, new in ((10e-9, 5e-9), (1 / 140e6, 5e-9), (5e-9, 10e-9)):
        single.append((f"step_{1e-6 / old:.0f}_{1e-6 / new:.0f}", old,
                       [f"+step_cycle={STEP_CYCLE}", f"+step_period={new:.6e}",
                        f"+cycles={STEP_CYCLE + CASE_CYCLES}"]))
        single.append((f"search_{1e-6 / old:.0f}_{1e-6 / new:.0f}", old,
                       [f"+step_cycle={SEARCH_STEP_CYCLE}", f"+step_period={new:.6e}",
                        f"+cycles={SEARCH_STEP_CYCLE + CASE_CYCLES}"]))
    single.append(("stop_locked", 5e-9, [f"+stop_cycle={STEP_CYCLE}", f"+stop_length={STOP_LENGTH:.6e}",
                                         f"+cycles={STEP_CYCLE + CASE_CYCLES}"]))
    single.append(("fail_50", 20e-9, [f"+step_cycle={FAIL_CYCLES}", f"+step_period={1 / 150e6:.6e}",
                                      f"+cycles={FAIL_CYCLES + CASE_CYCLES}"]))
    for frequency in (90e6, 220e6):
        single.append((f"edge_{frequency / 1e6:.0f}", 1 / frequency, [f"+cycles={EDGE_CYCLES}"]))
    for name, (band, period, gain) in (("settle_max", top), ("settle_min", low)):
        single.append((name, period, ["+control_cycle=12", f"+control={model_grid.control_override(band) | 0x20:02x}",
                                      f"+jump_cycle={SETTLE_JUMP_CYCLE}", f"+jump={0.05 * period:.6e}",
                                      f"+cycles={SETTLE_JUMP_CYCLE + model_grid.settle_cycles(gain)}"]))
    for name, period, extra in single:
        runs.append((name, ["vvp", "-n", model_image, f"+params={params}", f"+period={period:.6e}",
                            f"+trace={name}.trace"] + extra, work))
    outputs = model_grid.run_images(runs)

    # verdicts
    lock_cycles = {}
    false_locks = 0
    lock_ok_errors = 0
    cases = []
    for half, rows in enumerate(halves):
        found, totals = model_grid.sweep_cases(outputs[f"sweep_{half}"], len(rows))
        false_locks += totals["false_locks"]
        lock_ok_errors += totals["lock_ok_errors"]
        cases += [(group, period, case) for (group, period, _), case in zip(rows, found)]
    sweep_failures = 0
    release_ratio = 0.0
    release_drops = 0
    for group, period, case in cases:
        locked = case["lock_cycles"] if case["lock_cycles"] >= 0 else model_grid.NOT_LOCKED
        if group == "sweep" and (case["cal_fail"] or locked == model_grid.NOT_LOCKED):
            sweep_failures += 1
        if group == "release":
            release_ratio = max(release_ratio, case["first_ratio"])
            release_drops += case["drops"]
        if model_grid.in_range(period):
            key = f"{group}_{1e-6 / period:.1f}"
            lock_cycles[key] = max(lock_cycles.get(key, 0), locked)

    chosen = {5e-9: [], 10e-9: []}
    settles = []
    unsettled = []
    for name, period, _ in single:
        result = model_grid.summary(outputs[name])
        if name.startswith("start_"):
            chosen[period].append(result)
        false_locks += result["false_locks"]
        lock_ok_errors += result["lock_ok_errors"]
        rows = model_grid.read_trace(os.path.join(work, f"{name}.trace"))
        if name.startswith("start_"):
            lock_cycles[name] = result["lock_cycle"] if result["lock_cycle"] >= 0 else model_grid.NOT_LOCKED
        elif name.startswith(("step_", "search_")):
            new = float(next(arg for arg in runs_argv(runs, name) if arg.startswith("+step_period="))[13:])
            step = model_grid.period_step_row(rows, period, new)
            lock_cycles[name] = model_grid.relock_cycles(rows, step)
        elif name == "stop_locked":
            lock_cycles[name] = model_grid.relock_cycles(rows, model_grid.jump_row(rows, period, STOP_LENGTH))
        elif name == "fail_50":
            step = model_grid.period_step_row(rows, period, 1 / 150e6)
            kept, after = model_grid.failed_then_locked(rows, step)
            figures["fail_50_kept"] = 1 if kept else 0
            lock_cycles[name] = after
        elif name.startswith("settle_"):
            band, _, gain = top if name == "settle_max" else low
            try:
                jump = model_grid.jump_row(rows, period, 0.05 * period)
                values = model_grid.corrections_from_trace(rows, jump, 4, model_grid.settle_cycles(gain) - 2)
                settled = model_agree.phase_step_gain(values)
            except MeasureError as error:
                unsettled.append(f"{name}: {error}")
            else:
                figures[f"{name}_g"] = settled
                figures[f"{name}_g_fit"] = gain
                settles.append((settled, gain))

    # A settle case that can't be fitted, or a gain where the delayed loop
    # rings, leaves g_check_pct out, so its row reads no value, while the
    # grid's other figures still stand.
    try:
        if unsettled:
            raise MeasureError("; ".join(unsettled))
        figures["g_check_pct"] = model_fits.gain_check_pct(settles)
    except MeasureError as error:
        print(f"model_bench: no g_check_pct: {error}", file=sys.stderr)
    figures["band_100mhz"] = model_grid.chosen_band(chosen[10e-9])
    figures["band_200mhz"] = model_grid.chosen_band(chosen[5e-9])

    worst = max(lock_cycles, key=lock_cycles.get)
    figures["lock_cycles_max"] = lock_cycles[worst]
    figures["false_locks"] = false_locks
    figures["lock_ok_errors"] = lock_ok_errors
    figures["sweep_cal_fails"] = sweep_failures
    figures["sweep_cases"] = len(groups["sweep"])
    figures["release_lock_max_t"] = release_ratio
    figures["release_drops"] = release_drops
    figures["grid_runs"] = len(cases) + len(single)
    print(f"model_bench: slowest lock in case {worst}", file=sys.stderr)
    return figures


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    sys.stdout.flush()


def runs_argv(runs, name):
    return next(argv for run_name, argv, _ in runs if run_name == name)


CASE_CYCLES = 1000         # lock_ok must come within the lock_time limit
STEP_CYCLE = 1200          # locked well before the reference steps
SEARCH_STEP_CYCLE = 30     # inside the first band's end checks
FAIL_CYCLES = 3000         # several failed searches at 50 MHz
EDGE_CYCLES = 1500
STOP_LENGTH = 1e-6         # long enough for ref_mon to raise ref_lost
SETTLE_JUMP_CYCLE = 700


# ------------------------------------------------------------------
# Bench agree
# ------------------------------------------------------------------

AGREE_PERIOD = 5e-9        # 200 MHz, the most cycles a simulated ns
AGREE_JUMP = 0.1           # phase step as a share of T, below T/8
AGREE_STRETCH = 1.02       # period step
AGREE_BASELINE = 4
MODEL_JUMP_CYCLE = 500     # the model has locked by then in every band
EDGE = 80e-12

# Near lock the loop moves the line by a few ps a cycle, the size of the
# integration error on its edges, so the transistor run caps its step at
# 12.5 ps. A 6.25 ps cap moved step_error_pct by 1.1 points at tt, where
# 25 ps and 50 ps were 9 and 17 points off.
AGREE_STEP = 12.5e-12


def agree_choice(fits, period):
    """The band whose lock level for period and for the stretched period
    lies farthest inside the presets, with that level."""
    best = None
    for band, line in sorted(fits["line"].items()):
        found = model_agree.band_room(line, fits["preset_fast"], fits["preset_slow"],
                                      (period, period * AGREE_STRETCH))
        if found and (best is None or found[0] > best[0]):
            best = (found[0], band, found[1])
    if best is None:
        raise MeasureError(f"no band locks {period * 1e9:.2f} ns between its presets")
    return best[1], best[2]


def agree_band(fits, period):
    """The chosen band, its lock level and g."""
    band, level = agree_choice(fits, period)
    gain = model_fits.loop_gain(fits["line"][band], fits["pump"][band], fits["charge"][band], fits["c_loop"], period)
    return band, level, gain


def agree_fits(root, folder, vdd, period):
    """The fits with the lines of bands 0 and 1, then of each higher band
    that could still be chosen at period, and the charge fit of the
    chosen band alone."""
    fits = block_fits(root, folder, vdd)
    add_lines(root, folder, fits, (0, 1))
    periods = (period, period * AGREE_STRETCH)
    for band in range(2, model_fits.BANDS):
        if not model_agree.higher_band_may_win(fits["line"], fits["preset_fast"], fits["preset_slow"], periods):
            break
        add_lines(root, folder, fits, (band,))
    model_agree.check_band_order(fits["line"])
    add_charges(root, folder, fits, (agree_choice(fits, period)[0],))
    return fits


def agree_parameters(fits, period):
    """Model parameters with the chosen band's line and charge in place of
    each band that was not fitted.

    The model takes every band's curves, but the agree run holds the
    chosen band from cycle 12 and steps only after cycle MODEL_JUMP_CYCLE,
    so the stand-ins shape none of the compared cycles.
    """
    band = agree_choice(fits, period)[0]
    text = ""
    stand_in = {}
    for curve in ("line", "charge"):
        missing = [index for index in range(model_fits.BANDS) if index not in fits[curve]]
        stand_in[curve] = {index: fits[curve].get(index, fits[curve][band]) for index in range(model_fits.BANDS)}
        if missing:
            text += f"# {curve} of band {band} stands in for bands {' '.join(map(str, missing))}, not fitted\n"
    return text + model_fits.parameter_text(dict(fits, **stand_in))


def reference_edges(count, period, jump_edge, stretch_edge):
    """Rising edge times: a phase step at jump_edge, then every period
    after stretch_edge is AGREE_STRETCH longer."""
    edges = [QUIET]
    for index in range(1, count):
        length = period * (AGREE_STRETCH if index > stretch_edge else 1.0)
        edges.append(edges[-1] + length + (AGREE_JUMP * period if index == jump_edge else 0.0))
    return edges


def reference_pwl(edges, vdd):
    points = ["0 0"]
    for index, start in enumerate(edges):
        length = (edges[index + 1] - start) if index + 1 < len(edges) else edges[-1] - edges[-2]
        points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {vdd:.4g}",
                   f"{start + length / 2:.6e} {vdd:.4g}", f"{start + length / 2 + EDGE:.6e} 0"]
    return "\n+ ".join(" ".join(points[k:k + 4]) for k in range(0, len(points), 4))


def run_agree(root, folder, fits, params):
    period = AGREE_PERIOD
    band, level, gain = agree_band(fits, period)
    settle = model_grid.settle_cycles(gain, 3.0)
    step = model_grid.settle_cycles(gain, 2.5)
    compared = step - 3
    jump_edge = settle
    stretch_edge = jump_edge + step

    # The run ends one edge and a period after the last compared edge,
    # which has then left the line.
    count = stretch_edge + compared + 2
    edges = reference_edges(count, period, jump_edge, stretch_edge)
    vdd = fits["vdd"]

    # transistor loop
    job = write(os.path.join(folder, "loop"), "agree.sp",
                deck(root, "model_agree.sp",
                     {"band0_on": band & 1, "band1_on": band >> 1, "release": 3e-9, "vctrl_start": f"{level:.5f}"},
                     {"$REFERENCE": reference_pwl(edges, vdd), "$STOP": f"{edges[-1] + period:.6e}",
                      "$STEP": f"{AGREE_STEP:.4g}"}))
    run_all([job])
    ngspice_log.check_table(os.path.join(job[0], "agree.txt"), edges[-1] + period)
    columns, time_name = read_table(os.path.join(job[0], "agree.txt"))
    time = columns[time_name]
    lock = signal(columns, "lock")
    held_from = edges[jump_edge - AGREE_BASELINE - 1]
    if min(value for moment, value in zip(time, lock) if moment >= held_from) < vdd / 2:
        raise MeasureError("transistor loop: lock did not hold through both steps")
    delays = model_agree.line_delays(time, signal(columns, "ck0"), signal(columns, "ck16"), vdd / 2)
    transistor = {
        "phase": model_agree.correction(delays, edges[jump_edge] - 0.2 * period, AGREE_BASELINE, compared),
        "period": model_agree.correction(delays, edges[stretch_edge + 1] - 0.2 * period, AGREE_BASELINE, compared),
    }

    # model with the same steps
    work = os.path.join(folder, "model")
    os.makedirs(work, exist_ok=True)
    image = model_grid.compile_bench(root, work, "tb_model")
    model_stretch = MODEL_JUMP_CYCLE + step
    argv = ["vvp", "-n", image, f"+params={params}", f"+period={period:.6e}", "+control_cycle=12",
            f"+control={model_grid.control_override(band) | 0x20:02x}",
            f"+jump_cycle={MODEL_JUMP_CYCLE}", f"+jump={AGREE_JUMP * period:.6e}",
            f"+step_cycle={model_stretch}", f"+step_period={period * AGREE_STRETCH:.6e}",
            f"+cycles={model_stretch + step + 5}", "+trace=agree.trace"]
    model_grid.run_images([("agree", argv, work)])
    rows = model_grid.read_trace(os.path.join(work, "agree.trace"))
    jump = model_grid.jump_row(rows, period, AGREE_JUMP * period)
    if any(row["lock_ok"] < 0.5 for row in rows[jump - 20:jump]):
        raise MeasureError("model: lock_ok was not high before the phase step")
    stretch = model_grid.period_step_row(rows, period, period * AGREE_STRETCH)
    model = {
        "phase": model_grid.corrections_from_trace(rows, jump, AGREE_BASELINE, compared),
        "period": model_grid.corrections_from_trace(rows, stretch, AGREE_BASELINE, compared),
    }

    errors = {key: model_agree.step_error_pct(transistor[key], model[key]) for key in transistor}
    final = (AGREE_STRETCH - 1) * period
    return {
        "agree_band": band,
        "agree_vctrl_start_v": level,
        "agree_cycles": count,
        "g_fit": gain,
        "g_transistor_phase": model_agree.phase_step_gain(transistor["phase"]),
        "g_transistor_period": model_agree.period_step_gain(transistor["period"], final),
        "g_model_phase": model_agree.phase_step_gain(model["phase"]),
        "g_model_period": model_agree.period_step_gain(model["period"], final),
        "phase_peak_ps": max(abs(value) for value in transistor["phase"]) * 1e12,
        "phase_step_error_pct": errors["phase"],
        "period_step_error_pct": errors["period"],
        "step_error_pct": max(errors.values()),
    }


# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------

def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "agree", "fits"):
        print("usage: model_bench.py model|agree|fits", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model_bench: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        if argv[1] == "agree":
            fits = agree_fits(root, folder, vdd, AGREE_PERIOD)
            text = agree_parameters(fits, AGREE_PERIOD)
        else:
            fits = run_fits(root, folder, vdd)
            text = model_parameters(fits)
        params = os.path.join(folder, "model.params")
        with open(params, "w") as handle:
            handle.write(text)
        print_fits(fits)
        if argv[1] == "model":
            figures = run_grid(root, folder, fits, params)
        elif argv[1] == "agree":
            figures = run_agree(root, folder, fits, params)
        else:
            figures = {}
        print_figures(figures)
    except (MeasureError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
