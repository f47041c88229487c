# ------------------------------------------------------------------
# pfd_dyn.py   layout of the dynamic phase-frequency detector
# ------------------------------------------------------------------
"""Draw pfd_dyn as one pfet row over one nfet row: pfd_dyn.py GDS.

Every column is a pfet and an nfet on one poly gate. The reference
half (columns 1 to 5) and the feedback half (columns 9 to 13) are
mirror images about the reset gate (columns 6 to 8), and the override
inverters (columns 14 and 15) close the row on the right.
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CELL = "pfd_dyn"

# ------------------------------------------------------------------
# Columns: gate net, pfet W, nfet W (L 0.15 throughout)
# ------------------------------------------------------------------

COLUMNS = [
    ("lag_n",  2, 2),      # 1  xp5r xn5r
    ("br",     2, 2),      # 2  xp4r xn4r
    ("ar",     2, 1),      # 3  xp3r xn3r
    ("ckref",  1, 1),      # 4  xp1r xn2r
    ("rst",    1, 1),      # 5  xp2r xn1r
    ("br",     4, 2),      # 6  xp8  xn8
    ("bf",     4, 2),      # 7  xp9  xn9
    ("lock",   2, 2),      # 8  xp14 xn14
    ("rst",    1, 1),      # 9  xp2f xn1f
    ("ckfb",   1, 1),      # 10 xp1f xn2f
    ("af",     2, 1),      # 11 xp3f xn3f
    ("bf",     2, 2),      # 12 xp4f xn4f
    ("lead_n", 2, 2),      # 13 xp5f xn5f
    ("lag",    1, 0.5),    # 14 xp6  xn6
    ("lead",   1, 0.5),    # 15 xp7  xn7
]

# Diffusion between columns, gap 0 (left end) to gap 15 (right end).
# ("c", net) shared and contacted, ("u",) shared without contact,
# ("b", left, right) broken with a contact on each side, ("e", net) end.
PFET_GAPS = [
    ("e", "vdd"), ("c", "up"), ("c", "vdd"), ("b", "br", "vdd"),
    ("u",), ("b", "ar", "vdd"), ("u",), ("c", "rst"),
    ("b", "vdd", "af"), ("u",), ("b", "vdd", "bf"), ("c", "vdd"),
    ("c", "dn"), ("b", "vdd", "lag_n"), ("c", "vdd"), ("e", "lead_n"),
]
NFET_GAPS = [
    ("e", "vss"), ("u",), ("b", "up", "vss"), ("u",),
    ("b", "br", "vss"), ("b", "ar", "rx"), ("c", "rst"), ("c", "rx"),
    ("b", "vss", "af"), ("b", "vss", "bf"), ("u",), ("b", "vss", "dn"),
    ("u",), ("b", "vss", "lag_n"), ("c", "vss"), ("e", "lead_n"),
]

# Horizontal met2 tracks over the pfet row; nets on one track never
# overlap in x. rst and ar set the reset time, so they take the lowest
# tracks, and static lag_n runs between ar and br, which move in
# opposite directions during reset.
TRACKS = {
    "up": 0, "rst": 0, "dn": 0,
    "ar": 1, "af": 1, "lead_n": 1,
    "lag_n": 2,
    "br": 3, "bf": 3,
}
INPUTS = ["ckref", "ckfb", "lock", "lag", "lead"]

# ------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------

GATE        = 0.15
CONTACT_OFF = 0.35     # gate centre to contact centre, clears a via pad beside a riser
RAIL_OFF    = 0.215    # rail contacts carry li alone, so they sit at the minimum
RAILS       = ("vdd", "vss")

TAP_H       = 0.41
RAIL_H      = 0.48
Y_VSS       = 0.0
Y_NDIFF_TOP = 2.5
Y_GATE_PAD  = 2.8
Y_PDIFF_BOT = 3.15     # 0.235 from the poly contacts (licon.9 with psdm.5a)
Y_NWELL_BOT = 2.9
Y_TRACK     = [3.45, 3.9, 4.35, 4.8]
Y_RX_TRACK  = 1.5
Y_VDD       = Y_PDIFF_BOT + max(wp for net, wp, wn in COLUMNS) + kit.DIFF_SPACE + TAP_H / 2

M1_PAD      = 0.23     # met1 over one mcon
M1_WIRE     = 0.14
M2_WIRE     = 0.14
VIA_PAD_W   = 0.26
VIA_PAD_L   = 0.32


def um(value):
    return int(round(value / kit.GRID)) * int(round(kit.GRID * 1000))


class Drawing:
    """Shapes of the top cell, merged per layer at the end."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.shapes = {}

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
        self.shapes.setdefault(layer, db.Region()).insert(box)

    def centred(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, net, layer, pin, text, x0, y0, x1, y1):
        self.rect(pin, x0, y0, x1, y1)
        index = self.layout.layer(*text)
        self.top.shapes(index).insert(db.Text(net, db.Trans(um((x0 + x1) / 2), um((y0 + y1) / 2))))

    def write(self, path):
        merged = (kit.DIFF, kit.TAP, kit.POLY, kit.LI, kit.MET1, kit.MET2, kit.NWELL,
                  kit.NSDM, kit.PSDM, kit.NPC)
        for layer, region in self.shapes.items():
            if layer in merged:
                region = region.merged()
            self.top.shapes(self.layout.layer(*layer)).insert(region)
        self.layout.write(path)


# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------

def offset(net):
    return RAIL_OFF if net in RAILS else CONTACT_OFF


def end_diff(net):
    """Gate edge to the diffusion end beyond a contact of net."""
    return offset(net) - GATE / 2 + kit.CONTACT / 2 + kit.LICON_DIFF_ENC_END


def row_gap(gap):
    if gap[0] == "e":
        return end_diff(gap[1])
    if gap[0] == "b":
        return end_diff(gap[1]) + kit.DIFF_SPACE + end_diff(gap[2])
    if gap[0] == "c":
        return 2 * (CONTACT_OFF - GATE / 2)   # room for both gates' poly pads
    return kit.POLY_SPACE


def gap_width(index):
    return max(row_gap(PFET_GAPS[index]), row_gap(NFET_GAPS[index]))


def column_centres():
    centres, x = [], gap_width(0)
    for index in range(len(COLUMNS)):
        centres.append(x + GATE / 2)
        x += GATE + gap_width(index + 1)
    return centres, x


def contact_sites(gaps, centres):
    """(net, x, left column, right column) for every contact of a row."""
    sites = []
    for index, gap in enumerate(gaps):
        left = index - 1 if index > 0 else None
        right = index if index < len(centres) else None
        if gap[0] == "e":
            column = right if right is not None else left
            side = -1 if right is not None else 1
            sites.append((gap[1], centres[column] + side * offset(gap[1]), column, column))
        elif gap[0] == "c":
            sites.append((gap[1], (centres[left] + centres[right]) / 2, left, right))
        elif gap[0] == "b":
            sites.append((gap[1], centres[left] + offset(gap[1]), left, left))
            sites.append((gap[2], centres[right] - offset(gap[2]), right, right))
    return sites


# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

def draw_row(draw, centres, gaps, widths, pfet):
    """Diffusion, gates and source/drain contacts of one row."""
    def span(width):
        return (Y_PDIFF_BOT, Y_PDIFF_BOT + width) if pfet else (Y_NDIFF_TOP - width, Y_NDIFF_TOP)

    # gate areas and diffusion on either side
    for index, x in enumerate(centres):
        y0, y1 = span(widths[index])
        left, right = gaps[index], gaps[index + 1]
        if left[0] in "eb":
            reach_left = end_diff(left[-1])
        else:
            reach_left = (x - centres[index - 1]) / 2 - GATE / 2
        if right[0] in "eb":
            reach_right = end_diff(right[1])
        else:
            reach_right = (centres[index + 1] - x) / 2 - GATE / 2
        draw.rect(kit.DIFF, x - GATE / 2 - reach_left, y0, x + GATE / 2 + reach_right, y1)

    # contacts, their li and met1
    sites = []
    for net, x, left, right in contact_sites(gaps, centres):
        y0, y1 = span(min(widths[left], widths[right]))
        if net in RAILS:
            # rail li then stays clear of the gate pads in the channel
            y0, y1 = (y0 + 0.1, y1) if pfet else (y0, y1 - 0.1)
        count = int((y1 - y0 - 2 * kit.LICON_DIFF_ENC_END - kit.CONTACT) / (2 * kit.CONTACT)) + 1
        first = (y0 + y1) / 2 - (count - 1) * kit.CONTACT
        for step in range(count):
            draw.centred(kit.LICON, x, first + 2 * kit.CONTACT * step, kit.CONTACT, kit.CONTACT)
        li_bottom = first - kit.CONTACT / 2 - kit.LI_LICON_ENC_END
        li_top = first + 2 * kit.CONTACT * (count - 1) + kit.CONTACT / 2 + kit.LI_LICON_ENC_END
        if net == "vdd":
            draw.rect(kit.LI, x - kit.LI_WIDTH / 2, li_bottom, x + kit.LI_WIDTH / 2, Y_VDD)
        elif net == "vss":
            draw.rect(kit.LI, x - kit.LI_WIDTH / 2, Y_VSS, x + kit.LI_WIDTH / 2, li_top)
        else:
            draw.rect(kit.LI, x - kit.LI_WIDTH / 2, li_bottom, x + kit.LI_WIDTH / 2, li_top)
            sites.append((net, x, li_bottom, li_top))
    return sites


