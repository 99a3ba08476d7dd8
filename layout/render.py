# Picture of the drawn stage for the datasheet; run from the project root with
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render.py

import os

import pya

GDS = os.path.join("build", "gds", "mdac_ug.gds")
PNG = os.path.join("doc", "plots", "mdac_ug_layout.png")

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 800, 1000)
print("written", PNG)
