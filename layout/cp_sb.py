# ------------------------------------------------------------------
# cp_sb.py   hand-placed layout of the charge pump
# ------------------------------------------------------------------
"""Draw cp_sb into a GDS: cp_sb.py OUT.gds"""

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CELL = "cp_sb"

# ------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------
TAP_H      = 0.41
RAIL_H     = 0.48
TAP_DIFF   = 0.27      # tap to diffusion
PAD_OFF    = 0.35      # diffusion edge to gate pad centre
PAD_H      = 0.33
TRACK      = 0.46      # met1 track pitch
TRACK_OFF  = 0.45      # pad row to the nearest track
END        = 0.145     # contact centre to diffusion end
STUB       = 0.145     # li beyond a landing's centre
M3         = 0.33


def snap(value):
    return int(round(value / kit.GRID)) * int(round(kit.GRID * 1000))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.shapes = {}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.shapes.setdefault(layer, db.Region()).insert(box)

    def centred(self, layer, x, y, width, height):
        x, y = round(x / kit.GRID) * kit.GRID, round(y / kit.GRID) * kit.GRID
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, net, layer, pin, text, x, y):
        self.centred(pin, x, y, 0.14, 0.14)
        index = self.layout.layer(*text)
        self.top.shapes(index).insert(db.Text(net, db.Trans(snap(x), snap(y))))

    def write(self, path):
        # boundary around everything drawn
        extent = db.Box()
        for region in self.shapes.values():
            extent += region.bbox()
        self.shapes[kit.BOUNDARY] = db.Region(extent)
        for layer, region in self.shapes.items():
            if layer in (kit.LVTN, kit.NWELL):
                region = region.sized(snap(0.2)).sized(-snap(0.2))
            self.top.shapes(self.layout.layer(*layer)).insert(region.merged())
        self.layout.write(path)


def mcon(draw, x, y):
    draw.centred(kit.MCON, x, y, kit.CONTACT, kit.CONTACT)
    draw.centred(kit.MET1, x, y, 0.29, 0.29)


def via1(draw, x, y):
    draw.centred(kit.MET1, x, y, 0.26, 0.32)
    draw.centred(kit.VIA1, x, y, kit.VIA1_SIZE, kit.VIA1_SIZE)
    draw.centred(kit.MET2, x, y, 0.32, 0.26)


def via2(draw, x, y):
    draw.centred(kit.MET2, x, y, 0.37, 0.28)
    draw.centred(kit.VIA2, x, y, kit.VIA2_SIZE, kit.VIA2_SIZE)
    draw.centred(kit.MET3, x, y, M3, M3)


# ------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------
# A strip is an n row and a p row facing each other across a channel
# of met1 tracks, with the vss tap below the n row and the vdd tap
# above the p row. A flipped strip is drawn upside down about its
# origin, so strips share their rails in pairs.

class Dev:
    def __init__(self, gate, w, l=0.15, lvt=False):
        self.gate, self.w, self.l, self.lvt = gate, w, l, lvt


def P(gate, w, l=0.15, lvt=False):
    return Dev(gate, w, l, lvt)


N = P


def reach(length):
    """Gate edge to contact centre; clears the gate pad's li."""
    return max(0.14, 0.35 - length / 2)


def gap_need(left, right, gap):
    if gap is None:
        return 0.0
    if isinstance(gap, tuple):
        # wide enough for a contact of the other row midway
        return reach(left.l) + 0.7 + reach(right.l)
    if left and right:
        step = 0.26 + 0.1 if left.w != right.w else 0.0
        return max(reach(left.l) + reach(right.l), step)
    # the empty column next to an end contact may carry a rail's li
    side = left or right
    return reach(side.l) + 0.275


