# ==============================================================================
# duiret_png.py : picture of the drawn core for the documents
# ==============================================================================
# Run from the project's root after duiret_layout.py:
#   klayout -zz -r layout/duiret_png.py

import os

import pya

ROOT       = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS        = os.path.join(ROOT, "build", "gds", "duiret_core.gds")
PICTURE    = os.path.join(ROOT, "doc", "duiret_core.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                          "tech", "sg13g2.lyp")

WIDTH  = 1200
HEIGHT = 480

# Layers shown, as layer/datatype; the rest are hidden to keep the picture legible
SHOWN = {"1/0", "5/0", "6/0", "8/0", "10/0", "30/0", "31/0"}

if not os.path.exists(GDS):
    raise SystemExit("no " + GDS + ": run layout/duiret_layout.py first")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    source = "%d/%d" % (node.source_layer, node.source_datatype)
    node.visible = source in SHOWN
    iterator.next()

view.zoom_fit()
view.save_image(PICTURE, WIDTH, HEIGHT)
print("wrote", PICTURE, os.path.getsize(PICTURE), "bytes")
