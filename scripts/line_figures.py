# ------------------------------------------------------------------
# line_figures.py   delivered tap steps at the settled delay
# ------------------------------------------------------------------

from loop_figures import MeasureError, crossings, read_table, signal

PHASES = 16


# ------------------------------------------------------------------
# Steps of one cycle
# ------------------------------------------------------------------

def phase_edges(columns, time, level):
    """Rising edges of ck0 and of ph0 to ph15, counted from the quiet start."""
    edges = {"ck0": crossings(time, signal(columns, "ck0"), level, True)}
    for phase in range(PHASES):
        edges[f"ph{phase}"] = crossings(time, signal(columns, f"ph{phase}"), level, True)
    return edges


def cycle_steps(edges, cycle):
    """The 16 delivered steps that end on edge cycle, and its error.

    ph[0] is tap 16, so the first step runs from ph[0] of the previous
    edge to ph[1] of this one (the wrap) and the last from ph[15] to
    ph[0] of this edge. The error is ph[0] of the previous edge less ck0
    of this one, the skew that the PFD sees.
    """
    if cycle < 1:
        raise MeasureError("the first edge has no wrap step")
    times = []
    for phase in list(range(1, PHASES)) + [0]:
        if len(edges[f"ph{phase}"]) <= cycle:
            raise MeasureError(f"ph{phase} has {len(edges[f'ph{phase}'])} edges, edge {cycle} needed")
        times.append(edges[f"ph{phase}"][cycle])
    if len(edges["ck0"]) <= cycle:
        raise MeasureError(f"ck0 has {len(edges['ck0'])} edges, edge {cycle} needed")
    previous = edges["ph0"][cycle - 1]
    steps = [times[0] - previous] + [later - earlier for earlier, later in zip(times, times[1:])]
    return steps, previous - edges["ck0"][cycle]


def held_steps(edges, cycles):
    """Mean steps and error over cycles held at one control voltage."""
    if not cycles:
        raise MeasureError("no cycle in a held setting")
    rows = [cycle_steps(edges, cycle) for cycle in cycles]
    steps = [sum(row[0][index] for row in rows) / len(rows) for index in range(PHASES)]
    return steps, sum(error for _, error in rows) / len(rows)


# ------------------------------------------------------------------
# Settled delay
# ------------------------------------------------------------------

def settle_steps(first, second, target):
    """Steps at the error target, linear between two held settings.

    first and second are (steps, error) pairs. The wrap step carries the
    error with the opposite sign, and the other steps share its change.
    """
    (steps_a, error_a), (steps_b, error_b) = first, second
    if error_a == error_b:
        raise MeasureError("the two held settings give one error")
    share = (target - error_a) / (error_b - error_a)
    if not -1.5 <= share <= 2.5:
        raise MeasureError(f"the settled error lies far outside the held settings (share {share:.2f})")
    return [a + share * (b - a) for a, b in zip(steps_a, steps_b)]


def settled_error(front):
    """Error that the loop settles to, as line reads it.

    line's error is ph[0] less ck0, after the buffers, so the loop settles
    where the PFD sees zero charge: the front end's zero at ck16 and ck0,
    not at the taps.
    """
    return front["zero_skew_buffered"]


def gap_steps(first, second, target, gap, period):
    """Settled steps with the loop's gap added to the error with the worse sign.

    Returns the steps, the worst step error in percent of T/16, its index
    and the signed shift of the error that gave it.
    """
    if not gap >= 0:
        raise MeasureError(f"gap bound {gap} is not a magnitude")
    worst = None
    for shift in (gap, -gap):
        steps = settle_steps(first, second, target + shift)
        error, index = step_error_pct(steps, period)
        if worst is None or error > worst[1]:
            worst = (steps, error, index, shift)
    return worst


def step_error_pct(steps, period):
    """Worst step against T/16, in percent of T/16, and its index."""
    if len(steps) != PHASES:
        raise MeasureError(f"{len(steps)} steps, {PHASES} needed")
    ideal = period / PHASES
    errors = [abs(step - ideal) / ideal * 100 for step in steps]
    worst = max(range(PHASES), key=lambda index: errors[index])
    return errors[worst], worst


def line_table(path, vdd, windows):
    """Held steps and errors for each window (first cycle, last cycle)."""
    columns, time_name = read_table(path)
    edges = phase_edges(columns, columns[time_name], vdd / 2)
    return [held_steps(edges, list(range(first, last + 1))) for first, last in windows]