class Strip:
    def __init__(self, name, x0, y0, columns, pgaps, ngaps, tracks,
                 flip=False, pmax=None, nmax=None, local=(), anchors=None, count=None):
        self.name = name
        self.x0, self.y0, self.sign = x0, y0, -1 if flip else 1
        self.columns = columns          # (p device or None, n device or None)
        self.gaps = {"p": pgaps, "n": ngaps}
        self.tracks = tracks
        self.local = set(local)
        self.pmax = pmax or max([c[0].w for c in columns if c[0]] + [0.42])
        self.nmax = nmax or max([c[1].w for c in columns if c[1]] + [0.42])
        self.anchors = anchors or {}
        count = count or (max(tracks.values()) + 1 if tracks else 1)
        self.y_n = TAP_H / 2 + TAP_DIFF + self.nmax
        self.y_track = [self.y_n + PAD_OFF + TRACK_OFF + TRACK * k for k in range(count)]
        self.y_p = self.y_track[-1] + TRACK_OFF + PAD_OFF
        self.y_vdd = self.y_p + self.pmax + TAP_DIFF + TAP_H / 2
        self.place()

    def y(self, local):
        return self.y0 + self.sign * local

    def span(self, y0, y1):
        a, b = self.y(y0), self.y(y1)
        return min(a, b), max(a, b)

    def place(self):
        centres, x = [], self.x0
        for index, (pdev, ndev) in enumerate(self.columns):
            need = 0.0
            for row, pick in (("p", 0), ("n", 1)):
                left = self.columns[index - 1][pick] if index else None
                need = max(need, gap_need(left, self.columns[index][pick], self.gaps[row][index]))
            if index:
                prev = self.columns[index - 1]
                width_prev = max(d.l for d in prev if d)
                width_here = max(d.l for d in self.columns[index] if d)
                pad_prev = max(max(d.l, 0.27) for d in prev if d)
                pad_here = max(max(d.l, 0.27) for d in self.columns[index] if d)
                need = max(need, (pad_prev + pad_here) / 2 + 0.21 - (width_prev + width_here) / 2)
            width = max(d.l for d in (pdev, ndev) if d)
            x += need
            if index in self.anchors:
                # matched groups of two strips share their column centres
                anchor = self.anchors[index] - width / 2
                if anchor < x - 1e-6:
                    raise SystemExit(f"cp_sb.py: {self.name}: column {index} is past its anchor")
                x = anchor
            centres.append(round((x + width / 2) / kit.GRID) * kit.GRID)
            x = centres[-1] - width / 2
            x += width
        last = self.columns[-1]
        need = max(gap_need(last[0], None, self.gaps["p"][-1]),
                   gap_need(last[1], None, self.gaps["n"][-1]))
        self.centres = centres
        self.x1 = x + need

    # contacts of one row: (net, x, left column, right column)
    def contacts(self, row):
        pick = 0 if row == "p" else 1
        found = []
        snapped = []
        for index, gap in enumerate(self.gaps[row]):
            left = index - 1 if index > 0 and self.columns[index - 1][pick] else None
            right = index if index < len(self.columns) and self.columns[index][pick] else None
            if gap is None:
                continue
            if isinstance(gap, tuple):
                dl = self.columns[left][pick]
                dr = self.columns[right][pick]
                found.append((gap[0], self.centres[left] + dl.l / 2 + reach(dl.l), left, left))
                found.append((gap[1], self.centres[right] - dr.l / 2 - reach(dr.l), right, right))
            elif left is not None and right is not None:
                xl = self.centres[left] + self.columns[left][pick].l / 2
                xr = self.centres[right] - self.columns[right][pick].l / 2
                x = max((xl + xr) / 2, xl + reach(self.columns[left][pick].l))
                found.append((gap, min(x, xr - reach(self.columns[right][pick].l)), left, right))
            elif left is not None:
                dl = self.columns[left][pick]
                found.append((gap, self.centres[left] + dl.l / 2 + reach(dl.l), left, left))
            else:
                dr = self.columns[right][pick]
                found.append((gap, self.centres[right] - dr.l / 2 - reach(dr.l), right, right))
        for net, x, left, right in found:
            snapped.append((net, round(x / kit.GRID) * kit.GRID, left, right))
        return snapped

    def diff_span(self, row, w):
        if row == "p":
            return self.y_p, self.y_p + w
        return self.y_n - w, self.y_n

    def draw(self, draw, landings):
        for row, pick in (("p", 0), ("n", 1)):
            self.draw_row(draw, row, pick, landings)
        self.draw_rails(draw)

    def draw_row(self, draw, row, pick, landings):
        sites = self.contacts(row)
        reach_x = {}
        for net, x, left, right in sites:
            for column in (left, right):
                reach_x.setdefault(column, []).append(x)

        # diffusion, gates and pads
        for index, pair in enumerate(self.columns):
            dev = pair[pick]
            if dev is None:
                continue
            xc = self.centres[index]
            xs = reach_x.get(index, [])
            lo = min([x for x in xs if x < xc], default=xc - dev.l / 2) - 0.0
            hi = max([x for x in xs if x > xc], default=xc + dev.l / 2)
            gap_l = self.gaps[row][index]
            gap_r = self.gaps[row][index + 1]
            shared_l = isinstance(gap_l, str) and index > 0 and self.columns[index - 1][pick]
            shared_r = isinstance(gap_r, str) and index + 1 < len(self.columns) and self.columns[index + 1][pick]
            lo = lo if shared_l else lo - END
            hi = hi if shared_r else hi + END
            # a wider device keeps 0.26 of diffusion past its gate
            if shared_l and self.columns[index - 1][pick].w < dev.w:
                lo = min(lo, xc - dev.l / 2 - 0.26)
            if shared_r and self.columns[index + 1][pick].w < dev.w:
                hi = max(hi, xc + dev.l / 2 + 0.26)
            y0, y1 = self.diff_span(row, dev.w)
            draw.rect(kit.DIFF, lo, *self.span(y0, y1)[:1], hi, self.span(y0, y1)[1])
            if row == "p":
                py0, py1, pad = y0 - PAD_OFF - PAD_H / 2, y1 + kit.POLY_OVER_DIFF, y0 - PAD_OFF
            else:
                py0, py1, pad = y0 - kit.POLY_OVER_DIFF, y1 + PAD_OFF + PAD_H / 2, y1 + PAD_OFF
            a, b = self.span(py0, py1)
            draw.rect(kit.POLY, xc - dev.l / 2, a, xc + dev.l / 2, b)
            width = max(dev.l, 0.27)
            draw.centred(kit.POLY, xc, self.y(pad), width, PAD_H)
            draw.centred(kit.LICON, xc, self.y(pad), kit.CONTACT, kit.CONTACT)
            draw.centred(kit.LI, xc, self.y(pad), kit.LI_WIDTH, PAD_H)
            self.stub(draw, landings, row, dev.gate, xc, pad, pad)
            if dev.lvt:
                a, b = self.span(y0 - 0.18, y1 + 0.18)
                draw.rect(kit.LVTN, xc - dev.l / 2 - 0.18, a, xc + dev.l / 2 + 0.18, b)

        # source and drain contacts
        for net, x, left, right in sites:
            w = min(self.columns[c][pick].w for c in (left, right))
            y0, y1 = self.diff_span(row, w)
            count = int((w - 2 * 0.06 - kit.CONTACT) / (2 * kit.CONTACT) + 1e-9) + 1
            first = (y0 + y1) / 2 - (count - 1) * kit.CONTACT
            for step in range(count):
                draw.centred(kit.LICON, x, self.y(first + 2 * kit.CONTACT * step), kit.CONTACT, kit.CONTACT)
            bottom = first - kit.CONTACT / 2 - 0.08
            top = first + 2 * kit.CONTACT * (count - 1) + kit.CONTACT / 2 + 0.08
            a, b = self.span(bottom, top)
            draw.rect(kit.LI, x - kit.LI_WIDTH / 2, a, x + kit.LI_WIDTH / 2, b)
            edge = top if row == "n" else bottom
            self.stub(draw, landings, row, net, x, edge, (bottom + top) / 2)

    def stub(self, draw, landings, row, net, x, edge, middle):
        """li from a contact or pad to its rail or its track."""
        rail = {"p": "vdd", "n": "vss"}[row]
        if net in ("vdd", "vss") and net not in self.tracks:
            # straight to the rail; the other row has no device here
            y_rail = self.y_vdd if net == "vdd" else 0.0
            a, b = self.span(middle, y_rail)
            draw.rect(kit.LI, x - kit.LI_WIDTH / 2, a, x + kit.LI_WIDTH / 2, b)
            return
        if net in self.local:
            return
        if net == rail:
            y_rail = self.y_vdd if row == "p" else 0.0
            a, b = self.span(middle, y_rail)
            draw.rect(kit.LI, x - kit.LI_WIDTH / 2, a, x + kit.LI_WIDTH / 2, b)
        if net not in self.tracks:
            if os.environ.get("CP_SB_SPANS"):
                print(f"untracked {self.name:6s} {row} {net:10s} {x:7.2f}")
                return
            raise SystemExit(f"cp_sb.py: {self.name}: no track for {net}")
        y_track = self.y_track[self.tracks[net]]
        lo, hi = sorted((edge, y_track + (STUB if row == "n" else -STUB)))
        a, b = self.span(lo, hi)
        draw.rect(kit.LI, x - kit.LI_WIDTH / 2, a, x + kit.LI_WIDTH / 2, b)
        # two contacts of a net side by side share one landing
        found = landings.setdefault((self.name, net), [])
        near = [other for other in found if abs(other - x) < 0.5]
        if near:
            draw.rect(kit.LI, min(x, near[0]) - kit.LI_WIDTH / 2, self.y(y_track) - STUB,
                      max(x, near[0]) + kit.LI_WIDTH / 2, self.y(y_track) + STUB)
            return
        mcon(draw, x, self.y(y_track))
        found.append(x)

    def draw_rails(self, draw):
        # ends on the grid and drawn as they are, so the implants below
        # enclose the tap by exactly 0.125 (a centred rail of odd width
        # rounds an end outward)
        x0 = math.floor((self.x0 - 0.3) / kit.GRID + 1e-6) * kit.GRID
        x1 = math.ceil((self.x1 + 0.3) / kit.GRID - 1e-6) * kit.GRID
        for local, net in ((0.0, "vss"), (self.y_vdd, "vdd")):
            y = self.y(local)
            draw.rect(kit.TAP, x0, y - TAP_H / 2, x1, y + TAP_H / 2)
            draw.rect(kit.LI, x0, y - TAP_H / 2, x1, y + TAP_H / 2)
            draw.rect(kit.MET1, x0, y - RAIL_H / 2, x1, y + RAIL_H / 2)
            # contacts on a grid of the whole block, so shared rails agree
            first = math.ceil((x0 + 0.2) / 0.68)
            last = math.floor((x1 - 0.54) / 0.68)
            for step in range(first, last + 1):
                draw.centred(kit.LICON, step * 0.68, y, kit.CONTACT, kit.CONTACT)
                draw.centred(kit.LICON, step * 0.68 + 0.34, y, kit.CONTACT, kit.CONTACT)
                draw.centred(kit.MCON, step * 0.68, y, kit.CONTACT, kit.CONTACT)

        # poly contact rows
        for pad in (self.y_n + PAD_OFF, self.y_p - PAD_OFF):
            a, b = self.span(pad - 0.185, pad + 0.185)
            draw.rect(kit.NPC, x0, a, x1, b)

        # wells and implants
        mid_n = (TAP_H / 2 + self.y_n - self.nmax) / 2
        mid_p = (self.y_p + self.pmax + self.y_vdd - TAP_H / 2) / 2
        mid = (self.y_n + self.y_p) / 2
        for layer, lo, hi in ((kit.PSDM, -TAP_H / 2 - 0.125, mid_n), (kit.NSDM, mid_n, mid),
                              (kit.PSDM, mid, mid_p), (kit.NSDM, mid_p, self.y_vdd + TAP_H / 2 + 0.125)):
            a, b = self.span(lo, hi)
            draw.rect(layer, x0 - 0.125, a, x1 + 0.125, b)
        a, b = self.span(self.y_p - 0.25, self.y_vdd + TAP_H / 2 + 0.18)
        draw.rect(kit.NWELL, x0 - 0.125 - 0.18, a, x1 + 0.125 + 0.18, b)

    def track_y(self, net):
        return self.y(self.y_track[self.tracks[net]])

    def rail_y(self, net):
        return self.y(self.y_vdd if net == "vdd" else 0.0)


