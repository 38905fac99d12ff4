# ----------------------------------------------------------------------------
# guard_rings.py    guard-ring check of a drawn layout's GDS
# ----------------------------------------------------------------------------

import argparse
import sys

import klayout.db as db

from centroid import CheckError, choose_cell, read_layout, run_check


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

# GDS layer and datatype of each drawn layer, as Magic writes ihp-sg13g2
LAYERS = {
    "activ":     (1, 0),
    "poly":      (5, 0),
    "psd":       (14, 0),
    "nwell":     (31, 0),
    "contact":   (6, 0),
    "metal1":    (8, 0),
    "via1":      (19, 0),
    "metal2":    (10, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
}

METALS = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4",
          "metal5", "topvia1", "topmetal1"]

# Label texts and the metal each one names
LABELS = {
    "metal1":    (8, 25),
    "metal2":    (10, 25),
    "metal3":    (30, 25),
    "metal4":    (50, 25),
    "metal5":    (67, 25),
    "topmetal1": (126, 25),
}

# Each device type, the tie of its own well and the tie of the other
RINGS = {
    "nmos": ("ptap", "ntap"),
    "pmos": ("ntap", "ptap"),
}


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Labels of the cells below the top are kept as CELL/LABEL, so that a net
# inside a cell can be named without a label of the top cell's.
def flatten(layout, cell):
    for index in cell.called_cells():
        child = layout.cell(index)
        for layer in layout.layer_indexes():
            shapes = child.shapes(layer)
            texts = [shape for shape in shapes.each(db.Shapes.STexts)]
            for shape in texts:
                text = shape.text
                shapes.replace(shape, db.Text(f"{child.name}/{text.string}", text.trans))
    cell.flatten(-1, True)


def extract(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    drawn = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        drawn[name] = l2n.make_layer(name) if index is None else l2n.make_layer(index, name)

    texts = {}
    for metal, (number, datatype) in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            texts[metal] = l2n.make_text_layer(index, metal + "_label")

    # Diffusion kinds: taps carry no gate
    activ = drawn["activ"]
    poly = drawn["poly"]
    psd = drawn["psd"]
    nwell = drawn["nwell"]
    ndiff = activ - nwell - psd
    pdiff = (activ & nwell) & psd
    layers = {
        "ptap": (activ & psd) - nwell,
        "ntap": (activ & nwell) - psd,
    }
    for kind, diffusion in (("nmos", ndiff), ("pmos", pdiff)):
        gate = diffusion & poly
        source_drain = diffusion - poly
        layers[kind] = gate
        layers[kind + "_sd"] = source_drain
        l2n.register(gate, kind + "_gate")
        l2n.register(source_drain, kind + "_sd")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind.upper()), {
            "SD": source_drain,
            "G":  gate,
            "tG": poly,
        })
    for kind in ("ptap", "ntap"):
        l2n.register(layers[kind], kind)

    # Connectivity through metal only, so that a ring counts as tied only
    # when its own contacts and metal reach the rail, not through the
    # substrate or the well.
    conductors = [layers["ptap"], layers["ntap"], layers["nmos_sd"], layers["pmos_sd"], poly]
    conductors += [drawn[name] for name in METALS] + [drawn["contact"]]
    for layer in conductors:
        l2n.connect(layer)
    for lower in (layers["ptap"], layers["ntap"], layers["nmos_sd"], layers["pmos_sd"], poly):
        l2n.connect(lower, drawn["contact"])
    l2n.connect(drawn["contact"], drawn["metal1"])
    for lower, upper in zip(METALS, METALS[1:]):
        l2n.connect(drawn[lower], drawn[upper])
    for metal, text in texts.items():
        l2n.connect(drawn[metal], text)

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"no circuit was extracted for cell '{cell.name}'")
    return l2n, circuit, layers


def labels_of(net):
    return net.name.split(",") if net is not None and net.name else []


def find_net(circuit, label):
    found = [net for net in circuit.each_net() if label in labels_of(net)]
    if not found:
        raise CheckError(f"no label '{label}' on a metal of cell '{circuit.name}'")
    if len(found) > 1:
        raise CheckError(f"label '{label}' names {len(found)} separate nets")
    return found[0]


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

