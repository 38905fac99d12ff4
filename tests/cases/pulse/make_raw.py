#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_raw.py    synthetic pulse raw files with known figures
# ----------------------------------------------------------------------------

# The files are written next to this script and named in .txt and .bin,
# because the project ignores *.raw. The figures of each are worked out by
# hand in tests/pulse.test.

import math
import os
import struct
import sys

FOLDER = os.path.dirname(os.path.abspath(__file__))

VDD          = 3.3
EDGE         = 1e-9
PERIOD       = 320e-6
START        = 10e-6
PHASE        = 100e-6
GAP          = 10e-6
CURRENT      = 96e-6
PEAK_STEP    = 5e-6
SWITCH_DELAY = 30e-9

# E1 current after each phase input's fall, in fractions of its final value
# against the time from the middle of the fall
TURN_OFF = ((0.0, 1.0), (EDGE, 0.0))

# Ripple peaks in quarters of the peak to peak, 5 us apart back from the
# fall. Their mean is zero over the last 5 us and the last 50 us but over
# no other multiple of 5 us, and the dip of -3 lies 5 us before the last
# 50 us, so a window of another length shows in the figures.
RIPPLE_PEAKS = (1, -1, 2, -1, 1, -1, 1, -1, 1, -2, 1)
RIPPLE_DIP   = -3

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------


def pwl(points):
    """Linear interpolation through (time, value), constant outside."""
    def value(moment):
        if moment <= points[0][0]:
            return points[0][1]
        for (left, low), (right, high) in zip(points, points[1:]):
            if moment <= right:
                return low + (high - low) * (moment - left) / (right - left)
        return points[-1][1]
    return value


def control(edges):
    """Phase control, exactly VDD / 2 at each rise and fall given."""
    points = [(0.0, 0.0)]
    for rise, fall in edges:
        points += [(rise - EDGE / 2, 0.0), (rise, VDD / 2), (rise + EDGE / 2, VDD)]
        if fall is not None:
            points += [(fall - EDGE / 2, VDD), (fall, VDD / 2), (fall + EDGE / 2, 0.0)]
    return points


def spikes(base, peaks):
    """A node at a base level with short spikes to given values."""
    points = [(0.0, base)]
    for moment, peak in peaks:
        points += [(moment - 1e-6, base), (moment, peak), (moment + 1e-6, base)]
    return points


# Each shape gives (value at x, times x) for x from the rising edge, with
# the current reaching its final value before the ripple starts.
def exponential(final, tau, delay=0.0, overshoot=0.0):
    """Exponential from zero, or from above with an overshoot."""
    if overshoot:
        crossing = delay + tau * math.log(overshoot / 0.01)
    else:
        crossing = delay + tau * math.log(100)

    def value(x):
        if x < delay:
            return 0.0
        if x > delay + 8 * tau:
            return final
        decay = math.exp(-(x - delay) / tau)
        return final * (1 + overshoot * decay) if overshoot else final * (1 - decay)
    times = [delay + tau * step for step in (0, 1, 2, 3)]
    times += [crossing - EDGE, crossing + EDGE, delay + 8 * tau]
    return value, times


def ramp(final, length):
    points = [(0.0, 0.0), (length, final)]
    return pwl(points), [moment for moment, _ in points]


def tail(final, offset, length):
    """Ramp in 1 us to final (1 + offset), held until length, then final."""
    held = final * (1 + offset)
    points = [(0.0, 0.0), (1e-6, held), (length, held), (length + EDGE, final)]
    return pwl(points), [moment for moment, _ in points]


def ripple(fall, peak_to_peak):
    """Ripple of the given peak to peak, ending on a peak at the fall."""
    unit = peak_to_peak / 4
    count = len(RIPPLE_PEAKS)
    points = [(fall - PEAK_STEP * (count + 1), 0.0), (fall - PEAK_STEP * count, RIPPLE_DIP * unit)]
    for index in reversed(range(count)):
        points.append((fall - PEAK_STEP * index, RIPPLE_PEAKS[index] * unit))
    return points


def current(pulses, turn_off=TURN_OFF, dip=None):
    """E1 current and its times from [(rise, fall, shape, ripple %)].

    A dip (time from the fall, factor) scales the current at that one point
    of every phase.
    """
    parts = []
    times = []
    dips = {}
    for rise, fall, (shape, shape_times), percent in pulses:
        final = shape(fall - rise)
        wave = pwl(ripple(fall, abs(final) * percent / 100))
        parts.append((rise, fall, shape, wave, final))
        times += [rise + x for x in shape_times] + [moment for moment, _ in ripple(fall, 0)]
        times += [fall + offset for offset, _ in turn_off[1:]]
        if dip:
            dips[fall + dip[0]] = dip[1]
            times.append(fall + dip[0])
    off = pwl(turn_off)
    length = turn_off[-1][0]

    def value(moment):
        for rise, fall, shape, wave, final in parts:
            if rise <= moment <= fall:
                return (shape(moment - rise) + wave(moment)) * dips.get(moment, 1.0)
            if fall < moment < fall + length:
                return final * off(moment - fall)
        return 0.0
    return value, times


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def phases(count):
    """(cathodic rise, fall, anodic rise, fall) of each pulse."""
    found = []
    for pulse in range(count):
        cathodic = START + pulse * PERIOD
        anodic = cathodic + PHASE + GAP
        found.append((cathodic, cathodic + PHASE, anodic, anodic + PHASE))
    return found