def draw_tracks(draw, strips, landings, risers):
    """met1 of every net's track (met2 in the bus), from its landings to its risers."""
    reach_x = {}
    for (strip, net), xs in landings.items():
        reach_x.setdefault((strip, net), []).extend(xs)
    for net, x, names in risers:
        for name in names:
            strip = strips[name]
            if net in strip.tracks:
                reach_x.setdefault((name, net), []).append(x)
    for (name, net), xs in reach_x.items():
        strip = strips[name]
        if net not in strip.tracks:
            continue
        y = strip.track_y(net)
        layer = kit.MET2 if isinstance(strip, Bus) else kit.MET1
        draw.rect(layer, min(xs), y - 0.07, max(xs), y + 0.07)


def draw_risers(draw, strips, risers, ends, landings):
    """met3 columns joining a net's tracks and rails across strips."""
    for net, x, names in risers:
        ys = [ends[net]] if net in ends else []
        for name in names:
            strip = strips[name]
            if net in strip.tracks:
                y = strip.track_y(net)
            else:
                y = strip.rail_y(net)
            if not isinstance(strip, Bus):
                via1(draw, x, y)
                # a landing close by shares one met1 pad with the via
                for other in landings.get((name, net), []):
                    if abs(other - x) < 0.6:
                        draw.rect(kit.MET1, min(x, other) - 0.13, y - 0.16, max(x, other) + 0.13, y + 0.16)
            via2(draw, x, y)
            ys.append(y)
        draw.rect(kit.MET3, x - M3 / 2, min(ys) - M3 / 2, x + M3 / 2, max(ys) + M3 / 2)


# ------------------------------------------------------------------
# Switch driver and steering pair
# ------------------------------------------------------------------
# Widths of the driver in um, p then n. A stage of two fingers keeps its
# output contacts at the ends and its rail contact in the middle.
DRIVER = {
    "input":   (6.0,  3.0),
    "comp":    (6.0,  3.0),
    "pass":    (3.0,  1.5),
    "true":    (6.0,  3.0),
    "comp_out": (6.0, 3.0),
    "latch":   (1.2,  0.6),
}
# Output stages by side, skewed as in the schematic
OUTPUT = {"up": (6.0, 1.0), "dn": (3.0, 4.5)}
FINGERS = {"input": 2, "comp": 2, "pass": 1, "true": 2, "comp_out": 2, "latch": 1}
SWITCH_P = (0.5, 0.35)       # W, L of the pfet pair, lvt
SWITCH_N = (0.5, 0.15)       # W, L of the nfet pair, lvt


