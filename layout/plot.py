# Picture of biessa_core's layout for the docs, drawn with the kit's layer colours
import os

import pya

gds = os.environ.get("LAYOUT_GDS", "build/layout/biessa_core.gds")
png = os.environ.get("LAYOUT_PNG", "doc/plots/biessa_core_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1200, 400)
print("wrote", png)
