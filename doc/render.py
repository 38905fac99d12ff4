# ----------------------------------------------------------------------------
# render.py    one cell's layout as a PNG picture
# ----------------------------------------------------------------------------

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from picture import add_layer, plain_view  # noqa: E402


def fail(message):
    sys.stderr.write(f"render.py: {message}\n")
    sys.exit(1)


# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

KIT_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Without the kit's layer properties
FALLBACK_COLOURS = [
    ("NWell",       31, 0, "#268c6b"),
    ("pSD",         14, 0, "#ccb000"),
    ("ThickGateOx", 44, 0, "#a0a0a0"),
    ("Activ",        1, 0, "#00cc66"),
    ("GatPoly",      5, 0, "#bf4026"),
    ("Cont",         6, 0, "#00c0c0"),
    ("Metal1",       8, 0, "#39bfff"),
    ("Via1",        19, 0, "#8080ff"),
    ("Metal2",      10, 0, "#a0a0b8"),
    ("Via2",        29, 0, "#ff3736"),
    ("Metal3",      30, 0, "#d80000"),
]

LABEL_LAYER  = pya.LayerInfo(1000, 0, "port labels")
LEADER_LAYER = pya.LayerInfo(1001, 0, "label leaders")

# Bitmap font size 2, in pixels
FONT_SIZE    = 2
CHARACTER    = 11
LINE         = 22

RULER        = 56
MARGIN       = 0.06
ASPECT_MAX   = 3.0
LABEL_ROWS   = 6
SMALLEST     = 400
BYTES_MAX    = 60000

gds  = globals().get("gds", "")
png  = globals().get("png", "")
lyp  = globals().get("lyp", os.path.join(os.environ.get("PDK_ROOT", ""), KIT_PROPERTIES))
size = globals().get("size", "800")

if not size.isdigit() or int(size) < SMALLEST:
    fail(f"size is '{size}'; give a whole number of pixels, {SMALLEST} or more")
size = int(size)
if not gds or not png:
    fail("give -rd gds=CELL.gds -rd png=CELL.png")
if not os.path.isfile(gds):
    fail(f"no layout {gds}")
if not os.path.isdir(os.path.dirname(os.path.abspath(png))):
    fail(f"no folder for {png}")

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout = pya.Layout(True)
try:
    layout.read(gds)
except RuntimeError as error:
    fail(f"cannot read {gds}: {error}")
tops = layout.top_cells()
if len(tops) != 1:
    fail(f"{gds} holds {len(tops)} top cells, not one")
top = tops[0]
if top.bbox().empty():
    fail(f"{gds}: cell {top.name} is empty")

# Port labels come off their layers so that they can be drawn larger and
# moved apart. The layout is never written back. Only the top cell's labels
# are its ports; a placed gate's or device's own labels are not.
ports = {}
for index in layout.layer_indexes():
    for shape in top.shapes(index).each(pya.Shapes.STexts):
        where = shape.text.trans.disp
        ports.setdefault((shape.text_string, where.x, where.y), where)
for cell in layout.each_cell():
    for index in layout.layer_indexes():
        for shape in list(cell.shapes(index).each(pya.Shapes.STexts)):
            cell.shapes(index).erase(shape)
label_index = layout.insert_layer(LABEL_LAYER)
leader_index = layout.insert_layer(LEADER_LAYER)

# ----------------------------------------------------------------------------
# Picture frame
# ----------------------------------------------------------------------------

# KLayout draws its scale ruler in the bottom left corner, so the frame
# reaches below the cell for it.
def picture_frame(rows, size):
    long_side = max(top.bbox().width(), top.bbox().height())
    grow = int(MARGIN * long_side)
    frame = top.bbox().enlarged(grow, grow)

    # At most three to one
    if frame.width() > ASPECT_MAX * frame.height():
        frame = frame.enlarged(0, int((frame.width() / ASPECT_MAX - frame.height()) / 2))
    elif frame.height() > ASPECT_MAX * frame.width():
        frame = frame.enlarged(int((frame.height() / ASPECT_MAX - frame.width()) / 2), 0)

    # Room for the ruler and the label rows
    per_pixel = max(frame.width(), frame.height()) / size
    below = int(RULER * per_pixel)
    above = int(rows * LINE * per_pixel)
    frame = pya.Box(frame.left, frame.bottom - below, frame.right, frame.top + above)
    if frame.width() >= frame.height():
        pixels = (size, max(1, round(size * frame.height() / frame.width())))
    else:
        pixels = (max(1, round(size * frame.width() / frame.height())), size)
    return frame, pixels, pixels[0] / frame.width()


# ----------------------------------------------------------------------------
# Label placement
# ----------------------------------------------------------------------------

def label_box(text, x, y):
    half_width = len(text) * CHARACTER / 2 + 3
    return (x - half_width, y - LINE / 2, x + half_width, y + LINE / 2)