def draw_gates(draw, centres):
    """Poly of every column, a poly contact on the gate pad row."""
    pads = {}
    for index, (net, wp, wn) in enumerate(COLUMNS):
        x = centres[index]
        draw.rect(kit.POLY, x - GATE / 2, Y_NDIFF_TOP - wn - kit.POLY_OVER_DIFF,
                  x + GATE / 2, Y_PDIFF_BOT + wp + kit.POLY_OVER_DIFF)
        draw.centred(kit.POLY, x, Y_GATE_PAD, kit.CONTACT + 2 * kit.LICON_POLY_ENC,
                     kit.CONTACT + 2 * kit.LICON_POLY_ENC_END)
        draw.centred(kit.LICON, x, Y_GATE_PAD, kit.CONTACT, kit.CONTACT)
        draw.centred(kit.LI, x, Y_GATE_PAD, kit.LI_WIDTH, 0.35)
        mcon(draw, x, Y_GATE_PAD)
        pads.setdefault(net, []).append(x)
    first, last = centres[0], centres[-1]
    draw.rect(kit.NPC, first - 0.3, Y_GATE_PAD - 0.185, last + 0.3, Y_GATE_PAD + 0.185)
    return pads


# ------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------

def via(draw, x, y):
    draw.centred(kit.VIA1, x, y, kit.VIA1_SIZE, kit.VIA1_SIZE)
    draw.centred(kit.MET1, x, y, VIA_PAD_W, VIA_PAD_L)
    draw.centred(kit.MET2, x, y, VIA_PAD_L, VIA_PAD_W)


def mcon(draw, x, y):
    draw.centred(kit.MCON, x, y, kit.CONTACT, kit.CONTACT)
    draw.centred(kit.MET1, x, y, M1_PAD, kit.CONTACT + 2 * kit.MET1_MCON_ENC_END)


def riser(draw, x, y_from, y_to):
    draw.rect(kit.MET1, x - M1_WIRE / 2, min(y_from, y_to), x + M1_WIRE / 2, max(y_from, y_to))


def wire(draw, pads, psites, nsites):
    """Tie each net's gate pads and contacts to its met2 track.

    Metal is kept to the via stacks and the risers between them, because
    wiring on rst, ar and br lengthens the reset overlap.
    """
    points = {}
    for net, x, bottom, top in psites:
        if net not in TRACKS:
            continue
        y = Y_TRACK[TRACKS[net]]
        reach = kit.CONTACT / 2 + 0.085
        draw.rect(kit.LI, x - kit.LI_WIDTH / 2, min(bottom, y - reach), x + kit.LI_WIDTH / 2, max(top, y + reach))
        mcon(draw, x, y)
        points.setdefault(net, set()).add(x)
    for net, x, bottom, top in nsites:
        if net not in TRACKS:
            continue
        y = Y_TRACK[TRACKS[net]]
        low = min(top - 0.085, Y_NDIFF_TOP - 0.2)   # keeps its met1 clear of the gate pads
        mcon(draw, x, low)
        riser(draw, x, low, y)
        points.setdefault(net, set()).add(x)
    for net, xs in pads.items():
        if net not in TRACKS:
            continue
        for x in xs:
            riser(draw, x, Y_GATE_PAD, Y_TRACK[TRACKS[net]])
            points.setdefault(net, set()).add(x)
    for net, xs in points.items():
        y = Y_TRACK[TRACKS[net]]
        for x in xs:
            via(draw, x, y)
        draw.rect(kit.MET2, min(xs), y - M2_WIRE / 2, max(xs), y + M2_WIRE / 2)
    return points


