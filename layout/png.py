# Picture of a GDS for the docs: klayout -zz -rd gds=IN.gds -rd png=OUT.png -r layout/png.py
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821  (set by -rd)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1600
view.save_image(png, width, max(200, int(width * box.height() / box.width())))  # noqa: F821
