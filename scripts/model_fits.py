# ------------------------------------------------------------------
# model_fits.py   block fits and loop gain of the model
# ------------------------------------------------------------------
"""Readers and fits that turn the held-point block runs into the model's
parameter file, and the loop gain and bandwidth that follow from it."""

import math

from loop_figures import MeasureError, crossings, read_table, signal

BANDS = 4


class PlateauShort(MeasureError):
    """A held level changed while its timed edge was still in the line."""


# ------------------------------------------------------------------
# ngspice printed values
# ------------------------------------------------------------------

def printed_values(text, name):
    """Every value that ngspice printed as 'name = number', in order."""
    values = []
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) != 2 or fields[0].strip().lower() != name.lower():
            continue
        try:
            values.append(float(fields[1].split()[0]))
        except (ValueError, IndexError):
            raise MeasureError(f"unreadable value of {name}: {line.strip()}")
    return values


# ------------------------------------------------------------------
# Line delay at held levels
# ------------------------------------------------------------------

def plateau_delays(path, vdd, timed, in_flight_max=4):
    """Line delay of each timed edge, in seconds.

    timed lists (launch_after, exit_before) for each plateau: the first
    rising ck0 edge after launch_after is timed, and its ck16 edge must
    leave the line before exit_before, while the level still holds. ck16
    edges are paired with ck0 edges by count from the quiet start.
    """
    columns, time_name = read_table(path)
    time = columns[time_name]
    level = vdd / 2
    starts = crossings(time, signal(columns, "ck0"), level, True)
    ends = crossings(time, signal(columns, "ck16"), level, True)
    if not starts or len(ends) > len(starts) or len(starts) - len(ends) > in_flight_max:
        raise MeasureError(f"{path}: ck0 has {len(starts)} rising edges and ck16 {len(ends)}")
    delays = []
    for number, (launch_after, exit_before) in enumerate(timed):
        index = next((k for k, start in enumerate(starts) if start > launch_after), None)
        if index is None:
            raise MeasureError(f"{path}: level {number} has no timed edge")

        # An edge still in the line at the stop means the plateaus were
        # guessed too short, which a longer retry mends.
        if index >= len(ends):
            raise PlateauShort(f"{path}: level {number}'s edge had not left the line at the stop")
        if ends[index] >= exit_before:
            raise PlateauShort(f"{path}: level {number} changed before its edge left the line")
        delays.append(ends[index] - starts[index])
    if any(later <= earlier for earlier, later in zip(delays, delays[1:])):
        raise MeasureError(f"{path}: delay does not rise with vctrl: "
                           + " ".join(f"{delay * 1e9:.3f}" for delay in delays))
    return delays


def reference_delay(path, vdd, launch_after):
    """Reference pin to ck0 delay of the first rising edge after
    launch_after, in seconds."""
    columns, time_name = read_table(path)
    time = columns[time_name]
    refs = [edge for edge in crossings(time, signal(columns, "ref"), vdd / 2, True) if edge > launch_after - 1e-9]
    starts = [edge for edge in crossings(time, signal(columns, "ck0"), vdd / 2, True) if edge > launch_after]
    if not refs or not starts or not 0 < starts[0] - refs[0] < 2e-9:
        raise MeasureError(f"{path}: no reference edge pairs with ck0 after {launch_after * 1e9:.1f} ns")
    return starts[0] - refs[0]


# ------------------------------------------------------------------
# Pump sweeps
# ------------------------------------------------------------------

# Each band sweeps vctrl four times: idle rising, up falling, dn rising and
# idle falling. up and dn are each swept from the side where their switch
# conducts towards the clamp that blocks it, because a switch that the
# clamp releases in mid-ramp recovers over hundreds of ns at ff. A current
# is taken against the idle sweep of the same direction, so the ramp's own
# C dv/dt cancels.
SWEEPS = (("idle", 1), ("up", -1), ("dn", 1), ("idle", -1))


