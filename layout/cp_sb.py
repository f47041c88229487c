# ------------------------------------------------------------------
# cp_sb.py   layout of the replica-biased charge pump
# ------------------------------------------------------------------
"""Draw cp_sb: cp_sb.py GDS.

Devices sit in rows with their gates horizontal. Every terminal drops a
met1 stub into the met2 track of its net in the channel beside its row,
an n row drawn upside down under its p row shares that row's channel,
and met3 columns join the tracks of one net across channels.
"""

import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuits", "cp_sb.sp")
CELL = "cp_sb"

PORTS = ["up", "dn", "vctrl", "vbn", "band0", "band1", "preset_fast",
         "preset_slow", "rail", "vdd", "vss"]
PROBES = ["vfp", "vsp", "divf"]

# ------------------------------------------------------------------
# Pitches
# ------------------------------------------------------------------
SD        = 0.29    # source or drain length, contact and spacings
STUB      = 0.26    # met1 stub width, holds a via1 with side enclosure
NARROW    = 0.17    # met1 stub width away from its contact and via
TRACK     = 0.28    # met2 track width, holds a via2
TRACK_PITCH = 0.46
SPINE     = 0.34    # met3 column width
SPINE_PITCH = 0.7
GAP_X     = 1.1     # island edge to next island, beyond W
TAP_H     = 0.41
TAP_GAP   = 0.45    # tap diffusion to device diffusion
PAIR_GAP  = 0.2     # island edge to the first track of a shared channel


# ------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------
def read_devices(path):
    devices = {}
    for line in open(path):
        line = line.split("$")[0].strip()
        if not line or line[0] != "x":
            continue
        words = line.split()
        name = words[0]
        model = next(w for w in words if w.startswith("sky130_fd_pr__"))
        nets = words[1:words.index(model)]
        params = dict(re.findall(r"(\w+)=([\d.]+)", line))
        devices[name] = {"name": name, "model": model, "nets": nets,
                         "w": float(params.get("w", 0)),
                         "l": float(params.get("l", 0))}
    return devices


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------
class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL)
        self.layers = {}
        self.axis = None        # mirror line of a flipped row

    def fy(self, y):
        return y if self.axis is None else 2 * self.axis - y

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((self.fy(y1), self.fy(y2)))
        self.cell.shapes(self.layer(spec)).insert(
            db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def text(self, spec, name, x, y):
        self.cell.shapes(self.layer(spec)).insert(
            db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))

    def write(self, path):
        for spec in list(self.layers):
            region = db.Region(self.cell.shapes(self.layer(spec)))
            if spec in (kit.MET1_LABEL, kit.MET2_LABEL):
                continue
            self.cell.shapes(self.layer(spec)).clear()
            self.cell.shapes(self.layer(spec)).insert(region.merged())
        self.layout.write(path)


def snap(value):
    return round(value / kit.GRID) * kit.GRID


def cut(canvas, spec, x, y, size):
    canvas.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ------------------------------------------------------------------
# Transistor, gate horizontal, drain at the bottom
# ------------------------------------------------------------------
class Terminal:
    def __init__(self, net, x, y):
        self.net = net
        self.x = x
        self.y = y
        self.strap = None       # x offset of a supply gate's strap
        self.driver = False     # belongs to an up or dn switch driver


