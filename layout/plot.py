# ------------------------------------------------------------------
# plot.py   PNG view of a drawn block
# ------------------------------------------------------------------
"""Render a GDS with the kit's layer properties: plot.py GDS PNG [WIDTH]."""

import os
import sys

import klayout.lay as lay


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(lyp):
        sys.exit(f"plot.py: no layer properties at {lyp}")
    view.load_layer_props(lyp)
    view.max_hier()

    # frame the cell itself, with a small margin, at its own aspect ratio
    box = view.cellview(0).layout().top_cell().dbbox()
    box = box.enlarged(0.03 * max(box.width(), box.height()))
    height = max(100, int(width * box.height() / max(box.width(), 1e-9)))
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot.py GDS PNG [WIDTH]")
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:]))
