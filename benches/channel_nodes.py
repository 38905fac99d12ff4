#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# channel_nodes.py    every node of the channel, as the simulator names it
# ----------------------------------------------------------------------------

import argparse
import os
import sys

BENCH_VECTORS = ("v(vdd)", "v(vss)", "v(e1)", "v(e2)", "i(ve1)")
BENCH_NETS    = ("e1", "e2", "vdd", "vss")
GROUNDS       = ("0", "gnd")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def logical_lines(path, seen):
    """Lines of a SPICE file with continuations joined and includes read."""
    path = os.path.normpath(path)
    if path in seen:
        return []
    seen.add(path)
    try:
        with open(path) as handle:
            raw = handle.read().split("\n")
    except OSError as error:
        raise NetlistError(f"{path}: cannot read: {error.strerror}")
    lines = []
    for text in raw:
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with no line before it")
            lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    expanded = []
    for line in lines:
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip().strip('"')
            expanded += logical_lines(os.path.join(os.path.dirname(path), target), seen)
        else:
            expanded.append(line)
    return expanded


def subcircuits(lines):
    """{name: (ports, [(instance, nets, subcircuit or None)])}."""
    found = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"garbled line '{line}'")
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            nets = [word.lower() for word in words[1:] if "=" not in word]
            if keyword[0] == "x":
                if len(nets) < 2:
                    raise NetlistError(f"garbled instance '{line}'")
                found[current][1].append((keyword, nets[:-1], nets[-1]))
            elif keyword[0] in "rcvil":
                found[current][1].append((keyword, nets[:2], None))
            else:
                raise NetlistError(f"element '{keyword}' of unknown kind in {current}")
    return found


# A flat extraction has one subcircuit, so each of its nodes, the NET__*
# pieces of a net included, is named xdut.node. A schematic's nets are named
# down its hierarchy, xdut.x1.n.
def flatten(found, name, prefix, mapping, nets):
    """Adds every net of the subcircuit below the top, as the simulator names it."""
    ports, elements = found[name]
    for instance, connections, child in elements:
        for net in connections:
            if net not in mapping and net not in GROUNDS:
                mapping[net] = f"{prefix}{net}"
                nets.add(mapping[net])
        if child is None or child not in found:
            continue
        child_ports = found[child][0]
        if len(child_ports) != len(connections):
            raise NetlistError(f"{instance} in {name} gives {len(connections)} nets to {child}, which has {len(child_ports)} ports")
        inner = {port: mapping.get(net, net) for port, net in zip(child_ports, connections)}
        flatten(found, child, f"{prefix}{instance}.", inner, nets)


def channel_nets(path, top="stim_channel"):
    found = subcircuits(logical_lines(path, set()))
    if top not in found:
        raise NetlistError(f"{path}: no subcircuit {top}")
    ports = found[top][0]
    mapping = {port: port for port in ports}
    nets = {port for port in ports if port not in BENCH_NETS}
    flatten(found, top, "xdut.", mapping, nets)
    return sorted(nets)


# ----------------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------------

def probes(path, top="stim_channel"):
    """Vectors to save: the bench's own, then every channel net."""
    return list(BENCH_VECTORS) + [f"v({net})" for net in channel_nets(path, top)]


def save_lines(vectors):
    """.save lines, the bench's vectors on the first."""
    lines = [".save " + " ".join(BENCH_VECTORS)]
    line = ".save"
    for vector in vectors:
        if vector in BENCH_VECTORS:
            continue
        if line != ".save" and len(line) + len(vector) + 1 > 78:
            lines.append(line)
            line = ".save"
        line += f" {vector}"
    if line != ".save":
        lines.append(line)
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(description="lists every node of the channel in a netlist")
    parser.add_argument("netlist", help="schematic or flat extraction holding the channel")
    parser.add_argument("--top", default="stim_channel")
    parser.add_argument("--output", help="write a .save list of the bench vectors and nets there")
    options = parser.parse_args(arguments)
    try:
        nets = channel_nets(options.netlist, options.top)
    except NetlistError as error:
        print(f"channel_nodes.py: {error}", file=sys.stderr)
        return 1
    if not options.output:
        print("\n".join(nets))
        return 0
    header = ["* Generated by benches/channel_nodes.py from " + options.netlist, ""]
    with open(options.output, "w") as handle:
        handle.write("\n".join(header + save_lines(f"v({net})" for net in nets)) + "\n")
    print(f"{options.output}: {len(nets)} channel nets")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
