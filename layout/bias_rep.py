# ------------------------------------------------------------------
# bias_rep.py   layout of the replica bias
# ------------------------------------------------------------------
"""Draw bias_rep into a GDS: bias_rep.py OUT.gds"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

DBU = 0.001
SD = 0.34         # source and drain region, contact centred
GAP = 0.5         # diffusion to diffusion inside a row
TRACK = 0.5       # bus pitch in a channel
BUS = 0.3         # met2 bus width
SPINE = 0.34      # met3 spine width
TAP_W = 0.41      # tap column, licon enclosed by 0.12

layout = db.Layout()
layout.dbu = DBU
top = layout.create_cell("bias_rep")

# Shapes of each layer, and the net of every conductor
shapes = {}
wired = []
labels = []


def snap(value):
    """um to database units on the 5 nm grid."""
    return int(round(value / DBU / 5.0)) * 5


def box(layer, x1, y1, x2, y2, net=None):
    b = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    shapes.setdefault(layer, db.Region()).insert(b)
    if net is not None:
        wired.append((layer, net, b))
    return b


def square(layer, xc, yc, size, net=None):
    return box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2, net)


def label(layer, text, x, y):
    top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(snap(x), snap(y))))
    labels.append(text)


# ------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------

def count(length, size, space, margin):
    return max(1, int((length - 2 * margin - size) / (size + space) + 1e-9) + 1)


def column(x1, y1, y2, net, tap=False):
    """Contact column on a diffusion or tap region from y1 to y2."""
    xc = x1 + (TAP_W if tap else SD) / 2
    n = count(y2 - y1, kit.CONTACT, kit.CONTACT_SPACE, 0.06)
    span = kit.CONTACT + (n - 1) * (kit.CONTACT + kit.CONTACT_SPACE)
    y0 = y1 + (y2 - y1 - span) / 2
    for i in range(n):
        square(kit.LICON, xc, y0 + kit.CONTACT / 2 + i * 0.34, kit.CONTACT)
    box(kit.LI, xc - 0.165, y1, xc + 0.165, y2, net)
    n = count(y2 - y1, kit.CONTACT, 0.19, 0.06)
    span = kit.CONTACT + (n - 1) * 0.36
    y0 = y1 + (y2 - y1 - span) / 2
    for i in range(n):
        square(kit.MCON, xc, y0 + kit.CONTACT / 2 + i * 0.36, kit.CONTACT)
    box(kit.MET1, xc - 0.115, y0 - 0.06, xc + 0.115, y0 + span + 0.06, net)
    return xc, y0 - 0.06, y0 + span + 0.06


def poly_pad(x1, x2, y1, net):
    """Gate bar from x1 to x2 with its contacts, bottom edge at y1."""
    y2 = y1 + 0.33
    box(kit.POLY, x1, y1, x2, y2)
    n = count(x2 - x1, kit.CONTACT, kit.CONTACT_SPACE, 0.08)
    span = kit.CONTACT + (n - 1) * 0.34
    x0 = x1 + (x2 - x1 - span) / 2
    yc = y1 + 0.165
    for i in range(n):
        square(kit.LICON, x0 + kit.CONTACT / 2 + i * 0.34, yc, kit.CONTACT)
    box(kit.NPC, x0 - 0.1, yc - 0.185, x0 + span + 0.1, yc + 0.185)
    box(kit.LI, x0 - 0.08, y1, x0 + span + 0.08, y2, net)
    n = count(x2 - x1, kit.CONTACT, 0.19, 0.08)
    span = kit.CONTACT + (n - 1) * 0.36
    x0 = x1 + (x2 - x1 - span) / 2
    for i in range(n):
        square(kit.MCON, x0 + kit.CONTACT / 2 + i * 0.36, yc, kit.CONTACT)
    box(kit.MET1, x0 - 0.06, yc - 0.145, x0 + span + 0.06, yc + 0.145, net)
    return (x1 + x2) / 2, y1, y2


# ------------------------------------------------------------------
# Transistor
# ------------------------------------------------------------------

def mos(x, y, wf, l, nets, gates, kind, lvt=False, gate_up=True):
    """Fingers side by side from x, diffusion from y to y + wf.

    nets holds the source and drain nets left to right, gates the net of
    each finger. Returns the drops (net, x, y edge) for the two channels.
    """
    nf = len(gates)
    width = (nf + 1) * SD + nf * l
    box(kit.DIFF, x, y, x + width, y + wf)
    implant = kit.NSDM if kind == "n" else kit.PSDM
    box(implant, x - 0.125, y - 0.125, x + width + 0.125, y + wf + 0.125)
    if lvt:
        box(kit.LVTN, x - 0.18, y - 0.18, x + width + 0.18, y + wf + 0.18)
    if kind == "p":
        box(kit.NWELL, x - 0.18, y - 0.18, x + width + 0.18, y + wf + 0.18)

    sd_drops = []
    for i, net in enumerate(nets):
        x1 = x + i * (SD + l)
        xc, m1_low, m1_high = column(x1, y, y + wf, net)
        sd_drops.append((net, xc, m1_low if gate_up else m1_high))

    bar_y = y + wf + 0.2 if gate_up else y - 0.2 - 0.33
    gate_drops = []
    fingers = [(x + SD + i * (SD + l), gates[i]) for i in range(nf)]
    for gx, _ in fingers:
        if gate_up:
            box(kit.POLY, gx, y - 0.13, gx + l, bar_y)
        else:
            box(kit.POLY, gx, bar_y + 0.33, gx + l, y + wf + 0.13)
    if len(set(gates)) == 1:
        xc, b1, b2 = poly_pad(fingers[0][0], fingers[-1][0] + l, bar_y, gates[0])
        gate_drops.append((gates[0], xc, b2 - 0.02 if gate_up else b1 + 0.02))
    else:
        for gx, net in fingers:
            xc, b1, b2 = poly_pad(gx, gx + l, bar_y, net)
            gate_drops.append((net, xc, b2 - 0.02 if gate_up else b1 + 0.02))
    return width, sd_drops, gate_drops


def tap(x, y, height, net, kind):
    """Tap column: p+ to the substrate, or n+ in its well."""
    box(kit.TAP, x, y, x + TAP_W, y + height)
    if kind == "p":
        box(kit.PSDM, x - 0.125, y - 0.125, x + TAP_W + 0.125, y + height + 0.125)
    else:
        box(kit.NSDM, x - 0.125, y - 0.125, x + TAP_W + 0.125, y + height + 0.125)
        # wider than the kit's enclosure, so the well column meets its width rule
        box(kit.NWELL, x - 0.22, y - 0.22, x + TAP_W + 0.22, y + height + 0.22)
    return column(x, y, y + height, net, tap=True)


# ------------------------------------------------------------------
# Poly resistor
# ------------------------------------------------------------------

HEAD = 2.08       # contact head of an xhigh_po_0p35 resistor, as the kit draws it
RES_W = 0.35


def head(edge, y, outward, net):
    """Contacts of one head, body edge at edge, head towards outward (+1 or -1)."""
    far = edge + outward * 2.0
    box(kit.LICON, edge, y + 0.08, far, y + 0.27)
    box(kit.LI, edge - outward * 0.08, y, edge + outward * HEAD, y + RES_W, net)
    for i in range(6):
        near = edge + outward * (0.01 + i * 0.36)
        box(kit.MCON, near, y + 0.09, near + outward * 0.17, y + 0.26)
    box(kit.MET1, edge - outward * 0.055, y + 0.05, edge + outward * 2.05, y + 0.30, net)
    return edge + outward * 1.0


def segment(x, y, body, net_left, net_right):
    """Horizontal res_xhigh_po_0p35 segment, returns the head centres."""
    x2 = x + 2 * HEAD + body
    box(kit.POLY, x, y, x2, y + RES_W)
    box(kit.POLY_RES, x + HEAD, y, x2 - HEAD, y + RES_W)
    box(kit.PSDM, x - 0.11, y - 0.11, x2 + 0.11, y + RES_W + 0.11)
    box(kit.NPC, x - 0.095, y - 0.095, x2 + 0.095, y + RES_W + 0.095)
    box(kit.URPM, x - 0.2, y - 0.46, x2 + 0.2, y + RES_W + 0.46)
    left = head(x + HEAD, y, -1, net_left)
    right = head(x2 - HEAD, y, +1, net_right)
    return left, right


# ------------------------------------------------------------------
# Wiring: met1 drops onto met2 buses, met3 spines between channels
# ------------------------------------------------------------------

def drop(net, x, y_edge, y_bus, via=True):
    """met1 from a device edge to its bus, with via1 at the bus."""
    box(kit.MET1, x - 0.115, y_edge, x + 0.115, y_bus, net)
    box(kit.MET1, x - 0.13, y_bus - 0.16, x + 0.13, y_bus + 0.16, net)
    if via:
        square(kit.VIA1, x, y_bus, kit.VIA1_SIZE)


def spine(net, x, ys):
    """met3 over every bus of the net at x, via2 at each."""
    box(kit.MET3, x - SPINE / 2, min(ys) - 0.25, x + SPINE / 2, max(ys) + 0.25, net)
    for y in ys:
        square(kit.VIA2, x, y, kit.VIA2_SIZE)


class Channel:
    """met2 buses between two rows, tracks numbered from the bottom."""

    def __init__(self, y_base, tracks):
        self.y = {}
        for i, names in enumerate(tracks):
            for net in names.split():
                self.y[net] = y_base + 0.3 + i * TRACK
        self.top = y_base + 0.3 + (len(tracks) - 1) * TRACK + 0.3
        self.xs = {}
        self.vias = {}

    def connect(self, drops):
        for net, x, y_edge in drops:
            # Drops that meet from both sides share one via
            near = [v for v in self.vias.get(net, []) if abs(v - x) < 0.4]
            drop(net, x, y_edge, self.y[net], via=not near)
            if near:
                box(kit.MET1, x, self.y[net] - 0.16, near[0], self.y[net] + 0.16, net)
            else:
                self.vias.setdefault(net, []).append(x)
            self.xs.setdefault(net, []).append(x)

    def reach(self, net, x):
        self.xs.setdefault(net, []).append(x)
        return self.y[net]

    def draw(self):
        for net, xs in self.xs.items():
            box(kit.MET2, min(xs) - 0.2, self.y[net] - BUS / 2,
                max(xs) + 0.2, self.y[net] + BUS / 2, net)


# ------------------------------------------------------------------
# Spines of the nets that span channels
# ------------------------------------------------------------------

SPINES = {
    "vss":   1.0,
    "amir":  1.9,
    "atail": 2.7,
    "na":    3.4,
    "vdd":   5.0,
    "vbn":   6.2,
    "vctrl": 7.9,
    "vbp":   8.6,
}

# ------------------------------------------------------------------
# Channel 0 and row 1: tail, reference diodes
# ------------------------------------------------------------------

c0 = Channel(0.0, ["vss", "atail", "na", "vfl"])
y1 = c0.top + 0.4

x = 0.3
xc, low, high = tap(x, y1, 8, "vss", "p")
c0.connect([("vss", xc, low)])
x += TAP_W + GAP

# xm_ra beside the tail it sets
c1_drops = []
width, sd, gates = mos(x, y1, 5, 0.5, ["na", "vss"], ["na"], "n")
c0.connect(sd)
c1_drops += gates
x += width + GAP

# xm_at, sixteen fingers
width, sd, gates = mos(x, y1, 8, 0.5, ["vss", "atail"] * 8 + ["vss"], ["na"] * 16, "n")
c0.connect(sd)
c1_drops += gates
x += width + GAP

# xm_rb
width, sd, gates = mos(x, y1, 4, 1, ["na", "vfl"], ["vfl"], "n")
c0.connect(sd)
c1_drops += gates
x += width + GAP

xc, low, high = tap(x, y1, 8, "vss", "p")
c0.connect([("vss", xc, low)])
row1_top = y1 + 8 + 0.53

# ------------------------------------------------------------------
# Channel 1 and row 2: amplifier pair, replica nfets, follower
# ------------------------------------------------------------------

c1 = Channel(row1_top + 0.3, ["na vfl", "atail", "amir", "vdd", "vbn"])
y2 = c1.top + 0.3 + 0.53
c1.connect(c1_drops)

c2_drops = []
x = 0.3
xc, low, high = tap(x, y2, 8, "vss", "p")
c2_drops.append(("vss", xc, high))
x += TAP_W + GAP

# The pair shares its source. Its gates face the replica drains, so
# vrep stays inside one channel.
width, sd, gates = mos(x, y2 + 8 - 7 - 0.53, 7, 0.3, ["amir", "atail", "vbn"], ["vrep", "vctrl"],
                       "n", lvt=True)
c1.connect(sd)
c2_drops += gates
x += width + GAP

# Replica of a cell half for the amplifier, tops aligned so the drains
# reach channel 2 directly
width, sd, gates = mos(x, y2 + 8 - 0.75, 0.75, 0.3, ["vrep", "rt1", "vrep", "rt1"], ["vdd"] * 3, "n",
                       lvt=True, gate_up=False)
c2_drops += sd
c1.connect(gates)
x += width + GAP
width, sd, gates = mos(x, y2 + 8 - 2.5, 2.5, 0.5, ["rt1", "vss", "rt1", "vss"], ["vbn"] * 3, "n",
                       gate_up=False)
c2_drops += sd
c1.connect(gates)
x += width + GAP

# Replica for vbp
width, sd, gates = mos(x, y2 + 8 - 0.75, 0.75, 0.3, ["vbp", "rt2"], ["vdd"], "n", lvt=True, gate_up=False)
c2_drops += sd
c1.connect(gates)
x += width + GAP
width, sd, gates = mos(x, y2 + 8 - 2.5, 2.5, 0.5, ["rt2", "vss"], ["vbn"], "n", gate_up=False)
c2_drops += sd
c1.connect(gates)
x += width + GAP

# Floor follower, eight fingers
width, sd, gates = mos(x, y2, 8, 1, ["vbn", "vdd"] * 4 + ["vbn"], ["vfl"] * 8, "n",
                       gate_up=False)
c2_drops += sd
c1.connect(gates)
x += width + GAP

xc, low, high = tap(x, y2, 8, "vss", "p")
c2_drops.append(("vss", xc, high))
row2_top = y2 + 8

# ------------------------------------------------------------------
# Channel 2 and row 3: mirror, replica pfets, resistor
# ------------------------------------------------------------------

c2 = Channel(row2_top + 0.3, ["rt1 rt2", "vss", "vctrl", "vbn", "vbp", "vrep", "amir", "vdd"])
y3 = c2.top + 0.4
c2.connect(c2_drops)

c3_drops = []
x = 0.3
xc, low, high = tap(x, y3, 4, "vdd", "n")
c2.connect([("vdd", xc, low)])
x += TAP_W + GAP

# Mirror fingers interleaved, m1 outside, m2 inside. The bar is strapped
# to the left drain, so amir never reaches channel 3.
width, sd, gates = mos(x, y3, 4, 0.35, ["amir", "vdd", "vbn", "vdd", "amir"], ["amir"] * 4, "p",
                       lvt=True)
c2.connect(sd)
strap_top = y3 + 4 + 0.2 + 0.31
box(kit.MET1, x + 0.055, y3 + 3.5, x + 0.285, strap_top, "amir")
box(kit.MET1, x + 0.055, strap_top - 0.29, gates[0][1], strap_top, "amir")
x += width + 0.18 + kit.NWELL_SPACE + 0.18

# Replica pfets in a well of their own, three diode fingers and three
# load fingers. The diodes' bar is strapped to their left drain, so vrep
# never reaches channel 3.
width, sd, gates = mos(x, y3, 0.55, 0.35, ["vrep", "vdd", "vrep", "vdd"], ["vrep"] * 3, "p",
                       lvt=True)
c2.connect(sd)
strap_top = y3 + 0.55 + 0.2 + 0.31
box(kit.MET1, x + 0.055, y3 + 0.35, x + 0.285, strap_top, "vrep")
box(kit.MET1, x + 0.055, strap_top - 0.29, gates[0][1], strap_top, "vrep")
x += width + GAP
width, sd, gates = mos(x, y3, 0.55, 0.35, ["vdd", "vrep", "vdd", "vrep"], ["vctrl"] * 3, "p",
                       lvt=True)
c2.connect(sd)
c3_drops += gates
x += width + GAP
width, sd, gates = mos(x, y3, 0.55, 0.35, ["vdd", "vbp", "vdd"], ["vbp", "vbp"], "p", lvt=True)
c2.connect(sd)
c3_drops += gates
x += width + GAP
xc, low, high = tap(x, y3, 0.55, "vdd", "n")
c2.connect([("vdd", xc, low)])
x += TAP_W

row3_top = y3 + 4 + 0.53

# ------------------------------------------------------------------
# Channel 3: gates of row 3
# ------------------------------------------------------------------

c3 = Channel(row3_top + 0.3, ["vbp", "vctrl", "vdd"])
c3.connect(c3_drops)

# ------------------------------------------------------------------
# Row 4: reference resistor
# ------------------------------------------------------------------

# One straight bar, as in the schematic. A bar folded in four left three
# inner nets between the kit's voltage-dependent bodies, and the
# operating point of some mismatch draws settled those at 1e15 V.
x_res = 0.5
y_res = c3.top + 0.6
left, right = segment(x_res, y_res, 15, "vdd", "vfl")
c3.connect([("vdd", left, y_res + 0.05)])
SPINES["vfl"] = right

# vfl leaves the bar's right head on met3
y_end = y_res + RES_W / 2
box(kit.MET1, right - 0.5, y_end - 0.16, right + 0.1, y_end + 0.16, "vfl")
square(kit.VIA1, right - 0.33, y_end, kit.VIA1_SIZE)
box(kit.MET2, right - 0.5, y_end - 0.2, right + 0.2, y_end + 0.2, "vfl")
vfl_end = y_end

# ------------------------------------------------------------------
# Spines and buses
# ------------------------------------------------------------------

for net, xs in SPINES.items():
    ys = [c.reach(net, xs) for c in (c0, c1, c2, c3) if net in c.xs]
    if net == "vfl":
        ys.append(vfl_end)
    spine(net, xs, ys)
for c in (c0, c1, c2, c3):
    c.draw()

# ------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------

# Ports on their spines, probed nets on their buses
for net in ("vctrl", "vbp", "vbn", "vdd", "vss"):
    xs = SPINES[net]
    ys = c2.y[net]
    label(kit.MET3_LABEL, net, xs, ys)
    box(kit.MET3_PIN, xs - SPINE / 2, ys - 0.2, xs + SPINE / 2, ys + 0.2)
for net in ("vrep", "rt1"):
    label(kit.MET2_LABEL, net, (min(c2.xs[net]) + max(c2.xs[net])) / 2, c2.y[net])

# A label that names no drawn net would leave a probe unconnected
assert set(labels) <= {net for _, net, _ in wired}, "label without a net"

# ------------------------------------------------------------------
# Merge and write
# ------------------------------------------------------------------

CLOSE = {kit.NSDM: 0.2, kit.PSDM: 0.2, kit.LVTN: 0.2, kit.NPC: 0.14, kit.NWELL: 0.6,
         kit.URPM: 0.45}
for layer, region in shapes.items():
    region = region.merged()
    if layer in CLOSE:
        grow = snap(CLOSE[layer])
        region = region.sized(grow).sized(-grow)
    top.shapes(layout.layer(*layer)).insert(region)

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: bias_rep.py OUT.gds")
    layout.write(sys.argv[1])
