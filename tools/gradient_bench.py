#!/usr/bin/env python3
"""Gradient bench of maycurv: TC shift of the trimmed circuit with every drawn unit tilted.

Positions come from the layout script's unit table, never from the netlist's order. Parallel
strings between the same two nets are told apart by the coordinates in their internal net names;
within a string, and among the pnp units of one emitter, the order does not change the sum.
"""
import argparse
import collections
import itertools
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import trim_bench  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNITS = os.path.join(ROOT, "build", "layout", "maycurv_core_units.txt")
CELL = "maycurv_core"
GRADIENT = 1e-3 / 100.0          # per um
THRESHOLD_GRADIENT = 0.1e-3 / 100.0  # V per um
BLOCKS = ("maycurv_bank", "maycurv_ladder", "maycurv_ota")
GENERIC_NET = re.compile(r"^net_")
NAMED = {"a", "b", "c", "ta", "tb", "vss", "e2"}
BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
VT_NET = "tilt_vt"
COORDINATE_NET = re.compile(r"^net_(n?[0-9]+)_([0-9]+)_(n?[0-9]+)_([0-9]+)$")


class GradientError(Exception):
    pass


# DRAWN UNITS
def read_units(path):
    """Drawn units by label: the label's two nets and its units' centres in order."""
    drawn = collections.OrderedDict()
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise GradientError(f"cannot read the unit table: {error}")
    if not lines or lines[0] != ["label", "index", "first", "last", "x", "y"]:
        raise GradientError(f"{path} does not start with the unit table's header")
    for fields in lines[1:]:
        if len(fields) != 6:
            raise GradientError(f"{path}: unreadable line: {' '.join(fields)}")
        label, index, first, last = fields[:4]
        try:
            index, x, y = int(index), float(fields[4]), float(fields[5])
        except ValueError:
            raise GradientError(f"{path}: unreadable line: {' '.join(fields)}")
        entry = drawn.setdefault(label, {"nets": (first, last), "units": []})
        if entry["nets"] != (first, last) or index != len(entry["units"]):
            raise GradientError(f"{path}: units of {label} are out of order")
        entry["units"].append((x, y))
    if not drawn:
        raise GradientError(f"{path} lists no unit")
    return drawn


