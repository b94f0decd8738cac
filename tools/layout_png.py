# Generates doc/ldo_ffwd_layout.png from the drawn GDS: the whole cell beside its device strip.
# Magic's PNM plot draws almost no layers without a display, so KLayout draws the picture.
import os
import sys

import pya

PANEL = 460
STRIP = pya.DBox(-4.0, -1.5, 24.0, 17.0)

layout_file = globals().get("gds", "build/layout/ldo_ffwd.gds")
png_file = globals().get("png", "doc/ldo_ffwd_layout.png")
if not os.path.isfile(layout_file):
    sys.exit(f"layout_png: no layout at {layout_file}; run make layout first")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(layout_file, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()

cell = view.active_cellview().layout().top_cell()
whole = view.get_pixels_with_options(PANEL, PANEL, 1, 2, 0, cell.dbbox().enlarged(2.0, 2.0))
strip = view.get_pixels_with_options(PANEL, PANEL, 1, 2, 0, STRIP)

# the two panels side by side, with a grey rule between them
gap = 8
image = pya.PixelBuffer(2 * PANEL + gap, PANEL)
image.fill(0xffc0c0c0)
for y in range(PANEL):
    for x in range(PANEL):
        image.set_pixel(x, y, whole.pixel(x, y))
        image.set_pixel(PANEL + gap + x, y, strip.pixel(x, y))

os.makedirs(os.path.dirname(png_file) or ".", exist_ok=True)
image.write_png(png_file)
print(f"layout_png: wrote {png_file} ({os.path.getsize(png_file)} bytes)")
