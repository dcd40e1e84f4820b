# Picture of a drawn cell's layout for the docs, drawn with the kit's layer colours
# (klayout -b -r layout/plot.py -rd cell=out_driver -rd height=600; biessa_core by default)
import os

import pya

name = globals().get("cell") or "biessa_core"
gds = os.environ.get("LAYOUT_GDS", f"build/layout/{name}.gds")
png = os.environ.get("LAYOUT_PNG", f"doc/plots/{name}_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1200, int(globals().get("height") or 400))
print("wrote", png)
