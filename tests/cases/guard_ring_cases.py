# ----------------------------------------------------------------------------
# guard_ring_cases.py    synthetic ringed devices for the guard-ring check
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

# Figures in nm; the database unit is 1 nm and the kit's grid 5 nm
GRID        = 5
RING_WIDTH  = 400
RING_GAP    = 1000
WELL_GROW   = 600
DEVICE_STEP = 30000

LAYERS = {
    "activ":   (1, 0),
    "poly":    (5, 0),
    "contact": (6, 0),
    "metal1":  (8, 0),
    "psd":     (14, 0),
    "nwell":   (31, 0),
    "label1":  (8, 25),
}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(db.Box(x1, y1, x2, y2))

    def label(self, text, x, y):
        self.top.shapes(self.layers["label1"]).insert(db.Text(text, db.Trans(x, y)))

    def write(self, path):
        self.layout.write(path)


# One MOS finger at x0: diffusion 0..2000 by 0..1000, gate 850..1150 with
# its contact and label G above. Source and drain get contacts and Metal1;
# the drain carries the label given.
def draw_device(drawing, x0, kind, drain):
    drawing.box("activ", x0, 0, x0 + 2000, 1000)
    drawing.box("poly", x0 + 850, -400, x0 + 1150, 1400)
    drawing.box("poly", x0 + 840, 1300, x0 + 1160, 1620)
    drawing.box("contact", x0 + 920, 1380, x0 + 1080, 1540)
    drawing.box("metal1", x0 + 870, 1330, x0 + 1130, 1590)
    drawing.label("G", x0 + 1000, 1460)
    for x in (x0 + 300, x0 + 1540):
        drawing.box("contact", x, 420, x + 160, 580)
        drawing.box("metal1", x - 50, 370, x + 210, 630)
    drawing.label(drain, x0 + 1620, 500)
    if kind == "pmos":
        drawing.box("psd", x0 - 200, -200, x0 + 2200, 1200)


def ring_boxes(x1, y1, x2, y2, width):
    return [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]


# A tap ring whose hole is (x1, y1, x2, y2). Options: a gap of some nm in
# the left side, no contacts at all, or none on the sides named.
def draw_ring(drawing, kind, hole, rail, gap=0, contacts=True, bare=()):
    x1, y1, x2, y2 = hole
    width = RING_WIDTH
    boxes = ring_boxes(x1, y1, x2, y2, width)
    left = boxes[2]
    for index, box in enumerate(boxes):
        if index == 2 and gap:
            drawing.box("activ", box[0], box[1] + gap, box[2], box[3])
        else:
            drawing.box("activ", *box)
        drawing.box("metal1", *box)
    if kind == "ptap":
        for box in boxes:
            drawing.box("psd", box[0] - 100, box[1] - 100, box[2] + 100, box[3] + 100)
    drawing.label(rail, left[0] + width // 2, (left[1] + left[3]) // 2)

    if not contacts:
        return
    # Contacts along each side, clear of the corners
    middle = width // 2
    sides = {
        "bottom": (x1, y1 - middle, x2, y1 - middle),
        "top":    (x1, y2 + middle, x2, y2 + middle),
        "left":   (x1 - middle, y1, x1 - middle, y2),
        "right":  (x2 + middle, y1, x2 + middle, y2),
    }
    for side, (sx1, sy1, sx2, sy2) in sides.items():
        if side in bare:
            continue
        length = max(sx2 - sx1, sy2 - sy1)
        for step in range(400, length - 200, 800):
            cx = sx1 + step if sx2 > sx1 else sx1
            cy = sy1 + step if sy2 > sy1 else sy1
            drawing.box("contact", cx - 80, cy - 80, cx + 80, cy + 80)


def grow(hole, amount):
    x1, y1, x2, y2 = hole
    return (x1 - amount, y1 - amount, x2 + amount, y2 + amount)


# NWell under an NWell-tie ring, filled for a PMOS inside, else an annulus
def draw_well(drawing, hole, filled):
    outer = grow(hole, RING_WIDTH + WELL_GROW)
    if filled:
        drawing.box("nwell", *outer)
        return
    inner = grow(hole, -WELL_GROW)
    for box in ring_boxes(inner[0], inner[1], inner[2], inner[3], outer[2] - inner[2]):
        drawing.box("nwell", *box)


# A device at x0 in rings of the kinds given, innermost first
def ringed_device(drawing, x0, kind, drain, rings, **inner_options):
    draw_device(drawing, x0, kind, drain)
    hole = (x0 - RING_GAP, -RING_GAP, x0 + 2000 + RING_GAP, 1000 + RING_GAP)
    if kind == "pmos":
        drawing.box("nwell", x0 - WELL_GROW, -WELL_GROW, x0 + 2000 + WELL_GROW, 1000 + WELL_GROW)
    for index, ring in enumerate(rings):
        rail = "VSS" if ring == "ptap" else "VDD"
        options = inner_options if index == 0 else {}
        rail = options.pop("rail", rail)
        if ring == "ntap":
            draw_well(drawing, hole, filled=kind == "pmos" and index == 0)
        draw_ring(drawing, ring, hole, rail, **options)
        hole = grow(hole, RING_WIDTH + RING_GAP + WELL_GROW)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def case_nmos_double(drawing):
    ringed_device(drawing, 0, "nmos", "E1", ["ptap", "ntap"])


def case_pmos_double(drawing):
    ringed_device(drawing, 0, "pmos", "E1", ["ntap", "ptap"])


def case_nmos_gap(drawing):
    ringed_device(drawing, 0, "nmos", "E1", ["ptap", "ntap"], gap=GRID)


def case_nmos_single(drawing):
    ringed_device(drawing, 0, "nmos", "E1", ["ptap"])


def case_nmos_swapped(drawing):
    ringed_device(drawing, 0, "nmos", "E1", ["ntap", "ptap"])


def case_nmos_no_contacts(drawing):
    ringed_device(drawing, 0, "nmos", "E1", ["ptap", "ntap"], contacts=False)


def case_nmos_bare_side(drawing):
    ringed_device(drawing, 0, "nmos", "E1", ["ptap", "ntap"], bare=("left",))


def case_nmos_wrong_rail(drawing):
    ringed_device(drawing, 0, "nmos", "E1", ["ptap", "ntap"], rail="VDD")


# Two devices, on E1 and E2; only one of them is ringed
def case_second_bare(drawing):
    ringed_device(drawing, 0, "nmos", "E1", ["ptap", "ntap"])
    draw_device(drawing, DEVICE_STEP, "nmos", "E2")


def case_first_bare(drawing):
    draw_device(drawing, 0, "nmos", "E1")
    ringed_device(drawing, DEVICE_STEP, "nmos", "E2", ["ptap", "ntap"])


CASES = {name[5:]: function for name, function in globals().items() if name.startswith("case_")}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, function in CASES.items():
        drawing = Drawing()
        function(drawing)
        drawing.write(os.path.join(folder, name + ".gds"))

    with open(os.path.join(folder, "garbled.gds"), "w") as stream:
        stream.write("not a GDS stream\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
