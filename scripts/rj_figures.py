# ------------------------------------------------------------------
# rj_figures.py   edge timing and impulse sensitivity of bench rj
# ------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import locked_figures as figures  # noqa: E402

MeasureError = figures.MeasureError


# ------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------

def all_crossings(time, values, level):
    """Crossings of level in either direction, in time order."""
    return sorted(figures.crossings(time, values, level, True) + figures.crossings(time, values, level, False))


def difference(columns, plus, minus):
    return [high - low for high, low in zip(figures.signal(columns, plus), figures.signal(columns, minus))]


def latest_before(edges, moment):
    earlier = [edge for edge in edges if edge < moment]
    if not earlier:
        raise MeasureError(f"no crossing before {moment:.4g} s")
    return earlier[-1]


# ------------------------------------------------------------------
# Edge timing of one cycle
# ------------------------------------------------------------------

# Path from the receiver to ck3, last node first, as (name, plus, minus)
# with minus None for a single-ended node. Each node crosses less than
# half a period before the next, so its crossing is the latest one
# before the next node's.
PATH = (
    ("buffer_x",  "bufx",  None),
    ("buffer_ab", "bufa",  "bufb"),
    ("tap3",      "t3p",   "t3n"),
    ("stage",     "t2p",   "t2n"),
    ("tap1",      "t1p",   "t1n"),
    ("rx_out",    "refp",  "refn"),
    ("rx_a",      "rxa",   None),
)


def path_crossings(columns, vdd):
    """Crossing times of every node on the path, by name."""
    time = columns["time"]
    found = {}
    for name, plus, minus in PATH:
        if minus is None:
            found[name] = all_crossings(time, figures.signal(columns, plus), vdd / 2)
        else:
            found[name] = all_crossings(time, difference(columns, plus, minus), 0.0)
    return found


def path_leads(found, edge):
    """Time from each node's crossing on the path to the ck3 edge."""
    leads, later = {}, edge
    for name, _, _ in PATH:
        later = latest_before(found[name], later)
        leads[name] = edge - later
    return leads


def cycle_timing(columns, vdd, start, end):
    """Timing of the last ck3 rising edge in [start, end] whose reference edge is at or after start.

    Returns the edge, its offset from the reference edge, the lead of each
    node on the path, and the stage delay from tap 1 to tap 3.
    """
    time = columns["time"]
    references = figures.crossings(time, figures.signal(columns, "refsrc"), vdd / 2)
    outputs = figures.crossings(time, figures.signal(columns, "ck3"), vdd / 2)
    chosen = None
    for edge in outputs:
        if edge > end:
            break
        earlier = [moment for moment in references if moment < edge]
        if earlier and earlier[-1] >= start:
            chosen = (edge, earlier[-1])
    if chosen is None:
        raise MeasureError(f"no ck3 edge between {start:.4g} and {end:.4g} s")
    edge, reference = chosen
    leads = path_leads(path_crossings(columns, vdd), edge)
    return {"edge": edge, "offset": edge - reference, "leads": leads,
            "stage": 0.5 * (leads["tap1"] - leads["tap3"])}


# ------------------------------------------------------------------
# Held points
# ------------------------------------------------------------------

def quadratic_at(points, x):
    """Value and slope at x of the parabola through three (x, y) points."""
    if len(points) != 3:
        raise MeasureError("three points needed")
    (x0, y0), (x1, y1), (x2, y2) = sorted(points)
    if len({x0, x1, x2}) != 3:
        raise MeasureError("held points share a control voltage")
    weights = ((y0, x0, x1, x2), (y1, x1, x0, x2), (y2, x2, x0, x1))
    value = sum(y * (x - a) * (x - b) / ((xi - a) * (xi - b)) for y, xi, a, b in weights)
    slope = sum(y * ((x - a) + (x - b)) / ((xi - a) * (xi - b)) for y, xi, a, b in weights)
    return value, slope


def line_gain(held, vctrl):
    """Delay slope dD/dvctrl (s/V) of the line at vctrl, from the logarithm of three held delays."""
    logs = [(x, math.log(delay)) for x, delay in held]
    value, slope = quadratic_at(logs, vctrl)
    return math.exp(value) * slope


def polynomial_at(points, x):
    """Value at x of the polynomial through the (x, y) points."""
    total = 0.0
    for index, (xi, yi) in enumerate(points):
        weight = 1.0
        for other, (xj, _) in enumerate(points):
            if other != index:
                if xi == xj:
                    raise MeasureError("points share an abscissa")
                weight *= (x - xj) / (xi - xj)
        total += yi * weight
    return total


# ------------------------------------------------------------------
# Charge kicks
# ------------------------------------------------------------------

def kick_sensitivity(columns, vdd, schedule, references, period):
    """Impulse sensitivity (s/C) of ck3's rising edge to each kick.

    schedule holds one entry a cycle, None for a quiet cycle or (name,
    time, charge). A kicked cycle's edge is compared with the cubic
    through the two quiet cycles on each side of it (the line through
    the nearest two at the ends), so the held line's drift drops out.
    The kick time is given against the node's own crossing in the quiet
    cycles. Returns (name, time from crossing, charge, h) a kick,
    and the spread of the quiet cycles' edges.
    """
    time = columns["time"]
    outputs = figures.crossings(time, figures.signal(columns, "ck3"), vdd / 2)
    offsets = {}
    for cycle, reference in enumerate(references):
        inside = [edge for edge in outputs if reference <= edge < reference + period]
        if len(inside) != 1:
            raise MeasureError(f"cycle {cycle}: {len(inside)} ck3 edges")
        offsets[cycle] = inside[0] - reference
    quiet = [cycle for cycle, entry in enumerate(schedule) if entry is None]
    if len(quiet) < 2 or quiet[0] > min(cycle for cycle, entry in enumerate(schedule) if entry is not None):
        raise MeasureError("quiet cycles must lead and close the kicks")

    found = path_crossings(columns, vdd)
    quiet_leads = [path_leads(found, references[cycle] + offsets[cycle]) for cycle in quiet]
    leads = {name: sum(lead[name] for lead in quiet_leads) / len(quiet_leads) for name, _, _ in PATH}

    results = []
    for cycle, entry in enumerate(schedule):
        if entry is None:
            continue
        before = [number for number in quiet if number < cycle][-2:]
        after = [number for number in quiet if number > cycle][:2]
        if not before or not after:
            raise MeasureError(f"cycle {cycle}: no quiet cycle on both sides")
        near = before + after if len(before) == len(after) else [before[-1], after[0]]
        baseline = polynomial_at([(number, offsets[number]) for number in near], cycle)
        name, moment, charge = entry
        crossing = references[cycle] + baseline - leads[name]
        shift = offsets[cycle] - baseline
        results.append((name, moment - crossing, charge, shift / charge))
    spread = max(offsets[cycle] for cycle in quiet) - min(offsets[cycle] for cycle in quiet)
    return results, spread
