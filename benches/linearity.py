# ----------------------------------------------------------------------------
# linearity.py    DNL and INL from the linearity bench's currents
# ----------------------------------------------------------------------------

import math
import os
import re
import sys

FILE_NAME  = "linearity_currents.txt"
POLARITIES = ("anodic", "cathodic")
CODES      = 16
LINE       = re.compile(r"\s*(anodic|cathodic)_(\d+)\s*=\s*(\S+)\s*")


class LinearityError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_currents(path):
    """{polarity: [current of code 0 .. 15]} in A, positive out of E1."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LinearityError(f"cannot read {path}: {error.strerror}")

    expected = [(polarity, code) for polarity in POLARITIES for code in range(CODES)]
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise LinearityError(f"{path}:{number}: not 'polarity_code = current': {line.strip()!r}")
        try:
            value = float(match[3])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise LinearityError(f"{path}:{number}: {match[3]!r} is not a current")
        found.append(((match[1], int(match[2])), value))

    if len(found) != len(expected):
        raise LinearityError(f"{path}: {len(found)} currents, the bench writes {len(expected)}")
    names = [name for name, _ in found]
    if names != expected:
        index = next(i for i, (name, want) in enumerate(zip(names, expected)) if name != want)
        raise LinearityError(f"{path}: current {index + 1} is {names[index][0]}_{names[index][1]}, "
                             f"expected {expected[index][0]}_{expected[index][1]}")

    currents = {polarity: [] for polarity in POLARITIES}
    for (polarity, _), value in found:
        currents[polarity].append(value)
    return currents


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def linearity(currents):
    """DNL of codes 1 .. 15 and INL of codes 0 .. 15, in end-point LSB."""
    first, last = currents[0], currents[-1]
    step = (last - first) / (len(currents) - 1)
    if not step > 0:
        raise LinearityError(f"end-point LSB is {step:.4g} A, not positive")
    dnl = [(currents[code] - currents[code - 1]) / step - 1 for code in range(1, len(currents))]
    inl = [(currents[code] - first) / step - code for code in range(len(currents))]
    return dnl, inl


def worst(currents):
    """(largest |DNL|, largest |INL|) over both polarities, each with its place."""
    dnl_worst = inl_worst = (-1.0, None, None)
    for polarity, values in currents.items():

        # Cathodic currents flow into E1, so they are turned round here.
        sign = 1 if polarity == "anodic" else -1
        try:
            dnl, inl = linearity([sign * value for value in values])
        except LinearityError as error:
            raise LinearityError(f"{polarity}: {error}")

        for code, value in enumerate(dnl, 1):
            if abs(value) > dnl_worst[0]:
                dnl_worst = (abs(value), polarity, code)
        for code, value in enumerate(inl):
            if abs(value) > inl_worst[0]:
                inl_worst = (abs(value), polarity, code)
    return dnl_worst, inl_worst


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) > 1:
        raise LinearityError("usage: linearity.py [currents file]")
    if arguments:
        path = arguments[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], FILE_NAME)
    else:
        raise LinearityError("SIGNOFF_DIR is not set and no currents file was given")

    dnl_worst, inl_worst = worst(read_currents(path))
    print(f"dnl_lsb = {dnl_worst[0]:.5f}")
    print(f"inl_lsb = {inl_worst[0]:.5f}")
    print(f"worst dnl at {dnl_worst[1]} code {dnl_worst[2]}, worst inl at {inl_worst[1]} code {inl_worst[2]}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LinearityError as error:
        print(f"linearity.py: {error}", file=sys.stderr)
        sys.exit(1)
