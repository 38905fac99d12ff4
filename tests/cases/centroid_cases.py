# ----------------------------------------------------------------------------
# centroid_cases.py    synthetic unit arrays for the centroid check
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

# Figures in nm; the database unit is 1 nm
PITCH        = 2000
UNIT_LENGTH  = 500
UNIT_WIDTH   = 1000
STRIP_HEIGHT = 300
STRIP_STEP   = 600
STRIP_BASE   = 2000

LAYERS = {
    "activ":   (1, 0),
    "poly":    (5, 0),
    "contact": (6, 0),
    "metal1":  (8, 0),
    "via1":    (19, 0),
    "metal2":  (10, 0),
    "label1":  (8, 25),
    "label2":  (10, 25),
}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layers[layer]).insert(db.Box(x1, y1, x2, y2))

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layers[layer]).insert(db.Text(text, db.Trans(x, y)))

    def place(self, cell, x):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))

    def write(self, path):
        self.layout.write(path)


# Unit cell: one finger, source stub down to the rail, drain contact. Its own
# S and D labels must not name the array's nets.
def draw_unit(drawing):
    cell = drawing.layout.create_cell("unit")
    drawing.box(cell, "activ", 0, 0, 1500, UNIT_WIDTH)
    drawing.box(cell, "poly", 500, -1100, 500 + UNIT_LENGTH, 1200)
    drawing.box(cell, "contact", 170, 420, 330, 580)
    drawing.box(cell, "contact", 1170, 420, 1330, 580)
    drawing.box(cell, "metal1", 120, -1500, 380, 630)
    drawing.box(cell, "metal1", 1120, 370, 1380, 630)
    drawing.label(cell, "label1", "S", 250, 500)
    drawing.label(cell, "label1", "D", 1250, 500)
    return cell


# Dummy cell: gate and source tied to the rail, drain left open. Its own G
# label sits on the rail and must not count as the array's gate.
def draw_dummy(drawing):
    cell = drawing.layout.create_cell("dummy")
    drawing.box(cell, "activ", 0, 0, 1500, UNIT_WIDTH)
    drawing.box(cell, "poly", 500, -300, 500 + UNIT_LENGTH, 1660)
    drawing.box(cell, "contact", 170, 420, 330, 580)
    drawing.box(cell, "contact", 670, 1450, 830, 1610)
    drawing.box(cell, "metal1", 120, -1500, 380, 1660)
    drawing.box(cell, "metal1", 120, 1400, 880, 1660)
    drawing.label(cell, "label1", "G", 750, 1530)
    return cell


# Draws units in the given slots, each slot holding a group name or None.
# Dummies go at both ends of the row unless left out, and in the spare slots.
def draw_array(name, slots, gate_label="G", rail_label="VSS", gate_on_metal=True,
               left_dummy=True, right_dummy=True, spare_dummies=()):
    drawing = Drawing(name)
    unit = draw_unit(drawing)
    dummy = draw_dummy(drawing)
    groups = sorted({group for group in slots if group is not None})
    right = len(slots) * PITCH

    # Units and dummies
    for slot, group in enumerate(slots):
        if group is None:
            continue
        x = slot * PITCH
        drawing.place(unit, x)
        level = STRIP_BASE + groups.index(group) * STRIP_STEP
        drawing.box(drawing.top, "metal1", x + 1120, 630, x + 1380, level + STRIP_HEIGHT)
        drawing.box(drawing.top, "via1", x + 1150, level + 50, x + 1350, level + 250)
    if left_dummy:
        drawing.place(dummy, -PITCH)
    if right_dummy:
        drawing.place(dummy, right)
    for slot in spare_dummies:
        drawing.place(dummy, slot * PITCH)

    # Group strips
    for index, group in enumerate(groups):
        level = STRIP_BASE + index * STRIP_STEP
        drawing.box(drawing.top, "metal2", -500, level, right, level + STRIP_HEIGHT)
        drawing.label(drawing.top, "label2", group, -400, level + STRIP_HEIGHT // 2)

    # Gate strap and rail
    drawing.box(drawing.top, "poly", -400, -1100, right - PITCH + 1000, -900)
    drawing.box(drawing.top, "contact", -300, -1080, -140, -920)
    drawing.box(drawing.top, "metal1", -350, -1130, -90, -870)
    drawing.box(drawing.top, "metal1", -2500, -1700, right + 2000, -1500)
    if gate_label is not None:
        if gate_on_metal:
            drawing.label(drawing.top, "label1", gate_label, -220, -1000)
        else:
            drawing.box(drawing.top, "metal1", -2500, -2500, -2000, -2000)
            drawing.label(drawing.top, "label1", gate_label, -2250, -2250)
    if rail_label is not None:
        drawing.label(drawing.top, "label1", rail_label, -2400, -1600)
    return drawing


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

CENTRED  = ["B", "A", "B", "B", "A", "B", None]
MOVED    = ["B", "A", "B", "B", "A", None, "B"]
A_WORSE  = ["B", "B", "B", "B", "A", "A"]
B_WORSE  = ["A", "A", "A", "A", "B", "B"]

CASES = {
    "centred":     dict(slots=CENTRED),
    "moved":       dict(slots=MOVED),
    "a_worse":     dict(slots=A_WORSE),
    "b_worse":     dict(slots=B_WORSE),
    "no_gate":     dict(slots=CENTRED, gate_label=None),
    "no_rail":     dict(slots=CENTRED, rail_label=None),
    "no_units":    dict(slots=CENTRED, gate_on_metal=False),
    "one_group":   dict(slots=["A", "A", "A", "A"]),
    "no_left":     dict(slots=CENTRED, left_dummy=False),
    "no_right":    dict(slots=CENTRED, right_dummy=False),
    "inner_dummy": dict(slots=CENTRED, spare_dummies=[6]),
}


def main(argv):
    if len(argv) != 1:
        print("usage: centroid_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = argv[0]
    os.makedirs(folder, exist_ok=True)

    for name, options in CASES.items():
        draw_array("array", **options).write(os.path.join(folder, name + ".gds"))

    # Text bytes under a GDS name
    with open(os.path.join(folder, "garbled.gds"), "w") as stream:
        stream.write("HEADER 600\nBGNLIB this is not a stream file\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
