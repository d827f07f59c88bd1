# -----------------------------------------------------------------------------
# plot.py    datasheet picture of the drawn PTAT core
# -----------------------------------------------------------------------------

import sys

import klayout.db as db
import klayout.lay as lay

gds_path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ptat_core.gds"
png_path = sys.argv[2] if len(sys.argv) > 2 else "doc/ptat_core_layout.png"

# Layers shown, bottom to top, with fill colours
LAYERS = [
    ((64, 20), "nwell",   0x9c9c9c),
    ((65, 20), "diff",    0x2e8b57),
    ((66, 20), "poly",    0xd0453c),
    ((66, 13), "rpoly",   0xff9c3c),
    ((67, 20), "li",      0x8f5fc8),
    ((68, 20), "met1",    0x3c6fd0),
    ((69, 20), "met2",    0xd0c03c),
    ((70, 20), "met3",    0x3cc0c0),
    ((71, 20), "met4",    0xc03cc0),
    ((89, 44), "capm",    0x5a5a5a),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds_path, True)
view.max_hier()

view.clear_layers()
for (layer, datatype), name, colour in LAYERS:
    properties = lay.LayerProperties()
    properties.source = f"{layer}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)

# Image sized to the cell's aspect, at most 900 pixels on a side
box = view.active_cellview().layout().top_cell().dbbox()
scale = 900.0 / max(box.width(), box.height())
view.zoom_fit()
view.save_image(png_path, max(200, int(box.width() * scale)),
                max(200, int(box.height() * scale)))
print(f"wrote {png_path}")
