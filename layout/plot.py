# picture of a drawn cell, in the kit's layer colours
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: plot.py LAYOUT.gds PICTURE.png")
source, picture = sys.argv[1:]
if not os.path.isfile(source):
    sys.exit(f"error: no layout at {source}")

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# The PCells' own text and the heat markers only clutter a whole-cell picture.
hidden = {"TEXT", "HeatTrans", "Substrate"}
for node in view.each_layer():
    if node.source_name in hidden or node.name.split(".")[0] in hidden:
        node.visible = False

os.makedirs(os.path.dirname(picture) or ".", exist_ok=True)
view.save_image(picture, 800, 1100)
print(f"wrote {picture}")
