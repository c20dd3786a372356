"""Render the drawn core to a PNG with the kit's layer colours (klayout -zz -r)."""

import os

import pya

root = os.environ.get("PDK_ROOT", "/opt/pdk")
gds = os.environ.get("LEITH_GDS", "build/layout/leith_rail_core.gds")
png = os.environ.get("LEITH_PNG", "doc/layout.png")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(f"{root}/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# fill and implant layers hide the devices, so only wells, diffusion, poly and metals are shown
shown = {64, 65, 66, 67, 68, 69, 70, 71, 72, 75, 89}
for layer in view.each_layer():
    layer.visible = layer.source_layer in shown and layer.source_datatype in (20, 44, 0, 16, 5)

view.zoom_fit()
view.save_image(png, 1200, 560)
print(f"{png} from {gds}")
