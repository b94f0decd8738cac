# Picture of the ldo_cmp layout in the kit's layer colours, for doc/ldo_cmp_layout.png.
import os

import pya

gds = globals().get("gds", "build/layout/ldo_cmp.gds")
png = globals().get("png", "doc/ldo_cmp_layout.png")
width = 900

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.box()
view.save_image(png, width, round(width * box.height() / box.width()))