class Ring:
    def __init__(self, kind, polygon, hole, net, contacts, sides):
        self.kind = kind
        self.polygon = polygon
        self.hole = hole
        self.hole_area = hole.area()
        self.net = net
        self.contacts = contacts
        self.sides = sides

    def describe(self, dbu):
        box = self.polygon.bbox()
        return (f"{self.kind} ring ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
                f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


# Contacts on each of the four sides, counted between the hole's box and the
# ring's outer box.
def side_contacts(polygon, hole, contacts):
    outer = polygon.bbox()
    inner = hole.bbox()
    bands = {
        "left":   db.Box(outer.left, outer.bottom, inner.left, outer.top),
        "right":  db.Box(inner.right, outer.bottom, outer.right, outer.top),
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top":    db.Box(outer.left, inner.top, outer.right, outer.top),
    }
    return {side: contacts.interacting(db.Region(band)).count() for side, band in bands.items()}


# Every polygon of tap diffusion with a hole is a closed ring; one with
# several holes is a ring around each.
def find_rings(l2n, layout, cell, layers):
    flat = {}
    for name in ("activ", "psd", "nwell", "contact"):
        index = layout.find_layer(*LAYERS[name])
        flat[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    taps = {
        "ptap": (flat["activ"] & flat["psd"]) - flat["nwell"],
        "ntap": (flat["activ"] & flat["nwell"]) - flat["psd"],
    }
    contacts = flat["contact"]
    contacts.merged_semantics = False
    rings = []
    for kind, region in taps.items():
        region.merge()
        for polygon in region.each():
            if polygon.holes() == 0:
                continue
            net = probe_inside(l2n, layers[kind], polygon)
            on_ring = contacts.interacting(db.Region(polygon))
            for index in range(polygon.holes()):
                hole = db.Polygon(list(polygon.each_point_hole(index)))
                sides = side_contacts(polygon, hole, on_ring)
                rings.append(Ring(kind, polygon, hole, net, on_ring.count(), sides))
    return rings


# A point just inside the polygon, for probing its net
def probe_inside(l2n, layer, polygon):
    for trapezoid in db.Region(polygon).decompose_trapezoids():
        box = trapezoid.bbox()
        if box.width() > 1 and box.height() > 1:
            return l2n.probe_net(layer, box.center())
    return None


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

class Device:
    def __init__(self, kind, name, box, nets):
        self.kind = kind
        self.name = name
        self.box = box
        self.nets = nets


# One box a device over its gate, source and drain shapes
def collect_devices(l2n, circuit):
    boxes = {}
    for net in circuit.each_net():
        for terminal in net.each_terminal():
            device = terminal.device()
            box = boxes.get(device.id(), db.Box())
            for region in l2n.shapes_of_terminal(terminal).values():
                box = box + region.bbox()
            boxes[device.id()] = box
    devices = []
    for device in circuit.each_device():
        if list(device.each_combined_abstract()):
            raise CheckError(f"device {device.expanded_name()} was combined from several; "
                             "its fingers cannot be placed")
        kind = device.device_class().name.lower()
        nets = {terminal: device.net_for_terminal(terminal) for terminal in ("G", "S", "D")}
        devices.append(Device(kind, device.expanded_name(), boxes.get(device.id(), db.Box()), nets))
    return devices


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

# Closed rings around a device, innermost first
def rings_around(device, rings):
    inside = []
    box = db.Region(device.box)
    for ring in rings:
        if not box.inside(db.Region(ring.hole)).is_empty():
            inside.append(ring)
    inside.sort(key=lambda ring: ring.hole_area)
    return inside


# Faults of one ring against the kind and rail it must have
def ring_faults(ring, kind, rail, place):
    if ring is None:
        return [f"no {place} ring, where a closed {kind} ring is required"]
    faults = []
    if ring.kind != kind:
        faults.append(f"{place} ring is {ring.kind}; {kind} is required")
    bare = [side for side, count in ring.sides.items() if count == 0]
    if bare:
        faults.append(f"{place} ring has no contact on its {' and '.join(bare)} side")
    if rail not in labels_of(ring.net):
        faults.append(f"{place} ring is not tied to {rail} through its contacts and metal")
    return faults


def judge(device, rings, rule, rails):
    around = rings_around(device, rings)
    inner_kind, outer_kind = RINGS[device.kind]
    inner = around[0] if around else None
    faults = ring_faults(inner, inner_kind, rails[inner_kind], "inner")
    if rule == "double":
        outer = around[1] if len(around) > 1 else None
        if outer is None and inner is not None:
            faults.append(f"single ring, where a double ring with an outer {outer_kind} ring is required")
        else:
            faults += ring_faults(outer, outer_kind, rails[outer_kind], "outer")
    return faults


def select(devices, circuit, doubles, singles):
    chosen = []
    for label in doubles:
        net = find_net(circuit, label)
        matched = [device for device in devices
                   if any(device.nets[terminal] is not None and device.nets[terminal].cluster_id == net.cluster_id
                          for terminal in ("S", "D"))]
        if not matched:
            raise CheckError(f"no MOS device has its source or drain on '{label}'")
        chosen += [(device, "double", label) for device in matched]
    for kind, label in singles:
        net = find_net(circuit, label)
        matched = [device for device in devices
                   if device.kind == kind and device.nets["G"] is not None
                   and device.nets["G"].cluster_id == net.cluster_id]
        if not matched:
            raise CheckError(f"no {kind.upper()} device has its gate on '{label}'")
        chosen += [(device, "single", label) for device in matched]
    return chosen


def check(arguments):
    layout = read_layout(arguments.layout)
    cell = choose_cell(layout, arguments.cell)
    flatten(layout, cell)
    l2n, circuit, layers = extract(layout, cell)
    rails = {"ptap": arguments.vss, "ntap": arguments.vdd}

    devices = collect_devices(l2n, circuit)
    rings = find_rings(l2n, layout, cell, layers)
    chosen = select(devices, circuit, arguments.double, arguments.single)

    # One line a device, a device picked by two rules judged by the stricter
    verdicts = {}
    for device, rule, label in chosen:
        if device.name in verdicts and verdicts[device.name][1] == "double":
            continue
        verdicts[device.name] = (device, rule, label)

    dbu = layout.dbu
    print(f"cell {cell.name}: {len(verdicts)} devices checked, {len(rings)} closed rings")
    print(f"{'device':<8} {'type':<5} {'x_um':>10} {'y_um':>10} {'rule':<7} {'net':<28} verdict")
    missed = 0
    for device, rule, label in sorted(verdicts.values(), key=lambda entry: (entry[0].box.left, entry[0].box.bottom)):
        faults = judge(device, rings, rule, rails)
        centre = device.box.center()
        verdict = "pass" if not faults else "MISS: " + "; ".join(faults)
        missed += bool(faults)
        print(f"{device.name:<8} {device.kind:<5} {centre.x * dbu:>10.3f} {centre.y * dbu:>10.3f} "
              f"{rule:<7} {label:<28} {verdict}")

    print(f"devices_missed = {missed}")
    if missed == 0:
        print("GUARD RINGS PASS")
        return 0
    print("GUARD RINGS FAIL")
    return 1


def single_rule(text):
    kind, separator, label = text.partition(":")
    if not separator or kind not in RINGS or not label:
        raise argparse.ArgumentTypeError(f"'{text}' is not TYPE:LABEL with TYPE nmos or pmos")
    return kind, label


def parse(argv):
    parser = argparse.ArgumentParser(prog="guard_rings.py",
                                     description="Guard-ring check of a drawn layout's GDS.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--double", action="append", default=[], metavar="LABEL",
                        help="every MOS with its source or drain on this net needs a double ring")
    parser.add_argument("--single", action="append", default=[], type=single_rule, metavar="TYPE:LABEL",
                        help="every MOS of TYPE with its gate on this net needs a single ring")
    parser.add_argument("--vss", default="VSS", help="label of the substrate-tie rail (default VSS)")
    parser.add_argument("--vdd", default="VDD", help="label of the NWell-tie rail (default VDD)")
    arguments = parser.parse_args(argv)
    if not arguments.double and not arguments.single:
        parser.error("give at least one --double or --single rule")
    return arguments


def main(argv):
    return run_check("guard_rings.py", check, parse(argv))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
