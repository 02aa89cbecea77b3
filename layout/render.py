import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["ota", "integrator", "mirror", "bias"]
GAP_UM = 10.0

if not os.environ.get("PDK_ROOT"):
    sys.exit("render: PDK_ROOT is not set")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if not os.path.isfile(layers):
    sys.exit(f"render: missing {layers}")
output = os.environ.get("RENDER_OUT", "doc/core_layout.png")

core = db.Layout()
core.dbu = 0.001
top = core.create_cell("core")
x = 0.0
for name in CELLS:
    part = db.Layout()
    if not os.path.isfile(f"build/gds/{name}.gds"):
        sys.exit(f"render: missing build/gds/{name}.gds")
    part.read(f"build/gds/{name}.gds")
    source = part.cell(name)
    target = core.create_cell(name)
    target.copy_tree(source)
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP_UM

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.show_layout(core, False)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(output, 1600, 520)