def mosfet(canvas, device, x0, top, body, tap):
    """Island of width W from x0, top edge at top, body source tied up to
    the tap edge at tap. Returns the stub terminals."""
    w, length = device["w"], device["l"]
    drain, gate, source, _ = device["nets"]
    if drain == body:
        drain, source = source, drain
    bottom = top - 2 * SD - length
    gate_lo = bottom + SD
    gate_hi = gate_lo + length
    gate_y = (gate_lo + gate_hi) / 2

    canvas.box(kit.DIFF, x0, bottom, x0 + w, top)
    canvas.box(kit.POLY, x0 - kit.POLY_OVER_DIFF, gate_lo, x0 + w + 0.16, gate_hi)
    pad_h = max(length, 0.33)
    canvas.box(kit.POLY, x0 + w + 0.16, gate_y - pad_h / 2, x0 + w + 0.49, gate_y + pad_h / 2)

    # gate contact, 0.235 from the p diffusion
    gx = x0 + w + 0.325
    cut(canvas, kit.LICON, gx, gate_y, kit.CONTACT)
    canvas.box(kit.NPC, gx - 0.185, gate_y - 0.185, gx + 0.185, gate_y + 0.185)
    canvas.box(kit.LI, gx - 0.085, gate_y - 0.175, gx + 0.085, gate_y + 0.175)
    cut(canvas, kit.MCON, gx, gate_y, kit.CONTACT)
    terminals = [Terminal(gate, gx, canvas.fy(gate_y))]

    # contact rows
    count = max(1, int((w - 0.08 - 0.17) / 0.34 + 1e-9) + 1)
    span = (count - 1) * 0.34
    xs = [x0 + w / 2 - span / 2 + i * 0.34 for i in range(count)]
    s_y = top - 0.06 - 0.085
    d_y = bottom + 0.06 + 0.085
    for x in xs:
        cut(canvas, kit.LICON, x, s_y, kit.CONTACT)
        cut(canvas, kit.LICON, x, d_y, kit.CONTACT)
    canvas.box(kit.LI, xs[0] - 0.185, d_y - 0.085, xs[-1] + 0.185, d_y + 0.085)
    dx = x0 + w / 2
    cut(canvas, kit.MCON, dx, d_y, kit.CONTACT)
    terminals.append(Terminal(drain, dx, canvas.fy(d_y)))

    if source == body:
        canvas.box(kit.LI, xs[0] - 0.185, s_y - 0.085, xs[-1] + 0.185, tap + 0.1)
    else:
        sx = x0 - 0.35
        canvas.box(kit.LI, sx - 0.085, s_y - 0.085, xs[-1] + 0.185, s_y + 0.085)
        cut(canvas, kit.MCON, sx, s_y, kit.CONTACT)
        terminals.append(Terminal(source, sx, canvas.fy(s_y)))
    return terminals, bottom


def island_lvt(device):
    return device["model"].endswith("_lvt")


# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------
class Row:
    def __init__(self, kind, names, paired=False):
        self.kind = kind            # "p" or "n"
        self.names = names
        self.paired = paired        # islands stand under those of the row above
        self.pitches = None


def device_row(canvas, devices, row, x_start, top):
    """Tap strip on top, islands below. Returns terminals and the lowest edge."""
    body = "vdd" if row.kind == "p" else "vss"
    island_top = top - TAP_H - TAP_GAP
    height = max(2 * SD + devices[name]["l"] for name in row.names if name)
    x = x_start
    terminals, lowest = [], island_top
    spans, lvt_spans = [], []
    for index, name in enumerate(row.names):
        if name is None:
            x += row.pitches[index] if row.pitches else 1.0
            continue
        device = devices.pop(name)
        step = row.pitches[index] if row.pitches else device["w"] + GAP_X

        # paired islands are right-aligned, so the two gate contacts of a
        # slot stand one over the other; the pass gates keep theirs apart
        # for their straps
        aligned = row.pitches and name not in STRAPPED
        left = x + (step - GAP_X - device["w"] if aligned else 0.0)
        if name in STEERING_N:
            left = x + 0.92   # no stub of these faces a p stub of another net

        # drain edges line up along the channel, so short devices reach
        # it as directly as long ones
        drop = height - 2 * SD - device["l"]
        found, bottom = mosfet(canvas, device, left, island_top - drop, body,
                               island_top + TAP_GAP)
        island = (left, left + device["w"])
        for term in found:
            term.driver = name in DRIVERS
        # a p pass gate's strap steps right, clear of its n partner's
        if name in STRAPPED:
            for term in found:
                if term.net in SUPPLIES and term.net != body:
                    term.strap = 0.15 if row.kind == "p" else 0.0
        terminals += found
        lowest = min(lowest, bottom)
        if island_lvt(device):
            lvt_spans.append((island[0], island[1], bottom, island_top - drop))
        spans.append(island[1])
        x += step
    x_end = max(spans) + 0.6 + 0.5

    # tap strip and rail
    tap_lo = top - TAP_H
    canvas.box(kit.TAP, x_start - 0.6, tap_lo, x_end, top)
    xx = x_start - 0.45
    while xx < x_end - 0.15:
        cut(canvas, kit.LICON, xx, tap_lo + TAP_H / 2, kit.CONTACT)
        xx += 0.34
    canvas.box(kit.LI, x_start - 0.6, tap_lo + 0.04, x_end, top - 0.04)
    xx = x_start - 0.45
    while xx < x_end - 0.15:
        cut(canvas, kit.MCON, xx, tap_lo + TAP_H / 2, kit.CONTACT)
        xx += 0.7
    canvas.box(kit.MET1, x_start - 0.6, tap_lo, x_end, top)

    # implants and wells
    implant_split = island_top + TAP_GAP / 2
    device_implant = kit.PSDM if row.kind == "p" else kit.NSDM
    tap_implant = kit.NSDM if row.kind == "p" else kit.PSDM
    canvas.box(device_implant, x_start - 0.75, lowest - 0.2, x_end + 0.15, implant_split)
    canvas.box(tap_implant, x_start - 0.75, implant_split, x_end + 0.15, top + 0.125)
    if row.kind == "p":
        canvas.box(kit.NWELL, x_start - 0.8, lowest - 0.2, x_end + 0.2, top + 0.2)
    for x1, x2, y1, y2 in lvt_spans:
        canvas.box(kit.LVTN, x1 - 0.2, y1 + SD - 0.2, x2 + 0.2, y2 - SD + 0.2)
    return terminals, lowest, x_end, canvas.fy((tap_lo + top) / 2)


