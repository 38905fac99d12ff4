#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fingers.py    merges the fingers of an extracted netlist's devices
# ----------------------------------------------------------------------------
"""Merge the single-finger MOS devices of a Magic netlist with resistance
into one multi-finger device each, so that the channel simulates in a few
times the schematic's time rather than fifty.

    python3 channel/fingers.py EXTRACTED.spice OUTPUT.spice

Fingers merge when they share the model, the length and the electrical
nets (the nodes joined by the extracted resistors) of gate, bulk and both
diffusions. The merged device has the fingers' total width and diffusion
areas and perimeters and ng set to their count. Each of its terminals is
tied to the medoid of the fingers' nodes on that net, the node with the
least summed resistance to the others, so that the current enters the
resistor network near its centre. Every resistor, capacitor and other
element is kept as it is.
"""

import heapq
import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnum]?)")


class NetlistError(Exception):
    pass


def value(text, line_number):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"line {line_number}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIX[match.group(2)]


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read(path):
    """Lines of one subcircuit, its MOS fingers and its resistor graph."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{path} holds no .subckt")
    if sum(line.lower().startswith(".subckt") for line in lines) > 1:
        raise NetlistError(f"{path} holds more than one .subckt")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError(f"{path} holds no .ends")

    kept, fingers, graph = [], [], {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        if words and words[0][0] in "Xx" and any(word in MOS for word in words) and (len(words) < 6 or words[5] not in MOS):
            raise NetlistError(f"line {number}: a device needs drain, gate, source and bulk before its model")
        if words and words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS:
            parameters = {}
            for word in words[6:]:
                if "=" not in word:
                    raise NetlistError(f"line {number}: '{word}' is no parameter")
                key, text_value = word.split("=", 1)
                parameters[key] = text_value
            for key in ("w", "l"):
                if key not in parameters:
                    raise NetlistError(f"line {number}: the device has no {key}")
                value(parameters[key], number)
            fingers.append((number, words[1:5], words[5], parameters))
            continue
        if words and words[0][0] in "Rr":
            if len(words) < 4:
                raise NetlistError(f"line {number}: a resistor needs two nodes and a value")
            resistance = value(words[3], number)
            for first, second in ((words[1], words[2]), (words[2], words[1])):
                graph.setdefault(first, []).append((second, resistance))
        kept.append(line)
    if not fingers:
        raise NetlistError(f"{path} holds no {' or '.join(MOS)} device")
    return kept, fingers, graph


# ----------------------------------------------------------------------------
# Nets and medoids
# ----------------------------------------------------------------------------

def nets(graph):
    """Node to net, a net being the nodes that resistors join."""
    net = {}
    for start in graph:
        if start in net:
            continue
        net[start] = start
        stack = [start]
        while stack:
            node = stack.pop()
            for other, _ in graph[node]:
                if other not in net:
                    net[other] = start
                    stack.append(other)
    return net


def distances(graph, start, targets):
    """Resistance along the least path from start to each target."""
    found, queue, seen = {}, [(0.0, start)], set()
    left = set(targets)
    while queue and left:
        distance, node = heapq.heappop(queue)
        if node in seen:
            continue
        seen.add(node)
        if node in left:
            found[node] = distance
            left.discard(node)
        for other, resistance in graph.get(node, ()):
            if other not in seen:
                heapq.heappush(queue, (distance + resistance, other))
    return found


def medoid(graph, nodes):
    unique = sorted(set(nodes))
    if len(unique) == 1:
        return unique[0]
    best, best_sum = unique[0], None
    for node in unique:
        reach = distances(graph, node, unique)
        total = sum(reach.get(other, float("inf")) for other in nodes)
        if best_sum is None or total < best_sum:
            best, best_sum = node, total
    return best


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def merge(kept, fingers, graph):
    net = nets(graph)
    of = lambda node: net.get(node, node)
    groups = {}
    for number, (drain, gate, source, bulk), model, parameters in fingers:
        sides = tuple(sorted((of(drain), of(source))))
        key = (model, parameters["l"], of(gate), of(bulk), sides)
        groups.setdefault(key, []).append((number, drain, gate, source, bulk, parameters))

    merged = []
    for index, ((model, length, gate_net, bulk_net, sides), members) in enumerate(groups.items()):
        first_side = sides[0]
        ends = {"a": [], "b": [], "g": [], "bulk": []}
        for number, drain, gate, source, bulk, parameters in members:
            # Fingers alternate drain and source; each is turned to the first net
            if of(drain) == first_side:
                ends["a"].append(drain)
                ends["b"].append(source)
            else:
                ends["a"].append(source)
                ends["b"].append(drain)
            ends["g"].append(gate)
            ends["bulk"].append(bulk)
        first = members[0]
        drain_side = of(first[1])
        def total(key):
            other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "w": "w"}[key]
            return sum(value(member[5].get(key if of(member[1]) == drain_side else other, "0"), member[0])
                       for member in members)
        count = sum(int(value(member[5].get("ng", "1"), member[0])) for member in members)
        nodes = [medoid(graph, ends[end]) for end in ("a", "g", "b", "bulk")]
        drain_first = of(first[1]) == first_side
        if not drain_first:
            nodes[0], nodes[2] = nodes[2], nodes[0]
        extra = " ".join(f"{key}={text}" for key, text in first[5].items()
                         if key not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
        merged.append(f"XF{index} {' '.join(nodes)} {model} w={total('w'):.6g} l={length} "
                      f"ng={count} ad={total('ad'):.6g} as={total('as'):.6g} "
                      f"pd={total('pd'):.6g} ps={total('ps'):.6g} {extra}".rstrip())

    ends_at = next(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    return kept[:ends_at] + merged + kept[ends_at:], len(fingers), len(merged)


def main(arguments):
    if len(arguments) != 2:
        sys.stderr.write("usage: fingers.py EXTRACTED.spice OUTPUT.spice\n")
        return 2
    try:
        kept, fingers, graph = read(arguments[0])
        lines, before, after = merge(kept, fingers, graph)
    except NetlistError as error:
        sys.stderr.write(f"fingers.py: {error}\n")
        return 1
    header = [f"* Generated by channel/fingers.py from {arguments[0]}: "
              f"{before} fingers merged into {after} devices"]
    with open(arguments[1], "w") as handle:
        handle.write("\n".join(header + lines) + "\n")
    print(f"fingers.py: {before} fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
