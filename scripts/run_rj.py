#!/usr/bin/env python3
# ------------------------------------------------------------------
# run_rj.py   random jitter estimate at the line's lock point
# ------------------------------------------------------------------

import json
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import first_pulse  # noqa: E402
import locked_figures as figures  # noqa: E402
import ngspice_log  # noqa: E402
import noise_budget as budget  # noqa: E402
import rj_figures  # noqa: E402

PERIOD = 5e-9
QUIET = 1e-9
EDGE = 80e-12
STAGES = 16
FAST_PRESET = 15 / 40
SLOW_HELD = 23 / 40
LIMIT_PS = 6.0

# ------------------------------------------------------------------
# Held run
# ------------------------------------------------------------------

# Three held points a band at 100 steps a cycle: the fast preset, 23/40
# of vdd (within about 20 mV of the slow preset at the sign-off
# corners) and their midpoint. A slot lasts four cycles, and the last
# cycle that starts at least SETTLE after the step is timed, as in the
# held sweep of the locked-loop benches.
HELD_STEP = 50e-12
SETTLE = 9e-9
SLOT = 20e-9
SHARES = (FAST_PRESET, (FAST_PRESET + SLOW_HELD) / 2, SLOW_HELD)

# ------------------------------------------------------------------
# Kick run
# ------------------------------------------------------------------

# 200 steps a cycle. Each kick is a 20 ps triangle of current, given
# once with each sign. Half the difference of the two shifts is the
# linear response, and a shift that does not follow the sign (the time
# steps cut by the kick's breakpoints, up to a few ps on the receiver's
# 40 ps edges) drops out. Offsets are taken from the node's crossing
# before the ck3 edge that the kick moves. The held line still drifts by
# 0.2 to 3 ps a cycle for a few hundred ns after its operating point, so
# every kicked cycle sits between quiet ones.
KICK_STEP = 25e-12
KICK_BASE = 20e-12
WARM_CYCLES = 10

KICKS = {
    #  name          charge   offsets (ps)
    "stage":     (0.20e-15, (-1200, -650, -350, -180, -60, 80, 400)),
    "buffer_ab": (0.20e-15, (-650, -330, -170, -60, 80, 220, 450)),
    "buffer_x":  (0.30e-15, (-400, -180, -70, 30, 120)),
    "rx_out":    (0.30e-15, (-20, 20)),
    "rx_a":      (0.30e-15, (-40, 20)),
}

# The stage's kicks are repeated at half charge at one offset, to show
# that the response is linear.
HALVED = ("stage", -60)

# kick sources, with positive current into the second node
KICKED = {
    "stage":     ("t2n",     "t2p"),
    "buffer_ab": ("xbuf3.b", "xbuf3.a"),
    "buffer_x":  ("0",       "xbuf3.x"),
    "rx_out":    ("refn",    "refp"),
    "rx_a":      ("0",       "xrx.a"),
}

# ------------------------------------------------------------------
# Noise budget
# ------------------------------------------------------------------

# The loop removes the line's noise below its bandwidth, about 2 % of
# f_ref in the model's fits. The lanes' phase picker is assumed to track
# the taps below 1 MHz, which bounds the buffers' and receiver's flicker,
# and stage 0's, which lies outside the loop. Noise above f_ref/2 aliases
# into the taps' jitter spectrum, and counting it whole is pessimistic by
# the few per cent that land inside those bands.
LOOP_SHARE = 0.02
TRACK = 1e6
F_LOW = 1e3
F_HIGH = 20e9

FIRST_STAGE = ("xmt", "xm1", "xm2", "xpa", "xpb", "xqa", "xqb")
FOLD = ("xpc", "xpd", "xnc", "xnd", "xrc", "xrd", "xpx", "xnx")
RECEIVER_DRIVERS = ("xn2", "xp2", "xn3", "xp3")


def leaf(path, instance):
    """Device name inside instance, or None when the path is not in it."""
    parts = path.split(".")
    if instance not in parts[:-1]:
        return None
    return parts[parts.index(instance) + 1]


CHOSEN = {
    "stage":     lambda path: leaf(path, "xs2") is not None,
    "buffer_ab": lambda path: leaf(path, "xbuf3") in FIRST_STAGE,
    "buffer_x":  lambda path: leaf(path, "xbuf3") in FOLD,
    "rx_out":    lambda path: leaf(path, "xrxn") in RECEIVER_DRIVERS,
    "rx_a":      lambda path: leaf(path, "xrxn") is not None and leaf(path, "xrxn") not in RECEIVER_DRIVERS,
    "bias":      lambda path: leaf(path, "xbias") is not None,
}


class BenchError(Exception):
    pass


# ------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------