# ------------------------------------------------------------------
# Poly resistors, vertical, contact heads at both ends
# ------------------------------------------------------------------
HEAD = 2.08
RES_PITCH = 1.1


def resistor(canvas, x0, bottom, width, length, xhigh):
    """Body from bottom to bottom + length. Returns head centres (low, high)."""
    top = bottom + length
    canvas.box(kit.POLY, x0, bottom - HEAD, x0 + width, top + HEAD)
    canvas.box(kit.POLY_RES, x0, bottom, x0 + width, top)
    xc = x0 + width / 2
    for y1, y2 in ((bottom - 2.0, bottom), (top, top + 2.0)):
        canvas.box(kit.LICON, xc - 0.095, y1, xc + 0.095, y2)
    canvas.box(kit.LI, x0, bottom - HEAD, x0 + width, bottom + 0.08)
    canvas.box(kit.LI, x0, top - 0.08, x0 + width, top + HEAD)
    return (xc, bottom - HEAD + 0.2), (xc, top + HEAD - 0.2)


def resistor_chain(canvas, x_start, bottom, width, length, count, xhigh):
    """A serpentine of count units. Node k sits at the bottom for even k."""
    heads = []
    x = x_start
    for _ in range(count):
        heads.append(resistor(canvas, x, bottom, width, length, xhigh))
        x += RES_PITCH
    top = bottom + length
    for k in range(1, count):
        left = x_start + (k - 1) * RES_PITCH
        if k % 2 == 0:
            canvas.box(kit.LI, left, bottom - HEAD, left + RES_PITCH + width, bottom - HEAD + 0.5)
        else:
            canvas.box(kit.LI, left, top + HEAD - 0.5, left + RES_PITCH + width, top + HEAD)
    x_end = x - RES_PITCH + width
    marker = kit.URPM if xhigh else kit.RPM
    canvas.box(marker, x_start - 0.3, bottom - HEAD - 0.2, x_end + 0.3, top + HEAD + 0.2)
    canvas.box(kit.PSDM, x_start - 0.11, bottom - HEAD - 0.11, x_end + 0.11, top + HEAD + 0.11)
    canvas.box(kit.NPC, x_start - 0.095, bottom - HEAD - 0.095, x_end + 0.095, top + HEAD + 0.095)
    return heads, x_end


def node_terminal(canvas, heads, k, net):
    """Stub terminal of chain node k (0 .. len(heads))."""
    unit = k if k > 0 else 1
    low, high = heads[unit - 1]
    xc, y = low if k % 2 == 0 else high
    cut(canvas, kit.MCON, xc, y, kit.CONTACT)
    return Terminal(net, xc, y)


