#!/usr/bin/env python3
# ------------------------------------------------------------------
# spe_split.py   static phase error of one seed, split by block
# ------------------------------------------------------------------

import argparse
import os
import re
import sys

import front_end
from loop_figures import MeasureError

# Top-level instances of the front end and their cells. The cycle decks
# hold both sets, the lock-point decks only the stage 16 path.
LINE_PATH = {"xrxb": "ref_rx", "xs14": "vcdl_cell", "xs15": "vcdl_cell", "xs16": "vcdl_cell",
             "xs17": "vcdl_cell", "xbuf15": "phase_buf", "xbuf16": "phase_buf", "xbias": "bias_rep"}
SWEEP_ONLY = {"xrxa": "ref_rx", "xs0": "vcdl_cell", "xs1": "vcdl_cell", "xbuf0": "phase_buf",
              "xdet": "lock_det", "xpfd": "pfd_dyn", "xpump": "cp_sb"}

# Groups of devices: (instance, pattern of the device names inside it)
GROUPS = {
    "pfd":          [("xpfd", r".*")],
    "pump":         [("xpump", r".*")],
    "pump_sources": [("xpump", r"x(nref|pu\d+|ps\d+|pc\d+|nsk\d|ws.|wc.)")],
    "pump_drive":   [("xpump", r"x(pg\d|ng\d|[pn](ua|ub|uk|dn|db|dk)\d|[pn](ut|uc|dt|dc)"
                               r"|nsm|nsd|psm|psd|pul|pucl|ndl|ndcl)")],
    "buffers":      [("xbuf0", r".*"), ("xbuf16", r".*")],
    "ref_rx":       [("xrxa", r".*"), ("xrxb", r".*")],
}

MISMATCH_LINE = ".param MC_MM_SWITCH=1"


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

