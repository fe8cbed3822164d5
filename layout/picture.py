# Layout pictures for the documentation

import os
import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("usage: klayout -zz -r layout/picture.py -rd gds=FILE -rd png=FILE [-rd width=PIXELS]")
if not os.path.exists(gds):
    raise SystemExit(f"no layout at {gds}")
width = int(globals().get("width", "900"))

# Show every layer with the kit's colours, all levels of the hierarchy
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Frame the top cell with a small margin, keeping its proportions
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
print(f"writing {png}, {width} x {height} pixels, {box.width():.1f} x {box.height():.1f} um")
view.save_image(png, width, height)