# ------------------------------------------------------------------
# Channels, met2 tracks and met3 columns
# ------------------------------------------------------------------
class Landing:
    """A met2 track, or a met1 rail reached through a via1, on one net."""

    def __init__(self, net, y, xs, rail=None):
        self.net = net
        self.y = y
        self.xs = list(xs)
        self.rail = rail        # (x_lo, x_hi) of a met1 rail


SUPPLIES = {"vdd", "vss"}

# The pass gates' gates go straight up to the opposite rail in met3, so
# the drivers' channel carries no supply track.
STRAPPED = {"xpub0", "xnub0", "xpdb0", "xndb0"}


def strap(canvas, term, rail_y):
    """Take a supply gate across the channel to the other row's rail."""
    x = term.x + term.strap
    canvas.box(kit.MET1, min(term.x - 0.145, x - 0.16), term.y - 0.16,
               max(term.x + 0.145, x + 0.16), term.y + 0.16)
    via_stack(canvas, x, term.y, True)
    canvas.box(kit.MET3, x - SPINE / 2, min(term.y, rail_y) - 0.2,
               x + SPINE / 2, max(term.y, rail_y) + 0.2)
    via_stack(canvas, x, rail_y, True)
    return (x, min(term.y, rail_y) - 0.2, max(term.y, rail_y) + 0.2)


class NoColumn(Exception):
    """A net whose tracks leave no common place for its column."""


def reach(span, centre):
    """Distance of a span's far end from the channel's centre; solo tracks last."""
    if span is None:
        return (0, 0.0)
    return (1, round(max(centre - span[0], span[1] - centre), 2))


def plan_tracks(above, below, solo=()):
    """Pack the nets of a channel into track rows, top row first.

    Nets whose stubs lie apart share a row. A stub from the row above ends
    on its track and a stub from the row below rises to its own, so where
    two of different nets stand within a stub pitch, the upper one's track
    must lie above the lower one's.
    """
    nets, spans = [], {}
    for term in above + below:
        if term.net not in nets:
            nets.append(term.net)
        lo, hi = spans.get(term.net, (term.x, term.x))
        spans[term.net] = (min(lo, term.x), max(hi, term.x))
    for net in sorted(solo):
        if net in nets or net == "vdum":
            if net not in nets:
                nets.append(net)
            spans[net] = None
    over = {net: set() for net in nets}
    for upper in above:
        for lower in below:
            if upper.net != lower.net and abs(upper.x - lower.x) < STUB + 0.15:
                over[lower.net].add(upper.net)

    # a driver's own nets go first, in the same order in either driver, so
    # the up and dn copies get the same track rows; then the outermost
    # spans from both ends
    xs = [term.x for term in above + below]
    centre = (min(xs) + max(xs)) / 2 if xs else 0.0
    own = {term.net for term in above + below if term.driver}
    own -= {term.net for term in above + below if not term.driver}
    origin = max([term.x for term in above + below if term.driver], default=0.0)

    def order(net):
        if net in own and spans[net] is not None:
            return (0, round(origin - spans[net][1], 2), 0)
        first, distance = reach(spans[net], centre)
        return (1, -first, -distance)

    rows, plan = [], {}
    while len(plan) < len(nets):
        ready = [net for net in nets if net not in plan and over[net] <= set(plan)]
        if not ready:
            raise SystemExit("cp_sb.py: crossing stubs in a shared channel: "
                             + " ".join(net for net in nets if net not in plan))
        net = min(ready, key=order)
        first = max([plan[other] + 1 for other in over[net]], default=0)
        index = first
        while spans[net] is not None and index < len(rows) and any(
                spans[other] is None or not (spans[net][1] + 0.9 < spans[other][0]
                                             or spans[other][1] + 0.9 < spans[net][0])
                for other in rows[index]):
            index += 1
        if spans[net] is None:
            index = max(first, len(rows))
        while index >= len(rows):
            rows.append([])
        rows[index].append(net)
        plan[net] = index
    return plan, rows, spans


