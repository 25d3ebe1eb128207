"""png.py: a small picture of a drawn core (GDS) for the docs, rendered by KLayout in batch mode.

    $PYTHON_EXE layout/png.py build/core/vco_core.gds docs/vco_core.png [width_px]
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
px = int(sys.argv[3]) if len(sys.argv) > 3 else 640
lyp = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, px, px)