def wire_rx(draw, nsites):
    """The nfet stack node rx sits on both sides of xn9."""
    xs = [x for net, x, bottom, top in nsites if net == "rx"]
    for x in xs:
        mcon(draw, x, Y_RX_TRACK)
        via(draw, x, Y_RX_TRACK)
    draw.rect(kit.MET2, min(xs), Y_RX_TRACK - M2_WIRE / 2, max(xs), Y_RX_TRACK + M2_WIRE / 2)


# ------------------------------------------------------------------
# Wells, taps and rails
# ------------------------------------------------------------------

def draw_rails(draw, width):
    pdiff_top = Y_PDIFF_BOT + max(wp for net, wp, wn in COLUMNS)
    ndiff_bot = Y_NDIFF_TOP - max(wn for net, wp, wn in COLUMNS)
    left, right = -0.18, width + 0.18

    # wells and implants
    draw.rect(kit.NWELL, left, Y_NWELL_BOT, right, Y_VDD + TAP_H / 2 + 0.18)
    draw.rect(kit.PSDM, 0 - 0.125, Y_PDIFF_BOT - 0.125, width + 0.125, (pdiff_top + Y_VDD - TAP_H / 2) / 2)
    draw.rect(kit.NSDM, left + 0.18 - 0.125, (pdiff_top + Y_VDD - TAP_H / 2) / 2,
              right - 0.18 + 0.125, Y_VDD + TAP_H / 2 + 0.125)
    draw.rect(kit.NSDM, 0 - 0.125, (ndiff_bot + Y_VSS + TAP_H / 2) / 2, width + 0.125, Y_NDIFF_TOP + 0.125)
    draw.rect(kit.PSDM, 0 - 0.125, Y_VSS - TAP_H / 2 - 0.125, width + 0.125, (ndiff_bot + Y_VSS + TAP_H / 2) / 2)

    # taps with li and met1 rails
    for y, net in ((Y_VDD, "vdd"), (Y_VSS, "vss")):
        draw.rect(kit.TAP, 0, y - TAP_H / 2, width, y + TAP_H / 2)
        draw.rect(kit.LI, 0, y - TAP_H / 2, width, y + TAP_H / 2)
        draw.rect(kit.MET1, 0, y - RAIL_H / 2, width, y + RAIL_H / 2)
        count = int((width - 0.3) / 0.36)
        start = round((width - 0.36 * (count - 1)) / 2 / kit.GRID) * kit.GRID
        for step in range(count):
            draw.centred(kit.LICON, start + 0.36 * step, y, kit.CONTACT, kit.CONTACT)
            draw.centred(kit.MCON, start + 0.36 * step, y, kit.CONTACT, kit.CONTACT)
        draw.label(net, kit.MET1, kit.MET1_PIN, kit.MET1_LABEL, 0.1, y - 0.2, 0.5, y + 0.2)


# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

def draw_ports(draw, pads, points):
    for net in INPUTS:
        x = pads[net][0]
        draw.rect(kit.MET1, x - M1_PAD / 2, Y_GATE_PAD - 0.2, x + M1_PAD / 2, Y_GATE_PAD + 0.2)
        draw.label(net, kit.MET1, kit.MET1_PIN, kit.MET1_LABEL,
                   x - 0.07, Y_GATE_PAD - 0.07, x + 0.07, Y_GATE_PAD + 0.07)
    for net in ("up", "dn"):
        x, y = min(points[net]), Y_TRACK[TRACKS[net]]
        draw.label(net, kit.MET2, kit.MET2_PIN, kit.MET2_LABEL, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def main(path):
    draw = Drawing()
    centres, width = column_centres()
    psites = draw_row(draw, centres, PFET_GAPS, [wp for net, wp, wn in COLUMNS], True)
    nsites = draw_row(draw, centres, NFET_GAPS, [wn for net, wp, wn in COLUMNS], False)
    pads = draw_gates(draw, centres)
    points = wire(draw, pads, psites, nsites)
    wire_rx(draw, nsites)
    draw_rails(draw, width)
    draw_ports(draw, pads, points)
    draw.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: pfd_dyn.py GDS")
    main(sys.argv[1])
