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
TRACK      = 0.5       # met2 track pitch
TRACK_OFF  = 0.85      # pad row to the nearest track, li clear of the pads
END        = 0.145     # contact centre to diffusion end
BREAK      = 0.27
STUB       = 0.165     # li beyond a landing's centre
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
        for layer, region in self.shapes.items():
            if layer in (kit.LVTN, kit.NWELL):
                region = region.sized(snap(0.2)).sized(-snap(0.2))
            self.top.shapes(self.layout.layer(*layer)).insert(region.merged())
        self.layout.write(path)


def mcon_via1(draw, x, y):
    draw.centred(kit.MCON, x, y, kit.CONTACT, kit.CONTACT)
    draw.centred(kit.MET1, x, y, 0.26, 0.32)
    draw.centred(kit.VIA1, x, y, kit.VIA1_SIZE, kit.VIA1_SIZE)
    draw.centred(kit.MET2, x, y, 0.32, 0.26)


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
# of met2 tracks, with the vss tap below the n row and the vdd tap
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
                 flip=False, pmax=None, nmax=None, local=()):
        self.name = name
        self.x0, self.y0, self.sign = x0, y0, -1 if flip else 1
        self.columns = columns          # (p device or None, n device or None)
        self.gaps = {"p": pgaps, "n": ngaps}
        self.tracks = tracks
        self.local = set(local)
        self.pmax = pmax or max([c[0].w for c in columns if c[0]] + [0.42])
        self.nmax = nmax or max([c[1].w for c in columns if c[1]] + [0.42])
        count = max(tracks.values()) + 1 if tracks else 1
        self.y_n = TAP_H / 2 + TAP_DIFF + self.nmax
        self.y_track = [self.y_n + PAD_OFF + TRACK_OFF + TRACK * k for k in range(count)]
        self.y_p = self.y_track[-1] + TRACK_OFF + PAD_OFF
        self.y_vdd = self.y_p + self.pmax + TAP_DIFF + TAP_H / 2
        self.height = self.y_vdd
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
            raise SystemExit(f"cp_sb.py: {self.name}: no track for {net}")
        y_track = self.y_track[self.tracks[net]]
        lo, hi = sorted((edge, y_track + (STUB if row == "n" else -STUB)))
        a, b = self.span(lo, hi)
        draw.rect(kit.LI, x - kit.LI_WIDTH / 2, a, x + kit.LI_WIDTH / 2, b)
        # two contacts of a net side by side share one via stack
        found = landings.setdefault((self.name, net), [])
        near = [other for other in found if abs(other - x) < 0.5]
        if near:
            draw.rect(kit.LI, min(x, near[0]) - kit.LI_WIDTH / 2, self.y(y_track) - STUB,
                      max(x, near[0]) + kit.LI_WIDTH / 2, self.y(y_track) + STUB)
            return
        mcon_via1(draw, x, self.y(y_track))
        found.append(x)

    def draw_rails(self, draw):
        x0, x1 = self.x0 - 0.3, self.x1 + 0.3
        for local, net in ((0.0, "vss"), (self.y_vdd, "vdd")):
            y = self.y(local)
            draw.centred(kit.TAP, (x0 + x1) / 2, y, x1 - x0, TAP_H)
            draw.centred(kit.LI, (x0 + x1) / 2, y, x1 - x0, TAP_H)
            draw.centred(kit.MET1, (x0 + x1) / 2, y, x1 - x0, RAIL_H)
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
    """met2 of every net's track, from its landings to its risers."""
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
        draw.rect(kit.MET2, min(xs), y - 0.07, max(xs), y + 0.07)


def draw_risers(draw, strips, risers):
    """met3 columns joining a net's tracks and rails across strips."""
    for net, x, names in risers:
        ys = []
        for name in names:
            strip = strips[name]
            if net in strip.tracks:
                y = strip.track_y(net)
            else:
                y = strip.rail_y(net)
                via1(draw, x, y)
            via2(draw, x, y)
            ys.append(y)
        draw.rect(kit.MET3, x - M3 / 2, min(ys) - M3 / 2, x + M3 / 2, max(ys) + M3 / 2)