def ramps(low, high, vdd, ramp_time, hold):
    """PWL texts of vctrl, up, dn, band0 and band1, and the sweeps as
    (band, mode, direction, start time), each a ramp of ramp_time between
    low and high after a hold at its start level."""
    waves = {name: [(0.0, value)] for name, value in
             (("vctrl", low), ("up", 0.0), ("dn", 0.0), ("band0", 0.0), ("band1", 0.0))}
    sweeps = []
    moment = 0.0

    def put(name, value, at):
        points = waves[name]
        if points[-1][1] != value:
            points.append((at, points[-1][1]))
            points.append((at + 0.1e-9, value))

    for band in range(BANDS):
        for mode, direction in SWEEPS:
            put("band0", vdd * (band & 1), moment)
            put("band1", vdd * (band >> 1), moment)
            put("up", vdd if mode == "up" else 0.0, moment)
            put("dn", vdd if mode == "dn" else 0.0, moment)
            start = moment + hold
            waves["vctrl"].append((start, low if direction > 0 else high))
            waves["vctrl"].append((start + ramp_time, high if direction > 0 else low))
            sweeps.append((band, mode, direction, start))
            moment = start + ramp_time
    texts = {name: " ".join(f"{t:.6e} {v:.5g}" for t, v in points) for name, points in waves.items()}
    return texts, sweeps, moment


def read_ramps(path, sweeps, low, high, ramp_time, levels):
    """Currents and rail of every sweep at the given levels, and the rail
    crossings of each idle sweep, as {band: {(mode, direction): (current,
    rail, crossings)}}."""
    columns, time_name = read_table(path)
    time = columns[time_name]
    current = signal(columns, "ictl")
    rail = signal(columns, "rail")
    found = {}

    def level_at(moment, start, direction):
        share = (moment - start) / ramp_time
        return low + (high - low) * (share if direction > 0 else 1 - share)

    for band, mode, direction, start in sweeps:
        inside = [k for k, t in enumerate(time) if start <= t <= start + ramp_time]
        if len(inside) < 4:
            raise MeasureError(f"{path}: too few samples in the {mode} sweep of band {band}")
        vctrl = [level_at(time[k], start, direction) for k in inside]
        # The current of each time step is the mean of its two ends, the
        # charge that the trapezoidal rule moved in it over its length.
        # Sampled point by point, a stiff node that the rule leaves
        # ringing from one step to the next (the dummy follower's input
        # reads +365 and -450 nA on alternate 4 ns steps) would stand in
        # for the pump's own current.
        steps = [(level_at((time[a] + time[b]) / 2, start, direction), (current[a] + current[b]) / 2)
                 for a, b in zip(inside, inside[1:])]
        by_level = sorted(steps)
        order = sorted(range(len(inside)), key=lambda k: vctrl[k])
        rail_by_level = [(vctrl[k], rail[inside[k]]) for k in order]
        found.setdefault(band, {})[(mode, direction)] = (
            [interpolate(by_level, level) for level in levels],
            [interpolate(rail_by_level, level) for level in levels],
            (vctrl, [rail[k] for k in inside]),
        )
    return found


def ramp_curves(sweeps):
    """Up and dn magnitudes and the idle current of one band's sweeps."""
    idle_rising = sweeps[("idle", 1)][0]
    idle_falling = sweeps[("idle", -1)][0]
    i_up = [rest - on for rest, on in zip(idle_falling, sweeps[("up", -1)][0])]
    i_dn = [on - rest for rest, on in zip(idle_rising, sweeps[("dn", 1)][0])]
    middle = len(i_up) // 2
    if i_up[middle] <= 0 or i_dn[middle] <= 0:
        raise MeasureError("up does not lower vctrl or dn does not raise it mid-sweep")
    return i_up, i_dn, [(a + b) / 2 for a, b in zip(idle_rising, idle_falling)]


def ramp_rails(sweeps, vdd, fast_preset, slow_preset):
    """Rail thresholds, each the mean of its crossing on the rising and on
    the falling idle sweep."""
    found = [rail_thresholds(*sweeps[("idle", direction)][2], vdd, fast_preset, slow_preset)
             for direction in (1, -1)]
    return (found[0][0] + found[1][0]) / 2, (found[0][1] + found[1][1]) / 2


def rail_thresholds(vctrl, rail, vdd, fast_preset, slow_preset):
    """vctrl below which and above which rail rises, from the idle sweep.

    The fast threshold is the highest rail crossing below the fast preset,
    the slow one the lowest above the slow preset. Rail must be low
    between them.
    """
    level = vdd / 2
    between = [r for v, r in zip(vctrl, rail) if fast_preset <= v <= slow_preset]
    if not between or max(between) > level:
        raise MeasureError("rail is high between the presets")
    rails = crossings(vctrl, rail, level, False) + crossings(vctrl, rail, level, True)
    below = [v for v in rails if v < fast_preset]
    above = [v for v in rails if v > slow_preset]
    if not below or not above:
        raise MeasureError("rail does not rise on both sides of the presets")
    return max(below), min(above)


