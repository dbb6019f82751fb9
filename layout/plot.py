import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser(description="Draw a GDS layout as a PNG")
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=900)
parser.add_argument("--height", type=int, default=760)
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(args.gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# markers and implants hide the wiring
hidden = {(14, 0), (7, 0), (111, 0), (28, 0), (128, 0), (52, 0), (189, 4), (8, 25), (10, 25), (30, 25), (67, 25), (126, 25),
          (27, 0), (46, 21), (148, 0), (63, 0)}
# and the coils' fill blockages, which cover their windings
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden or layer.source_datatype == 23:
        layer.visible = False
view.save_image(args.png, args.width, args.height)
