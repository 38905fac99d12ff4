#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pulse.py    settling, ripple, edge charge and excursion of pulses
# ----------------------------------------------------------------------------

import argparse
import array
import math
import operator
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel_nodes  # noqa: E402
import transient      # noqa: E402

# Cases that benches/pulse.sp writes, and whether each is in compliance at
# every corner. Full scale into 25 kOhm is not at ss_hot_low, so its
# excursion is printed apart and gates nothing. Each run stops 1 us after
# its last anodic phase, which takes in the handover that ends the phase;
# the shorting interval after it carries no figure. In en_fall_1k EN falls
# in the middle of the cathodic phase, rises in the gap and falls in the
# middle of the anodic phase; its phases end with EN, so only its
# excursion is measured.
CASES = {
    "fullscale_1k":  {"code": 15, "load": "1k",  "stop": "541u", "settle": True,  "ripple": True,  "compliant": True},
    "code8_25k":     {"code": 8,  "load": "25k", "stop": "541u", "settle": True,  "ripple": True,  "compliant": True},
    "code1_1k":      {"code": 1,  "load": "1k",  "stop": "221u", "settle": False, "ripple": True,  "compliant": True},
    "fullscale_25k": {"code": 15, "load": "25k", "stop": "221u", "settle": False, "ripple": False, "compliant": False},
    "en_fall_1k":    {"code": 15, "load": "1k",  "stop": "221u", "settle": False, "ripple": False, "compliant": True,
                      "phases": False, "params": {"en_cut": "60u", "en_back": "115u", "en_cut2": "170u"}},
}
DECK = "benches/pulse.sp"

SETTLE_BAND    = 0.01
FINAL_WINDOW   = 5e-6
RIPPLE_WINDOW  = 50e-6
HIGH_TOLERANCE = 1e-3
CHECK_STOP     = "1u"
CURRENT        = "i(ve1)"

# Phase switch controls, high for closed
SWITCHES = {"cathodic": "v(xdut.sc)", "anodic": "v(xdut.sa)"}

# Bench nodes that are not channel nodes: the electrode and its inside.
# On an extraction the pieces of E1 and E2 inside the channel are the
# electrode's too.
BENCH_NODES     = {"v(e1)", "v(e2)", "v(em)", "v(ec)", "v(vdd)", "v(vss)"}
ELECTRODE_PIECE = re.compile(r"v\(xdut\.e[12]__")


