# ------------------------------------------------------------------------------
# layout_plots.py    Layout pictures of the drawn cells
# ------------------------------------------------------------------------------
# Writes doc/plots/layout_CELL.png from build/layout/CELL.gds with the kit's
# KLayout layer colours. KLayout renders only through its own scripting
# interface, so this one script is Python ($PYTHON_EXE has the module).

import os
import sys

import klayout.lay as lay

# ---------------------------------------------------------------- arguments
if len(sys.argv) < 3:
    sys.exit("usage: layout_plots.py OUTPUT_FOLDER CELL...")
output = sys.argv[1]
cells = sys.argv[2:]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# ---------------------------------------------------------------- pictures
for cell in cells:
    gds = os.path.join("build", "layout", cell + ".gds")
    if not os.path.isfile(gds):
        sys.exit(f"layout_plots: no layout {gds} (make layout)")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox()
    height = int(min(900, max(240, 720 * box.height() / box.width())))
    path = os.path.join(output, "layout_" + cell + ".png")
    view.save_image(path, 720, height)
    print(f"wrote {path}")