def run_ngspice(folder, deck):
    """Run one deck and raise on a failed simulation or an error in its log."""
    log_path = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log_path, "w") as log:
        code = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    ngspice_log.check_log(log_path)
    if code:
        raise BenchError(f"{deck}: ngspice exit {code}")
    with open(log_path) as handle:
        return handle.read()


def write_deck(root, folder, source, name, parameters, replace):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(first_pulse.deck(root, source, parameters, replace))


def pwl(name, plus, minus, points):
    pairs = " ".join(f"{moment:.9g} {value:.6g}" for moment, value in points)
    return f"{name} {plus} {minus} pwl({pairs})\n"


def read_run(folder, table, stop):
    ngspice_log.check_table(os.path.join(folder, table), stop)
    return figures.read_table(os.path.join(folder, table))


def transient(root, folder, name, sources, stop, step):
    with open(os.path.join(folder, "sources.sp"), "w") as handle:
        handle.write(sources)
    write_deck(root, folder, "rj_line.sp", f"{name}.sp", {},
               {"$STOP": f"{stop:.6g}", "$STEP": f"{step:.6g}", "$TABLE": f"{name}.txt"})
    run_ngspice(folder, f"{name}.sp")
    return read_run(folder, f"{name}.txt", stop)


def quiet_kicks():
    return "".join(pwl(f"ik_{name}", *KICKED[name], [(0, 0), (1, 0)]) for name in KICKS)


# ------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------

def held_points(root, folder, vdd, band):
    hold, bit0, bit1, slots = [], [], [], []
    for index, share in enumerate(SHARES):
        start = index * SLOT
        begin = start + (100e-12 if start else 0.0)
        for points, value in ((hold, share * vdd), (bit0, vdd * (band & 1)), (bit1, vdd * (band >> 1))):
            points += [(begin, value), (start + SLOT, value)]
        slots.append((share * vdd, start, start + SLOT))
    sources = (pwl("vhold", "hold", "0", hold) + pwl("vb0", "band0_src", "0", bit0)
               + pwl("vb1", "band1_src", "0", bit1) + quiet_kicks())
    columns = transient(root, folder, f"held_b{band}", sources, len(SHARES) * SLOT, HELD_STEP)
    return [(vctrl, rj_figures.cycle_timing(columns, vdd, start + SETTLE, end))
            for vctrl, start, end in slots]


def lock_point(root, folder, vdd):
    """Band, vctrl, line gain and node timing where sixteen stages make one period.

    As in calibration, band 0 is tried first and band 1 only when band 0
    does not reach the period.
    """
    for band in (0, 1):
        held = held_points(root, folder, vdd, band)
        points = [(band, vctrl, STAGES * timing["stage"]) for vctrl, timing in held]
        for _, vctrl, delay in points:
            print(f"held_b{band}_{vctrl / vdd * 1000:.0f}m_ns = {delay * 1e9:.4f}")
        if figures.brackets(points, band, PERIOD):
            _, vlock = figures.start_point(points, PERIOD)
            gain = rj_figures.line_gain([(vctrl, delay) for _, vctrl, delay in points], vlock)
            offset, _ = rj_figures.quadratic_at([(vctrl, timing["offset"]) for vctrl, timing in held], vlock)
            leads = {name: rj_figures.quadratic_at([(vctrl, timing["leads"][name]) for vctrl, timing in held],
                                                   vlock)[0]
                     for name in KICKS}
            return band, vlock, gain, offset, leads
    raise BenchError("neither band 0 nor band 1 reaches the period")


# ------------------------------------------------------------------
# Kick run
# ------------------------------------------------------------------

def kick_list():
    """(name, offset, charge) of each kick, the two signs of a pair side by side."""
    kicks = []
    for name, (charge, offsets) in KICKS.items():
        for offset in offsets:
            kicks += [(name, offset * 1e-12, charge), (name, offset * 1e-12, -charge)]
    name, offset = HALVED
    charge = KICKS[name][0] / 2
    return kicks + [(name, offset * 1e-12, charge), (name, offset * 1e-12, -charge)]


def kick_schedule():
    """One entry a cycle: None for a quiet cycle or a kick."""
    schedule = [None] * WARM_CYCLES
    for kick in kick_list():
        schedule += [kick, None]
    return schedule