def subckt_body(text, cell):
    found = re.search(rf"^\.subckt {cell}\b.*?$(.*?)^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    return found[1].split("\n")


def mosfets(text, cell):
    """MOSFET lines of a cell: (line, name, model, key).

    The key is what a drawn device shares with its schematic twin: model,
    gate, bulk, the unordered drain and source, width and length.
    """
    found = []
    for line in subckt_body(text, cell):
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xX" or "fet" not in words[5]:
            continue
        name, drain, gate, source, bulk, model = words[:6]
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            key = (model, gate, bulk, frozenset((drain, source)), float(sizes["w"]), float(sizes["l"]))
        except (KeyError, ValueError):
            raise MeasureError(f"{cell}: device line without a width and length: {line}")
        found.append((line, name.lower(), model.lower(), key))
    if not found:
        raise MeasureError(f"{cell} holds no MOSFET")
    return found


def schematic_order(extracted, schematic, cell):
    """The extracted netlist with the cell's MOSFETs in the schematic's order.

    ngspice draws one threshold offset a MOSFET in the order that the
    devices are expanded, so with the same order the drawn and schematic
    twins of a seed carry the same offsets.
    """
    drawn = mosfets(extracted, cell)
    wanted = mosfets(schematic, cell)
    spare = {}
    for line, _, _, key in drawn:
        spare.setdefault(key, []).append(line)
    ordered = []
    for _, name, _, key in wanted:
        if not spare.get(key):
            raise MeasureError(f"{cell}: schematic device {name} has no drawn twin")
        ordered.append(spare[key].pop(0))
    if any(spare.values()):
        raise MeasureError(f"{cell}: drawn devices without a schematic twin")

    body = subckt_body(extracted, cell)
    lines = iter(ordered)
    moved = [next(lines) if line in {entry[0] for entry in drawn} else line for line in body]
    return extracted.replace("\n".join(body), "\n".join(moved), 1)


def device_names(netlist, instances):
    """Full ngspice names of the MOSFETs under each top-level instance."""
    cells = dict(LINE_PATH, **SWEEP_ONLY)
    names = []
    for instance in instances:
        for _, name, model, _ in mosfets(netlist, cells[instance]):
            names.append(f"m.{instance}.{name}.m{model}")
    return names


def in_group(name, members):
    """Whether a full device name falls in a group's members."""
    _, instance, device = name.split(".")[:3]
    return any(instance == owner and re.fullmatch(pattern, device) for owner, pattern in members)


def nominal_header(text):
    if text.count(MISMATCH_LINE) != 1:
        raise MeasureError("the header does not switch mismatch on exactly once")
    return text.replace(MISMATCH_LINE, ".param MC_MM_SWITCH=0")


# ------------------------------------------------------------------
# Threshold offsets
# ------------------------------------------------------------------

def read_offsets(log, names):
    """delvto of every named device from an ngspice print log."""
    values = {}
    for line in log.split("\n"):
        found = re.match(r"\s*@(\S+)\[delvto\]\s*=\s*(\S+)\s*$", line)
        if found:
            try:
                values[found[1].lower()] = float(found[2])
            except ValueError:
                raise MeasureError(f"delvto of {found[1]} is not a number: {found[2]}")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{len(missing)} devices without delvto, first {missing[0]}")
    return {name: values[name] for name in names}


def offsets(root, folder, label, header, netlist, vdd, period, names):
    sources, _, _ = front_end.sweep_sources(period, vdd, 0, vdd / 2, [0.0])
    # The operating point is not read, but batch mode voids a deck without
    # an analysis. It runs first, so its notes on stderr cannot split a
    # printed line in the log.
    control = ["op"] + [f"print @{name}[delvto]" for name in names]
    text = front_end.deck(root, "spe.sp", header, netlist, vdd, sources, "vhold", control)
    front_end.run_deck(folder, label, text, root)
    with open(os.path.join(folder, f"{label}.log")) as handle:
        return read_offsets(handle.read(), names)


def alter_lines(deck_name, values):
    """alter cards for the devices that a deck holds."""
    held = set(LINE_PATH) | (set(SWEEP_ONLY) if deck_name not in ("search", "refine") else set())
    return [f"alter @{name}[delvto] = {value:.9e}" for name, value in values.items()
            if name.split(".")[1] in held]


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def run_variant(root, folder, header, netlist, vdd, period, values):
    """zero_charge with the given delvto values set before every analysis.

    Only MOSFET offsets are set, so the kit's resistors and capacitors keep
    the mismatch that the header gives them.
    """
    plain = front_end.run_deck

    def altered(where, name, text, deck_root):
        cards = alter_lines(name, values)
        if cards:
            text = text.replace("\n.control\n", "\n.control\n" + "\n".join(cards) + "\n", 1)
        return plain(where, name, text, deck_root)

    front_end.run_deck = altered
    try:
        return front_end.zero_charge(root, folder, header, netlist, vdd, period)
    finally:
        front_end.run_deck = plain


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("drawn", help="folder of a signoff sim sample of bench spe on the extraction")
    parser.add_argument("schematic", help="folder of the same sample with --schematic")
    parser.add_argument("--variants", default="matched,nominal,only:pfd,only:pump,only:buffers,without:pfd+pump+buffers")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    root = os.getcwd()
    header_text = open(os.path.join(args.drawn, "header.spice")).read()
    found = re.search(r"fref_mhz=(\S+)", header_text)
    vdd = re.search(r"^\.param vdd=(\S+)", header_text, re.M)
    if not found or not vdd:
        raise MeasureError("the header names no frequency or vdd")
    period, vdd = 1e-6 / float(found[1]), float(vdd[1])

    os.makedirs(args.out, exist_ok=True)
    extracted = open(os.path.join(args.drawn, "cells.spice")).read()
    schematic = open(os.path.join(args.schematic, "cells.spice")).read()
    netlist = os.path.join(args.out, "matched.spice")
    with open(netlist, "w") as handle:
        handle.write(schematic_order(extracted, schematic, "pfd_dyn"))
    header = os.path.join(args.drawn, "header.spice")
    plain_header = os.path.join(args.out, "nominal.spice")
    with open(plain_header, "w") as handle:
        handle.write(nominal_header(header_text))

    every = list(LINE_PATH) + list(SWEEP_ONLY)
    names = device_names(open(netlist).read(), every)
    drawn = offsets(root, args.out, "offsets", header, netlist, vdd, period, names)
    plain = offsets(root, args.out, "offsets_nominal", plain_header, netlist, vdd, period, names)

    for variant in args.variants.split(","):
        mode, _, groups = variant.partition(":")
        chosen = {name for group in groups.split("+") if group for name in names
                  if in_group(name, GROUPS[group])}
        if mode == "matched":
            use_header, values = header, {}
        elif mode == "nominal":
            use_header, values = plain_header, {}
        elif mode == "only":
            use_header, values = plain_header, {name: drawn[name] for name in sorted(chosen)}
        elif mode == "plain":
            use_header, values = plain_header, {name: plain[name] for name in sorted(chosen)}
        elif mode == "without":
            use_header, values = header, {name: plain[name] for name in sorted(chosen)}
        else:
            raise MeasureError(f"unknown variant {variant}")
        where = os.path.join(args.out, variant.replace(":", "_").replace("+", "_"))
        result = run_variant(root, where, use_header, netlist, vdd, period, values)
        total = abs(result["zero_skew"]) + result["gap_bound"]
        print(f"{variant:32s} zero_skew_ps {result['zero_skew'] * 1e12:8.2f}"
              f"  zero_skew_buffered_ps {result['zero_skew_buffered'] * 1e12:8.2f}"
              f"  fe_gap_bound_ps {result['gap_bound'] * 1e12:6.2f}  static_error_ps {total * 1e12:7.2f}",
              flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"spe_split: {error}", file=sys.stderr)
        sys.exit(1)
