# Picture of the drawn blocks side by side for the datasheet; run from the project root with
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render.py

import os

import pya

BLOCKS = ["mdac_ug", "clockgen", "bias", "ladder", "fa_dummy"]
PNG = os.path.join("doc", "plots", "drawn_blocks.png")
GAP = 20.0

# each block's GDS under one top cell, bottoms aligned, in the order above
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("drawn_blocks")
x = 0.0
for name in BLOCKS:
    source = pya.Layout()
    source.read(os.path.join("build", "gds", name + ".gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP

path = os.path.join("build", "gds", "drawn_blocks.gds")
layout.write(path)

view = pya.LayoutView()
view.load_layout(path, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1600, 900)
print("written", PNG)
