"""Generate doc/ott_core.png, the picture of the drawn core, from its GDS."""
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
view.zoom_fit()

# Cell frames off on white, so the devices read
view.set_config("cell-box-visible", "false")
view.set_config("background-color", "#ffffff")
view.save_image(png, 1600, 1000)
