import os
import sys

import klayout.db as db
import klayout.lay as lay

# makes the committed doc/layout_NAME.png from build/layout/NAME.gds

SIDE = 800

source, target = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
for path in (source, properties):
    if not os.path.isfile(path):
        sys.exit(f"png.py: no file {path}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()

# drop layers that only mark devices, which would hide the drawing
hidden = ("HeatTrans", "HeatRes", "TEXT", "Substrate", "PolyRes", "EXTBlock", "nBuLay")
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if any(node.name.startswith(name) for name in hidden):
        node.visible = False
        view.set_layer_properties(layers, node)
    layers.next()

# the longer side gets SIDE pixels, so that tall cells stay small files
box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
scale = SIDE / max(box.width(), box.height())
width = max(1, round(scale * box.width()))
height = max(1, round(scale * box.height()))
view.save_image_with_options(target, width, height, 0, 0, 0, box, False)
if not os.path.isfile(target):
    sys.exit(f"png.py: {target} not written")
