# Core layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

PDK = os.environ["PDK_ROOT"]
LAYER_PROPERTIES = f"{PDK}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SOURCE = "build/gds/core.gds"
OUTPUT = "doc/core_layout.png"
WIDTH, HEIGHT = 900, 800

# layers drawn, bottom up; the rest are hidden to keep the picture readable
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}

if not os.path.exists(SOURCE):
    sys.exit(f"{SOURCE} is missing; run make gds first")

print(f"reading {SOURCE}")
view = lay.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

# hide all but the main layers
properties = view.begin_layers()
while not properties.at_end():
    node = properties.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    properties.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# The picture is generated; it is remade by make doc/core_layout.png.
view.save_image(OUTPUT, WIDTH, HEIGHT)
print(f"wrote {OUTPUT}, {os.path.getsize(OUTPUT) // 1024} kB")
