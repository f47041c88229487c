#!/usr/bin/env python3
# ------------------------------------------------------------------
# node_caps.py   wire capacitance of cp_sb's up and dn driver twins
# ------------------------------------------------------------------

import argparse
import re
import sys

# Each up-side driver node and its dn-side twin
TWINS = [("up", "dn"), ("ui", "di"), ("ua1", "da1"), ("ub1", "db1"),
         ("up_t", "dn_t"), ("up_c", "dn_c")]

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.lower())
    if not match:
        raise NetlistError(f"not a capacitance: {text}")
    number, unit = float(match.group(1)), match.group(2)
    if unit.startswith("meg"):
        return number * 1e6
    if unit and unit[0] in SUFFIX:
        return number * SUFFIX[unit[0]]
    return number


def net_caps(text):
    """Sum of every capacitor on each net, in farads."""
    caps = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c") or len(words) < 4:
            continue
        farads = value(words[3])
        for net in {words[1].lower(), words[2].lower()}:
            caps[net] = caps.get(net, 0.0) + farads
    return caps


def compare(caps, twins, tolerance):
    """(up net, dn net, up fF, dn fF, difference over the larger) per pair."""
    rows = []
    for up, dn in twins:
        for net in (up, dn):
            if net not in caps:
                raise NetlistError(f"no capacitor on net {net}")
        a, b = caps[up] * 1e15, caps[dn] * 1e15
        rows.append((up, dn, a, b, abs(a - b) / max(a, b)))
    return rows, all(row[4] <= tolerance for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="node_caps.py")
    parser.add_argument("netlist", help="extracted netlist, for example build/extracted/cp_sb.spice")
    parser.add_argument("--tolerance", type=float, default=0.10)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            rows, within = compare(net_caps(handle.read()), TWINS, args.tolerance)
    except (OSError, NetlistError) as error:
        print(f"node_caps.py: {error}", file=sys.stderr)
        return 2
    print(f"{'up':6s} {'dn':6s} {'up_fF':>8s} {'dn_fF':>8s} {'diff':>6s}")
    for up, dn, a, b, diff in rows:
        print(f"{up:6s} {dn:6s} {a:8.3f} {b:8.3f} {100 * diff:5.1f}%")
    print(f"twins_within_{round(100 * args.tolerance)}pct = {'yes' if within else 'no'}")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
