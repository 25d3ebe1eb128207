"""png.py: a small picture of a layout (GDS) for the docs and the datasheet, rendered by KLayout in batch
mode with the kit's layer properties on a white background; prints the top cell's size as 'size_um = W H'.

    $PYTHON_EXE layout/png.py build/core/vco_core.gds docs/plots/vco_core_layout.png [width_px]
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
px = int(sys.argv[3]) if len(sys.argv) > 3 else 560
lyp = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
index = view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, px, px)
box = view.cellview(index).cell.dbbox()
print(f"size_um = {box.width():.3f} {box.height():.3f}")