def stage(name, gate, side=None):
    wp, wn = OUTPUT[side] if name in ("true", "comp_out") else DRIVER[name]
    count = FINGERS[name]
    return [(P(gate, wp / count), N(gate, wn / count)) for _ in range(count)]


def cluster(side, nets):
    """Columns and gaps of one driver with its switch pair.

    nets maps the driver's roles to this side's nets: inp, mid (input
    inverter out), comp (complement inverter out), pass_out, t, c, and
    the contacts of the pfet and nfet pairs (outer, middle, outer).
    """
    inp, mid, comp, pout, t, c = (nets[k] for k in ("inp", "mid", "comp", "pass_out", "t", "c"))
    wp, lp = SWITCH_P
    wn, ln = SWITCH_N
    columns = (stage("input", inp)
               + [(P("vss", DRIVER["pass"][0]), None), (None, N("vdd", DRIVER["pass"][1]))]
               + stage("comp", mid)
               + stage("true", pout, side)
               + [(P(c, DRIVER["latch"][0]), N(c, DRIVER["latch"][1])),
                  (P(t, DRIVER["latch"][0]), N(t, DRIVER["latch"][1]))]
               + stage("comp_out", comp, side)
               + [(P(t, wp, lp, True), N(t, wn, ln, True)),
                  (P(c, wp, lp, True), N(c, wn, ln, True))])
    pa, pm, pb = nets["p_pair"]
    na, nm, nb = nets["n_pair"]
    pgaps = [mid, "vdd", mid, pout, "vdd", comp, ("vdd", t), "vdd", t, "vdd", c, "vdd",
             (c, pa), pm, pb]
    ngaps = [mid, "vss", mid, mid, (pout, "vss"), comp, ("vss", t), "vss", t, "vss", c, "vss",
             (c, na), nm, nb]
    return columns, pgaps, ngaps


# Driver nets on the same tracks in both clusters. No net shares a
# neighbouring track with the input or output of its own stage, and the
# latch nodes t and c are five tracks apart.
DRIVER_TRACKS = {"mid": 0, "c": 1, "pass_out": 2, "inp": 4, "comp": 4, "t": 6}
UP = {"inp": "up", "mid": "ui", "comp": "ua1", "pass_out": "ub1", "t": "up_t", "c": "up_c",
      "p_pair": ("vdum", "vdum", "vdum"), "n_pair": ("vctrl", "ns", "vdum")}
DN = {"inp": "dn", "mid": "di", "comp": "da1", "pass_out": "db1", "t": "dn_t", "c": "dn_c",
      "p_pair": ("vdum", "ps", "vctrl"), "n_pair": ("vdum", "vdum", "vdum")}


def cluster_tracks(nets, extra):
    tracks = {nets[role]: index for role, index in DRIVER_TRACKS.items()}
    tracks.update(extra)
    return tracks


AXIS = 0.0
CLUSTER_X = 0.6
COPY_X = -3.8


# ------------------------------------------------------------------
# Pump legs
# ------------------------------------------------------------------
def unit(gate="pbias"):
    return P(gate, 1.0, 2.0, True)


def alternate(first, other, count):
    gaps, pair = [], (first, other)
    for index in range(count):
        gaps.append(pair[(index + 1) % 2])
    return gaps


def leg(prefix, drain, enable, out):
    """Drain-side enable fingers, group switches and units of one leg.

    The gaps returned follow each column; the caller gives the first,
    which is out.
    """
    src = {k: f"{prefix}_{k}" for k in "0abc"}
    columns = [(P(enable, 1.0), None), (P(enable, 1.0), None), (P("vss", 2.0), None)]
    gaps = [drain, (out, "vdd"), src["0"]]
    columns += [(unit(), None)] * 7
    gaps += alternate(src["0"], drain, 7)
    columns += [(unit(), None), (P("off_a", 2.0), None), (P("off_b", 2.0), None),
                (unit(), None), (unit(), None), (P("off_c", 2.0), None)]
    gaps += [src["a"], "vdd", src["b"], drain, (src["b"], "vdd"), src["c"]]
    columns += [(unit(), None)] * 5
    gaps += alternate(src["c"], drain, 5)
    return columns, gaps


# Column centres shared by both legs, so each copy unit stands under
# its source unit
LEG_X = 14.2
LEG_STEPS = [0.7, 1.4, 1.5, 2.3, 3.0, 3.0, 2.3, 3.0, 2.3, 2.45, 1.5, 0.7, 1.5, 2.3, 2.2, 1.5,
             2.3, 2.3, 2.3, 2.3]


def leg_anchors(first):
    anchors, x = {first: LEG_X}, LEG_X
    for k, step in enumerate(LEG_STEPS):
        x += step
        anchors[first + 1 + k] = x
    return anchors


# ------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------
def sink(gate, width=3.0):
    return N(gate, width, 2.0)


def up_strip():
    """up cluster, sink mirror, follower and reference, amplifier nfets."""
    columns, pgaps, ngaps = cluster("up", UP)

    # sink enable and its replica in fingers of W 2 around the sinks
    enable, replica = N("up_on", 2.0), N("vdd", 2.0)
    columns += [(None, enable)] * 2 + [(None, sink("nbias"))] * 2 + [(None, replica)]
    columns += [(None, sink("nbias"))] * 2 + [(None, replica), (None, N("vdd", 0.5, 0.15, True))]
    pgaps += [None] * 8
    ngaps[-1] = ("vdum", "sink_d")
    ngaps += ["ns", "sink_d", "vss", ("sink_d", "copy_n"), "sink_c", "vss", "sink_c", "copy_n",
              "copy_out"]

    # follower loads
    columns += [(P("oa", 2.0, 2.0, True), None), (P("oa", 2.0, 2.0, True), None)]
    pgaps += ["vdum", "vdd", ("oa", "vdd")]
    ngaps += [None, "ot"]

    # reference units over the follower, its tail and the amplifier
    n_row = [sink("nbias")] * 2 + [
        N("vctrl", 2.0, 1.0, True), N("vctrl", 2.0, 1.0, True),
        N("vdum", 2.0, 1.0, True), N("vdum", 2.0, 1.0, True), N("vbn", 1.3, 0.5),
        N("copy_out", 2.0, 1.0, True), N("vctrl", 2.0, 1.0, True),
        N("vctrl", 2.0, 1.0, True), N("copy_out", 2.0, 1.0, True)] + [sink("cbn", 2.0)] * 2
    columns += [(unit(), dev) for dev in n_row]
    pgaps += alternate("vdd", "pbias", 13)
    ngaps += ["vss", "ot", "oa", "ot", "vdum", ("ot", "vss"), ("pbias", "amp_d"), "amp_t",
              "nbias", "amp_t", ("amp_d", "amp_t"), "vss", "amp_t"]
    tracks = cluster_tracks(UP, UP_TRACKS)
    return Strip("up", CLUSTER_X, AXIS, columns, pgaps, ngaps, tracks, pmax=3.0, nmax=3.0, count=9)


