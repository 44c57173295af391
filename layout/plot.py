"""Plot build/layout/core.gds to a PNG with KLayout's layer colours (the kit's .lyp)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png, w, h = sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4])
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
if len(sys.argv) > 5:    # a window x1,y1,x2,y2 in um; default: all
    x1, y1, x2, y2 = map(float, sys.argv[5].split(","))
    view.zoom_box(db.DBox(x1, y1, x2, y2))
else:
    view.zoom_fit()
view.save_image(png, w, h)
