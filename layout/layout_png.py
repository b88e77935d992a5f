# ============================================================================
# layout_png.py  Picture of a drawn layout
# ============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour, name
LAYERS = [
    (64, 20, 0xC8E6C9, "nwell"),
    (65, 20, 0x43A047, "diff"),
    (66, 20, 0xE53935, "poly"),
    (67, 20, 0x8E24AA, "li1"),
    (68, 20, 0x1E88E5, "met1"),
    (69, 20, 0xFB8C00, "met2"),
    (70, 20, 0x00897B, "met3"),
    (89, 44, 0x6D4C41, "capm"),
    (71, 20, 0xFDD835, "met4"),
    (72, 20, 0x90A4AE, "met5"),
]

# The integrators and the column are drawn at one scale, so their pictures
# compare.
PIXELS_PER_UM = 7
MARGIN_UM = 2


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()

    for layer, datatype, colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5 if layer == 64 else 2
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)

    box = view.cellview(index).layout().top_cell().dbbox()
    box = box.enlarged(MARGIN_UM, MARGIN_UM)
    view.zoom_box(box)
    width = round(box.width() * PIXELS_PER_UM)
    height = round(box.height() * PIXELS_PER_UM)
    view.save_image(png, width, height)
    size = os.path.getsize(png)
    if size > 200_000:
        sys.exit(f"{png} is {size} bytes, over 200 kB")
    print(f"wrote {png}, {size} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