def dn_strip():
    """dn cluster, source leg and the clamp and bias nfets."""
    columns, pgaps, ngaps = cluster("dn", DN)
    pgaps[-1] = (DN["p_pair"][2], "ps")
    core, gaps = leg("src", "src_d", "dn_off", "ps")
    columns += core + [(P("amp_d", 2.0, 2.0, True), None), (P("amp_d", 2.0, 2.0, True), None)]
    pgaps += gaps[:-1] + [("src_d", "amp_d"), "vdd", "nbias"]
    # Comparator nfets. The fast mirror comes first, so fb stays short.
    # A break needs the 3 um column steps of the leg above.
    n_row = [N("fa", 2.0, 0.5), N("fa", 2.0, 0.5), N("divs", 2.0, 0.5),
             N("cbn", 1.0, 2.0), N("cbn", 1.0, 2.0), N("vctrl", 2.0, 0.5),
             N("cbn", 2.0, 2.0), N("cbn", 2.0, 2.0)]
    for index, dev in enumerate(n_row):
        columns[17 + index] = (columns[17 + index][0], dev)
    ngaps += [None, None, "fb", "vss", ("fa", "sb"), ("st", "cbn"), "vss", ("cbp", "sa"), "st", "vss", "st"]
    ngaps += [None] * (len(pgaps) - len(ngaps))
    tracks = cluster_tracks(DN, DN_TRACKS)
    return Strip("dn", CLUSTER_X, AXIS, columns, pgaps, ngaps, tracks, flip=True, pmax=3.0, nmax=3.0,
                 local=("src_a",), anchors=leg_anchors(14), count=9)


def copy_strip():
    """Clamp pfets and the copy leg under the source leg."""
    # fast pair on either side of its four tail fingers, outputs next to
    # the leg, where the fb and sb risers stand
    tail = [(P("cbp", 2.0, 2.0, True), None)] * 4
    columns = ([(P("cbp", 2.0, 2.0, True), None), (P("vctrl", 2.0, 0.5, True), None)] + tail
               + [(P("divf", 2.0, 0.5, True), None), (P("sa", 2.0, 0.5), None), (P("sa", 2.0, 0.5), None)])
    pgaps = ["cbp", ("vdd", "fa"), "ft", "vdd", "ft", "vdd", "ft", ("fb", "sa"), "vdd", ("sb", "copy_out")]
    columns += [(P("vss", 0.5, 0.35, True), None)]
    pgaps += ["copy_p"]
    core, gaps = leg("cpy", "copy_d", "vss", "copy_p")
    columns += core
    pgaps += gaps
    ngaps = [None] * len(pgaps)
    return columns, pgaps, ngaps, leg_anchors(10)


def logic_strip():
    """Leg enables, clamp outputs, rail flag, presets and band decode."""
    pairs = [("preset_fast", 1, 0.5), ("preset_slow", 1, 0.5), ("fast_ok", 1, 0.5), ("free", 1, 0.5),
             ("up_off", 1, 0.5), ("slow_ok", 1, 0.5), ("free", 1, 0.5)]
    columns = [(P(gate, wp), N(gate, wn)) for gate, wp, wn in pairs]
    columns += [(P("fb", 1.0), N("fb", 1.0)), (P("fast_hit", 1.0), N("fast_hit", 0.5)),
                (P("fast_ok", 1.0), N("fast_ok", 1.0)), (P("slow_ok", 1.0), N("slow_ok", 1.0)),
                (P("sb", 1.0), N("sb", 1.0)),
                (P("preset_fast", 1.0), N("preset_fast", 0.5)),
                (P("preset_slow", 1.0), N("preset_slow", 0.5)),
                (P("pf_n", 2.0, 0.35, True), N("preset_fast", 2.0, 0.3)),
                (P("pf_n", 2.0, 0.35, True), N("preset_slow", 2.0, 0.3)),
                (P("ps_n", 2.0, 0.35, True), None), (P("ps_n", 2.0, 0.35, True), None)]
    decode = [("band0", 1, 0.5), ("band1", 1, 0.5), ("band1", 1, 0.5), ("band0", 1, 0.5),
              ("band1", 1, 0.5), ("en_a", 1, 0.5), ("en_b", 1, 0.5), ("en_c", 1, 0.5)]
    columns += [(P(gate, wp), N(gate, wn)) for gate, wp, wn in decode]
    pgaps = ["vdd", "free_m", ("free", "up_off"), "vdd", ("up_off", "vdd"), ("up_on", "dn_off"),
             "vdd", ("dn_off", "fast_hit"), "vdd", ("fast_ok", "rail"), "vdd", ("rail", "vdd"),
             ("slow_ok", "pf_n"), "vdd", ("ps_n", "vfp"), "vctrl", ("vfp", "vsp"), "vctrl",
             ("vsp", "en_a"), "vdd", ("en_a", "en_b"), "vdd", "dc", ("en_c", "off_a"), "vdd",
             ("off_b", "vdd"), "off_c"]
    ngaps = ["free", "vss", ("free", "up_off"), "ue", "vss", ("up_on", "dn_off"), "de",
             ("vss", "fast_hit"), "vss", ("fast_ok", "rail"), "rl", "vss", ("slow_ok", "pf_n"),
             "vss", ("ps_n", "vfp"), "vctrl", "vsp", None, "en_a", "da", ("vss", "en_b"), "vss",
             "en_c", ("vss", "off_a"), "vss", ("off_b", "vss"), "off_c"]
    return columns, pgaps, ngaps


