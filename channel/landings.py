# ----------------------------------------------------------------------------
# landings.py    clear via-stack landings on the ports of built cells
# ----------------------------------------------------------------------------
"""Find, for every port of the channel's cells, a point where a via stack
from the port's metal up to Metal5 fits, with its bars and the Metal5 track
out of the cell clear of the cell's own metal.

    $PYTHON_EXE channel/landings.py build/gds OUTPUT.tcl CELL ...

Writes a Tcl dict, cell -> port -> {layer L up {x y across} down {x y across}}, with
lengths in nm in the cell's own coordinates. A side with no legal landing
is "none". Across is 1 where the pad on the port's metal lies across the
track. Exits non-zero when a cell or a port label cannot be read.
"""

import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Geometry, nm
# ----------------------------------------------------------------------------

# These must match the stack that aalvo::channel_block draws.
HALF = 105
BACK = 150
BAR = 690
VIA_HALF = 100
STEP = 50
SPACE = {1: 180, 2: 210, 3: 210, 4: 210, 5: 210}
VIA_SPACE = 220
VIA4_TO_MIM = 810

METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
MIM = (36, 0)
PIN_PURPOSE = 25
LEVEL = {8: 1, 10: 2, 30: 3, 50: 4, 67: 5}


def fail(message):
    sys.stderr.write(f"landings.py: {message}\n")
    sys.exit(1)