def channel(canvas, terminals, top, plan):
    """Draw the stubs of a channel; tracks are drawn once columns are placed."""
    rank, rows, _ = plan
    tracks = {}
    for net, index in rank.items():
        y = top - TRACK / 2 - index * TRACK_PITCH
        tracks[net] = Landing(net, y, [])
    for term in terminals:
        track = tracks[term.net]

        # narrow stub between the contact pad and the via pad
        canvas.box(kit.MET1, term.x - STUB / 2, term.y - 0.145, term.x + STUB / 2, term.y + 0.145)
        canvas.box(kit.MET1, term.x - STUB / 2, track.y - 0.16, term.x + STUB / 2, track.y + 0.16)
        canvas.box(kit.MET1, term.x - NARROW / 2, min(term.y, track.y),
                   term.x + NARROW / 2, max(term.y, track.y))

        # stubs of one net from above and below that nearly meet share a via
        near = [x for x in track.xs if abs(x - term.x) < 0.45]
        if near:
            canvas.box(kit.MET1, min(near + [term.x]) - STUB / 2, track.y - 0.16,
                       max(near + [term.x]) + STUB / 2, track.y + 0.16)
        else:
            cut(canvas, kit.VIA1, term.x, track.y, kit.VIA1_SIZE)
        track.xs.append(term.x)
    return tracks, top - len(rows) * TRACK_PITCH + (TRACK_PITCH - TRACK)