def interpolate(points, x):
    """Linear interpolation in ascending (x, y) points, held at the ends."""
    if x <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


# ------------------------------------------------------------------
# Charge per unit of skew
# ------------------------------------------------------------------

# Each run holds one level from its own operating point: after a ramp of
# vctrl from one level to the next, the pump and bias_rep moved charges of
# 2 to 4 fC a cycle for over 50 ns at ss, ten times a skew's charge. A run
# takes CHARGE_SETTLE cycles at zero skew, then one cycle at each skew in
# turn, signs alternating so that a cycle's trace on the next cancels from
# the fitted slope. A window runs from 1.5 ns before a reference rise to
# 3.5 ns after it, as in bench pfd_cp.
CHARGE_SKEWS = (-30e-12, 30e-12, -20e-12, 20e-12, -10e-12, 10e-12, 0.0)
CHARGE_SETTLE = 2
CHARGE_BEFORE = 1.5e-9
CHARGE_AFTER = 3.5e-9


def charge_pattern(vdd, period, edge):
    """PWL texts of ckref and ckfb, the windows as (set skew, start, end),
    and the stop time. ckfb rises skew after ckref."""
    ref = [(0.0, 0.0)]
    fb = [(0.0, 0.0)]
    windows = []
    rise = CHARGE_BEFORE
    for position, skew in enumerate((0.0,) * CHARGE_SETTLE + CHARGE_SKEWS):
        for points, shift in ((ref, 0.0), (fb, skew)):
            start = rise + shift
            points += [(start, 0.0), (start + edge, vdd), (start + period / 2, vdd),
                       (start + period / 2 + edge, 0.0)]
        if position >= CHARGE_SETTLE:
            windows.append((skew, rise - CHARGE_BEFORE, rise + CHARGE_AFTER))
        rise += period
    stop = rise - period + CHARGE_AFTER
    texts = {name: " ".join(f"{t:.6e} {v:.5g}" for t, v in points) for name, points in (("ckref", ref), ("ckfb", fb))}
    return texts, windows, stop


def window_charge(time, current, start, end):
    """Charge of current between start and end by the trapezoidal rule,
    with the ends interpolated."""
    inside = [(t, i) for t, i in zip(time, current) if start < t < end]
    if len(inside) < 4:
        raise MeasureError(f"too few samples from {start * 1e9:.2f} to {end * 1e9:.2f} ns")
    ends = [(moment, interpolate(list(zip(time, current)), moment)) for moment in (start, end)]
    points = [ends[0]] + inside + [ends[1]]
    return sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:]))


