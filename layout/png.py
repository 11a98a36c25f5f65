# png: a small PNG of a drawn block, for the docs. Generic over blocks:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -rd gds=build/layout/BLOCK.gds -rd png=docs/layout_BLOCK.png -r layout/png.py
# Optional: -rd width=PIXELS (default 900; the height follows the shape drawn),
#           -rd box=X1,Y1,X2,Y2 (a window in um, to show a part of the block).
# Draws the top cell of the GDS with the kit's layer colours (sg13g2.lyp), all levels of
# the hierarchy, no cell frames or text.
import os
import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("png.py needs -rd gds=FILE.gds -rd png=FILE.png")
width = int(globals().get("width") or 900)

view = pya.LayoutView()
view.load_layout(gds, False)
lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.isfile(lyp):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")
view.max_hier()
if globals().get("box"):
    box = pya.DBox(*[float(v) for v in globals()["box"].split(",")])
    view.zoom_box(box)
else:
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
height = max(100, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"{png}: {width} x {height} px from {gds}")
