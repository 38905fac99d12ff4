# ----------------------------------------------------------------------------
# centroid.py    common-centroid check of a mirror array's GDS
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import traceback

import klayout.db as db


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

# GDS layer and datatype of each drawn layer, as Magic writes ihp-sg13g2
LAYERS = {
    "activ":   (1, 0),
    "poly":    (5, 0),
    "contact": (6, 0),
    "metal1":  (8, 0),
    "via1":    (19, 0),
    "metal2":  (10, 0),
    "via2":    (29, 0),
    "metal3":  (30, 0),
}

# Label texts and the metal each one names
LABELS = {
    "metal1": (8, 25),
    "metal2": (10, 25),
    "metal3": (30, 25),
}

GDS_HEADER = b"\x00\x06\x00\x02"

# Gate centres closer than this in y, in um, share a row
ROW_TOLERANCE = 0.01


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_layout(path):
    if not os.path.exists(path):
        raise CheckError(f"no such file: {path}")
    if not os.path.isfile(path):
        raise CheckError(f"not a file: {path}")

    # Test the header before reading: KLayout also reads CIF, DXF and Magic
    # files, and would take some text files for one of them.
    with open(path, "rb") as stream:
        header = stream.read(4)
    if header != GDS_HEADER:
        raise CheckError(f"not a GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read GDS file {path}: {error}")
    return layout


def choose_cell(layout, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"cell '{name}' is not in the layout")
        return cell

    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        names = ", ".join(sorted(layout.cell(index).name for index in tops))
        raise CheckError(f"the layout has {len(tops)} top cells ({names}); name one with --cell")
    return layout.cell(tops[0])


# Drops every text below the cell, then flattens it. Only the cell's own
# labels are its ports: flattened subcell labels (each unit's D, G, S) would
# otherwise name the array's nets too, and a cascode's own G would land on CAS.
def flatten(layout, cell):
    below = cell.called_cells()
    for index in below:
        child = layout.cell(index)
        for layer in layout.layer_indexes():
            child.shapes(layer).clear(db.Shapes.STexts)
    cell.flatten(-1, True)
    return len(below)


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def extract(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    # Drawn layers
    drawn = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            drawn[name] = l2n.make_layer(name)
        else:
            drawn[name] = l2n.make_layer(index, name)

    texts = {}
    for metal, (number, datatype) in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            texts[metal] = l2n.make_text_layer(index, metal + "_label")

    # Devices
    gate = drawn["activ"] & drawn["poly"]
    diffusion = drawn["activ"] - drawn["poly"]
    l2n.register(gate, "gate")
    l2n.register(diffusion, "diffusion")

    # Leave the bulk layer empty: no result needs the body net, but MOS4
    # refuses a bulk terminal on a layer outside the connectivity.
    bulk = l2n.make_layer("bulk")
    extractor = db.DeviceExtractorMOS4Transistor("MOS")
    l2n.extract_devices(extractor, {
        "SD": diffusion,
        "G":  gate,
        "W":  bulk,
        "tG": drawn["poly"],
    })

    # Connectivity
    conductors = [diffusion, bulk] + [drawn[name] for name in LAYERS if name != "activ"]
    for layer in conductors:
        l2n.connect(layer)
    stack = [
        (diffusion,        drawn["contact"]),
        (drawn["poly"],    drawn["contact"]),
        (drawn["contact"], drawn["metal1"]),
        (drawn["metal1"],  drawn["via1"]),
        (drawn["via1"],    drawn["metal2"]),
        (drawn["metal2"],  drawn["via2"]),
        (drawn["via2"],    drawn["metal3"]),
    ]
    for lower, upper in stack:
        l2n.connect(lower, upper)
    for metal, text in texts.items():
        l2n.connect(drawn[metal], text)

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"no circuit was extracted for cell '{cell.name}'")
    return l2n, circuit


# A net carrying several different labels is named "A,B" by KLayout.
def find_net(circuit, label, role, subcells):
    found = [net for net in circuit.each_net() if label in net.name.split(",")]
    if not found:
        hint = "; labels in its subcells are not read" if subcells else ""
        raise CheckError(f"no label '{label}' for the {role} on a metal of cell '{circuit.name}'{hint}")
    if len(found) > 1:
        raise CheckError(f"label '{label}' for the {role} names {len(found)} separate nets")
    return found[0]


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

