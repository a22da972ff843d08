# Generates doc/lah_core.png, the plot of the drawn core, from build/gds/lah_core.gds
# (make layout). Run with the Python that has the klayout module:
#   $PYTHON_EXE layout/lah_core_png.py [GDS] [PNG]
import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "gds", "lah_core.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "doc", "lah_core.png")

# LAYERS SHOWN
# GDS layer, datatype, fill colour
shown = [
    (64, 18, "#b0c4de"),  # deep n-well
    (64, 20, "#9fd39f"),  # n-well
    (65, 20, "#2e8b57"),  # diffusion
    (66, 20, "#d24040"),  # poly
    (67, 20, "#6a5acd"),  # li
    (68, 20, "#4682b4"),  # metal1
    (69, 20, "#c08030"),  # metal2
    (70, 20, "#8fbc2f"),  # metal3
    (89, 44, "#ff69b4"),  # MIM
    (71, 20, "#9370db"),  # metal4
    (72, 20, "#20b2aa"),  # metal5
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2")
index = view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour in shown:
    props = lay.LayerProperties()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()

# 1100 pixels on the long side keeps the file small
box = view.cellview(index).layout().top_cell().dbbox().enlarged(5, 5)
scale = 1100.0 / max(box.width(), box.height())
view.save_image_with_options(png, int(box.width() * scale), int(box.height() * scale), 0, 0, 0, box, False)
print(f"{png}: {os.path.getsize(png)} bytes")
