#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# compare.py    worst row figures on the schematic and extracted
# ----------------------------------------------------------------------------

import argparse
import csv
import json
import os
import shlex
import sys
import tomllib
from decimal import Decimal, InvalidOperation

from tables import run_name, simple_table

PROJECT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

HEADER = ["row", "where", "value", "unit", "netlist"]


class Failure(Exception):
    pass


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def load_limits(path):
    try:
        with open(os.path.join(PROJECT, path), "rb") as file:
            data = tomllib.load(file)
    except FileNotFoundError:
        raise Failure(f"no limits file {path}")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"cannot read the limits file {path}: {error}")

    rows = data.get("spec")
    if not isinstance(rows, list) or not rows:
        raise Failure(f"the limits file {path} has no [[spec]] row")
    names = set()
    for index, row in enumerate(rows, 1):
        name = row.get("name") if isinstance(row, dict) else None
        if not isinstance(name, str) or not name:
            raise Failure(f"[[spec]] row {index} of {path} has no name")
        if name in names:
            raise Failure(f"the limits file {path} gives the row {name} twice")
        names.add(name)
        if "min" not in row and "max" not in row:
            raise Failure(f"the row {name} of {path} has neither min nor max")
        for key in ("min", "max"):
            if key in row and not is_number(row[key]):
                raise Failure(f"the row {name} of {path} has {key} = {row[key]!r}, not a number")
        if not isinstance(row.get("unit", ""), str):
            raise Failure(f"the row {name} of {path} has a unit that is not a string")
    return rows


def plain(limit):
    return format(limit, ".12g")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {plain(row['min'])}")
    if "max" in row:
        parts.append(f"at most {plain(row['max'])}")
    text = ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")
    return text + " (stretch)" * bool(row.get("stretch"))


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

# Values stay as decimals of the text that signoff printed, so the change
# between two figures carries no binary rounding.
def load_values(path, schematic, limits):
    units = {row["name"]: row.get("unit", "") for row in limits}
    values = {}
    kinds = set()
    try:
        with open(path, encoding="utf-8", newline="") as file:
            lines = list(csv.reader(file))
    except FileNotFoundError:
        raise Failure(f"no values file {path}")
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise Failure(f"cannot read the values file {path}: {error}")

    if not lines or lines[0] != HEADER:
        raise Failure(f"{path}:1: the header is not {','.join(HEADER)}")
    for line_number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER):
            raise Failure(f"{path}:{line_number}: {len(line)} fields, not the {len(HEADER)} of {','.join(HEADER)}")
        name, where, text, unit, netlist = line
        try:
            value = Decimal(text)
        except InvalidOperation:
            value = None
        if value is None or not value.is_finite():
            raise Failure(f"{path}:{line_number}: the value '{text}' of {name} is not a number")
        if name not in units:
            raise Failure(f"{path}:{line_number}: the row {name} is not in the limits file")
        if unit != units[name]:
            raise Failure(f"{path}:{line_number}: the row {name} is in '{unit}', but the limits file gives '{units[name]}'")
        if not where:
            raise Failure(f"{path}:{line_number}: the value of {name} has no corner or sample")

        # Netlist kind
        if schematic and netlist != "schematic":
            raise Failure(f"{path}:{line_number}: the schematic file holds a value on the netlist '{netlist}'")
        if not schematic and netlist in ("schematic", ""):
            raise Failure(f"{path}:{line_number}: the extracted file holds a value on the netlist "
                          f"'{netlist}', not an extracted one")
        kinds.add(netlist)
        values.setdefault(name, []).append((value, text, where))

    if len(kinds) > 1:
        raise Failure(f"the values file {path} mixes the netlists {', '.join(sorted(kinds))}")
    return values, "".join(kinds)


# ----------------------------------------------------------------------------
# Worst figures
# ----------------------------------------------------------------------------

# The margin is negative outside the limits. The first of equal figures
# stands, as in signoff's own table.
def margin(row, value):
    sides = []
    if "min" in row:
        sides.append(value - Decimal(repr(row["min"])))
    if "max" in row:
        sides.append(Decimal(repr(row["max"])) - value)
    return min(sides)


def worst(row, values):
    if not values:
        return None
    return min(values, key=lambda item: margin(row, item[0]))


def figure_cells(row, found):
    if found is None:
        return ["not run", ""]
    value, text, where = found
    unit = row.get("unit", "")
    cell = f"{text} {unit}".strip() + " (unmet)" * (margin(row, value) < 0)
    return [cell, where]


def change_cell(row, before, after):
    if before is None or after is None:
        return ""
    change = after[0] - before[0]
    if change == 0:
        return "0"
    sign = "+" if change > 0 else ""
    return f"{sign}{change:f} {row.get('unit', '')}".strip()


# ----------------------------------------------------------------------------
# Run names
# ----------------------------------------------------------------------------

# signoff writes spec/values.csv beside the run's report.json, which names
# the run by its input digest.
def default_run(path, option):
    report = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(path))), "report.json")
    try:
        with open(report, encoding="utf-8") as file:
            return run_name(json.load(file))
    except (OSError, ValueError, TypeError, KeyError, AttributeError):
        raise Failure(f"no run named for {path}; give {option}, or keep its report.json beside spec/")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Writes the table of every row's worst figure "
                                                 "on the schematic and after extraction.")
    parser.add_argument("schematic", help="spec/values.csv of a run on the schematic")
    parser.add_argument("extracted", help="spec/values.csv of a run on the extracted netlist")
    parser.add_argument("--limits", default="signoff/stim_channel.limits.toml",
                        help="limits file, from the project's root when relative")
    parser.add_argument("--schematic-run", help="the run that made the schematic file")
    parser.add_argument("--extracted-run", help="the run that made the extracted file")
    parser.add_argument("--output", help="file to write; standard output without it")
    arguments = parser.parse_args()

    try:
        limits = load_limits(arguments.limits)
        before, _ = load_values(arguments.schematic, True, limits)
        after, kind = load_values(arguments.extracted, False, limits)
        schematic_run = arguments.schematic_run or default_run(arguments.schematic, "--schematic-run")
        extracted_run = arguments.extracted_run or default_run(arguments.extracted, "--extracted-run")
    except Failure as error:
        sys.stderr.write(f"compare.py: {error}\n")
        return 1

    # Table
    rows = []
    for row in limits:
        first = worst(row, before.get(row["name"], []))
        second = worst(row, after.get(row["name"], []))
        rows.append([row["name"], limit_text(row)] + figure_cells(row, first) + figure_cells(row, second)
                    + [change_cell(row, first, second)])
    headers = ["Row", "Limit", "Schematic", "At", "Extracted", "At", "Change"]
    table = simple_table(headers, rows)

    # Output
    command = shlex.join(["python3", "doc/compare.py"] + sys.argv[1:])
    netlist = f" (netlist {kind})" if kind else ""
    text = "\n".join([
        ".. Generated by doc/compare.py; edit the script, not this file. Command:",
        f"   {command}",
        "",
        f"The schematic figures come from the {schematic_run}, and the extracted figures{netlist} "
        f"from the {extracted_run}.",
        "Each is the worst over the corners or Monte Carlo samples of its row, and the change is "
        "the extracted worst less the schematic worst.",
        "",
    ] + table) + "\n"
    if arguments.output:
        temporary = arguments.output + ".part"
        try:
            with open(temporary, "w", encoding="utf-8") as file:
                file.write(text)
            os.replace(temporary, arguments.output)
        except OSError as error:
            sys.stderr.write(f"compare.py: cannot write {arguments.output}: {error}\n")
            return 1
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