# Signed shoelace sums over one contour; holes run the other way round.
def contour_moments(points):
    area = sum_x = sum_y = 0.0
    for here, there in zip(points, points[1:] + points[:1]):
        cross = here.x * there.y - there.x * here.y
        area += cross
        sum_x += (here.x + there.x) * cross
        sum_y += (here.y + there.y) * cross
    return area / 2.0, sum_x / 6.0, sum_y / 6.0


def polygon_centre(polygon):
    area, sum_x, sum_y = contour_moments(list(polygon.each_point_hull()))
    for hole in range(polygon.holes()):
        hole_area, hole_x, hole_y = contour_moments(list(polygon.each_point_hole(hole)))
        area += hole_area
        sum_x += hole_x
        sum_y += hole_y
    return abs(area), sum_x / area, sum_y / area


# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

# Returns one (drain net, area, x, y) per gate polygon, in um, and the
# number of dummies.
def collect_units(l2n, gate_net, rail_net, dbu):
    units = []
    for terminal in gate_net.each_terminal():
        if terminal.terminal_def().name != "G":
            continue
        device = terminal.device()

        # Combined devices keep only their first finger's shapes here.
        if list(device.each_combined_abstract()):
            raise CheckError(f"device {device.expanded_name()} was combined from several; "
                             "its fingers cannot be placed")

        source = device.net_for_terminal("S")
        drain = device.net_for_terminal("D")
        outer = [net for net in (source, drain) if net is not None and net.cluster_id != rail_net.cluster_id]
        where = f"{device.trans.disp.x:.3f}, {device.trans.disp.y:.3f}"
        if len(outer) != 1:
            raise CheckError(f"unit device at ({where}) um has {2 - len(outer)} terminals on "
                             f"the rail '{rail_net.name}', not one; it cannot be grouped")
        group = outer[0]

        shapes = l2n.shapes_of_terminal(terminal)
        polygons = [polygon for region in shapes.values() for polygon in region.each()]
        if not polygons:
            raise CheckError(f"unit device at ({where}) um has no gate shape")
        for polygon in polygons:
            area, x, y = polygon_centre(polygon)
            units.append((group, area * dbu * dbu, x * dbu, y * dbu))

    dummies = 0
    for terminal in rail_net.each_terminal():
        if terminal.terminal_def().name == "G":
            dummies += 1
    return units, dummies


# Returns one (y, gates, left end, right end) per row that holds a unit,
# lowest first, each end True for a dummy. Gates on every net take part, to
# catch a row that ends in a gate of some other net.
def collect_rows(l2n, circuit, gate_net, rail_net, dbu):
    gates = []
    for net in circuit.each_net():
        for terminal in net.each_terminal():
            if terminal.terminal_def().name != "G":
                continue
            for region in l2n.shapes_of_terminal(terminal).values():
                for polygon in region.each():
                    _, x, y = polygon_centre(polygon)
                    gates.append((y * dbu, x * dbu, net.cluster_id))
    gates.sort()

    rows = []
    for gate in gates:
        if rows and gate[0] - rows[-1][0][0] <= ROW_TOLERANCE:
            rows[-1].append(gate)
        else:
            rows.append([gate])

    judged = []
    for row in rows:
        nets = [net for _, _, net in sorted(row, key=lambda gate: gate[1])]
        if gate_net.cluster_id not in nets:
            continue
        y = sum(gate[0] for gate in row) / len(row)
        judged.append((y, len(row), nets[0] == rail_net.cluster_id, nets[-1] == rail_net.cluster_id))
    return judged


