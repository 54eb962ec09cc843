#!/usr/bin/env python3
# Generates doc/dcore_layout.png from build/layout/dcore.gds with KLayout's renderer and the kit's
# layer colours: python3 scripts/layout_png.py build/layout/dcore.gds doc/dcore_layout.png (make png)
import os
import sys

import klayout.lay as lay

src, dst = sys.argv[1:3]
if not os.path.exists(src):
    sys.exit('layout_png: no %s (make layout first)' % src)
v = lay.LayoutView()
v.load_layout(src, True)
v.load_layer_props(os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
v.max_hier()
v.set_config('text-visible', 'false')
v.zoom_fit()
v.save_image(dst, 500, 900)
print('layout_png: wrote', dst)
