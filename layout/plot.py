# Plot of a drawn cell (build/layout/core.gds by default) for doc/, run by `make layout-png`

import os
import pya

GDS = os.environ.get("CORE_GDS", "build/layout/core.gds")
PNG = os.environ.get("CORE_PNG", "doc/core_layout.png")
WIDTH, HEIGHT = (int(side) for side in os.environ.get("CORE_PNG_SIZE", "1400x560").split("x"))
TECH = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# device layers, metals and MIM only, so that the plot reads at this size
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(TECH)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image(PNG, WIDTH, HEIGHT)
print(f"wrote {PNG}")