def kick_run(root, folder, vdd, band, vlock, offset, leads):
    schedule = kick_schedule()
    references = [QUIET + EDGE / 2 + cycle * PERIOD for cycle in range(len(schedule))]
    timed, pulses = [], {name: [(0.0, 0.0)] for name in KICKS}
    for cycle, entry in enumerate(schedule):
        if entry is None:
            timed.append(None)
            continue
        name, delay, charge = entry
        moment = references[cycle] + offset - leads[name] + delay
        peak = 2 * charge / KICK_BASE
        pulses[name] += [(moment - KICK_BASE / 2, 0.0), (moment, peak), (moment + KICK_BASE / 2, 0.0)]
        timed.append((name, moment, charge))
    stop = references[-1] + PERIOD
    sources = (pwl("vhold", "hold", "0", [(0, vlock), (stop, vlock)])
               + pwl("vb0", "band0_src", "0", [(0, vdd * (band & 1)), (stop, vdd * (band & 1))])
               + pwl("vb1", "band1_src", "0", [(0, vdd * (band >> 1)), (stop, vdd * (band >> 1))]))
    for name in KICKS:
        sources += pwl(f"ik_{name}", *KICKED[name], pulses[name] + [(stop, 0.0)])
    columns = transient(root, folder, "kicks", sources, stop, KICK_STEP)
    results, spread = rj_figures.kick_sensitivity(columns, vdd, timed, references, PERIOD)

    # receiver's crossing level, for the noise deck's stage 0 input
    quiet_edge = references[WARM_CYCLES] + offset
    crossing = rj_figures.latest_before(
        rj_figures.all_crossings(columns["time"], rj_figures.difference(columns, "refp", "refn"), 0.0), quiet_edge)
    level = figures.interpolate(columns["time"], figures.signal(columns, "refp"), crossing)
    last = rj_figures.cycle_timing(columns, vdd, references[-1] - PERIOD / 4, stop)
    return results, spread, level, last["stage"]


# ------------------------------------------------------------------
# Noise at the crossing
# ------------------------------------------------------------------

# Each analysis takes its kick source, or vhold for the bias, as input
# and writes its spectrum to NAME.raw.
ANALYSES = {
    "rj_noise.sp": (
        ("stage",     "v(t2p,t2n)",         "ik_stage"),
        ("buffer_ab", "v(xbuf3.a,xbuf3.b)", "ik_buffer_ab"),
        ("buffer_x",  "v(xbuf3.x)",         "ik_buffer_x"),
        ("bias",      "v(vbp)",             "vhold"),
    ),
    "rj_receiver.sp": (
        ("rx_out",    "v(rxp,rxn)",         "ik_rx_out"),
        ("rx_a",      "v(xrxn.a)",          "ik_rx_a"),
    ),
}


def noise_run(root, folder, vdd, band, vlock, level):
    parameters = {"vlock": f"{vlock:.6g}", "vcross": f"{level:.6g}",
                  "band0_v": f"{vdd * (band & 1):.6g}", "band1_v": f"{vdd * (band >> 1):.6g}"}
    spectra = {}
    for source, analyses in ANALYSES.items():
        commands = []
        for number, (name, output, kick) in enumerate(analyses):
            commands += [f"noise {output} {kick} dec 10 {F_LOW:.6g} {F_HIGH:.6g} 1",
                         f"setplot noise{2 * number + 1}",
                         f"write {name}.raw"]
        deck = source.replace("rj_", "")
        write_deck(root, folder, source, deck, parameters,
                   {"$ANALYSES": "\n".join(commands), "$LOW": f"{0.25 * vdd:.4g}", "$HIGH": f"{0.75 * vdd:.4g}"})
        text = run_ngspice(folder, deck)
        if "Using KLU" in text:
            raise BenchError(f"{deck} ran on KLU, which breaks .noise")
        for name, _, _ in analyses:
            spectra[name] = budget.read_noise_raw(os.path.join(folder, f"{name}.raw"))
    return spectra


# ------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------

def paired(results):
    """Impulse sensitivity of each kick pair: (name, time from crossing, |charge|, h, even shift)."""
    pairs = []
    for plus, minus in zip(results[0::2], results[1::2]):
        if plus[0] != minus[0] or plus[2] != -minus[2] or plus[2] <= 0.0:
            raise BenchError(f"kicks {plus[:3]} and {minus[:3]} do not pair")
        even = 0.5 * (plus[3] * plus[2] + minus[3] * minus[2])
        pairs.append((plus[0], 0.5 * (plus[1] + minus[1]), plus[2], 0.5 * (plus[3] + minus[3]), even))
    return pairs


def isf_of(pairs, name):
    charge = KICKS[name][0]
    points = sorted((moment, h) for group, moment, size, h, _ in pairs if group == name and size == charge)
    if len(points) < 2:
        raise BenchError(f"{len(points)} kick pairs of {name}")
    return points


