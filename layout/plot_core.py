# ---------------------------------------------------------------------------
# plot_core.py: PNG of the drawn core, kit layer colours
# ---------------------------------------------------------------------------
# Run: klayout -zz -r layout/plot_core.py (make plots), after make gds.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plot import save, show_only  # noqa: E402

GDS = os.environ.get("REFBUF_GDS", "build/gds/refbuf_core.gds")
PNG = os.environ.get("REFBUF_PNG", "doc/plots/layout.png")
LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# layers shown: devices, first metals, MIM; the rest would hide the pair
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (36, 0), (126, 0), (1000, 0)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
show_only(view, SHOWN)
# device names: the top cell's own texts on 63/0, copied to a layer of the plot's own
layout = view.cellview(0).layout()
top = layout.top_cell()
names = layout.layer(1000, 0)
for shape in top.shapes(layout.layer(63, 0)).each():
    if shape.is_text():
        top.shapes(names).insert(shape.text)
entry = pya.LayerPropertiesNode()
entry.source = "1000/0"
entry.frame_color = 0x000000
view.insert_layer(view.end_layers(), entry)

save(view, PNG, 1400, 900, 2, "plot_core.py")
