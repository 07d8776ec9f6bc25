# Writes doc/ccii_core_layout.png, a picture of the drawn ccii_core, from build/gds/ccii_core.gds.
import os

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "gds", "ccii_core.gds")
png = os.path.join(root, "doc", "ccii_core_layout.png")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# metal and device layers only, so the picture stays readable
shown = {(64, 20), (65, 20), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    it.next()
view.zoom_fit()
view.save_image(png, 1000, 680)
print(png, os.path.getsize(png), "bytes")