def halving_error(pairs):
    """Change of h at half charge against the full kicks around it, as a share of their peak.

    The held line drifts, so the halved pair lands a few ps from the full
    pair at the same nominal offset, and the full pairs are interpolated.
    """
    name, _ = HALVED
    full = isf_of(pairs, name)
    half = [(moment, h) for group, moment, size, h, _ in pairs if group == name and size < KICKS[name][0]]
    if len(half) != 1:
        raise BenchError(f"{len(half)} halved pairs of {name}")
    moment, value = half[0]
    for (t1, h1), (t2, h2) in zip(full, full[1:]):
        if t1 <= moment <= t2:
            expected = h1 + (h2 - h1) * (moment - t1) / (t2 - t1)
            return abs(value - expected) / max(abs(h) for _, h in full)
    raise BenchError(f"halved pair at {moment:.4g} s outside the full pairs")


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        band, vlock, gain, offset, leads = lock_point(root, folder, vdd)
        print(f"rj_band = {band}")
        print(f"rj_vctrl_v = {vlock:.4f}")
        print(f"rj_line_gain_ps_per_mv = {abs(gain) * 1e9:.4f}")

        results, spread, level, stage_delay = kick_run(root, folder, vdd, band, vlock, offset, leads)
        print(f"rj_quiet_spread_ps = {spread * 1e12:.4f}")
        print(f"rj_kicked_stage_ps = {stage_delay * 1e12:.3f}")
        noises = noise_run(root, folder, vdd, band, vlock, level)

        f_ref = 1 / PERIOD
        corner_hz = LOOP_SHARE * f_ref
        sources, variances = {}, {}
        pairs = paired(results)
        print(f"rj_halving_{HALVED[0]}_pct = {halving_error(pairs) * 100:.2f}")
        print(f"rj_even_shift_max_ps = {max(abs(pair[4]) for pair in pairs) * 1e12:.4f}")
        for name in KICKS:
            full = isf_of(pairs, name)
            peak = max(abs(h) for _, h in full)
            edge = max(abs(full[0][1]), abs(full[-1][1])) / peak
            print(f"rj_isf_{name}_peak_ps_per_fc = {peak * 1e-3:.4f}")
            print(f"rj_isf_{name}_edge_pct = {edge * 100:.2f}")

            frequency, current, _ = budget.node_current_psd(noises[name], CHOSEN[name])
            times, sensitivity = zip(*full)
            grid, timing = budget.charge_timing_psd(frequency, current, times, sensitivity, F_LOW, frequency[-1])
            sources[name] = (grid, timing)

        # vbp noise referred to vctrl through the low-frequency tracking gain
        # and taken through the line's held delay slope. The vbp replica's
        # own devices move vbp without vbn, which this treats as a move of
        # vctrl.
        frequency, voltage, _ = budget.node_voltage_psd(noises["bias"], CHOSEN["bias"])
        columns = noises["bias"]
        tracking = columns["onoise_spectrum"][0] / columns["inoise_spectrum"][0]
        referred = [value / tracking ** 2 for value in voltage]
        sources["bias"] = budget.voltage_timing_psd(frequency, referred, 1 / gain, F_LOW, frequency[-1])

        def above_loop(f):
            return budget.loop_highpass(f, corner_hz)

        def bias_weight(f):
            return budget.loop_highpass(f, corner_hz) * budget.line_average(f, STAGES, PERIOD / STAGES)

        def above_track(f):
            return budget.band_step(f, TRACK)

        def sigma(name, weight):
            grid, psd = sources[name]
            return budget.rms(grid, budget.filtered(grid, psd, weight))

        # one stage as measured on stage 2 and its crossing
        stage = sigma("stage", above_loop)
        stage_zero = sigma("stage", above_track)
        line = budget.root_sum_square([budget.accumulate(stage, STAGES, coherent=False), stage_zero])
        buffer = budget.root_sum_square([sigma("buffer_ab", above_track), sigma("buffer_x", above_track)])
        bias = sigma("bias", bias_weight)
        receiver = budget.root_sum_square([sigma("rx_out", above_track), sigma("rx_a", above_track)])
        total = budget.root_sum_square([line, buffer, bias, receiver])

        shown = {"rj_stage_ps": stage, "rj_line_ps": line, "rj_buffer_ps": buffer,
                 "rj_bias_ps": bias, "rj_ref_rx_ps": receiver, "rj_rms_ps": total}
        for name, value in shown.items():
            print(f"{name} = {value * 1e12:.4f}")

        weights = {"stage": above_loop, "buffer_ab": above_track, "buffer_x": above_track,
                   "bias": bias_weight, "rx_out": above_track, "rx_a": above_track}
        record = {
            "corner": corner, "limit_ps": LIMIT_PS, "band": band, "vctrl_v": vlock,
            "loop_corner_hz": corner_hz, "track_hz": TRACK,
            "figures": {name: value * 1e12 for name, value in shown.items()},
            "sources": {name: {"frequency": grid, "psd": budget.filtered(grid, psd, weights[name])}
                        for name, (grid, psd) in sources.items()},
            "kicks": [list(pair) for pair in pairs],
        }
        with open(os.path.join(folder, "rj_budget.json"), "w") as handle:
            json.dump(record, handle)
    except (BenchError, budget.BudgetError, figures.MeasureError) as error:
        print(f"run_rj: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
