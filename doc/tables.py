#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tables.py    datasheet tables from a sign-off report
# ----------------------------------------------------------------------------

import argparse
import hashlib
import json
import math
import os
import re
import sys
import tomllib

PROJECT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DEVICE_COLUMNS = ["type", "width", "length", "fingers"]


class Failure(Exception):
    pass


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def load_report(path):
    try:
        with open(path, encoding="utf-8") as file:
            report = json.load(file)
    except FileNotFoundError:
        raise Failure(f"no report {path}; run signoff first")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise Failure(f"cannot read the report {path}: {error}")
    if not isinstance(report, dict):
        raise Failure(f"the report {path} is not a JSON object")
    for key, kind in [("version", str), ("name", str), ("verdict", str),
                      ("figures", dict), ("checks", dict), ("inputs", dict)]:
        if not isinstance(report.get(key), kind):
            raise Failure(f"the report {path} has no '{key}' of type {kind.__name__}")

    # Verdict
    if report["verdict"] != "PASS":
        raise Failure(f"the report {path} has the verdict {report['verdict']}, not PASS; "
                      "the datasheet shows signed-off figures only")
    return report


# The input digest names the run: the first 12 hex digits of a SHA-256
# over the input files and hashes that the report lists.
def run_name(report):
    lines = "".join(f"{path} {digest}\n" for path, digest in sorted(report["inputs"].items()))
    digest = hashlib.sha256(lines.encode()).hexdigest()[:12]
    return f"signoff {report['version']} run of {report['name']}, verdict {report['verdict']}, input digest {digest}"


def figure(report, name, path):
    value = report["figures"].get(name)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Failure(f"the report {path} holds {name} = {value!r}, not a number")
    return value


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def load_toml(root, path, seen):
    full = os.path.join(root, path)
    if full in seen:
        raise Failure(f"{path} includes itself")
    seen.add(full)
    try:
        with open(full, "rb") as file:
            data = tomllib.load(file)
    except FileNotFoundError:
        raise Failure(f"no configuration {full}")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"cannot read {full}: {error}")
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_toml(root, include, seen).items():
            if isinstance(value, list) and isinstance(data.get(key, []), list):
                data[key] = data.get(key, []) + value
            else:
                data.setdefault(key, value)
    return data


def load_config(root, path):
    data = load_toml(root, path, set())
    cells = data.get("library", {}).get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise Failure(f"{path} has no [library] cells list")
    name = data.get("name", os.path.splitext(os.path.basename(path))[0])
    return name, cells, data.get("spec", [])


# ----------------------------------------------------------------------------
# Generators and their calls
# ----------------------------------------------------------------------------

def load_generators(folder):
    generators = {}
    try:
        files = sorted(name for name in os.listdir(folder) if name.endswith(".tcl"))
    except OSError as error:
        raise Failure(f"cannot read the library {folder}: {error}")
    for name in files:
        with open(os.path.join(folder, name), encoding="utf-8") as file:
            text = file.read()
        for found in re.finditer(r"^proc aalvo::(\w+) \{name args\} \{", text, re.M):
            body = text[found.end():]
            end = body.find("\n}")
            # The option rows stand in the parse_options call or in a
            # specification variable set ahead of it
            block = re.search(r"parse_options \$command \{(.*?)\n\s*\} \$args\]", body, re.S)
            if not block or (end >= 0 and block.start() > end):
                block = re.search(r"set specification \{(.*?)\n\s*\}\n\s*set options "
                                  r"\[parse_options \$command \$specification \$args\]", body, re.S)
            if not block or (end >= 0 and block.start() > end):
                raise Failure(f"{name}: cannot read the options of aalvo::{found.group(1)}")
            options = {}
            for line in block.group(1).strip().splitlines():
                row = re.fullmatch(r"\s*\{(\w+)\s+(\S+)\s+(\{\}|[^\s{}]+)\}\s*", line)
                if not row:
                    raise Failure(f"{name}: cannot read the option row '{line.strip()}' of aalvo::{found.group(1)}")
                options[row.group(1)] = "" if row.group(3) in ("-", "{}") else row.group(3)
            generators[found.group(1)] = options
    if not generators:
        raise Failure(f"the library {folder} defines no generator")
    return generators


# Plain and braced words only, since a generator line with substitutions
# has no fixed sizes to print.
def tcl_words(command):
    words = []
    position = 0
    while position < len(command):
        if command[position].isspace():
            position += 1
            continue
        if command[position] == "{":
            depth = 0
            for end in range(position, len(command)):
                depth += {"{": 1, "}": -1}.get(command[end], 0)
                if depth == 0:
                    break
            if depth:
                raise ValueError("unbalanced braces")
            words.append((command[position + 1:end], command[position:end + 1]))
            position = end + 1
        else:
            found = re.match(r'[^\s{}$\[\]";\\]+', command[position:])
            if not found or (position + found.end() < len(command) and not command[position + found.end()].isspace()):
                raise ValueError(f"'{command[position:position + 12]}' is not a plain word")
            words.append((found.group(0), found.group(0)))
            position += found.end()
    return words