def fitted_slope(points):
    """Least-squares slope of (x, y) points."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if count < 3 or spread <= 0:
        raise MeasureError("too few distinct skews to fit a slope")
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def charge_gain(path, windows, vdd):
    """Charge per unit of skew of one held level, in A, positive when a
    late ckfb lowers vctrl.

    The skew of each window is read at the detector's inputs, ck16_local's
    rise less ck0_local's, and must lie within 3 ps of the set one. The
    charge is the pump's charge into vctrl over the window.
    """
    columns, time_name = read_table(path)
    time = columns[time_name]
    current = signal(columns, "ictl")
    ref_rises = crossings(time, signal(columns, "ck0"), vdd / 2, True)
    fb_rises = crossings(time, signal(columns, "ck16"), vdd / 2, True)
    points = []
    for skew, start, end in windows:
        ref = [edge for edge in ref_rises if start < edge < end]
        fb = [edge for edge in fb_rises if start < edge < end]
        if len(ref) != 1 or len(fb) != 1:
            raise MeasureError(f"{path}: the window at {start * 1e9:.2f} ns holds {len(ref)} ck0 and "
                               f"{len(fb)} ck16 rises, 1 each expected")
        read = fb[0] - ref[0]
        if abs(read - skew) > 3e-12:
            raise MeasureError(f"{path}: skew {read * 1e12:.1f} ps at the detector, {skew * 1e12:.0f} ps set")
        points.append((read, window_charge(time, current, start, end)))
    gain = -fitted_slope(points)
    if not gain > 0:
        raise MeasureError(f"{path}: a late ckfb does not lower vctrl")
    return gain


# ------------------------------------------------------------------
# PFD reset overlap
# ------------------------------------------------------------------

def pulse_widths(time, values, level):
    rises = crossings(time, values, level, True)
    falls = crossings(time, values, level, False)
    widths = []
    for rise in rises:
        fall = next((edge for edge in falls if edge > rise), None)
        if fall is None:
            raise MeasureError("a pulse has no falling edge")
        widths.append(fall - rise)
    return rises, widths


def pfd_overlap(path, vdd, skewed_after):
    """Reset overlap of the pulse pairs before skewed_after, and the up
    less dn width of the first pair after it, in seconds."""
    columns, time_name = read_table(path)
    time = columns[time_name]
    up_rises, up_widths = pulse_widths(time, signal(columns, "up"), vdd / 2)
    dn_rises, dn_widths = pulse_widths(time, signal(columns, "dn"), vdd / 2)
    together = [(u, d) for r, u, d in zip(up_rises, up_widths, dn_widths) if r < skewed_after]
    late = [(u, d) for r, u, d in zip(up_rises, up_widths, dn_widths) if r >= skewed_after]
    if len(up_rises) != len(dn_rises) or not together or not late:
        raise MeasureError(f"{path}: up has {len(up_rises)} pulses and dn {len(dn_rises)}")
    overlap = sum(min(u, d) for u, d in together) / len(together)
    return overlap, late[0][0] - late[0][1]


# ------------------------------------------------------------------
# Loop gain and bandwidth
# ------------------------------------------------------------------

def lock_level(line, period):
    """vctrl at which the band's line delay equals period, or None."""
    for (v0, d0), (v1, d1) in zip(line, line[1:]):
        if d0 <= period <= d1:
            return v0 + (v1 - v0) * (period - d0) / (d1 - d0)
    return None


def slope(line, vctrl):
    """K_D, the line's delay slope in s/V at vctrl.

    Segment slopes are placed at their midpoints and interpolated between
    them, so a level next to a breakpoint of the fit takes the mean of the
    two segments it joins rather than either one.
    """
    if not line[0][0] <= vctrl <= line[-1][0]:
        raise MeasureError(f"vctrl {vctrl:.3f} V lies outside the line fit")
    slopes = [((v0 + v1) / 2, (d1 - d0) / (v1 - v0)) for (v0, d0), (v1, d1) in zip(line, line[1:])]
    return interpolate(slopes, vctrl)


def held_current(pump, level):
    """Mean of the held up and dn magnitudes at level, from (vctrl, i_up,
    i_dn) rows."""
    i_up = interpolate([(v, up) for v, up, _ in pump], level)
    i_dn = interpolate([(v, dn) for v, _, dn in pump], level)
    return 0.5 * (i_up + i_dn)


def charge_ratios(charges, pump):
    """(vctrl, ratio) rows of the charge per unit of skew over the held
    current at the same level."""
    rows = []
    for level, gain in charges:
        held = held_current(pump, level)
        if not held > 0:
            raise MeasureError(f"no held pump current at {level:.3f} V")
        rows.append((level, gain / held))
    return rows


def loop_gain(line, pump, ratios, c_loop, period, span=None):
    """g = I_cp K_D / C_loop at the band's lock level for period.

    I_cp is the charge per unit of skew of the detector's pulse pairs:
    the mean of the held up and dn magnitudes at that level times the
    fitted ratio there. pump holds (vctrl, i_up, i_dn) rows and ratios
    (vctrl, ratio) rows. A lock level outside span, the presets that
    calibration judges the band by, gives None.
    """
    level = lock_level(line, period)
    if level is None or span and not span[0] <= level <= span[1]:
        return None
    return held_current(pump, level) * interpolate(ratios, level) * slope(line, level) / c_loop


def delayed_gain(gain):
    """Decay a cycle of a loop whose correction reaches the line one cycle
    late, as in the model, where an edge takes its delay on entry and the
    pump acts after it has entered: e(k+2) = e(k+1) - g e(k), so the slow
    root is (1 + sqrt(1 - 4 g)) / 2."""
    if not 0 < gain < 0.25:
        raise MeasureError(f"loop gain {gain:.3f} outside 0 to 0.25, where the delayed loop rings")
    return (1 - math.sqrt(1 - 4 * gain)) / 2


