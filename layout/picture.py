import os
import sys

import pya

# KLayout passes gds, png, layers ("drawn" or "routed") and size ("WIDTHxHEIGHT") with -rd.
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = {
    "drawn": {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (128, 0), (36, 0)},
    "routed": {(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)},  # Metal1 to Metal5, TopMetal1
}
gds_path = os.path.join(ROOT, gds)  # noqa: F821
png_path = os.path.join(ROOT, png)  # noqa: F821
shown = LAYERS[layers]  # noqa: F821
width, height = (int(side) for side in size.split("x"))  # noqa: F821

if not os.path.exists(gds_path):
    sys.stderr.write(f"{gds_path} is missing; build it first\n")
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds_path, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()

# Layers are drawn hollow, because filled metals hide each other and compress badly.
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    info = pya.LayerInfo.from_string(node.source.split("@")[0]) if node.source else None
    node.visible = bool(info) and (info.layer, info.datatype) in shown
    node.dither_pattern = 1
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png_path, width, height)
print(f"wrote {png_path}")
