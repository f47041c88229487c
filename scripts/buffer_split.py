#!/usr/bin/env python3
# ------------------------------------------------------------------
# buffer_split.py   phase buffer skew split by stage
# ------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys

from loop_figures import MeasureError
from ngspice_log import check_log

# Buffer a of bench phase_buf keeps the mismatch of one stage at a time,
# buffer b none, so the skew of a run is the share of that stage. The
# kit scales every device offset by mismatch_factor, and a subcircuit
# parameter of that name shadows the global one for the devices below it.
# Each variant draws the same offsets, so the shares of one seed add up
# in quadrature to the whole buffer.
UNDER_TEST = ("xbufa", "xbufb")
MEASURES = ("a_r1", "b_r1", "a_f1", "b_f1")
TITLE = re.compile(r"^\*\s+(\S.*?)\s*$")
RULE = re.compile(r"^\*\s*-{10,}\s*$")


# ------------------------------------------------------------------
# Stages of the buffer
# ------------------------------------------------------------------

def stages(text, cell="phase_buf"):
    """Device lines of a cell grouped by its ruled section titles.

    Returns the port list and a list of (title, lines). Wire estimates
    carry no mismatch and stay with the cell itself.
    """
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise MeasureError(f"no subcircuit {cell}")
    ports = found[1].split()
    lines = found[2].split("\n")

    groups, title = [], None
    for index, line in enumerate(lines):
        words = line.split()
        if RULE.match(line) and index + 2 < len(lines) and RULE.match(lines[index + 2]):
            heading = TITLE.match(lines[index + 1])
            if heading:
                title = heading[1]
                groups.append((title, []))
            continue
        if words and words[0][0] in "xX":
            if title is None:
                raise MeasureError(f"{cell}: device {words[0]} before the first section title")
            groups[-1][1].append(line.split("$")[0].rstrip())
    groups = [(name, body) for name, body in groups if body]
    if len(groups) < 2:
        raise MeasureError(f"{cell}: fewer than two titled sections hold devices")
    return ports, groups