def centroid(units):
    total = sum(area for _, area, _, _ in units)
    x = sum(area * x for _, area, x, _ in units) / total
    y = sum(area * y for _, area, _, y in units) / total
    return x, y


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(arguments):
    layout = read_layout(arguments.layout)
    cell = choose_cell(layout, arguments.cell)
    subcells = flatten(layout, cell)
    l2n, circuit = extract(layout, cell)

    gate_net = find_net(circuit, arguments.gate, "gate", subcells)
    rail_net = find_net(circuit, arguments.rail, "rail", subcells)
    if gate_net.cluster_id == rail_net.cluster_id:
        raise CheckError(f"gate '{arguments.gate}' and rail '{arguments.rail}' are one net")

    units, dummies = collect_units(l2n, gate_net, rail_net, layout.dbu)
    if not units:
        raise CheckError(f"no MOS device has its gate on net '{arguments.gate}'")

    groups = {}
    for unit in units:
        groups.setdefault(unit[0].cluster_id, []).append(unit)
    if len(groups) < 2:
        raise CheckError(f"the {len(units)} unit devices form {len(groups)} group; "
                         "a common centroid needs at least two")

    unit_rows = collect_rows(l2n, circuit, gate_net, rail_net, layout.dbu)
    faults = []

    centre_x, centre_y = centroid(units)
    print(f"cell {cell.name}: {len(units)} unit devices in {len(groups)} groups, "
          f"{dummies} dummies on '{arguments.rail}', one device a finger")
    print(f"centre  x = {centre_x:.4f}  y = {centre_y:.4f} um")
    print(f"{'group':<16} {'devices':>7} {'x_um':>12} {'y_um':>12} {'offset_um':>10}")

    # Groups
    rows = []
    for members in groups.values():
        x, y = centroid(members)
        offset = math.hypot(x - centre_x, y - centre_y)
        rows.append((members[0][0].expanded_name(), len(members), x, y, offset))
    rows.sort()
    for name, count, x, y, offset in rows:
        verdict = "" if offset <= arguments.tolerance else "  over tolerance"
        print(f"{name:<16} {count:>7} {x:>12.4f} {y:>12.4f} {offset:>10.4f}{verdict}")

    worst = max(row[4] for row in rows)
    print(f"worst_offset_um = {worst:.4f}")
    if worst > arguments.tolerance:
        faults.append(f"worst offset {worst:.4f} um is over the tolerance {arguments.tolerance:.4f} um")

    # Row ends
    print(f"{'row_y_um':>10} {'gates':>6} {'left_end':>9} {'right_end':>9}")
    for y, count, left, right in unit_rows:
        ends = ["dummy" if end else "missing" for end in (left, right)]
        print(f"{y:>10.4f} {count:>6} {ends[0]:>9} {ends[1]:>9}")
        for side, end in (("left", left), ("right", right)):
            if not end:
                faults.append(f"row at y = {y:.4f} um has no dummy at its {side} end")

    # Dummy count
    if arguments.dummies is not None:
        print(f"dummies = {dummies}, expected {arguments.dummies}")
        if dummies != arguments.dummies:
            faults.append(f"{dummies} dummies on '{arguments.rail}' where {arguments.dummies} are expected")

    for fault in faults:
        print(fault)
    if faults:
        print("CENTROID FAIL")
        return 1
    print("CENTROID PASS")
    return 0


def dummy_count(value):
    if not re.fullmatch(r"[0-9]+", value):
        raise argparse.ArgumentTypeError(f"'{value}' is not a whole number of zero or more")
    return int(value)


def parse(argv):
    parser = argparse.ArgumentParser(prog="centroid.py",
                                     description="Common-centroid check of a mirror array's GDS.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--gate", required=True, help="label of the unit devices' gate net")
    parser.add_argument("--rail", required=True, help="label of the rail net (sources, dummies)")
    parser.add_argument("--tolerance", type=float, default=0.005,
                        help="largest legal group offset in um (default 0.005)")
    parser.add_argument("--dummies", type=dummy_count,
                        help="number of dummies the array must hold (default: not checked)")
    arguments = parser.parse_args(argv)
    if not arguments.tolerance >= 0.0:
        parser.error(f"--tolerance is {arguments.tolerance}; it must be zero or more")
    return arguments


# A check's exit: its own status, or 2 for input it cannot judge or a crash
def run_check(program, check, arguments):
    try:
        return check(arguments)
    except CheckError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print(f"{program}: error: the check crashed", file=sys.stderr)
        return 2


def main(argv):
    return run_check("centroid.py", check, parse(argv))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