# ------------------------------------------------------------------
# Switch driver and steering pair
# ------------------------------------------------------------------
# Widths of driver F in um, p then n. A stage of two fingers keeps its
# output contacts at the ends and its rail contact in the middle.
DRIVER = {
    "input":   (6.0,  3.0),
    "comp":    (6.0,  3.0),
    "pass":    (3.0,  1.5),
    "true":    (4.0,  2.0),
    "comp_out": (4.0, 2.0),
    "latch":   (0.84, 0.42),
}
FINGERS = {"input": 2, "comp": 2, "pass": 1, "true": 2, "comp_out": 2, "latch": 1}
SWITCH_P = (2.0, 0.35)       # W, L of the pfet pair, lvt
SWITCH_N = (1.0, 0.15)       # W, L of the nfet pair, lvt


def stage(name, gate):
    wp, wn = DRIVER[name]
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
               + stage("true", pout)
               + [(P(c, DRIVER["latch"][0]), N(c, DRIVER["latch"][1])),
                  (P(t, DRIVER["latch"][0]), N(t, DRIVER["latch"][1]))]
               + stage("comp_out", comp)
               + stage("comp", mid)
               + [(P(t, wp, lp, True), N(t, wn, ln, True)),
                  (P(c, wp, lp, True), N(c, wn, ln, True))])
    pa, pm, pb = nets["p_pair"]
    na, nm, nb = nets["n_pair"]
    pgaps = [mid, "vdd", mid, pout, t, "vdd", t, "vdd", c, "vdd",
             (c, "vdd"), comp, ("vdd", pa), pm, pb]
    ngaps = [mid, "vss", mid, mid, (pout, t), "vss", t, "vss", c, "vss",
             (c, "vss"), comp, ("vss", na), nm, nb]
    return columns, pgaps, ngaps


# Driver nets on the same tracks in both clusters; the latch nodes t
# and c keep pass_out between them.
DRIVER_TRACKS = {"inp": 0, "mid": 1, "t": 2, "pass_out": 3, "c": 4, "comp": 5}
UP = {"inp": "up", "mid": "ui", "comp": "ua1", "pass_out": "ub1", "t": "up_t", "c": "up_c",
      "p_pair": ("vdum", "vdum", "vdum"), "n_pair": ("vctrl", "ns", "vdum")}
DN = {"inp": "dn", "mid": "di", "comp": "da1", "pass_out": "db1", "t": "dn_t", "c": "dn_c",
      "p_pair": ("vdum", "ps", "vctrl"), "n_pair": ("vdum", "vdum", "vdum")}


def cluster_tracks(nets, extra):
    tracks = {nets[role]: index for role, index in DRIVER_TRACKS.items()}
    tracks.update(extra)
    return tracks


# ------------------------------------------------------------------
# Pump core beside the clusters
# ------------------------------------------------------------------
def unit(gate="pbias"):
    return P(gate, 1.0, 2.0, True)


def unit_group(first, drain, source, count):
    """count units with alternate contacts, beginning with first."""
    other = {drain: source, source: drain}
    gaps, net = [], first
    for _ in range(count):
        net = other[net]
        gaps.append(net)
    return gaps


def leg(prefix, drain):
    """Group switches and units of one pump leg, left to right."""
    src = {k: f"{prefix}_{k}" for k in "0abc"}
    columns = [(P("vss", 2.0), None)] + [(unit(), None)] * 7
    gaps = [src["0"]] + unit_group(src["0"], drain, src["0"], 7)
    columns += [(unit(), None), (P("off_a", 2.0), None), (P("off_b", 2.0), None), (unit(), None), (unit(), None)]
    gaps += [src["a"], "vdd", src["b"], drain, (src["b"], "vdd")]
    columns += [(P("off_c", 2.0), None)] + [(unit(), None)] * 5
    gaps += [src["c"]] + unit_group(src["c"], drain, src["c"], 5)
    return columns, gaps