# Commands of a script with their first line numbers. A command runs on
# past a backslash at the end of a line, and a generator call also past a
# line break inside its braces.
def script_commands(text):
    commands = []
    current = []
    depth = 0
    for number, line in enumerate(text.split("\n"), 1):
        if not current:
            start = number
            call = line.strip().startswith("aalvo::")
        current.append(line.rstrip("\\").strip())
        if call:
            depth += line.count("{") - line.count("}")
        if not line.endswith("\\") and depth <= 0:
            commands.append((start, " ".join(current).strip()))
            current = []
            depth = 0
    if current:
        commands.append((start, " ".join(current).strip()))
    return commands


def load_calls(root, scripts, generators):
    calls = {}
    pattern = re.compile(r"aalvo::(" + "|".join(map(re.escape, generators)) + r")\b")
    for script in scripts:
        try:
            with open(os.path.join(root, script), encoding="utf-8") as file:
                text = file.read()
        except OSError as error:
            raise Failure(f"cannot read the build script {script}: {error}")
        for start, command in script_commands(text):
            if not pattern.match(command):
                continue
            try:
                words = tcl_words(command)
                if len(words) < 2:
                    raise ValueError("no cell name")
                generator = words[0][0].removeprefix("aalvo::")
                cell = words[1][0]
                pairs = words[2:]
                if len(pairs) % 2:
                    raise ValueError("the options do not come in pairs")
                options = []
                for (flag, _), (value, written) in zip(pairs[::2], pairs[1::2]):
                    if not flag.startswith("-") or flag[1:] not in generators[generator]:
                        raise ValueError(f"aalvo::{generator} has no option {flag}")
                    options.append((flag[1:], value, written))
            except ValueError as error:
                raise Failure(f"{script}:{start}: cannot read the generator line '{command}': {error}")
            if cell in calls:
                raise Failure(f"{script}:{start}: cell {cell} is drawn a second time; first at {calls[cell]['at']}")
            calls[cell] = {"generator": generator, "options": options, "at": f"{script}:{start}"}
    return calls


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def escape(text):
    return re.sub(r"([\\*`|_])", r"\\\1", text)


# Text in the last column of a simple table may run past its rule, which
# keeps long descriptions from widening every rule.
def simple_table(headers, rows, right=(), overflow=False):
    widths = [max(len(str(row[column])) for row in [headers] + rows) for column in range(len(headers))]
    if overflow:
        widths[-1] = len(headers[-1])

    def line(row):
        cells = [str(value).rjust(width) if column in right else str(value).ljust(width)
                 for column, (value, width) in enumerate(zip(row, widths))]
        return "  ".join(cells).rstrip()

    rule = "  ".join("=" * width for width in widths)
    return [rule, line(headers), rule] + [line(row) for row in rows] + [rule]


def call_row(cell, call, generators):
    options = {name: written for name, _, written in call["options"]}
    defaults = generators[call["generator"]]
    sizes = []
    for name in DEVICE_COLUMNS:
        if name in options:
            sizes.append(options[name])
        else:
            sizes.append(defaults.get(name, ""))
    others = " ".join(f"-{name} {written}" for name, _, written in call["options"] if name not in DEVICE_COLUMNS)
    return [cell, call["generator"]] + sizes + [f"``{others}``" if others else ""]


def cells_table(report, path, cells, calls, generators, config_path, scripts):
    rows = []
    enclosed = []
    for cell in cells:
        if cell not in calls:
            raise Failure(f"cell {cell} of {config_path} has no generator line in {', '.join(scripts)}")
        area = figure(report, f"{cell}.area_um2", path)
        if area is None:
            raise Failure(f"the report {path} has no area figure {cell}.area_um2")
        row = call_row(cell, calls[cell], generators)
        rows.append(row[:-1] + [f"{area:.2f}"] + row[-1:])
        for _, value, _ in calls[cell]["options"]:
            if value in calls and value not in cells and value not in enclosed:
                enclosed.append(value)

    headers = ["Cell", "Generator", "Type", "Width (µm)", "Length (µm)", "Fingers", "Area (µm²)", "Other options"]
    lines = simple_table(headers, rows, right={3, 4, 5, 6}, overflow=True)
    if enclosed:
        lines += ["", "The cells above enclose the cells below, which are drawn by the same script "
                  "and not signed off on their own.", ""]
        rows = [call_row(cell, calls[cell], generators) for cell in enclosed]
        lines += simple_table(headers[:6] + headers[7:], rows, right={3, 4, 5}, overflow=True)
    return lines


