# -----------------------------------------------------------------------------
# layout_png.py  Picture of a drawn cell, doc/CELL_layout.png
# -----------------------------------------------------------------------------
# Run by KLayout from the project root:
#   klayout -zz -r tools/layout_png.py [-rd cell=preamp_core] [-rd gds=...] [-rd png=...] [-rd width=800]
import os
import sys

import pya

cell = globals().get("cell", "preamp_core")
gds = globals().get("gds", f"build/layout/{cell}.gds")
png = globals().get("png", f"doc/{cell}_layout.png")
width = int(globals().get("width", "800"))
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

for path in (gds, lyp):
    if not os.path.isfile(path):
        print(f"layout_png: {path} is missing", file=sys.stderr)
        sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, True)
layout = view.cellview(0).layout()
if not layout.has_cell(cell):
    print(f"layout_png: {gds} has no cell {cell}", file=sys.stderr)
    sys.exit(1)
view.cellview(0).cell = layout.cell(cell)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
view.save_image(png, width, round(width * box.height() / box.width()))
print(f"layout_png: wrote {png}")
