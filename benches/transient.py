#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# transient.py    channel deck runner with smaller-step retries
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys

# Each retry scales the time step and maximum step of every tran line, by
# factors that are not powers of two, so that no retry steps onto the same
# times as the one before. With
# the kit's compiled PSP model one channel transient in a few stops with
# "Timestep too small" a few ns into a logic or switch edge, the whole
# solution having turned NaN, and the same deck at another step runs through.
# One pulse deck at ff_cold_high stopped 6.5 ns into a cathodic start at
# the first three steps and ran through at the fourth, so a fifth is kept.
STEPS = (1.0, 0.7, 0.45, 0.3, 0.2)

STOPPED = re.compile(r"Timestep too small|simulation\(s\) aborted", re.I)
FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|interrupted due to error|"
                    r"no such command|^Undefined parameter|Unable to open input file|"
                    r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)
TRAN = re.compile(r"^([ \t]*tran[ \t]+)(\S+)([ \t]+\S+[ \t]+\S+[ \t]+)(\S+)(.*)$", re.M | re.I)
TRAN_LINE = re.compile(r"^[ \t]*tran\b.*$", re.M | re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def seconds(text):
    match = re.fullmatch(r"((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([fpnum]?)s?", text.lower())
    if not match:
        raise RunError(f"time step '{text}' is not a number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def scaled(body, factor):
    """The body with every tran's step and maximum step scaled."""
    for line in TRAN_LINE.findall(body):
        if not TRAN.fullmatch(line):
            raise RunError(f"'{line.strip()}' does not give step, stop, start and maximum step")
    def replace(match):
        step = seconds(match[2]) * factor
        largest = seconds(match[4]) * factor
        return f"{match[1]}{step:.6g}{match[3]}{largest:.6g}{match[5]}"
    return TRAN.sub(replace, body)


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise RunError(f"{name} is not set; the runner works as a signoff command bench")
    return value


def deck(bench, root, parameters=()):
    """Header, netlist and the bench's lines below its title, with $ROOT resolved."""
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    for path in (header, netlist, bench):
        if not os.path.isfile(path):
            raise RunError(f"cannot read {path}")
    with open(bench) as handle:
        lines = handle.read().split("\n")
    body = "\n".join(lines[1:]).replace("$ROOT", root)
    if ".control" not in body:
        raise RunError(f"{bench} has no .control section")
    if TRAN_LINE.search(body) is None:
        raise RunError(f"{bench} holds no tran line")
    scaled(body, 1.0)
    circuit, control = body.split(".control", 1)
    settings = "".join(f".param {name} = {value}\n" for name, value in parameters)
    return f"{lines[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n{circuit}{settings}.control{control}"


def run(text, folder, stem, runner=("ngspice", "-b")):
    """Runs the deck, again at smaller steps while a transient stops. Returns the log."""
    notes = []
    for factor in STEPS:
        path = os.path.join(folder, f"{stem}.sp")
        log = os.path.join(folder, f"{stem}.log")
        with open(path, "w") as handle:
            handle.write(scaled(text, factor))
        try:
            with open(log, "w") as output:
                done = subprocess.run([*runner, path], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
        except OSError as error:
            raise RunError(f"{stem}: cannot run {runner[0]}: {error.strerror}")
        with open(log, errors="replace") as handle:
            result = handle.read()

        # A stopped transient leaves follow-on errors in batch mode, so only
        # an error ahead of the stop fails the run at once.
        stopped = STOPPED.search(result)
        failed = FAILED.search(result, 0, stopped.start() if stopped else len(result))
        if failed:
            raise RunError(f"{stem}: ngspice failed: '{failed[0].strip()}'; see {log}")
        if stopped:
            notes.append(f"{stem}: a transient did not converge at {factor:g} times the step; run again")
            continue
        if done.returncode != 0:
            raise RunError(f"{stem}: ngspice exited with {done.returncode}; see {log}")
        return result, notes
    raise RunError(f"{stem}: a transient did not converge at any of {len(STEPS)} steps; see {log}")


def main(arguments):
    parser = argparse.ArgumentParser(description="runs a channel deck with smaller-step retries")
    parser.add_argument("bench")
    parser.add_argument("--param", action="append", default=[], help="name=value")
    options = parser.parse_args(arguments)
    try:
        parameters = []
        for item in options.param:
            if "=" not in item:
                raise RunError(f"--param '{item}' is not name=value")
            parameters.append(tuple(item.split("=", 1)))
        root = os.getcwd()
        folder = environment("SIGNOFF_DIR")
        text = deck(os.path.join(root, options.bench), root, parameters)
        stem = os.path.splitext(os.path.basename(options.bench))[0]
        log, notes = run(text, folder, stem)
    except RunError as error:
        print(f"transient.py: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"transient.py: {note}")
    sys.stdout.write(log)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
