# ----------------------------------------------------------------------------
# floorplan.py    channel placement sketch from the cells' outlines
# ----------------------------------------------------------------------------

import json
import os
import sys

import pya


def fail(message):
    sys.stderr.write(f"floorplan.py: {message}\n")
    sys.exit(1)


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Slices: "row" places its parts left to right, "column" top to bottom.
# The amplifiers and the bias are single rows of devices and stack under
# the source mirror. The electrode side is the right edge, where the
# H-bridge, the return switches and the parking switches stand in a column
# with E1 and E2 beside hbridge_gate, above the control.
PLAN = ("row", [
    ("column", ["source_mirror", "amp_source", "amp_sink", "bias",
                ("row", ["sink_mirror", "dac_array"]),
                ("row", ["switch_dac", "switch_steer", "polarity_mirror", "switch_trim"])]),
    ("column", ["hbridge_gate",
                ("row", ["hbridge_pmos", "hbridge_nmos", "park_source", "park_sink"]),
                "control"]),
])

# Output mirrors and cascodes in single rings
RINGED = {"source_mirror", "sink_mirror", "polarity_mirror"}

# Routing room in um: channels between the slices of the first two levels,
# narrower gaps inside them. Some 30 nets cross the channel, and 12 um
# holds about 28 tracks at the upper metals' pitch.
CHANNEL = 12.0
GAP     = 5.0

SPECIFICATION_AREA = 43000.0

gds_folder = globals().get("gds", "")
report     = globals().get("report", "")
png        = globals().get("png", "")
table      = globals().get("table", "")

for name, value in [("gds", gds_folder), ("report", report), ("png", png), ("table", table)]:
    if not value:
        fail(f"give -rd {name}=...; -rd gds=FOLDER -rd report=REPORT.json -rd png=PICTURE.png -rd table=TABLE.rst")
if not os.path.isdir(gds_folder):
    fail(f"no folder {gds_folder}")

# ----------------------------------------------------------------------------
# Outlines
# ----------------------------------------------------------------------------

def ring_margin():
    """Growth of one side by a single ring, from the signed-off ring cell."""
    sizes = []
    for name in ("ring_nmos_core", "ring_nmos_single"):
        path = os.path.join(gds_folder, f"{name}.gds")
        if not os.path.isfile(path):
            fail(f"no layout {path}, which gives the single ring's margin")
        layout = pya.Layout()
        layout.read(path)
        box = layout.top_cell().dbbox()
        sizes.append((box.width(), box.height()))
    grown = max((sizes[1][0] - sizes[0][0]) / 2, (sizes[1][1] - sizes[0][1]) / 2)
    if grown <= 0:
        fail(f"ring_nmos_single is no larger than ring_nmos_core in {gds_folder}")
    return grown


try:
    with open(report) as handle:
        figures = json.load(handle)["figures"]
except (OSError, ValueError, KeyError) as error:
    fail(f"cannot read the figures of {report}: {error}")

margin = ring_margin()
outlines = {}
def cells_of(part):
    if isinstance(part, str):
        return [part]
    return [name for child in part[1] for name in cells_of(child)]


CELLS = cells_of(PLAN)
for name in CELLS:
    path = os.path.join(gds_folder, f"{name}.gds")
    if not os.path.isfile(path):
        fail(f"no layout {path}")
    layout = pya.Layout()
    layout.read(path)
    box = layout.top_cell().dbbox()
    width, height = box.width(), box.height()
    area = figures.get(f"{name}.area_um2")
    if area is None:
        fail(f"{report} gives no area for {name}")
    if name in RINGED:
        width += 2 * margin
        height += 2 * margin
    outlines[name] = {"width": width, "height": height, "area": area}

# ----------------------------------------------------------------------------
# Positions
# ----------------------------------------------------------------------------

def size(part, depth=0):
    if isinstance(part, str):
        return outlines[part]["width"], outlines[part]["height"]
    kind, children = part
    gap = CHANNEL if depth < 2 else GAP
    sizes = [size(child, depth + 1) for child in children]
    if kind == "row":
        return sum(width for width, _ in sizes) + gap * (len(sizes) - 1), max(height for _, height in sizes)
    return max(width for width, _ in sizes), sum(height for _, height in sizes) + gap * (len(sizes) - 1)


# Each part's top left corner at (x, y), y falling downwards from 0
def place(part, x, y, depth=0):
    if isinstance(part, str):
        places[part] = (x, y - outlines[part]["height"])
        return
    kind, children = part
    gap = CHANNEL if depth < 2 else GAP
    for child in children:
        width, height = size(child, depth + 1)
        place(child, x, y, depth + 1)
        if kind == "row":
            x += width + gap
        else:
            y -= height + gap