def via_stack(canvas, x, y, from_met1):
    if from_met1:
        cut(canvas, kit.VIA1, x, y, kit.VIA1_SIZE)
        canvas.box(kit.MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    cut(canvas, kit.VIA2, x, y, kit.VIA2_SIZE)


def clash(landing, x, landings):
    """Would the track, grown to a column at x, reach another track of its row?"""
    lo, hi = min(landing.xs + [x]) - 0.3, max(landing.xs + [x]) + 0.3
    for other in landings:
        if (other is landing or other.rail is not None or not other.xs
                or abs(other.y - landing.y) > 0.01):
            continue
        if lo < max(other.xs) + 0.3 + kit.MET2_SPACE and min(other.xs) - 0.3 - kit.MET2_SPACE < hi:
            return True
    return False


def columns(canvas, landings, x_lo, x_hi, keepout, straps):
    """Join the landings of each net with one met3 column, near their stubs."""
    by_net = {}
    for landing in landings:
        by_net.setdefault(landing.net, []).append(landing)
    used = list(straps)
    order = sorted(by_net.items(), key=lambda item: -(max(l.y for l in item[1]) - min(l.y for l in item[1])))
    for net, points in order:
        if len(points) < 2:
            continue
        ys = [p.y for p in points]
        y_lo, y_hi = min(ys) - 0.2, max(ys) + 0.2
        xs = sorted(x for p in points for x in p.xs)
        lo = max([x_lo] + [p.rail[0] for p in points if p.rail])
        hi = min([x_hi] + [p.rail[1] for p in points if p.rail])
        centre = xs[len(xs) // 2] if xs else (lo + hi) / 2
        stubs = [x for p in points for x in p.xs]
        found = None
        for step in range(int(2 * (x_hi - x_lo) / 0.1) + 2):
            x = snap(centre + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
            if not lo <= x <= hi:
                continue
            if any(abs(x - ux) < SPINE_PITCH - 1e-6 and y_lo < uy2 + 0.5 and uy1 - 0.5 < y_hi
                   for ux, uy1, uy2 in used):
                continue
            if any(abs(x - sx) < 0.4 for sx in stubs):
                continue
            if any(kx1 - 1.4 < x < kx2 + 1.4 and y_lo < ky2 + 1.4 and ky1 - 1.4 < y_hi
                   for kx1, ky1, kx2, ky2 in keepout):
                continue
            if any(clash(p, x, landings) for p in points if p.rail is None):
                continue
            found = x
            break
        if found is None:
            raise NoColumn(net)
        used.append((found, y_lo, y_hi))
        canvas.box(kit.MET3, found - SPINE / 2, y_lo, found + SPINE / 2, y_hi)
        for p in points:
            via_stack(canvas, found, p.y, p.rail is not None)
            if p.rail is None:
                p.xs.append(found)


def draw_tracks(canvas, landings):
    """Narrow met2 tracks, full width only at their vias."""
    for landing in landings:
        if landing.rail is None:
            x1, x2 = min(landing.xs) - 0.3, max(landing.xs) + 0.3
            canvas.box(kit.MET2, x1, landing.y - kit.MET2_WIDTH / 2, x2, landing.y + kit.MET2_WIDTH / 2)
            for x in landing.xs:
                canvas.box(kit.MET2, max(x1, x - 0.3), landing.y - TRACK / 2,
                           min(x2, x + 0.3), landing.y + TRACK / 2)


# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
def units(prefix, first, last):
    return [f"{prefix}{i:02d}" for i in range(first, last + 1)]


def pairs(first, last, copy_first=False):
    names = []
    for i in range(first, last + 1):
        pair = [f"xps{i:02d}", f"xpc{i:02d}"]
        names += pair[::-1] if copy_first else pair
    return names


UP_P = ["xpg7", "xpg2", "xpg1", "xpua1", "xpub0", "xpua2", "xpub2", "xpuk1", "xpuk2",
        "xput", "xpuc", "xpul", "xpucl"]
UP_N = ["xng7", "xng2", "xng1", "xnua1", "xnub0", "xnua2", "xnub2", "xnuk1", "xnuk2",
        "xnut", "xnuc", "xnsm", "xnsd"]
DN_P = ["xpg8", "xpg5", "xpg4", "xpdn1", "xpdb0", "xpdn2", "xpdb2", "xpdk1", "xpdk2",
        "xpdt", "xpdc", "xpsd", "xpsm"]
DN_N = ["xng8", "xng5", "xng4", "xndn1", "xndb0", "xndn2", "xndb2", "xndk1", "xndk2",
        "xndt", "xndc", "xndl", "xndcl"]

DRIVERS = set(UP_P + UP_N + DN_P + DN_N)
STEERING_N = {"xnsm", "xnsd", "xndl", "xndcl"}
FOLLOWER_P = ["xpoa", "xpob", None, None, None, None]
FOLLOWER_N = ["xnoa", "xnob", "xnot", "xnsk0", "xnsk1", "xnref"]
FAST_P = ["xpcp", "xpft", "xpfa", "xpfb", "xpfi", "xpfo"]
FAST_N = ["xncb", "xncp", "xnfa", "xnfb", "xnfi", "xnfo"]
SLOW_P = [None, None, "xprl1", "xprl2", None, "xpsa", "xpsb", "xpsi"]
SLOW_N = [None, None, "xnrl1", "xnrl2", "xnst", "xnsa", "xnsb", "xnsi"]

ROWS = [
    # the up driver from its gate to its steering switches, then the
    # follower and sink mirror; the gates stand over the fast comparator's
    # output, so fast_ok drops straight down
    Row("p", [None] * 8 + UP_P + [None] + FOLLOWER_P),
    Row("n", [None] * 8 + UP_N + [None] + FOLLOWER_N, paired=True),
    # the dn driver, a copy of the up one standing under it
    Row("p", [None] * 8 + DN_P),
    Row("n", [None] * 8 + DN_N, paired=True),
    # clamp comparators and rail gate, band decode, preset switches and
    # the preset nor
    Row("p", FAST_P + [None] + SLOW_P + [None]
        + ["xpda1", "xpda2", "xpdb", "xpdc1", "xpdc2", "xpia", "xpib", "xpic", None,
           "xppfi", "xppf", "xppsi", "xpps", None, "xpfr1", "xpfr2"]),
    Row("n", FAST_N + [None] + SLOW_N + [None]
        + ["xnda1", "xnda2", "xndb", "xndc1", "xndc2", "xnia", "xnib", "xnic", None,
           "xnpfi", "xnpf", "xnpsi", "xnps", None, "xnfr1", "xnfr2"], paired=True),
    # pfet units, source and copy legs interleaved, group switches at the ends
    Row("p", ["xws0", "xwc0", "xwsa", "xwca"] + units("xpu", 1, 4) + pairs(1, 7)
        + units("xpu", 5, 6)),
    Row("p", units("xpu", 7, 8) + pairs(8, 15, copy_first=True) + units("xpu", 9, 13)
        + ["xwsb", "xwcb", "xwsc", "xwcc"]),
]

DIVIDER_NODES = {0: "vss", 14: "divf", 15: "vfp", 23: "vsp", 24: "divs", 40: "vdd"}


def pitch(devices, name):
    return 1.0 if name is None else devices[name]["w"] + GAP_X


def pair_rows(devices, rows):
    """Give a paired row and the row above it the same slot pitches."""
    for upper, lower in zip(rows, rows[1:]):
        if lower.paired:
            if len(upper.names) != len(lower.names):
                raise SystemExit("cp_sb.py: paired rows differ in length")
            pitches = [max(pitch(devices, a), pitch(devices, b))
                       for a, b in zip(upper.names, lower.names)]
            upper.pitches = lower.pitches = pitches


def row_width(devices, row):
    if row.pitches:
        return sum(row.pitches) - GAP_X + 1.2
    return sum(pitch(devices, name) for name in row.names) - GAP_X + 1.2


def capacitor(canvas, x0, y0, size, vss_track, vdum_track):
    """MIM unit with its plates taken down to the vss and vdum tracks."""
    plate = kit.MET3_CAPM_ENC + 0.06
    canvas.box(kit.CAPM, x0, y0, x0 + size, y0 + size)
    canvas.box(kit.MET3, x0 - plate, y0 - plate, x0 + size + plate, y0 + size + plate)
    canvas.box(kit.MET4, x0 + 0.2, y0 + 0.2, x0 + size - 0.2, y0 + size - 0.2)
    y = y0 + 0.6
    while y < y0 + size - 0.5:
        x = x0 + 0.6
        while x < x0 + size - 0.5:
            cut(canvas, kit.VIA3, x, y, kit.VIA3_SIZE)
            x += 0.8
        y += 0.8

    # bottom plate leg to vss
    leg_x = x0 + 1.0
    vss_track.xs.append(leg_x)
    vss_y = vss_track.y
    canvas.box(kit.MET3, leg_x - SPINE / 2, vss_y - 0.2, leg_x + SPINE / 2, y0)
    via_stack(canvas, leg_x, vss_y, False)

    # top plate over met4 to a met3 leg beside the plate
    top_x = x0 + size + plate + 1.4
    vdum_track.xs.append(top_x)
    vdum_y = vdum_track.y
    canvas.box(kit.MET4, x0 + size - 1.0, y0 + 1.0, top_x + 0.3, y0 + 2.0)
    cut(canvas, kit.VIA3, top_x, y0 + 1.5, kit.VIA3_SIZE)
    canvas.box(kit.MET3, top_x - SPINE / 2, vdum_y - 0.2, top_x + SPINE / 2, y0 + 1.5 + 0.3)
    via_stack(canvas, top_x, vdum_y, False)
    return (x0 - plate, min(vss_y, vdum_y), top_x + SPINE, y0 + size + plate)


def draw(solo):
    devices = read_devices(SCHEMATIC)
    pair_rows(devices, ROWS)
    widths = [row_width(devices, row) for row in ROWS]
    res_units = 40 * RES_PITCH + 1.6 + 10 * RES_PITCH
    x_hi = max(max(widths), res_units) + 0.6

    canvas = Canvas()
    landings = []
    straps = []

    # device rows; a paired n row is drawn upside down under its p row,
    # and the two share the channel between them
    top = 0.0
    index = 0
    while index < len(ROWS):
        row = ROWS[index]
        terminals, lowest, x_end, rail_y = device_row(canvas, devices, row, 0.0, top)
        net = "vdd" if row.kind == "p" else "vss"
        landings.append(Landing(net, rail_y, [], rail=(0.0, x_end - 0.3)))
        lower = ROWS[index + 1] if index + 1 < len(ROWS) else None
        if lower is None or not lower.paired:
            plan = plan_tracks(terminals, [], solo=solo)
            tracks, ch_bottom = channel(canvas, terminals, lowest - 0.45, plan)
            landings += tracks.values()
            top = ch_bottom - 0.55
            index += 1
            continue

        # dry run for the nets of the lower row, then the shared channel
        dry = Canvas()
        found, low_lower, _, _ = device_row(dry, dict(devices), lower, 0.0, 0.0)
        upper_straps = [t for t in terminals if t.strap is not None]
        terminals = [t for t in terminals if t.strap is None]
        found = [t for t in found if t.strap is None]
        # a driver's channel packs every net, and a net short of a column
        # gets its own row in the other channels instead
        drivers = any(t.driver for t in terminals + found)
        plan = plan_tracks(terminals, found, solo=SUPPLIES if drivers else solo)
        ch_bottom = lowest - PAIR_GAP - len(plan[1]) * TRACK_PITCH + (TRACK_PITCH - TRACK)
        canvas.axis = (ch_bottom - PAIR_GAP + low_lower) / 2
        upper_rail = rail_y
        below, _, x_end, rail_y = device_row(canvas, devices, lower, 0.0, 0.0)
        canvas.axis = None
        landings.append(Landing("vss", rail_y, [], rail=(0.0, x_end - 0.3)))
        straps += [strap(canvas, t, rail_y) for t in upper_straps]
        straps += [strap(canvas, t, upper_rail) for t in below if t.strap is not None]
        below = [t for t in below if t.strap is None]
        tracks, _ = channel(canvas, terminals + below, lowest - PAIR_GAP, plan)
        landings += tracks.values()
        top = 2 * ((ch_bottom - PAIR_GAP + low_lower) / 2) - 0.55
        index += 2

    # divider and comparator bias resistor
    longest = max(1.0, devices["xrcb"]["l"] / 10)
    res_bottom = top - 0.9 - HEAD - longest
    heads, div_end = resistor_chain(canvas, 0.0, res_bottom, 0.69, 1.0, 40, False)
    terminals = [node_terminal(canvas, heads, k, net) for k, net in DIVIDER_NODES.items()]
    rcb_start = div_end + 1.6
    segment = devices["xrcb"]["l"] / 10
    rcb_heads, rcb_end = resistor_chain(canvas, rcb_start, res_bottom, 0.35, segment, 10, True)
    terminals.append(node_terminal(canvas, rcb_heads, 0, "vdd"))
    terminals.append(node_terminal(canvas, rcb_heads, 10, "cbn"))
    # every net of the divider gets a track row of its own, so columns can
    # land anywhere along it
    plan = plan_tracks(terminals, [], solo=solo | {"vdum"} | {t.net for t in terminals})
    tracks, ch_bottom = channel(canvas, terminals, res_bottom - HEAD - 0.5, plan)
    landings += tracks.values()

    # loop capacitor of the dummy node over the divider
    keepout = [capacitor(canvas, 20.0, res_bottom - HEAD, 10.0, tracks["vss"], tracks["vdum"])]
    columns(canvas, landings, 0.3, x_hi - 0.3, keepout, straps)
    draw_tracks(canvas, landings)

    # labels on the lowest track of each port and probed net
    for net in PORTS + PROBES:
        found = [l for l in landings if l.net == net and l.rail is None]
        if not found:
            raise SystemExit(f"cp_sb.py: net {net} not drawn")
        track = min(found, key=lambda l: l.y)
        x = min(track.xs) - 0.3
        canvas.box(kit.MET2_PIN, x, track.y - 0.1, x + 0.3, track.y + 0.1)
        canvas.text(kit.MET2_LABEL, net, x + 0.15, track.y)

    for name in [f"xr{k:02d}" for k in range(1, 41)] + ["xrcb", "xcdum"]:
        devices.pop(name)
    if devices:
        raise SystemExit("cp_sb.py: not placed: " + " ".join(sorted(devices)))
    canvas.box(kit.BOUNDARY, -1.0, ch_bottom - 0.5, x_hi + 0.5, 0.5)
    print("row widths", " ".join(f"{w:.1f}" for w in widths),
          f"size {x_hi + 1.5:.1f} x {1.0 - ch_bottom:.1f}")
    return canvas


def main(path):
    # a net that finds no column gets a track of its own in every channel
    solo = set(SUPPLIES)
    while True:
        try:
            canvas = draw(solo)
            break
        except NoColumn as error:
            if str(error) in solo:
                raise SystemExit(f"cp_sb.py: no column for {error}")
            solo.add(str(error))
    canvas.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cp_sb.py GDS")
    main(sys.argv[1])