def enable(falls, rises):
    """EN high, falling at each time of falls and rising at each of rises."""
    points = [(0.0, VDD)]
    for moment, level in sorted([(fall, 0.0) for fall in falls] + [(rise, VDD) for rise in rises]):
        points += [(moment, VDD - level), (moment + EDGE, level)]
    return points


def pulse_file(shapes, nodes=(), stop=240e-6, anodic_falls=True, turn_off=TURN_OFF, dip=None, en=None):
    """Signals of a file from [(cathodic shape, %, anodic shape, %)] per pulse."""
    edges = phases(len(shapes))
    current_pulses = []
    for (cathodic_shape, cathodic_ripple, anodic_shape, anodic_ripple), edge in zip(shapes, edges):
        current_pulses.append((edge[0], edge[1], cathodic_shape, cathodic_ripple))
        current_pulses.append((edge[2], edge[3], anodic_shape, anodic_ripple))
    cathodic = control([(edge[0], edge[1]) for edge in edges])
    anodic = control([(edge[2], edge[3] if anodic_falls else None) for edge in edges])
    wave, times = current(current_pulses, turn_off, dip)

    # Phase switches follow their inputs by SWITCH_DELAY
    switch_c = control([(edge[0] + SWITCH_DELAY, edge[1] + SWITCH_DELAY) for edge in edges])
    switch_a = control([(edge[2] + SWITCH_DELAY, edge[3] + SWITCH_DELAY if anodic_falls else None)
                        for edge in edges])

    signals = [
        ("v(vdd)",      "voltage", pwl([(0.0, VDD)]),   []),
        ("v(vss)",      "voltage", pwl([(0.0, 0.0)]),   []),
        ("v(anodic)",   "voltage", pwl(anodic),         [moment for moment, _ in anodic]),
        ("v(cathodic)", "voltage", pwl(cathodic),       [moment for moment, _ in cathodic]),
        ("v(xdut.sa)",  "voltage", pwl(switch_a),       [moment for moment, _ in switch_a]),
        ("v(xdut.sc)",  "voltage", pwl(switch_c),       [moment for moment, _ in switch_c]),
    ]
    if en is not None:
        points = enable(*en)
        signals.append(("v(en)", "voltage", pwl(points), [moment for moment, _ in points]))
    for name, base, peaks in nodes:
        points = spikes(base, peaks)
        signals.append((name, "voltage", pwl(points), [moment for moment, _ in points]))
    signals.append(("i(ve1)", "current", wave, times))

    grid = sorted({0.0, stop, *(moment for *_, extra in signals for moment in extra if 0 <= moment <= stop)})
    columns = [("time", "time", grid)]
    for name, kind, function, _ in signals:
        columns.append((name, kind, [function(moment) for moment in grid]))
    return columns


# Hand file: cathodic 0.5 us late, then tau = 1 us from zero; anodic from
# 1.5 times its final value with tau = 2 us. E1, a piece of E1 from an
# extraction and the inner node go past the rails further than any channel
# net and must be left out.
HAND_NODES = (
    ("v(e1)",                  VDD / 2,  ((60e-6, VDD + 2.0),)),
    ("v(e2)",                  VDD / 2,  ()),
    ("v(xdut.casp)",           2.5,      ((115e-6, VDD + 0.25),)),
    ("v(xdut.casn)",           0.8,      ((225e-6, -0.1),)),
    ("v(xdut.e1__a_1_2t0)",    VDD / 2,  ((65e-6, VDD + 1.5),)),
    ("v(xdut.xhb.xn0#dbody)",  1.0,      ((170e-6, -1.0),)),
)
HAND = [(exponential(-CURRENT, 1e-6, delay=0.5e-6), 1.0,
         exponential(CURRENT, 2e-6, overshoot=0.5),  0.5)]

# Below VSS by more than the largest excursion above VDD, in the last net
TAIL_NODES = (
    ("v(xdut.casp)", 2.5, ((60e-6, VDD + 0.1),)),
    ("v(xdut.casn)", 0.8, ((170e-6, -0.3),)),
)

# The current holds until 10 ns after the middle of the input's fall, steps
# in 1 ns to a quarter, and is cut off 10 ns after the switch has opened.
EDGE_STEP = ((0.0, 1.0), (10e-9, 1.0), (11e-9, 0.25), (40e-9, 0.25), (41e-9, 0.0))

# EN falling in mid-phase: a keep-alive node kicked 0.4 V below VSS at the
# first fall, and CASP 0.2 V above VDD at the second
EN_NODES = (
    ("v(xdut.xbias.kn2)", 0.05, ((60.01e-6, -0.4),)),
    ("v(xdut.casp)",      2.5,  ((170.01e-6, VDD + 0.2),)),
)