def gain_check_pct(settles):
    """Worst difference, in %, between each settled decay a cycle and the
    delayed loop's slow root of its fitted gain, over (settled, gain)
    pairs. A gain where the delayed loop rings has no slow root, so the
    check can't be made and MeasureError says which gain."""
    if not settles:
        raise MeasureError("no settle case to check the fitted gain against")
    worst = 0.0
    for settled, gain in settles:
        expected = delayed_gain(gain)
        worst = max(worst, 100 * abs(settled - expected) / expected)
    return worst


def bandwidth_pct(gain):
    """Loop bandwidth as a share of f_ref, g f_ref / 2 pi."""
    return 100.0 * gain / (2 * math.pi)


def gain_table(lines, pumps, ratios, c_loop, periods, span=None):
    """g of every band at every period that the band covers between its
    presets, as {band: [(period, g)]}."""
    table = {}
    for band, line in lines.items():
        rows = []
        for period in periods:
            gain = loop_gain(line, pumps[band], ratios[band], c_loop, period, span)
            if gain is not None:
                rows.append((period, gain))
        table[band] = rows
    return table


# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------

def parameter_text(fits):
    out = [
        "# model parameters fitted at held control voltages",
        f"vdd          {fits['vdd']:.6g}",
        f"c_loop       {fits['c_loop']:.6g}",
        f"preset_fast  {fits['preset_fast']:.6g}",
        f"preset_slow  {fits['preset_slow']:.6g}",
        f"rail_fast    {fits['rail_fast']:.6g}",
        f"rail_slow    {fits['rail_slow']:.6g}",
        f"pfd_reset    {fits['pfd_reset']:.6g}",
        f"ref_delay    {fits['ref_delay']:.6g}",
    ]
    for band in sorted(fits["line"]):
        for vctrl, delay in fits["line"][band]:
            out.append(f"line  {band} {vctrl:.6g} {delay:.6g}")
    for band in sorted(fits["pump"]):
        for vctrl, i_up, i_dn in fits["pump"][band]:
            out.append(f"pump  {band} {vctrl:.6g} {i_up:.6g} {i_dn:.6g}")
    for band in sorted(fits["charge"]):
        for vctrl, ratio in fits["charge"][band]:
            out.append(f"charge {band} {vctrl:.6g} {ratio:.6g}")
    for vctrl, current in fits["clamp"]:
        out.append(f"clamp {vctrl:.6g} {current:.6g}")
    return "\n".join(out) + "\n"


def read_parameters(text):
    """Parse a parameter file back, failing on any unknown or short line."""
    scalars = ("vdd", "c_loop", "preset_fast", "preset_slow", "rail_fast", "rail_slow", "pfd_reset", "ref_delay")
    fits = {"line": {}, "pump": {}, "charge": {}, "clamp": []}
    for number, raw in enumerate(text.splitlines(), start=1):
        fields = raw.split("#")[0].split()
        if not fields:
            continue
        key = fields[0]
        try:
            if key in scalars and len(fields) == 2:
                fits[key] = float(fields[1])
            elif key == "line" and len(fields) == 4:
                fits["line"].setdefault(int(fields[1]), []).append((float(fields[2]), float(fields[3])))
            elif key == "pump" and len(fields) == 5:
                fits["pump"].setdefault(int(fields[1]), []).append(tuple(float(f) for f in fields[2:]))
            elif key == "charge" and len(fields) == 4:
                fits["charge"].setdefault(int(fields[1]), []).append((float(fields[2]), float(fields[3])))
            elif key == "clamp" and len(fields) == 3:
                fits["clamp"].append((float(fields[1]), float(fields[2])))
            else:
                raise ValueError
        except ValueError:
            raise MeasureError(f"parameter line {number} unreadable: {raw.strip()}")
    missing = [key for key in scalars if key not in fits]
    if missing or any(sorted(fits[curve]) != list(range(BANDS)) for curve in ("line", "pump", "charge")):
        raise MeasureError("parameter file lacks " + (", ".join(missing) or "a band"))
    for band, points in fits["line"].items():
        if len(points) < 8 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
            raise MeasureError(f"line of band {band} needs 8 ascending points")
    for band, points in fits["charge"].items():
        if len(points) < 2 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
            raise MeasureError(f"charge of band {band} needs 2 ascending points")
        if any(not ratio > 0 for _, ratio in points):
            raise MeasureError(f"charge of band {band} has a ratio that is not positive")
    return fits
