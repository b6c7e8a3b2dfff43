# Layout picture
# Run as: klayout -zz -r layout/plot.py -rd gds=build/layout/trimdac.gds -rd png=doc/trimdac_layout.png
import os
import sys

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    sys.exit("give -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    sys.exit(f"no layout at {gds}")
width = int(globals().get("width", 900))

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Hide the implant and marker layers, which cover the devices
hidden = {81, 86, 93, 94, 95, 235}
for layer in view.each_layer():
    if layer.source_layer in hidden:
        layer.visible = False

# Fit the cell and write the picture
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
print(f"plot: wrote {png} ({width} x {height})")
