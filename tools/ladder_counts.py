#!/usr/bin/env python3
import argparse
import collections
import re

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
    touching = collections.defaultdict(list)
    for index, (first, second, _) in enumerate(resistors):
        touching[first].append(index)
        touching[second].append(index)

    seen = set()
    found = []
    for index, (first, second, length) in enumerate(resistors):
        if index in seen:
            continue
        seen.add(index)
        lengths = [length]
        ends = []
        for net in (first, second):
            edge = index
            while not named(net):
                onward = [other for other in touching[net] if other != edge]
                if len(onward) != 1:
                    raise SystemExit(f"net {net} is not inside a series run")
                edge = onward[0]
                seen.add(edge)
                start, end, onward_length = resistors[edge]
                lengths.append(onward_length)
                net = end if start == net else start
            ends.append(net.split(".")[-1].upper())
        found.append((*sorted(ends, key=lambda name: (len(name), name)), len(lengths), round(sum(lengths), 2)))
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
