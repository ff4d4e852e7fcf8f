# Draws doc/layout.png from the drawn core with the kit's layer colours.
# klayout -zz -r scripts/plot_layout.py [-rd gds=build/gds/lawmix_core.gds] [-rd out=doc/layout.png]
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
source = globals().get("gds", os.path.join(root, "build", "gds", "lawmix_core.gds"))
target = globals().get("out", os.path.join(root, "doc", "layout.png"))
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
width = 1600
height = int(width * box.height() / box.width()) + 40
view.save_image_with_options(target, width, height, 0, 2, 0, pya.DBox(), False)
print(f"wrote {target}: {width} x {height} px, {os.path.getsize(target) // 1024} KB")