def nets(line):
    """Nodes of an X line: the words before the subcircuit name."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if len(words) < 2:
        raise MeasureError(f"device line without nodes: {line}")
    return words[:-1]


def split_cells(text, cell="phase_buf"):
    """Netlist of a copy of the cell with one subcircuit a stage.

    The copy, {cell}_split, takes one parameter a stage (m1, m2, ...)
    that sets mismatch_factor for that stage's devices.
    """
    ports, groups = stages(text, cell)
    found = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text, re.S | re.M | re.I)
    rest = [line.split("$")[0].rstrip() for line in found[1].split("\n")
            if line.split() and line.split()[0][0] in "cCrR"]

    out, calls, names = [], [], []
    for number, (title, body) in enumerate(groups, 1):
        used = []
        for line in body:
            for net in nets(line):
                if net not in used:
                    used.append(net)
        out.append(f".subckt {cell}_stage{number} {' '.join(used)} mismatch_factor=1")
        out.extend(body)
        out.append(f".ends {cell}_stage{number}")
        calls.append(f"xstage{number} {' '.join(used)} {cell}_stage{number} mismatch_factor={{m{number}}}")
        names.append(title)

    parameters = " ".join(f"m{number}=1" for number in range(1, len(groups) + 1))
    out.append(f".subckt {cell}_split {' '.join(ports)} {parameters}")
    out.extend(calls)
    out.extend(rest)
    out.append(f".ends {cell}_split")
    return "\n".join(out) + "\n", names


def variant_deck(deck, cell, shares):
    """The bench deck with buffer a split and buffer b free of mismatch.

    shares holds one 0 or 1 a stage for buffer a.
    """
    lines = deck.split("\n")
    done = set()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in UNDER_TEST and words[-1].lower() == cell:
            name = words[0].lower()
            values = shares if name == UNDER_TEST[0] else [0] * len(shares)
            parameters = " ".join(f"m{number}={value}" for number, value in enumerate(values, 1))
            lines[index] = f"{line.rstrip()}_split {parameters}"
            done.add(name)
    if done != set(UNDER_TEST):
        raise MeasureError(f"the deck does not hold both {' and '.join(UNDER_TEST)} as {cell}")
    return "\n".join(lines)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def read_measures(log):
    """The edges of buffers a and b from an ngspice log, in seconds."""
    values = {}
    for line in log.split("\n"):
        found = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if found and found[1].lower() in MEASURES:
            try:
                values[found[1].lower()] = float(found[2])
            except ValueError:
                raise MeasureError(f"measure {found[1]} is not a number: {found[2]}")
    missing = [name for name in MEASURES if name not in values]
    if missing:
        raise MeasureError(f"the log holds no {', '.join(missing)}")
    return values


def edge_skews(values):
    """Rise and fall skew of buffer a less buffer b, in ps."""
    return (1e12 * (values["a_r1"] - values["b_r1"]), 1e12 * (values["a_f1"] - values["b_f1"]))


def rms(values):
    if not values:
        raise MeasureError("no seed to average")
    return math.sqrt(sum(value * value for value in values) / len(values))


def summary(shares):
    """rms rise and fall skew over seeds for every variant.

    shares maps a variant name to a list of (rise, fall) a seed. Every
    variant must hold the same number of seeds.
    """
    counts = {len(values) for values in shares.values()}
    if len(counts) != 1:
        raise MeasureError("the variants hold different numbers of seeds")
    table = {}
    for name, values in shares.items():
        table[name] = (rms([rise for rise, _ in values]), rms([fall for _, fall in values]))
    return table


def worse_edge(rise, fall):
    """The larger of the two skews in magnitude."""
    return max(abs(rise), abs(fall))


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def run(folder, label, deck, cells):
    folder = os.path.abspath(folder)
    deck_path = os.path.join(folder, f"{label}.sp")
    if ".include cells.spice" not in deck:
        raise MeasureError(f"{label}: the deck does not include cells.spice")
    with open(deck_path, "w") as handle:
        handle.write(deck.replace(".include cells.spice", f".include {cells}", 1))
    log_path = os.path.join(folder, f"{label}.log")
    with open(log_path, "w") as log:
        subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=False)
    check_log(log_path)
    with open(log_path) as handle:
        return edge_skews(read_measures(handle.read()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="the buffer's schematic, circuits/phase_buf.sp")
    parser.add_argument("runs", nargs="+", help="sample folders of a signoff sim of bench phase_buf")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    with open(args.netlist) as handle:
        split, names = split_cells(handle.read())
    variants = {"whole": [1] * len(names)}
    for number, name in enumerate(names):
        variants[name] = [1 if index == number else 0 for index in range(len(names))]

    os.makedirs(args.out, exist_ok=True)
    shares = {name: [] for name in variants}
    for run_folder in args.runs:
        deck_path = os.path.join(run_folder, "run.sp")
        cells_path = os.path.join(run_folder, "cells.spice")
        if not os.path.exists(deck_path) or not os.path.exists(cells_path):
            raise MeasureError(f"{run_folder} holds no run.sp and cells.spice")
        with open(deck_path) as handle:
            deck = handle.read()
        if ".param MC_MM_SWITCH=1" not in deck:
            raise MeasureError(f"{run_folder} is not a mismatch sample")
        folder = os.path.join(args.out, os.path.basename(os.path.normpath(run_folder)))
        os.makedirs(folder, exist_ok=True)
        with open(cells_path) as handle:
            cells = handle.read()
        cells_split = os.path.join(os.path.abspath(folder), "cells_split.spice")
        with open(cells_split, "w") as handle:
            handle.write(cells + "\n" + split)
        for label, values in variants.items():
            tag = re.sub(r"\W+", "_", label.lower()).strip("_")
            shares[label].append(run(folder, tag, variant_deck(deck, "phase_buf", values), cells_split))

    table = summary(shares)
    whole = table["whole"]
    lines = ["| Variant | Rise, ps rms | Fall, ps rms |", "|---|---|---|"]
    for name, (rise, fall) in table.items():
        lines.append(f"| {name} | {rise:.2f} | {fall:.2f} |")
    stage_sum = [math.sqrt(sum(table[name][edge] ** 2 for name in names)) for edge in (0, 1)]
    lines.append(f"| stages in quadrature | {stage_sum[0]:.2f} | {stage_sum[1]:.2f} |")
    report = "\n".join(lines) + "\n"
    with open(os.path.join(args.out, "split.md"), "w") as handle:
        handle.write(report)
    print(report, end="")
    print(f"seeds = {len(args.runs)}")
    print(f"buffer_rms_ps = {worse_edge(*whole):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"buffer_split: {error}", file=sys.stderr)
        sys.exit(1)
