# Small PNG of a layout with the kit's layer colours
#
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -r layout/png.py -rd gds=build/gds/cf_chopin.gds -rd png=doc/layout/cf_chopin.png

import os
import sys

import pya

WIDTH = 480

gds = globals().get("gds")
png = globals().get("png")
# KLayout exits with 0 on SystemExit("text"), so give it a number.
if not gds or not png:
    sys.stderr.write("png.py: give -rd gds=LAYOUT.gds -rd png=OUT.png\n")
    sys.exit(1)
if not os.path.isfile(gds):
    sys.stderr.write(f"png.py: no layout at {gds}\n")
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, True)
layer_file = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.isfile(layer_file):
    view.load_layer_props(layer_file)
else:
    view.add_missing_layers()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = max(1, round(WIDTH * box.height() / box.width()))
os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image(png, WIDTH, height)
