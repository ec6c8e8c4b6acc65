# ---------------------------------------------------------------------------
# draw_png.py : picture of the core layout with the kit's layer colours
# ---------------------------------------------------------------------------
"""Run as: klayout -zz -r layout/draw_png.py -rd gds=GDS -rd png=PNG

KLAYOUT_PATH must hold the kit's KLayout folder, whose sg13g2.lyp gives the
layer colours. The picture shows every level of the hierarchy.
"""
import os

import pya

WIDTH = 700

source = gds  # noqa: F821 (set with -rd)
target = png  # noqa: F821 (set with -rd)

colours = None
for folder in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep):
    candidate = os.path.join(folder, "tech", "sg13g2.lyp")
    if os.path.exists(candidate):
        colours = candidate
        break
if colours is None:
    raise SystemExit("sg13g2.lyp not found under KLAYOUT_PATH")

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image(target, WIDTH, height)
print(f"{target}: {WIDTH} x {height} pixels")
