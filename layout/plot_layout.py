"""Render the ramp core's GDS to a small PNG for the docs.

    $PYTHON_EXE layout/plot_layout.py [build/layout/shram_ramp.gds] [docs/plots/shram_ramp_layout.png]

Reads the GDS that layout/shram_ramp.tcl writes (only reads it: the kit's KLayout PCell library is not
needed) and draws the drawn layers in fixed colours, with a title giving the cell's size.
"""
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/shram_ramp.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "docs/plots/shram_ramp_layout.png"
WIDTH = 900

# SKY130 GDS layers, bottom to top: (layer, datatype, name, fill colour, dither pattern)
LAYERS = [
    (64, 20, "nwell", 0xB8D8B8, 1),
    (65, 20, "diff", 0x40A040, 0),
    (65, 44, "tap", 0x80C080, 0),
    (66, 20, "poly", 0xD04040, 0),
    (66, 13, "poly res", 0xE08080, 0),
    (67, 20, "li1", 0x9060C0, 2),
    (68, 20, "met1", 0x4060E0, 2),
    (69, 20, "met2", 0xE0A020, 2),
    (70, 20, "met3", 0x20B0B0, 2),
    (89, 44, "capm", 0xC04080, 1),
    (71, 20, "met4", 0x808080, 3),
]
TITLE = (255, 0)  # a layer of this view only, for the title text


def main():
    layout = db.Layout()
    layout.read(GDS)
    top = layout.top_cell()
    box = top.dbbox()
    title = f"shram_ramp  {box.width():.1f} x {box.height():.1f} um  (SKY130)"
    # the title is a text shape in this in-memory copy only; the cell's own labels stay small
    tl = layout.layer(*TITLE)
    size = box.height() * 0.035
    top.shapes(tl).insert(db.DText(title, db.DTrans(box.left, box.top + size * 0.6), size, -1))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "2")
    view.set_config("default-text-size", "0.6")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-lazy-rendering", "false")
    idx = view.show_layout(layout, False)
    view.max_hier()
    for l, d, name, colour, dither in LAYERS + [(TITLE[0], TITLE[1], "title", 0x000000, 0)]:
        p = lay.LayerProperties()
        p.source = f"{l}/{d}@{idx + 1}"
        p.name = name
        p.fill_color = colour
        p.frame_color = colour
        p.dither_pattern = dither
        p.transparent = name not in ("title",)
        view.insert_layer(view.end_layers(), p)
    full = db.DBox(box.left - 2.0, box.bottom - 2.0, box.right + 2.0, box.top + size * 2.0)
    view.zoom_box(full)
    height = int(WIDTH * full.height() / full.width())
    view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, full, False)
    print(f"{PNG}: {WIDTH} x {height} px, cell {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
