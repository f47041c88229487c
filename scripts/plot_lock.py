#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_lock.py   lock transient of the loop bench as a PNG
# ------------------------------------------------------------------

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import loop_figures  # noqa: E402


def main(folder, output):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    figure, (error_axis, vctrl_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    for name, label in (("short", "line-short start"), ("long", "line-long start")):
        columns, time_name = loop_figures.read_table(os.path.join(folder, name, "loop.txt"))
        time = columns[time_name]
        starts = loop_figures.crossings(time, loop_figures.signal(columns, "ck0"), vdd / 2, True)
        errors = loop_figures.cycle_errors(time, loop_figures.signal(columns, "ck0"),
                                           loop_figures.signal(columns, "ck16"), vdd / 2)
        error_axis.plot([moment * 1e9 for moment in starts[:len(errors)]], [error * 1e12 for error in errors],
                        marker=".", label=label)
        vctrl_axis.plot([moment * 1e9 for moment in time], loop_figures.signal(columns, "vctrl"), label=label)
    error_axis.axhspan(-30, 30, color="0.9")
    error_axis.set_ylabel("D - T (ps)")
    error_axis.set_yscale("symlog", linthresh=30)
    error_axis.legend(fontsize=8)
    vctrl_axis.set_ylabel("vctrl (V)")
    vctrl_axis.set_xlabel("time (ns)")
    figure.suptitle("Transistor loop at 200 MHz, " + os.environ.get("SIGNOFF_CORNER", "tt_1v80_27c"),
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