places = {}
channel_width, channel_height = size(PLAN)
place(PLAN, 0.0, 0.0)
bottom = -channel_height
right = channel_width
channel_area = channel_width * channel_height

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# Cells too narrow for their name carry a number in the picture
NAME_WIDTH = 2.4
marks = {}
for index, name in enumerate(CELLS, 1):
    marks[name] = name if len(name) * NAME_WIDTH < outlines[name]["width"] else str(index)

lines = [
    ".. Generated by doc/floorplan.py from the layouts in build/gds and the figures",
    ".. of a primitives sign-off report; edit the script, not this file.",
    "",
    ".. list-table:: Table 1. Cells of the channel floorplan",
    "   :header-rows: 1",
    "   :widths: 8 28 18 16 30",
    "",
    "   * - Mark",
    "     - Cell",
    "     - Outline (um)",
    "     - Area (um2)",
    "     - Note",
]
for name in CELLS:
    outline = outlines[name]
    source = "single ring added" if name in RINGED else ""
    lines += [
        f"   * - {marks[name] if marks[name] != name else ''}",
        f"     - {name}",
        f"     - {outline['width']:.1f} x {outline['height']:.1f}",
        f"     - {outline['area']:.0f}",
        f"     - {source}",
    ]
lines += [
    "   * - ",
    "     - channel",
    f"     - {channel_width:.1f} x {channel_height:.1f}",
    f"     - {channel_area:.0f}",
    f"     - placement, against {SPECIFICATION_AREA:.0f}",
    "",
]
with open(table, "w") as handle:
    handle.write("\n".join(lines))

# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

sketch = pya.Layout()
sketch.dbu = 0.001
cell = sketch.create_cell("floorplan")
cell_layer    = sketch.layer(1, 0)
text_layer     = sketch.layer(3, 0)
frame_layer    = sketch.layer(4, 0)
pin_layer      = sketch.layer(5, 0)


def box(x1, y1, x2, y2):
    return pya.DBox(x1, y1, x2, y2)


for name, (x, y) in places.items():
    outline = outlines[name]
    cell.shapes(cell_layer).insert(box(x, y, x + outline["width"], y + outline["height"]))
    label = pya.DText(marks[name], pya.DTrans(x + outline["width"] / 2, y + outline["height"] / 2))
    label.halign = pya.Text.HAlignCenter
    label.valign = pya.Text.VAlignCenter
    cell.shapes(text_layer).insert(label)
cell.shapes(frame_layer).insert(box(0, bottom, right, 0))

# E1 and E2 on the right edge, level with hbridge_gate
gate_x, gate_y = places["hbridge_gate"]
for index, pin in enumerate(("E1", "E2")):
    pin_y = gate_y + outlines["hbridge_gate"]["height"] * (0.7 - 0.4 * index)
    cell.shapes(pin_layer).insert(box(right, pin_y - 2, right + 6, pin_y + 2))
    label = pya.DText(pin, pya.DTrans(right + 12, pin_y))
    label.valign = pya.Text.VAlignCenter
    cell.shapes(text_layer).insert(label)

view = pya.LayoutView()
view.show_layout(sketch, False)
view.max_hier()
view.clear_layers()
for source, colour, dither, name in [
    ("1/0@1", 0x2060c0, 9, "cells"),
    ("4/0@1", 0x000000, 1, "channel outline"),
    ("5/0@1", 0x000000, 0, "pins"),
    ("3/0@1", 0x000000, 1, "names"),
]:
    properties = pya.LayerPropertiesNode()
    properties.source = source
    properties.name = name
    properties.frame_color = colour
    properties.fill_color = colour
    properties.dither_pattern = dither
    properties.width = 1
    view.insert_layer(view.end_layers(), properties)
for key, value in [
    ("background-color",  "#ffffff"),
    ("grid-visible",      "true"),
    ("grid-style0",       "invisible"),
    ("grid-style1",       "invisible"),
    ("grid-style2",       "invisible"),
    ("grid-show-ruler",   "true"),
    ("grid-ruler-color",  "#000000"),
    ("text-visible",      "true"),
    ("text-font",         "0"),
    ("default-font-size", "2"),
]:
    view.set_config(key, value)

target = box(-15, bottom - 25, right + 40, 15)
pixels = (900, max(1, round(900 * target.height() / target.width())))
view.zoom_box(target)
if os.path.exists(png):
    os.remove(png)
view.save_image_with_options(png, *pixels, 1, 1, 0, target, False)
if not os.path.isfile(png) or os.path.getsize(png) == 0:
    fail(f"{png} was not written")

print(f"floorplan.py: channel {channel_width:.1f} x {channel_height:.1f} um, {channel_area:.0f} um2, "
      f"cells {sum(outline['area'] for outline in outlines.values()):.0f} um2; {png}, {table}")