# Dips of 5 % at one point: the middle of the input's fall, which is the
# point after the window's end, or the point 0.5 ns before the window's end.
CASES = {
    "hand":         dict(shapes=HAND, nodes=HAND_NODES),
    "ramp":         dict(shapes=[(ramp(-CURRENT, 10e-6), 0.0, ramp(CURRENT, 20e-6), 0.0)]),
    "tail_past":    dict(shapes=[(tail(-CURRENT, 0.0101, 30e-6), 0.2, tail(CURRENT, -0.0101, 40e-6), 1.2)],
                         nodes=TAIL_NODES),
    "tail_inside":  dict(shapes=[(tail(-CURRENT, 0.0099, 30e-6), 0.0, tail(CURRENT, -0.0099, 40e-6), 0.0)]),
    "two_pulses":   dict(shapes=[(exponential(-90e-6, 2e-6), 1.2, exponential(90e-6, 2e-6), 1.2),
                                 (ramp(-CURRENT, 5e-6), 0.5, ramp(CURRENT, 5e-6), 0.5)],
                         stop=560e-6),
    "gap_end":      dict(shapes=[(ramp(-CURRENT, 10e-6), 0.0, ramp(CURRENT, 20e-6), 0.0)] * 2,
                         stop=435e-6),
    "never_falls":  dict(shapes=[(ramp(-CURRENT, 10e-6), 0.0, ramp(CURRENT, 20e-6), 0.0)],
                         anodic_falls=False),
    "dip_after":    dict(shapes=[(ramp(-CURRENT, 10e-6), 0.0, ramp(CURRENT, 10e-6), 0.0)],
                         dip=(0.0, 0.95)),
    "dip_before":   dict(shapes=[(ramp(-CURRENT, 10e-6), 0.0, ramp(CURRENT, 10e-6), 0.0)],
                         dip=(-EDGE, 0.95)),
    "edge_step":    dict(shapes=[(ramp(-CURRENT, 1e-6), 0.0, ramp(CURRENT, 1e-6), 0.0)],
                         turn_off=EDGE_STEP),
    "en_fall":      dict(shapes=[(ramp(-CURRENT, 1e-6), 0.0, ramp(CURRENT, 1e-6), 0.0)],
                         nodes=EN_NODES, en=((60e-6, 170e-6), (115e-6,))),
    "en_fall_once": dict(shapes=[(ramp(-CURRENT, 1e-6), 0.0, ramp(CURRENT, 1e-6), 0.0)],
                         nodes=EN_NODES, en=((60e-6,), ())),
}


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def header(name, columns, body):
    lines = [f"Title: {name}, written by tests/cases/pulse/make_raw.py",
             "Plotname: Transient Analysis",
             "Flags: real",
             f"No. Variables: {len(columns)}",
             f"No. Points: {len(columns[0][2])}",
             "Variables:"]
    lines += [f"\t{index}\t{column_name}\t{kind}" for index, (column_name, kind, _) in enumerate(columns)]
    lines.append(f"{body}:")
    return "\n".join(lines) + "\n"


def ascii_raw(name, columns, replace=None):
    """ASCII raw text; replace maps (point, column) to a text value."""
    text = [header(name, columns, "Values")]
    for point in range(len(columns[0][2])):
        for column, (_, _, values) in enumerate(columns):
            value = repr(values[point])
            if replace and (point, column) in replace:
                value = replace[(point, column)]
            text.append(f" {point}\t{value}\n" if column == 0 else f"\t{value}\n")
        text.append("\n")
    return "".join(text).encode("ascii")


def binary_raw(name, columns):
    data = bytearray(header(name, columns, "Binary").encode("ascii"))
    for point in range(len(columns[0][2])):
        for _, _, values in columns:
            data += struct.pack("<d", values[point])
    return bytes(data)


def main():
    files = {}
    for name, settings in CASES.items():
        columns = pulse_file(settings["shapes"], settings.get("nodes", ()), settings.get("stop", 240e-6),
                             settings.get("anodic_falls", True), settings.get("turn_off", TURN_OFF),
                             settings.get("dip"), settings.get("en"))
        files[name] = columns

    output = {}
    for name, columns in files.items():
        output[f"{name}.txt"] = ascii_raw(name, columns)
    output["hand_binary.bin"] = binary_raw("hand_binary", files["hand"])

    # Failing files, each with a single fault in an otherwise good file
    middle = len(files["ramp"][0][2]) // 2
    output["nan.txt"] = ascii_raw("nan", files["ramp"], replace={(middle, len(files["ramp"]) - 1): "nan"})
    garbled = ascii_raw("garbled_header", files["ramp"])
    output["garbled_header.txt"] = garbled.replace(b"No. Points: ", b"No. Points: l", 1)
    output["truncated.bin"] = binary_raw("truncated", files["ramp"])[:-8]

    for file_name, data in output.items():
        with open(os.path.join(FOLDER, file_name), "wb") as handle:
            handle.write(data)
        print(f"{file_name}: {len(data)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
