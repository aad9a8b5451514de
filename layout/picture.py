# ==============================================================================
# picture.py   small PNG of a drawn cell
# ==============================================================================
#
# Usage: klayout -zz -rd gds=IN.gds -rd png=OUT.png -r layout/picture.py

import os

import pya

WIDTH = 800
HEIGHT = 800

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("picture.py: give -rd gds=IN.gds -rd png=OUT.png")
if not os.path.isfile(gds):
    raise SystemExit(f"picture.py: {gds} is missing")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
print(f"picture: {png}")
