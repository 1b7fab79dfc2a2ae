# Kimro core layout picture
import os

import pya

ROOT = os.getcwd()
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SOURCE = globals().get("gds") or os.path.join(ROOT, "build", "layout", "kimro_core.gds")
IMAGE = globals().get("image") or os.path.join(ROOT, "doc", "plots", "core_layout.png")
WIDTH = int(globals().get("width") or 1200)

# Show the drawn layers only; the kit's marker and text layers hide the devices.
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0)}

print("plot: reading " + os.path.relpath(SOURCE, ROOT))
view = pya.LayoutView()
view.load_layout(SOURCE, False)
view.load_layer_props(KIT)
view.max_hier()
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    iterator.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().layout().top_cell().dbbox()
height = int(WIDTH * box.height() / box.width())
os.makedirs(os.path.dirname(IMAGE), exist_ok=True)
view.save_image_with_options(IMAGE, WIDTH, height, 0, 0, 0, box.enlarged(2.0, 2.0), False)
print("plot: wrote %s, %d by %d pixels" % (os.path.relpath(IMAGE, ROOT), WIDTH, height))