SPEC_TEXT = re.compile(r"(?P<value>\S+)(?: (?P<unit>[^(]*?))? \((?P<limits>[^)]*)\) at (?P<where>.+?)"
                       r"(?:; (?P<count>\d+) values from \S+ to \S+?(?:, \d+ outside)?)?")


def close(one, other):
    return math.isclose(one, other, rel_tol=1e-6, abs_tol=1e-12)


def spec_table(report, path, rows, config_path):
    if not rows:
        raise Failure(f"{config_path} has no [[spec]] row")
    check = report["checks"].get("spec")
    if not isinstance(check, dict) or not isinstance(check.get("items"), list):
        raise Failure(f"the report {path} has no spec check with items")
    items = {item.get("name"): item for item in check["items"] if isinstance(item, dict)}

    lines = []
    for row in rows:
        name = row.get("name", "")
        item = items.get(name)
        if item is None:
            raise Failure(f"the report {path} has no spec item {name}")
        if item.get("status") != "pass":
            raise Failure(f"the spec item {name} of {path} has the status {item.get('status')!r}, not pass")
        text = item.get("text", "")
        parsed = SPEC_TEXT.fullmatch(text) if isinstance(text, str) else None
        if not parsed:
            raise Failure(f"cannot read the spec item {name} of {path}: {text!r}")

        # Worst figure, as reported
        worst = figure(report, f"spec.{name}", path)
        if worst is None:
            raise Failure(f"the report {path} has no figure spec.{name}")
        try:
            stated = float(parsed["value"])
        except ValueError:
            raise Failure(f"cannot read the worst figure of the spec item {name} of {path}: {text!r}")
        if not close(worst, stated):
            raise Failure(f"the report {path} gives spec.{name} = {worst} but its item says {parsed['value']}")

        # Unit and limits
        unit = row.get("unit", "")
        if (parsed["unit"] or "") != unit:
            raise Failure(f"the spec item {name} of {path} is in '{parsed['unit'] or ''}', "
                          f"but {config_path} gives the unit '{unit}'")
        limits = {}
        for part in parsed["limits"].split(", "):
            bound = re.fullmatch(r"at (least|most) (\S+)", part)
            if not bound:
                raise Failure(f"cannot read the limit '{part}' of the spec item {name} of {path}")
            limits["min" if bound[1] == "least" else "max"] = float(bound[2])
        for key in ("min", "max"):
            if (key in limits) != (key in row) or (key in row and not close(limits[key], row[key])):
                raise Failure(f"the spec item {name} of {path} has the limits '{parsed['limits']}', which "
                              f"{config_path} does not give; the report is of another configuration")

        limit = parsed["limits"] + (f" {unit}" if unit else "")
        lines.append([name, row.get("cell", ""), limit + " (stretch)" * bool(row.get("stretch")),
                      f"{parsed['value']} {unit}".strip(), parsed["where"], escape(row.get("about", ""))])

    headers = ["Row", "Cell", "Limit", "Worst", "At", "Measures"]
    return simple_table(headers, lines, overflow=True)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Writes a datasheet table from a sign-off report.")
    parser.add_argument("report", help="report.json of a sign-off run")
    parser.add_argument("table", choices=["cells", "spec"])
    parser.add_argument("--output", help="file to write; standard output without it")
    parser.add_argument("--root", default=PROJECT, help="project root that the paths below start from")
    parser.add_argument("--config", default="signoff/primitives.toml")
    parser.add_argument("--build", action="append", help="build script, once or more; default cells/build.tcl")
    parser.add_argument("--library", default="lib/aalvo")
    arguments = parser.parse_args()
    scripts = arguments.build or ["cells/build.tcl"]

    # Tables
    try:
        report = load_report(arguments.report)
        name, cells, rows = load_config(arguments.root, arguments.config)
        if report["name"] != name:
            raise Failure(f"the report {arguments.report} is of {report['name']}, not of {name} ({arguments.config})")
        if arguments.table == "cells":
            generators = load_generators(os.path.join(arguments.root, arguments.library))
            calls = load_calls(arguments.root, scripts, generators)
            table = cells_table(report, arguments.report, cells, calls, generators, arguments.config, scripts)
        else:
            table = spec_table(report, arguments.report, rows, arguments.config)
    except Failure as error:
        sys.stderr.write(f"tables.py: {error}\n")
        return 1

    # Output
    run = run_name(report)
    text = "\n".join([f".. Generated by doc/tables.py from {arguments.report}, {run}.", "",
                      f"From the {run}.", ""] + table) + "\n"
    if arguments.output:
        temporary = arguments.output + ".part"
        try:
            with open(temporary, "w", encoding="utf-8") as file:
                file.write(text)
            os.replace(temporary, arguments.output)
        except OSError as error:
            sys.stderr.write(f"tables.py: cannot write {arguments.output}: {error}\n")
            return 1
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