class RawError(Exception):
    pass


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice raw file, binary or ASCII, real only."""
    try:
        handle = open(path, "rb")
    except OSError as error:
        raise RawError(f"{path}: cannot read: {error.strerror}")
    with handle:
        return parse_raw(path, handle)


def parse_raw(path, handle):
    header = {}
    names = []
    kinds = []
    while True:
        raw_line = handle.readline()
        if not raw_line.endswith(b"\n"):
            raise RawError(f"{path}: no Binary: or Values: section")
        line = raw_line[:-1].decode("ascii", "replace")
        if line.startswith("Binary:") or line.startswith("Values:"):
            body = line.split(":")[0]
            break
        if line.startswith("\t") or line.startswith(" "):
            fields = line.split()
            if len(fields) < 3:
                raise RawError(f"{path}: garbled variable line '{line.strip()}'")
            names.append(fields[1].lower())
            kinds.append(fields[2].lower())
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count in the header")
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data, not a transient")
    if count != len(names) or count < 2 or points < 2:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared, {points} points")

    # An extraction's raw file holds thousands of vectors, so the binary
    # body is read into one array and each vector is a view of it.
    values = array.array("d")
    if body == "Binary":
        size = count * points * values.itemsize
        left = os.fstat(handle.fileno()).st_size - handle.tell()
        if left != size:
            raise RawError(f"{path}: {left} bytes of data, {size} expected")
        values.fromfile(handle, count * points)
        if sys.byteorder != "little":
            values.byteswap()
    else:
        numbers = handle.read().decode("ascii", "replace").split()
        index = 0
        for point in range(points):
            if index >= len(numbers) or not numbers[index].isdigit() or int(numbers[index]) != point:
                raise RawError(f"{path}: point {point} not found in the values")
            index += 1
            for _ in range(count):
                if index >= len(numbers):
                    raise RawError(f"{path}: values end early at point {point}")
                try:
                    values.append(float(numbers[index].split(",")[0]))
                except ValueError:
                    raise RawError(f"{path}: garbled value '{numbers[index]}'")
                index += 1

    whole = memoryview(values)
    vectors = {}
    for column, name in enumerate(names):
        vector = whole[column::count]
        if not all(map(math.isfinite, vector)):
            raise RawError(f"{path}: {name} holds a value that is not finite")
        vectors[name] = (vector, kinds[column])
    if names[0] != "time":
        raise RawError(f"{path}: the first variable is {names[0]}, not time")
    time = vectors["time"][0]
    for index in range(1, len(time)):
        if time[index] <= time[index - 1]:
            raise RawError(f"{path}: time does not rise at point {index}")
    return vectors


def vector(vectors, name, path):
    if name not in vectors:
        raise RawError(f"{path}: no vector {name}")
    return vectors[name][0]


def check_probes(vectors, probes, path):
    """Fails on a probe that the raw file lacks, as ngspice drops an unknown node's .save."""
    missing = [name for name in probes if name not in vectors]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise RawError(f"{path}: {len(missing)} of {len(probes)} probed nodes are not in the raw file: {shown}")


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def crossings(time, signal, level):
    """Times where the signal crosses the level, as (time, rising)."""
    found = []
    for index in range(1, len(time)):
        before = signal[index - 1] - level
        after = signal[index] - level
        if (before < 0) != (after < 0):
            fraction = before / (before - after)
            moment = time[index - 1] + fraction * (time[index] - time[index - 1])
            found.append((moment, after >= 0))
    return found


def intervals(time, signal, level, path, name):
    """Closed high intervals of a control signal, as (start, end)."""
    found = []
    start = None
    for moment, rising in crossings(time, signal, level):
        if rising:
            start = moment
        elif start is not None:
            found.append((start, moment))
            start = None
    if start is not None:
        raise RawError(f"{path}: {name} rises at {start * 1e6:.3f} us and never falls")
    if not found:
        raise RawError(f"{path}: {name} never rises")
    return found


def phase_end(time, signal, start, fall, path, name):
    """Last sample before the fall at which the input still holds its high level."""
    inside = [index for index in range(len(time)) if start <= time[index] <= fall]
    if not inside:
        raise RawError(f"{path}: {name} holds no sample from {start * 1e6:.3f} us to {fall * 1e6:.3f} us")
    high = max(signal[index] for index in inside)
    for index in reversed(inside):
        if signal[index] >= high - HIGH_TOLERANCE * abs(high):
            return time[index]
    raise RawError(f"{path}: {name} never holds its high level")


def opening(time, signal, level, after, path, name):
    """First fall of a switch control through the level after a time."""
    for moment, rising in crossings(time, signal, level):
        if not rising and moment > after:
            return moment
    raise RawError(f"{path}: {name} does not fall after {after * 1e6:.3f} us")


def window(time, signal, start, end):
    """Samples from start to end, with the ends interpolated."""
    points = []
    for index in range(1, len(time)):
        left, right = time[index - 1], time[index]
        if right < start or left > end:
            continue
        for moment in (start, end):
            if left < moment < right:
                fraction = (moment - left) / (right - left)
                points.append((moment, signal[index - 1] + fraction * (signal[index] - signal[index - 1])))
        if start <= right <= end:
            points.append((right, signal[index]))
    points.sort()
    if len(points) < 2 or points[0][0] > start + 1e-15 or points[-1][0] < end - 1e-15:
        raise RawError(f"window {start * 1e6:.3f} us to {end * 1e6:.3f} us is not covered")
    return points


