#!/usr/bin/env python3
# Generates doc/driver_layout.png, a picture of the drawn driver from build/layout/driver.gds in the
# PDK's KLayout layer colours. make layout-png runs it with $PYTHON_EXE, which has the klayout module.
# Usage: layout_png.py GDS PNG [WIDTH_PX]

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
klayout_path = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
colours = os.path.join(klayout_path, "tech", "sg13g2.lyp")
for path in (gds, colours):
    if not os.path.isfile(path):
        sys.exit(f"layout_png: no file {path}")

# Load the layout with the PDK's layer properties
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "1.5")
cell_view = view.cellview(view.load_layout(gds, True))
view.load_layer_props(colours)

# Show only diffusion, poly, pSD, Metal1 to Metal3, their vias and the label text
shown = {"1/0", "5/0", "14/0", "8/0", "19/0", "10/0", "29/0", "30/0", "10/25", "30/25"}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current().dup()
    properties.visible = properties.source.split("@")[0] in shown
    view.set_layer_properties(layer, properties)
    layer.next()

# Save the whole cell at the layout's aspect ratio
view.max_hier()
view.zoom_fit()
box = cell_view.layout().top_cell().dbbox()
height = int(width * box.height() / box.width()) if box.width() else width
view.save_image_with_options(png, width, height, 0, 1, 0, db.DBox(), False)
print(f"wrote {png} ({width} x {height} px)")
