#!/usr/bin/env python3
# ------------------------------------------------------------------
# railed_figures.py   rail of a loop driven into its clamps
# ------------------------------------------------------------------
"""Figures of the railed_pfd bench.

The deck writes one table with rail_fast and rail_slow, the rail flags of
two fronts whose detector pulses drive vctrl into the fast and the slow
clamp. From WINDOW_START on, each rail must already have risen once, and
the figures are its share of time above vdd/2 and its longest stretch
below it. dll_ctrl clears its rail count only after eight quiet samples of
clk_div in a row, so a low stretch shorter than seven divided periods
cannot clear it.
"""

import os
import sys

from loop_figures import MeasureError, crossings, read_table, signal

WINDOW_START = 225e-9
STOP_TIME = 325e-9
SIDES = ("fast", "slow")


def rail_figures(time, rail, level, start):
    """Share of time high and longest low stretch of rail from start on."""
    if time[-1] <= start:
        raise MeasureError("the table ends before the window")
    rises = crossings(time, rail, level, True)
    falls = crossings(time, rail, level, False)
    if not rises or rises[0] >= start:
        raise MeasureError("rail has not risen before the window")

    # state at the window's start, then every crossing after it
    before = max(index for index in range(len(time)) if time[index] <= start)
    after = min(before + 1, len(time) - 1)
    span = time[after] - time[before]
    value = rail[before] if span == 0 else rail[before] + (start - time[before]) / span * (rail[after] - rail[before])
    high = value >= level
    events = sorted([(moment, True) for moment in rises if moment > start]
                    + [(moment, False) for moment in falls if moment > start])

    high_time = 0.0
    longest = 0.0
    since = start
    for moment, rising in events:
        if rising == high:
            raise MeasureError("rail crossings do not alternate")
        if high:
            high_time += moment - since
        else:
            longest = max(longest, moment - since)
        since = moment
        high = rising
    if high:
        high_time += time[-1] - since
    else:
        longest = max(longest, time[-1] - since)
    return high_time / (time[-1] - start), longest


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        name = argv[1] if len(argv) > 1 else "railed_pfd.txt"
        columns, time_name = read_table(os.path.join(folder, name))
        if columns[time_name][-1] < STOP_TIME * (1 - 1e-6):
            raise MeasureError(f"{name} ends at {columns[time_name][-1] * 1e9:.2f} ns, before its stop time")
        worst = 0.0
        for side in SIDES:
            share, longest = rail_figures(columns[time_name], signal(columns, f"rail_{side}"),
                                          vdd / 2, WINDOW_START)
            worst = max(worst, longest)
            print(f"{side}_rail_share = {share:.4f}")
            print(f"{side}_rail_low_max_ns = {longest * 1e9:.3f}")
        print(f"rail_low_max_ns = {worst * 1e9:.3f}")
    except KeyError:
        print("railed_figures: SIGNOFF_VDD is not set", file=sys.stderr)
        return 2
    except (MeasureError, ValueError) as error:
        print(f"railed_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