def integral(points):
    area = 0.0
    for (left, low), (right, high) in zip(points, points[1:]):
        area += (right - left) * (low + high) / 2
    return area


def mean(points):
    return integral(points) / (points[-1][0] - points[0][0])


def settle_time(time, current, start, end):
    """Time from start until the current stays within the band of its final value."""
    final = mean(window(time, current, end - FINAL_WINDOW, end))
    if final == 0:
        raise RawError("the final current is zero")
    band = SETTLE_BAND * abs(final)
    points = window(time, current, start, end)
    last_out = None
    for index, (moment, value) in enumerate(points):
        if abs(value - final) > band:
            last_out = index
    if last_out is None:
        return 0.0
    if last_out == len(points) - 1:
        return end - start
    (left, low), (right, high) = points[last_out], points[last_out + 1]
    edge = final + math.copysign(band, low - final)
    fraction = (low - edge) / (low - high)
    return left + fraction * (right - left) - start


def ripple(time, current, end):
    points = window(time, current, end - RIPPLE_WINDOW, end)
    values = [value for _, value in points]
    level = mean(points)
    if level == 0:
        raise RawError("the mean current is zero")
    return 100.0 * (max(values) - min(values)) / abs(level)


def excursion(vectors, path):
    """Largest excursion of any channel node beyond VDD or VSS, and its node."""
    supply = vector(vectors, "v(vdd)", path)
    ground = vector(vectors, "v(vss)", path)
    worst = (0.0, None)
    for name, (values, kind) in vectors.items():
        # Inner nodes of the compact models carry a '#' and are no nets
        if kind != "voltage" or name in BENCH_NODES or ELECTRODE_PIECE.match(name) or "#" in name:
            continue
        beyond = max(max(map(operator.sub, values, supply)), max(map(operator.sub, ground, values)))
        if beyond > worst[0]:
            worst = (beyond, name)
    return worst


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def measure_case(folder, case, probes=None):
    path = os.path.join(folder, f"pulse_{case}.raw")
    vectors = read_raw(path)
    if probes is not None:
        check_probes(vectors, probes, path)
    time = vector(vectors, "time", path)
    current = vector(vectors, CURRENT, path)
    supply = vector(vectors, "v(vdd)", path)
    level = max(supply) / 2

    phases = {}
    counts = {}
    for phase in ("cathodic", "anodic"):
        found = intervals(time, vector(vectors, f"v({phase})", path), level, path, phase)
        phases[phase] = found[-1]
        counts[phase] = len(found)

    # A file that ends between the phases of a pulse would pair the last
    # cathodic phase with the anodic phase of the pulse before.
    if counts["cathodic"] != counts["anodic"]:
        raise RawError(f"{path}: {counts['cathodic']} cathodic and {counts['anodic']} anodic phases, "
                       f"the last pulse is not whole")

    figures = {}
    rules = CASES[case]
    if not rules.get("phases", True):
        phases = {}
        falls = [moment for moment, rising in crossings(time, vector(vectors, "v(en)", path), level) if not rising]
        if len(falls) != 2:
            raise RawError(f"{path}: EN falls {len(falls)} times, 2 expected")
    for phase, (start, fall) in phases.items():
        # The window ends before the phase input starts to fall, so that its
        # edge coupling into E1 counts as edge charge and not as ripple.
        end = phase_end(time, vector(vectors, f"v({phase})", path), start, fall, path, phase)
        switch = SWITCHES[phase]
        opened = opening(time, vector(vectors, switch, path), level, end, path, switch)
        try:
            if rules["settle"]:
                figures[f"{phase}_settle_us"] = settle_time(time, current, start, end) * 1e6
            if rules["ripple"]:
                figures[f"{phase}_ripple_pct"] = ripple(time, current, end)
            figures[f"{phase}_current_ua"] = mean(window(time, current, end - FINAL_WINDOW, end)) * 1e6

            # The whole E1 current, not its step from the phase current, so
            # the charge that the phase still delivers until its switch opens
            # counts too.
            figures[f"{phase}_edge_charge_fc"] = integral(window(time, current, end, opened)) * 1e15
        except RawError as error:
            raise RawError(f"{path}: {phase}: {error}")
    figures["excursion_v"], node = excursion(vectors, path)
    return figures, node


