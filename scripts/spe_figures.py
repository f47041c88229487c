# ------------------------------------------------------------------
# spe_figures.py   front-end lock point and zero-charge skew
# ------------------------------------------------------------------

import math

from loop_figures import MeasureError, crossings, read_table, signal

BANDS = 4
LEAD_SHARE = 0.8


# ------------------------------------------------------------------
# Differential edges
# ------------------------------------------------------------------

def differential(columns, name):
    """Tap voltage, true less complement."""
    true, complement = signal(columns, f"{name}p"), signal(columns, f"{name}n")
    return [a - b for a, b in zip(true, complement)]


def rises(columns, time, name):
    """Rising zero crossings of a differential tap."""
    return crossings(time, differential(columns, name), 0.0, True)


def value_at(time, values, moment):
    """Linear interpolation of a sampled waveform."""
    if not time or moment < time[0] or moment > time[-1]:
        raise MeasureError(f"time {moment:.4g} s outside the table")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    share = (moment - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


# ------------------------------------------------------------------
# Lock point of the line
# ------------------------------------------------------------------

def stage_delays(starts, ends, launches, period):
    """Stage delay of the first edge after each launch time.

    starts and ends are the rising crossings of a stage's input and
    output. Both crossings must fall within one period of the launch.
    """
    delays = []
    for launch in launches:
        start = next((edge for edge in starts if edge >= launch), None)
        end = None if start is None else next((edge for edge in ends if edge > start), None)
        if end is None or end > launch + period:
            raise MeasureError(f"no whole edge within a period of {launch:.4g} s")
        delays.append(end - start)
    return delays


def lock_point(period, points):
    """Band and control voltage at which the line delay is one period.

    points maps (band, preset) to (vctrl, line delay), with preset
    "fast" or "slow". The band is the lowest whose slow end reaches the
    period, or the next one up where that band's fast end reads lead
    (below LEAD_SHARE of the period), as calibration takes it. Between
    the presets the logarithm of the delay is taken as linear in vctrl.
    """
    for band in range(BANDS):
        if (band, "fast") not in points or (band, "slow") not in points:
            raise MeasureError(f"band {band} lacks a preset point")
        if min(points[(band, "fast")][1], points[(band, "slow")][1]) <= 0:
            raise MeasureError(f"band {band}: delay not positive")
    for band in range(BANDS):
        fast_v, fast_d = points[(band, "fast")]
        slow_v, slow_d = points[(band, "slow")]
        if slow_d < period:
            continue
        if fast_d > period:
            raise MeasureError(f"band {band}: fast end {fast_d * 1e9:.3f} ns is already longer than the period")
        if band + 1 < BANDS and points[(band + 1, "fast")][1] < LEAD_SHARE * period:
            band += 1
            fast_v, fast_d = points[(band, "fast")]
            slow_v, slow_d = points[(band, "slow")]
        if slow_d == fast_d:
            raise MeasureError(f"band {band}: the presets give one delay")
        share = math.log(period / fast_d) / math.log(slow_d / fast_d)
        return band, fast_v + share * (slow_v - fast_v)
    raise MeasureError("no band reaches the period at its slow preset")


# ------------------------------------------------------------------
# Zero-charge skew
# ------------------------------------------------------------------

def refine(period, first, second):
    """vctrl of one-period delay through two held points (vctrl, delay).

    The logarithm of the delay is taken as linear in vctrl.
    """
    (first_v, first_d), (second_v, second_d) = first, second
    if min(first_d, second_d) <= 0:
        raise MeasureError("a held delay is not positive")
    if first_d == second_d or first_v == second_v:
        raise MeasureError("the two held points do not separate")
    share = math.log(period / first_d) / math.log(second_d / first_d)
    return first_v + share * (second_v - first_v)


def skew_charges(time, launch, arrive, marks, charge, period):
    """Skew and net charge of every swept cycle.

    The skew of a cycle is the stage 16 crossing of one edge less the
    stage 0 crossing of the next. Its charge is the change of the
    cumulative held-source charge over one period that opens a quarter
    period before the PFD's reference edge (marks), so leakage over the
    whole cycle is in it.
    """
    pairs = []
    for end in arrive:
        following = next((edge for edge in launch if edge > end - period / 2), None)
        if following is None:
            break
        mark = next((edge for edge in marks if edge >= following), None)
        if mark is None:
            break
        opening, closing = mark - period / 4, mark + 3 * period / 4
        if closing > time[-1]:
            break
        skew = end - following
        pairs.append((skew, value_at(time, charge, closing) - value_at(time, charge, opening)))
    return pairs


def secant(first, second):
    """Zero and slope of the line through two (skew, charge) cycles."""
    (first_s, first_q), (second_s, second_q) = first, second
    if first_s == second_s or first_q == second_q:
        raise MeasureError("two cycles share a skew or a charge")
    slope = (second_q - first_q) / (second_s - first_s)
    return first_s - first_q / slope, slope


def local_slope(cycles, best, sense, reach=10e-12):
    """Charge slope near the fine cycle best, of the sign of sense.

    With two fine cycles it is their secant, through the two of least
    charge. With one it is the chord from best to the nearest coarse
    cycle of the same sign of charge at least reach away, which the
    charge's bend (steeper away from the zero) brings nearer the slope at
    the zero than a chord across it. Where that chord is missing or of
    the wrong sign (a coarse cycle's error of charge can make it so), the
    chord of the coarse cycles about best serves, and failing that the
    chord of the outermost cycles.
    """
    fine = sorted((cycle for cycle in cycles if cycle[3]), key=lambda cycle: abs(cycle[2]))
    if len(fine) >= 2:
        return secant((fine[0][0], fine[0][2]), (fine[1][0], fine[1][2]))[1]
    coarse = sorted((cycle for cycle in cycles if not cycle[3]), key=lambda cycle: cycle[0])
    if len(coarse) < 2:
        raise MeasureError(f"{len(coarse)} coarse cycles, at least 2 needed")
    chords = []
    same = [cycle for cycle in coarse if cycle[2] * best[2] > 0 and abs(cycle[0] - best[0]) >= reach]
    if same:
        chords.append((best, min(same, key=lambda cycle: abs(cycle[0] - best[0]))))
    below = [cycle for cycle in coarse if cycle[0] <= best[0]]
    above = [cycle for cycle in coarse if cycle[0] > best[0]]
    if below and above:
        chords.append((below[-1], above[0]))
    chords.append((coarse[0], coarse[-1]))
    for first, second in chords:
        slope = secant((first[0], first[2]), (second[0], second[2]))[1]
        if slope * sense > 0:
            return slope
    raise MeasureError("no chord of charge has the sense of the cycles")


def search_step(cycles, tolerance, reach=150e-12, apart=5e-12, coarse_apart=20e-12):
    """The zero-charge skew, or the next skew to try.

    cycles are (skew, buffered skew, charge, fine). The fine cycle of
    least charge and the local slope there give a Newton step. Where that
    step is within tolerance, the search ends and the zero is read at the
    taps and at the buffers. Otherwise the step gives the next skew, or
    before any fine cycle the secant of the two coarse cycles about the
    sign change of charge (or of least charge, without one) does. A skew that leaves the tightest bracket of a sign change
    between fine cycles (or coarse ones, before any fine cycle) is
    bisected back into it, and every skew is held within reach of the
    cycles run. Charge must move one way with skew between two fine
    cycles more than apart in skew, and no two cycles more than
    coarse_apart in skew may hold charges of the wrong signs, as a working
    PFD and pump ensure. Far from the zero the charge may level off, as
    the pump's does past about 50 ps of skew at tt and 200 MHz.
    """
    if len(cycles) < 2:
        raise MeasureError(f"{len(cycles)} cycles, at least 2 needed")
    for skew, buffered, charge, _ in cycles:
        if not all(math.isfinite(value) for value in (skew, buffered, charge)):
            raise MeasureError("a cycle is not a number")
    ordered = sorted(cycles, key=lambda cycle: cycle[0])
    sense = ordered[-1][2] - ordered[0][2]
    if sense == 0 or ordered[-1][0] - ordered[0][0] <= apart:
        raise MeasureError("the cycles do not spread in skew and charge")
    for index, low in enumerate(ordered):
        for high in ordered[index + 1:]:
            if low[3] and high[3] and high[0] - low[0] > apart and (high[2] - low[2]) * sense <= 0:
                raise MeasureError(f"charge does not follow skew between {low[0] * 1e12:.1f} "
                                   f"and {high[0] * 1e12:.1f} ps")
            if high[0] - low[0] > coarse_apart and low[2] * sense > 0 and high[2] * sense < 0:
                raise MeasureError(f"charge has the wrong sense between {low[0] * 1e12:.1f} "
                                   f"and {high[0] * 1e12:.1f} ps")

    fine = sorted((cycle for cycle in cycles if cycle[3]), key=lambda cycle: abs(cycle[2]))
    if fine:
        best = fine[0]
        slope = local_slope(cycles, best, sense)
        if slope * sense <= 0:
            raise MeasureError("the charge slope of the fine cycles has the wrong sense")
        target = best[0] - best[2] / slope
        if abs(target - best[0]) <= tolerance:
            return {"zero": target, "zero_buffered": best[1] + target - best[0], "slope": slope}
    else:
        crossing = [(low, high) for low, high in zip(ordered, ordered[1:]) if low[2] * high[2] <= 0]
        pair = crossing[0] if crossing else sorted(cycles, key=lambda cycle: abs(cycle[2]))[:2]
        target, _ = secant((pair[0][0], pair[0][2]), (pair[1][0], pair[1][2]))

    judged = [cycle for cycle in ordered if cycle[3]] or ordered
    brackets = [(low[0], high[0]) for low, high in zip(judged, judged[1:]) if low[2] * high[2] <= 0]
    if brackets:
        low, high = min(brackets, key=lambda pair: pair[1] - pair[0])
        if not low <= target <= high:
            target = (low + high) / 2
    target = min(max(target, ordered[0][0] - reach), ordered[-1][0] + reach)
    return {"next": target}


# ------------------------------------------------------------------
# Loop against the front end
# ------------------------------------------------------------------

def settled(errors, count):
    """Error that a loop tends to, and its gain, from the last count cycles.

    A first-order loop gives e[k+1] - e[k] = g (e_inf - e[k]), so a line
    through the steps against the errors crosses zero at e_inf, and its
    slope is -g. Where the steps do not follow such a line (a loop that
    has already settled within its numerical noise), the last error
    stands and the gain reads zero.
    """
    if len(errors) < count + 1:
        raise MeasureError(f"{len(errors)} cycles, {count + 1} needed")
    tail = errors[-count - 1:]
    pairs = [(error, later - error) for error, later in zip(tail, tail[1:])]
    mean_error = sum(error for error, _ in pairs) / count
    mean_step = sum(step for _, step in pairs) / count
    spread = sum((error - mean_error) ** 2 for error, _ in pairs)
    if spread == 0:
        return tail[-1], 0.0
    slope = sum((error - mean_error) * (step - mean_step) for error, step in pairs) / spread
    if not -1 < slope < 0:
        return tail[-1], 0.0
    return mean_error - mean_step / slope, -slope


# ------------------------------------------------------------------
# Tables of the two runs
# ------------------------------------------------------------------

def search_points(path, period, stages, plan):
    """Line delay estimate at each held setting of a search run."""
    columns, time_name = read_table(path)
    time = columns[time_name]
    delays = stage_delays(rises(columns, time, "t15"), rises(columns, time, "t16"),
                          [launch for launch, _, _, _ in plan], period)
    return {(band, label): (vctrl, stages * delay)
            for (_, band, label, vctrl), delay in zip(plan, delays)}


def gap_bound(reference, probe, slope, probe_v, ripple):
    """Skew error that vctrl ripple can cause, as a magnitude.

    probe is a cycle (skew, charge) taken with vctrl probe_v above the
    held level, and reference the cycle of the same run at the same
    commanded skew. The charge that the probe gains beyond the line
    through the reference, per volt, times the largest ripple of vctrl
    about its held level, over the charge per second of skew, bounds how
    far the loop's moving vctrl can shift its zero from the held one.
    """
    if probe_v == 0 or slope == 0:
        raise MeasureError("the probe or the slope is zero")
    if not ripple >= 0:
        raise MeasureError(f"ripple {ripple} is not a magnitude")
    (reference_skew, reference_charge), (skew, charge) = reference, probe
    per_volt = (charge - reference_charge - slope * (skew - reference_skew)) / probe_v
    return abs(per_volt * ripple / slope), per_volt


def static_error(zero, bound):
    """The seed's figure: zero-charge skew at the taps as a magnitude, plus
    the ripple bound. The loop's own gap, a magnitude of either sign, is
    added to it by the configuration's goal."""
    if not bound >= 0:
        raise MeasureError(f"ripple bound {bound} is not a magnitude")
    return abs(zero) + bound


def read_cycles(path, period, vdd, count, step=None):
    """Skew at the taps and at ck16 and ck0, and net charge, of each cycle.

    The skew at the taps is where the seed's buffer offsets count, and the
    one at ck16 and ck0 is where the loop bench reads its error. The
    ripple is the largest excursion of vctrl from vhold before vhold
    steps at step. Where it steps, the cycle after count is the probe.
    first_close is the close of the first cycle's window.
    """
    columns, time_name = read_table(path)
    time = columns[time_name]
    needed = count if step is None else count + 1
    marks = crossings(time, signal(columns, "ck0"), vdd / 2, True)
    arrivals = crossings(time, signal(columns, "ck16"), vdd / 2, True)
    for name, edges in (("ck0", marks), ("ck16", arrivals)):
        if len(edges) < needed:
            raise MeasureError(f"{name} has {len(edges)} rising edges, {needed} needed; its buffer does not switch")
    charge = signal(columns, "qhold")
    taps = skew_charges(time, rises(columns, time, "t0"), rises(columns, time, "t16"), marks, charge, period)
    buffered = skew_charges(time, marks, arrivals, marks, charge, period)
    if min(len(taps), len(buffered)) < needed:
        raise MeasureError(f"{min(len(taps), len(buffered))} whole cycles, {needed} needed")
    cycles = [(tap, buffer, charge) for (tap, charge), (buffer, _) in zip(taps[:count], buffered[:count])]

    starts, ends = rises(columns, time, "t15"), rises(columns, time, "t16")
    if not starts:
        raise MeasureError("the run has no stage 15 edge")
    stage = stage_delays(starts, ends, [starts[0]], period)[0]
    until = time[-1] if step is None else step
    ripple = max(abs(value) for moment, value in zip(time, signal(columns, "ripple")) if moment <= until)
    result = {"cycles": cycles, "line_ratio": 16 * stage / period, "ripple": ripple,
              "first_close": marks[0] + 3 * period / 4}
    if step is None:
        return result

    if marks[count - 1] + 3 * period / 4 > step:
        raise MeasureError("vhold steps inside the last held cycle")
    if marks[count] - period / 4 < step:
        raise MeasureError("vhold steps inside the probe cycle")
    result.update(probe=taps[count])
    return result
