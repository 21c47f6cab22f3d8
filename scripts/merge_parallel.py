#!/usr/bin/env python3
"""Merges large arrays of parallel unit devices in an extracted netlist."""
import argparse
import os
import re
import sys

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")


class MergeError(Exception):
    pass


def parameters(text):
    values = {}
    for item in text.split():
        if "=" not in item:
            raise MergeError(f"unparsed parameter {item!r}")
        name, value = item.split("=", 1)
        values[name.lower()] = value
    return values


def key_of(match):
    name, drain, gate, source, bulk, model, rest = match.groups()
    values = parameters(rest)
    if "m" in values or "mult" in values:
        raise MergeError(f"{name} is already multiplied")
    # Source and drain are interchangeable, with their areas and perimeters.
    if drain > source:
        drain, source = source, drain
        values["ad"], values["as"] = values.get("as"), values.get("ad")
        values["pd"], values["ps"] = values.get("ps"), values.get("pd")
    ordered = tuple(sorted(values.items()))
    return (drain, gate, source, bulk, model, ordered)


def merge(lines, least):
    groups, order = {}, []
    for index, line in enumerate(lines):
        match = DEVICE.match(line)
        if not match:
            continue
        key = key_of(match)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(index)

    merged = set()
    replacement = {}
    for key in order:
        members = groups[key]
        if len(members) < least:
            continue
        drain, gate, source, bulk, model, values = key
        text = " ".join(f"{name}={value}" for name, value in values if value is not None)
        name = DEVICE.match(lines[members[0]]).group(1)
        count = len(members)
        replacement[members[0]] = f"{name} {drain} {gate} {source} {bulk} {model} {text} mult={count} m={count}"
        merged.update(members[1:])
    output = []
    for index, line in enumerate(lines):
        if index in merged:
            continue
        output.append(replacement.get(index, line))
    return output, len(merged)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--output", required=True)
    parser.add_argument("--least", type=int, default=8, help="smallest array that is merged")
    arguments = parser.parse_args(argv)

    if not os.path.isfile(arguments.netlist):
        print(f"merge_parallel: no netlist at {arguments.netlist}", file=sys.stderr)
        return 1
    with open(arguments.netlist) as handle:
        lines = handle.read().splitlines()
    if any(line.startswith("+") for line in lines):
        print(f"merge_parallel: {arguments.netlist} has continuation lines", file=sys.stderr)
        return 1
    try:
        output, removed = merge(lines, arguments.least)
    except MergeError as error:
        print(f"merge_parallel: {arguments.netlist}: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(arguments.output)), exist_ok=True)
    with open(arguments.output, "w") as handle:
        handle.write(f"* {os.path.basename(arguments.netlist)} with parallel unit arrays merged by scripts/merge_parallel.py\n")
        handle.write("\n".join(output) + "\n")
    print(f"merge_parallel: {arguments.output}: {removed} devices merged into their arrays")
    return 0


if __name__ == "__main__":
    sys.exit(main())
