# png of a gds: klayout -zz -r layout/snapshot.py -rd gds=build/layout/dac_ladder.gds -rd png=doc/dac_ladder_layout.png
import os

import pya

source = globals().get("gds", "build/layout/dac_ladder.gds")
target = globals().get("png", "build/layout/dac_ladder.png")
width = int(globals().get("width", "1000"))

view = pya.LayoutView()
view.load_layout(source, True)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", "").split(":")[0], "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(target, width, height)
