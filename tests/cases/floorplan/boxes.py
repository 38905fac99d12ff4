# ----------------------------------------------------------------------------
# boxes.py    one-box layouts of given sizes for the floorplan tests
# ----------------------------------------------------------------------------

import os
import sys

import pya

folder = globals().get("folder", "")
cells  = globals().get("cells", "")
if not folder or not cells:
    sys.stderr.write("boxes.py: give -rd folder=FOLDER -rd cells=NAME:WIDTH:HEIGHT,...\n")
    sys.exit(1)
os.makedirs(folder, exist_ok=True)

# Each cell is one Metal1 box from the origin, sizes in um
for item in cells.split(","):
    name, width, height = item.split(":")
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(pya.DBox(0, 0, float(width), float(height)))
    layout.write(os.path.join(folder, f"{name}.gds"))
