"""Layout plot of the charge-division network"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "layout", "cdn.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "doc", "plots", "layout_cdn.png")
layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# Show the drawing layers alone, so the plot stays small and readable
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

print(f"layout_cdn: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()

layout = view.cellview(0).layout()
for properties in view.each_layer():
    info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
    properties.visible = info is not None and (info.layer, info.datatype) in shown

view.zoom_fit()
view.save_image(png, 900, 960)
print(f"layout_cdn: wrote {png} ({os.path.getsize(png) // 1024} kB)")
