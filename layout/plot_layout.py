"""Picture of the rectifier core layout."""

import os

import pya

GDS = globals().get("gds", "build/gds/rect_core.gds")
PNG = globals().get("png", "doc/rect_core_layout.png")
WIDTH, HEIGHT = 900, 720
REGION = pya.DBox.from_s(globals()["region"]) if "region" in globals() else pya.DBox()
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}

# Load the layout with the kit's colours
view = pya.LayoutView()
view.set_config("full-hierarchy-new-cell", "true")
view.load_layout(GDS, False)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Hide markers, cuts and implants
entry = view.begin_layers()
while not entry.at_end():
    properties = entry.current().dup()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(entry, properties)
    entry.next()
view.zoom_fit()
view.max_hier_levels = 10

print(f"Writing {PNG} from {GDS}")
view.save_image_with_options(PNG, WIDTH, HEIGHT, 0, 0, 0, REGION, False)