def box(x1, y1, x2, y2):
    return db.Region(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

class Cell:
    def __init__(self, path):
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except Exception as error:
            fail(f"cannot read {path}: {error}")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} holds {len(tops)} top cells")
        self.top = tops[0]
        if self.layout.dbu != 0.001:
            fail(f"{path} has a database unit of {self.layout.dbu} um, not 1 nm")
        self.outline = self.top.bbox()
        self.metal = {level: self.region(spec) for level, spec in METALS.items()}
        self.via = {level: self.region(spec) for level, spec in VIAS.items()}
        self.mim = self.region(MIM)

    def region(self, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def ports(self):
        found = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype != PIN_PURPOSE or info.layer not in LEVEL:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    text = shape.text
                    found.append((text.string, LEVEL[info.layer], text.x, text.y))
        return found

    # Polygons of one net on every metal, from the port's polygon upwards
    # through the cell's vias.
    def net(self, level, x, y):
        point = box(x - 1, y - 1, x + 1, y + 1)
        same = {level: self.metal[level].interacting(point)}
        if same[level].is_empty():
            return None
        for upper in range(level + 1, 6):
            cuts = self.via[upper - 1].interacting(same[upper - 1])
            same[upper] = self.metal[upper].interacting(cuts)
        return same


# ----------------------------------------------------------------------------
# Landing test
# ----------------------------------------------------------------------------

def stack(level, x, y, sign, across=False):
    """Shapes of the via stack at (x, y) whose bars point to sign; the pad
    on the port's metal lies across the track when the port is a thin bar."""
    if across:
        shapes = {level: box(x - BACK, y - HALF, x + BACK, y + HALF)}
    else:
        shapes = {level: box(x - HALF, y - BACK, x + HALF, y + BACK)}
    for metal in range(level + 1, 5):
        shapes[metal] = box(x - HALF, y - sign * BACK, x + HALF, y + sign * (BAR - BACK))
    cuts = {cut: box(x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
            for cut in range(level, 5)}
    return shapes, cuts


def clear(cell, same, taken, level, x, y, sign, across):
    shapes, cuts = stack(level, x, y, sign, across)

    # The cut's centre lies on the port's own polygon
    if not same[level].interacting(box(x - 1, y - 1, x + 1, y + 1)).count():
        return False

    # Pad and bars clear every other net and make no notch with their own
    for metal in range(level, 5):
        others = (cell.metal[metal] - same[metal]) + taken[metal]
        if others.interacting(shapes[metal].sized(SPACE[metal] - 1)).count():
            return False
        merged = (same[metal] + shapes[metal]).merged()
        near = shapes[metal].sized(SPACE[metal] - 1)
        if (merged.space_check(SPACE[metal]).edges().inside(near)).count():
            return False
        if merged.notch_check(SPACE[metal]).edges().inside(near).count():
            return False

    # Cuts keep their spacing to the cell's own cuts
    for cut, shape in cuts.items():
        for hit in cell.via[cut].interacting(shape.sized(VIA_SPACE - 1)).each():
            if hit.bbox().center() != db.Point(x, y):
                return False
    if 4 in cuts and cell.mim.interacting(cuts[4].sized(VIA4_TO_MIM - 1)).count():
        return False

    # Metal5 track from the stack to the cell's edge
    others = (cell.metal[5] - same[5]) + taken[5]
    if others.interacting(track(cell, x, y, sign).sized(SPACE[5] - 1)).count():
        return False
    return True


def track(cell, x, y, sign):
    edge = cell.outline.top if sign > 0 else cell.outline.bottom
    return box(x - HALF, y - sign * BACK, x + HALF, edge + sign * 1000)


def candidates(region, label_x, label_y, sign):
    """Points of the polygon's box on a grid through the label, nearest
    the cell edge first, so that a stack can sit on the cell's own cuts."""
    bounds = region.bbox()
    low_x = label_x - (label_x - bounds.left) // STEP * STEP
    low_y = label_y - (label_y - bounds.bottom) // STEP * STEP
    ys = list(range(low_y, bounds.top + 1, STEP))
    if sign > 0:
        ys.reverse()
    xs = sorted(range(low_x, bounds.right + 1, STEP), key=lambda x: (abs(x - label_x), x))
    for y in ys:
        for x in xs:
            yield x, y


# The stack and track found are added to taken, so that the cell's later
# ports keep clear of them.
def landing(cell, taken, level, label_x, label_y, sign):
    same = cell.net(level, label_x, label_y)
    port = same[level].interacting(box(label_x - 1, label_y - 1, label_x + 1, label_y + 1))
    for x, y in candidates(port, label_x, label_y, sign):
        for across in (False, True):
            if clear(cell, same, taken, level, x, y, sign, across):
                shapes, cuts = stack(level, x, y, sign, across)
                for metal, shape in shapes.items():
                    taken[metal] += shape
                taken[5] += track(cell, x, y, sign)
                return x, y, across
    return None


# Ports on the smallest polygons first, as they have the fewest spots
def port_order(cell, ports):
    def size(port):
        name, level, x, y = port
        polygon = cell.metal[level].interacting(box(x - 1, y - 1, x + 1, y + 1))
        return (polygon.area(), name)
    return sorted(ports, key=size)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) < 3:
        fail("usage: landings.py GDS_FOLDER OUTPUT.tcl CELL ...")
    folder, output, names = arguments[0], arguments[1], arguments[2:]
    lines = ["# Generated by channel/landings.py from the built cells; do not edit.",
             "set landings {"]
    for name in names:
        cell = Cell(f"{folder}/{name}.gds")
        ports = cell.ports()
        if not ports:
            fail(f"{name} has no port labels")
        for port, level, x, y in ports:
            if cell.net(level, x, y) is None:
                fail(f"{name}: label {port} lies on no Metal{level}")
        found = {}
        for side, sign in (("up", 1), ("down", -1)):
            taken = {metal: db.Region() for metal in METALS}
            for port, level, x, y in port_order(cell, ports):
                spot = landing(cell, taken, level, x, y, sign)
                found[port, side] = f"{{{spot[0]} {spot[1]} {int(spot[2])}}}" if spot else "none"
        lines.append(f"    {name} {{")
        for port, level, x, y in sorted(ports):
            lines.append(f"        {port:9s} {{layer m{level} up {found[port, 'up']} down {found[port, 'down']}}}")
        lines.append("    }")
    lines.append("}")
    with open(output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
