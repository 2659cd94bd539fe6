#!/usr/bin/env python3
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core_counts  # noqa: E402

NAMED = re.compile(r"^(vref|tap[0-9]+)$")


def named(net):
    return bool(NAMED.match(net.lower().split(".")[-1]))


def read_resistors(path):
    resistors = []
    for line in open(path):
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and "res_high_po" in line:
            length = re.search(r"\bl=([0-9.]+)", line, re.IGNORECASE)
            resistors.append((fields[1], fields[2], float(length.group(1)) if length else 0.0))
    return resistors


def runs(resistors):
    # Dummies have both heads on one net and carry no current
    resistors = [device for device in resistors if device[0] != device[1]]
    found = []
    for ends, members in core_counts.series_runs([device[:2] for device in resistors], named):
        ends = [net.upper() for net in ends]
        length = round(sum(resistors[member][2] for member in members), 2)
        found.append((*sorted(ends, key=lambda name: (len(name), name)), len(members), length))
    return sorted(found, key=lambda run: (len(run[0]), run[0], len(run[1]), run[1]))


def main():
    parser = argparse.ArgumentParser(description="count the output ladder's units between VREF and its taps")
    parser.add_argument("netlist")
    args = parser.parse_args()
    print("| Ends | Units | Length (um) |")
    print("|---|---|---|")
    for first, second, units, length in runs(read_resistors(args.netlist)):
        print(f"| {first} {second} | {units} | {length:.2f} |")


if __name__ == "__main__":
    main()
