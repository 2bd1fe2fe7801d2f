# ==============================================================================
# ring_core_png.py   Ring core layout picture, for klayout -zz
# ==============================================================================

# Run as: klayout -zz -r layout/ring_core_png.py -rd gds=GDS -rd png=PNG

import os

import pya

WIDTH = 1000
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))
