# ------------------------------------------------------------------
# implant_enclosure.py   nsdm and psdm around diffusion and tap
# ------------------------------------------------------------------
"""Check the implant enclosure of the drawn blocks: implant_enclosure.py GDS...

The kit's rules nsd.5a and psd.5a ask nsdm and psdm to enclose the
diffusion and tap under them by 0.125 um. The KLayout deck that the
sign-off runs (sky130A_mr.drc) has no such rule, so this check stands in
for it. Butting edges are not excused, because no drawn block has one.

Prints each miss as: cell rule: count at (x, y) ..., the centre of each
edge pair in um. Exit 0 with none, 1 with a miss, 2 for a file that
can't be read or lacks diffusion and tap, nsdm or psdm.

Needs klayout.db (the interpreter of the layout scripts).
"""

import sys

import klayout.db as db

ENCLOSURE_UM = 0.125
DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)
RULES = (("nsd.5a", NSDM), ("psd.5a", PSDM))


class CheckError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def misses(path):
    """{rule: [(x, y), ...]} of one GDS, centres in um."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: can't be read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, 1 needed")
    top = tops[0]
    active = region(layout, top, DIFF) + region(layout, top, TAP)
    if active.is_empty():
        raise CheckError(f"{path}: no diffusion or tap")
    found = {}
    for rule, layer in RULES:
        implant = region(layout, top, layer).merged()
        if implant.is_empty():
            raise CheckError(f"{path}: no implant on layer {layer[0]}/{layer[1]}")
        inside = (active & implant).merged()
        pairs = implant.enclosing_check(inside, round(ENCLOSURE_UM / layout.dbu),
                                        db.Metrics.Euclidian)
        found[rule] = [(round(p.bbox().center().x * layout.dbu, 3),
                        round(p.bbox().center().y * layout.dbu, 3)) for p in pairs.each()]
    return top.name, found


def main(paths):
    if not paths:
        print("implant_enclosure.py: no GDS given", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            cell, found = misses(path)
        except CheckError as error:
            print(f"implant_enclosure.py: {error}", file=sys.stderr)
            return 2
        for rule, where in found.items():
            if where:
                failed = True
                at = ", ".join(f"({x:g}, {y:g})" for x, y in sorted(where))
                print(f"{cell} {rule}: {len(where)} at {at}")
            else:
                print(f"{cell} {rule}: none")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