def run_case(folder, case, circuit, stop=None):
    """Runs one case in its own ngspice, with the runner's retries."""
    rules = CASES[case]
    control = (f".control\nset num_threads = 1\nset filetype = binary\n"
               f"tran 50n {stop or rules['stop']} 0 50n\nwrite pulse_{case}.raw\n.endc\n.end\n")
    settings = f".param code = {rules['code']}\n.param load = {rules['load']}\n"
    settings += "".join(f".param {name} = {value}\n" for name, value in rules.get("params", {}).items())
    for note in transient.run(circuit + settings + control, folder, f"pulse_{case}")[1]:
        print(f"pulse.py: {note}")


def netlist_probes(path):
    try:
        probes = channel_nodes.probes(path)
    except channel_nodes.NetlistError as error:
        raise RawError(str(error))
    for name in SWITCHES.values():
        if name not in probes:
            raise RawError(f"{path}: no net {name[2:-1]} to probe")
    return probes


def main(arguments):
    parser = argparse.ArgumentParser(description="pulse bench: runs the cases and measures them")
    parser.add_argument("--raw-folder", help="measure the raw files there, without simulating")
    parser.add_argument("--netlist", help="with --raw-folder, check the files for every node of this netlist")
    parser.add_argument("--cases", nargs="+", default=list(CASES), choices=list(CASES))
    parser.add_argument("--check-probes", action="store_true",
                        help=f"run each case for {CHECK_STOP}s and only check that every probe was saved")
    options = parser.parse_args(arguments)
    if options.check_probes and options.raw_folder and not options.netlist:
        parser.error("--check-probes with --raw-folder needs --netlist")

    worst = {"settle_us": None, "ripple_pct": None, "excursion_v": None, "excursion_out_v": None,
             "edge_charge_fc": None}
    try:
        probes = None
        if options.raw_folder:
            folder = options.raw_folder
            if options.netlist:
                probes = netlist_probes(options.netlist)
        else:
            folder = transient.environment("SIGNOFF_DIR")
            probes = netlist_probes(transient.environment("SIGNOFF_NETLIST"))
            root = os.getcwd()
            circuit = transient.deck(os.path.join(root, DECK), root).split(".control", 1)[0]
            circuit += "\n".join(channel_nodes.save_lines(probes)) + "\n"

        for case in options.cases:
            if not options.raw_folder:
                run_case(folder, case, circuit, CHECK_STOP if options.check_probes else None)
            if options.check_probes:
                path = os.path.join(folder, f"pulse_{case}.raw")
                check_probes(read_raw(path), probes, path)
                print(f"{case}: every one of {len(probes)} probes saved")
                continue

            figures, node = measure_case(folder, case, probes)
            for name, value in figures.items():
                print(f"{case}_{name} = {value:.6g}")
            print(f"{case}: largest excursion at {node if node else 'no node'}")
            for name, value in figures.items():
                kind = name.split("_", 1)[1] if name.startswith(("cathodic_", "anodic_")) else name
                if kind == "excursion_v" and not CASES[case]["compliant"]:
                    kind = "excursion_out_v"
                # Edge charge by its magnitude, either sign
                if kind == "edge_charge_fc":
                    value = abs(value)
                if kind in worst and (worst[kind] is None or value > worst[kind]):
                    worst[kind] = value
    except (RawError, transient.RunError) as error:
        print(f"pulse.py: {error}", file=sys.stderr)
        return 1

    for name, value in worst.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    if probes is not None:
        print(f"probe_count = {len(probes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
