# Renders a cell's layout to PNG: klayout -zz -r doc/layout_picture.py -rd gds=... -rd png=... [-rd height=PIXELS]
import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = os.environ.get("PDK", "sky130A")

view = pya.LayoutView()
view.load_layout(gds, 0)
properties = os.path.join(PDK_ROOT, PDK, "libs.tech", "klayout", "tech", f"{PDK}.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image_with_options(png, 2400, int(globals().get("height", "900")), 0, 0, 0, pya.DBox(), False)
print(f"wrote {png}")
