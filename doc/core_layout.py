# Renders doc/core_layout.png from build/layout/core.gds (make layout first); the PNG is generated
import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "core.gds")
png = os.path.join(root, "doc", "core_layout.png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.isfile(gds):
    sys.exit(f"no layout at {gds}: run make layout")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
if os.path.isfile(layers):
    view.load_layer_props(layers)

# wells, diffusion, poly and the first three metals; the vdd plate on metal4 would hide the array
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(node, props)
    node.next()

view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 860)
print(f"wrote {png}")
