# =============================================================================
# snapshot.py    PNG of the drawn preamp core, for doc/
# =============================================================================
"""klayout -zz -r layout/snapshot.py -rd gds=GDS -rd png=PNG [-rd box=x0,y0,x1,y1] [-rd size=800]"""
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

size = int(globals().get("size", "900"))
view = pya.LayoutView()
view.load_layout(gds)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
if globals().get("box"):
    x0, y0, x1, y1 = (float(v) for v in box.split(","))
    bbox = pya.DBox(x0, y0, x1, y1)
else:
    bbox = view.active_cellview().cell.dbbox()
height = max(1, int(size * bbox.height() / max(bbox.width(), 1e-9)))
view.resize(size, height)
view.zoom_box(bbox)
view.save_image(png, size, height)
print(f"snapshot: {png}")
