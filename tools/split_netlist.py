#!/usr/bin/env python3
"""Copy a leaf netlist with each instance's kit mult taken from its mismatch group.

The kit uses mult of the pnp, res_high_po and MOSFET subcircuits only to scale their
mismatch draws, so a group whose mult parameter is set to 1e12 keeps its values and
loses its draws. A testbench switches the groups with alterparam.
"""
import argparse
import re
import sys

GROUPS = (
    (re.compile(r"^XQ"), "mm_pnp"),
    (re.compile(r"^XR[12][AB]_"), "mm_tap"),
    (re.compile(r"^XR"), "mm_res"),
    (re.compile(r"^XM"), "mm_mos"),
)


def group_of(name):
    for pattern, parameter in GROUPS:
        if pattern.match(name):
            return parameter
    return None


def split(lines):
    parameter = None
    changed = 0
    for line in lines:
        if not line.startswith("+"):
            parameter = group_of(line) if line.startswith("X") else None
        if parameter and re.search(r"\bmult=1\b", line):
            line = re.sub(r"\bmult=1\b", f"mult={{{parameter}}}", line)
            changed += 1
        yield line, changed


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("output")
    args = parser.parse_args()
    with open(args.source) as handle:
        lines = handle.read().splitlines()
    result = list(split(lines))
    if not result or result[-1][1] == 0:
        sys.exit(f"split_netlist: no kit instance with mult=1 in {args.source}")
    with open(args.output, "w") as handle:
        handle.write("\n".join(line for line, _ in result) + "\n")


if __name__ == "__main__":
    main()
