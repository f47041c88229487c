#!/usr/bin/env python3
# ------------------------------------------------------------------
# line_split.py   tap steps of one seed, cells or buffers at nominal
# ------------------------------------------------------------------

import argparse
import os
import re
import sys

import front_end
import run_line
import spe_split
from loop_figures import MeasureError

# Instances of each cell in the front end's two decks and in the line deck
FRONT_LINE = {"vcdl_cell": ["xs14", "xs15", "xs16", "xs17"], "phase_buf": ["xbuf15", "xbuf16"]}
FRONT_CYCLES = {"vcdl_cell": ["xs0", "xs1"], "phase_buf": ["xbuf0"]}
LINE = {"vcdl_cell": [f"xdut.xline.xs{stage}" for stage in range(18)],
        "phase_buf": [f"xdut.xbuf{tap}" for tap in range(17)]}

VARIANTS = {"seed": (), "cells_nominal": ("vcdl_cell",), "buffers_nominal": ("phase_buf",)}


# ------------------------------------------------------------------
# Devices and their offsets
# ------------------------------------------------------------------

def device_names(netlist, instances):
    """Full ngspice names of the MOSFETs under each (instance, cell)."""
    names = []
    for instance, cell in instances:
        for _, name, model, _ in spe_split.mosfets(netlist, cell):
            names.append(f"m.{instance}.{name}.m{model}")
    return names


def deck_instances(deck_name, cells):
    """(instance, cell) of the chosen cells that a deck of bench line holds."""
    found = []
    for cell in cells:
        if deck_name == "line":
            found += [(instance, cell) for instance in LINE[cell]]
        else:
            found += [(instance, cell) for instance in FRONT_LINE[cell]]
            if deck_name not in ("search", "refine"):
                found += [(instance, cell) for instance in FRONT_CYCLES[cell]]
    return found


def print_offsets(root, folder, label, text, names):
    """delvto of each named device, printed after an operating point of text."""
    body = text[:text.index("\n.control\n")]
    control = ["", ".control", "set num_threads=1", "op"] + [f"print @{name}[delvto]" for name in names]
    front_end.run_deck(folder, label, "\n".join([body] + control + [".endc", ".end"]), root)
    with open(os.path.join(folder, f"{label}.log")) as handle:
        return spe_split.read_offsets(handle.read(), names)


def nominal_offsets(root, folder, header, netlist, vdd, period, cells):
    """delvto of the chosen cells' devices with mismatch switched off, in
    the line deck and in the front end's cycle deck, which between them
    hold every instance."""
    text = open(netlist).read()
    line_names = device_names(text, deck_instances("line", cells))
    line_deck = run_line.deck(root, header, netlist, vdd, period, 0, vdd / 2)
    values = print_offsets(root, folder, "nominal_line", line_deck, line_names)
    front_names = device_names(text, deck_instances("cycles", cells))
    sources, _, _ = front_end.sweep_sources(period, vdd, 0, vdd / 2, [0.0])
    front_deck = front_end.deck(root, "spe.sp", header, netlist, vdd, sources, "vhold", ["op"])
    values.update(print_offsets(root, folder, "nominal_front", front_deck, front_names))
    return values


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def run_variant(root, folder, header, netlist, vdd, period, cells, values):
    """Bench line with the chosen cells' devices at their nominal delvto
    before every analysis, the rest at the seed's draw."""
    plain = front_end.run_deck
    text = open(netlist).read()

    def altered(where, name, deck_text, deck_root):
        names = device_names(text, deck_instances(name, cells))
        missing = [device for device in names if device not in values]
        if missing:
            raise MeasureError(f"{len(missing)} devices of {name} without a nominal delvto, first {missing[0]}")
        cards = [f"alter @{device}[delvto] = {values[device]:.9e}" for device in names]
        if cards:
            deck_text = deck_text.replace("\n.control\n", "\n.control\n" + "\n".join(cards) + "\n", 1)
        return plain(where, name, deck_text, deck_root)

    front_end.run_deck = altered
    try:
        return run_line.measure(root, folder, header, netlist, vdd, period)
    finally:
        front_end.run_deck = plain


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sample", help="folder of a signoff sim sample of bench line")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    root = os.getcwd()
    header = os.path.join(args.sample, "header.spice")
    netlist = os.path.join(args.sample, "cells.spice")
    header_text = open(header).read()
    vdd = re.search(r"^\.param vdd=(\S+)", header_text, re.M)
    found = re.search(r"fref_mhz=(\S+)", header_text)
    if not vdd:
        raise MeasureError("the header names no vdd")
    vdd = float(vdd[1])
    period = 1e-6 / float(found[1] if found else 200)

    os.makedirs(args.out, exist_ok=True)
    plain_header = os.path.join(args.out, "nominal.spice")
    with open(plain_header, "w") as handle:
        handle.write(spe_split.nominal_header(header_text))
    every = ("vcdl_cell", "phase_buf")
    values = nominal_offsets(root, args.out, plain_header, netlist, vdd, period, every)

    rows = []
    for variant, cells in VARIANTS.items():
        result = run_variant(root, os.path.join(args.out, variant), header, netlist, vdd, period, cells, values)
        front = result["front"]
        rows.append(f"{variant:16s} band {front['band']}  zero_skew_buffered_ps "
                    f"{front['zero_skew_buffered'] * 1e12:8.2f}  worst_step {result['index']:2d}  "
                    f"step_error_max_pct {result['worst']:6.2f}  wrap_ps {result['steps'][0] * 1e12:7.2f}")
        print(rows[-1], flush=True)
    with open(os.path.join(args.out, "line_split.txt"), "w") as handle:
        handle.write("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"line_split: {error}", file=sys.stderr)
        sys.exit(1)