def miller_strip():
    """Pass gate in series with the Miller capacitor, under the copy strip."""
    # each gate in a column of its own, so its li runs straight to the
    # rail across the empty row
    columns = [(P("vss", 1.0, 0.5, True), None), (None, N("vdd", 0.42, 0.5, True))]
    pgaps = ["comp", "copy_out", None]
    ngaps = [None, "comp", "copy_out"]
    return columns, pgaps, ngaps


# ------------------------------------------------------------------
# Tracks, written by hand for each strip
# ------------------------------------------------------------------
# Nets that land from the n row keep to lower tracks than nets that
# land from the p row at the same place.
UP_TRACKS = {"vctrl": 0, "cbn": 0, "nbias": 1, "oa": 2, "up_on": 2, "vbn": 2, "ns": 3,
             "copy_out": 3, "sink_d": 4, "sink_c": 4, "ot": 4, "amp_t": 4, "vdum": 5, "amp_d": 5,
             "pbias": 6, "copy_n": 6}
DN_TRACKS = {"vdum": 0, "cbn": 0, "off_b": 0, "amp_d": 0,
             "src_0": 1, "src_c": 1, "nbias": 1,
             "dn_off": 2, "fa": 2, "st": 2,
             "fb": 3, "sb": 3, "sa": 3,
             "ps": 7, "src_d": 8,
             "divs": 4, "cbp": 4, "off_a": 4, "src_b": 4,
             "vctrl": 5, "off_c": 5,
             "pbias": 6}
COPY_TRACKS = {"cpy_0": 0, "off_a": 0, "cpy_c": 0,
               "divf": 1, "copy_out": 1,
               "ft": 2, "pbias": 2,
               "vctrl": 3, "copy_d": 3, "copy_p": 2,
               "cbp": 4, "off_b": 4, "off_c": 4,
               "sa": 5, "cpy_b": 5,
               "fa": 6, "fb": 7, "sb": 8, "cbn": 8}
LOGIC_TRACKS = {"free": 0, "fast_hit": 0, "rail": 0, "vsp": 0, "en_a": 0,
                "preset_fast": 1, "band0": 1, "off_a": 1,
                "preset_slow": 2, "band1": 2, "off_b": 2,
                "up_off": 3, "dn_off": 3, "vfp": 3, "en_b": 3,
                "fast_ok": 4, "pf_n": 4, "en_c": 4,
                "up_on": 5,
                "slow_ok": 6, "ps_n": 6, "off_c": 6,
                "vctrl": 7, "fb": 8, "sb": 9}
MILLER_TRACKS = {"comp": 0, "copy_out": 1}
BUS_TRACKS = {"divf": 0, "vfp": 0, "cbn": 1, "vss": 2, "vdd": 3}
LOW_TRACKS = {"vsp": 0, "divs": 1, "slow_top": 2, "vss": 2}

# met3 risers: net, x, strips joined
RISERS = [
    ("vdd",      0.6,  ["up", "dn", "logic", "bus"]),
    ("vss",      1.6,  ["up", "copy", "bus", "low"]),
    ("divf",     4.8,  ["copy", "bus"]),
    ("vctrl",    11.2, ["up", "dn", "copy", "logic"]),
    ("vdum",     12.4, ["up", "dn"]),
    ("dn_off",   15.0, ["dn", "logic"]),
    ("up_on",    16.0, ["up", "logic"]),
    ("vfp",      17.2, ["logic", "bus"]),
    ("fb",       18.05, ["dn", "copy", "logic"]),
    ("vsp",      18.9, ["logic", "low"]),
    ("fa",       19.6, ["dn", "copy"]),
    ("sb",       21.0, ["dn", "copy", "logic"]),
    ("divs",     26.0, ["dn", "low"]),
    ("cbp",      29.6, ["dn", "copy"]),
    ("sa",       31.0, ["dn", "copy"]),
    ("pbias",    34.3, ["up", "dn", "copy"]),
    ("cbn",      35.3, ["dn", "copy", "bus"]),
    ("off_a",    36.2, ["dn", "copy", "logic"]),
    ("off_b",    38.5, ["dn", "copy", "logic"]),
    ("off_c",    40.0, ["dn", "copy", "logic"]),
    ("copy_out", 49.0, ["up", "copy"]),
    ("cbn",      65.0, ["up", "copy"]),
    ("amp_d",    63.0, ["up", "dn"]),
    ("slow_top", 36.4, ["low", "diode"]),
    ("vss",      37.4, ["bus", "diode"]),
    ("vdd",      38.2, ["bus", "diode"]),
]


# ------------------------------------------------------------------
# Level divider and bias resistor
# ------------------------------------------------------------------
HEAD      = 2.08
RES_PITCH = 1.1
DIV_X     = 0.6
RCB_X     = 5.0       # left end of the bias resistor's body
RCB_Y     = -41.5     # its lower edge, under the divider
RCB_L     = 50.0
MILLER_X  = 42.0

# divider node: (net, unit whose head carries the tap)
DIVIDER_TAPS = {0: ("vss", 1), 14: ("divf", 14), 15: ("vfp", 16), 40: ("vdd", 40)}

# slow level chain under the low bus, and its diode right of it
SLOW_UNITS = 32
SLOW_TAPS = {0: ("vss", 1), 23: ("vsp", 23), 24: ("divs", 24), 32: ("slow_top", 32)}
DIODE_X = 37.2
DIODE_FINGERS = 24


class Bus:
    """met2 tracks above a resistor row."""

    def __init__(self, top, name="bus", tracks=BUS_TRACKS):
        self.name = name
        self.tracks = tracks
        self.top = top

    def track_y(self, net):
        return self.top - 0.6 - TRACK * self.tracks[net]

    def bottom(self):
        return self.track_y("vss") - 0.6