def overlaps(one, other):
    return one[0] < other[2] and other[0] < one[2] and one[1] < other[3] and other[1] < one[3]


# Returns (text, port, box) in pixels, or None when the rows are too few
def place_labels(pixels, scale, frame, rows):
    width, height = pixels
    to_pixels = lambda where: ((where.x - frame.left) * scale, (where.y - frame.bottom) * scale)
    inside = lambda box: box[0] >= 0 and box[1] >= 0 and box[2] <= width and box[3] <= height
    spots = [to_pixels(where) for where in ports.values()]
    placed = []
    crowded = []

    # Labels on their own ports
    for (text, _, _), where in sorted(ports.items(), key=lambda item: (item[1].x, item[1].y, item[0][0])):
        port = to_pixels(where)
        box = label_box(text, *port)
        others = [spot for spot in spots if spot != port]
        if inside(box) and not any(overlaps(box, other[2]) for other in placed) \
                and not any(overlaps(box, (x - 6, y - 6, x + 6, y + 6)) for x, y in others):
            placed.append((text, port, box))
        else:
            crowded.append((text, port))

    # Crowded labels in rows above the cell
    cursors = [0] * rows
    for text, port in crowded:
        half_width = label_box(text, 0, 0)[2]
        for row in range(rows):
            y = height - LINE / 2 - row * LINE
            box = label_box(text, max(port[0], cursors[row] + half_width), y)
            if inside(box) and not any(overlaps(box, other[2]) for other in placed):
                placed.append((text, port, box))
                cursors[row] = box[2] + 2
                break
        else:
            return None
    return placed


def draw_labels(labels, frame, scale):
    top.shapes(label_index).clear()
    top.shapes(leader_index).clear()
    to_layout = lambda x, y: pya.Point(round(frame.left + x / scale), round(frame.bottom + y / scale))
    for text, port, box in labels:
        centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        label = pya.Text(text, pya.Trans(to_layout(*centre)))
        label.halign = pya.Text.HAlignCenter
        label.valign = pya.Text.VAlignCenter
        top.shapes(label_index).insert(label)
        if centre != port:
            top.shapes(leader_index).insert(pya.Path([to_layout(*port), to_layout(centre[0], box[1])], 0))


# ----------------------------------------------------------------------------
# Layer colours
# ----------------------------------------------------------------------------

view = pya.LayoutView()
view.show_layout(layout, False)
view.max_hier()


# Kit colours or the fallback
kit_loaded = False
if os.path.isfile(lyp):
    try:
        view.load_layer_props(lyp, False)
        kit_loaded = any(True for _ in view.each_layer())
    except RuntimeError as error:
        sys.stderr.write(f"render.py: cannot load {lyp}: {error}\n")
if not kit_loaded:
    sys.stderr.write(f"render.py: no kit layer properties at '{lyp}'; using the fallback colours\n")
    view.clear_layers()
    for name, layer, datatype, colour in FALLBACK_COLOURS:
        add_layer(view, name, layer, datatype, colour, 5)

# Layers that the cell uses
used = {(info.layer, info.datatype) for info in (layout.get_info(index) for index in layout.layer_indexes())
        if not top.bbox_per_layer(index).empty()}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if (node.source_layer, node.source_datatype) not in used:
        view.delete_layer(iterator)
    else:
        iterator.next()
add_layer(view, "label leaders", LEADER_LAYER.layer, LEADER_LAYER.datatype, "#404040", 1)
add_layer(view, "port labels",   LABEL_LAYER.layer,  LABEL_LAYER.datatype,  "#000000", 1)

plain_view(view, FONT_SIZE)

# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

# Dense hatching compresses badly, so a picture over the byte limit is drawn
# again a tenth smaller.
while True:
    for rows in range(LABEL_ROWS + 1):
        frame, pixels, scale = picture_frame(rows, size)
        labels = place_labels(pixels, scale, frame, rows)
        if labels is not None:
            break
    else:
        fail(f"no room for the {len(ports)} port labels of {top.name} in {LABEL_ROWS} rows")
    draw_labels(labels, frame, scale)


    # Image
    target = frame.to_dtype(layout.dbu)
    view.zoom_box(target)
    if os.path.exists(png):
        os.remove(png)
    view.save_image_with_options(png, *pixels, 1, 1, 0, target, False)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        fail(f"{png} was not written")
    if os.path.getsize(png) <= BYTES_MAX:
        break
    if size * 0.9 < SMALLEST:
        fail(f"{png} is {os.path.getsize(png)} bytes at {size} pixels, over {BYTES_MAX}")
    size = int(size * 0.9)

print(f"render.py: {png}, {pixels[0]} x {pixels[1]} pixels, {os.path.getsize(png)} bytes, "
      f"{len(labels)} labels, {'kit' if kit_loaded else 'fallback'} colours")
