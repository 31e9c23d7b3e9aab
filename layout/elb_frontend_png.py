import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "elb_frontend.gds")
PNG = os.path.join(ROOT, "doc", "elb_frontend_layout.png")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (128, 0), (36, 0)}

if not os.path.exists(GDS):
    sys.stderr.write(f"{GDS} is missing; run make layout first\n")
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()

# Fill patterns of every layer at once make the picture unreadable and large.
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    info = pya.LayerInfo.from_string(node.source.split("@")[0]) if node.source else None
    node.visible = bool(info) and (info.layer, info.datatype) in SHOWN
    node.dither_pattern = 1
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 1100, 760)
print(f"wrote {PNG}")
