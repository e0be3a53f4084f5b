#!/usr/bin/env python3
# Writes a small PNG of the drawn int1: $PYTHON_EXE scripts/layout_png.py build/gds/int1.gds doc/int1_layout.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 560, 800)
