# ------------------------------------------------------------------------------------------------
# layout_png.py              picture of the drawn shaper
# ------------------------------------------------------------------------------------------------
# $PYTHON_EXE scripts/layout_png.py GDS PNG [WIDTH]. KLayout's viewer with the kit's layer
# colours, every level of the hierarchy, white background; a small picture for the README.
import os
import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
cv = view.cellview(view.active_cellview_index)
box = cv.cell.dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width()) + 1
view.zoom_box(box)
view.save_image(png, width, height)
print(f"layout_png: {png}, {width} x {height} px, {box.width():.1f} x {box.height():.1f} um")
