# ------------------------------------------------------------------
# loop_figures.py   phase error, lock and duty of loop runs
# ------------------------------------------------------------------
"""Figures of the transistor loop bench.

The deck writes one table a start (wrdata with a single time column and
vector names). Each table holds ck0, ck16, lock, the preset drive and the
16 delivered phases. The worse start is printed for each figure.
"""

import math

HOLD_CYCLES = 20
DUTY_CYCLES = 4
GAIN_FLOOR = 20e-12
GAIN_POINTS = 3


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------

def read_table(path):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.get(names[0])
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns, names[0]


def signal(columns, name):
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise MeasureError(f"signal {name} missing")


# ------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------

def crossings(time, values, level, rising):
    """Interpolated times where values cross level in one direction."""
    edges = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def cycle_errors(time, ck0, ck16, level):
    """Line delay less period, cycle by cycle, in seconds.

    Edge k of ck16 is the edge k of ck0 that has crossed the whole line,
    so both counts must start from a quiet line. The period is taken
    from the ck0 edges themselves.
    """
    starts = crossings(time, ck0, level, True)
    ends = crossings(time, ck16, level, True)
    if len(starts) < HOLD_CYCLES + 2 or len(ends) < HOLD_CYCLES + 1:
        raise MeasureError(f"too few edges: ck0 {len(starts)}, ck16 {len(ends)}")
    errors = []
    for index, end in enumerate(ends):
        if index + 1 >= len(starts):
            break
        period = starts[index + 1] - starts[index]
        errors.append(end - starts[index] - period)
    return errors


def duty(time, values, level, cycles):
    """High share of the last whole cycles, in percent."""
    rises = crossings(time, values, level, True)
    falls = crossings(time, values, level, False)
    if len(rises) < cycles + 1:
        raise MeasureError("too few edges for duty")
    first, last = rises[-cycles - 1], rises[-1]
    high = 0.0
    for rise in rises[-cycles - 1:-1]:
        fall = next((edge for edge in falls if edge > rise), None)
        if fall is None or fall > last:
            raise MeasureError("a high phase has no falling edge")
        high += fall - rise
    return 100.0 * high / (last - first)


# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------

def loop_gain(errors, first):
    """Error shrink a cycle of the PFD-driven cycles from index first on.

    The error relaxes as e_k = e_f + (e_0 - e_f) (1 - g)^k, with e_f the
    mean of the held cycles. Each cycle whose distance from e_f exceeds
    GAIN_FLOOR gives one ratio, and g comes from their median, so the
    hand-over cycle and the ripple near e_f do not pull it.
    """
    settled = sum(errors[-HOLD_CYCLES:]) / HOLD_CYCLES
    ratios = []
    for index in range(first, len(errors) - 1):
        distance = errors[index] - settled
        if abs(distance) <= GAIN_FLOOR:
            break
        ratios.append((errors[index + 1] - settled) / distance)
    if len(ratios) < GAIN_POINTS:
        raise MeasureError(f"{len(ratios)} PFD-driven cycles above {GAIN_FLOOR * 1e12:.0f} ps, {GAIN_POINTS} needed")
    ratios.sort()
    middle = len(ratios) // 2
    median = ratios[middle] if len(ratios) % 2 else (ratios[middle - 1] + ratios[middle]) / 2
    return 1.0 - median


def cycle_jump(errors):
    """Largest change of the error from one cycle to the next over the
    hold window. A loop that has settled moves by far less than a
    picosecond a cycle, so a larger jump is the time step's swing."""
    if len(errors) < HOLD_CYCLES:
        raise MeasureError(f"{len(errors)} cycles, {HOLD_CYCLES} needed for the hold window")
    window = errors[-HOLD_CYCLES:]
    return max(abs(later - earlier) for earlier, later in zip(window, window[1:]))


# ------------------------------------------------------------------
# One start
# ------------------------------------------------------------------

def start_figures(path, vdd):
    columns, time_name = read_table(path)
    time = columns[time_name]
    level = vdd / 2
    ck0 = signal(columns, "ck0")
    errors = cycle_errors(time, ck0, signal(columns, "ck16"), level)
    if len(errors) < HOLD_CYCLES + 1:
        raise MeasureError(f"{path}: {len(errors)} cycles, {HOLD_CYCLES + 1} needed")
    starts = crossings(time, ck0, level, True)

    # start edge, the last launched while the preset holds
    release = crossings(time, signal(columns, "preset"), level, False)
    if len(release) != 1:
        raise MeasureError(f"{path}: the preset falls {len(release)} times, once expected")
    launched = [index for index, moment in enumerate(starts) if moment < release[0]]
    if not launched or launched[-1] >= len(errors) - HOLD_CYCLES:
        raise MeasureError(f"{path}: no edge launched under the preset, or too few after it")
    first = launched[-1]
    period = starts[first + 1] - starts[first]

    # lock over the held cycles
    window_start = starts[-HOLD_CYCLES - 1]
    lock = signal(columns, "lock")
    held = [value for moment, value in zip(time, lock) if moment >= window_start]
    lock_held = 1 if held and min(held) > level else 0

    # PFD-driven cycles begin on the first edge after release with lock high
    high_at_release = next(value for moment, value in zip(time, lock) if moment >= release[0]) > level
    rises = [moment for moment in crossings(time, lock, level, True) if moment > release[0]]
    locked_at = release[0] if high_at_release else (rises[0] if rises else None)
    pfd_from = next((index for index, moment in enumerate(starts) if locked_at and moment > locked_at), None)

    duties = [duty(time, signal(columns, f"ph{phase}"), level, DUTY_CYCLES) for phase in range(16)]
    figures = {
        "start_error_ps": abs(errors[first]) * 1e12,
        "start_delay_ns": (errors[first] + period) * 1e9,
        "hold_error_ps": max(abs(error) for error in errors[-HOLD_CYCLES:]) * 1e12,
        "cycle_jump_ps": cycle_jump(errors) * 1e12,
        "final_error_ps": errors[-1] * 1e12,
        "lock_asserted": lock_held,
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "cycles": len(errors),
    }
    if pfd_from is not None and pfd_from < len(errors):
        try:
            figures["gain_per_cycle"] = loop_gain(errors, pfd_from)
        except MeasureError:
            pass
    return figures


def worst(starts):
    """The worse start for each figure, by the sense of its limit."""
    if not starts:
        raise MeasureError("no start")
    return {
        "start_error_ps": min(figures["start_error_ps"] for figures in starts),
        "hold_error_ps": max(figures["hold_error_ps"] for figures in starts),
        "cycle_jump_ps": max(figures["cycle_jump_ps"] for figures in starts),
        "lock_asserted": min(figures["lock_asserted"] for figures in starts),
        "duty_min_pct": min(figures["duty_min_pct"] for figures in starts),
        "duty_max_pct": max(figures["duty_max_pct"] for figures in starts),
    }
