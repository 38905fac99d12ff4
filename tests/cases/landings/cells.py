# ----------------------------------------------------------------------------
# cells.py    small port cells for the landings tests
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 5: (67, 0)}
LABEL = {1: (8, 25), 3: (30, 25), 5: (67, 25)}


class Drawing:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, level, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*METAL[level])).insert(db.Box(x1, y1, x2, y2))

    def label(self, level, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[level])).insert(db.Text(text, db.Trans(x, y)))

    def write(self, folder):
        self.layout.write(os.path.join(folder, f"{self.name}.gds"))


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# A strip of the stack's width between two walls of another net, gap from
# its edges. Every candidate but the strip's own centre line comes closer.
def walls(name, level, gap):
    drawing = Drawing(name)
    drawing.box(level, 0, 0, 210, 1500)
    drawing.label(level, "P", 105, 750)
    drawing.box(level, -1000, -500, -gap, 2000)
    drawing.box(level, 210 + gap, -500, 1210, 2000)
    return drawing


# A Metal1 strip under another net's Metal2 bar, whose lower edge lies at
# bottom. The Metal2 bar of an upward stack ends 540 nm above its cut.
def bar(name, bottom):
    drawing = Drawing(name)
    drawing.box(1, 0, 0, 210, 3000)
    drawing.label(1, "P", 105, 1500)
    drawing.box(2, -1000, bottom, 1210, bottom + 300)
    return drawing


# A Metal3 strip under Metal5 of another net, open in windows given as
# left and right edges.
def windows(name, label_x, openings):
    drawing = Drawing(name)
    drawing.box(3, 0, 0, 4000, 300)
    drawing.label(3, "P", label_x, 150)
    left = -500
    for low, high in openings:
        drawing.box(5, left, -2000, low, 2000)
        left = high
    drawing.box(5, left, -2000, 4500, 2000)
    return drawing


# Two Metal3 strips of their own nets under one Metal5 window that holds
# one track. The lower strip is the larger.
def shared_window(name, larger, smaller):
    drawing = Drawing(name)
    drawing.box(3, 0, 0, 3000, 300)
    drawing.label(3, larger, 1500, 150)
    drawing.box(3, 500, 1000, 2500, 1300)
    drawing.label(3, smaller, 1500, 1150)
    drawing.box(5, -500, -2000, 1100, 3000)
    drawing.box(5, 1900, -2000, 3500, 3000)
    return drawing


def metal5_port():
    drawing = Drawing("metal5_port")
    drawing.box(5, 0, 0, 210, 1000)
    drawing.label(5, "P", 105, 500)
    return drawing


def no_labels():
    drawing = Drawing("no_labels")
    drawing.box(3, 0, 0, 500, 500)
    return drawing


def off_metal():
    drawing = Drawing("off_metal")
    drawing.box(3, 0, 0, 500, 500)
    drawing.label(3, "P", 250, 250)
    drawing.label(3, "Q", 2000, 2000)
    return drawing


def two_tops():
    drawing = Drawing("two_tops")
    drawing.box(3, 0, 0, 500, 500)
    drawing.label(3, "P", 250, 250)
    other = drawing.layout.create_cell("stray")
    other.shapes(drawing.layout.layer(*METAL[3])).insert(db.Box(0, 0, 500, 500))
    return drawing


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(folder):
    os.makedirs(folder, exist_ok=True)
    drawings = [
        walls("m1_space", 1, 180),
        walls("m1_inside", 1, 179),
        walls("m3_space", 3, 210),
        walls("m3_inside", 3, 209),
        bar("bar_space", 2500),
        bar("bar_inside", 2499),
        windows("track_space", 1800, [(685, 1315)]),
        windows("track_inside", 1800, [(686, 1315)]),
        windows("nearest_left", 1800, [(685, 1315), (2685, 3315)]),
        windows("nearest_right", 2200, [(685, 1315), (2685, 3315)]),
        shared_window("smaller_b", "A", "B"),
        shared_window("smaller_a", "B", "A"),
        metal5_port(),
        no_labels(),
        off_metal(),
        two_tops(),
    ]
    for drawing in drawings:
        drawing.write(folder)

    # Not a GDS stream at all
    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("HEADER 600\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.stderr.write("usage: cells.py FOLDER\n")
        sys.exit(2)
    main(sys.argv[1])