def resistor(draw, x0, bottom, width, length):
    """Vertical poly resistor; returns the centres of its two heads."""
    top = bottom + length
    draw.rect(kit.POLY, x0, bottom - HEAD, x0 + width, top + HEAD)
    draw.rect(kit.POLY_RES, x0, bottom, x0 + width, top)
    xc = x0 + width / 2
    for y0, y1 in ((bottom - 2.0, bottom), (top, top + 2.0)):
        draw.rect(kit.LICON, xc - 0.095, y0, xc + 0.095, y1)
    draw.rect(kit.LI, x0, bottom - HEAD, x0 + width, bottom - 0.0)
    draw.rect(kit.LI, x0, top, x0 + width, top + HEAD)
    return (xc, bottom - HEAD + 0.25), (xc, top + HEAD - 0.25)


def chain(draw, x0, top, width, length, count, marker):
    """Serpentine of count units hanging from top. Node k of the chain is
    at the bottom for even k."""
    bottom = top - HEAD - length
    heads = [resistor(draw, x0 + RES_PITCH * k, bottom, width, length) for k in range(count)]
    for k in range(1, count):
        left = x0 + RES_PITCH * (k - 1)
        if k % 2 == 0:
            draw.rect(kit.LI, left, bottom - HEAD, left + RES_PITCH + width, bottom - HEAD + 0.5)
        else:
            draw.rect(kit.LI, left, top + 0.0 - 0.5, left + RES_PITCH + width, top)
    right = x0 + RES_PITCH * (count - 1) + width
    draw.rect(marker, x0 - 0.3, bottom - HEAD - 0.2, right + 0.3, top + 0.2)
    draw.rect(kit.PSDM, x0 - 0.11, bottom - HEAD - 0.11, right + 0.11, top + 0.11)
    draw.rect(kit.NPC, x0 - 0.095, bottom - HEAD - 0.095, right + 0.095, top + 0.095)
    return heads


def bar(draw, x0, y0, width, length, marker):
    """Horizontal poly resistor in one piece; returns its two head centres."""
    x1 = x0 + length
    draw.rect(kit.POLY, x0 - HEAD, y0, x1 + HEAD, y0 + width)
    draw.rect(kit.POLY_RES, x0, y0, x1, y0 + width)
    yc = y0 + width / 2
    for a, b in ((x0 - 2.0, x0), (x1, x1 + 2.0)):
        draw.rect(kit.LICON, a, yc - 0.095, b, yc + 0.095)
    draw.rect(kit.LI, x0 - HEAD, y0, x0, y0 + width)
    draw.rect(kit.LI, x1, y0, x1 + HEAD, y0 + width)
    # the marker is 1.29 um tall, past its minimum width of 1.27 um
    draw.rect(marker, x0 - HEAD - 0.2, y0 - 0.47, x1 + HEAD + 0.2, y0 + width + 0.47)
    draw.rect(kit.PSDM, x0 - HEAD - 0.11, y0 - 0.11, x1 + HEAD + 0.11, y0 + width + 0.11)
    draw.rect(kit.NPC, x0 - HEAD - 0.095, y0 - 0.095, x1 + HEAD + 0.095, y0 + width + 0.095)
    return (x0 - HEAD + 0.25, yc), (x1 + HEAD - 0.25, yc)


def tap(draw, x, y, y_to, via=True):
    """mcon on a resistor head, met1 up or down to a bus track or rail."""
    draw.centred(kit.MCON, x, y, kit.CONTACT, kit.CONTACT)
    draw.rect(kit.MET1, x - 0.13, min(y, y_to) - 0.16, x + 0.13, max(y, y_to) + 0.16)
    if via:
        via1(draw, x, y_to)


def chain_taps(draw, heads, taps, bus):
    for node, (net, unit_number) in taps.items():
        low, high = heads[unit_number - 1]
        x, y = low if node % 2 == 0 else high
        tap(draw, x, y, bus.track_y(net))


def draw_resistors(draw, bus, low):
    """Divider under the bus, bias resistor under the divider, slow chain
    under the low bus."""
    heads = chain(draw, DIV_X, bus.bottom(), 0.69, 1.0, 40, kit.RPM)
    chain_taps(draw, heads, DIVIDER_TAPS, bus)
    heads = chain(draw, DIV_X, low.bottom(), 0.69, 1.0, SLOW_UNITS, kit.RPM)
    chain_taps(draw, heads, SLOW_TAPS, low)
    # One bar, because the inner nodes of a chain stalled the operating point at ff
    cbn_head, vdd_head = bar(draw, RCB_X, RCB_Y, 0.35, RCB_L, kit.URPM)
    tap(draw, *cbn_head, bus.track_y("cbn"))
    tap(draw, *vdd_head, bus.track_y("vdd"))


# ------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------
def mim(draw, x0, y0, size):
    """Plate of size um from (x0, y0); met3 bottom plate, met4 top plate."""
    edge = kit.MET3_CAPM_ENC
    draw.rect(kit.CAPM, x0, y0, x0 + size, y0 + size)
    draw.rect(kit.MET3, x0 - edge, y0 - edge, x0 + size + edge, y0 + size + edge)
    draw.rect(kit.MET4, x0 + 0.2, y0 + 0.2, x0 + size - 0.2, y0 + size - 0.2)
    y = y0 + 0.5
    while y < y0 + size - 0.4:
        x = x0 + 0.5
        while x < x0 + size - 0.4:
            draw.centred(kit.VIA3, x, y, kit.VIA3_SIZE, kit.VIA3_SIZE)
            x += 0.8
        y += 0.8


def via3_landing(draw, x, y):
    draw.centred(kit.VIA3, x, y, kit.VIA3_SIZE, kit.VIA3_SIZE)
    draw.centred(kit.MET3, x, y, 0.4, 0.4)
    draw.centred(kit.MET4, x, y, 0.4, 0.4)


# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
def build():
    strips = {"up": up_strip(), "dn": dn_strip()}
    dn = strips["dn"]
    columns, pgaps, ngaps, anchors = copy_strip()
    copy = Strip("copy", COPY_X, 0.0, columns, pgaps, ngaps, COPY_TRACKS, pmax=2.0,
                 anchors=anchors, local=("cpy_a",))
    copy.y0 = dn.y(dn.y_vdd) - copy.y_vdd
    strips["copy"] = copy
    columns, pgaps, ngaps = logic_strip()
    logic = Strip("logic", 0.0, 0.0, columns, pgaps, ngaps, LOGIC_TRACKS, flip=True, pmax=2.0,
                  nmax=2.0, local=("free_m", "ue", "de", "rl", "da", "dc"))
    logic.y0 = copy.y0
    strips["logic"] = logic

    # shares the copy strip's vss rail, right of the bias resistor
    columns, pgaps, ngaps = miller_strip()
    miller = Strip("miller", MILLER_X, 0.0, columns, pgaps, ngaps, MILLER_TRACKS, flip=True)
    miller.y0 = copy.y0
    strips["miller"] = miller
    strips["bus"] = Bus(logic.y(logic.y_vdd) - 0.3)

    # slow level chain and its diode in a row under the bias resistor
    low = Bus(RCB_Y - 0.47 - 0.25, "low", LOW_TRACKS)
    strips["low"] = low
    columns = [(P("slow_top", 2.0, 0.35, True), None)] * DIODE_FINGERS
    pgaps = alternate("slow_top", "vdd", DIODE_FINGERS + 1)
    diode = Strip("diode", DIODE_X, 0.0, columns, pgaps, [None] * (DIODE_FINGERS + 1), {"slow_top": 0}, pmax=2.0)
    diode.y0 = low.bottom() - diode.y_vdd - 0.3
    strips["diode"] = diode
    return strips


def main(path):
    draw = Drawing()
    strips = build()
    landings = {}
    for name, strip in strips.items():
        if not isinstance(strip, Bus):
            strip.draw(draw, landings)
    logic, bus, up = strips["logic"], strips["bus"], strips["up"]
    draw_resistors(draw, bus, strips["low"])
    for name, taps in (("bus", DIVIDER_TAPS), ("low", SLOW_TAPS)):
        for net, unit_number in taps.values():
            landings.setdefault((name, net), []).append(DIV_X + RES_PITCH * (unit_number - 1) + 0.345)
    landings.setdefault(("bus", "cbn"), []).append(RCB_X - HEAD + 0.25)
    landings.setdefault(("bus", "vdd"), []).append(RCB_X + RCB_L + HEAD - 0.25)

    # hold capacitor of vdum over the reference units, bottom plate on vss
    x0, y0 = 51.3, 0.6
    mim(draw, x0, y0, 10.0)
    draw.rect(kit.MET3, x0 + 2.0, -0.2, x0 + 3.0, y0)
    via1(draw, x0 + 2.5, 0.0)
    via2(draw, x0 + 2.5, 0.0)
    y_vdum = up.track_y("vdum")
    via3_landing(draw, 12.4, y_vdum)
    draw.rect(kit.MET4, 12.2, y_vdum - 0.2, x0 + 1.0, y_vdum + 0.2)

    # Miller capacitor right of the pass gate, bottom plate on comp
    miller, copy = strips["miller"], strips["copy"]
    x_comp, y_comp = 43.7, miller.track_y("comp")
    landings.setdefault(("miller", "comp"), []).append(x_comp)
    via1(draw, x_comp, y_comp)
    via2(draw, x_comp, y_comp)
    x0, y1 = 44.6, logic.y0 - 3.0
    draw.rect(kit.MET3, x_comp - M3 / 2, y1 - 1.0, x0, y_comp + M3 / 2)
    mim(draw, x0, y1 - 11.0, 11.0)
    via3_landing(draw, 63.8, y1 - 5.5)
    draw.rect(kit.MET4, x0 + 10.0, y1 - 5.7, 64.0, y1 - 5.3)

    # The copy_out riser keeps 1.34 um from the plate (capm.11), so the
    # pass gate's track climbs to it on met2.
    x_out, y_out = 49.0, logic.y0 - 1.25
    y_track = miller.track_y("copy_out")
    landings.setdefault(("miller", "copy_out"), []).append(x_out)
    via1(draw, x_out, y_track)
    draw.rect(kit.MET2, x_out - 0.13, y_track, x_out + 0.13, y_out)
    via2(draw, x_out, y_out)

    # pass gate's vdd rail to the copy strip's
    x_vdd, y_low, y_high = 44.3, miller.rail_y("vdd"), copy.rail_y("vdd")
    via1(draw, x_vdd, y_low)
    via1(draw, x_vdd, y_high)
    draw.rect(kit.MET2, x_vdd - 0.13, y_low, x_vdd + 0.13, y_high)
    risers = list(RISERS) + [("nbias", 63.8, ["up", "dn"])]

    for net, name, x in (("up", "up", 0.4), ("dn", "dn", 0.4)):
        landings.setdefault((name, net), []).append(x)
    draw_tracks(draw, strips, landings, risers)
    draw_risers(draw, strips, risers, {"copy_out": y_out, "nbias": y1 - 5.5}, landings)
    draw_ports(draw, strips, landings)
    if os.environ.get("CP_SB_SPANS"):
        for (name, net), xs in sorted(landings.items()):
            print(f"{name:6s} {net:10s} track {strips[name].tracks.get(net)}  {min(xs):7.2f} {max(xs):7.2f}")
    draw.write(path)


PORT_LABELS = [("vbn", "up"), ("band0", "logic"), ("band1", "logic"), ("preset_fast", "logic"),
               ("preset_slow", "logic"), ("rail", "logic")]


def draw_ports(draw, strips, landings):
    """Labels on metal: pins on their tracks, vctrl on its riser, rails."""
    for net, name, x in (("up", "up", 0.45), ("dn", "dn", 0.45)):
        draw.label(net, kit.MET1, kit.MET1_PIN, kit.MET1_LABEL, x, strips[name].track_y(net))
    draw.label("vctrl", kit.MET3, kit.MET3_PIN, kit.MET3_LABEL, 11.2, strips["copy"].track_y("vctrl") + 1.0)
    for net, name in PORT_LABELS:
        strip = strips[name]
        x = min(landings[(name, net)])
        draw.label(net, kit.MET1, kit.MET1_PIN, kit.MET1_LABEL, x, strip.track_y(net))
    up = strips["up"]
    draw.label("vdd", kit.MET1, kit.MET1_PIN, kit.MET1_LABEL, 2.0, up.y(up.y_vdd))
    draw.label("vss", kit.MET1, kit.MET1_PIN, kit.MET1_LABEL, 2.0, 0.0)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cp_sb.py GDS")
    main(sys.argv[1])
