"""doc/layout.png: the drawn tia_core (build/layout/tia_core.gds) in the kit's
KLayout colours. Run with a Python that has the klayout module ($PYTHON_EXE):
    $PYTHON_EXE tools/layout_png.py [GDS] [PNG]"""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tia_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
width = 900
view.save_image(png, width, round(width * box.height() / box.width()) + 20)
print("wrote", png)
