#!/usr/bin/env python3
# ------------------------------------------------------------------
# bands_figures.py   line delay at the presets of every band
# ------------------------------------------------------------------
"""Figures of the bands bench.

The deck holds one preset a run and steps the band while the reference
runs, and writes one table a run with ck0, ck16 and the control inputs:
the fast ends at 200 MHz and the slow ends at 100 MHz. The reference
stops before each band change, so every edge launched in a setting
leaves the line inside it. Each setting is timed on its last edge.
"""

import os
import sys

from loop_figures import MeasureError, crossings, read_table, signal

BANDS = 4
PRESETS = ("fast", "slow")
STEADY = 0.01


def setting_at(columns, index, level):
    """Band code and preset held at one sample, or None between settings."""
    band = (2 if signal(columns, "band1")[index] > level else 0) + (1 if signal(columns, "band0")[index] > level else 0)
    fast = signal(columns, "preset_fast")[index] > level
    slow = signal(columns, "preset_slow")[index] > level
    if fast == slow:
        return None
    return band, "fast" if fast else "slow"


def segments(columns, time, level):
    """(setting, first time, last time) of each stretch of one setting."""
    found = []
    for index, moment in enumerate(time):
        setting = setting_at(columns, index, level)
        if found and found[-1][0] == setting:
            found[-1][2] = moment
        else:
            found.append([setting, moment, moment])
    return [tuple(stretch) for stretch in found if stretch[0] is not None]


def delays(columns, time_name, vdd):
    """Line delay of the last edge of every band and preset, in seconds.

    Edges are paired by count back from the end of each setting, so an
    edge that the line swallows after the quiet gap does not shift the
    pairing. The last two edges must agree within STEADY, or the delay
    was still moving. A setting with fewer than two edges through the
    line, or with more edges out than in, fails.
    """
    level = vdd / 2
    time = columns[time_name]
    starts = crossings(time, signal(columns, "ck0"), level, True)
    ends = crossings(time, signal(columns, "ck16"), level, True)
    found = {}
    for setting, first, last in segments(columns, time, level):
        launches = [moment for moment in starts if first <= moment <= last]
        arrivals = [moment for moment in ends if first <= moment <= last]
        band, preset = setting
        if len(arrivals) < 2 or len(arrivals) > len(launches):
            raise MeasureError(f"band {band} {preset}: {len(launches)} edges in and {len(arrivals)} out")
        if arrivals[0] < launches[0]:
            raise MeasureError(f"band {band} {preset}: an edge left the line before the first one entered")
        delay = arrivals[-1] - launches[-1]
        before = arrivals[-2] - launches[-2]
        if delay <= 0 or abs(delay - before) > STEADY * delay:
            raise MeasureError(f"band {band} {preset}: the last two delays read {before * 1e9:.4f} and "
                               f"{delay * 1e9:.4f} ns")
        found[setting] = delay
    return found


def all_delays(tables, vdd):
    """Delays of every band and preset from the tables of both runs."""
    found = {}
    for columns, time_name in tables:
        found.update(delays(columns, time_name, vdd))
    missing = [f"band {band} {preset}" for band in range(BANDS) for preset in PRESETS if (band, preset) not in found]
    if missing:
        raise MeasureError("no timed edge for " + ", ".join(missing))
    return found


def figures(found):
    overlaps = []
    spans = []
    for band in range(BANDS):
        spans.append(found[(band, "slow")] / found[(band, "fast")])
        if band + 1 < BANDS:
            slow_end = found[(band, "slow")]
            overlaps.append(100.0 * (slow_end - found[(band + 1, "fast")]) / slow_end)
    return {
        "fastest_ns": found[(0, "fast")] * 1e9,
        "slowest_ns": found[(BANDS - 1, "slow")] * 1e9,
        "overlap_min_pct": min(overlaps),
        "span_max": max(spans),
        "span_min": min(spans),
        "fast_end_max_ns": max(found[(band, "fast")] for band in range(BANDS)) * 1e9,
    }


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        names = argv[1:] or ["bands_fast.txt", "bands_slow.txt"]
        found = all_delays([read_table(os.path.join(folder, name)) for name in names], vdd)
        for (band, preset), delay in sorted(found.items()):
            print(f"d_b{band}_{preset}_ns = {delay * 1e9:.4f}")
        for key, value in figures(found).items():
            print(f"{key} = {value:.4f}")
    except KeyError:
        print("bands_figures: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    except (MeasureError, ValueError) as error:
        print(f"bands_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