# EXTRACTED CORE
def cell_lines(lines, cell):
    """Start and end line of a subcircuit."""
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise GradientError(f"the netlist holds {len(starts)} subcircuits {cell}")
    for end in range(starts[0] + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            return starts[0], end
    raise GradientError(f"the subcircuit {cell} has no .ends")


def is_named(net):
    return net.lower() in NAMED


def devices(lines):
    """Resistor lines as (line, first, second) and pnp lines as (line, emitter)."""
    resistors, pnps = [], []
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        if "res_high_po" in line:
            resistors.append((number, fields[1], fields[2]))
        elif "pnp_05v5" in line:
            pnps.append((number, fields[3]))
    return resistors, pnps


def strings(resistors):
    """Series runs between named nets, each as its two end nets and its line numbers from the first."""
    touching = collections.defaultdict(list)
    for index, (_, first, second) in enumerate(resistors):
        touching[first].append(index)
        touching[second].append(index)
    seen = set()
    found = []
    for index, (_, first, second) in enumerate(resistors):
        if index in seen:
            continue
        if not is_named(first) and not is_named(second):
            continue
        start, net = (first, second) if is_named(first) else (second, first)
        run = [index]
        seen.add(index)
        while not is_named(net):
            onward = [other for other in touching[net] if other != run[-1]]
            if len(onward) != 1:
                raise GradientError(f"net {net} is not inside a series run")
            run.append(onward[0])
            seen.add(onward[0])
            _, one, two = resistors[onward[0]]
            net = two if one == net else one
        found.append({"nets": (start, net), "lines": [resistors[i][0] for i in run],
                      "inner": inner_points(resistors, run)})
    missing = set(range(len(resistors))) - seen
    if missing:
        raise GradientError(f"{len(missing)} resistor units belong to no run between named nets")
    return found


def coordinate(net):
    match = COORDINATE_NET.match(net)
    if not match:
        return None
    def number(whole, fraction):
        return float(whole.replace("n", "-") + "." + fraction)
    return number(*match.group(1, 2)), number(*match.group(3, 4))


def inner_points(resistors, run):
    points = []
    for index in run:
        for net in resistors[index][1:]:
            point = coordinate(net)
            if point:
                points.append(point)
    return points


def same_nets(first, second):
    return sorted(net.lower() for net in first) == sorted(net.lower() for net in second)


def mean(points):
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def match_strings(drawn, found):
    """Line numbers of every drawn resistor unit, in the order of the unit table."""
    lines = {}
    labels = [label for label, entry in drawn.items() if entry["nets"][1] != "-"]
    groups = collections.defaultdict(list)
    for label in labels:
        groups[tuple(sorted(net.lower() for net in drawn[label]["nets"]))].append(label)
    runs = collections.defaultdict(list)
    for run in found:
        key = tuple(sorted(net.lower() for net in run["nets"]))
        if key != ("vss", "vss"):
            runs[key].append(run)
    if set(groups) != set(runs):
        raise GradientError(f"strings join {sorted(runs)} in the netlist and {sorted(groups)} in the table")
    for key, group in groups.items():
        candidates = runs[key]
        if len(candidates) != len(group):
            raise GradientError(f"{len(candidates)} strings join {key} in the netlist, {len(group)} in the table")
        best = None
        for order in itertools.permutations(candidates):
            cost = 0.0
            for label, run in zip(group, order):
                if len(run["lines"]) != len(drawn[label]["units"]):
                    cost = math.inf
                    break
                if len(group) > 1:
                    if not run["inner"]:
                        raise GradientError(f"a string between {key} has no coordinate-named net")
                    cost += math.dist(mean(run["inner"]), mean(drawn[label]["units"]))
            if best is None or cost < best[0]:
                best = (cost, order)
        if best[0] == math.inf:
            raise GradientError(f"the strings between {key} differ in length from the table")
        for label, run in zip(group, best[1]):
            order = run["lines"]
            if run["nets"][0].lower() != drawn[label]["nets"][0].lower():
                order = order[::-1]
            lines[label] = order
    return lines


def match_pnps(drawn, pnps):
    lines = {}
    by_emitter = collections.defaultdict(list)
    for number, emitter in pnps:
        by_emitter[emitter.lower()].append(number)
    for label, entry in drawn.items():
        if entry["nets"][1] != "-":
            continue
        numbers = by_emitter.pop(entry["nets"][0].lower(), [])
        if len(numbers) != len(entry["units"]):
            raise GradientError(f"{len(numbers)} pnp units on {entry['nets'][0]} in the netlist, "
                                f"{len(entry['units'])} of {label} in the table")
        lines[label] = numbers
    extra = {emitter: len(numbers) for emitter, numbers in by_emitter.items() if emitter != "vss"}
    if extra:
        raise GradientError(f"pnp units on nets that the table does not list: {extra}")
    return lines


# TILT
def centre(drawn):
    return mean([unit for entry in drawn.values() for unit in entry["units"]])


def tilted(text, drawn, axis, gradient=GRADIENT):
    """The netlist with every drawn unit of the core tilted along axis (0 for x, 1 for y)."""
    lines = text.splitlines()
    start, end = cell_lines(lines, CELL)
    body = lines[start:end + 1]
    resistors, pnps = devices(body)
    placed = match_strings(drawn, strings(resistors))
    placed.update(match_pnps(drawn, pnps))
    origin = centre(drawn)[axis]
    # One behavioural source gives VT at the simulated temperature (temper); each pnp unit's
    # source is a linear copy of it. A behavioural source on every unit solved the same points
    # but made ngspice's Newton step from the seeded guess fail into gmin stepping, five times slower.
    sources = [f"Btilt_vt {VT_NET} 0 V={BOLTZMANN_OVER_Q}*(temper+273.15)"]
    for label, numbers in placed.items():
        is_pnp = drawn[label]["nets"][1] == "-"
        for number, unit in zip(numbers, drawn[label]["units"]):
            tilt = gradient * (unit[axis] - origin)
            fields = body[number].split()
            if is_pnp:
                # The source lifts the unit's own emitter by VT ln(1 + g) over the net, which is
                # the same as IS times (1 + g) at every temperature.
                inner = f"tilt_{number}"
                sources.append(f"Etilt_{number} {inner} {fields[3]} {VT_NET} 0 {math.log(1 + tilt):.9e}")
                fields[3] = inner
            else:
                lengths = [i for i, field in enumerate(fields) if field.lower().startswith("l=")]
                if len(lengths) != 1:
                    raise GradientError(f"no single length on: {body[number]}")
                length = float(fields[lengths[0]][2:])
                fields[lengths[0]] = f"l={length * (1 + tilt):.9g}"
            body[number] = " ".join(fields)
    body[-1:-1] = sources
    return "\n".join(lines[:start] + body + lines[end + 1:]) + "\n"


# DRAWN BLOCKS BESIDE THE CORE
# The bank, the ladder and the OTA are tilted about their own centres, because no top level places
# them. Every extracted finger of a device takes the mean threshold shift of the device's drawn
# fingers, and every strip of a series run the mean tilt of the run's drawn strips. For a linear
# gradient and small shifts this is the same, to first order, as a shift of each unit by its own.
def read_block_units(path):
    """Drawn units of a block as (label, nets, x, y); nets are (gate, drain, source) or the two ends."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise GradientError(f"cannot read the unit table: {error}")
    if not lines or lines[0][:2] != ["label", "index"] or len(lines[0]) not in (6, 7):
        raise GradientError(f"{path} does not start with a unit table's header")
    width = len(lines[0])
    units = []
    for fields in lines[1:]:
        if len(fields) != width:
            raise GradientError(f"{path}: unreadable line: {' '.join(fields)}")
        try:
            x, y = float(fields[-2]), float(fields[-1])
        except ValueError:
            raise GradientError(f"{path}: unreadable line: {' '.join(fields)}")
        nets = tuple(net for net in fields[2:-2] if net != "-")
        units.append((fields[0], nets, x, y))
    if not units:
        raise GradientError(f"{path} lists no unit")
    return units


def block_devices(body):
    """MOS lines as (line, drain, gate, source, kind) and resistor lines as (line, first, second)."""
    transistors, resistors = [], []
    for number, line in enumerate(body):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 4:
            continue
        if "res_high_po" in line:
            resistors.append((number, fields[1], fields[2]))
        elif "fet_01v8" in line:
            kind = "nfet" if "nfet_01v8" in line else "pfet"
            transistors.append((number, fields[1], fields[2], fields[3], kind))
    return transistors, resistors


def runs_between(resistors, named):
    """Series runs of resistor lines between named nets, as (end nets, line numbers)."""
    touching = collections.defaultdict(list)
    for index, (_, first, second) in enumerate(resistors):
        touching[first].append(index)
        touching[second].append(index)
    found = []
    seen = set()
    for index, (_, first, second) in enumerate(resistors):
        if index in seen or (first not in named and second not in named):
            continue
        start, net = (first, second) if first in named else (second, first)
        run = [index]
        seen.add(index)
        while net not in named:
            onward = [other for other in touching[net] if other != run[-1]]
            if len(onward) != 1:
                break
            run.append(onward[0])
            seen.add(onward[0])
            _, one, two = resistors[onward[0]]
            net = two if one == net else one
        if net in named:
            found.append(((start, net), [resistors[i][0] for i in run]))
    return found


def table_chains(strips, named):
    """Drawn strips joined through nets that the extraction does not name, as (end nets, units)."""
    chains = []
    left = list(strips)
    while left:
        chain = [left.pop(0)]
        ends = list(chain[0][1])
        grown = True
        while grown:
            grown = False
            for side in (0, 1):
                if ends[side].lower() in named:
                    continue
                for unit in left:
                    if ends[side] in unit[1]:
                        left.remove(unit)
                        chain.append(unit)
                        ends[side] = unit[1][1] if unit[1][0] == ends[side] else unit[1][0]
                        grown = True
                        break
        chains.append((tuple(ends), chain))
    return chains


def tilted_block(lines, start, end, units, axis, gradient, threshold_gradient):
    """Tilt one drawn block in place; the number of netlist lines changed."""
    body = lines[start:end + 1]
    transistors, resistors = block_devices(body)
    named = {net.lower() for _, *nets, _ in transistors for net in nets}
    named |= {net.lower() for _, *nets in resistors for net in nets}
    named = {net for net in named if not GENERIC_NET.match(net)}
    origin = sum(unit[2 + axis] for unit in units) / len(units)
    changed = 0
    sources = []

    devices = collections.OrderedDict()
    strips = []
    for unit in units:
        if len(unit[1]) == 3:
            devices.setdefault(unit[0], []).append(unit)
        else:
            strips.append(unit)

    for label, fingers in devices.items():
        gate, drain, source = (net.lower() for net in fingers[0][1])
        shift = threshold_gradient * (sum(f[2 + axis] for f in fingers) / len(fingers) - origin)
        matched = [t for t in transistors
                   if t[2].lower() == gate and {t[1].lower(), t[3].lower()} == {drain, source}]
        if not matched:
            raise GradientError(f"no extracted finger of {label} ({gate} {drain} {source})")
        for number, _, gate_net, _, kind in matched:
            inner = f"tilt_gate_{number}"
            # A larger threshold lowers an nfet's gate drive and raises a pfet's gate.
            value = -shift if kind == "nfet" else shift
            sources.append(f"Vtilt_{number} {inner} {gate_net} {value:.9e}")
            fields = body[number].split()
            fields[2] = inner
            body[number] = " ".join(fields)
            changed += 1

    runs = runs_between(resistors, {net for _, *nets in resistors for net in nets if net.lower() in named})
    for ends, chain in table_chains(strips, named):
        key = sorted(net.lower() for net in ends)
        matched = [lines_ for run_ends, lines_ in runs if sorted(n.lower() for n in run_ends) == key]
        if len(matched) != 1 or len(matched[0]) != len(chain):
            raise GradientError(f"{len(matched)} extracted runs join {ends[0]} and {ends[1]}, "
                                f"one of {len(chain)} strips is drawn")
        tilt = gradient * (sum(unit[2 + axis] for unit in chain) / len(chain) - origin)
        for number in matched[0]:
            fields = body[number].split()
            lengths = [i for i, field in enumerate(fields) if field.lower().startswith("l=")]
            if len(lengths) != 1:
                raise GradientError(f"no single length on: {body[number]}")
            fields[lengths[0]] = f"l={float(fields[lengths[0]][2:]) * (1 + tilt):.9g}"
            body[number] = " ".join(fields)
            changed += 1

    body[-1:-1] = sources
    lines[start:end + 1] = body
    return changed


def tilted_blocks(text, tables, axis, gradient=GRADIENT, threshold_gradient=THRESHOLD_GRADIENT):
    """The netlist with every drawn unit of the bank, the ladder and the OTA tilted along axis."""
    lines = text.splitlines()
    counts = {}
    for cell, units in tables.items():
        start, end = cell_lines(lines, cell)
        counts[cell] = tilted_block(lines, start, end, units, axis, gradient, threshold_gradient)
    return "\n".join(lines) + "\n", counts


# FIGURES
def slope_ppm(temperatures, voltages):
    """Least-squares slope over the sweep, in ppm/C of the mean."""
    if len(temperatures) != len(voltages) or len(temperatures) < 2:
        raise GradientError("the sweep needs two points or more")
    t_mean = sum(temperatures) / len(temperatures)
    v_mean = sum(voltages) / len(voltages)
    slope = sum((t - t_mean) * (v - v_mean) for t, v in zip(temperatures, voltages)) / \
        sum((t - t_mean) ** 2 for t in temperatures)
    return slope / v_mean * 1e6


def measure_case(env, name, netlist_text=None):
    """Trim and sweep one netlist as the tc bench does; slope, box TC, code and health."""
    case = dict(env)
    case["SIGNOFF_DIR"] = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(case["SIGNOFF_DIR"], exist_ok=True)
    if netlist_text is not None:
        case["SIGNOFF_NETLIST"] = os.path.join(case["SIGNOFF_DIR"], "cells_tilted.spice")
        with open(case["SIGNOFF_NETLIST"], "w") as handle:
            handle.write(netlist_text)
    middle, code, _, healthy, nodeset = trim_bench.trim(case)
    voltages, swept = trim_bench.sweep(case, f"tc_code{code:02d}", code, nodeset)
    try:
        box = measure.box_tc_ppm(trim_bench.TEMPERATURES, voltages)
    except measure.MeasureError as error:
        raise GradientError(str(error))
    return {"slope": slope_ppm(trim_bench.TEMPERATURES, voltages), "box": box, "code": code,
            "healthy": healthy and swept, "ibranch_ua": middle["ibranch_ua"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--units", default=UNITS, help="unit table written by the layout script")
    parser.add_argument("--gradient", type=float, default=GRADIENT * 100 * 100,
                        help="gradient in %% per 100 um")
    parser.add_argument("--threshold-gradient", type=float, default=THRESHOLD_GRADIENT * 1e3 * 100,
                        help="threshold gradient in mV per 100 um")
    args = parser.parse_args()
    env = trim_bench.environment()
    gradient = args.gradient / 100 / 100

    try:
        drawn = read_units(args.units)
        tables = {cell: read_block_units(os.path.join(os.path.dirname(args.units), f"{cell}_units.txt"))
                  for cell in BLOCKS}
        with open(env["SIGNOFF_NETLIST"]) as handle:
            text = handle.read()
        netlists = {}
        for index, axis in enumerate("xy"):
            netlists[axis], counts = tilted_blocks(tilted(text, drawn, index, gradient), tables, index,
                                                   gradient, args.threshold_gradient / 1e3 / 100)
    except (OSError, GradientError) as error:
        sys.exit(f"gradient_bench: {error}")
    units = sum(len(entry["units"]) for entry in drawn.values())
    print(f"units_tilted = {units}")
    for cell, count in counts.items():
        print(f"{cell.removeprefix('maycurv_')}_lines_tilted = {count}")

    try:
        results = {"flat": measure_case(env, "flat")}
        for axis, netlist in netlists.items():
            results[axis] = measure_case(env, f"tilt_{axis}", netlist)
    except GradientError as error:
        sys.exit(f"gradient_bench: {error}")

    healthy = all(result["healthy"] for result in results.values())
    flat = results["flat"]
    print(f"ibranch_ua = {flat['ibranch_ua']:.4g}")
    for name, result in results.items():
        print(f"trim_code_{name} = {result['code']}")
        print(f"slope_{name}_ppm = {result['slope']:.4f}")
        print(f"box_tc_{name}_ppm = {result['box']:.4f}")
    for axis in "xy":
        shift = results[axis]["slope"] - flat["slope"]
        print(f"slope_shift_{axis}_ppm = {shift:.4f}")
        print(f"box_tc_shift_{axis}_ppm = {results[axis]['box'] - flat['box']:.4f}")
        print(f"tc_shift_{axis}_ppm = {abs(shift) if healthy else 1000.0:.4f}")
    if not healthy:
        sys.exit(1)


if __name__ == "__main__":
    main()
