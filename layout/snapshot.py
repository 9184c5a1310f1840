# ---------------------------------------------------------------------------
# snapshot.py    picture of the drawn detector_core for the documents
# ---------------------------------------------------------------------------
import os
import sys

import pya

here = os.path.dirname(os.path.abspath(__file__))
gds = os.path.join(here, "..", "build", "layout", "detector_core.gds")
png = sys.argv[1] if len(sys.argv) > 1 else os.path.join(here, "..", "doc", "detector_core_layout.png")
properties = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Text, pins and the boundary layers are hidden, because their labels blur
# into grey at this scale.
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.max_hier()
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (67, 0), (126, 0)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
frame = view.cellview(0).cell.dbbox().enlarged(5.0, 5.0)
view.zoom_box(frame)
width = 1600
view.save_image(png, width, int(width * frame.height() / frame.width()))
