# ------------------------------------------------------------------
# pfd_dyn.py   layout of the dynamic phase-frequency detector
# ------------------------------------------------------------------
"""Draw pfd_dyn as two mirrored halves about a shared vss rail: pfd_dyn.py GDS.

One function draws a half as an nfet row beside vss and a pfet row
beside its own vdd rail, every column a pfet and an nfet on one poly
gate. The reference half lies above the vss rail and the feedback half
is its mirror image below, so up and dn leave the east edge, which
faces cp_sb, at mirrored heights.
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

CELL = "pfd_dyn"

# ------------------------------------------------------------------
# Columns of a half, west to east: gate net, pfet W, nfet W (L 0.15)
# ------------------------------------------------------------------

# Generic nets: ck clock input, a precharge node, b evaluate node, o
# output, ov and ovn override and its inverse, other the other half's b.
COLUMNS = [
    ("other", 2.5, 0),      # 1 xp9
    ("b",     2.5, 2),      # 2 xp8  xn8
    ("lock",  1,   2),      # 3 xp14 xn14
    ("rst",   1,   6),      # 4 xp2  xn1
    ("ck",    1,   8),      # 5 xp1  xn2
    ("a",     12,  8),      # 6 xp3  xn3
    ("b",     3,   3),      # 7 xp4  xn4
    ("ovn",   3,   3),      # 8 xp5  xn5
    ("ov",    1,   0.5),    # 9 xp6  xn6
]

# Diffusion between columns, gap 0 (west end) to gap 9 (east end).
# ("c", net) shared and contacted, ("u",) shared without contact,
# ("b", west, east) broken with a contact on each side, ("e", net) end,
# None where the column beside it has no device in that row.
PFET_GAPS = [
    ("e", "rst"), ("u",), ("c", "vdd"), ("b", "rst", "a"), ("u",),
    ("c", "vdd"), ("b", "b", "vdd"), ("c", "o"), ("c", "vdd"), ("e", "ovn"),
]
NFET_GAPS = [
    None, ("e", "rst"), ("u",), ("c", "vss"), ("b", "a", "b"),
    ("u",), ("b", "vss", "o"), ("u",), ("c", "vss"), ("e", "ovn"),
]

# Horizontal met2 tracks over the pfet row; nets on one track never
# overlap in x.
TRACKS = {"rst": 0, "o": 0, "a": 1, "ovn": 1, "b": 2}

HALVES = {
    "reference": {"ck": "ckref", "a": "ar", "b": "br", "other": "bf", "o": "up",
                  "ov": "lag", "ovn": "lag_n"},
    "feedback":  {"ck": "ckfb", "a": "af", "b": "bf", "other": "br", "o": "dn",
                  "ov": "lead", "ovn": "lead_n"},
}

# ------------------------------------------------------------------
# Geometry (um)
# ------------------------------------------------------------------

GATE        = 0.15
CONTACT_OFF = 0.35     # gate centre to contact centre, clears a via pad beside a riser
RAIL_OFF    = 0.215    # rail contacts carry li alone, so they sit at the minimum
RAILS       = ("vdd", "vss")
INNER_END   = 0.6      # an end contact inside the row clears the next column's gate pad

TAP_H       = 0.41
RAIL_H      = 0.48
Y_VSS       = 0.0
Y_NDIFF_TOP = 0.5 + max(wn for net, wp, wn in COLUMNS)
Y_GATE_PAD  = Y_NDIFF_TOP + 0.3
Y_NWELL_BOT = Y_NDIFF_TOP + 0.4
Y_PDIFF_BOT = Y_NDIFF_TOP + 0.65     # 0.235 from the poly contacts (licon.9 with psdm.5a)
Y_TRACK     = [Y_PDIFF_BOT + 0.3 + 0.45 * index for index in range(3)]
Y_VDD       = Y_PDIFF_BOT + max(wp for net, wp, wn in COLUMNS) + kit.DIFF_SPACE + TAP_H / 2

# West of the columns: the vdd strap between the two rails, then the
# met3 risers that take each half's b to the other half's xp9.
X_STRAP     = 0.4
X_CROSS     = {"reference": 1.1, "feedback": 1.8}
X_COLUMNS   = 2.4

M1_PAD      = 0.23     # met1 over one mcon
M1_WIRE     = 0.14
M2_WIRE     = 0.14
M3_WIRE     = 0.3
VIA_PAD_W   = 0.26
VIA_PAD_L   = 0.32


def um(value):
    return int(round(value / kit.GRID)) * int(round(kit.GRID * 1000))


class Drawing:
    """Shapes of the top cell, merged per layer at the end.

    With sign -1 every y is mirrored about the vss rail.
    """

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.shapes = {}
        self.sign = 1

    def rect(self, layer, x0, y0, x1, y1):
        y0, y1 = self.sign * y0, self.sign * y1
        box = db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
        self.shapes.setdefault(layer, db.Region()).insert(box)

    def centred(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, net, layer, pin, text, x0, y0, x1, y1):
        self.rect(pin, x0, y0, x1, y1)
        index = self.layout.layer(*text)
        position = db.Trans(um((x0 + x1) / 2), um(self.sign * (y0 + y1) / 2))
        self.top.shapes(index).insert(db.Text(net, position))

    def write(self, path):
        merged = (kit.DIFF, kit.TAP, kit.POLY, kit.LI, kit.MET1, kit.MET2, kit.MET3, kit.NWELL,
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


def row_gap(gap, inner):
    if gap is None:
        return 0
    if gap[0] == "e":
        return max(end_diff(gap[1]), INNER_END) if inner else end_diff(gap[1])
    if gap[0] == "b":
        return end_diff(gap[1]) + kit.DIFF_SPACE + end_diff(gap[2])
    if gap[0] == "c":
        return 2 * (CONTACT_OFF - GATE / 2)   # room for both gates' poly pads
    return kit.POLY_SPACE


def gap_width(index):
    inner = 0 < index < len(COLUMNS)
    return max(row_gap(PFET_GAPS[index], inner), row_gap(NFET_GAPS[index], inner))


def column_centres():
    centres, x = [], X_COLUMNS + gap_width(0)
    for index in range(len(COLUMNS)):
        centres.append(x + GATE / 2)
        x += GATE + gap_width(index + 1)
    return centres, x


def contact_sites(gaps, centres):
    """(net, x, left column, right column) for every contact of a row."""
    sites = []
    for index, gap in enumerate(gaps):
        if gap is None:
            continue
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
    """Diffusion and source/drain contacts of one row of a half."""
    def span(width):
        return (Y_PDIFF_BOT, Y_PDIFF_BOT + width) if pfet else (Y_NDIFF_TOP - width, Y_NDIFF_TOP)

    # gate areas and diffusion on either side
    for index, x in enumerate(centres):
        if not widths[index]:
            continue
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
        bottom = Y_NDIFF_TOP - wn - kit.POLY_OVER_DIFF if wn else Y_GATE_PAD - 0.165
        draw.rect(kit.POLY, x - GATE / 2, bottom, x + GATE / 2, Y_PDIFF_BOT + wp + kit.POLY_OVER_DIFF)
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


def via2(draw, x, y):
    draw.centred(kit.VIA2, x, y, kit.VIA2_SIZE, kit.VIA2_SIZE)
    draw.centred(kit.MET2, x, y, kit.VIA2_SIZE + 2 * kit.MET2_VIA2_ENC_END,
                 kit.VIA2_SIZE + 2 * kit.MET2_VIA2_ENC_END)
    draw.centred(kit.MET3, x, y, M3_WIRE + 0.04, M3_WIRE + 0.04)


def mcon(draw, x, y):
    draw.centred(kit.MCON, x, y, kit.CONTACT, kit.CONTACT)
    draw.centred(kit.MET1, x, y, M1_PAD, kit.CONTACT + 2 * kit.MET1_MCON_ENC_END)


def riser(draw, layer, x, y_from, y_to, width):
    draw.rect(layer, x - width / 2, min(y_from, y_to), x + width / 2, max(y_from, y_to))


def wire(draw, pads, psites, nsites, reach):
    """Tie each net's gate pads and contacts to its met2 track.

    reach gives a track's extra x span by net (the b crossing, the output pin).
    """
    points = {}
    for net, x, bottom, top in psites:
        if net not in TRACKS:
            continue
        y = Y_TRACK[TRACKS[net]]
        over = kit.CONTACT / 2 + 0.085
        draw.rect(kit.LI, x - kit.LI_WIDTH / 2, min(bottom, y - over), x + kit.LI_WIDTH / 2, max(top, y + over))
        mcon(draw, x, y)
        points.setdefault(net, set()).add(x)
    for net, x, bottom, top in nsites:
        if net not in TRACKS:
            continue
        y = Y_TRACK[TRACKS[net]]
        low = min(top - 0.085, Y_NDIFF_TOP - 0.2)   # keeps its met1 clear of the gate pads
        mcon(draw, x, low)
        riser(draw, kit.MET1, x, low, y, M1_WIRE)
        points.setdefault(net, set()).add(x)
    for net, xs in pads.items():
        if net not in TRACKS:
            continue
        for x in xs:
            riser(draw, kit.MET1, x, Y_GATE_PAD, Y_TRACK[TRACKS[net]], M1_WIRE)
            points.setdefault(net, set()).add(x)
    for net, xs in points.items():
        y = Y_TRACK[TRACKS[net]]
        for x in xs:
            via(draw, x, y)
        ends = list(xs) + list(reach.get(net, []))
        draw.rect(kit.MET2, min(ends), y - M2_WIRE / 2, max(ends), y + M2_WIRE / 2)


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
    for y in (Y_VDD, Y_VSS):
        draw.rect(kit.TAP, 0, y - TAP_H / 2, width, y + TAP_H / 2)
        draw.rect(kit.LI, 0, y - TAP_H / 2, width, y + TAP_H / 2)
        draw.rect(kit.MET1, 0, y - RAIL_H / 2, width, y + RAIL_H / 2)
        count = int((width - 0.3) / 0.36)
        start = round((width - 0.36 * (count - 1)) / 2 / kit.GRID) * kit.GRID
        for step in range(count):
            draw.centred(kit.LICON, start + 0.36 * step, y, kit.CONTACT, kit.CONTACT)
            draw.centred(kit.MCON, start + 0.36 * step, y, kit.CONTACT, kit.CONTACT)


# ------------------------------------------------------------------
# One half
# ------------------------------------------------------------------

def draw_half(draw, name, centres, width):
    """Devices and wiring of one half; nets are generic until named here."""
    nets = HALVES[name]
    psites = draw_row(draw, centres, PFET_GAPS, [wp for net, wp, wn in COLUMNS], True)
    nsites = draw_row(draw, centres, NFET_GAPS, [wn for net, wp, wn in COLUMNS], False)
    pads = draw_gates(draw, centres)
    reach = {"b": [X_CROSS[name]], "o": [width]}
    wire(draw, pads, psites, nsites, reach)
    draw_rails(draw, width)

    # xp9's gate pad reaches the other half's b through a met2 stub and
    # a met3 riser at that half's crossing
    other = "feedback" if name == "reference" else "reference"
    x_pad, x_cross = pads["other"][0], X_CROSS[other]
    via(draw, x_pad, Y_GATE_PAD)
    draw.rect(kit.MET2, x_cross, Y_GATE_PAD - M2_WIRE / 2, x_pad, Y_GATE_PAD + M2_WIRE / 2)
    via2(draw, x_cross, Y_GATE_PAD)
    via2(draw, X_CROSS[name], Y_TRACK[TRACKS["b"]])

    # ports of the half
    for net in ("ck", "ov"):
        x = pads[net][0]
        draw.rect(kit.MET1, x - M1_PAD / 2, Y_GATE_PAD - 0.2, x + M1_PAD / 2, Y_GATE_PAD + 0.2)
        draw.label(nets[net], kit.MET1, kit.MET1_PIN, kit.MET1_LABEL,
                   x - 0.07, Y_GATE_PAD - 0.07, x + 0.07, Y_GATE_PAD + 0.07)
    y = Y_TRACK[TRACKS["o"]]
    draw.label(nets["o"], kit.MET2, kit.MET2_PIN, kit.MET2_LABEL, width - 0.2, y - 0.07, width, y + 0.07)
    return pads


def main(path):
    draw = Drawing()
    centres, width = column_centres()
    for name, sign in (("reference", 1), ("feedback", -1)):
        draw.sign = sign
        pads = draw_half(draw, name, centres, width)
    draw.sign = 1

    # shared nets between the halves: lock pads, rst tracks, vdd rails
    x_lock = pads["lock"][0]
    via(draw, x_lock, Y_GATE_PAD)
    via(draw, x_lock, -Y_GATE_PAD)
    riser(draw, kit.MET2, x_lock, -Y_GATE_PAD, Y_GATE_PAD, M2_WIRE)
    x_rst = pads["rst"][0]
    riser(draw, kit.MET2, x_rst, -Y_TRACK[TRACKS["rst"]], Y_TRACK[TRACKS["rst"]], M2_WIRE)
    via(draw, X_STRAP, Y_VDD)
    via(draw, X_STRAP, -Y_VDD)
    riser(draw, kit.MET2, X_STRAP, -Y_VDD, Y_VDD, M2_WIRE)

    # met3 crossings of br and bf
    for name, sign in (("reference", 1), ("feedback", -1)):
        riser(draw, kit.MET3, X_CROSS[name], sign * Y_TRACK[TRACKS["b"]], -sign * Y_GATE_PAD, M3_WIRE)

    draw.label("lock", kit.MET1, kit.MET1_PIN, kit.MET1_LABEL,
               x_lock - 0.07, Y_GATE_PAD - 0.07, x_lock + 0.07, Y_GATE_PAD + 0.07)
    draw.label("vdd", kit.MET1, kit.MET1_PIN, kit.MET1_LABEL, 0.8, Y_VDD - 0.2, 1.2, Y_VDD + 0.2)
    draw.label("vss", kit.MET1, kit.MET1_PIN, kit.MET1_LABEL, 0.8, Y_VSS - 0.2, 1.2, Y_VSS + 0.2)
    draw.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: pfd_dyn.py GDS")
    main(sys.argv[1])
