# Layout pictures
# Renders each built GDS in build/layout/ to a small PNG in doc/, with the kit's layer colours.
# Usage: $PYTHON_EXE scripts/layout_png.py CELL [CELL ...]   (KLayout's Python module; run after make layout)
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

for cell in sys.argv[1:]:
    gds = os.path.join("build", "layout", cell + ".gds")
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    out = os.path.join("doc", "layout_" + cell + ".png")
    view.save_image(out, 1200, 420)
    print(f"layout_png: wrote {out}")
