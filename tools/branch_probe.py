#!/usr/bin/env python3
"""Branch-current probe of maycurv: the drain current of stack A's mirror device in the bank.

The benches read the branch current as the channel current of stack A's mirror device, the
current that the start-up's sense copy follows. In the bank's schematic that device is one
instance of 20 fingers; in its extracted netlist it is 20 devices that the extractor numbers.
Both keep the device's drain mid_a and source src_a, and no other device of the bank joins those
two nets, so the probe is the sum of the drain currents of every pfet between them in the netlist
that is simulated. The gate is not matched, because the gradient bench puts a source in series
with each gate. A device extracted with drain and source the other way round counts with its
sign turned.

A deck calls this through ngspice's shell and sources the script that it writes:

    shell python3 $ROOT/tools/branch_probe.py cells.spice xdut.xinner.xbank branch_probe.cir
    source branch_probe.cir

which sets $branch_saves (the vectors to save) and $branch_current (their signed sum).
"""
import argparse
import sys

CELL = "maycurv_bank"
DRAIN, SOURCE = "mid_a", "src_a"
DEVICE = "msky130_fd_pr__pfet_01v8"


class ProbeError(Exception):
    pass


def joined_lines(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def mirror_devices(text):
    """(instance, sign) of every pfet of the bank between mid_a and src_a."""
    found = []
    inside = False
    for line in joined_lines(text):
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == CELL
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x") or len(fields) < 6:
            continue
        if not any(field.lower() == "sky130_fd_pr__pfet_01v8" for field in fields[5:7]):
            continue
        drain, source = fields[1].lower(), fields[3].lower()
        if (drain, source) == (DRAIN, SOURCE):
            found.append((head, 1))
        elif (drain, source) == (SOURCE, DRAIN):
            found.append((head, -1))
    if not found:
        raise ProbeError(f"no pfet of {CELL} joins {DRAIN} and {SOURCE}")
    return found


def vectors(devices, prefix):
    return [f"@m.{prefix}.{instance}.{DEVICE}[id]" for instance, _ in devices]


def expression(devices, prefix):
    """The signed sum of the devices' drain currents, in parentheses."""
    terms = "".join(("+" if sign > 0 else "-") + name
                    for name, (_, sign) in zip(vectors(devices, prefix), devices))
    return f"({terms.lstrip('+')})"


def script(devices, prefix, netlist):
    """An ngspice control script that sets $branch_saves and $branch_current."""
    names = vectors(devices, prefix)
    return "\n".join([
        "*ng_script",
        f"* written by tools/branch_probe.py from {netlist}: stack A's mirror device, "
        f"{len(devices)} device(s)",
        ".control",
        f"set branch_saves = ( {' '.join(names)} )",
        f"set branch_current = \"{expression(devices, prefix)}\"",
        ".endc",
    ]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="the netlist that the deck simulates, such as cells.spice")
    parser.add_argument("prefix", help="the bank's instance path, such as xdut.xinner.xbank")
    parser.add_argument("output", help="the control script to write")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            devices = mirror_devices(handle.read())
    except (OSError, ProbeError) as error:
        sys.exit(f"branch_probe: {error}")
    with open(args.output, "w") as handle:
        handle.write(script(devices, args.prefix.lower(), args.netlist))


if __name__ == "__main__":
    main()