def up_strip():
    columns, pgaps, ngaps = cluster("up", UP)
    ngaps[-1] = ("vdum", "ns")
    columns += [(P("oa", 2.0, 2.0, True), N("nbias", 2.0, 2.0)),
                (P("oa", 2.0, 2.0, True), N("nbias", 2.0, 2.0)),
                (unit(), N("nbias", 2.0, 2.0)),
                (unit(), N("vctrl", 2.0, 1.0, True)),
                (unit(), N("vctrl", 2.0, 1.0, True)),
                (unit(), N("vdum", 2.0, 1.0, True)),
                (unit(), N("vdum", 2.0, 1.0, True)),
                (unit(), N("vbn", 1.6, 0.5))] + [(unit(), None)] * 7
    pgaps += ["vdd", ("oa", "vdd")] + unit_group("vdd", "pbias", "vdd", 13)
    ngaps += ["vss", ("nbias", "vss"), "ot", "oa", "ot", "vdum", ("ot", "vss"), "pbias"] + [None] * 7
    tracks = cluster_tracks(UP, {"vctrl": 0, "nbias": 1, "oa": 2, "ns": 3, "vbn": 3,
                                 "ot": 4, "vdum": 5, "pbias": 6})
    return Strip("up", 0.0, AXIS, columns, pgaps, ngaps, tracks, pmax=3.0, nmax=2.0)


def dn_strip():
    columns, pgaps, ngaps = cluster("dn", DN)
    pgaps[-1] = ("vctrl", "vdd")
    core, gaps = leg("src", "ps")
    columns += core
    pgaps += gaps
    n_row = [N("cbn", 1.0, 2.0), N("cbn", 1.0, 2.0), N("cbn", 1.0, 2.0),
             N("vctrl", 1.0, 1.0), N("divs", 1.0, 1.0), N("fa", 1.0, 1.0), N("fa", 1.0, 1.0)]
    for index, dev in enumerate(n_row):
        columns[15 + index] = (columns[15 + index][0], dev)
    ngaps += ["st", "vss", ("cbp", "cbn"), ("vss", "sa"), "st", ("sb", "fa"), "vss", "fb"]
    ngaps += [None] * (len(pgaps) - len(ngaps))
    tracks = cluster_tracks(DN, {"vdum": 0, "st": 0, "divs": 0, "fb": 0,
                                 "src_0": 1, "src_c": 1,
                                 "cbn": 2, "sb": 2, "src_a": 2,
                                 "ps": 3,
                                 "cbp": 4, "sa": 4, "off_a": 4, "off_b": 0, "src_b": 4,
                                 "vctrl": 5, "fa": 5, "off_c": 5,
                                 "pbias": 6})
    return Strip("dn", 0.0, AXIS, columns, pgaps, ngaps, tracks, flip=True, pmax=3.0, nmax=2.0)


# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
AXIS = 0.0


def build():
    strips = {"up": up_strip(), "dn": dn_strip()}
    risers = []
    pins = [("up", "up", 0), ("dn", "dn", 0)]
    return strips, risers, pins


def main(path):
    draw = Drawing()
    strips, risers, pins = build()
    landings = {}
    for strip in strips.values():
        strip.draw(draw, landings)
    for net, name, x in pins:
        strip = strips[name]
        landings.setdefault((name, net), []).append(strip.x0 - 0.2)
        draw.label(net, kit.MET2, kit.MET2_PIN, kit.MET2_LABEL, strip.x0 - 0.2 + 0.07, strip.track_y(net))
    draw_tracks(draw, strips, landings, risers)
    draw_risers(draw, strips, risers)
    if os.environ.get("CP_SB_SPANS"):
        for (name, net), xs in sorted(landings.items()):
            print(f"{name:6s} {net:10s} track {strips[name].tracks.get(net)}  {min(xs):7.2f} {max(xs):7.2f}")
    draw.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: cp_sb.py GDS")
    main(sys.argv[1])
