#!/usr/bin/env python3
import argparse
import collections

NAMED = {"a", "b", "c", "ta", "tb", "vss", "e2"}


def named(net):
    return net.lower().split(".")[-1] in NAMED


def read_devices(path):
    resistors, pnps = [], []
    for line in open(path):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        if "res_high_po" in line:
            resistors.append((fields[1], fields[2]))
        elif "pnp_05v5" in line:
            pnps.append(fields[3])
    return resistors, pnps


def series_runs(pairs, is_named):
    """Each series run of resistors, given as (first, second) nets: its end nets and its members."""
    touching = collections.defaultdict(list)
    for index, (first, second) in enumerate(pairs):
        touching[first].append(index)
        touching[second].append(index)

    # Walk each series run out to the named nets at its two ends
    seen = set()
    for index, pair in enumerate(pairs):
        if index in seen:
            continue
        seen.add(index)
        members = [index]
        ends = []
        for net in pair:
            edge = index
            while not is_named(net):
                onward = [other for other in touching[net] if other != edge]
                if len(onward) != 1:
                    raise SystemExit(f"net {net} is not inside a series run")
                edge = onward[0]
                seen.add(edge)
                members.append(edge)
                first, second = pairs[edge]
                net = second if first == net else first
            ends.append(net.split(".")[-1])
        yield ends, members


def strings(resistors):
    found = collections.Counter()
    for ends, members in series_runs(resistors, named):
        found[(*sorted(ends), len(members))] += 1
    return found


def main():
    parser = argparse.ArgumentParser(description="count the unit strings and pnp units of a drawn cell in a netlist")
    parser.add_argument("netlist")
    parser.add_argument("--named", help="comma-separated nets that end a series run (default: the core's)")
    args = parser.parse_args()
    if args.named:
        NAMED.clear()
        NAMED.update(net.strip().lower() for net in args.named.split(","))

    resistors, pnps = read_devices(args.netlist)
    print("| Ends | Units a string | Strings |")
    print("|---|---|---|")
    # Dummies, shorted to VSS, are left out so that layout and schematic compare line by line
    for (first, second, units), count in sorted(strings(resistors).items()):
        if first.lower() == second.lower() == "vss":
            continue
        print(f"| {first} {second} | {units} | {count} |")
    print()
    print("| PNP emitter | Units |")
    print("|---|---|")
    for emitter, count in sorted(collections.Counter(net.split(".")[-1] for net in pnps).items()):
        if emitter.lower() == "vss":
            continue
        print(f"| {emitter} | {count} |")


if __name__ == "__main__":
    main()
